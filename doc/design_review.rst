.. ----------------------------------------------------------------------------
.. design_review.rst  design review findings and their coverage
.. ----------------------------------------------------------------------------

=========================================
Design Review of the 3.3 V Cell Library
=========================================

The plan of the library went through a design review before any design work
started. The review had only the requirements and the plan, in independent
passes that each looked for one kind of fault (ordinary operation, limits and
mode changes, budgets), and every finding came with a failing case. The plan
was changed for each finding, and R12 comes from a second pass over the
changed plan.


1 Findings
==========

Built so far are the generator (rules, template, netlist, fold, place, route,
draw and lef stages) with the general router (split gate columns, GatPoly
bars, Metal2 where Metal1 alone fails) and the cluster build for large
cells with its Metal2 joining route, every cell of the first release
(hv_inv_1, hv_inv_4, hv_nand2_1, hv_nor2_1, hv_buf_2, hv_xor2_1,
hv_dfrbp_1, hv_schmitt_inv_1, hv_tiehi, hv_tielo, hv_tap, hv_fill_1,
hv_fill_2 and hv_fill_4), OpenROAD's pin access report
(cellgen/access.py), the tie, leakage and Schmitt trigger benches, the
kit's DRC on staggered rows of the built cells (cellgen/arrange.py), the
characterisation of every built cell into Liberty at the typical and slow
corners with Verilog models whose specify delays and timing checks come
from the typical Liberty (char/), the constraint search of hv_dfrbp_1
(char/constraint.py), the sign-off configuration with the rebuilt checks
of lef/, lib/ and the Verilog models against build/, the lock detector's
top level placed and routed by OpenROAD-flow-scripts with its testbench
and its timing report (flow/block_timing.py), the generator's own cases
with their sign-off configuration, supplies routed as nets, the bounded
budget and the outcome files, and the unit tests in tests/. The findings and their
coverage at this state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - R1
     - high
     - In the first plan, cellgen and char wrote straight into lef/ and
       lib/, so on a clean CI run ``make`` overwrote the committed views
       before ``signoff run`` and the rebuilt check compared each view with
       itself. A stale LEF passed.
     - Every tool writes under build/. ``make views`` copies into the
       committed paths, and the rebuilt check compares lef/ with build/lef/
       and lib/ with build/lib/.
     - The rebuilt checks in ``signoff run`` of lef/ against build/lef/,
       lib/ against build/lib/ and cells/NAME.v against build/verilog/, and
       the planted fault stale_lef (a committed LEF edited in a copy), which
       rebuilt catches. char writes only under build/, and ``make views``
       copies its Liberty and Verilog into lib/ and cells/.
   * - R2
     - medium
     - hv_dfrbp_1 resets to 0, so a separate sample register read as a
       sampled 0 at the first BEATF edge. With BEATFQ = 1, 1, 0 after reset,
       LD rose at edge 1 and band stayed 0 instead of ending at 2.
     - band and ld are decided from BEATFQ at the edge that samples it.
     - tb/tb_lock_detector.v cases a (BEATFQ 1, 1, 0 after the releasing
       edges, band 2 and LD after counted edge 3) and b (one search for each
       final band), run by ``make tb`` on the RTL and on the routed block
       (Lock Detector on the 3.3 V Cells, section 6). tests/test_tb.py
       applies the separate sample register as a planted bug
       (tests/faults/sample_register.patch) and the bench fails on it.
   * - R3
     - high
     - The stock flow buffers ports, which put hv_buf_2 between BEAT_Q and
       the Schmitt trigger, and the resizer could swap hv_schmitt_inv_1 for
       hv_inv_1. ABC could also leave hv_nor2_1 or hv_xor2_1 out, which fails
       the routed check.
     - DONT_BUFFER_PORTS = 1. The Schmitt triggers and ties are kept out of
       synthesis and resizing, placed as explicit instances under
       dont_touch, and a script checks that every row cell is in the routed
       netlist.
     - The block flow (``make block``) on the top level, with
       DONT_BUFFER_PORTS = 1 and the Schmitt triggers, ties, tap and fill
       cells in DONT_USE_CELLS (flow/platform/config.mk). The top level
       places its two Schmitt triggers, two hv_buf_2, hv_inv_4 and the ties
       as explicit instances under ``(* dont_touch = 1 *)``, which
       OpenROAD's Verilog reader turns into its dont_touch mark (R54).
       flow/routed_cells.py checks the routed DEF before sign-off, with
       tests/test_routed.py (a missing cell fails unless listed, a listed
       cell that is used fails, a cell outside the library fails,
       unreadable input fails). In the run of 2026-12-21 the routed block
       holds every row cell, hv_nor2_1 (16) and hv_xor2_1 (1) among them,
       and the routed check of ``signoff run`` passes its uses, drc and lvs
       items.
   * - R4
     - medium
     - Planar Metal1 exits were counted as access points, but OpenROAD gives
       a standard cell's pin no planar access (0 planar and 142 via points
       on four kit cells). A pin scored 3 by the solver got 1 from OpenROAD.
     - The objective counts only Via1 access points on the Metal2 and Metal1
       track grid.
     - The generator counts only Via1 access points on the track grid
       (cellgen/route.py) and recounts them on the drawn Metal1, and
       tests/test_points.py checks the counter. cellgen/access.py runs
       OpenROAD's pin_access on every cell in CI, and its on-grid count
       equals the solver's on every pin of hv_inv_1, hv_nand2_1 and
       hv_xor2_1 (Pin Access of the 3.3 V Cells, section 5).
   * - R5
     - medium
     - A fault patch on a cell's schematic without a rebuild left the old
       GDS, so the hysteresis rows still passed and only lvs failed. A solver
       patch without a rebuild changed no GDS. One entry cannot name two
       items.
     - Each [[fault]] has a ``build`` that regenerates the cell in the copy and
       names one item. Each entry is tried when written, and a miss is listed
       instead of weakening the design. The fault runs are in the CI budget.
     - The faults check in ``signoff run``. Three patches take a solver
       clause out of cellgen/route.py and rebuild in the copy:
       fixed_shape_clause_dropped makes hv_inv_1 fail M1.a, which signoff
       1.6c reports as caught by drc:hv_inv_1/M1.a (the own stand-in
       signoff/caught.py went once signoff made that check), and
       terminal_demand_dropped is caught by its command, and
       no_spacing_clause is a listed miss. schmitt_input_moved patches
       cells/hv_schmitt_inv_1.spice, rebuilds that cell and names
       spec:schmitt_hysteresis. It was tried once written: the patched
       schematic does not build within the budget, which counts as no
       catch, so it is a listed miss in signoff/pending and the cell was
       not changed (Characterisation of the 3.3 V Cells, section 11).
   * - R6
     - high
     - The beat-edge counter counted only while LD was high. When the FTL
       brought the frequency error to zero within 10 edges, the beat stopped,
       count froze at 10 of 32 and OL did not assert. A search that sampled
       no 0 held band at 3 with LD low.
     - The counter runs on REFCLK and is cleared by each synchronised beat
       edge, so it overflows when the beat stops. A 1 sampled at band 3 also
       ends the search.
     - tb/tb_lock_detector.v cases c (BEATFQ held at 1, band 3 and LD
       after counted edge 4), d (beat stopping after LD, OL at the 66th
       REFCLK edge, cleared at the third edge after the next transition)
       and f (no beat after reset), on the RTL and the routed block.
       tests/test_tb.py applies a five-bit counter and OL one cycle late as
       planted bugs, and the bench fails on both.
   * - R7
     - medium
     - ThickGateOx reaching the VSS edge breaks TGO.b against the substrate
       tie of a sg13g2_stdcell row that shares the VSS rail, which is the
       normal case in the PLL block. A later fix would change every cell.
     - The VSS edge is ready for a kit row now, with ThickGateOx and nFET
       diffusion set back from it by TGO.b, TGO.e and TGO.c (3.3 V cell
       template, section 3.1).
     - The template computes the VSS edge, and tests/test_template.py checks
       the offsets against a hand calculation. The DRC case of a 3.3 V row
       under a kit row is not built yet and is listed in signoff/pending.
   * - R8
     - medium
     - An unpinned ortools, or a solve stopped at its conflict limit, could
       pick another of several equal layouts, so the rebuilt LEF differed
       from the committed one with no source change. Stopping the build on
       any non-optimal solve would stop hv_dfrbp_1.
     - ortools is pinned in requirements.txt. FEASIBLE at the conflict limit
       is kept and reported with its bound, and a last tie-break stage on
       coordinates makes the optimum unique.
     - tests/test_determinism.py builds every cell twice and compares the
       GDS and LEF bytes.
   * - R9
     - high
     - 7 x 7 setup and hold tables by bisection need about 5,700 flip-flop
       runs of 0.9 s, about 47 minutes of two cores against 15 planned. The
       budget also had no line for the installs.
     - Constraint tables are 3 x 3 with a scalar pulse width at 20 ps
       resolution, and the slow search starts from the typical result. An
       install line is added, and hv_dfrbp_1 is characterised first to
       measure the cost.
     - CI prints the time of each stage, characterisation included. The
       constraint search (char/constraint.py) has 3 x 3 tables of setup,
       hold, recovery and removal and scalar pulse widths, closes each
       bracket to 20 ps, and seeds the slow corner from the typical result.
       In the two-core run of .ci/run on a fresh clone of a5b23f2,
       extraction took 0.05 and characterisation 9.9 minutes against the
       24 planned. The search took 682 trials at the typical corner and
       383 at the slow corner, 7.8 minutes of one core in all
       (characterisation of the 3.3 V cells, section 10).
   * - R10
     - medium
     - A cell with ThickGateOx, NWell and pSD cut at the boundary fails
       NW.c1, pSD.i1, pSD.c and TGO.a alone, and still fails NW.c1 and pSD.i1
       along the top edge when abutted.
     - NWell, pSD and ThickGateOx extend past the VDD and side edges by
       amounts computed from the rules (3.3 V cell template, sections 3.2
       and 4).
     - drc on every cell alone and abutment in every flip in ``signoff run``,
       passing for hv_inv_1, hv_nand2_1 and hv_tap.
   * - R11
     - low
     - A one-site tap cannot hold a contacted tie (Activ of at least 0.30 um
       against 0.27 um left in 0.48 um), and a substrate tie on the VSS edge
       breaks pSD.j1 to the nFET gates of the flipped row.
     - hv_tap is two sites wide, with its ties placed by the rules (3.3 V
       cell template, section 7).
     - drc and abutment of hv_tap pass in ``signoff run``. The routed block is
       not built yet.
   * - R12
     - high
     - Setup and hold limits found by capture alone allow CLK-to-Q delays
       that Liberty does not state. Moving D towards the CLK edge until
       hv_dfrbp_1 only just captures leaves the latch near its balance
       point, so CLK-to-Q is much longer than the table's settled-data
       value.
     - A constraint point is accepted only if capture is correct and
       CLK-to-Q stays within 5 % or 2 ps of its settled-data value. The
       passing end of the last bisection interval is written.
     - char/constraint.py applies the rule to setup, hold, recovery and
       pulse width, and for removal requires Q to stay within 10 % of its
       rail (characterisation of the 3.3 V cells, section 6.1).
       tests/test_char_constraint.py probes the rule just inside and just
       past 5 % and the 2 ps floor, and a stand-in latch whose delay grows
       short of its limit moves the result from capture (0.2 ns) to the
       push-out limit (0.7 ns). tests/test_char_sweep.py compares setup of D
       rising at 0.5 ns slews with a direct ngspice sweep (0.434 ns against
       a sweep limit between 0.41 and 0.42 ns). In ``signoff run``, the arcs
       items of every constraint of hv_dfrbp_1 pass at both corners: the
       cell works at each stated value and is disturbed 30 % short of it.
   * - R13
     - high
     - tapcell places taps in a checkerboard and nothing at the row ends
       without an endcap. With -distance 40 no row held a tie before
       x = 39, so nFET diffusion near a row start lay about 38 from a
       substrate tie and LU.b failed in the routed block, and a core
       narrower than 80 left interior flipped rows without a tap.
     - hv_tap is also the endcap, so every row starts and ends on a tie,
       and -distance is derived from tapcell's placement rule, the tie
       width and LU.a and LU.b (3.3 V cell template, section 9). The
       derivation found that the widest cell's diffusion does not bound d,
       because the kit's LU.a and LU.b grow every tie and merge the result,
       while a one-site shift of a tap at a row end does. d = 39.84.
     - tests/test_tap_distance.py repeats the calculation, probes one site
       past it, measures the widest diffusion run in every built cell, and
       runs tapcell on HVSite rows (worst distance 19.865 at d = 39.84 and
       20.105 one site further). The routed block (96 wide, eight rows)
       holds a tap at 79.68 in each interior flipped row, and the kit's DRC
       of its GDS in ``signoff run`` has no LU.a or LU.b violation. The
       flow takes d from ``python -m cellgen.tapcell`` on the built cells,
       tested in tests/test_routed.py.
   * - R14
     - medium
     - The top level instantiated hv_schmitt_inv_1, hv_buf_2 and hv_inv_4
       before those cells existed, so synthesis, the floorplan and the
       testbench stopped on unknown cells.
     - The logic is a core module that is routed first, and the top level
       adds the Schmitt triggers, drivers and ties around it.
     - The core (rtl/lock_detector_core.v) was placed and routed first.
       Since hv_schmitt_inv_1 and hv_inv_4 exist, ``make block`` routes the
       top level (rtl/lock_detector.v), the routed check of ``signoff
       run`` passes on it (uses of every row cell, drc, lvs), and ``make
       tb`` passes on its RTL and on its routed netlist. No routed item is
       pending.
   * - R15
     - medium
     - band and ld leave reset through the two-stage synchroniser of the
       BEATF domain, so the first two BEATF edges after RST_N rises only
       release the reset, and a case that expected band 2 from BEATFQ = 1,
       1, 0 got band 0.
     - The first sample is the third BEATF edge after reset, and the
       testbench counts its cases from there, with a case where BEATFQ = 0
       at the two releasing edges must not set LD.
     - tb/tb_lock_detector.v counts from the third BEATF edge after RST_N
       rises. Case a checks that BEATFQ 0 at the two releasing edges does
       not set LD, and case e asserts RST_N in a search and checks the
       releasing edges again.
   * - R16
     - medium
     - The determinism test built every cell twice on each CI run, which
       took the planned budget to 61 to 66 minutes.
     - Cells are generated in a pool of processes, one CP-SAT worker each,
       largest netlists first, and the determinism test takes the ``make``
       build as its first build, so the second build is the only extra
       cost and has its own line in the CI stage times.
     - tests/test_determinism.py (fails when build/ is missing, incomplete
       or older than its sources), tests/test_solver_report.py (a pool of
       two gives the same bytes as a sequential build), and the stage
       times that .ci/run prints.
   * - R17
     - low
     - The pin access script failed on any pin with fewer than two on-grid
       points and also wrote the kit's rows, where sg13g2_inv_1 A and
       sg13g2_nand2_1 A and B have one each, so every CI run would fail.
     - The limit applies to the library's pins only, and the kit rows are
       reference.
     - tests/test_access.py, in both directions: a kit row with one on-grid
       point passes and a library row with one fails. The report runs in
       ``make test`` on every CI run.
   * - R18
     - high
     - hv_inv_1 then hv_tap in a row, under a flipped row of hv_tap then
       hv_inv_1 with the same junction x, failed pSD.a at the shared VDD
       rail, because the logic cells' pSD met corner to corner in a neck
       0.15 wide and 0.12 tall. tapcell's checkerboard makes this
       arrangement, and the abutment check of ``signoff run`` places no
       staggered junctions across a shared rail, so it passed.
     - Every cell, the tap, fill and tie cells included, carries pSD over
       its whole width from 3.47 to 3.84, and the tap's NWell tie ends
       pSD.d1 below it, so two rows that share a VDD rail meet in one band
       (3.3 V cell template, section 3.2).
     - tests/test_arrangement.py runs the kit's deck with pSD.a on every
       ordered pair of built cells staggered under and over flipped rows,
       and applies tests/faults/vdd_band_dropped.patch to a copy, which
       brings back pSD.a in hv_inv_1 | hv_tap. tests/test_ties.py measures
       the tap's and tie cells' pSD enclosures. The routed block's DRC is
       not built yet.


