* hv_fill_2  stand-in without its VDD port
.subckt hv_fill_2 VSS
.ends
