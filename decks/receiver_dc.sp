* kaptra receiver first stages {{net}}: corner={{corner}}
* Each group's own transistors with the side inputs held at their settled levels. The pin and the
* stage are swept together, so every stage node is driven from vstage through its own meter.

* models and cells
{{setup}}

* supply and sweep sources
vsupply vdd 0 {{vdd}}
vpin pin 0 0
vstage stage 0 0

* side inputs
{{side_inputs}}

* groups
{{groups}}

* analysis
.dc {{sweep}}

* measurements
.control
run
set wr_singlescale
set wr_vecnames
set wr_precision=10
wrdata wave.txt {{probes}}
.endc
.end