2 Review of the changed router
==============================

The general router changed the plan (split gate columns, GatPoly bars,
Metal2 only where Metal1 alone fails, refused placements, one budget of
conflicts a cell, and a recount that may find more points than the solver).
It went to one reviewer who had only the requirements and the changed plan
and reported faults with failing cases. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - R19
     - high
     - The two gate contacts of a split column take both free Metal1 tracks
       between the rows (1.68 and 2.10), and strips cut the tracks in the
       rows, so no other net can cross the column. mux2i (two transmission
       gates) is INFEASIBLE in every placement tried, at 4.80 and 5.28 wide,
       on Metal1 and with Metal2. Clocked inverters in a flip-flop meet the
       same wall.
     - Partly fixed. The placer now keeps every net other than a split
       column's own gate nets from having terminals on both sides of it, so
       such placements are not tried. A real crossing (GatPoly jogs between
       the rows, or a Metal2 crossing past the strips) is not built, and
       mux2i still does not build. hv_dfrbp_1 is drawn from NAND gates
       with no split column instead (R22).
     - tests/test_route.py keeps mux2i as a listed miss, and
       signoff/pending lists its drc, lvs and abutment items of the cases
       run.
   * - R20
     - medium
     - A pFET narrower than 0.34 cannot be drawn. A signal strip keeps M1.b
       from the VDD rail, so its contact must end at 3.33 or lower, while
       the diffusion of a narrow pFET starts 0.07 below its top at 3.44. An
       inverter with a 0.30 pFET (the kit's least hv width) stops with
       "diffusion of 300 nm holds no contact".
     - Fixed. A pFET narrower than 0.34 is set down by the shortfall, so
       its top is at 3.10 + w and its contact ends M1.b below the rail
       (3.3 V Cell Template, section 5).
     - tests/test_template.py repeats the calculation at 0.30, 0.335 and
       0.34. The case narrow_pfet (an inverter with 0.30 devices) builds
       at 1.44 and passes drc, lvs and abutment in the cases run of
       ``make test``.
   * - R21
     - low
     - A gate tied to VDD or VSS has no legal contact, because a supply net
       may only hold nodes inside its strips and rails. A single nFET with
       its gate on VDD is INFEASIBLE after 0 conflicts, and the build then
       reported only that the placer had run out.
     - Fixed. A supply on a gate, or at a device of the other row, is
       routed as a net whose first terminal is its rail, and the router may
       draw a Metal1 stub from the outer track into the rail (Cell
       Generator, section 1).
     - tests/test_supplies.py (which supplies are routed, the strips and
       the stubs). The cases supply_gate and schmitt6 build and pass drc,
       lvs and abutment in the cases run of ``make test``.

The review also built tgate and tinv (one split column each), aoi21, nand3,
nor3, oai22 and two tie cells drawn as the kit draws them, and found them
clean in the kit's KLayout DRC apart from LU.a and LU.b, which a cell
without a tap fails alone. It checked the split-column spacing (the GatPoly
pieces end exactly Gat.b apart), the Metal2 area (0.72 x 0.20 meets Mn.d)
and the Via1 enclosures against the technology LEF. Abutment, LVS,
extraction and pin access of those cells were not run.


3 Review of the cluster build and the template repair
=====================================================

hv_dfrbp_1, the fill and tie cells and the repair of R18 changed the plan
again: cells of more than 16 fingers are built from clusters (one a static
gate), routed alone and joined by a second route, Metal2 in a cell was to
run across tracks as well, every cell carries a pSD band at the VDD edge,
cells without devices are named fill or tap, and tapcell's -distance is
derived. One reviewer had only the requirements and this changed plan. R22
comes from the project's own runs on hv_dfrbp_1, R23 to R30 from the
review, which ran its cases on this machine with the kit's decks.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - R22
     - high
     - hv_dfrbp_1 as six NAND gates (32 devices, no split column) cannot
       be generated. One placement model of all fingers stopped at 31
       sites against a bound of 25 after 100,000 conflicts, with split
       columns, and a placement by clusters routed flat was INFEASIBLE on
       Metal1, because the cut between the gates holds up to five nets
       against two or three free tracks. Built from clusters, the two gate
       shapes route alone in 5 and 32 s of solver time, but the route that
       joins them over 18.24 is INFEASIBLE after 0 conflicts on Metal1 and
       with Metal2 on its tracks: the clusters' pins fill the Metal1
       tracks, and a Via1 pad 0.30 tall blocks the next Metal1 height on
       its Metal2 track. A trial with Metal2 also across tracks, nodes a
       wire wide and pads along x found a joining route after 974 s and
       7,803 conflicts, but its weakest cell pin had no access point. That
       trial also made the Metal2 routes of the test function oai22 take
       minutes, and it was not kept.
     - Fixed. The clusters are joined by a model of its own
       (cellgen/join.py) that draws each shared net as a comb on Metal2:
       one Via1 on each cluster that holds the net, a horizontal trunk on
       one of eight rows (the six Metal1 tracks, 0.455 and 3.325), and a
       vertical branch on each Via1's Metal2 track. Connectivity follows
       from the comb's form, so the model needs no flow variables. Each
       join solves in 4 to 8 s. The first order leaves CLK with no access
       point and is refused, and the second joins with the weakest pin at
       2 points, which OpenROAD finds as well. The cell is 18.24 x 3.78
       (68.95 um2, 1.31 times sg13g2_dfrbp_1). A general Metal2 route with
       flow variables over the same grid found no solution for four of the
       eight nets in 300 s and was not kept.
     - tests/test_join.py and tests/test_cluster.py (the second order
       joins with at least two points on every pin), and drc, lvs, pex,
       lef, original, abutment and logic of hv_dfrbp_1 in ``signoff
       run``.
   * - R23
     - high
     - Each cluster, routed for its own pin access, covers all six Metal1
       tracks, so no net crosses a cluster on Metal1 and joining is a
       Metal2 problem alone. All six orders that the order model gave were
       INFEASIBLE in the reviewer's joining route (after 1,592 to 7,436
       conflicts). The master-latch half joined only with two empty sites
       between clusters (OPTIMAL after 14,920 conflicts and 712 s), and the
       whole cell with two empty sites gave no answer in 3,500 s.
     - Fixed with R22. The join is a Metal2 problem alone, as the
       finding says, and is solved as one.
     - As R22.
   * - R24
     - high
     - Routed one by one with pFETs of 0.64, each NAND3 cluster spent about
       110,000 conflicts and 9.5 minutes, and the six about 475,000
       conflicts, more than one cell's budget of 200,000, before any
       joining.
     - Clusters of one shape are routed once under net names given in
       order of first use, so hv_dfrbp_1 routes two clusters. Its pFETs are
       0.92, with which the NAND3 cluster routes in 11,586 conflicts and
       32 s. Every solve of the cell, clusters included, draws on one
       budget.
     - tests/test_cluster.py (two shapes for six gates, a changed stack
       order makes another shape).
   * - R25
     - medium
     - The summed span does not change when the row is read from the
       right, so each refused order came back mirrored, and then with
       other flips of the same sequence.
     - The order model offers one reading of a row, and a refused sequence
       is refused with every flip of its clusters.
     - tests/test_cluster.py (the second order is neither the first
       sequence nor its mirror).
   * - R26
     - medium
     - The floor of two access points applied to each cluster's pins but
       not to the joined cell's pins, which lose points wherever joining
       pads land.
     - The joined cell's pins must hold two access points, else the order
       is refused.
     - The build of hv_dfrbp_1 refuses its first order for this reason
       (reports/solver.csv lists the two orders and joins), and
       tests/test_cluster.py joins the second order.
   * - R27
     - medium
     - ``make`` built with as many processes as cores and the determinism
       test's second build used the same default, so it never compared a
       pool with one process.
     - The second build runs with ``-j 1``.
     - tests/test_determinism.py on every CI run.
   * - R28
     - low
     - A Metal2 step across tracks without pads fails Mn.d (0.136 um2) and
       the line end rule, and in-cell Metal2 across tracks closes two
       vertical tracks to the block router.
     - The join of R22 runs Metal2 across tracks with a Via1 pad at every
       line end, so its smallest shape is two pads on neighbouring tracks
       (0.154 um2). The cost to the block router is stated in
       doc/template.rst and in section 4 (R33).
     - tests/test_join.py (smallest shape against Mn.d, and two pads of
       different nets on neighbouring tracks refused), drc of hv_dfrbp_1 in
       ``signoff run``.
   * - R29
     - low
     - hv_fill_1 alone breaks TGO.f in the kit's run_drc.py (ThickGateOx
       0.81 wide against 0.86). The maximal deck works TGO.f out but does
       not report it, and in a row the oxide merges with its neighbours.
     - Not fixed. hv_fill_1 is legal only between other cells, which is
       how a row holds it and how the drc item of ``signoff run`` places
       every cell.
     - drc of hv_fill_1 in ``signoff run`` passes between taps. A lone
       hv_fill_1 is not checked.
   * - R30
     - low
     - A cluster that would route on Metal1 one site wider reached Metal2
       first and stopped the build, because the joining route cannot see
       a cluster's Metal2.
     - Clusters route on Metal1 only and are widened instead. A cluster
       with Metal2 is refused when the row is laid out.
     - tests/test_cluster.py (a cluster with Metal2 is refused). No
       cluster so far needs more than Metal1.

