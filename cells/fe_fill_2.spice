* fe_fill_2: rails and wells only.
.subckt fe_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ends fe_fill_2
