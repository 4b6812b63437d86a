* fe_oterm: OR-plane output head; Y = REQ & !L, from Y = NOR(L, !REQ)
* Schematic, written apart from the layout; feral-gen turns it into CDL.
* feral/rules.py gives the reason for each size (OTERM_*).
.subckt fe_oterm REQ L Y VDD VSS
*.PININFO REQ:I L:I Y:O VDD:B VSS:B
* Precharge of L
XMP1 L REQ VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
* Keeper of L
XMP2 L Y VDD VDD sg13_lv_pmos w=0.15u l=0.50u ng=1 m=1
* Local inverse of REQ
XMPR REQN REQ VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMNR REQN REQ VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* NOR of L and REQN, REQN at the supply side
XMPN NY REQN VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMPL Y L NY VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XMNL Y L VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMNN Y REQN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends fe_oterm
