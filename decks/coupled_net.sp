* kaptra coupled net {{net}}: {{case}}
* Victim between aggressor lines a and b, {{segments}} segments of {{length_um}} um {{layer}}
* The first {{edge_start_ps}} ps settle every storage cell; nothing is measured before then.

* parameters
.param vdd={{vdd}}
.param rseg={{r_segment}}
.param cground_v={{c_ground_victim}}
.param cground_a={{c_ground_aggressor}}
.param ccouple={{c_couple}}

* models and cells
{{setup}}

* supply and stimulus
vsupply vdd 0 {{vdd}}
vvictim_in vin 0 pwl({{victim_input}})
vvictim_data vdata 0 pwl({{victim_data}})
vaggressor_a ina 0 pwl({{aggressor_a}})
vaggressor_b inb 0 pwl({{aggressor_b}})
{{receiver_pulses}}

* victim driver
{{driver}}

* aggressor drivers
{{aggressors}}

* coupled lines
{{wire}}

* receivers
{{receivers}}

* Lines start at their settled levels, because a weak driver at ss cannot charge a heavily
* loaded line from zero within the settling interval.
{{initial}}

* analysis
* abstol is raised from 1 pA to 0.1 nA because the flip-flop's leakage otherwise collapses the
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
