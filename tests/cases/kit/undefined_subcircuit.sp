* USESx1 instantiates PM_GONEx1%A, which is not in the file
.subckt PM_USESx1%A VSS 1 2
r1 1 2 10
.ends

.subckt USESx1 VSS VDD A Y
M0 Y N_A_1 VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M1 Y N_A_1 VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
x_PM_USESx1%A VSS A N_A_1 PM_USESx1%A
x_PM_GONEx1%A VSS A N_A_1 PM_GONEx1%A
.ends
