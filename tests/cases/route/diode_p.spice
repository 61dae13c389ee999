* diode_p  pFET with its gate on its own drain Y, pulled down by an nFET on A
.subckt diode_p Y A VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 Y Y VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
