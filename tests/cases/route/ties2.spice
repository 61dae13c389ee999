* ties2  a pFET with its gate on VSS and an nFET with its gate on VDD
.subckt ties2 H L VDD VSS
XMP0 H VSS VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMN0 L VDD VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
.ends
