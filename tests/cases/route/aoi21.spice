* aoi21  Y = !((A1 & A2) | B)
.subckt aoi21 Y A1 A2 B VDD VSS
XMN0 Y A1 n1 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN1 n1 A2 VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN2 Y B VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 p1 A1 VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP1 p1 A2 VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP2 Y B p1 VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
