* diode_n  nFET with its gate on its own drain Y, pulled up by a pFET on A
.subckt diode_n Y A VDD VSS
XMN0 Y Y VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 Y A VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
