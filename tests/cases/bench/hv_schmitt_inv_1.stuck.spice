* hv_schmitt_inv_1 stand-in: an output held at VDD, which never switches
.subckt hv_schmitt_inv_1 Y A VDD VSS
R0 VDD Y 100k
R1 A VSS 1e9
.ends
