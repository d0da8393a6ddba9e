# Line 3 has lost the capacitance value
set_layer_rc -layer M1 -resistance 5.0E-02 -capacitance 1.2E-01
set_layer_rc -layer M2 -resistance 4.0E-02 -capacitance
set_wire_rc -signal -resistance 3.0E-02 -capacitance 1.5E-01
set_layer_rc -via V1 -resistance 1.5E-02
