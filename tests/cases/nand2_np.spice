* nand2_np  NAND2 whose parallel pFETs differ in width, one of 0.30
.subckt nand2_np Y A B VDD VSS
XMN0 Y A n1 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN1 n1 B VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 Y A VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1
XMP1 Y B VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
