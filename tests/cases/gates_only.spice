* gates_only  two inverters whose shared input net G nothing drives
.subckt gates_only Y Z VDD VSS
XMN0 Y G VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 Y G VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMN1 Z G VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP1 Z G VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
