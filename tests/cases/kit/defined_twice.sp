* TWICEx1 is defined on line 2 and again, with another resistor, on line 6
.subckt TWICEx1 A Y
r1 A Y 1k
.ends

.subckt TWICEx1 A Y
r1 A Y 2k
.ends
