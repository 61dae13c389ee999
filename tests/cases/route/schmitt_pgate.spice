* schmitt_pgate  hv_schmitt_inv_1 with its input moved on the pFET side: the
* upper stack pFET has its gate on its own drain Y, and the feedback pFET
* takes A
.subckt schmitt_pgate Y A VDD VSS
XMN0 n1 A VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN1 Y A n1 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN2 VDD Y n1 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMP0 p1 A VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP1 Y Y p1 VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP2 VSS A p1 VDD sg13_hv_pmos w=0.50u l=0.45u ng=1
.ends
