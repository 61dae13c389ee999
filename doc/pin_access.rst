.. ----------------------------------------------------------------------------
.. pin_access.rst  OpenROAD pin access of the 3.3 V cells
.. ----------------------------------------------------------------------------

=================================
Pin Access of the 3.3 V Cells
=================================

cellgen/access.py measures the access points of every signal pin of the
library with the pin access of OpenROAD, sets them beside the counts of the
generator's solver, and measures the nearest sg13g2_stdcell cells in the same
way for comparison. Its report is build/access/pin_access.csv, which
``make views`` copies to reports/pin_access.csv. All lengths are in um.


1 Block and tracks
==================

Each library is placed in one row of its own block, once for each
orientation of section 2, and each block is one OpenROAD run. The two
libraries are set up as given below.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - item
     - library rows
     - kit rows
   * - LEF files
     - kit technology LEF, build/lef/hv_site.lef and every other LEF in
       build/lef
     - kit technology LEF and the sg13g2_stdcell LEF under $PDK_ROOT
   * - site
     - HVSite
     - CoreSite
   * - cells
     - one macro for each LEF file, named as the file
     - sg13g2_inv_1, sg13g2_inv_4, sg13g2_buf_2, sg13g2_nand2_1,
       sg13g2_nor2_1, sg13g2_xor2_1, sg13g2_dfrbp_1, sg13g2_tiehi and
       sg13g2_tielo, the kit cell of each library cell that has one

The cells stand from left to right with two empty sites before each cell and
after the last. Every instance origin lies on a track crossing, at a multiple
of 0.48 in x and at y = 0 in an unflipped row or y = 3.78 in a flipped row.
Every signal pin is connected to a net of its own, because OpenROAD gives no
access point to a pin without a net. Supply pins get no net and no row.
OpenROAD runs with one thread, and ``pin_access`` runs with its default
options.

The block has tracks on two layers only, as given below.

.. list-table::
   :header-rows: 1
   :widths: 14 16 40 30

   * - layer
     - direction
     - tracks
     - set by
   * - Metal1
     - horizontal
     - y = k x 0.42 from the bottom edge of the row
     - Metal1 pitch of the cell template (3.3 V Cell Template, section 2)
   * - Metal2
     - vertical
     - x = k x 0.48 from the left edge of the block
     - Metal2 pitch of the cell template


2 Orientations
==============

Every cell is placed unflipped (R0) and in a flipped row (MX). The cell
height is 9 Metal1 pitches (3.78 = 9 x 0.42), so the Metal1 tracks of a
flipped row meet the cell at the same heights of the master as in an
unflipped row.

OpenROAD keeps each access point relative to the lower-left corner of its
instance in the instance's orientation, not in the master's coordinates. A
point at height y of the master is kept at 3.78 - y in a flipped row. Pin A
of sg13g2_inv_1 spans y = 1.52 to 1.85, and its points in the flipped row are
kept at y = 2.035 to 2.155. The script maps every point back through the
inverse transform of its instance, so both orientations are counted in the
master's coordinates.

Each orientation gives its own row in the report, and the rows of both
orientations are judged. In the run of section 5 the two orientations gave
the same points in the master's coordinates for every pin.


3 Access points
===============

3.1 On-grid points
------------------

A point is on-grid when its x is a multiple of 0.48 and its y a multiple of
0.42 in the master's coordinates. With the instance origin on a track
crossing, this is the same as lying on a Metal2 track and a Metal1 track of
the block. A position listed twice is counted once. The Metal2 tracks of a
pin are the distinct x values of its on-grid points. The solver maximises the
same quantity, the Via1 positions where a Metal2 track meets a Metal1 track
on the pin, so the on-grid count of OpenROAD and the solver's count must
agree.

3.2 Valid points
----------------

The smallest Via1 definitions of the technology LEF have a Metal1 pad of
0.29 x 0.21 (Via1 0.19 with V1.c1 and V1.c) and a Metal2 pad of 0.29 x 0.20
(Vn.c1 and Mn.c), in either direction, and the others are larger. OpenROAD
skips the ENCLOSURE statements of the Via1 layer with warning DRT-0349 and
uses these via definitions. The unit tests place obstructions at M1.b and
Mn.b from the pads and just inside them, and a pin whose pad would leave a
notch. In these tests OpenROAD kept a point exactly when one of the vias
placed there kept M1.b and Mn.b to the other shapes of the cell and left no
notch narrower than M1.b, and its on-grid counts equal the counts worked out
from the shapes in the tests.

