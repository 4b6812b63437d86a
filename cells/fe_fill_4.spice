* fe_fill_4: rails and wells only.
.subckt fe_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ends fe_fill_4
