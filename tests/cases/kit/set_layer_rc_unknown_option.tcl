# Line 3 spells -resistance as -res
set_layer_rc -layer M1 -resistance 5.0E-02 -capacitance 1.2E-01
set_layer_rc -layer M2 -res 4.0E-02 -capacitance 1.2E-01
