.. ----------------------------------------------------------------------------
.. characterisation.rst  Liberty and Verilog views of the 3.3 V cells
.. ----------------------------------------------------------------------------

=====================================
Characterisation of the 3.3 V Cells
=====================================

The 3.3 V cells are characterised with ngspice on the netlists that
``signoff extract`` writes from their layouts. ``python -m char.characterise``
runs the simulations, writes one Liberty file for each corner to build/lib
and writes a Verilog model of each cell from the typical Liberty to
build/verilog. The first line of each file names its writer. The Liberty
files use the units of sg13g2_stdcell, which are ns, pF, pJ for internal
energy, pW for leakage, V and degrees C.


1 Corners and device models
===========================

The corners are those of the locked limits in signoff/hvcells.limits.toml
and are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 34 16 12 16

   * - corner
     - Liberty file
     - model section
     - VDD (V)
     - temperature (C)
   * - typ_3p30V_25C
     - hv_cells_typ_3p30V_25C.lib
     - mos_tt
     - 3.3
     - 25
   * - slow_3p00V_125C
     - hv_cells_slow_3p00V_125C.lib
     - mos_ss
     - 3.0
     - 125

sg13_hv_nmos and sg13_hv_pmos are simulated with the PSP 103.6 models of the
kit, loaded as OSDI modules, in the section of cornerMOShv.lib given in the
table. The file lies under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models.

The netlist of each cell is build/extracted/CELL.spice as ``signoff
extract`` writes it with Magic. It holds the devices with the diffusion
areas and perimeters of the layout and the wire capacitances between nets
and to the rails. It holds no wire resistance. The sign-off checks the
Liberty against simulations of the same netlist, and a cell without one
stops the characterisation.


2 Thresholds and input edge
===========================

The measurement thresholds are those of sg13g2_stdcell and are given below.

.. list-table::
   :header-rows: 1
   :widths: 18 46 36

   * - quantity
     - value
     - Liberty attribute
   * - delay
     - 50 % of VDD at the input and at the output
     - input_threshold_pct_rise and _fall, output_threshold_pct_rise and
       _fall
   * - slew
     - 20 % to 80 % of VDD on a rising edge, 80 % to 20 % on a falling edge
     - slew_lower_threshold_pct_rise and _fall,
       slew_upper_threshold_pct_rise and _fall
   * - slew derate
     - 1
     - slew_derate_from_library
   * - input edge
     - straight ramp whose 20 % to 80 % time is the index slew
     - variable_1 of the table templates

The full ramp from one rail to the other is therefore slew / 0.6 long. It
starts 0.5 ns after the operating point, and the run ends 25 ns after the
end of the ramp.


3 Index ranges
==============

All delay, slew and energy tables use the indices given below, which are
set beside those of sg13g2_stdcell.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - index
     - points
     - sg13g2_stdcell
   * - input slew (ns), index_1
     - 0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3.0
     - 0.0186 to 2.5074
   * - output load (pF), index_2
     - 0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2
     - 0.001 to 0.3

The gates are thick-oxide devices at 3.3 V, and they are slower per unit of
load than the thin-oxide cells of the kit. In the run of section 9 at the
typical corner, hv_inv_1 at an input slew of 0.1 ns adds 6.4 ns/pF to its
falling delay and 8.6 ns/pF to its rising delay between 0.1 and 0.2 pF.
sg13g2_inv_1 adds 2.2 and 2.8 ns/pF in the typical Liberty of the kit
(0.0966 ns input slew, 0.18 to 0.3 pF). A load of 0.2 pF already gives
hv_inv_1 an output slew of 2.45 ns. The loads therefore end at 0.2 pF, and
the slews reach 3 ns to cover the slews that the cells produce. The kit ends
at 0.3 pF and 2.5 ns.

Each input pin carries a max_transition of 3 ns, the end of the slew
index. Each output with a timing arc carries as max_capacitance the largest
load at which no rise_transition or fall_transition row of the pin passes
3 ns, with the slew taken as linear in the load between grid points, or
0.2 pF where no row passes. The outputs of hv_tiehi and hv_tielo have no
timing arc and carry no max_capacitance. The limits of the run of section 9
are given below, those of hv_dfrbp_1 from ``make signoff tb timing`` of
2026-12-21 on this machine.

.. list-table::
   :header-rows: 1
   :widths: 28 16 28 28

   * - cell
     - output
     - typ_3p30V_25C (pF)
     - slow_3p00V_125C (pF)
   * - hv_inv_1
     - Y
     - 0.2000
     - 0.1466
   * - hv_inv_4
     - Y
     - 0.2000
     - 0.2000
   * - hv_nand2_1
     - Y
     - 0.2000
     - 0.1332
   * - hv_nor2_1
     - Y
     - 0.1233
     - 0.0758
   * - hv_buf_2
     - X
     - 0.2000
     - 0.2000
   * - hv_schmitt_inv_1
     - Y
     - 0.1236
     - 0.0760
   * - hv_xor2_1
     - X
     - 0.0875
     - 0.0528
   * - hv_dfrbp_1
     - Q
     - 0.2000
     - 0.1532
   * - hv_dfrbp_1
     - Q_N
     - 0.2000
     - 0.1532


4 Tables
========

The groups that the Liberty of each cell holds are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 56 14

   * - Liberty group or attribute
     - content
     - unit
   * - cell_rise, cell_fall
     - time from the 50 % point of the input edge to the 50 % point of the
       rising or falling output
     - ns
   * - rise_transition, fall_transition
     - slew of the rising or falling output
     - ns
   * - rise_power, fall_power of an output
     - internal energy of a rising or falling output (section 4.1)
     - pJ
   * - rise_power, fall_power of an input
     - energy of a rising or falling input that moves no output, with its
       when condition, over the input slew (section 4.2)
     - pJ
   * - rise_capacitance, fall_capacitance, capacitance
     - input capacitance of a rising and a falling input, and their mean
       (section 4.2)
     - pF
   * - leakage_power, cell_leakage_power
     - leakage of each input state with its when condition, and the mean
       of the states (section 4.3)
     - pW
   * - max_transition of an input
     - largest slew index
     - ns
   * - max_capacitance of an output
     - largest load at which no output slew passes the largest slew index
       (section 3)
     - pF
   * - rise_constraint, fall_constraint of setup_rising, hold_rising,
       recovery_rising and removal_rising
     - least time between the edges of the constrained pin and CLK, over
       the slews of both (section 6.1)
     - ns
   * - rise_constraint, fall_constraint of min_pulse_width
     - least width of a high or a low pulse (section 6.2)
     - ns

4.1 Delay, slew and internal energy
-----------------------------------

A table run holds seven copies of the cell at one input slew, one copy for
each load, and one input source drives all seven. The other output of
hv_dfrbp_1 carries no load: only its own net, as extracted, with no
capacitor added. Each copy has a separate VDD source, so that its supply
charge is measured alone. The other inputs are held at a side state of the
arc (section 5). One output edge of an arc and side state takes seven runs,
one for each slew.

