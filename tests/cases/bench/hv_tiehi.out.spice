* hv_tiehi  stand-in of 30.3 kOhm to VDD (hi_frac 0.9899 at 3.0 V and 1 uA)
.subckt hv_tiehi L_HI VDD VSS
R1 VDD L_HI 30.3k
.ends
