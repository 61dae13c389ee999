* supply_gate  an nFET whose gate is tied to VDD holds its drain low
.subckt supply_gate L VDD VSS
XMN0 L VDD VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
.ends
