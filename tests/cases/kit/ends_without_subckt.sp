* The .ends on line 6 closes nothing
.subckt GOODx1 A Y
r1 A Y 1k
.ends

.ends