3.3 Kinds of point
------------------

OpenROAD adds points of other kinds to a pin with few on-grid points. The
kinds found in the run of section 5 are given below, with the positions
found on pin A of sg13g2_inv_1, a single shape from x = 0.31 to 0.625 and
y = 1.52 to 1.85.

.. list-table::
   :header-rows: 1
   :widths: 22 42 18 18

   * - kind
     - position
     - x on A
     - y on A
   * - on a track
     - a Metal2 track in x, a Metal1 track in y
     - 0.48
     - 1.68
   * - half track
     - midway between two tracks
     - none
     - none
   * - shape centre
     - the centre of the shape, on the 0.005 grid
     - 0.465
     - 1.685
   * - pad at the edge
     - where an edge of a 0.29 or 0.21 Metal1 pad meets an edge of the shape
     - 0.415, 0.455, 0.52
     - 1.625, 1.665, 1.705, 1.745

A point pairs an x of one kind with a y of any kind. Pin A of sg13g2_inv_1
has 5 positions in x and 6 in y, and 28 of the 30 pairs are listed, of
which one is on-grid. A half track point is found on pin A of hv_inv_1 at
(0.48, 1.89). In this run every pin with three or more on-grid points had
no point of another kind, and every pin with fewer had points of other kinds
added. The total therefore shows how far OpenROAD had to search. Only the
on-grid count and its Metal2 tracks count distinct positions on the track
grid that a router can use. No point of the run lay outside its pin shape.


4 Report
========

