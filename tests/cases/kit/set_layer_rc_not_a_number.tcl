# Lines 2 and 3 are one command, and line 4 has a letter O in its resistance
set_layer_rc -layer M1 -resistance 5.0E-02 \
    -capacitance 1.2E-01
set_layer_rc -layer M2 -resistance 4.O0E-02 -capacitance 1.2E-01
