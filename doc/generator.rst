.. ----------------------------------------------------------------------------
.. generator.rst  cell generator: supplies, routing layers, budget, cases
.. ----------------------------------------------------------------------------

=================
Cell Generator
=================

cellgen turns a cell's SPICE schematic into its GDS, LEF, access counts and
solver report under build/. Placement and routing are CP-SAT models whose
rule values come from the 3.3 V Cell Template. Every netlist, built
or not, also leaves an outcome file. This page gives the parts of the
generator that a user of new netlists meets: supplies that do not sit at
their own rail, the routing layers, the budget of one cell, the outcome file
and the generator's own cases. All lengths are in um.


1 Supplies
==========

A strip of the supply of its own row (VSS at an nFET, VDD at a pFET) runs
into the rail, as in every cell of the first release. A supply at a device of
the other row, such as the feedback nFET of a Schmitt trigger whose drain is
on VDD, is drawn as a signal strip that keeps M1.b from the rail of its row.
The same holds for a gate tied to a supply. Such a supply is routed as a
net, with its rail as the first terminal of its flow. The rail holds every
strip that runs into it, and the router may draw a stub of Metal1 from the
outer track into the rail at any column where the stub keeps its spacing
from fixed shapes. The stubs are given below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 30 30

   * - rail
     - stub runs from
     - stub runs to
     - width
   * - VSS
     - track 0.84
     - 0.00 (rail centre)
     - 0.16 (M1.a)
   * - VDD
     - track 2.94
     - 3.78 (rail centre)
     - 0.16 (M1.a)

A stub is a drawn shape of its net, so the clauses that keep contact pads and
Via1 enclosures apart from other nets (M1.b, line ends and notches) hold for
it too. The Metal1 of a routed supply is part of that supply's pin in the
LEF.

A pFET narrower than 0.34 is set down by the shortfall, so that its contact
keeps M1.b from the VDD rail. The calculation is in 3.3 V Cell Template,
section 5. Two fingers of one row whose diffusion spans differ (different
widths, or a set-down pFET beside a full one) never share diffusion, because
the step in the shared Activ would come closer than Act.c (0.23) to the
wider finger's gate. The placer puts a diffusion break between them, and a
net between two such fingers in series is drawn with a contact strip on
each side of the break and routed.

The break is allowed whichever nets face each other across it. In a model
whose rows mix spans, a placement stage named steps follows the split stage
and maximises the breaks at a width step that face one net, so that the
inner nets of a stack keep their two strips 0.51 apart and need not cross a
gate column. Before this stage the placement model forbade a break between
two ends of one net, so the fingers of a stack of three widths were flipped
until every break faced two different nets, and the routing of such stacks
was infeasible in every placement (the cases stack3_mixed and nor3_narrow
of section 5). A model whose rows hold one span each has no steps stage and
is the same model as before, so no library cell moved.

A device whose gate is on the net of its own drain or source, such as a
diode-connected load or the stack device of the planted fault
schmitt_input_moved, needs nothing of its own. The gate piece and the
contact strip are two terminals of one net, which the routing joins like
any other pair, and the net may be a pin. The cases diode_n and diode_p
hold such a device in each row with its gate net as the output pin, and
schmitt_pgate moves the Schmitt trigger's input on the pFET side (section
5). The patched schematic of the fault used to fail because its routing
models were not decided within the budget (section 3.4), not for want of a
way to draw it.

A schematic must name its subcircuit as its file, because the views are
named after the subcircuit and the outcome file after the file.


2 Routing layers
================

Each placement is routed in up to three models, each tried only where the
one before fails. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - model
     - layers
   * - metal1
     - Metal1 tracks and columns, GatPoly contacts and bars
   * - metal2
     - as metal1, with Metal2 on its tracks (every 0.48) and Via1
   * - across
     - as metal2, with Metal2 also across to the next Metal2 track on the
       outer tracks 0.84 and 2.94

