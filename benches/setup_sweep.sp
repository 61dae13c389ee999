hv_dfrbp_1 CLK-to-Q and CLK-to-Q_N against the arrival of a rising D
* ----------------------------------------------------------------------------
* setup_sweep.sp  D rising swept against CLK rising at one slew pair
* ----------------------------------------------------------------------------
* The model section, the extracted netlist and the .param vdd line are put
* in front of this deck by its runner. RESET_B clears the flip-flop at the
* start, so no operating point has to hold a stored value.

.param slew  = 0.5n
.param ramp  = {slew / 0.6}
.param tclk  = 20n
.param tsu   = 6n

* stimulus: D's and CLK's 50 % points tsu apart
Vrb   reset_b  0  pwl(0 0 4n 0 {4n + ramp} {vdd})
Vclk  clk      0  pwl(0 0 {tclk - ramp / 2} 0 {tclk + ramp / 2} {vdd})
Vd    d        0  pwl(0 0 {tclk - tsu - ramp / 2} 0 {tclk - tsu + ramp / 2} {vdd})
Vdd   vdd      0  {vdd}

* device under test, 1 fF on each output
x0    q q_n clk d reset_b vdd 0 hv_dfrbp_1
cq    q    0  1f
cqn   q_n  0  1f

.option method=gear reltol=1e-4 trtol=1 chgtol=1e-16

.control
set half = 0
foreach arrival 6 0.70 0.65 0.60 0.58 0.56 0.54 0.52 0.50 0.49 0.48 0.47 0.46 0.45 0.44 0.43 0.42 0.41 0.40 0.39 0.38 0.37 0.36 0.35 0.34 0.33 0.32 0.31 0.30 0.28 0.26 0.24 0.22 0.20
  alterparam tsu = {$arrival * 1e-9}
  reset
  tran 10p 35n 0 1n
  let half = v(vdd)[0] / 2
  meas tran clk_to_q trig v(clk) val=$&half rise=1 targ v(q) val=$&half rise=last
  meas tran q_end find v(q) at=34n
  meas tran clk_to_qn trig v(clk) val=$&half rise=1 targ v(q_n) val=$&half fall=last
  meas tran qn_end find v(q_n) at=34n
  echo "arrival_ns = $arrival"
  print clk_to_q q_end clk_to_qn qn_end
  destroy all
end
.endc

.end
