* floating_island  an inverter whose extra devices hang on the nets f1 and f2,
* which reach no port or supply through a channel
.subckt floating_island Y A VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 Y A VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMN1 Y f1 VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN2 f1 A f2 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP1 Y f2 VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
