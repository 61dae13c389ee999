* oai22  Y = !((A1 | A2) & (B1 | B2))
.subckt oai22 Y A1 A2 B1 B2 VDD VSS
XMN0 Y A1 n1 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN1 Y A2 n1 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN2 n1 B1 VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN3 n1 B2 VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 p1 A1 VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP1 Y A2 p1 VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP2 p2 B1 VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP3 Y B2 p2 VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
