* hv_fill_1  3.3 V filler, 1 site wide
* Rails, wells and implants only, so that a row stays continuous.
.subckt hv_fill_1 VDD VSS
.ends
