* tinv  three-state inverter whose enable pins EN and EN_B each reach one gate
.subckt tinv Y A EN EN_B VDD VSS
XMN0 n1 A VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN1 Y EN n1 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 p1 A VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP1 Y EN_B p1 VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
