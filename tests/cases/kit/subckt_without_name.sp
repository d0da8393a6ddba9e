* The .subckt on line 6 has no name
.subckt GOODx1 A Y
r1 A Y 1k
.ends

.subckt
r2 A Y 1k
.ends
