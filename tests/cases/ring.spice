* ring: three nFETs in a loop of internal nets, which no row can share
.subckt ring G1 G2 G3 VDD VSS
XMN0 a G1 b VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN1 b G2 c VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN2 c G3 a VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
.ends
