* inv_big  inverter of nine fingers a row, one static gate of 18 fingers
.subckt inv_big Y A VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=4.50u l=0.45u ng=9
XMP0 Y A VDD VDD sg13_hv_pmos w=8.28u l=0.45u ng=9
.ends