A Metal2 wire across tracks is as tall as a Via1 pad (0.30) and so comes
0.12 from the pads of the neighbouring rows, under Mn.b (0.21). Those pads may
only hold the wire's own net, joined to the wire's ends by Metal2. Across
wires are kept to the outer tracks, which lie over the diffusion rows where
the strips cut Metal1 anyway. In a trial on this machine with across wires
on all six tracks, offered in the metal2 model itself, the routing of the
six-transistor Schmitt trigger at 4.32 and 4.80 stopped at a limit of 60 of
deterministic time with its weakest pin at no access point, and oai22 did
not build within a budget of 30. With the outer tracks alone, schmitt6
routes at 3.84.

All in-cell Metal2 and Via1 are obstructions in the LEF. The library cells
of the first release route on Metal1 alone, except hv_schmitt_inv_1, which
routes in the across model (reports/solver.csv).


2.1 Metal1 area
---------------

The routing models hold no clause for M1.d, the least area of a Metal1
piece (0.09 um2). hv_inv_4 came out of them with pin A in two Metal1 pieces
joined through GatPoly, one a wire of 0.50 by 0.16 (0.08 um2) that the
kit's DRC refused, while the build called the cell built. The draw stage
(cellgen/area.py) now lengthens every merged Metal1 piece under M1.d along
its long side before the access points are counted again, by the length
that the area needs on the 5 nm grid: at both ends by half, else at the
high end, else at the low end. An extension is taken only if it keeps M1.b
from every other net and half of M1.b from the side edges, leaves no notch
under M1.b in its own net, and takes no access point from any pin. A piece
under M1.d that is no rectangle, or that has no room to grow, stops the
build with the net and the place named. The area comes from the rule table
(M1_d) through the template. Of the library cells only pin A of hv_inv_4
needed it: its wire grew by 0.065 at the high end to 0.565 by 0.16, because
at the low end Metal1 of Y lies 0.205 away and leaves no room for 0.035. The LEF of every other
library cell is unchanged.
tests/test_area.py holds a piece just under and just at the area, a
neighbour at either end, the side edge, a piece with no room, and an
extension that would take another pin's point.


2.2 Metal1 notches and counted points
-------------------------------------

The routing model keeps the drawn shapes of different nets M1.b apart, but
two drawn shapes of one net may face each other across a gap under M1.b
(0.18) that no clause sees. The six-transistor Schmitt trigger with feedback
devices of 0.30 (nFET) and 0.50 (pFET) showed it: the Via1 enclosures of Y
on the tracks 2.52 and 2.94 of one column, 0.29 and 0.21 wide on a wire of
0.16, stood 0.17 apart beside the wire, and the kit's DRC refused the notch
while the build called the cell built. The draw stage (cellgen/notch.py)
therefore fills every space or notch under M1.b inside the Metal1 of one
net before the area step of section 2.1. The fills tried are given below in
order, and the first that passes is drawn.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - fill
     - extent
   * - strip
     - the part of the gap where the two edges face each other
   * - wire
     - the strip widened to M1.a (0.16) about its middle, where it is
       narrower
   * - box
     - the box that holds both edges, which leaves no diagonal neck under
       M1.a where the edges barely face

A fill must keep M1.b from every other net and half of M1.b from the side
edges, leave its net fewer spaces and notches and no new one, add no width
fault under M1.a (measured as the kit's deck measures it, so a step whose
corners face each other closer than 0.16 counts), and take no access point
from any pin. A gap that no fill closes, or a net still notched after eight
fills, stops the build with the net and the place named.

The same kind of gap lets the solver count points that the drawing does
not hold. At a review, the recount stopped a NOR3 with nFETs of 0.40 to
0.50 and pFETs of 0.70 to 0.92 on two points of an input pin. That netlist
was not kept, and the current generator builds every NOR3 of those widths
that was tried, so the stop was not reproduced. Reading the model against
the recount gives two ways to it. A pin that already holds a notch of its
own fails the recount at every point within M1.b of the notch. And the
model keeps a point's Via1 enclosure from a drawn shape of its own net on
the same track once the two are joined by wire along the track, but the
wire is 0.16 tall and a gate pad whose contact sits 0.06 off its track is
0.22 tall, so the enclosure (0.21 or 0.29 tall) and the pad can still face
each other above or below the wire closer than M1.b. The first is closed by
the fills above. For the second, each counted point that has no clean
enclosure on the drawing once the notches are filled gets the fills, under
the same conditions, after which one of its enclosures lands without a
notch. The enclosure itself is
not drawn. A point that cannot be made good still stops the build in the
recount. Neither step changed any library cell, whose drawings hold no such
gap. tests/test_notch.py holds a gap just under and just at M1.b, gaps on
both sides of a wire, pieces that barely face, a fill near another net and
one that would take another pin's point, the point beside a raised pad,
and a recount that lacks one counted point.


