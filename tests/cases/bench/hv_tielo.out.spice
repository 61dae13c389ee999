* hv_tielo  stand-in of 30.3 kOhm to VSS (lo_frac 0.0101 at 3.0 V and 1 uA)
.subckt hv_tielo L_LO VDD VSS
R1 L_LO VSS 30.3k
.ends
