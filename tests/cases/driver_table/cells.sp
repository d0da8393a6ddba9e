* Small cells in the prepared form for the driver deck tests

.subckt PM_ICG_case%CLK vss 1 2 3
r1 1 2 10
r2 2 3 10
.ends
.subckt PM_ICG_case%ENA vss 1 2 3
r1 1 2 10
r2 2 3 10
.ends
.subckt PM_ICG_case%5 vss 1 2 3 4 5
r1 1 2 10
r2 2 3 10
r3 3 4 10
r4 4 5 10
.ends
.subckt PM_ICG_case%GCLK vss 1 2 3
r1 1 2 10
r2 1 3 10
.ends
.subckt PM_ICG_case%6 vss 1 2
r1 1 2 5
.ends
.subckt ICG_case VSS VDD ENA SE CLK GCLK
NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2
NM1 N_M1_d N_M1_g N_M1_s VSS nmos_rvt L=2e-08 nfin=2
NM2 N_M2_d N_M2_g VDD VDD pmos_rvt L=2e-08 nfin=2
NM3 N_M3_d N_M3_g VDD VDD pmos_rvt L=2e-08 nfin=2
NM4 N_M4_d N_M4_g VSS VSS nmos_rvt L=2e-08 nfin=3
NM5 N_M5_d N_M5_g VDD VDD pmos_rvt L=2e-08 nfin=3
x_PM_ICG_case%CLK vss CLK N_M0_g N_M2_g PM_ICG_case%CLK
x_PM_ICG_case%ENA vss ENA N_M1_g N_M3_g PM_ICG_case%ENA
x_PM_ICG_case%5 vss N_M1_d N_M2_d N_M3_d N_M4_g N_M5_g PM_ICG_case%5
x_PM_ICG_case%6 vss N_M0_d N_M1_s PM_ICG_case%6
x_PM_ICG_case%GCLK vss GCLK N_M4_d N_M5_d PM_ICG_case%GCLK
.ends

.subckt PM_BUF_case%A vss 1 2 3
r1 1 2 10
r2 2 3 10
.ends
.subckt PM_BUF_case%4 vss 1 2 3 4 5
r1 1 2 10
r2 1 3 10
r3 3 4 10
r4 4 5 10
.ends
.subckt PM_BUF_case%Y vss 1 2 3
r1 1 2 10
r2 1 3 10
.ends
.subckt BUF_case VSS VDD A Y
NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=1
NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=1
NM2 N_M2_d N_M2_g VSS VSS nmos_rvt L=2e-08 nfin=3
NM3 N_M3_d N_M3_g VDD VDD pmos_rvt L=2e-08 nfin=3
x_PM_BUF_case%A vss A N_M0_g N_M1_g PM_BUF_case%A
x_PM_BUF_case%4 vss N_M0_d N_M1_d N_M2_g N_M3_g PM_BUF_case%4
x_PM_BUF_case%Y vss Y N_M2_d N_M3_d PM_BUF_case%Y
.ends

.subckt PM_NAND_case%A vss 1 2 3
r1 1 2 10
r2 2 3 10
.ends
.subckt PM_NAND_case%B vss 1 2 3
r1 1 2 10
r2 2 3 10
.ends
.subckt PM_NAND_case%Y vss 1 2 3 4
r1 1 2 10
r2 2 3 10
r3 2 4 10
.ends
.subckt PM_NAND_case%5 vss 1 2
r1 1 2 5
.ends
.subckt NAND_case VSS VDD A B Y
NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2
NM1 N_M1_d N_M1_g N_M1_s VSS nmos_rvt L=2e-08 nfin=2
NM2 N_M2_d N_M2_g VDD VDD pmos_rvt L=2e-08 nfin=2
NM3 N_M3_d N_M3_g VDD VDD pmos_rvt L=2e-08 nfin=2
x_PM_NAND_case%A vss A N_M0_g N_M2_g PM_NAND_case%A
x_PM_NAND_case%B vss B N_M1_g N_M3_g PM_NAND_case%B
x_PM_NAND_case%Y vss Y N_M1_d N_M2_d N_M3_d PM_NAND_case%Y
x_PM_NAND_case%5 vss N_M0_d N_M1_s PM_NAND_case%5
.ends

.subckt PM_INV_case%A vss 1 2 3
r1 1 2 10
r2 2 3 10
.ends
.subckt PM_INV_case%Y vss 1 2 3
r1 1 2 10
r2 1 3 10
.ends
.subckt INV_case VSS VDD A Y
NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=2
NM1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=2
x_PM_INV_case%A vss A N_M0_g N_M1_g PM_INV_case%A
x_PM_INV_case%Y vss Y N_M0_d N_M1_d PM_INV_case%Y
.ends
