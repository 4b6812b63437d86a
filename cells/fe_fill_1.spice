* fe_fill_1: rails and wells only.
.subckt fe_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ends fe_fill_1