2.3 Metal2 join of a clustered cell
-----------------------------------

The joining model (cellgen/join.py) draws each net that more than one
cluster holds as a comb on Metal2. The net has one Via1 on each cluster
that holds it. Its holders, in row order, are joined by one trunk segment
between each two neighbours, and each segment lies on a row of its own
choice. The branch of a Via1 runs on its Metal2 track from the Via1 to the
segment on either side, so a trunk may step from one row to another at a
Via1. Metal2 of two nets cannot cross, so the join is planar, and a step
lets a trunk leave the rows next to the two middle tracks where it passes
over a gate-contact pin, whose points lie on those tracks alone.

Each net used to have one trunk on one row from its first Via1 to its
last. hv_dfrbp_1, with an inverter on each output (eight clusters), then
did not build. The pins CLK, D and RESET_B were left with fewer than two
points in each of the 16 orders that the budget reached. In a probe on this
machine on 2026-12-21, which joined the orders outside the build in span
order with the flips that the order model chooses, the first order that
joins with one trunk a net is the 37th, and with segments it is the 5th. The build now draws its join of the 5th order (section
3.5). With every segment of a net on one row, the comb
is the one-row comb, so no join that held before is refused. A net that
two clusters hold has one segment, which is the one-row trunk, so only a
net of three or more clusters can step.
tests/test_join.py holds a row of three clusters that joins only with a
step.


3 Budget
========

All the models of one cell share one budget, counted both in conflicts and in
CP-SAT's deterministic time, never in seconds. Deterministic time bounds the
work that CP-SAT spends outside its search (loading, presolve, probing),
which the count of conflicts does not see. Each model gets what is left of
the budget, and a model that reaches the limit with a solution keeps it and
reports FEASIBLE with the value, bound, deterministic time and conflicts of
each stage. The budget and the placement limit of section 3.1 are given
below beside what the largest library cells spend.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - item
     - conflicts
     - deterministic time
     - solver seconds
   * - budget of one cell (CONFLICT_CAP, DTIME_CAP in cellgen/solve.py)
     - 100,000
     - 27.0
     - 164 to 227 for mux2i, which spends it all
   * - placement stages after the width (PLACE_CONFLICTS, PLACE_DTIME)
     - 10,000
     - 1.0
     -
   * - hv_schmitt_inv_1, every model together
     - 15,388
     - 13.5
     - 72
   * - hv_dfrbp_1
     - 27,619
     - 13.1
     - 24

The figures come from the outcome files of ``make cells cases JOBS=6`` on
this machine on 2026-12-21, with other runs on the other cores, so the
seconds are only a guide. The deterministic time is the same on every
machine with the pinned ortools. A failing cell of up to 16 fingers stops
within about three minutes of one core. Most of that goes into models that
CP-SAT proves infeasible in its presolve, which costs seconds but almost no
deterministic time.

A routing is tried on Metal1 alone, then with Metal2, then with Metal2
across, and the next is tried where one is infeasible or is refused for a
pin with fewer than two access points (section 3.3). A placement that none
of them routes, or whose routing leaves Metal1 that the draw stage cannot
make legal (a piece under M1.d that no lengthening reaches, or a notch that
no fill closes), is cut from the placement model, and the placer is asked
again until the budget is spent. When no placement is left at a width,
every placement is tried again a site wider, at most five widenings in all.
A cell that cannot be built stops with its name and every cause once the
budget is spent, and no GDS or LEF of it is written. CP-SAT checks its limit
between steps, so the last model of a failing cell may end a small step
past the budget. The unit tests allow 0.25 of deterministic time for that
step. The largest step seen was 0.14, in a unit test's build of mux2i with
a budget of 1.5 before the solver settings of section 3.4. No cell or case
of the build above ended past 27.000.


