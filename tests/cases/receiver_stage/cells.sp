* A two-input NAND in the prepared form, with its own PM_ parasitic nets

.subckt PM_NAND2x1_rcv%A vss 1 2 3
r1 1 2 10
r2 2 3 10
.ends
.subckt PM_NAND2x1_rcv%B vss 1 2 3
r1 1 2 10
r2 2 3 10
.ends
.subckt PM_NAND2x1_rcv%Y vss 1 2 3 4
r1 1 2 10
r2 2 3 10
r3 2 4 10
.ends
.subckt PM_NAND2x1_rcv%5 vss 1 2
r1 1 2 5
.ends
.subckt NAND2x1_rcv VSS VDD A B Y
NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2
NM1 N_M1_d N_M1_g N_M1_s VSS nmos_rvt L=2e-08 nfin=2
NM2 N_M2_d N_M2_g VDD VDD pmos_rvt L=2e-08 nfin=2
NM3 N_M3_d N_M3_g VDD VDD pmos_rvt L=2e-08 nfin=2
x_PM_NAND2x1_rcv%A vss A N_M0_g N_M2_g PM_NAND2x1_rcv%A
x_PM_NAND2x1_rcv%B vss B N_M1_g N_M3_g PM_NAND2x1_rcv%B
x_PM_NAND2x1_rcv%Y vss Y N_M1_d N_M2_d N_M3_d PM_NAND2x1_rcv%Y
x_PM_NAND2x1_rcv%5 vss N_M0_d N_M1_s PM_NAND2x1_rcv%5
cc_1 N_M1_s N_M1_g 0.002f
.ends
