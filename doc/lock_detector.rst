.. ----------------------------------------------------------------------------
.. lock_detector.rst  lock detector block on the 3.3 V cells
.. ----------------------------------------------------------------------------

==================================
Lock Detector on the 3.3 V Cells
==================================

The lock detector searches the coarse-tuning band of the VCO, hands the loop
to the phase detector once the band is found, and flags the end of the beat.
It follows the lock detector of A 311.6 GHz Phase-locked Loop in 0.13 um
SiGe BiCMOS Process with -90 dBc/Hz in-band Phase Noise (section III.C,
Fig. 3). The recovered beat BEATF samples the quadrature beat BEATFQ. While a
1 is sampled, the reference is above the divided VCO frequency and the band
steps up. Once a 0 is sampled, LD asserts and releases the switch Mp. A
counter of reference cycles without a beat edge asserts OL when the beat
stops, which happens as the frequency error goes to zero.

The block is built only from cells of this library. It is a core module
(rtl/lock_detector_core.v) that holds every register, and a top level
(rtl/lock_detector.v) that adds the Schmitt triggers, the output drivers and
the revision ties around the core. The top level is placed and routed as
the block.


1 Ports
=======

The ports of the top level are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 8 66

   * - port
     - direction
     - width
     - description
   * - BEAT_I
     - input
     - 1
     - low-pass filtered QXOR output of the in-phase path, into
       hv_schmitt_inv_1
   * - BEAT_Q
     - input
     - 1
     - low-pass filtered QXOR output of the quadrature path, into
       hv_schmitt_inv_1
   * - REFCLK
     - input
     - 1
     - reference clock, at most 50 MHz
   * - RST_N
     - input
     - 1
     - asynchronous reset, active low
   * - BAND
     - output
     - 2
     - coarse-tuning band of the VCO, each bit driven by hv_buf_2
   * - LD
     - output
     - 1
     - band search finished
   * - MP_N
     - output
     - 1
     - gate drive of the pFET switch Mp, driven by hv_inv_4. It is low
       (Mp on) during the search and high once LD asserts.
   * - OL
     - output
     - 1
     - beat-edge counter overflowed
   * - REV
     - output
     - 2
     - block revision 1 (REV[0] from hv_tiehi, REV[1] from hv_tielo)

The core has the ports BEATF and BEATFQ (the outputs of the two Schmitt
triggers), REFCLK, RST_N, BAND, LD, OL and MP. MP is the inverse of LD and
feeds hv_inv_4.

Both Schmitt triggers invert, so BEATF rises when BEAT_I falls. The core
samples BEATFQ at the rising edge of BEATF, which is the inverted BEAT_Q at
the falling edge of BEAT_I. For two beats in quadrature, BEAT_Q at the
falling edge of BEAT_I is the inverse of BEAT_Q at its rising edge, so the
two inversions cancel and the core reads the same sign as BEAT_Q sampled at
the rising edge of BEAT_I. No inverter is needed on either path, and the
beat clock has no inverter ahead of its tree.


2 Registers
===========

The registers of the core are listed below. Every register is an
hv_dfrbp_1 and is reset by RST_N.

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 66

   * - register
     - clock
     - width
     - behaviour
   * - beat_reset
     - BEATF
     - 2
     - reset release of the BEATF domain, a two-stage synchroniser of a
       constant 1
   * - band
     - BEATF
     - 2
     - steps up by one at a BEATF edge where BEATFQ is 1 and LD is low,
       and holds at 3
   * - ld
     - BEATF
     - 1
     - set at a BEATF edge where BEATFQ is 0, or where BEATFQ is 1 with band
       at 3, and held until reset
   * - ref_reset
     - REFCLK
     - 2
     - reset release of the REFCLK domain
   * - beat_sync
     - REFCLK
     - 3
     - two-stage synchroniser of BEATF and the previous value, whose XOR
       marks a beat edge (rising or falling)
   * - count
     - REFCLK
     - 6
     - cleared by a beat edge, otherwise counts up and holds at 63
   * - ol
     - REFCLK
     - 1
     - high while count is 63

