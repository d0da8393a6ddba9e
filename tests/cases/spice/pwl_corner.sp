* sharp pwl corners (ngspice 45 batch run) for the wrdata time order tests
V1 in 0 PWL(0 0 10p 0 10.001p 0.7 30p 0.7 30.0000001p 0)
R1 in out 1k
C1 out 0 1f
.tran 1p 50p
.control
run
set wr_singlescale
set wr_vecnames
wrdata pwl_corner.txt v(out) v(in)
.endc
.end
