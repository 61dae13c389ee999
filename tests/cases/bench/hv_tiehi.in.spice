* hv_tiehi  stand-in of 29.7 kOhm to VDD (hi_frac 0.9901 at 3.0 V and 1 uA)
.subckt hv_tiehi L_HI VDD VSS
R1 VDD L_HI 29.7k
.ends
