* unknown_model: a 1.2 V device in a 3.3 V cell
.subckt unknown_model Y A VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMP0 Y A VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
