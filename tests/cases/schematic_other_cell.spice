* Holds other_cell only, not case_cell.
.subckt other_cell A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ends other_cell
