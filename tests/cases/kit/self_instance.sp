* LOOPx1 instantiates itself, and RINGx1 reaches itself through RINGx2
.subckt LOOPx1 A Y
x0 A Y LOOPx1
.ends

.subckt RINGx1 A Y
x0 A Y RINGx2
.ends

.subckt RINGx2 A Y
x0 A Y RINGx1
.ends
