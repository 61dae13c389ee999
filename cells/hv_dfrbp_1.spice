* hv_dfrbp_1  3.3 V rising-edge D flip-flop with active-low reset
* Six NAND gates in the edge-triggered three-latch form, and an inverter on
* each output. While CLK is low, s_n and r_n are high and the output latch
* (iq, iqn) holds. When CLK rises, one of s_n and r_n falls, as latched by
* the input pair t1 and t4, and sets or clears the output latch. RESET_B low
* forces s_n, t4 and iqn high, so iq = 0. Q is driven from iqn and Q_N from
* iq, each by an inverter, so a load on either output does not slow the
* latch or the other output.
* Every gate is plain complementary CMOS, so no column needs a split gate,
* and the generator takes each gate as a cluster of its own.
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
* iq = !(s_n & iqn)
XMN11 iq s_n a5 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN12 a5 iqn VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP11 iq s_n VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP12 iq iqn VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
* iqn = !(iq & r_n & RESET_B)
XMN13 iqn iq a6 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN14 a6 r_n b6 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN15 b6 RESET_B VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP13 iqn iq VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP14 iqn r_n VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP15 iqn RESET_B VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
* Q = !iqn and Q_N = !iq, the output stages
XMN16 Q iqn VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP16 Q iqn VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMN17 Q_N iq VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP17 Q_N iq VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
