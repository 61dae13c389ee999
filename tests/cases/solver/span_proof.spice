* span_proof  Y = !(B & ((C | D) & A)) at the row widths; the stages after the width of its first placement need about 190 conflicts
.subckt span_proof Y A B C D VDD VSS
XMN0 Y B n1 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN1 n1 C n2 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN2 n1 D n2 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN3 n2 A VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 Y B VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP1 Y A VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP2 Y C p1 VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP3 p1 D VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
