* OPENx1 is never closed, so GOODx1 below reads as nested in it
.subckt OPENx1 A Y
r1 A Y 1k

.subckt GOODx1 A Y
r1 A Y 1k
.ends
