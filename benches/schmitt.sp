hv_schmitt_inv_1 switching points, input swept up and then down
* ----------------------------------------------------------------------------
* schmitt.sp  Schmitt trigger thresholds from a DC sweep each way
* ----------------------------------------------------------------------------
* Each DC step starts from the solution of the step before, so the sweep up
* stays on the branch with Y high until it flips, and the sweep down on the
* branch with Y low. The input is swept as a fraction of VDD.

* supply
Vdd   vdd   0  {vdd}

* input and output as fractions of VDD
Vfrac frac  0  0
Ba    a     0  v = v(frac) * v(vdd)
By    y_frac 0 v = v(y) / v(vdd)

* device under test, 2 fF on the output
x0    y a vdd 0 hv_schmitt_inv_1
cy    y     0  2f

.control
dc vfrac 0 1 0.0005
meas dc up_at find v(frac) when v(y_frac)=0.5 fall=1
meas dc supply find v(vdd) at=0.5
set rise = $&up_at
set volts = $&supply

dc vfrac 1 0 -0.0005
meas dc down_at find v(frac) when v(y_frac)=0.5 rise=1

let vt_rise_frac = $rise
let vt_fall_frac = down_at
let hysteresis_v = (vt_rise_frac - vt_fall_frac) * $volts
print vt_rise_frac vt_fall_frac hysteresis_v
.endc

.end
