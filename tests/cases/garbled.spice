* garbled: a device line cut short
.subckt garbled Y A VDD VSS
XMN0 Y A VSS
XMP0 Y A VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
