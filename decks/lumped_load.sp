* kaptra lumped load {{net}}: {{case}}
* Victim driver with the line's total capacitance and the receivers' pin capacitance as one load
* The first {{edge_start_ps}} ps settle the driver; nothing is measured before then.

* models and cells
{{setup}}

* supply and stimulus
vsupply vdd 0 {{vdd}}
vvictim_in vin 0 pwl({{victim_input}})
vvictim_data vdata 0 pwl({{victim_data}})

* victim driver and load
{{driver}}
cload out 0 {{c_load}}
.ic v(out)={{out_start}}

* analysis
.options abstol=1e-10{{operating_point}}
.tran {{step}} {{tstop}} 0 {{max_step}}{{uic}}

* measurements
.control
run
set wr_singlescale
set wr_vecnames
set wr_precision=10
wrdata wave.txt v(vin) v(vdata) v(out)
.endc
.end