3.1 Placement limit
-------------------

The width stage of a placement runs within what is left of the budget,
because a cell must never come out wider for want of a proof. The stages
after it (split columns, steps, span, access estimate and order) only
choose among placements of that width, and they stop at a limit of their
own, 10,000 conflicts and 1.0 of deterministic time, taken within the
budget, so that the routing of the first placement always has most of the
budget. Before the limit, the span stage of an eight-finger gate could take
most of the budget to prove its optimum: the second placement of the case
nest4 once spent 50,023 conflicts, after which the routing of its third
placement had nothing left. A stage stopped by the limit keeps its
solution, the stages after it are NOT_RUN, and the placement reports
FEASIBLE. CP-SAT checks the conflict count between steps, so the stages may
end a few hundred conflicts past it.

With the solver settings of section 3.4 the span proofs are short. The
largest library spend after the width is hv_xor2_1's 686 conflicts and
0.313 of deterministic time, tests/cases/solver/span_proof.spice needs about
190 conflicts (about 33,000 with CP-SAT's default settings), and no case
reached the limit in the build of section 3. tests/test_solver.py places
hv_xor2_1 with a limit 0.001 above and below what it needs, and
span_proof.spice with a conflict limit of 60.


3.2 Width limit
---------------

Cells carry no ties, so a cell between two hv_tap cells must keep every
diffusion within LU.a and LU.b (both 20.00) of the ties on either side. The
tie of hv_tap stands 0.185 inside the tap's edge (3.3 V Cell Template,
section 9.2), so the middle of a cell w wide lies w / 2 + 0.185 from either
tie, and w may be at most 2 x (20.00 - 0.185) = 39.63. On the site grid the
widest cell is 82 sites, 39.36 (widest_cell in cellgen/template.py, from the
rule table). A block's boundary rows hold a tap every 39.36, which leaves
38.40 between two taps, so a cell wider than that fits only its interior
rows.

The generator refuses a netlist past the limit before any routing is
solved. The placer gives each row one column a finger of the fuller row,
each at least a gate pitch (0.70) from the next, and the end columns 0.67
from the sides, so a netlist of n columns is at least 1.34 + 0.70 (n - 1)
wide, up to the site (least_width in cellgen/place.py). A netlist of more
than 16 fingers is at least the sum of that figure over its clusters. A
netlist whose least width is past the limit stops before any solve, a
placement past it stops before it is routed, and a row of routed clusters
past it stops before it is joined. A cell of 16 fingers or fewer is at most
about 24 wide, so in practice the limit binds only a clustered cell: a
chain of 28 inverters (28 clusters of 1.44, 40.32) is refused before any
solve, and a chain of 27 (38.88) goes on to routing. hv_dfrbp_1, at 21.12,
is the widest library cell. tests/test_width.py holds both chains, the
least width of four library cells, the limit just at and just past the
least placement of hv_nand2_1, and a placement of hv_xor2_1 (5.28) past a
limit set at its least width (4.32).


3.3 Weakest pin and the drawn routing
-------------------------------------

The first stage of each routing model maximises the access points of the
weakest pin. Its variable is held only below each pin's count, so a
solution found at the limit may set it lower than the least count. The
stage therefore reports the least count of the pins in its solution, which
is the count that the build reads back from the same solution. The build
compares the two and stops on a difference, as a fault of the generator.

A routing whose weakest stage ends below two points is REFUSED at once,
before its later stages are solved, and the build goes on to the next
routing model of the same placement (section 3). The joining route of a
clustered cell is refused in the same way. A routing whose weakest stage
reached two points is drawn even when the budget ends in that stage or a
later one. The stages not run are NOT_RUN, the status is FEASIBLE, and the
row of the routing that is drawn is marked ``yes`` in the drawn column of
the solver report (README, section 1).

