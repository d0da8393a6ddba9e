* rc step (ngspice 45 batch run) for the wrdata reader tests
V1 in 0 PWL(0 0 10p 0 20p 0.7)
R1 in out 1k
C1 out 0 10f
.tran 5p 40p
.control
run
set wr_singlescale
set wr_vecnames
wrdata rc_wave.txt v(out) v(in)
.endc
.end
