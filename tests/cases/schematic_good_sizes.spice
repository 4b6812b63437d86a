* fe_inv_1 with sizes in other accepted forms, closed by a bare .ends.
.subckt fe_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_lv_nmos w=700n l=1.3e-7 ng=1 m=1
XMP Y A VDD VDD sg13_lv_pmos w=1.05U l=.13u ng=1 m=1
.ends
