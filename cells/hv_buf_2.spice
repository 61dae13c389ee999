* hv_buf_2  3.3 V buffer, double output drive
.subckt hv_buf_2 X A VDD VSS
XMN0 n1 A VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 n1 A VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMN1 X n1 VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=2
XMP1 X n1 VDD VDD sg13_hv_pmos w=1.84u l=0.45u ng=2
.ends
