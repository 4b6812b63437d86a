* fe_xpt: crosspoint; PD is pulled to VSS while A and the stored bit are both 1
* Schematic, written apart from the layout; feral-gen turns it into CDL.
* doc/cells.md gives the reason for each size.
.subckt fe_xpt A D WN PD VDD VSS
*.PININFO A:I D:I WN:I PD:O VDD:B VSS:B
* Configuration bit, as fe_cfgbit: Q takes D while WN is low
XMPW Q WN D VDD sg13_lv_pmos w=0.69u l=0.13u ng=1 m=1
XMPF Q QN VDD VDD sg13_lv_pmos w=0.15u l=0.63u ng=1 m=1
XMNF Q QN VSS VSS sg13_lv_nmos w=0.15u l=0.30u ng=1 m=1
XMPO QN Q VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMNO QN Q VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1 m=1
XMPA QN WN SW VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPB SW D VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* Pull-down: the bit's device at PD, A's at VSS
XMNB PD Q S VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMNA S A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends fe_xpt
