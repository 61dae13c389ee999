* hv_tiehi  3.3 V tie to logic one
* The diode-connected nFET holds tie_n near VSS, which turns the pFET fully
* on, so L_HI reaches VDD. No gate is joined to a rail, so a gate shorted to
* a supply by a layout fault cannot hide.
.subckt hv_tiehi L_HI VDD VSS
XMN0 tie_n tie_n VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMP0 L_HI tie_n VDD VDD sg13_hv_pmos w=0.64u l=0.45u ng=1
.ends
