* fe_cfgbit without its write stack: the write of 0 must fail, as the five-transistor bit's does at these sizes
.subckt fe_cfgbit D WN Q QN VDD VSS
XMPW Q WN D VDD sg13_lv_pmos w=0.69u l=0.13u ng=1 m=1
XMPF Q QN VDD VDD sg13_lv_pmos w=0.15u l=0.63u ng=1 m=1
XMNF Q QN VSS VSS sg13_lv_nmos w=0.15u l=0.30u ng=1 m=1
XMPO QN Q VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMNO QN Q VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1 m=1
.ends fe_cfgbit