The script is run after the cells are built, as below::

   python -m cellgen.build --out build cells/*.spice
   python -m cellgen.access --build build

It writes only under the build folder that it is given. The job, the
OpenROAD log and the list of points of each run go to build/access/openroad,
and the report to build/access/pin_access.csv with the columns below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - column
     - content
   * - library
     - ``library`` for the cells of build/lef, ``kit`` for the kit cells
   * - cell, orientation, pin
     - the cell, R0 or MX, and the signal pin
   * - openroad_points
     - every point that OpenROAD lists for the pin
   * - openroad_on_grid
     - the on-grid points of section 3.1
   * - openroad_metal2_tracks
     - the distinct Metal2 tracks among the on-grid points
   * - solver_points, solver_metal1_tracks, solver_metal2_tracks
     - the solver's counts from build/access/NAME.csv, ``-`` on kit rows
   * - agrees
     - ``yes`` when solver_points equals openroad_on_grid, ``-`` on kit rows
   * - status
     - ``pass`` or ``fail`` on library rows, ``reference`` on kit rows

The script prints every row, the mean counts a pin of each library cell
beside those of its kit cell, and every pin where the solver and OpenROAD
differ. A passing run ends with a line that starts with
``pin access PASS`` and names the weakest pin. The script stops with a
message and a non-zero exit in each of the cases below:

* OpenROAD is not installed, exits with an error, or leaves no list of points.
* A list of points lacks the section of a cell, has a section without its
  end, or has a line that cannot be read.
* A solver report build/access/NAME.csv is missing, lacks its header or has
  a line that cannot be read.
* A pin has a row in OpenROAD's list and none in the solver report, or the
  other way round.
* There is no library pin to judge.
* A library pin has fewer than two on-grid points in either orientation.
  The message names the cell, the orientation and the pin.

Kit rows are never judged, since several kit input pins have a single
on-grid point. A difference between the solver and OpenROAD is marked ``no``
in the agrees column and does not fail the run. Each one is listed in
section 6 with its reason.


5 Results
=========

The results come from the pin access report of the commit that adds
hv_inv_4, hv_nor2_1 and hv_schmitt_inv_1, written by ``python -m
cellgen.access --build build`` on this machine on 2026-12-21 and copied to
reports/pin_access.csv. The library cells were hv_inv_1, hv_inv_4,
hv_nand2_1, hv_nor2_1, hv_buf_2, hv_xor2_1, hv_dfrbp_1, hv_schmitt_inv_1,
hv_tiehi, hv_tielo, hv_tap, hv_fill_1, hv_fill_2 and hv_fill_4. The rows
of hv_dfrbp_1 come from the report of the build with an inverter on each of
its outputs, on the same day. The tap and the fill cells have no signal
pin. The flipped rows equal the unflipped
rows in every column, so each pin is given once in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 8 14 16 14 26

   * - cell
     - pin
     - solver
     - OpenROAD total
     - on-grid
     - Metal2 tracks on-grid
   * - hv_buf_2
     - A
     - 4
     - 4
     - 4
     - 2
   * - hv_buf_2
     - X
     - 4
     - 4
     - 4
     - 2
   * - hv_dfrbp_1
     - CLK
     - 2
     - 2
     - 2
     - 1
   * - hv_dfrbp_1
     - D
     - 4
     - 4
     - 4
     - 2
   * - hv_dfrbp_1
     - Q
     - 4
     - 4
     - 4
     - 1
   * - hv_dfrbp_1
     - Q_N
     - 3
     - 3
     - 3
     - 1
   * - hv_dfrbp_1
     - RESET_B
     - 4
     - 4
     - 4
     - 4
   * - hv_inv_1
     - A
     - 2
     - 3
     - 2
     - 1
   * - hv_inv_1
     - Y
     - 4
     - 4
     - 4
     - 1
   * - hv_inv_4
     - A
     - 5
     - 5
     - 5
     - 4
   * - hv_inv_4
     - Y
     - 11
     - 11
     - 11
     - 7
   * - hv_nand2_1
     - A
     - 5
     - 5
     - 5
     - 2
   * - hv_nand2_1
     - B
     - 4
     - 4
     - 4
     - 2
   * - hv_nand2_1
     - Y
     - 6
     - 6
     - 6
     - 3
   * - hv_nor2_1
     - A
     - 2
     - 3
     - 2
     - 2
   * - hv_nor2_1
     - B
     - 5
     - 5
     - 5
     - 2
   * - hv_nor2_1
     - Y
     - 8
     - 8
     - 8
     - 4
   * - hv_schmitt_inv_1
     - A
     - 2
     - 4
     - 2
     - 1
   * - hv_schmitt_inv_1
     - Y
     - 2
     - 3
     - 2
     - 2
   * - hv_tiehi
     - L_HI
     - 4
     - 4
     - 4
     - 2
   * - hv_tielo
     - L_LO
     - 5
     - 5
     - 5
     - 2
   * - hv_xor2_1
     - A
     - 7
     - 7
     - 7
     - 3
   * - hv_xor2_1
     - B
     - 7
     - 7
     - 7
     - 4
   * - hv_xor2_1
     - X
     - 4
     - 4
     - 4
     - 3
   * - sg13g2_buf_2
     - A
     - \-
     - 14
     - 1
     - 1
   * - sg13g2_buf_2
     - X
     - \-
     - 8
     - 1
     - 1
   * - sg13g2_dfrbp_1
     - CLK
     - \-
     - 10
     - 1
     - 1
   * - sg13g2_dfrbp_1
     - D
     - \-
     - 4
     - 2
     - 1
   * - sg13g2_dfrbp_1
     - Q
     - \-
     - 4
     - 4
     - 1
   * - sg13g2_dfrbp_1
     - Q_N
     - \-
     - 6
     - 6
     - 1
   * - sg13g2_dfrbp_1
     - RESET_B
     - \-
     - 8
     - 1
     - 1
   * - sg13g2_inv_1
     - A
     - \-
     - 28
     - 1
     - 1
   * - sg13g2_inv_1
     - Y
     - \-
     - 6
     - 6
     - 1
   * - sg13g2_inv_4
     - A
     - \-
     - 4
     - 4
     - 4
   * - sg13g2_inv_4
     - Y
     - \-
     - 7
     - 7
     - 3
   * - sg13g2_nand2_1
     - A
     - \-
     - 33
     - 1
     - 1
   * - sg13g2_nand2_1
     - B
     - \-
     - 18
     - 1
     - 1
   * - sg13g2_nand2_1
     - Y
     - \-
     - 5
     - 5
     - 1
   * - sg13g2_nor2_1
     - A
     - \-
     - 34
     - 1
     - 1
   * - sg13g2_nor2_1
     - B
     - \-
     - 34
     - 1
     - 1
   * - sg13g2_nor2_1
     - Y
     - \-
     - 5
     - 5
     - 2
   * - sg13g2_tiehi
     - L_HI
     - \-
     - 3
     - 1
     - 1
   * - sg13g2_tielo
     - L_LO
     - \-
     - 3
     - 1
     - 1
   * - sg13g2_xor2_1
     - A
     - \-
     - 6
     - 1
     - 1
   * - sg13g2_xor2_1
     - B
     - \-
     - 11
     - 2
     - 2
   * - sg13g2_xor2_1
     - X
     - \-
     - 3
     - 2
     - 1

Every library pin has at least two on-grid points, and the run passed. The
weakest pins are A of hv_inv_1, CLK of hv_dfrbp_1 and A of
hv_schmitt_inv_1, each with two on-grid points on one Metal2 track. A of
hv_nor2_1 and both pins of hv_schmitt_inv_1 also have two on-grid points,
on two Metal2 tracks.

The mean counts a pin of each library cell are given below, beside its kit
cell. hv_schmitt_inv_1 is set beside sg13g2_inv_1, the nearest kit cell of
the library's plan, as the kit holds no Schmitt trigger.

.. list-table::
   :header-rows: 1
   :widths: 18 13 13 20 18 18

   * - cell
     - on-grid
     - total
     - kit cell
     - kit on-grid
     - kit total
   * - hv_inv_1
     - 3.0
     - 3.5
     - sg13g2_inv_1
     - 3.5
     - 17.0
   * - hv_inv_4
     - 8.0
     - 8.0
     - sg13g2_inv_4
     - 5.5
     - 5.5
   * - hv_buf_2
     - 4.0
     - 4.0
     - sg13g2_buf_2
     - 1.0
     - 11.0
   * - hv_nand2_1
     - 5.0
     - 5.0
     - sg13g2_nand2_1
     - 2.3
     - 18.7
   * - hv_nor2_1
     - 5.0
     - 5.3
     - sg13g2_nor2_1
     - 2.3
     - 24.3
   * - hv_xor2_1
     - 6.0
     - 6.0
     - sg13g2_xor2_1
     - 1.7
     - 6.7
   * - hv_dfrbp_1
     - 3.4
     - 3.4
     - sg13g2_dfrbp_1
     - 2.8
     - 6.4
   * - hv_schmitt_inv_1
     - 2.0
     - 3.5
     - sg13g2_inv_1
     - 3.5
     - 17.0
   * - hv_tiehi
     - 4.0
     - 4.0
     - sg13g2_tiehi
     - 1.0
     - 3.0
   * - hv_tielo
     - 5.0
     - 5.0
     - sg13g2_tielo
     - 1.0
     - 3.0

The kit cells have many more points in all, nearly all of them off the
track grid. Their input pins have one on-grid point each, except B of
sg13g2_xor2_1, D of sg13g2_dfrbp_1 with two and A of sg13g2_inv_4 with
four, where every input of the library has two or more. sg13g2_inv_4 is
the only kit cell whose points all lie on the grid. hv_inv_1 trails
sg13g2_inv_1 in the mean on-grid count because its output has four on-grid
points against six on the kit output, while its input has two against one.
hv_schmitt_inv_1 holds the fewest points of the library, two on each pin.
It is the only library cell that routes only with Metal2 across the cell,
after Metal1 alone and Metal2 on its tracks were infeasible
(reports/solver.csv).


6 Solver and OpenROAD
=====================

In the run of section 5 the solver's count equals OpenROAD's on-grid count
on every library pin, in both orientations.

An earlier run, on the cells of generator commit 1c56b68, differed on pin Y
of hv_nand2_1 (solver 7, OpenROAD 6). At (1.44, 2.10) the Metal1 pad of a
Via1 reached above the Y wire on the track at 2.10, and its left edge stood
0.13 or 0.17 from a bar of Y that rises from the top of the wire at x = 1.005
to 1.165. That is a notch narrower than M1.b (0.18), which the kit's KLayout
rule deck checks as the minimum Metal1 space or notch (rule M1.b of section
5.16). The counter then let a pad come closer than M1.b to metal of the same
net whenever that metal touched the pin shapes under the pad. The generator
now forbids such a point in the solver unless the nearby metal touches the
pad or joins it along the track, and the recount on the drawn Metal1 runs a
Euclidean space check with klayout.db, as the kit's deck does. The unit tests
hold the same shape with its count worked out from the shape.

The solver's rule is the stricter of the two, so the drawing can hold points
that the solver did not count. The build stops only when a point that the
solver counted is not in the drawing. Where OpenROAD finds more points than
the solver, the difference is this strictness.


7 Not run
=========

The following was not run.

* Only the R0 and MX orientations were placed. MY and R180, which SYMMETRY
  X Y also allows, were not.
* Each cell stood alone between empty sites. Access with abutted neighbours
  was not measured.
* No via was routed at OpenROAD's points, and none was checked for DRC
  except by the klayout.db space check of section 6.
* ``pin_access`` ran with its default options only.
