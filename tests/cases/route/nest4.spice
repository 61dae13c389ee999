* nest4  Y = !(A & ((C & D) | B)) at the row widths
.subckt nest4 Y A B C D VDD VSS
XMN0 Y A n1 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN1 n1 C n2 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN2 n2 D VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN3 n1 B VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 Y A VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP1 Y B p1 VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP2 p1 C VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP3 p1 D VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
