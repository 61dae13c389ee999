* hv_fill_4  3.3 V filler, 4 sites wide
* Rails, wells and implants only, so that a row stays continuous.
.subckt hv_fill_4 VDD VSS
.ends
