* stack3_mixed  core of a three-input C-element: a stack of three in each row,
* each device of a stack at its own width
.subckt stack3_mixed Y A B C VDD VSS
XMN0 n1 A VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1
XMN1 n2 B n1 VSS sg13_hv_nmos w=0.45u l=0.45u ng=1
XMN2 Y C n2 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 p1 A VDD VDD sg13_hv_pmos w=0.82u l=0.45u ng=1
XMP1 p2 B p1 VDD sg13_hv_pmos w=0.88u l=0.45u ng=1
XMP2 Y C p2 VDD sg13_hv_pmos w=0.90u l=0.45u ng=1
.ends