The review also placed 14 pairs of 3.3 V rows sharing a VDD rail with
shifted junctions and found them clean in both kit decks, and ran tapcell
from 6 to 420 sites and 1 to 7 rows, with a worst reach of 19.865 at
d = 39.84. It noted that the arrangement test (cellgen/drc.py) runs only
the maximal deck, which does not report the Metal1 and Metal2 width and
space rules. Those are reported by the main deck that ``signoff run`` uses
on each cell and on its abutment rows, not on the staggered arrangement.


4 Review of the Metal2 join
===========================

Joining the clusters on Metal2 changed the plan again: a large cell now
holds horizontal Metal2 and Via1 of its own, written as obstructions in its
LEF. One fresh reviewer had only the requirements and the changed plan, and
the built GDS and LEF of every cell. The reviewer ran the kit's DRC deck on
hv_dfrbp_1 alone and abutted in flipped rows with every other cell
(no Metal1, Via1 or Metal2 markers), compared the LEF with the GDS (equal),
ran OpenROAD's pin access in four orientations (the counts of the plan), a
power grid over two flip-flops, and two routings of eight flip-flops. The
reviewer made no solver runs and did not read the generator. The review's
scripts are not in the repository.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - R31
     - high
     - Trunks on the rows at 0.42 and 3.36 break M2.b (0.175 against 0.21)
       against the Metal2 pad (0.29 tall) of the Via1 stack that pdngen
       drops on a rail under a TopMetal1 strap, without regard to the
       cell's obstructions.
     - The outer rows moved to 0.455 and 3.325, which keep Mn.b from such a
       pad. They lie 0.385 from the next track, so the spacing clauses let
       one net use a column of the pair, and forbid parallel wires of one
       net on it. A Via1 pad joined across the pair gets Metal2 over the
       notch beside the wire. A first run with the outer rows moved but no
       filler showed 14 M2.b notches of one net, 0.185 tall and 0.045 to
       0.144 wide.
     - tests/test_join.py (rows against the rail pad, the filler). The
       power grid case of the review (two flip-flops, rails and one
       TopMetal1 strap through pdngen, then run_drc.py) was run again on
       the fixed cell: only LU.a and LU.b, since it holds no tap. No test
       in CI places a power grid over the cell yet.
   * - R32
     - medium
     - The access counts hold on the template's tracks (Metal2 at 0.48).
       With the track file of the kit's OpenROAD-flow-scripts platform
       (Metal2 at 0.42) Q_N falls from 10 to 3, and in two placement phases
       CLK falls to 1.
     - Not fixed here. The library's own platform must set Metal2 tracks
       at 0.48 from the cell origin and Metal1 tracks at 0.42, as the
       template states.
     - The block issue's platform, and OpenROAD's pin access report,
       which uses the template's tracks.
   * - R33
     - medium
     - In the layout under review (outer rows at 0.42 and 3.36), only 3
       of the 39 Metal2 tracks crossed hv_dfrbp_1, and 17 of 25 access
       points had no Metal2 path to either rail. Eight
       flip-flops still routed with 0 violations, with 343 um of wire
       against 316 um for a control LEF without the Metal2 obstructions.
     - Not fixed. The cost is stated in doc/template.rst. No objective term
       keeps crossing tracks free yet.
     - The routed lock detector of the block issue.
   * - R34
     - medium
     - Metal2 of a pin net is written as an obstruction. Written in the
       pin's port, OpenROAD finds 30 points on CLK instead of 3 and 61 on
       RESET_B instead of 4.
     - Not done. The template keeps pins on Metal1, and the solver counts
       only Metal1 points, so its counts and OpenROAD's would no longer be
       comparable. Left for the block issue, where the routed block shows
       whether it is needed.
     - Nothing while it is not done.
   * - R35
     - medium
     - Two nets whose order on one column is the reverse of their order
       on another cannot be combs, since their branches on each column
       must not overlap, although a route with a sideways stub exists.
     - Not fixed. The build refuses such an order and asks for another.
     - tests/test_join.py keeps the case as a listed miss, and
       signoff/pending lists it.
   * - R36
     - medium
     - One conflict budget serves all six orders, and a refusal for too few
       points does not say whether the count was proven.
     - No change. One budget a cell is the plan's rule (R24). Every order
       and join is a row of the solver report with its status and
       conflicts, and the refusal of the first order of hv_dfrbp_1 is
       OPTIMAL (weakest = 0). Refused orders are cut from the order model,
       and a cell that runs out of orders stops with its name and every
       cause. ortools is pinned in requirements.txt.
     - reports/solver.csv, tests/test_cluster.py (refused order).
   * - R37
     - low
     - The plan did not say that the supplies are not joined, nor what
       happens where a Via1's Metal1 enclosure does not fit.
     - The supplies are never joined. A Via1 site exists only where its
       Metal1 enclosure keeps M1.b and leaves no notch, and a cluster that
       holds a net without a site stops the order.
     - tests/test_join.py (a cluster without a Via1 site fails).



