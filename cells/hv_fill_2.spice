* hv_fill_2  3.3 V filler, 2 sites wide
* Rails, wells and implants only, so that a row stays continuous.
.subckt hv_fill_2 VDD VSS
.ends
