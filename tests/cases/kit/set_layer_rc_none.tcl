# Only wire and via values, no set_layer_rc -layer line
set_wire_rc -signal -resistance 3.0E-02 -capacitance 1.5E-01
set_layer_rc -via V1 -resistance 1.5E-02