The internal energy is the energy that the VDD source of the copy delivers
from the start of the input edge to the end of the run, less the leakage
over that time and, on a rising output, less C x VDD^2 of the load. The
leakage is the supply current at the start of the edge times the length of
that time. The timing tool adds the energy of the load as switching power.
A falling output can show a small negative energy at short input slews,
where the rising input pushes charge back into VDD through the gate
capacitance of the pFET. The rising output draws that charge again, and the
mean of rise_power and fall_power is the energy of one transition.

4.2 Pin capacitance and input energy
------------------------------------

A capacitance run holds one copy for each input and each state of the other
inputs, with each output loaded by 1 fF. The input moves to the other rail
and returns 25 ns after the start of that edge. There is one run for each
slew index. In the run at 0.2 ns, the charge through the input source over
each edge, divided by VDD, is the rise or the fall capacitance of that copy.
The Liberty holds the largest of each over the side states.

Where no output moves with the input, the supply energy of the copy over
each edge, less its leakage, is written as the rise_power and fall_power of
the input pin, one value for each slew index, under the when condition of
the other inputs (and, for the flip-flop, Q and Q_N). These states are the
input of hv_nand2_1 with the other input low and every state of the
flip-flop below, so that the energy of a clock edge that leaves Q as it is
appears in the Liberty. The inverter and the XOR gate have no such state.
A rising input returns charge to VDD through the gate capacitance of the
pFET, so rise_power of an input can be negative, and the sum of the two is
the energy of a pulse.

The flip-flop is measured in states that store no new value, which are as
follows:

* CLK with D at the stored value, for each stored value,
* D with CLK low, for each stored value,
* RESET_B with 0 stored and D low or high.

4.3 Leakage
-----------

The leakage run holds one copy for each input state, each on a separate VDD
source, and reads the supply currents at the operating point. The leakage of
a state is its supply current times VDD. The states of the flip-flop are all
input levels and, with RESET_B high, each stored value. Each state is written
as a leakage_power group whose when condition names the inputs and, for the
flip-flop, Q and Q_N. cell_leakage_power is the mean of the states.


5 Worst side state
==================

An arc whose output follows its input under more than one state of the other
inputs has a table run for each side state. At each grid point the Liberty
takes the side state with the longest delay, and the slew and internal energy
of that point come from the same state. Each point then describes one real
transition, the slowest. The rising and the falling output are picked apart,
each from the side states that give that edge. The rule applies to both arcs
of hv_xor2_1 and to the clear and preset arcs of hv_dfrbp_1. Each arc of
the inverters, the NAND and NOR gates, the buffer and the Schmitt trigger
has one side state.


6 Flip-flop
===========

hv_dfrbp_1 stores D on the rising edge of CLK and is cleared while RESET_B is
low (ff IQ, IQN with clocked_on CLK, next_state D and clear !RESET_B). Its
arcs are given below.

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 16 48

   * - output
     - related pin
     - timing_type
     - timing_sense
     - edges and states
   * - Q
     - CLK
     - rising_edge
     - non_unate
     - Q rising and falling, with D at the new value and the other value
       stored
   * - Q
     - RESET_B
     - clear
     - positive_unate
     - Q falling with 1 stored, in each of the four states of CLK and D
   * - Q_N
     - CLK
     - rising_edge
     - non_unate
     - Q_N rising and falling, with D at the new value and the other value
       stored
   * - Q_N
     - RESET_B
     - preset
     - negative_unate
     - Q_N rising with 1 stored, in each of the four states of CLK and D

The operating point alone does not set the state of a flip-flop. A state run
therefore first brings one unloaded copy into each state that a later run
needs. The clock pulses with D at the value to be stored, and then CLK, D and
RESET_B move in turn to the levels of the state, 5 ns apart. All nets of the
copy are read 35 ns after the last of these moves. Each copy of a later run
starts from these voltages as nodesets, so that its operating point lands in
the same state. The table,
capacitance and leakage runs of the flip-flop start when its state run ends.

6.1 Setup, hold, recovery and removal
------------------------------------

The constraints of hv_dfrbp_1 are given below. Each is a 3 x 3 table whose
rows follow the slew of the constrained pin (constrained_pin_transition) and
whose columns follow the slew of CLK (related_pin_transition), both at 0.02,
0.5 and 3 ns, which are the first, fifth and last slew index of the delay
tables.

.. list-table::
   :header-rows: 1
   :widths: 12 20 20 48

   * - pin
     - timing_type
     - table
     - edge of the pin, against CLK rising
   * - D
     - setup_rising
     - rise_constraint, fall_constraint
     - D rising or falling before CLK, to the new value
   * - D
     - hold_rising
     - rise_constraint, fall_constraint
     - D rising or falling after CLK, away from the value captured
   * - RESET_B
     - recovery_rising
     - rise_constraint
     - RESET_B released before CLK, which then captures D high
   * - RESET_B
     - removal_rising
     - rise_constraint
     - RESET_B released after CLK, whose edge must leave Q low

A constraint is the time between the 50 % points of the two edges, positive
where the edge of the constrained pin comes first for setup and recovery and
last for hold and removal. It is found by bisection on one copy of the cell,
unloaded but for 1 fF on each output, started in its state by nodesets from
the state run. A trial passes when both outputs end within 10 % of their
rails at the right value and the CLK-to-Q delay of each output stays within
5 % or 2 ps of its settled value, whichever is larger (design review R12).
For removal, Q must stay low and Q_N high, each within 10 % of its rail over
the whole trial. The settled values are those of the first trial, at the
passing end of the search range (6 ns), which must pass.

The search range runs from -4 to 6 ns. At the typical corner, the second
trial is the failing end of the range, which must fail, and nine halvings
close the bracket to 20 ps. At the slow corner the search starts from the
typical result of the same point, with a bracket of 0.08 ns each side. An
end of this bracket that does not fail or pass as it should is moved outward
by twice the last half-width, at most eight times, and the bisection then
closes the bracket to 20 ps as before. The passing end of the last interval
is written. A search whose range does not hold both outcomes, or whose
bracket is still wider than 20 ps after twelve halvings, stops the
characterisation with the cell, the point and the corner named.

Passing on the delay as well as on the captured value moves each limit out.
In the search for D rising at slews of 0.5 ns at the typical corner in
``make signoff tb timing`` of 2026-12-21, the trial with D 0.375 ns before
CLK captures D and fails on the delay. Its CLK-to-Q_N delay is 0.585 ns
against the settled 0.555 ns (5.4 %), while its CLK-to-Q delay of 0.826 ns
is 3.7 % over the settled 0.796 ns. The table gives 0.395 ns. In the sweep
of section 6.3 the flip-flop still captures D 0.2 ns before CLK, with a
CLK-to-Q delay of 0.928 ns.

6.2 Pulse width
---------------

