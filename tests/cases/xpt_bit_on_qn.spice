* fe_xpt whose bit's device takes its gate from QN: the case of bit 1 and A 1 never falls, bit 0 and A 1 falls
.subckt fe_xpt A D WN PD VDD VSS
XMPW Q WN D VDD sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1
XMPF Q QN VDD VDD sg13_lv_pmos w=0.15u l=0.70u ng=1 m=1
XMNF Q QN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPO QN Q VDD VDD sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1
XMNO QN Q VSS VSS sg13_lv_nmos w=0.15u l=0.60u ng=1 m=1
XMNB PD QN S VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMNA S A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends fe_xpt
