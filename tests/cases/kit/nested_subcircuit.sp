* OUTERx1 defines INNERx1 inside itself and uses it, and INNERx1 uses the top-level PM_OUTERx1%A
.subckt PM_OUTERx1%A VSS 1 2
r1 1 2 10
.ends

.subckt OUTERx1 A Y
.subckt INNERx1 P Q
x_PM_OUTERx1%A 0 P Q PM_OUTERx1%A
.ends INNERx1
x0 A Y INNERx1
.ends OUTERx1
