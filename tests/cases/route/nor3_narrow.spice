* nor3_narrow  NOR3 with nFETs of 0.40 to 0.50 um and series pFETs of 0.70 to 0.92 um
.subckt nor3_narrow Y A B C VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1
XMN1 Y B VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1
XMN2 Y C VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 p1 A VDD VDD sg13_hv_pmos w=0.70u l=0.45u ng=1
XMP1 p2 B p1 VDD sg13_hv_pmos w=0.80u l=0.45u ng=1
XMP2 Y C p2 VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