Until this change a routing refused for its weakest pin widened the cell
by a site at once, so neither Metal2 nor another placement of the same
width was tried. The case nest4 had built only because its placement limit
cut the span stage of its second placement where that placement happened
to route. Once the span proof ended (section 3.4), its second placement
changed, its routing on Metal1 was refused with 0 points on pin A, and five
widenings later the case failed. It now builds at 4.80 again.

The solver report used to give each stage's bound alone. A routing of
Y = !((A1 & A2) | B1) that stopped at the limit of the across model with one
point on pin Y against a bound of 7 read ``weakest=7`` and was then refused
for one point on pin Y. Its row then read ``weakest=1/7/24.702`` and REFUSED.
In 11 probe solves of hv_nand2_1 and that netlist stopped at the limit in the
weakest stage, the solver's own value equalled the least count every time,
so the bound in the report was the whole of the difference.


3.4 Solver settings
-------------------

Every model runs with one worker and seed 1. Two models run with settings
of their own (cellgen/solve.py), which change how fast CP-SAT proves a stage
but not what a stage holds, so an optimum that is unique stays the same.
They are given below with the reason for each.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - models
     - CP-SAT parameters
     - reason
   * - routing
     - cp_model_probing_level = 0
     - Probing in the presolve took most of the work of a routing model and
       fixed little. The across routing of hv_schmitt_inv_1 spent 19.3 of
       deterministic time in its weakest stage with probing and 0.8 without
       it. The across routing of the first placement of the patched Schmitt
       schematic at 3.84 (with feedback devices at the stack widths) found
       0 points against a bound of 7 after 12.0 with probing, and proved 0
       points after 0.3 without it. With the cell's present widths its two
       placements at 3.84 prove 1 point after 0.5 each.
   * - placement
     - linearization_level = 2, add_cg_cuts = false
     - The fullest LP relaxation proves the span of a placement in about a
       tenth of the conflicts. hv_xor2_1 needed 6,769 conflicts after its
       width with the default settings and needs 686, in 0.313 of
       deterministic time, where the Chvatal-Gomory cuts would add 0.3.
       Probing stays on: with the fullest LP and no probing, the
       placement of oai22 ended two ways in eight runs of one model, and
       the determinism test of CI failed on it.

The joining model of a clustered cell keeps CP-SAT's default settings, and
each of hv_dfrbp_1's five joins takes 0.60 to 1.47 of deterministic time. The cluster order
model keeps them too but places each pin linearly. A cluster starts after
the widths of the clusters before it, which is a sum over ordering
literals, and a pin's place is the cluster's start plus its offset, plus
the change in offset where the cluster is mirrored. The model used to bound each net's span with one
implication for each position and flip of each pin, and its LP relaxation
was loose. The two order models of hv_dfrbp_1 as six NAND gates without
output stages spent 33,949 and 28,868 conflicts that way and 544 and 603
with the linear model, with the same span and order values and the same
layout. The five order models of the present cell spend 2,602 to 3,613
conflicts each. The same layout is not certain in general: the order
value does not single out one sequence, and in one of 90 random rows that
the review of this change tried, the two models gave different sequences
of equal span and order (design review R83).

The settings moved three library cells. The routing optimum of a cell is
not unique (design review R60), and hv_inv_1, hv_inv_4 and hv_nor2_1 came
out with every stage value equal and some Metal1 elsewhere, and the same
access counts. hv_schmitt_inv_1 changed with its feedback widths
(Characterisation of the 3.3 V Cells, section 11) and gained an on-grid point
on pin Y. Every other library cell is byte-equal to the build before the
change.


3.5 Budget margin
-----------------

A cell whose drawing is found only near the end of its budget is lost to
the first change that makes any of its models a little harder, so every
library cell, and the patched schematic of the planted fault
schmitt_input_moved, must settle its drawing within 60 % of each limit. The
figure of a drawn routing (and of the join of a clustered cell) is the work
of the cell's budget at the end of its weakest-pin stage: what every model
before it spent, plus that stage. Each placement that found a placement
before it is held to 60 % of the placement's own limit with the work of its
stages after the width. The later stages of the drawn routing may still run
to the limit. cellgen/margin.py reads the figures from the solver report
and writes reports/margin.csv in ``make views``. The limits are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - deterministic time
     - conflicts
   * - weakest stage of a drawn routing or join, from the start of the budget
     - 16.2 (60 % of 27.0)
     - 60,000
   * - stages after the width of a placement before it
     - 0.6 (60 % of 1.0)
     - 6,000

