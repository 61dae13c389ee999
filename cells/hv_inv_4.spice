* hv_inv_4  3.3 V inverter, four times the drive of hv_inv_1
.subckt hv_inv_4 Y A VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=2.00u l=0.45u ng=4
XMP0 Y A VDD VDD sg13_hv_pmos w=3.68u l=0.45u ng=4
.ends
