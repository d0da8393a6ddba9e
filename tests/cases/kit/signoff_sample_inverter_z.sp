* The sample's cells with INVx2's output named Z, a pin that config/nets.toml does not use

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

.subckt INVx2_ASAP7_75t_R VSS VDD A Z
r1 A Z 1k
.ends