The end of the stage is used because that is where its value is settled.
A solution callback could give the point where the kept solution was found,
but CP-SAT's deterministic time does not advance in the callback during the
search: the weakest stage of a trial build reported its solution at 0.004
of deterministic time after 485 of its 1,772 conflicts, in a stage of 0.628.
The end of the stage is never earlier than the point where the value was
found, so the figure errs on the safe side.

Each library cell's figure from ``make cells cases JOBS=6`` on this machine
on 2026-12-21 is given below, the drawn routing beside the placement
nearest its limit. Every cell is inside the margin, and so is the patched
Schmitt schematic.

.. list-table::
   :header-rows: 1
   :widths: 24 26 16 14 10 10

   * - cell
     - drawn routing
     - dtime
     - conflicts
     - placement dtime
     - placement conflicts
   * - hv_inv_1
     - routing 1 metal1
     - 0.002
     - 15
     - 0.000
     - 2
   * - hv_inv_4
     - routing 1 metal1
     - 0.137
     - 231
     - 0.017
     - 2
   * - hv_nand2_1
     - routing 1 metal1
     - 0.032
     - 171
     - 0.000
     - 0
   * - hv_nor2_1
     - routing 1 metal1
     - 0.037
     - 170
     - 0.000
     - 1
   * - hv_buf_2
     - routing 1 metal1
     - 0.018
     - 88
     - 0.007
     - 11
   * - hv_xor2_1
     - routing 1 metal1
     - 0.415
     - 879
     - 0.313
     - 686
   * - hv_schmitt_inv_1
     - routing 1 across
     - 0.803
     - 1,984
     - 0.023
     - 54
   * - hv_dfrbp_1
     - joining 5
     - 12.299
     - 27,541
     - 0.004
     - 23
   * - hv_tiehi
     - routing 1 metal1
     - 0.002
     - 17
     - 0.000
     - 2
   * - hv_tielo
     - routing 1 metal1
     - 0.002
     - 20
     - 0.000
     - 2
   * - patched hv_schmitt_inv_1
     - routing 6 across
     - 3.354
     - 4,930
     - 0.036
     - 120

tests/test_margin.py holds every library cell and the patched schematic to
the margin, with a weakest stage settled at 16.200 and at 16.201, at
60,000 and 60,001 conflicts, and placements at 0.600 and 0.601 and at 6,000
and 6,001 conflicts. It rebuilds hv_nand2_1 with its budget cut just past
its figure, which draws the same weakest pin, and with half of it, which
draws nothing.


4 Outcome file
==============

cellgen.build writes build/outcome/NAME.txt for each library netlist and
build/cases/outcome/NAME.txt for each case, whether the netlist builds,
fails or crashes. A crash outside the build of the cell, such as a worker
of the pool that dies, is written by the main process. Its lines are given
below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - line
     - content
   * - title
     - ``# NAME outcome  written by cellgen/build.py``
   * - status
     - built, failed or crashed
   * - netlist
     - the schematic as given to the build
   * - budget
     - conflicts and deterministic time of the budget
   * - spent
     - conflicts, deterministic time and seconds of every model together
   * - cause
     - one line for each cause of a failure, none for a built cell
   * - solver
     - the solver rows, as in build/solver/NAME.csv

The tests read a case's outcome file and fail when it is missing, garbled,
or older than its netlist or any module of cellgen, because such a file
was not made by the code under test. A cell that fails also loses any
views left from an earlier build.


5 The generator's own cases
===========================

