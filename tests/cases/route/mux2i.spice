* mux2i  Y = !(S ? A1 : A0), two transmission gates and an output inverter
.subckt mux2i Y A0 A1 S VDD VSS
XMN0 SN S VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 SN S VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMN1 M SN A0 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP1 M S A0 VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMN2 M S A1 VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP2 M SN A1 VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMN3 Y M VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP3 Y M VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
