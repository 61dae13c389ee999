* hv_tielo  stand-in of 29.7 kOhm to VSS (lo_frac 0.0099 at 3.0 V and 1 uA)
.subckt hv_tielo L_LO VDD VSS
R1 L_LO VSS 29.7k
.ends
