* oai21_narrow  Y = !((B | C) & A) with nFETs of 0.40 um and pFETs of 0.70 um
.subckt oai21_narrow Y A B C VDD VSS
XMN0 Y A n1 VSS sg13_hv_nmos w=0.40u l=0.45u ng=1
XMN1 n1 B VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1
XMN2 n1 C VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1
XMP0 Y A VDD VDD sg13_hv_pmos w=0.70u l=0.45u ng=1
XMP1 Y B p1 VDD sg13_hv_pmos w=0.70u l=0.45u ng=1
XMP2 p1 C VDD VDD sg13_hv_pmos w=0.70u l=0.45u ng=1
.ends
