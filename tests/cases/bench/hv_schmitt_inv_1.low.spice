* hv_schmitt_inv_1 stand-in: falling threshold at 0.299 of VDD
* A switch to VSS with a pull-up to VDD. The switch closes above vt + vh and
* opens below vt - vh, so the thresholds are fixed fractions of VDD.
.subckt hv_schmitt_inv_1 Y A VDD VSS
R0 VDD Y 100k
S0 Y VSS A VSS schmitt_switch
.model schmitt_switch sw vt={0.399 * vdd} vh={0.1 * vdd} ron=1 roff=1e12
.ends
