* hv_fill_1  stand-in drawing 0.40 nA from VDD to VSS
.subckt hv_fill_1 VDD VSS
I1 VDD VSS 0.40n
.ends
