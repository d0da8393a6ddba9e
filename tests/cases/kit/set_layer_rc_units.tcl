# Round values in kOhm/um and fF/um, M3 given twice with the larger value first and M4 with it last,
# and M6 with zero values
set_layer_rc -layer M1 -resistance 0.25 -capacitance 0.2 ; # trailing comment
set_layer_rc -via V1 -resistance 1.5E-02
set_layer_rc -layer M2 -resistance 4E-2 -capacitance 1.5E-01
set_layer_rc -layer M3 -resistance 0.3 -capacitance 0.3
set_layer_rc -layer M3 -resistance 0.1 -capacitance 0.1
set_layer_rc -layer M4 -resistance 0.1 -capacitance 0.1
set_layer_rc -layer M4 -resistance 0.3 -capacitance 0.3
# set_layer_rc -layer M5 -resistance 1 -capacitance 1
set_layer_rc -layer M6 -resistance 0 -capacitance 0
