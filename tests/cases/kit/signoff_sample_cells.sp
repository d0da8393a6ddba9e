* Port lists of the cells that the check's sample of nets uses, with a resistor as each body.
* DFFLQNx2, DHLx1 and SDFHx1 are left out, because only nets outside the sample use them.

.subckt BUFx4f_ASAP7_75t_R VSS VDD A Y
r1 A Y 1k
.ends

.subckt DFFASRHQNx1_ASAP7_75t_R VSS VDD CLK D RESETN SETN QN
r1 D QN 1k
.ends

.subckt DFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN
r1 D QN 1k
.ends

.subckt ICGx2_ASAP7_75t_R VSS VDD ENA SE CLK GCLK
r1 CLK GCLK 1k
.ends

.subckt INVx2_ASAP7_75t_R VSS VDD A Y
r1 A Y 1k
.ends