The minimum pulse widths are scalars, given in a min_pulse_width group of
the pin itself: rise_constraint for a high pulse and fall_constraint for a
low one. They are measured with edges of 0.05 ns, which is the second slew
index and a sharp edge such as a clock tree gives. A slower edge needs a
longer pulse, since the width is taken between the 50 % points. The pulses
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - pin
     - pulse
     - trial
   * - CLK
     - high
     - CLK rises and falls again with D at the other value than the one
       stored, and Q must take D
   * - CLK
     - low
     - CLK falls and rises again after D has moved to the other value while
       CLK was high, and Q must take D
   * - RESET_B
     - low
     - RESET_B falls and rises again with 1 stored, and Q must end low

A trial passes by the rule of section 6.1, with the delay taken from the
rising CLK or the falling RESET_B, but with one of the seven loads of
section 3 on each output in place of 1 fF. The CLK pulses are searched with
D low and with D high, and the RESET_B pulse under each of the four levels
of CLK and D, each at every load. The Liberty holds the largest width of
each pin and pulse over the levels and the loads, so that it holds with any
load up to max_capacitance. The delay rule lets the width move with the
load, and not in one sense. The pulse search of the bench of section 6.5,
run at each load on the build of 2026-12-21 at the typical corner with D
high, found the least CLK-high pulse at 0.476 ns with 0.05 pF and at
0.452 ns with 0.001, 0.02 and 0.2 pF on each output (tests/test_char_loaded.py
runs the first of these again). The level
of CLK sets the RESET_B pulse. In the searches of
``make signoff tb timing`` of 2026-12-21 at the typical corner, the
Liberty's 0.280 ns comes from CLK high with 0.05 pF on each output, with D
low and with D high alike. With CLK low the pulse is at most 0.234 ns.

The search range of a pulse runs from the length of its own ramp (0.083 ns)
to 6 ns, and the bisection is that of section 6.1.

6.3 Setup against a direct sweep
--------------------------------

One value of the setup table is checked against a second simulation that
shares no code with the search. benches/setup_sweep.sp clears the
flip-flop with RESET_B, raises D at a swept time before CLK rises, both
with slews of 0.5 ns, and prints the CLK-to-Q and CLK-to-Q_N delays and the
final levels of Q and Q_N for each arrival, in one ngspice run with
alterparam. tests/test_char_sweep.py runs it at the typical corner on the
extracted netlist, takes the least arrival from which every later one
captures, with each delay within 5 % of its value at 6 ns, as the search
holds, and compares it with rise_constraint of setup_rising at the same
slews. The two must agree within 25 ps, and the fall_constraint of the same
point must lie further than that from the sweep, so that a swapped edge
would fail the test. A run of the bench on the build of ``make signoff tb
timing`` of 2026-12-21 on this machine gave the delays below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - D before CLK (ns)
     - CLK-to-Q (ns)
     - over the settled value
     - CLK-to-Q_N (ns)
     - over the settled value
   * - 6.00
     - 0.7961
     - settled
     - 0.5548
     - settled
   * - 0.50
     - 0.8033
     - 0.9 %
     - 0.5620
     - 1.3 %
   * - 0.40
     - 0.8188
     - 2.9 %
     - 0.5775
     - 4.1 %
   * - 0.39
     - 0.8215
     - 3.2 %
     - 0.5802
     - 4.6 %
   * - 0.38
     - 0.8244
     - 3.5 %
     - 0.5831
     - 5.1 %
   * - 0.35
     - 0.8348
     - 4.9 %
     - 0.5935
     - 7.0 %
   * - 0.30
     - 0.8581
     - 7.8 %
     - 0.6168
     - 11.2 %
   * - 0.20
     - 0.9278
     - 16.5 %
     - 0.6865
     - 23.7 %

The delay of Q_N leaves 5 % of its settled value first, between 0.39 and
0.38 ns, and the sweep gives 0.39 ns. The Liberty gives 0.395 ns for D
rising, 4.5 ps from the sweep, and 0.355 ns for D falling, 34.5 ps from it.

6.4 Comparison with sg13g2_dfrbp_1
----------------------------------

The constraints are compared below with those of sg13g2_dfrbp_1 in the
kit's Liberty of the same corner (typical at 1.2 V and 25 C, slow at 1.08 V
and 125 C). Tables are read at slews of 0.5 ns on both pins, a grid point of
this library that the kit interpolates. Pulse widths are the scalars of this
library, measured at 0.05 ns, and the kit's tables over the edge read at
0.05 ns. The table is written by ``python -m char.compare --build build``
from the Liberty of ``make signoff tb timing`` of 2026-12-21 on this
machine, which equals the one in lib.

.. constraints at slews of 0.5 ns on both pins, pulse widths at an edge of 0.05 ns

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - constraint (ns)
     - hv_dfrbp_1, typ_3p30V_25C
     - sg13g2_dfrbp_1, typ_3p30V_25C
     - hv_dfrbp_1, slow_3p00V_125C
     - sg13g2_dfrbp_1, slow_3p00V_125C
   * - setup, D rising
     - 0.395
     - 0.184
     - 0.535
     - 0.282
   * - setup, D falling
     - 0.355
     - 0.169
     - 0.435
     - 0.235
   * - hold, D rising
     - 0.023
     - -0.135
     - 0.003
     - -0.188
   * - hold, D falling
     - 0.004
     - -0.092
     - 0.064
     - -0.100
   * - recovery, RESET_B
     - 0.375
     - 0.189
     - 0.535
     - 0.290
   * - removal, RESET_B
     - -0.035
     - -0.176
     - -0.055
     - -0.264
   * - pulse width, CLK high
     - 0.476
     - 0.159
     - 0.756
     - 0.219
   * - pulse width, CLK low
     - 0.453
     - 0.177
     - 0.713
     - 0.255
   * - pulse width, RESET_B low
     - 0.280
     - 0.159
     - 0.420
     - 0.213

Setup, recovery and the pulse widths are 1.8 to 3.5 times those of the
kit, within about the range of the ratios of the CLK-to-Q delays (2.0 to
3.3 typical and 2.1 to 3.5 slow, section 9.4). The hold and removal limits lie 0.1 to 0.2 ns later than the
kit's, which states negative holds. The rule by which the kit's limits were set is not stated in its
Liberty, so the two columns need not share a definition.

6.5 Outputs under load
----------------------

The CLK tables are measured with the other output unloaded (section 4.1)
and the constraints with 1 fF on each output (section 6.1), while the
Liberty allows up to max_capacitance on either output (section 3). The
sign-off bench dfrbp_loaded (char/loaded.py, run by ``signoff run`` at each
corner on the extracted netlist) holds the cell to its Liberty with those
loads. Its three rows are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - row
     - figure, at most 1
   * - dfrbp_clk_delay_other_loaded
     - the largest distance of CLK-to-Q and CLK-to-Q_N, rising and
       falling, from the table at a CLK slew of 0.5 ns and 0.02 pF on the
       timed output, with the other output at its max_capacitance, over
       5 % of the table value or 2 ps, whichever is larger
   * - dfrbp_clk_high_pulse_loaded
     - the least CLK-high pulse with both outputs at max_capacitance, over
       the Liberty's scalar, the larger of D low and D high
   * - dfrbp_reset_low_pulse_loaded
     - the least RESET_B-low pulse with both outputs at max_capacitance,
       over the Liberty's scalar, the largest of the four levels of CLK
       and D

