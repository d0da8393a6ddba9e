* Hand-written cells that read_cell_graph must refuse

.subckt PM_GARBLEDx1_case%A vss 1 2
r1 1 2 10
.ends
.subckt GARBLEDx1_case VSS VDD A Y
NM0 Y N_M0_g VSS nmos_rvt L=2e-08 nfin=1
x_PM_GARBLEDx1_case%A vss A N_M0_g PM_GARBLEDx1_case%A
.ends

.subckt PM_STRAYx1_case%A vss 1 2
r1 1 2 10
.ends
.subckt STRAYx1_case VSS VDD A Y
NM0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=1
x_PM_STRAYx1_case%A vss A N_M0_g PM_STRAYx1_case%A
R1 Y VSS 1k
.ends