band and ld read BEATFQ at the edge that samples it, so a reset value is
never taken for a sample.


3 Timing of the search and the counter
======================================

RST_N asserts every register at once. Its release reaches each domain
through two stages. After RST_N rises, the first two rising edges of BEATF
only release the BEATF domain, and band and ld take their first sample at
the third. The testbench counts its edges from that one (counted edge 1).
A search that samples k ones and then a zero ends with BAND at k and LD
asserted after counted edge k + 1. A search that samples only ones ends
with BAND at 3 and LD asserted after counted edge 4.

A BEATF transition is seen by the counter at the second REFCLK edge after
it and clears count at the third. Without a further transition, OL asserts
at the 66th rising REFCLK edge after the transition and deasserts at the
third REFCLK edge after the next one. After RST_N rises with BEATF low and
no beat at all, the REFCLK domain leaves reset after two edges and OL
asserts at the 65th rising REFCLK edge. Band and LD then stay low, because
the BEATF domain never leaves reset. The synchroniser resets to 0, so a
BEATF that is high when RST_N rises counts as one beat edge, and OL then
asserts three edges later.


4 Implementation
================

The block is placed and routed by OpenROAD-flow-scripts with the platform
in flow/platform, which reads the kit's technology LEF and this library's
built LEF, Liberty and GDS. ``make block`` runs the whole flow into
build/flow from scratch. The settings of the platform are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - setting
     - value
   * - site
     - HVSite, 0.48 by 3.78
   * - tracks
     - Metal1 horizontal every 0.42 and Metal2 vertical every 0.48 from the
       die origin, as in the cell template. Metal3 to Metal5 take the same
       pitches in both directions.
   * - routing layers
     - Metal2 to Metal5
   * - power grid
     - Metal1 rails of the cells, TopMetal1 straps 2.2 wide every 30 that
       carry the supply pins
   * - taps
     - hv_tap as tap and endcap, with the -distance that
       ``python -m cellgen.tapcell`` computes from the built cells (39.84)
   * - fill
     - hv_fill_4, hv_fill_2, hv_fill_1
   * - ties
     - hv_tiehi and hv_tielo
   * - cells kept out of synthesis and the resizer
     - hv_schmitt_inv_1, hv_tiehi, hv_tielo, hv_tap and the fill cells
   * - explicit cells of the top level
     - two hv_schmitt_inv_1, two hv_buf_2, hv_inv_4, hv_tiehi and hv_tielo,
       each under the dont_touch attribute
   * - ports
     - DONT_BUFFER_PORTS = 1, so no buffer stands between a pin and the
       Schmitt trigger behind it
   * - buffer
     - hv_buf_2 (synthesis, clock tree and resizer)
   * - Liberty
     - the typical corner
   * - seed
     - OR_SEED = 1

ABC's mapping with the Liberty timing (the command ``&nf`` of the flow's
script) ends with a segmentation fault when the library holds no buffer,
and the clock tree needs one as well. hv_buf_2 was therefore built before
the other cells of its group.

The explicit cells of the top level keep their place through synthesis,
which maps only the core's logic, and carry ``(* dont_touch = 1 *)``.
OpenROAD's Verilog reader sets its dont_touch mark from that attribute, so
neither the buffer removal and timing repair of the floorplan step nor the
resizer can remove or resize them. The reader takes the value as an integer
and stops link_design with the message "stoi" on the string "true", so the
value is written as a number. global_connect skips an instance that is
marked dont_touch, which left the supply pins of the seven explicit cells
unconnected and failed LVS of the routed block with 14 open supply nets.
flow/platform/pdn.tcl therefore lifts the mark for the global connection
and puts it back. A net of the top level must also differ from every port
in more than case, because LVS compares SPICE netlists, which ignore case.
A wire named band beside the port BAND joined the two in the schematic, so
the wire is named core_band.