A delay trial is a setup trial of section 6.1 with D moved 6 ns before
CLK. A pulse trial passes by the rule of section 6.1, with the delays of
the 6 ns pulse as the settled ones. The Liberty's width is tried next:
where it passes, the bisection closes between the narrowest pulse and it,
so the figure is at most 1, and otherwise between it and 6 ns. The bench
takes the device models from the header that signoff writes for the
corner.

Q and Q_N are driven by an inverter each from the inner latch (iq, iqn), so
a load on either output slows neither the latch nor the other output. The
figures of ``signoff run signoff/hvcells.toml`` on the build of 2026-12-21
are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - row
     - typ_3p30V_25C
     - slow_3p00V_125C
   * - dfrbp_clk_delay_other_loaded
     - 0.127
     - 0.123
   * - dfrbp_clk_high_pulse_loaded
     - 0.948
     - 0.958
   * - dfrbp_reset_low_pulse_loaded
     - 0.912
     - 0.950

The four delays lie within 0.7 % of their tables at both corners. With both
outputs at max_capacitance the least CLK-high pulse is 0.452 ns typical and
0.725 ns slow, with D high, against 0.476 and 0.756 ns in the Liberty.

tests/test_char_loaded.py holds the bench's figures to their limits and
checks it against second simulations: with 0.02 pF on the timed output and
1 fF on the other, its four delays meet the tables within 5 % or 2 ps, and
with 1 fF on each output its CLK-high pulse lands within 21 ps below the
Liberty's scalar. A schematic of the flip-flop without output stages, whose
latch drives Q and Q_N itself (tests/cases/char/dfrbp_latch_outputs.spice),
needs more than twice the Liberty's CLK-high pulse with both outputs at
max_capacitance.


7 Verilog models
================

A model of each cell is written to build/verilog/CELL.v from the typical
Liberty. It holds the following:

* the ports in the order of the Liberty pins,
* an assign of each output from its Liberty function,
* for the flip-flop, an always block on the rising CLK and the falling
  RESET_B, from the ff group,
* a specify block with the cell_rise and cell_fall of each arc at an input
  slew of 0.2 ns and a load of 0.02 pF, which are grid points of the tables,
* for the flip-flop, the timing checks of its constraints in the same
  specify block.

A clear or preset arc gives one delay. A negative delay at that point stops
the writer with the cell and the arc named.

The timing checks are given below. The tables are read at a slew of 0.2 ns
on both pins, between their grid points, and the pulse widths are the
scalars of the Liberty.

.. list-table::
   :header-rows: 1
   :widths: 56 44

   * - check
     - from
   * - $setuphold(posedge CLK, posedge D, setup, hold)
     - rise_constraint of setup_rising and hold_rising of D
   * - $setuphold(posedge CLK, negedge D, setup, hold)
     - fall_constraint of the same groups
   * - $recrem(posedge RESET_B, posedge CLK, recovery, removal)
     - rise_constraint of recovery_rising and removal_rising of RESET_B
   * - $width(posedge CLK, high) and $width(negedge CLK, low)
     - min_pulse_width of CLK
   * - $width(negedge RESET_B, low)
     - min_pulse_width of RESET_B

A setup without its hold, or a recovery without its removal, stops the
writer. Icarus Verilog reads the checks and warns that it does not run them.
Yosys reads the models without its -specify option, which skips the block.
With -specify, Yosys stops at $width, which it does not know.


8 Runs
======

Each ngspice run has a separate folder, build/char/CORNER/CELL/RUN, which
holds the deck (run.sp), the ngspice settings (.spiceinit) and the output
(run.out). The runs of one cell at one corner are given below.

.. list-table::
   :header-rows: 1
   :widths: 36 44 20

   * - RUN
     - content
     - count
   * - states
     - states of a flip-flop (section 6)
     - 1, flip-flop only
   * - leakage
     - all input states at the operating point
     - 1
   * - capacitance_sN
     - each input in each side state at slew index N
     - 7, cells with inputs
   * - OUTPUT_PIN_KIND_EDGES_SIDE_sN, as Y_A_combinational_fr_B1_s2
     - seven loads at slew index N, here Y rising as A falls with B high
       at 0.1 ns
     - one for each output edge, side state and slew
   * - KIND_cI_dJ_OFFSET, as setup_rise_c1_d1_+0.3945
     - one trial of a constraint search at CLK slew index I and data slew
       index J of section 6.1, with the constrained edge at OFFSET ns
     - 11 for each of 54 searches at typical, 6 to 8 at slow
   * - KIND_dD_cC_lL_OFFSET, as clock_high_d1_c0_l4_+0.4762
     - one trial of a pulse search with D at D, CLK at C and load index L
       of section 3 on each output
     - 11 for each of 56 searches at typical, 6 to 8 at slow

This gives 22 runs each for hv_inv_1, hv_inv_4, hv_buf_2 and
hv_schmitt_inv_1, 36 each for hv_nand2_1 and hv_nor2_1, 64 for hv_xor2_1, 93
for hv_dfrbp_1 and one for each of the six cells without inputs, 646 in all
at both corners. The constraint searches of hv_dfrbp_1 add 1210 trials at
the typical corner and 687 at the slow corner in ``make signoff tb timing``
of 2026-12-21 on this machine. Each
search is a chain of trials, each started when the one before it ends, and
the pool runs the trials of all searches beside the other runs.

Each run uses one thread (num_threads 1 in .spiceinit and OMP_NUM_THREADS
1). The runs go to a pool of worker processes, as many as the machine has
cores unless -j sets another number, and the cells with the largest
netlists start first. Each deck uses the Gear method with reltol 1e-4,
trtol 1 and chgtol 1e-16, tightened for the 20 ps edges of the smallest
slew, and a maximum time step of 1 ns. A run that fails, or that lacks one
of its measures, stops the characterisation with its folder named, and no
Liberty is written.


9 Comparison with sg13g2_stdcell
================================

hv_inv_1, hv_inv_4, hv_nand2_1, hv_nor2_1, hv_buf_2, hv_xor2_1 and
hv_dfrbp_1 are compared with the kit cells of the same name at each corner,
hv_schmitt_inv_1 with sg13g2_inv_1, and the tie and fill cells with the
kit's tie and fill cells by area and leakage, against
sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib.
The figures come from ``python -m char.compare --build build`` on the
Liberty of ``make JOBS=6`` of 2026-12-21 on this machine (characterisation
of all fourteen cells in 270 s with 6 workers), after hv_schmitt_inv_1 took
its narrower feedback devices and the generator its solver settings (Cell
Generator, section 3.4). Against the characterisation run before it, the
tables of hv_schmitt_inv_1 changed and one figure of hv_inv_4 (28.27 to
28.26), and the tables of sections 9.1 to 9.5 are the same as those of the
run of 2026-12-20 with eleven cells.

