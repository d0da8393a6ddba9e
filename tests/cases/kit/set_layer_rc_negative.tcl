# Line 3 has a negative capacitance
set_layer_rc -layer M1 -resistance 5.0E-02 -capacitance 1.2E-01
set_layer_rc -layer M2 -resistance 4.0E-02 -capacitance -1E-09
