* nand3  three-input NAND with a stack of three nFETs
.subckt nand3 Y A B C VDD VSS
XMN0 Y A n1 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN1 n1 B n2 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN2 n2 C VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 Y A VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP1 Y B VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP2 Y C VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