Delay, slew and internal energy are read at an input slew of 0.1 ns and a
load of 0.01 pF, which lie inside the indices of both libraries. The arcs
are A to Y of the inverters, the NAND and NOR gates and the Schmitt trigger,
A to X of the buffer and the XOR gate and CLK to Q (rising_edge) of the
flip-flop. The internal energy of a transition is
the mean of rise_power and fall_power of the internal_power group of the
output that is related to the same pin. For the flip-flop this is the
energy of a clock edge that changes Q.

The FO4 delay is the mean of the rising and falling delay of a stage that
drives four copies of its own pin A, at the input slews where each equals
the output slew of the stage before. For hv_nand2_1 this is a chain of NAND
gates through pin A with B high. The FO4 row is left out of the tables of
the XOR gate and the flip-flop, as neither forms such a chain.

The kit splits the arc A to X of sg13g2_xor2_1 by the state of B. It has a
timing and an internal_power group for each state (when condition) and a
default group without one. Each output edge takes the state with the
longest delay at the point, with the slew and the internal energy of that
state, as the tables of section 5 do. At this point both edges take B low
at both corners. The default group is left out, since its timing repeats
one state and its internal_power the other. Every other arc of the
comparison has one group in both libraries, and any other layout of the
groups stops the comparison with the cell named.

.. written by char.compare at an input slew of 0.1 ns and a load of 0.01 pF, slowest kit group at the point

9.1 Inverter and NAND gate
--------------------------

The typical corners are compared below.

.. typ_3p30V_25C: hv_cells_typ_3p30V_25C beside sg13g2_stdcell_typ_1p20V_25C, A to Y, combinational, FO4 by char.figures.fo4 on pin A

.. list-table::
   :header-rows: 1
   :widths: 36 8 14 14 14 14

   * - figure
     - unit
     - hv_inv_1
     - sg13g2_inv_1
     - hv_nand2_1
     - sg13g2_nand2_1
   * - area
     - um2
     - 5.44
     - 5.44
     - 9.07
     - 7.26
   * - delay, Y rising
     - ns
     - 0.138
     - 0.076
     - 0.143
     - 0.079
   * - delay, Y falling
     - ns
     - 0.105
     - 0.072
     - 0.150
     - 0.099
   * - slew, Y rising
     - ns
     - 0.137
     - 0.062
     - 0.139
     - 0.065
   * - slew, Y falling
     - ns
     - 0.098
     - 0.051
     - 0.156
     - 0.080
   * - FO4 delay, mean of rise and fall
     - ns
     - 0.151
     - 0.061
     - 0.209
     - 0.086
   * - input capacitance of A
     - fF
     - 3.06
     - 2.87
     - 3.39
     - 2.89
   * - internal energy a transition
     - fJ
     - 9.95
     - 1.58
     - 12.01
     - 2.00
   * - leakage, cell_leakage_power
     - pW
     - 0.293
     - 63.0
     - 0.290
     - 81.2

The slow corners are compared below.

.. slow_3p00V_125C: hv_cells_slow_3p00V_125C beside sg13g2_stdcell_slow_1p08V_125C, A to Y, combinational, FO4 by char.figures.fo4 on pin A

.. list-table::
   :header-rows: 1
   :widths: 36 8 14 14 14 14

   * - figure
     - unit
     - hv_inv_1
     - sg13g2_inv_1
     - hv_nand2_1
     - sg13g2_nand2_1
   * - area
     - um2
     - 5.44
     - 5.44
     - 9.07
     - 7.26
   * - delay, Y rising
     - ns
     - 0.198
     - 0.104
     - 0.207
     - 0.108
   * - delay, Y falling
     - ns
     - 0.143
     - 0.099
     - 0.221
     - 0.142
   * - slew, Y rising
     - ns
     - 0.216
     - 0.086
     - 0.221
     - 0.088
   * - slew, Y falling
     - ns
     - 0.138
     - 0.072
     - 0.242
     - 0.121
   * - FO4 delay, mean of rise and fall
     - ns
     - 0.226
     - 0.097
     - 0.320
     - 0.136
   * - input capacitance of A
     - fF
     - 2.94
     - 2.70
     - 3.27
     - 2.72
   * - internal energy a transition
     - fJ
     - 7.78
     - 1.30
     - 9.73
     - 1.65
   * - leakage, cell_leakage_power
     - pW
     - 34.9
     - 307
     - 34.9
     - 316

9.2 Buffer
----------

hv_buf_2 is compared with sg13g2_buf_2 on the arc A to X. Its FO4 stage
drives four copies of its own pin A. The typical corners are compared below.

.. typ_3p30V_25C: hv_cells_typ_3p30V_25C beside sg13g2_stdcell_typ_1p20V_25C, A to X, combinational, FO4 by char.figures.fo4 on pin A

.. list-table::
   :header-rows: 1
   :widths: 36 8 14 14

   * - figure
     - unit
     - hv_buf_2
     - sg13g2_buf_2
   * - area
     - um2
     - 12.70
     - 9.07
   * - delay, X rising
     - ns
     - 0.158
     - 0.109
   * - delay, X falling
     - ns
     - 0.172
     - 0.111
   * - slew, X rising
     - ns
     - 0.076
     - 0.036
   * - slew, X falling
     - ns
     - 0.062
     - 0.031
   * - FO4 delay, mean of rise and fall
     - ns
     - 0.180
     - 0.078
   * - input capacitance of A
     - fF
     - 3.59
     - 2.62
   * - internal energy a transition
     - fJ
     - 58.98
     - 9.48
   * - leakage, cell_leakage_power
     - pW
     - 0.874
     - 182

The slow corners are compared below.

.. slow_3p00V_125C: hv_cells_slow_3p00V_125C beside sg13g2_stdcell_slow_1p08V_125C, A to X, combinational, FO4 by char.figures.fo4 on pin A

.. list-table::
   :header-rows: 1
   :widths: 36 8 14 14

   * - figure
     - unit
     - hv_buf_2
     - sg13g2_buf_2
   * - area
     - um2
     - 12.70
     - 9.07
   * - delay, X rising
     - ns
     - 0.226
     - 0.151
   * - delay, X falling
     - ns
     - 0.246
     - 0.153
   * - slew, X rising
     - ns
     - 0.120
     - 0.053
   * - slew, X falling
     - ns
     - 0.093
     - 0.047
   * - FO4 delay, mean of rise and fall
     - ns
     - 0.272
     - 0.124
   * - input capacitance of A
     - fF
     - 3.48
     - 2.45
   * - internal energy a transition
     - fJ
     - 46.62
     - 7.50
   * - leakage, cell_leakage_power
     - pW
     - 104
     - 882

9.3 XOR gate
------------

The typical corners are compared below.

.. typ_3p30V_25C: hv_cells_typ_3p30V_25C beside sg13g2_stdcell_typ_1p20V_25C, A to X, combinational

