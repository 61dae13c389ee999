* nor3  three-input NOR with a stack of three pFETs
.subckt nor3 Y A B C VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN1 Y B VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN2 Y C VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 p1 A VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP1 p2 B p1 VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP2 Y C p2 VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
