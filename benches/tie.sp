hv_tiehi and hv_tielo levels with 1 uA of load
* ----------------------------------------------------------------------------
* tie.sp  tie cell output levels under load
* ----------------------------------------------------------------------------

* supply
Vdd  vdd   0     {vdd}

* tie cells
xhi  l_hi  vdd 0 hv_tiehi
xlo  l_lo  vdd 0 hv_tielo

* loads
Ihi  l_hi  0     1u
Ilo  0     l_lo  1u

.control
op
let hi_frac = v(l_hi) / v(vdd)
let lo_frac = v(l_lo) / v(vdd)
print hi_frac
print lo_frac
.endc

.end