.. list-table::
   :header-rows: 1
   :widths: 36 8 14 14

   * - figure
     - unit
     - hv_xor2_1
     - sg13g2_xor2_1
   * - area
     - um2
     - 19.96
     - 14.52
   * - delay, X rising
     - ns
     - 0.393
     - 0.163
   * - delay, X falling
     - ns
     - 0.289
     - 0.143
   * - slew, X rising
     - ns
     - 0.414
     - 0.103
   * - slew, X falling
     - ns
     - 0.127
     - 0.049
   * - input capacitance of A
     - fF
     - 5.63
     - 5.75
   * - internal energy a transition
     - fJ
     - 50.78
     - 7.58
   * - leakage, cell_leakage_power
     - pW
     - 0.619
     - 185

The slow corners are compared below.

.. slow_3p00V_125C: hv_cells_slow_3p00V_125C beside sg13g2_stdcell_slow_1p08V_125C, A to X, combinational

.. list-table::
   :header-rows: 1
   :widths: 36 8 14 14

   * - figure
     - unit
     - hv_xor2_1
     - sg13g2_xor2_1
   * - area
     - um2
     - 19.96
     - 14.52
   * - delay, X rising
     - ns
     - 0.619
     - 0.238
   * - delay, X falling
     - ns
     - 0.449
     - 0.209
   * - slew, X rising
     - ns
     - 0.670
     - 0.160
   * - slew, X falling
     - ns
     - 0.193
     - 0.077
   * - input capacitance of A
     - fF
     - 5.43
     - 5.31
   * - internal energy a transition
     - fJ
     - 41.42
     - 6.08
   * - leakage, cell_leakage_power
     - pW
     - 85.4
     - 862

9.4 Flip-flop
-------------

The input capacitance of D is given as a second row. The figures of
hv_dfrbp_1 come from the Liberty of ``make signoff tb timing`` of
2026-12-21 on this machine.

The typical corners are compared below.

.. typ_3p30V_25C: hv_cells_typ_3p30V_25C beside sg13g2_stdcell_typ_1p20V_25C, CLK to Q, rising_edge

.. list-table::
   :header-rows: 1
   :widths: 36 8 14 14

   * - figure
     - unit
     - hv_dfrbp_1
     - sg13g2_dfrbp_1
   * - area
     - um2
     - 79.83
     - 52.62
   * - delay, Q rising
     - ns
     - 0.842
     - 0.253
   * - delay, Q falling
     - ns
     - 0.473
     - 0.232
   * - slew, Q rising
     - ns
     - 0.167
     - 0.054
   * - slew, Q falling
     - ns
     - 0.122
     - 0.041
   * - input capacitance of CLK
     - fF
     - 8.93
     - 2.80
   * - input capacitance of D
     - fF
     - 3.30
     - 1.55
   * - internal energy a transition
     - fJ
     - 213.67
     - 36.84
   * - leakage, cell_leakage_power
     - pW
     - 3.20
     - 567

The slow corners are compared below.

.. slow_3p00V_125C: hv_cells_slow_3p00V_125C beside sg13g2_stdcell_slow_1p08V_125C, CLK to Q, rising_edge

.. list-table::
   :header-rows: 1
   :widths: 36 8 14 14

   * - figure
     - unit
     - hv_dfrbp_1
     - sg13g2_dfrbp_1
   * - area
     - um2
     - 79.83
     - 52.62
   * - delay, Q rising
     - ns
     - 1.317
     - 0.376
   * - delay, Q falling
     - ns
     - 0.731
     - 0.349
   * - slew, Q rising
     - ns
     - 0.265
     - 0.083
   * - slew, Q falling
     - ns
     - 0.184
     - 0.067
   * - input capacitance of CLK
     - fF
     - 8.76
     - 2.61
   * - input capacitance of D
     - fF
     - 3.18
     - 1.46
   * - internal energy a transition
     - fJ
     - 171.07
     - 29.37
   * - leakage, cell_leakage_power
     - pW
     - 418
     - 2634

9.5 Tie and fill cells
----------------------

The tie and fill cells have no timing arc and are compared by area and
cell_leakage_power alone. hv_tap is left out, as the kit has no tap cell,
and sg13g2_fill_8 is left out, as the library has no fill cell of that
width. The cell_leakage_power of hv_tiehi and hv_tielo is numerical noise
within 5e-5 pW of zero and of either sign, as the supply current at their
operating point is below 15 aA.

The typical corners are compared below.

.. typ_3p30V_25C: hv_cells_typ_3p30V_25C beside sg13g2_stdcell_typ_1p20V_25C, no timing arc

.. list-table::
   :header-rows: 1
   :widths: 36 8 14 14 14 14 14 14 14 14 14 14

   * - figure
     - unit
     - hv_tiehi
     - sg13g2_tiehi
     - hv_tielo
     - sg13g2_tielo
     - hv_fill_1
     - sg13g2_fill_1
     - hv_fill_2
     - sg13g2_fill_2
     - hv_fill_4
     - sg13g2_fill_4
   * - area
     - um2
     - 5.44
     - 7.26
     - 5.44
     - 7.26
     - 1.81
     - 1.81
     - 3.63
     - 3.63
     - 7.26
     - 7.26
   * - leakage, cell_leakage_power
     - pW
     - 0.00000394
     - 58.1
     - -0.00000634
     - 57.8
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The slow corners are compared below.

.. slow_3p00V_125C: hv_cells_slow_3p00V_125C beside sg13g2_stdcell_slow_1p08V_125C, no timing arc

.. list-table::
   :header-rows: 1
   :widths: 36 8 14 14 14 14 14 14 14 14 14 14

   * - figure
     - unit
     - hv_tiehi
     - sg13g2_tiehi
     - hv_tielo
     - sg13g2_tielo
     - hv_fill_1
     - sg13g2_fill_1
     - hv_fill_2
     - sg13g2_fill_2
     - hv_fill_4
     - sg13g2_fill_4
   * - area
     - um2
     - 5.44
     - 7.26
     - 5.44
     - 7.26
     - 1.81
     - 1.81
     - 3.63
     - 3.63
     - 7.26
     - 7.26
   * - leakage, cell_leakage_power
     - pW
     - -0.00000163
     - 14.3
     - -0.0000410
     - 12.6
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

9.6 Drive strength and NOR gate
-------------------------------

hv_inv_4 is compared with sg13g2_inv_4 and hv_nor2_1 with sg13g2_nor2_1 on
the arc A to Y. The FO4 stage of hv_inv_4 drives four copies of its own
pin A, 50 fF at the typical corner, and that of hv_nor2_1 is a chain of
NOR gates through pin A with B low. The typical corners are compared below.

.. typ_3p30V_25C: hv_cells_typ_3p30V_25C beside sg13g2_stdcell_typ_1p20V_25C, A to Y, combinational, FO4 by char.figures.fo4 on pin A