5 Findings of the block flow
============================

The first run of the lock detector core through OpenROAD-flow-scripts found
the fault below, which the plan did not foresee. It is numbered after the
findings of the plan's review of the generator (R38 to R42).

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - R43
     - high
     - The plan routed the core before hv_buf_2 existed (R14). Without a
       buffer in the Liberty, ABC's mapping with the library's timing
       (``&nf``, and ``stime``, ``buffer`` and ``upsize`` of the flow's
       scripts) ends with a segmentation fault, and synthesis stops. The
       clock tree and the resizer need a buffer as well.
     - hv_buf_2 is built with the block (two stages, 0.50 and 0.92, then
       1.00 and 1.84 in two fingers each, 3.36 wide), characterised at
       both corners and used by synthesis, the clock tree and the
       resizer. Its pending rows are closed.
     - The block flow in ``make block`` on every CI run, and the items of
       hv_buf_2 in ``signoff run`` (drc, lvs, pex, lef, original, logic,
       liberty, arcs, abutment, and uses in the routed check).


6 Review of the generator's generality
======================================

The plan's review of the generator (R38 to R42) found the faults below in
the way the generator's own cases were to be built and signed off. They are
brought in with the work that builds the cases, the budget and the outcome
files, with the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - R38
     - high
     - Cases built in the same pool as the cells made ``make cells`` fail
       on a listed miss (mux2i), which stopped ``make test`` before the
       tests and both sign-off runs and made every generator fault's
       ``make cells`` fail in its copy.
     - ``make cases`` builds tests/cases/route into build/cases after the
       cells, with ``cellgen.build --cases``, which records a failing case
       in its outcome file and keeps the exit status. A crash still fails
       it. The faults' ``make cells`` builds the library alone.
     - The CI run of ``make test``, where mux2i fails and the faults check
       of ``signoff run signoff/hvcells.toml`` catches what it caught
       before. tests/test_route.py reads the outcome of every case.
   * - R39
     - high
     - The budget was counted in conflicts alone, which does not bound
       CP-SAT's work outside its search. A folded NOR2 spent 812 s, and each
       refused routing was solved through every stage.
     - One budget a cell of 100,000 conflicts and 27.0 of deterministic
       time, above hv_dfrbp_1's 76,527 and 24.8 (Cell Generator, section
       3). A routing or join whose weakest-pin stage ends below two points
       skips its later stages.
     - tests/test_route.py builds mux2i with a budget of 3.0 and of half of
       it: both stop with the name and the causes within the budget, the
       second sooner. tests/test_solver.py covers the early stop and the
       arithmetic of the budget. CI prints the time of ``make cases``.
   * - R40
     - medium
     - A failing cell wrote no file, so a listed miss looked the same as
       a build that never ran.
     - Every netlist leaves build/outcome/NAME.txt or
       build/cases/outcome/NAME.txt with its status, causes and solver
       rows (Cell Generator, section 4).
     - tests/test_outcome.py (written by the build for a built, a garbled
       and an unplaceable netlist, read back, and garbled in twelve ways)
       and tests/test_route.py (a missing outcome and one older than its
       netlist or than the generator fail).
   * - R41
     - medium
     - signoff lays every cell of one height in one abutment array, so a
       case that fails abutment could only be pended as the shared item.
     - signoff/cases.toml puts every case in one array while all of them
       pass abutment or have no layout. A case with no layout (mux2i) is
       left out of the array by signoff and fails only its own item. A
       case whose layout fails abutment is to be moved into a variant of
       its own.
     - The cases run of ``make test``, in which the shared item
       rows_3.78um passes.
   * - R42
     - medium
     - oai22 was the only netlist whose route used Metal2, and its second
       build was dropped from the plan, so a set-order fault on the Metal2
       path would show first as a rebuilt or fault mismatch.
     - tests/test_determinism.py builds every library cell and every case
       a second time in a pool and compares GDS, LEF, solver reports and
       outcome files, seconds aside. oai22 uses Metal2 and schmitt6 uses
       Metal2 across.
     - The determinism stage of CI.


