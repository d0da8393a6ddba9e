* The .subckt on line 3, inside OUTERx1, has no name
.subckt OUTERx1 A Y
.subckt
r1 A Y 1k
.ends
r2 A Y 1k
.ends
