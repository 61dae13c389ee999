* case_blind  a NOR2 whose nFET sources are written vss and whose second
* pFET drain is written y, which SPICE reads as VSS and Y
.subckt case_blind Y A B VDD VSS
XMN0 Y A vss VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMN1 Y B vss VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 p1 A VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
XMP1 y B p1 VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