7 Review of the changed generator
=================================

The generator changed the plan once more while the cases were built: a
supply away from its rail is routed as a net to its rail, a narrow pFET is
set down, a third routing model draws Metal2 across tracks on the outer
tracks, and refused placements are tried again until the budget is spent.
One reviewer had only the requirements, the plan and the Cell Generator
document, ran its own netlists on this machine with the generator and
signoff, and reported the faults below with failing cases.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - R44
     - medium
     - A NAND2 with parallel pFETs of 0.30 and 0.92 that share the Y
       contact built at 2.40 and was reported built, but failed Act.c at
       3.42 (the set-down step) and 2.81 (the width step) in the kit's
       DRC. A NOR2 with series pFETs of 0.30 and 0.92 failed the same way.
       The width step alone was already a fault of every cell with mixed
       widths in a row.
     - Fingers of one row whose diffusion spans differ never share
       diffusion, and a net between two such fingers in series is no
       internal net, so it gets contacts and is routed (Cell Generator,
       section 1). Diffusion shared across a width step is left for later.
     - tests/test_solver.py places the NAND2 (tests/cases/nand2_np.spice)
       and finds a break between its pFETs. The case nor2_np builds at
       2.88 (3.36 before R69) and passes drc, lvs and abutment in the
       cases run.
   * - R45
     - medium
     - A pFET with its gate on VSS beside an nFET with its gate on VDD
       (ties2), and an nFET from VDD to Y beside a pFET from VSS to Y,
       failed with no placement left at 1.44 after 0.0 of deterministic
       time, though both build a site wider.
     - When the placer has no placement left at a width, every placement
       is tried again a site wider, up to five widenings and within the
       budget.
     - tests/test_solver.py (a router that refuses everything widens
       hv_inv_1 five times and then stops with the causes). The case ties2
       builds at 2.40 and passes drc, lvs and abutment.
   * - R46
     - medium
     - Measured against the plan's CI table: the cases took 5.5 minutes
       on two cores against 5, and the second build of cells and cases
       about 6.2 against 6.
     - The budget is 27.0 of deterministic time, about a tenth above
       hv_dfrbp_1's spend, and the arrangement test runs beside the other
       unit tests. Listed misses stay in the second build, because the plan
       builds every case twice. In the CI run of commit a7a7e65 on a fresh
       clone with two cores, the cases took 4.6 minutes (5 planned), the
       unit tests 2.1 (3 planned), the second build 6.8 (6 planned, not
       met) and the whole run 33.4 (59 planned).
     - CI stage times, printed on every run.
   * - R47
     - low
     - A worker of the pool killed during a build left no outcome file for
       any netlist of the pool, not even for those that had not started.
     - The main process writes a crashed outcome for every netlist whose
       build raised, where the folder allows it.
     - tests/test_outcome.py (a crash outside the build leaves a crashed
       outcome, and a folder that is a file is named in the error).
   * - R48
     - low
     - A file renamed.spice holding .subckt supply_gate wrote
       outcome/renamed.txt and gds/supply_gate.gds, so a later failure
       would clear the wrong views.
     - The schematic reader refuses a subcircuit not named as its file.
     - tests/test_netlist.py (tests/cases/misnamed.spice).

The reviewer also reported what did not fail: every case of the table in
the Cell Generator document gave the same deterministic time as listed, the
supplies routed as nets were clean in drc and lvs in all its netlists (a
pFET with its gate on VSS among them), the across wires of schmitt6 were
clean and written as obstructions, a second build of schmitt6 on one core
was byte for byte the same, and an unroutable netlist of three crossed
pairs stopped at the budget after 123 s of one core. It noted that oai22
and schmitt6 build only at the end of the budget with their last stages
not run, and that schmitt6's pins have two access points each, so a small
rise in cost could turn either into a failure.


8 Findings of the constraint search
===================================

The first ``signoff run`` on the Liberty with the constraints of hv_dfrbp_1
found the fault below. It is numbered after the findings of the plan's
review of the generator's soundness and the CI plan (R49 to R52).

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - R53
     - medium
     - The pulse width of RESET_B was searched with CLK low and gave
       0.153 ns at the typical corner. With CLK high the flip-flop needs a
       longer pulse, and the arcs check of ``signoff run`` found the cell
       still failing at 168.5 ps (typical) and 238.7 ps (slow), from
       CLK high, D high and 1 stored.
     - The RESET_B pulse is searched under each of the four levels of CLK
       and D, and the CLK pulses under both levels of D. The Liberty holds
       the largest width of each pulse. With CLK high the RESET_B pulse is
       0.257 ns at the typical corner and 0.385 ns at the slow corner.
     - tests/test_char_constraint.py (a RESET_B pulse under either level
       of CLK; the largest width taken in either order), and the arcs
       items pulse/RESET_B-RESET_B/fall of hv_dfrbp_1 at both corners in
       ``signoff run``, which pass.


9 Findings of the complete block
================================

Building the last four cells and routing the top level found the faults
below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - R54
     - high
     - The top level's explicit cells carried ``(* dont_touch = "true"
       *)``. OpenROAD's Verilog reader takes the value as an integer and
       stopped link_design with "stoi". Written as a number, the mark
       reaches OpenROAD, but global_connect then skips every marked
       instance, and LVS of the routed block found 14 supply nets of the
       seven explicit cells open.
     - The attribute is ``(* dont_touch = 1 *)``, and
       flow/platform/pdn.tcl lifts the mark for the global connection and
       puts it back.
     - The block flow in ``make block`` and the routed lvs item of
       ``signoff run`` (833 devices match).
   * - R55
     - high
     - hv_inv_4 was called built, yet pin A held a Metal1 wire of 0.50 by
       0.16 (0.08 um2), which the kit's DRC refuses under M1.d. No clause
       or drawing step used M1.d.
     - The draw stage lengthens every Metal1 piece under M1.d along its
       long side where it keeps M1.b and every access point, and stops the
       build otherwise (Cell Generator, section 2.1).
     - tests/test_area.py, and the drc items of hv_inv_4 in ``signoff
       run``.
   * - R56
     - medium
     - The top level named the core's band output band, beside the port
       BAND. LVS compares SPICE netlists, which ignore case, so the
       schematic joined the buffer's input and output, and the routed lvs
       item failed.
     - The wire is core_band. No net of the top level differs from a port
       in case alone.
     - The routed lvs item of ``signoff run``.
   * - R57
     - medium
     - hv_schmitt_inv_1 with feedback devices of 0.30 and 0.50, which
       centre its thresholds better, was called built but drew a Metal1
       notch under M1.b where the nFET row steps from 0.50 to 0.30.
     - None in the generator yet. The cell keeps one width a row and meets
       its rows with 0.050 of VDD to spare at the slow corner.
     - The drc item of hv_schmitt_inv_1 in ``signoff run`` on the cell as
       built; the probe is in Characterisation of the 3.3 V Cells,
       section 11.



10 Findings of the weakest-pin count
====================================

