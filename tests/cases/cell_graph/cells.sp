* Small cells written by hand in the prepared form, with their own PM_ parasitic nets

.subckt PM_INVx1_case%A vss 1 2 3
r1 1 2 10
r2 2 3 10
c1 2 vss 0.01f
.ends
.subckt PM_INVx1_case%Y vss 1 2 3
r1 1 2 10
r2 1 3 10
c1 1 vss 0.02f
.ends
.subckt INVx1_case VSS VDD A Y
NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2
NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2
x_PM_INVx1_case%A vss A N_M0_g N_M1_g PM_INVx1_case%A
x_PM_INVx1_case%Y vss Y N_M0_d N_M1_d PM_INVx1_case%Y
cc_1 N_M0_d N_M0_g 0.004f
.ends

.subckt PM_NAND2x1_case%A vss 1 2 3
r1 1 2 10
r2 2 3 10
.ends
.subckt PM_NAND2x1_case%B vss 1 2 3
r1 1 2 10
r2 2 3 10
.ends
.subckt PM_NAND2x1_case%Y vss 1 2 3 4
r1 1 2 10
r2 2 3 10
r3 2 4 10
.ends
.subckt PM_NAND2x1_case%5 vss 1 2
r1 1 2 5
.ends
.subckt NAND2x1_case VSS VDD A B Y
NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2
NM1 N_M1_d N_M1_g N_M1_s VSS nmos_rvt L=2e-08 nfin=2
NM2 N_M2_d N_M2_g VDD VDD pmos_rvt L=2e-08 nfin=2
NM3 N_M3_d N_M3_g VDD VDD pmos_rvt L=2e-08 nfin=2
x_PM_NAND2x1_case%A vss A N_M0_g N_M2_g PM_NAND2x1_case%A
x_PM_NAND2x1_case%B vss B N_M1_g N_M3_g PM_NAND2x1_case%B
x_PM_NAND2x1_case%Y vss Y N_M1_d N_M2_d N_M3_d PM_NAND2x1_case%Y
x_PM_NAND2x1_case%5 vss N_M0_d N_M1_s PM_NAND2x1_case%5
cc_1 N_M1_s N_M1_g 0.002f
.ends

.subckt PM_CKINVx1_case%A vss 1 2 3
r1 1 2 10
r2 2 3 10
.ends
.subckt PM_CKINVx1_case%CLK vss 1 2 3 4
r1 1 2 10
r2 2 3 10
r3 3 4 10
.ends
.subckt PM_CKINVx1_case%CLKN vss 1 2 3
r1 1 2 10
r2 1 3 10
.ends
.subckt PM_CKINVx1_case%Y vss 1 2 3
r1 1 2 10
r2 1 3 10
.ends
.subckt PM_CKINVx1_case%5 vss 1 2
r1 1 2 5
.ends
.subckt PM_CKINVx1_case%6 vss 1 2
r1 1 2 5
.ends
.subckt CKINVx1_case VSS VDD A CLK Y
NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=1
NM1 N_M1_d N_M1_g N_M1_s VSS nmos_rvt L=2e-08 nfin=1
NM2 N_M2_d N_M2_g VDD VDD pmos_rvt L=2e-08 nfin=1
NM3 N_M3_d N_M3_g N_M3_s VDD pmos_rvt L=2e-08 nfin=1
NM4 N_M4_d N_M4_g VSS VSS nmos_rvt L=2e-08 nfin=1
NM5 N_M5_d N_M5_g VDD VDD pmos_rvt L=2e-08 nfin=1
x_PM_CKINVx1_case%A vss A N_M0_g N_M2_g PM_CKINVx1_case%A
x_PM_CKINVx1_case%CLK vss CLK N_M1_g N_M4_g N_M5_g PM_CKINVx1_case%CLK
x_PM_CKINVx1_case%CLKN vss N_M3_g N_M4_d N_M5_d PM_CKINVx1_case%CLKN
x_PM_CKINVx1_case%Y vss Y N_M1_d N_M3_d PM_CKINVx1_case%Y
x_PM_CKINVx1_case%5 vss N_M0_d N_M1_s PM_CKINVx1_case%5
x_PM_CKINVx1_case%6 vss N_M2_d N_M3_s PM_CKINVx1_case%6
.ends

.subckt PM_PASSx1_case%A vss 1 2
r1 1 2 10
.ends
.subckt PASSx1_case VSS VDD A X Y
NM0 X N_M0_g Y VSS nmos_rvt L=2e-08 nfin=1
x_PM_PASSx1_case%A vss A N_M0_g PM_PASSx1_case%A
.ends

.subckt PM_STACKx1_case%5 vss 1 2
r1 1 2 5
.ends
.subckt STACKx1_case VSS VDD A B Y
NM0 N_M0_d A VSS VSS nmos_rvt L=2e-08 nfin=1
NM1 Y B N_M1_s VSS nmos_rvt L=2e-08 nfin=1
x_PM_STACKx1_case%5 vss N_M0_d N_M1_s PM_STACKx1_case%5
.ends
