* hv_schmitt_inv_1  3.3 V inverting Schmitt trigger
* Two stacks of two devices switch Y. Each feedback device joins its stack
* node to the supply of the other row, which raises the switching point of a
* rising input and lowers that of a falling one. The feedback devices are
* narrower than the stacks, which centres both switching points on VDD / 2.
.subckt hv_schmitt_inv_1 Y A VDD VSS
XMN0 n1 A VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN1 Y A n1 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN2 VDD Y n1 VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XMP0 p1 A VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP1 Y A p1 VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP2 VSS Y p1 VDD sg13_hv_pmos w=0.50u l=0.45u ng=1
.ends
