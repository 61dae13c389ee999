* hv_nor2_1  3.3 V two-input NOR
.subckt hv_nor2_1 Y A B VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN1 Y B VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 p1 A VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP1 Y B p1 VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