The review of the generator's soundness and the CI plan found R49 and R52,
which are met here. R58 is the fault that a run of the generator on netlists
kept apart from the project showed, and R59 to R61 were found while fixing
it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - R49
     - high
     - The determinism test built every case a second time, so a listed
       miss spent its whole budget in both builds.
     - The second build takes every library cell and every case whose
       outcome in the make build is built. A library cell that failed stays
       in, so that the second build fails on it too.
     - tests/test_determinism.py (a failed case left out, a failed cell and
       a built case kept), and its line in the CI stage times.
   * - R52
     - low
     - The solver report gave each stage's bound alone and one status a
       model. A join refused for its weakest pin read FEASIBLE, and a
       routing kept at the budget's end showed its bound, not the count
       that was drawn.
     - Each row gives every stage's value, bound and deterministic time,
       a routing or join refused for its weakest pin has the status
       REFUSED, and the drawn column marks the routing or join that the
       layout comes from. reports/solver.csv is regenerated.
     - tests/test_solver_report.py (value and bound in their places, the
       drawn mark, garbled rows), tests/test_outcome.py (a built outcome
       with no drawn row, a failed one with one), and the tests that the
       drawn row of every built cell and case names the least count of its
       access report (tests/test_solver.py, tests/test_route.py).
   * - R58
     - high
     - A routing of Y = !((A1 & A2) | B1) stopped at the limit of its across
       model with ``weakest=7`` in the report, and the build refused it for
       1 point on pin Y. In 6 of the 16 failures of that run the across
       model showed 2 to 7 points and the build read back 0 or 1.
     - The 7 was the stage's bound. The solution had 1 point, so the build
       was right. The weakest variable is held only below each pin's
       count, so the stage now reports the least count of its solution,
       and the build stops when that differs from what it reads back.
       A routing whose weakest stage reached two points is drawn when the
       budget ends in a later stage (Cell Generator, section 3.3).
     - tests/test_solver.py: the weakest stage of each of the three routing
       models stopped right after it by the budget, with 2 points drawn and
       with 1 point REFUSED; a budget that ends in a later stage; a budget
       that ends inside the stage with no solution; a read-back that
       differs; a stage value taken from its terms.
   * - R59
     - medium
     - The placement of an eight-finger gate spent 76,266 of the 100,000
       conflicts proving its order stage, and the case nest4 spent 50,023
       on its second placement and failed with no budget left for routing.
     - The stages after the width stop at 10,000 conflicts and 1.0 of
       deterministic time (Cell Generator, section 3.1). nest4 builds at
       4.80.
     - tests/test_solver.py (a limit 0.001 above and below what hv_xor2_1
       needs, and span_proof.spice stopped at the conflict limit), and the
       cases nest4 and oai21_narrow in ``make cases`` and
       signoff/cases.toml.
   * - R60
     - low
     - The order stage of a routing does not make its optimum unique, as
       Architecture, section 4, says it does. It weighs the Metal1 nodes, gate
       contacts and bars, but not the wires between two nodes of one net,
       Via1, Via1 enclosures or rail stubs. In a trial build that held the
       weakest variable equal to the least count, every stage value of
       hv_inv_1 and hv_inv_4 stayed the same while their Metal1 moved.
     - None. Weighing every drawn literal made the order stage of
       hv_dfrbp_1's larger shape spend 6.8 of deterministic time in place
       of 3.7, and the flip-flop ran out of budget. The routing model is
       unchanged, so no library layout moved. A change to the routing
       model can still move a cell's Metal1 with equal figures, and the
       comparison of every rebuilt library cell in each generator change
       is where that shows.
     - tests/test_determinism.py (one model gives the same bytes twice),
       and the comparison of every rebuilt library cell with the committed
       views.
   * - R61
     - medium
     - hv_dfrbp_1 spends 24.8 of the 27.0 budget, and its search path is
       fragile. In a trial build that only added the per-pin bounds back
       beside an equality on the weakest variable, its cluster order found
       nothing in the budget left and the flip-flop failed.
     - None yet. The routing model of this change is the committed one,
       and hv_dfrbp_1 spends what it did. A generator change that touches
       the routing model must rebuild hv_dfrbp_1 before it lands, which
       ``make cells`` does, and a failure stops the build.
     - ``make cells`` in CI, where hv_dfrbp_1 failing fails the run.


11 Findings of the drawn rules
==============================

