# Line 2 gives no capacitance
set_layer_rc -layer M1 -resistance 5.0E-02