The core area is 96.00 by 30.24 (eight rows), inside a die of 111.36 by
45.36, with both corners on the Metal1 and Metal2 track grids. The core is
wider than twice the tap distance (79.68), so the interior flipped rows
hold a tap at 79.68 from their start between the two endcaps. The SDC in
flow/lock_detector sets REFCLK and BEATF at 20 ns as asynchronous groups,
takes RST_N out of timing because it is released through the synchronisers,
and puts 20 % of the period on the other ports. BEATF is defined on the
port BEAT_I, and the registers of its domain take their clock through the
inverting Schmitt trigger, so the input delay of BEAT_Q and the output
delays of BAND, LD and MP_N are set from the falling edge of BEATF at the
port.


5 Results
=========

The figures below come from the block flow of ``make signoff tb timing``
of 2026-12-21 on this machine. The cells of the routed block are given
below, counted from the COMPONENTS of the routed DEF by
flow/routed_cells.py.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - cell
     - instances
     - placed by
   * - hv_dfrbp_1
     - 17
     - synthesis
   * - hv_nand2_1
     - 27
     - synthesis
   * - hv_nor2_1
     - 16
     - synthesis
   * - hv_inv_1
     - 10
     - synthesis
   * - hv_xor2_1
     - 1
     - synthesis
   * - hv_schmitt_inv_1
     - 2
     - the top level
   * - hv_inv_4
     - 3
     - the top level (1) and the clock tree (2, as dummy loads)
   * - hv_buf_2
     - 11
     - the top level (2) and the clock tree (9)
   * - hv_tiehi
     - 3
     - the top level (1), synthesis and the tie repair
   * - hv_tielo
     - 1
     - the top level
   * - hv_tap
     - 26
     - tapcell
   * - hv_fill_1, hv_fill_2, hv_fill_4
     - 19, 18, 90
     - filler placement

With hv_nor2_1 in the Liberty, ABC maps part of the core's logic onto it,
and the core needs 15 fewer NAND gates and 21 fewer inverters than in the
run before the cell existed. The design area is 2150 um2, 74 % of the
core. The detailed router ends with 0 violations, and
flow/route_violations.py fails the build otherwise. The flow took 80 s with
six threads on this machine.

5.1 Timing with the constraints of the flip-flop
------------------------------------------------

``make timing`` runs flow/block_timing.py after the block flow. It reads
the routed database 6_final.odb, its SDC and the parasitics that the flow
extracted into 6_final.spef, with the typical Liberty at one corner and the
slow Liberty at the other, and propagates the clocks through the built
tree. For each clock, corner and check, OpenSTA gives the worst path of
every path group that ends at a register or port of that clock, and the
script keeps the least slack. Setup includes the recovery checks of
RESET_B and hold the removal checks. The script writes
build/flow/timing.csv and fails when a clock, corner or check has no path,
when a line of OpenSTA cannot be read, or when a slack is negative.

The worst slacks at 20 ns on both clocks are given below, from ``make
signoff tb timing`` of 2026-12-21 on this machine.

.. list-table::
   :header-rows: 1
   :widths: 14 12 16 16 42

   * - clock
     - corner
     - check
     - slack (ns)
     - endpoint
   * - BEATF
     - typical
     - setup
     - 13.980
     - BAND[0]
   * - BEATF
     - typical
     - hold
     - 0.368
     - core.beat_reset[1] D
   * - BEATF
     - slow
     - setup
     - 12.848
     - BAND[0]
   * - BEATF
     - slow
     - hold
     - 0.589
     - core.beat_reset[1] D
   * - REFCLK
     - typical
     - setup
     - 14.643
     - OL
   * - REFCLK
     - typical
     - hold
     - 0.341
     - core.ref_reset[1] D
   * - REFCLK
     - slow
     - setup
     - 13.888
     - OL
   * - REFCLK
     - slow
     - hold
     - 0.549
     - core.ref_reset[1] D

The worst setup paths end at the output ports, whose output delay takes
4 ns of the period. The worst path of BEATF ends at BAND[0], which passes
hv_buf_2 after the register, and the slow corner takes 1.13 ns more of its
slack than the typical one. The worst hold paths are the synchroniser
stages, where Q of one flip-flop drives D of the next with no gate between.