.. list-table::
   :header-rows: 1
   :widths: 36 8 14 14 14 14

   * - figure
     - unit
     - hv_inv_4
     - sg13g2_inv_4
     - hv_nor2_1
     - sg13g2_nor2_1
   * - area
     - um2
     - 14.52
     - 10.89
     - 9.07
     - 7.26
   * - delay, Y rising
     - ns
     - 0.072
     - 0.041
     - 0.246
     - 0.122
   * - delay, Y falling
     - ns
     - 0.052
     - 0.041
     - 0.120
     - 0.081
   * - slew, Y rising
     - ns
     - 0.054
     - 0.032
     - 0.278
     - 0.106
   * - slew, Y falling
     - ns
     - 0.044
     - 0.027
     - 0.112
     - 0.056
   * - FO4 delay, mean of rise and fall
     - ns
     - 0.155
     - 0.058
     - 0.241
     - 0.109
   * - input capacitance of A
     - fF
     - 12.57
     - 11.22
     - 3.12
     - 3.04
   * - internal energy a transition
     - fJ
     - 39.95
     - 5.18
     - 19.07
     - 3.04
   * - leakage, cell_leakage_power
     - pW
     - 1.17
     - 252
     - 0.309
     - 82.9

The slow corners are compared below.

.. slow_3p00V_125C: hv_cells_slow_3p00V_125C beside sg13g2_stdcell_slow_1p08V_125C, A to Y, combinational, FO4 by char.figures.fo4 on pin A

.. list-table::
   :header-rows: 1
   :widths: 36 8 14 14 14 14

   * - figure
     - unit
     - hv_inv_4
     - sg13g2_inv_4
     - hv_nor2_1
     - sg13g2_nor2_1
   * - area
     - um2
     - 14.52
     - 10.89
     - 9.07
     - 7.26
   * - delay, Y rising
     - ns
     - 0.095
     - 0.057
     - 0.384
     - 0.177
   * - delay, Y falling
     - ns
     - 0.072
     - 0.056
     - 0.164
     - 0.111
   * - slew, Y rising
     - ns
     - 0.075
     - 0.041
     - 0.447
     - 0.158
   * - slew, Y falling
     - ns
     - 0.053
     - 0.036
     - 0.159
     - 0.079
   * - FO4 delay, mean of rise and fall
     - ns
     - 0.231
     - 0.090
     - 0.376
     - 0.169
   * - input capacitance of A
     - fF
     - 12.10
     - 10.55
     - 3.01
     - 2.84
   * - internal energy a transition
     - fJ
     - 28.26
     - 3.94
     - 15.69
     - 2.47
   * - leakage, cell_leakage_power
     - pW
     - 139
     - 1226
     - 48.2
     - 409

At the point of the tables hv_inv_4 is 1.3 to 1.8 times slower than
sg13g2_inv_4, and 2.6 to 2.7 times slower in FO4, in 1.33 times the area.
Its input capacitance is 1.1 times the kit's. hv_nor2_1 is 1.5 to 2.2
times slower, and 2.2 times slower in FO4, in 1.25 times the area of
sg13g2_nor2_1. Its output rises through two series pFETs of 0.92, which
makes the rising delay two to 2.3 times the falling one.


9.7 Schmitt trigger
-------------------

The kit has no Schmitt trigger, so hv_schmitt_inv_1 is compared with
sg13g2_inv_1, the nearest kit cell of the plan, on the arc A to Y. Its
thresholds are given in section 11. The typical corners are compared
below.

.. typ_3p30V_25C: hv_cells_typ_3p30V_25C beside sg13g2_stdcell_typ_1p20V_25C, A to Y, combinational, FO4 by char.figures.fo4 on pin A

.. list-table::
   :header-rows: 1
   :widths: 36 8 14 14

   * - figure
     - unit
     - hv_schmitt_inv_1
     - sg13g2_inv_1
   * - area
     - um2
     - 14.52
     - 5.44
   * - delay, Y rising
     - ns
     - 0.324
     - 0.076
   * - delay, Y falling
     - ns
     - 0.223
     - 0.072
   * - slew, Y rising
     - ns
     - 0.302
     - 0.062
   * - slew, Y falling
     - ns
     - 0.178
     - 0.051
   * - FO4 delay, mean of rise and fall
     - ns
     - 0.693
     - 0.061
   * - input capacitance of A
     - fF
     - 6.19
     - 2.87
   * - internal energy a transition
     - fJ
     - 58.50
     - 1.58
   * - leakage, cell_leakage_power
     - pW
     - 0.478
     - 63.0

The slow corners are compared below.

.. slow_3p00V_125C: hv_cells_slow_3p00V_125C beside sg13g2_stdcell_slow_1p08V_125C, A to Y, combinational, FO4 by char.figures.fo4 on pin A

.. list-table::
   :header-rows: 1
   :widths: 36 8 14 14

   * - figure
     - unit
     - hv_schmitt_inv_1
     - sg13g2_inv_1
   * - area
     - um2
     - 14.52
     - 5.44
   * - delay, Y rising
     - ns
     - 0.492
     - 0.104
   * - delay, Y falling
     - ns
     - 0.317
     - 0.099
   * - slew, Y rising
     - ns
     - 0.485
     - 0.086
   * - slew, Y falling
     - ns
     - 0.275
     - 0.072
   * - FO4 delay, mean of rise and fall
     - ns
     - 1.066
     - 0.097
   * - input capacitance of A
     - fF
     - 5.95
     - 2.70
   * - internal energy a transition
     - fJ
     - 44.66
     - 1.30
   * - leakage, cell_leakage_power
     - pW
     - 76.0
     - 307

The Liberty of hv_schmitt_inv_1 times it as an inverter from the 50 % point
of the input, as the arcs check drives it. The output switches only once
the input has passed the rising or falling threshold, so the delays grow
with the input slew faster than an inverter's. At the typical corner with
the least load (0.001 pF), the rising output takes 0.13 ns at an input
slew of 0.02 ns and 1.03 ns at 3 ns, against 0.03 and 0.42 ns for
hv_inv_1. A transition also takes more energy (rise_power 2.9 times that
of hv_inv_1 at the sharpest edge), mostly because each feedback device
conducts against its stack until the output flips. The cell is meant for the slow beat inputs of the block,
not for a path where delay counts.


9.8 Summary
-----------

At 3.3 V the inverter and the NAND gate are 1.4 to 1.9 times slower than
the thin-oxide cells at 1.2 V at this point and 2.3 to 2.5 times slower in
FO4. The buffer is 1.4 to 1.6 times slower at this point and 2.2 to 2.3
times slower in FO4, in 1.4 times the area of sg13g2_buf_2. The XOR gate is
2.0 to 2.6 times slower and the flip-flop 2.0 to 3.5 times slower, and the
output slews of the flip-flop are 2.7 to 3.2 times longer (section 9.4). A
transition of a gate takes six to seven times the energy, somewhat less than
the ratio of VDD squared (7.6 typical, 7.7 slow). A clock edge that changes
Q takes 5.8 times the energy of sg13g2_dfrbp_1. The leakage is 180 to 300
times lower at 25 C and 6.3 to 10 times lower at 125 C.


