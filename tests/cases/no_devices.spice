* no_devices: a cell without devices whose name is neither a fill nor a tap
.subckt no_devices VDD VSS
.ends
