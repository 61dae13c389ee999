* hv_fill_2  stand-in drawing 0.60 nA from VDD to VSS
.subckt hv_fill_2 VDD VSS
I1 VDD VSS 0.60n
.ends
