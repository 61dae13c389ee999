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
net between two such fingers in series is drawn with contacts and routed.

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


3 Budget
========

All the models of one cell share one budget, counted both in conflicts and in
CP-SAT's deterministic time, never in seconds. Deterministic time bounds the
work that CP-SAT spends outside its search (loading, presolve, probing),
which the count of conflicts does not see. Each model gets what is left of
the budget, and a model that reaches the limit with a solution keeps it and
reports FEASIBLE with the value and bound of each stage. The budget and the
placement limit of section 3.1 are given below beside what the largest
library cells spend.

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
     - 91 for mux2i, which spends it all
   * - placement stages after the width (PLACE_CONFLICTS, PLACE_DTIME)
     - 10,000
     - 1.0
     -
   * - hv_dfrbp_1, every model together
     - 76,527
     - 24.8
     - 108
   * - hv_xor2_1
     - 8,048
     - 19.0
     - 84

The figures come from the outcome files of ``make cells cases JOBS=4`` on
this machine, with other runs on the other cores, so the seconds are only a
guide. The deterministic time is the same on every machine with the pinned
ortools. The budget stays above hv_dfrbp_1's spend with a margin of about a
tenth, and a failing cell of up to 16 fingers stops within about one and a
half minutes of one core.

A placement that routing refuses is cut from the placement model, and the
placer is asked again until the budget is spent. When no placement is left
at a width, every placement is tried again a site wider, and a placement
whose pins have access is widened by a site for a pin with fewer than two
access points, at most five widenings in all. A cell that cannot be built
stops with its name and every cause once the budget is spent, and no GDS or
LEF of it is written. CP-SAT checks its limit between steps, so the last
model of a failing cell may end a small step past the budget. The unit tests
allow 0.25 of deterministic time for that step. The largest step seen was
0.14, in the unit test's build of mux2i with a budget of 1.5, and 0.05 for
oai22 in the build above.


3.1 Placement limit
-------------------

The width stage of a placement runs within what is left of the budget,
because a cell must never come out wider for want of a proof. The stages
after it (split columns, span, access estimate and order) only choose among
placements of that width, and they stop at a limit of their own, 10,000
conflicts and 1.0 of deterministic time, taken within the budget. Without
it, the span stage of an eight-finger gate could take most of the budget to
prove its optimum: tests/cases/solver/span_proof.spice spends about 33,000
conflicts on its first placement, and the second placement of the case
nest4 spent 50,023, after which the routing of its third placement had
nothing left and the case failed. With the limit, the stages after the width
spend at most a tenth of the conflicts and 1/27 of the deterministic time,
so the routing of the first placement always has most of the budget. A
stage stopped by the limit keeps its solution, the stages after it are
NOT_RUN, and the placement reports FEASIBLE. CP-SAT checks the conflict count
between steps, so the stages may end a few hundred conflicts past it. The
placements of mux2i and nest4 that reached the limit spent 10,066 to 10,661
conflicts, their width stage included. The largest library spend
after the width is hv_xor2_1's 6,769 conflicts and 0.221 of deterministic
time, so no library placement changed. tests/test_solver.py places hv_xor2_1
with a limit 0.001 above and below what it needs and span_proof.spice at the
limit.


3.2 Weakest pin and the drawn routing
-------------------------------------

The first stage of each routing model maximises the access points of the
weakest pin. Its variable is held only below each pin's count, so a
solution found at the limit may set it lower than the least count. The
stage therefore reports the least count of the pins in its solution, which
is the count that the build reads back from the same solution. The build
compares the two and stops on a difference, as a fault of the generator.

A routing whose weakest stage ends below two points is REFUSED at once,
before its later stages are solved, and the joining route of a clustered
cell is refused in the same way. A routing whose weakest stage reached two
points is drawn even when the budget ends in that stage or a later one. The
stages not run are NOT_RUN, the status is FEASIBLE, and the row of the
routing that is drawn is marked ``yes`` in the drawn column of the solver
report (README, section 1).

The solver report used to give each stage's bound alone. A routing of
Y = !((A1 & A2) | B1) that stopped at the limit of the across model with one
point on pin Y against a bound of 7 read ``weakest=7`` and was then refused
for one point on pin Y. Its row now reads ``weakest=1/7/24.702`` and REFUSED.
In 11 probe solves of hv_nand2_1 and that netlist stopped at the limit in the
weakest stage, the solver's own value equalled the least count every time,
so the bound in the report was the whole of the difference.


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
cell that fails still fails ``make cells``. In the CI run of commit a7a7e65
on a fresh clone with two cores, ``make cases`` took 4.6 minutes, and the
second build of every cell and case in the determinism test 6.8. signoff/cases.toml lists the
cases with hv_inv_1 and hv_tap, and ``make test`` runs ``signoff run
signoff/cases.toml --only drc,lvs,abutment`` after the library's run. The
cases are given below, widths beside the nearest sg13g2_stdcell cell. The
figures of nest4 and oai21_narrow come from ``make cells cases lib JOBS=6``
on this machine with the placement limit of section 3.1, the others from
that CI run.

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
     - 6.4
   * - nand3
     - a stack of three nFETs
     - 3.36
     - sg13g2_nand3_1, 2.40
     - built
     - 18.3
   * - nor3
     - a stack of three pFETs
     - 3.36
     - sg13g2_nor3_1, 2.40
     - built
     - 24.5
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
     - 0.1
   * - ties2
     - a pFET with its gate on VSS and an nFET with its gate on VDD, which
       route only a site wider than the least width
     - 2.40
     - none
     - built
     - 0.7
   * - narrow_pfet
     - an inverter with a 0.30 pFET
     - 1.44
     - sg13g2_inv_1, 1.44
     - built
     - 0.1
   * - nor2_np
     - a NOR2 whose series pFETs are 0.30 and 0.92, which may not share
       diffusion
     - 3.36
     - none
     - built
     - 4.6
   * - nest4
     - Y = !(A & ((C & D) | B)) at the row widths, a parallel pair
       nested in a series stack
     - 4.80
     - sg13g2_a22oi_1, 2.88
     - built
     - 15.3
   * - oai21_narrow
     - Y = !((B | C) & A) with nFETs of 0.40 and pFETs of 0.70
     - 3.36
     - sg13g2_o21ai_1, 2.40
     - built
     - 12.9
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
