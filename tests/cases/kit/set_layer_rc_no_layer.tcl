# Line 3 names no layer
set_layer_rc -layer M1 -resistance 5.0E-02 -capacitance 1.2E-01
set_layer_rc -resistance 4.0E-02 -capacitance 1.2E-01
