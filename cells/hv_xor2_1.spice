* hv_xor2_1  3.3 V two-input XOR
* A NOR2 gives N = !(A | B), and an AOI21 gives X = !((A & B) | N).
* The pFETs are 0.64 um wide, so their contacts leave the Metal1 track at
* y = 2.52 um free across the cell for a third horizontal route.
.subckt hv_xor2_1 X A B VDD VSS
XMN0 N A VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN1 N B VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 p1 A VDD VDD sg13_hv_pmos w=0.64u l=0.45u ng=1
XMP1 N B p1 VDD sg13_hv_pmos w=0.64u l=0.45u ng=1
XMN2 X A n1 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN3 n1 B VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN4 X N VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP2 p2 A VDD VDD sg13_hv_pmos w=0.64u l=0.45u ng=1
XMP3 p2 B VDD VDD sg13_hv_pmos w=0.64u l=0.45u ng=1
XMP4 X N p2 VDD sg13_hv_pmos w=0.64u l=0.45u ng=1
.ends
