* A .subckt line without a name.
.subckt
*.PININFO A:I Y:O VDD:B VSS:B
.ends
