* single_terminal  an inverter beside an nFET whose gate net G nothing drives
.subckt single_terminal Y A VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 Y A VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMN1 Y G VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
.ends
