* hv_tiehi  stand-in whose resistor has no value
.subckt hv_tiehi L_HI VDD VSS
R1 VDD L_HI
.ends
