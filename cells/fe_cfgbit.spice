* fe_cfgbit: seven-transistor configuration bit; Q takes D while WN is low
* Schematic, written apart from the layout; feral-gen turns it into CDL.
* doc/cells.md gives the reason for each size.
.subckt fe_cfgbit D WN Q QN VDD VSS
*.PININFO D:I WN:I Q:O QN:O VDD:B VSS:B
* Write device
XMPW Q WN D VDD sg13_lv_pmos w=0.69u l=0.13u ng=1 m=1
* Feedback inverter, QN to Q: loses to the write device writing 1
XMPF Q QN VDD VDD sg13_lv_pmos w=0.15u l=0.63u ng=1 m=1
XMNF Q QN VSS VSS sg13_lv_nmos w=0.15u l=0.30u ng=1 m=1
* Output inverter, Q to QN
XMPO QN Q VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMNO QN Q VSS VSS sg13_lv_nmos w=0.15u l=0.40u ng=1 m=1
* Write stack: pulls QN up while WN and D are both 0, so a 0 is written from the QN side
XMPA QN WN S VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPB S D VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends fe_cfgbit
