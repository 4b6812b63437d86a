* fe_tap: NWell tie to VDD, substrate tie to VSS; the ties are wires to LVS.
.subckt fe_tap VDD VSS
*.PININFO VDD:B VSS:B
.ends fe_tap
