* fe_cfgbit: five-transistor configuration bit; Q takes D while WN is low
* Schematic, written apart from the layout; feral-gen turns it into CDL.
* doc/cells.md gives the reason for each size.
.subckt fe_cfgbit D WN Q QN VDD VSS
*.PININFO D:I WN:I Q:O QN:O VDD:B VSS:B
* Write device
XMPW Q WN D VDD sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1
* Feedback inverter, QN to Q: loses to the write device both ways
XMPF Q QN VDD VDD sg13_lv_pmos w=0.15u l=0.70u ng=1 m=1
XMNF Q QN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* Output inverter, Q to QN: trip point above the weak 0 of the write device
XMPO QN Q VDD VDD sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1
XMNO QN Q VSS VSS sg13_lv_nmos w=0.15u l=0.60u ng=1 m=1
.ends fe_cfgbit
