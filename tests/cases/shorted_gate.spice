* shorted_gate  the gate net f1 of XMN1 reaches only both ends of XMN2
.subckt shorted_gate Y A VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 Y A VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMN1 Y f1 VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN2 f1 A f1 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
.ends