A review of the generator's soundness ran netlists kept apart from the
project and found cells that the generator called built but that the kit's
DRC refused, a recount that stopped a build, and bad schematics that built.
The plan's finding R51 (the width limit) is met here as well. R67 to R71
come from that review and from the project's own runs while fixing it,
and R72 and R73 from the review of section 12.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - R51
     - low
     - A cell wider than LU.a allows between two hv_tap cells would be
       called built, and the clustered build places clusters side by side
       with no limit.
     - The widest cell is 82 sites, 39.36, from 2 x (LU.a - 0.185). A
       netlist whose least width is past it stops before any solve, a
       placement past it before routing, and a row of routed clusters
       past it before joining (Cell Generator, section 3.2).
     - tests/test_width.py: the limit by hand, chains of 28 and 27
       inverters just past and just inside, hv_nand2_1 with the limit at
       and just under its least placement, and hv_xor2_1 with a placement
       past a limit at its least width.
   * - R67
     - high
     - A three-state inverter whose enable pin reached one gate contact
       was called built with that pin one Metal1 strip of 0.56 by 0.16
       (0.0896 um2, under M1.d).
     - The draw stage lengthens every Metal1 piece under M1.d, since R55
       (Cell Generator, section 2.1).
     - tests/test_area.py (a piece just under and just at 0.09 um2), and
       the case tinv, whose pins EN and EN_B each reach one gate contact,
       in the drc item of the cases run.
   * - R68
     - high
     - Where the devices of a row differ in width, a NOR3 with series
       pFETs of 0.82, 0.88 and 0.90 left an M1.b notch in the pFET row
       and was called built. The Schmitt trigger with feedback devices of
       0.30 and 0.50 (R57) did the same: two Via1 enclosures of Y on the
       tracks 2.52 and 2.94 of one column faced each other 0.17 apart
       beside the wire, because no clause keeps two drawn shapes of one
       net apart. The NOR3's own notch was not reproduced, since that
       netlist no longer built (R69).
     - The draw stage fills every space or notch under M1.b within one
       net's Metal1 and stops the build where no clean fill exists (Cell
       Generator, section 2.2). The Schmitt trigger with 0.30 and 0.50
       feedback devices then takes one fill of 0.025 by 0.175 on Y and
       passes drc, lvs and abutment in the reviewer's ``signoff run``
       (section 12). Activ and GatPoly cannot step at a
       width step, because fingers of different spans never share
       diffusion and every gate piece and pad is as wide as the gate.
     - tests/test_notch.py (a notch just under and just at 0.18, both
       sides of a wire, pieces that barely face, a fill near another net,
       a fill that would take another pin's point), and the cases
       stack3_mixed and nor3_narrow in the drc item of the cases run.
   * - R69
     - medium
     - The placement model forbade a break between two ends of one net,
       yet fingers of different spans must break. A stack of three widths
       was flipped until every break faced two different nets, so its
       inner nets crossed gate columns and every routing was infeasible.
       Every NOR3 with widths of 0.40 to 0.50 and 0.70 to 0.92 that was
       tried failed this way, and so did the C-element core stack3_mixed.
     - A joint between different spans is a break whichever nets face,
       and a placement stage named steps, only in a model whose rows mix
       spans, puts one net on both sides of as many such breaks as it can
       (Cell Generator, section 1). nor2_np now builds at 2.88 in place
       of 3.36. Diffusion shared across a width step is still left for
       later.
     - tests/test_solver.py (stack3_mixed breaks at both joints of each
       row with one net facing, and hv_xor2_1's model has no steps
       stage), and the cases stack3_mixed, nor3_narrow and nor2_np in
       ``make cases`` and the cases run.
   * - R70
     - medium
     - The recount stopped a NOR3 with nFETs of 0.40 to 0.50 and pFETs
       of 0.70 to 0.92: two points of input pin C that the solver counted
       were missing from the drawing. The netlist was not kept and the
       stop was not reproduced. The model holds a point's Via1 enclosure
       clear of a drawn shape of its own net on the same track once the
       two are joined by a wire, which is thinner than a pad whose contact
       sits off its track, so the two can face each other across a notch
       above or below the wire. A notch already in the pin also fails
       every point near it.
     - Notches in a net are filled first (R68), and each counted point
       without a clean enclosure then gets the fills that let one of its
       enclosures land (Cell Generator, section 2.2). A point that cannot
       be made good still stops the build in the recount, which stays.
     - tests/test_notch.py (a point beside a pad raised 0.06 fails the
       recount and is made good, and a drawing that lacks a counted point
       fails the recount).
   * - R71
     - medium
     - Two bad schematics built: two devices named XN0, one an nFET and
       one a pFET, gave an inverter, and a gate on a net that nothing
       drives gave a cell with a lone gate pad.
     - The schematic reader stops on a device name used twice (SPICE
       names ignore case), on an internal net that reaches one terminal,
       and on an internal net that reaches only gates, naming the file,
       the line or the net and the devices.
     - tests/test_netlist.py (tests/cases/twice_named.spice,
       single_terminal.spice and gates_only.spice stop the reader and the
       build with exit 1 and leave only the outcome file).


12 Review of the drawn rules
============================

The changes of section 11 (the width limit, the notch fills, the steps
stage of the placer and the checks of the schematic reader) went to one
reviewer who had only the requirements and the changed plan. The reviewer
ran its own netlists on this machine with the generator and with
``signoff run`` and reported the faults below with failing cases. Ten
netlists with width steps in a row built and passed drc, lvs and abutment,
only the Schmitt trigger of R68 needed a fill, and no library cell or case
did. The width limit was checked against the kit's LU.a deck by
calculation, not by a run near 39.36.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - R72
     - medium
     - SPICE reads names without case, and the reader compared device
       names so, but not net names. A NOR2 whose nFET sources were
       written vss beside the port VSS was built with the two nFETs on a
       net of their own, away from the rail, and LVS failed. An inverter
       with a second pair on y beside Y failed the same way.
     - The reader spells every net as its port, or else as its first use,
       and a port list whose names differ in case alone is listed twice.
     - tests/test_netlist.py (tests/cases/case_blind.spice reads vss as
       VSS and y as Y, and ports Y, A and a are refused).
   * - R73
     - low
     - The check of R71 took each net alone. A gate on a net that reaches
       a drain or source still floated when those channels joined no port
       or supply: an island of two nets (f1 and f2 joined through one
       nFET, each on the gate of another device) and a net on one gate
       and both ends of a shorted device were built.
     - The reader joins nets through the channel of each device and stops
       on a group that reaches a gate but no port or supply, naming its
       nets and the gates. A group that reaches no gate, such as the loop
       of three nFETs in tests/cases/ring.spice, is left to the placer,
       which refuses it.
     - tests/test_netlist.py (tests/cases/floating_island.spice and
       shorted_gate.spice stop the reader and the build with exit 1).


13 Findings of the Schmitt fault and the budget margin
======================================================

The plan's findings R62, R63 and R65 are met here, with the planted fault
that the third review left uncaught and the project's own R57 and R61. R74
to R79 were found while doing so. The figures come from ``make`` and ``make
cells cases`` with six jobs on this machine on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - fault
     - high
     - schmitt_input_moved was not caught: its patched schematic, whose
       upper stack nFET has its gate on its own drain Y, did not build, and
       the faults check of ``signoff run`` counts a failed build as no
       catch.
     - The routing models of the patched schematic were not decided within
       the budget (R74). With the solver settings of Cell Generator,
       section 3.4, its two placements at 3.84 are proved to leave pin Y
       one point, after about 0.5 each, and it builds at 4.32 with three
       on-grid points on Y, settled at 3.354 of the budget. The patch was
       rebased on the new feedback widths of R57 and makes the same move.
     - The faults check of ``signoff run`` in CI (caught by
       spec:schmitt_hysteresis), tests/test_margin.py (the patched build
       within the margin), and the cases diode_n, diode_p and
       schmitt_pgate.
   * - R57
     - medium
     - hv_schmitt_inv_1 kept one width a row, with 0.050 of VDD to spare on
       its falling threshold at the slow corner.
     - Width steps are drawn without a notch since R68. The feedback
       devices are 0.30 (nFET) and 0.50 (pFET), and the thresholds keep
       0.077 to 0.128 of VDD from their limits at both corners, with 0.598
       V of hysteresis at the slow corner (Characterisation of the 3.3 V
       Cells, section 11).
     - The drc, lvs and spec items of hv_schmitt_inv_1 in ``signoff run``,
       and tests/test_benches.py (the sweep against a transient ramp).
   * - R61
     - medium
     - hv_dfrbp_1 spent 24.8 of the 27.0 budget and 76,527 of the 100,000
       conflicts, 62,817 of them in its two cluster order models.
     - The order model places each pin linearly in the cluster's start and
       flip (Cell Generator, section 3.4). The two order models spend 544
       and 603 conflicts, the flip-flop 12,014 conflicts and 7.6 of
       deterministic time, with the same layout.
     - tests/test_margin.py (each library cell from the make build; the
       flip-flop with its output stages settles at 12.299 and 27,541
       conflicts), and ``make cells`` in CI.
   * - R62
     - high
     - A routing drawn FEASIBLE ran its later stages to the limit, so a
       margin on the whole spend failed whatever the cell's real margin.
     - The figure is the work of the budget at the end of the drawn
       routing's weakest stage, and later stages may run on (Cell
       Generator, section 3.5). Each library cell's figure is in that
       section and in reports/margin.csv.
     - tests/test_margin.py (16.200 passes and 16.201 fails, later stages
       left out, a cut budget against the figure, and every library cell
       from the make build).
   * - R63
     - medium
     - Whether the fault is caught would turn on where the limit cuts the
       search, and the fault needs a device whose gate is on its own drain.
     - The project's bench was run on the patched schematic first. It
       gives a hysteresis of 0.0000017 V at the typical corner and
       -0.0000012 V at the slow corner, against 0.643 and 0.598 V for the
       cell, so the fault breaks the hysteresis row. The generator draws a
       gate on its own drain as an ordinary net (Cell Generator, section
       1), in either row and on a pin.
     - ``signoff sim signoff/hvcells.toml schmitt --schematic`` on a
       patched copy at both corners; the cases diode_n and diode_p (one a
       row, the gate net the output pin, built with seven points on Y) and
       schmitt_pgate; the faults check in CI.
   * - R65
     - low
     - The margin watched only deterministic time.
     - It also holds conflicts to 60,000 and each placement before the
       drawn routing to 60 % of the placement's own limit.
     - tests/test_margin.py (60,000 and 60,001 conflicts, placements at
       0.600, 0.601, 6,000 and 6,001).
   * - R74
     - high
     - CP-SAT's probing took most of a routing model's work. The across
       routing of hv_schmitt_inv_1 spent 19.3 in its weakest stage, and
       the across routings of the patched schematic at 3.84 ended
       undecided after 12.0.
     - Routing models run with cp_model_probing_level = 0. The cell's
       weakest stage ends at 0.8, and those routings are proved
       infeasible after 0.4. hv_inv_1, hv_inv_4 and hv_nor2_1 moved some
       Metal1 with equal stage values and access counts (R60).
     - tests/test_margin.py and tests/test_solver.py (the budget cuts of
       the weakest stage, set again for the faster search), and the
       signoff run of every rebuilt cell.
   * - R75
     - medium
     - hv_xor2_1's placement spent 6,769 conflicts after its width, past
       60 % of the placement's own limit.
     - Placement models run with the fullest LP relaxation and without
       Chvatal-Gomory cuts. hv_xor2_1 spends 686 conflicts and 0.312 of
       deterministic time, and every library cell and case has the
       placement it had, except mux2i, whose placements used to stop at
       the limit.
     - tests/test_margin.py, and tests/test_solver.py (span_proof.spice at
       a conflict limit of 150).
   * - R76
     - medium
     - A routing refused for its weakest pin widened the cell at once,
       with neither Metal2 nor another placement of the same width tried.
       nest4 failed once its second placement changed with R75.
     - A refused routing goes on to the next routing model, and a
       placement that none of them routes is refused like an infeasible
       one (Cell Generator, section 3). nest4 builds at 4.80.
     - tests/test_solver.py (a pin short on every model refuses the
       placement before the cell widens), and nest4 in ``make cases``.
   * - R77
     - low
     - Two faults of the random draws at review kept every item of
       ``signoff run`` passing: the tap's pSD box ending pSD_c1 below the
       top of the substrate tie, and the clause that keeps Metal1 nodes
       near a drawn pad for its net dropped.
     - The tap's fault is caught by the project's own test of the pSD
       enclosure (tests/test_ties.py), which was already there. The clause
       had no test of its own, because every other shape near a pad is
       held apart by another clause. tests/test_clauses.py forces another
       net on a node near a gate contact. Both are [[fault]] entries in
       signoff/hvcells.toml.
     - The faults check of ``signoff run`` (tap_psd_short and
       pad_node_clause_dropped), and the two tests.
   * - R78
     - low
     - The point where a stage found its kept solution cannot be read in
       deterministic time: the solution callback reported 0.004 for a
       solution found after 485 of 1,772 conflicts in a stage of 0.628.
     - The margin is read at the end of the stage, which is never earlier
       (Cell Generator, section 3.5).
     - tests/test_margin.py (a cut budget against the figure).
   * - R79
     - low
     - A failing case costs more seconds than before for the same budget.
       mux2i spends its 27.0 in 164 to 190 s of one core, against 86 s,
       because many of its models are proved infeasible in the presolve
       with almost no deterministic time.
     - None. The budget is counted in deterministic time and conflicts,
       never in seconds, and the case stops within about three minutes.
     - The cases line of the CI stage times.


