* hv_tielo  3.3 V tie to logic zero
* The diode-connected pFET holds tie_p near VDD, which turns the nFET fully
* on, so L_LO reaches VSS. No gate is joined to a rail, so a gate shorted to
* a supply by a layout fault cannot hide.
.subckt hv_tielo L_LO VDD VSS
XMP0 tie_p tie_p VDD VDD sg13_hv_pmos w=0.64u l=0.45u ng=1
XMN0 L_LO tie_p VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
.ends
