* narrow_pfet  inverter with a pFET at the kit's least hv width
.subckt narrow_pfet Y A VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMP0 Y A VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1
.ends
