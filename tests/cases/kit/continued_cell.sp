* Made-up cell whose header, devices and instance run over + lines

.subckt PM_SPLITx1%A vss 1 2
r1 1 2 10.5 $w=1.3e-08 $l=4.2e-09
+ $layer=M1
c1 1 vss 0.01f $X=0.027 $Y=0.036
.ends

.subckt SPLITx1 VSS VDD A
+ Y
M0 Y N_A_1 VSS VSS nmos_rvt L=2e-08
+ W=2.7e-08 nfin=1 $X=0.071
+ $Y=0.027
M1 Y N_A_1 VDD VDD pmos_rvt L=2e-08 W=2.7e-08
+ nfin=1
x_PM_SPLITx1%A vss A N_A_1
+ PM_SPLITx1%A
.ends
