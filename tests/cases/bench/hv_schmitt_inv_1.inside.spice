* hv_schmitt_inv_1 stand-in: hysteresis of 0.302 V at 3.0 V
* A switch to VSS with a pull-up to VDD. The switch closes above vt + vh and
* opens below vt - vh, so the thresholds are fixed fractions of VDD.
.subckt hv_schmitt_inv_1 Y A VDD VSS
R0 VDD Y 100k
S0 Y VSS A VSS schmitt_switch
.model schmitt_switch sw vt={0.5 * vdd} vh={0.151 * vdd / 3} ron=1 roff=1e12
.ends
