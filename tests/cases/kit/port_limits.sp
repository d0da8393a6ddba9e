* Port lists that stop at params: or at the first name=value, a header continued on the next line or
* after a comment and a blank line, upper-case dot commands and a $ inside a node name

.subckt PARAMx1 params_in Y PARAMS: drive=1
r1 params_in Y 1k
.ends

.subckt VALUEx1 A Y drive=1
r1 A Y 1k
.ends

.subckt NEXTLINEx1 A
+ Y
r1 A Y 1k
.ends

.subckt COMMENTx1 A
* Y follows on the line after the blank one

+ Y
r1 A Y 1k
.ends

.SUBCKT UPPERx1 A Y
R1 A Y 1k
.ENDS UPPERx1

.subckt NODEx1 A Y
r1 A Y$1 1k $X=0.1
r2 Y$1 Y 1k
.ends
