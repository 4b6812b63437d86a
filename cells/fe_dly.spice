* fe_dly: the PLA's matched delay; D1, D2 and Y follow A
* Schematic, written apart from the layout; feral-gen turns it into CDL.
.subckt fe_dly A D1 D2 Y VDD VSS
*.PININFO A:I D1:O D2:O Y:O VDD:B VSS:B
* First pair: a slow NMOS fall of FIRST with its MOS capacitor, then the output inverter to D1
XMP1 FIRST A VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XMN1 FIRST A VSS VSS sg13_lv_nmos w=0.15u l=1.20u ng=1 m=1
XMC1 VSS FIRST VSS VSS sg13_lv_nmos w=0.70u l=2.00u ng=1 m=1
XMP2 D1 FIRST VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XMN2 D1 FIRST VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
* Fast pair from D1 to D2
XMP3 FAST D1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMN3 FAST D1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMP4 D2 FAST VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMN4 D2 FAST VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* Tail: a slow NMOS fall of TAIL with its MOS capacitor, then the output inverter to Y
XMP5 TAIL D2 VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XMN5 TAIL D2 VSS VSS sg13_lv_nmos w=0.15u l=1.00u ng=1 m=1
XMC2 VSS TAIL VSS VSS sg13_lv_nmos w=0.70u l=2.00u ng=1 m=1
XMP6 Y TAIL VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XMN6 Y TAIL VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
.ends fe_dly
