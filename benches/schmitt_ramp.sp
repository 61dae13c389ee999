hv_schmitt_inv_1 switching points on slow ramps up and down
* ----------------------------------------------------------------------------
* schmitt_ramp.sp  Schmitt trigger thresholds from a transient ramp
* ----------------------------------------------------------------------------
* The model section, the cell's netlist and the .param vdd line are put in
* front of this deck by its runner. Each ramp takes 10 us, so the cell's own
* delay of about a nanosecond moves a threshold by well under a millivolt.

* supply and input
Vdd   vdd   0  {vdd}
Va    a     0  pwl(0 0 1u 0 11u {vdd} 12u {vdd} 22u 0)

* device under test, 2 fF on the output
x0    y a vdd 0 hv_schmitt_inv_1
cy    y     0  2f

.control
tran 5n 23u 0 5n
let half = v(vdd)[0] / 2
meas tran up_at find v(a) when v(y)=$&half fall=1
meas tran down_at find v(a) when v(y)=$&half rise=1
let ramp_rise_frac = up_at / v(vdd)[0]
let ramp_fall_frac = down_at / v(vdd)[0]
let ramp_hysteresis_v = up_at - down_at
print ramp_rise_frac ramp_fall_frac ramp_hysteresis_v
.endc

.end
