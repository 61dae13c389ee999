* hv_fill_4  stand-in drawing 1.01 nA from VDD to VSS
.subckt hv_fill_4 VDD VSS
I1 VDD VSS 1.01n
.ends