10 Run time
===========

The run times of the characterisation at both corners are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 16 17 17

   * - run
     - workers
     - wall time (s)
     - one core (min)
   * - ten cells, on this machine, 2026-12-20
     - 6
     - 224
     - 21.5
   * - ten cells, ``make views`` on this machine, 2026-12-20
     - 8
     - 183
     - not read
   * - ten cells, ``.ci/run`` on a fresh clone on two cores (taskset),
       2026-12-20
     - 2
     - 696
     - 23.2 at most
   * - eleven cells (hv_buf_2 added), on this machine, 2026-12-20
     - 6
     - 226
     - not read

The first CI run needed 11.6 minutes against the 12 then planned for
extraction and characterisation. hv_dfrbp_1 took about 85 % of it, in 84
table runs a corner.

The runs with the constraint search of hv_dfrbp_1 are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 16 17 17

   * - run
     - workers
     - wall time (s)
     - one core (min)
   * - eleven cells with the search, on this machine, 2026-12-20
     - 8
     - 147
     - 18.3
   * - eleven cells with the search, ``make`` on a fresh clone of 46f5997
     - 6
     - 194
     - not read
   * - eleven cells with the search, ``.ci/run`` on a fresh clone of
       a5b23f2 on two cores (taskset), 2026-12-20
     - 2
     - 595
     - 19.5
   * - fourteen cells with the search and the pulse widths at seven loads,
       ``make signoff tb timing`` on this machine, 2026-12-21
     - 6
     - 270
     - 26.6

The one-core figure of the CI run is the sum of the elapsed times that
ngspice prints for its runs. Of its 19.5 minutes, the constraint search
takes 5.2 at the typical corner (682 trials) and 2.5 at the slow corner
(383 trials), 7.8 minutes of one core in all and about 3.9 minutes of the
two-core run. The projection from one bisection, before the search was
built, was about 12 minutes on two cores. A trial takes about 0.44 s of one
core, against the 1.6 s a run of that probe. Seeded from the typical
result, a slow search takes 6 to 8 trials against 11 at the typical
corner. The extraction and characterisation line of the CI run is 9.9
minutes, against 24 planned. In ``make signoff tb timing`` of 2026-12-21,
the constraint search took 8.9 minutes of one core at the typical corner
(1210 trials) and 5.2 at the slow corner (687 trials), about 0.45 s a
trial.

The run of section 9, with hv_inv_4, hv_nor2_1 and hv_schmitt_inv_1 added
to the eleven cells and the constraint search included, took 163 s with 8
workers on this machine on 2026-12-21.


11 Schmitt trigger thresholds
=============================

hv_schmitt_inv_1 is the six-transistor inverting Schmitt trigger. Two
series nFETs and two series pFETs switch Y, and a feedback nFET from the
middle of the nFET stack to VDD and a feedback pFET from the middle of the
pFET stack to VSS, both gated by Y, move the switching point up on a
rising input and down on a falling one. The stack devices have the widths
of hv_inv_1 (nFETs 0.50, pFETs 0.92). The feedback devices are narrower,
0.30 (nFET) and 0.50 (pFET), which brings both switching points nearer VDD
/ 2 than feedback devices at the stack widths did.

benches/schmitt.sp sweeps the input from 0 to VDD and back in DC steps of
0.0005 of VDD. Each step starts from the solution of the one before, so the
upward sweep stays on the branch with Y high until Y flips, and the
downward sweep on the branch with Y low. vt_rise_frac and vt_fall_frac are
the input, as a fraction of VDD, where Y crosses VDD / 2 in each sweep, and
hysteresis_v is their difference in volts. ``signoff run`` runs the bench
on the extracted netlist at both corners and judges the three rows of the
specification (hysteresis at least 0.30 V, rising threshold at most 0.70 of
VDD, falling threshold at least 0.30 of VDD).

The figures of the extracted netlist from ``signoff run`` of 2026-12-21 on
this machine are given below, beside a transient run of
benches/schmitt_ramp.sp on the schematic. That deck ramps the input up and
down in 10 us each and reads the input where Y crosses VDD / 2. The margin
is the distance from each figure to its limit.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - typical, sweep
     - typical, ramp
     - slow, sweep
     - slow, ramp
   * - vt_rise_frac (of VDD)
     - 0.5722
     - 0.5726
     - 0.5907
     - 0.5915
   * - vt_fall_frac (of VDD)
     - 0.3773
     - 0.3767
     - 0.3913
     - 0.3907
   * - hysteresis_v (V)
     - 0.643
     - 0.646
     - 0.598
     - 0.602
   * - margin of vt_rise_frac to 0.70
     - 0.128
     -
     - 0.109
     -
   * - margin of vt_fall_frac to 0.30
     - 0.077
     -
     - 0.091
     -
   * - margin of hysteresis_v to 0.30 V
     - 0.343
     -
     - 0.298
     -

The narrowest margin of a threshold is that of the falling threshold at the
typical corner, 0.077 of VDD above its limit, and at the slow corner both
thresholds keep 0.09 to 0.11 of VDD. With feedback devices at the
stack widths, the library's earlier cell kept 0.050 of VDD on the falling
threshold and 0.067 on the rising threshold at the slow corner, with 0.847
V of hysteresis. The narrower feedback devices trade hysteresis, which
keeps about twice its limit, for room on both thresholds. A width step in
a row used to draw a Metal1 notch under M1.b, which is why the cell kept one
width a row until the generator filled same-net notches (Cell Generator,
section 2.2).

tests/test_benches.py holds the bench to a second simulation. It runs the
bench through ``signoff sim`` on the schematic and benches/schmitt_ramp.sp
with ngspice at both corners, and requires the thresholds to agree within
0.005 of VDD and the hysteresis within 0.02 V. The two thresholds lie about
0.2 of VDD apart, so a swap of rise and fall, or a hysteresis off by a
factor of two, fails the test. Stand-in cells in tests/cases/bench, a switch with a
pull-up whose thresholds are set fractions of VDD, put the hysteresis
just inside its limit (0.3015 V at the slow corner) and each row just past
it (0.2985 V, 0.70125 and 0.29875 of VDD), and a stand-in whose output
never switches leaves every row unmeasured, which fails.

The planted fault schmitt_input_moved (tests/faults) moves the input A from
the upper nFET of the stack to the nFET feedback device, whose gate Y takes
its place. The bench was run on the patched schematic with ``signoff sim
signoff/hvcells.toml schmitt --schematic`` at both corners before the
generator was changed to build it. The two thresholds meet at 0.4194 of
VDD at the typical corner and 0.4504 at the slow corner, so the hysteresis
is 0.0000017 V and -0.0000012 V, and the hysteresis row fails at both.
Y only falls to 0.195 of VDD with A at VDD (an operating point of ngspice at
the typical corner). The generator builds
the patched schematic at 4.32 (Cell Generator, section 1), and the faults
check of ``signoff run`` reports the fault caught by
spec:schmitt_hysteresis.

