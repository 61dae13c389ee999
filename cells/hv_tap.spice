* hv_tap  NWell and substrate ties
.subckt hv_tap VDD VSS
.ends