The hold slack of REFCLK at the typical corner was worked out from the
Liberty as a check of the figure, on the routed core of commit 46f5997,
whose worst hold path ran from beat_sync[0] to beat_sync[1] with 0.381 ns.
Both hang on the same clock buffer, so the skew is zero. The falling Q of
beat_sync[0] takes 0.47 ns from CLK with a CLK slew of 0.32 ns, and
reaches D with a slew of 0.13 ns. The hold of D falling at those slews,
interpolated in the fall_constraint table of hold_rising between the grid
points 0.082, 0.141, -0.035 and 0.004 ns, is 0.771 x 0.375 x 0.082 + 0.229
x 0.375 x (-0.035) + 0.771 x 0.625 x 0.141 + 0.229 x 0.625 x 0.004 = 0.089
ns. The slack is 0.47 - 0.089 = 0.38 ns, as OpenSTA reported. On the
routed block of ``make signoff tb timing`` of 2026-12-21, OpenSTA with the
setup of ``make timing`` gives 0.344 ns on the same path, and the worst
hold path of REFCLK, with 0.341 ns, runs between the stages of ref_reset.

In ``signoff run signoff/hvcells.toml`` of 2026-12-21 on this machine, the
routed check passes on the top level. The kit's DRC of the routed GDS has
no violation (LU.a and LU.b included), LVS matches 884 devices, and every
row cell of the library is used.

flow/routed_cells.py reads the COMPONENTS of the routed DEF and fails
unless every cell of the library's list in signoff/hvcells.toml is used, or
listed in signoff/pending as a routed item of that cell. It also fails on a
cell outside the library, and on a row that lists a cell which is used.
``make signoff`` runs it before the sign-off.


6 Testbench
===========

tb/tb_lock_detector.v drives the top level with REFCLK at 20 ns and a beat
period of 400 ns. Its cases are written for the beats as the core sees
them (BEATF and BEATFQ), and the bench drives BEAT_I and BEAT_Q with their
inverse, which the Schmitt triggers invert back. Stimuli move 14 ns after a rising REFCLK edge, and
outputs are read 5 ns after the edge that moves them and 5 ns before the
next one, so that the same bench runs on the RTL and on a netlist whose
cells have delays of up to about 1.5 ns. tb/run.sh compiles it with Icarus
Verilog, either with the RTL and the cell models of cells/, or with a
netlist and the same models with their specify delays, and fails unless the
last line is TB PASS. ``make tb`` runs both, the netlist being the routed
build/flow/results/ihp-sg13g2/lock_detector/base/6_final.v. Its cases are
given below.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - case
     - stimulus
     - expected
   * - a
     - BEATFQ 0 at the two releasing edges, then 1, 1, 0
     - LD low after the releasing edges, BAND 2 and LD after counted
       edge 3
   * - b
     - searches ending in each band 0 to 3
     - BAND k and LD after counted edge k + 1, BAND held after LD
   * - c
     - BEATFQ held at 1
     - BAND 1, 2, 3 after counted edges 1 to 3, LD after edge 4
   * - d
     - the beat stops after LD
     - OL low at the 65th REFCLK edge after the last transition, high at the
       66th, low again at the third edge after the next transition
   * - e
     - RST_N asserted in band 2 with LD low
     - BAND, LD and OL low at once, then a new search from the releasing
       edges
   * - f
     - no beat edge after reset
     - OL low at the 64th REFCLK edge after RST_N rises and high at the
       65th, BAND and LD low throughout

MP_N is checked against LD, and REV against 01, wherever LD is checked.
Both runs of ``make tb`` in ``make signoff tb timing`` of 2026-12-21 on the
top level passed every case, with 29.93 us of simulated time over the six
cases. tests/test_tb.py runs the bench on the RTL and on three planted bugs
under tests/faults, each applied to a copy: band and ld decided from a
separate sample register, a five-bit counter, and OL one REFCLK cycle late.
The bench fails on each.


7 Open items
============

None of the block's items is open. The Schmitt triggers at BEAT_I and BEAT_Q
were simulated as cells with their own benches (Characterisation of the
3.3 V Cells, section 11), and in the testbench only as the inverters of
their Verilog model, whose delays come from the Liberty. The block's
response to a slow or noisy beat was not simulated at transistor level.
