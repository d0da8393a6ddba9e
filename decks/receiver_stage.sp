* kaptra receiver pin ramps {{net}}: corner={{corner}}
* Copies of each receiver cell with every internal net brought out, one per pin slew and edge
* The first {{edge_start_ps}} ps settle every storage cell; the pins ramp from there.

* models and cells
{{setup}}

* receiver copies with their nets as ports
{{copies}}

* supply and stimulus
vsupply vdd 0 {{vdd}}
{{pin_sources}}
{{receiver_pulses}}

* receivers
{{instances}}

* analysis
* abstol is raised from 1 pA to 0.1 nA as in the coupled bench, because the flip-flops' leakage
* otherwise collapses the time step after the settling pulse.
.options abstol=1e-10{{operating_point}}
.tran {{step}} {{tstop}} 0 {{max_step}}{{uic}}

* measurements
.control
run
set wr_singlescale
set wr_vecnames
set wr_precision=10
wrdata wave.txt {{probes}}
.endc
.end
