* twice_named  an nFET and a pFET that share the name XN0
.subckt twice_named Y A VDD VSS
XN0 Y A VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XN0 Y A VDD VDD sg13_hv_pmos w=0.92u l=0.45u ng=1
.ends
