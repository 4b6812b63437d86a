* fe_cfgbit with a feedback PMOS as strong as the write device: the write of 0 must fail
.subckt fe_cfgbit D WN Q QN VDD VSS
XMPW Q WN D VDD sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1
XMPF Q QN VDD VDD sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1
XMNF Q QN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPO QN Q VDD VDD sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1
XMNO QN Q VSS VSS sg13_lv_nmos w=0.15u l=0.60u ng=1 m=1
.ends fe_cfgbit
