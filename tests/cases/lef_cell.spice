* lef_cell: ports for the LEF tests; no devices.
.subckt lef_cell A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ends lef_cell
