* hv_fill_0: a fill of no sites
.subckt hv_fill_0 VDD VSS
.ends
