* dfrbp_latch_outputs  test case of tests/test_char_loaded.py: a flip-flop whose
* output latch drives Q and Q_N itself, with no output stage. A load on
* either output slows the latch, so it needs a longer CLK-high pulse.
.subckt hv_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
* t1 = !(t4 & s_n)
XMN0 t1 t4 a1 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN1 a1 s_n VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 t1 t4 VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP1 t1 s_n VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
* s_n = !(t1 & CLK & RESET_B)
XMN2 s_n t1 a2 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN3 a2 CLK b2 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN4 b2 RESET_B VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP2 s_n t1 VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP3 s_n CLK VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP4 s_n RESET_B VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
* r_n = !(s_n & CLK & t4)
XMN5 r_n s_n a3 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN6 a3 CLK b3 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN7 b3 t4 VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP5 r_n s_n VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP6 r_n CLK VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP7 r_n t4 VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
* t4 = !(r_n & D & RESET_B)
XMN8 t4 r_n a4 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN9 a4 D b4 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN10 b4 RESET_B VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP8 t4 r_n VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP9 t4 D VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP10 t4 RESET_B VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
* Q = !(s_n & Q_N)
XMN11 Q s_n a5 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN12 a5 Q_N VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP11 Q s_n VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP12 Q Q_N VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
* Q_N = !(Q & r_n & RESET_B)
XMN13 Q_N Q a6 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN14 a6 r_n b6 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN15 b6 RESET_B VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP13 Q_N Q VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP14 Q_N r_n VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP15 Q_N RESET_B VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
