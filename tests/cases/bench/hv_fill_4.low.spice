* hv_fill_4  stand-in drawing 0.99 nA from VDD to VSS
.subckt hv_fill_4 VDD VSS
I1 VDD VSS 0.99n
.ends
