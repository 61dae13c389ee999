* hv_tap  stand-in with no devices
.subckt hv_tap VDD VSS
.ends
