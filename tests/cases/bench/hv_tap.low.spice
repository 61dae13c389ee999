* hv_tap  stand-in drawing 0.20 nA from VDD to VSS
.subckt hv_tap VDD VSS
I1 VDD VSS 0.20n
.ends