The cases in tests/cases/route are netlists of the kinds that a growing
library needs. ``make cases`` builds them into build/cases after the
library, with ``cellgen.build --cases``, which records a failing case in its
outcome file without failing the run. A crash still fails it, and a library
cell that fails still fails ``make cells``. signoff/cases.toml lists the
cases with hv_inv_1 and hv_tap, and ``make test`` runs ``signoff run
signoff/cases.toml --only drc,lvs,abutment`` after the library's run. The
cases are given below, widths beside the nearest sg13g2_stdcell cell, with
the deterministic time that each spent in ``make cells cases JOBS=6`` on
this machine on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 14 34 11 14 14 13

   * - case
     - kind
     - width
     - kit cell
     - status
     - spent (dtime)
   * - aoi21
     - a stack of two beside a single device
     - 3.36
     - sg13g2_a21oi_1, 2.40
     - built
     - 27.0
   * - nand3
     - a stack of three nFETs
     - 3.36
     - sg13g2_nand3_1, 2.40
     - built
     - 27.0
   * - nor3
     - a stack of three pFETs
     - 3.36
     - sg13g2_nor3_1, 2.40
     - built
     - 27.0
   * - oai22
     - two stacks of parallel pairs, routed with Metal2
     - 3.84
     - sg13g2_a22oi_1, 2.88
     - built
     - 27.0
   * - schmitt6
     - six-transistor Schmitt trigger, a supply at each row's feedback
       device, routed with Metal2 across
     - 3.84
     - none
     - built
     - 27.0
   * - supply_gate
     - an nFET with its gate on VDD
     - 1.44
     - none
     - built
     - 27.0
   * - ties2
     - a pFET with its gate on VSS and an nFET with its gate on VDD, which
       route only a site wider than the least width
     - 2.40
     - none
     - built
     - 27.0
   * - narrow_pfet
     - an inverter with a 0.30 pFET
     - 1.44
     - sg13g2_inv_1, 1.44
     - built
     - 27.0
   * - nor2_np
     - a NOR2 whose series pFETs are 0.30 and 0.92, which may not share
       diffusion
     - 2.88
     - none
     - built
     - 27.0
   * - nor3_narrow
     - a NOR3 with nFETs of 0.40, 0.45 and 0.50 and series pFETs of 0.70,
       0.80 and 0.92, drawn widths under the row widths
     - 4.32
     - sg13g2_nor3_1, 2.40
     - built
     - 27.0
   * - stack3_mixed
     - the core of a three-input C-element, a stack of three in each row
       with each device at its own width
     - 4.32
     - none
     - built
     - 27.0
   * - tinv
     - a three-state inverter whose enable pins EN and EN_B each reach one
       gate contact
     - 2.40
     - sg13g2_einvn_2, 4.32, which holds its own enable inverter
     - built
     - 27.0
   * - nest4
     - Y = !(A & ((C & D) | B)) at the row widths, a parallel pair
       nested in a series stack, routed with Metal2 across
     - 4.80
     - sg13g2_a22oi_1, 2.88
     - built
     - 27.0
   * - oai21_narrow
     - Y = !((B | C) & A) with nFETs of 0.40 and pFETs of 0.70
     - 3.36
     - sg13g2_o21ai_1, 2.40
     - built
     - 27.0
   * - diode_n
     - an nFET with its gate on its own drain, the output pin, pulled up by
       a pFET on A
     - 1.92
     - none
     - built
     - 27.0
   * - diode_p
     - a pFET with its gate on its own drain, the output pin, pulled down
       by an nFET on A
     - 1.92
     - none
     - built
     - 27.0
   * - schmitt_pgate
     - hv_schmitt_inv_1 with its input moved on the pFET side, the upper
       stack pFET gated by its own drain Y
     - 4.32
     - none
     - built
     - 27.0
   * - mux2i
     - two transmission gates and an inverter (split columns)
     - none
     - sg13g2_mux2_1, 4.80
     - listed miss
     - 27.0

mux2i fails in every placement tried, because the two gate contacts of a
split column take both free Metal1 tracks between the rows (design review
R19). It stays in the cases as a listed miss, in tests/test_route.py and in
signoff/pending. A case that fails abutment while the others pass would be
moved into a variant of signoff/cases.toml of its own, so that the shared
abutment item of the other cases is never pending.
