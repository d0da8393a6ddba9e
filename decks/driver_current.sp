* kaptra driver characterisation {{net}}: {{case}}
* Victim driver copies at both output edges and aggressor copies both ways, each output held at one
* of {{levels}} levels from {{level_low}} V to {{level_high}} V. Per kind, two more copies have their
* input held and their output ramped, one before the edge and one after it.
* The first {{edge_start_ps}} ps settle the storage cells, as in the coupled-net bench.

* parameters
.param vdd={{vdd}}

* models and cells
{{setup}}

* cells with the output stage gate brought out
{{cell_copies}}

* supply and inputs
vsupply vdd 0 {{vdd}}
{{inputs}}

* held outputs
{{held}}

* Ramped outputs run a quarter of the level range beyond the end levels. The output stage gate takes
* several ps to follow a turn of the ramp, so a level read close to a turn gives a wrong capacitance.
{{ramps}}

* analysis
* abstol is 0.1 nA as in the coupled-net bench, because the flip-flop's leakage otherwise collapses the
* time step after the settling pulse.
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