14 Review of the Schmitt fault and the budget margin
====================================================

The changes of section 13 (the solver settings, the linear order model,
the refused routing handed to the next routing model, the budget margin
and a gate on its own drain) went to one reviewer who had only the
requirements and the changed plan. The reviewer built its own netlists on
this machine and ran ``signoff run`` on them. Fifteen netlists with a gate
on its own drain or source in either row, on a pin or on an inner net, and
three Schmitt variants built, passed drc and lvs with hv_tap, and held the
margin. The figures of Cell Generator, section 3.5, for hv_schmitt_inv_1,
hv_dfrbp_1 and hv_xor2_1 were repeated exactly, before the fix of R87
moved them by a few conflicts. R87 was found by the first CI run of the
change, after the review.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - R80
     - medium
     - A differential pair with a pFET mirror load (the load's diode on
       net d1, a netlist of the review) was drawn from an OPTIMAL routing and
       then stopped in the draw stage: a gate contact pad and a Via1
       enclosure of d1 formed a Metal1 piece of 0.0689 um2, joined to the
       rest of d1 by Metal2 alone, which no lengthening could bring to
       M1.d. 20.7 of the budget was left.
     - A draw stage that cannot make the Metal1 legal refuses the
       placement, and the placer is asked again (Cell Generator, section 3).
       The recount of access points still stops the build, as a fault of
       the generator. ota5 itself still fails: pieces of the same kind come
       back at 4.80 and 5.28 until the budget is spent. A clause that
       holds a Via1 landing and its pad to M1.d in the routing model is
       what it needs, and is left to a later change. As Architecture,
       section 11, asks, ota5 is named in the closing note of this change
       and not added as a case.
     - tests/test_solver.py (a draw stage that stops once refuses the
       first placement, and the second is drawn).
   * - R81
     - medium
     - A netlist of one static gate that folds into more than 16 fingers
       (an inverter of nine fingers a row) crashed with RecursionError,
       because the cluster build got the whole netlist back as its one
       cluster.
     - The cluster build stops with the cell, the devices of the gate and
       its finger count.
     - tests/test_cluster.py (tests/cases/inv_big.spice fails with that
       cause and no crash).
   * - R82
     - medium
     - A cell with devices but no signal pin (a decoupling cell with its
       gates on the supplies) built and passed drc and lvs, but the margin
       stopped on it, because its routing has no weakest stage.
     - A routing of a cell with no signal pin is read at the end of its
       first stage, which holds no points.
     - tests/test_margin.py (a routing whose first stage holds no points).
   * - R83
     - low
     - The tie-break of the cluster order model does not make its optimum
       unique. In 90 random rows, one refused order later gave two
       different sequences of equal span and order in the old and the new
       model.
     - None. hv_dfrbp_1 is byte-equal with both models. A tie-break that
       singles out one sequence would move the flip-flop's layout and is
       left to a change that rebuilds it anyway, as R60 leaves the routing
       tie-break.
     - The comparison of every rebuilt library cell with the committed
       views in each generator change.
   * - R84
     - low
     - The margin table of Cell Generator, section 3.5, held placeholders
       for the patched Schmitt schematic, and section 3.4 said that its
       routings at 3.84 were proved infeasible, which held only for a trial
       model with a floor of two points.
     - The figures of the make build are filled in (routing 6 across at
       3.354 and 4,930 conflicts since R87), and section 3.4 gives what
       each run showed.
     - The make build of build/faults/schmitt_input_moved.
   * - R85
     - low
     - The table of cases had no rows for diode_n, diode_p and
       schmitt_pgate, and gave nest4 the spend of the build before.
     - The table gives the figures of ``make cells cases JOBS=6`` of
       2026-12-21 for every case.
     - ``make cases`` in CI.
   * - R86
     - low
     - Architecture, section 4.1, asks that a pin on a gate tied to its own
       drain still reach two Metal2 tracks. The weakest stage counts access
       points, and pin Y of the patched schematic has three points on one
       Metal2 track, as pin A of hv_inv_1 has two.
     - None. The generator holds every pin to two access points, the count
       that the plan's section 4 defines, and the wording of section 4.1
       is left to the plan's next review.
     - tests/test_route.py (each diode case with Y on two Metal2 tracks),
       and the access report of every built cell.
   * - R87
     - high
     - The first CI run of this change, on 152f3c6, failed its determinism
       test: the placement of oai22 spent 192 conflicts in one build and
       193 in the other, with equal stage values. Placements then ran with
       the fullest LP and without probing, and that pair of settings gave
       two different searches in two of eight runs of the same model.
     - Placements keep CP-SAT's probing and run without Chvatal-Gomory
       cuts. Eight runs each of oai22, hv_xor2_1, nest4 and schmitt_pgate,
       and four whole builds each of hv_schmitt_inv_1, hv_xor2_1 and oai22,
       gave one result each.
     - tests/test_determinism.py in CI.


15 Findings of the flip-flop under load
=======================================

The finding comes from the sign-off bench dfrbp_loaded (Characterisation of
the 3.3 V Cells, section 6.5), run in ``signoff run`` on 2026-12-21 before
and after the repair.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - R88
     - high
     - With max_capacitance on Q or Q_N, hv_dfrbp_1 missed its CLK tables
       and pulse widths: its latch drove both outputs.
     - An inverter drives each output; trunks step rows; pulses are
       searched at every load.
     - Bench dfrbp_loaded.
   * - R92
     - medium
     - With the flip-flop at 21.12, the arrangement test put two of them
       (42.24) between two taps, and the kit's deck reported LU.a there. A
       block's row holds at most 39.36 between two taps (tapcell's 39.84,
       plus a site, less the tap), so no block holds that pair.
     - A pair wider than that room is parted by a tap in the arrangement
       (cellgen/arrange.py), as a block would part it. The pair's own
       abutment is then not drawn, since it cannot occur.
     - tests/test_arrangement.py (the room, a pair just at and just past
       it, and the four parted pairs of the library).


16 Review of the stepped join
=============================

The trunk segments of the Metal2 join (Cell Generator, section 2.3) went to
one reviewer who had only the requirements and the changed plan. The
reviewer built the flip-flop with its output stages, forced to its 2nd to
6th joinable orders, three other output-stage variants and the library
cell before its output stages, and ran the kit's DRC, LVS and LEF checks
and the abutment check on them; all passed. 960 random joins on hand-made
stubs, checked with KLayout for Mn.b, notches, width, Mn.d, Via1 inside
Metal2 and one Metal2 piece a net, found no fault, no join worse than the
one-row comb, and 33 joins that only the new model makes. Two builds with
one worker and one through a pool of two gave the same GDS.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - id
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - R89
     - medium
     - The change moves the layout of the six-gate flip-flop without output
       stages (RESET_B 4 to 2 points, Q_N 3 to 5), so its committed LEF
       would no longer be rebuilt, and tests/test_cluster.py pinned the
       conflicts and deterministic time of its first join.
     - The change lands with the flip-flop's output stages and every view
       rebuilt. The test asserts the status of each join and the weakest
       count of the drawn one, not the solver's work.
     - The rebuilt item of ``signoff run`` and tests/test_cluster.py.
   * - R90
     - low
     - A join of five clusters holding two nets, with no pin, spent 49,647
       conflicts and 1.645 of deterministic time, against 108 and 0.048
       with one-row trunks, nearly all in proving its Metal2 stage. Over
       314 random joins the median rose from 64.5 to 168 conflicts.
     - None. The extra work lies in the stages after the weakest, so it
       neither refuses a join nor moves the figure of the budget margin.
       The flip-flop's five joins spend 337 to 428 conflicts each.
     - The budget margin of every library cell (tests/test_margin.py).
   * - R91
     - low
     - The docstring of join and the text of Cell Generator still gave one
       trunk on one row, and a net of two clusters has one segment, so it
       gains nothing (R35 stays a listed miss).
     - The docstring and Cell Generator, section 2.3, give the segments
       and say that only a net of three or more clusters can step.
       Architecture, section 4, still gives one trunk, and is left to the
       plan's next review, since the plan is not the project's to edit.
     - tests/test_join.py (a step that frees a pin, and the swap of R35 as
       a listed miss).

