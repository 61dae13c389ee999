.. ----------------------------------------------------------------------------
.. template.rst  cell template of the 3.3 V cells
.. ----------------------------------------------------------------------------

=====================
3.3 V Cell Template
=====================

The 3.3 V cells keep the frame of sg13g2_stdcell, so a block can hold 1.2 V
and 3.3 V rows on one placement grid. The cell height, the site width and the
rail width are fixed by the specification. They are kept in the code together
with three stated constants, the reach of a kit row's substrate tie (section
3.1), the pFET share of the device budget (section 3.3) and the two-site width
of hv_tap (section 7). Every other number on
this page, save the widest diffusion of the built cells (section 9.2), is
computed by cellgen/template.py from the kit's rule table
(sg13g2_tech_mod.json under $PDK_ROOT) and the track pitches of the kit
technology LEF. No rule value is typed into the code. Rule names follow
the SG13G2 layout rules. All values are in um, and every computed edge lies on
the 0.005 um layout grid of the rule table.


1 Frame
=======

The frame of every cell is given below.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - quantity
     - value
     - set by
   * - cell height
     - 3.78
     - specification, as sg13g2_stdcell
   * - site
     - HVSite, 0.48 x 3.78, CLASS CORE, SYMMETRY Y, in lef/hv_site.lef
     - specification for the size. The site has its own name so that no
       3.3 V cell lands in a 1.2 V row.
   * - rails
     - Metal1, 0.44 wide, centred on the bottom edge (VSS) and the top
       edge (VDD)
     - as sg13g2_stdcell, so the kit's follow-pin grid fits
   * - pins
     - Metal1 only, with shapes on the Metal1 pin purpose and a label on the
       Metal1 text purpose
     - specification

Every cell is a whole number of sites wide and names HVSite in its LEF macro.


2 Routing tracks
================

The routing tracks follow the kit technology LEF and are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - tracks
     - position
     - set by
   * - Metal1
     - horizontal, 0.42 pitch from the bottom edge
     - Metal1 PITCH of the kit technology LEF
   * - Metal1 in the cell
     - y = 0.84, 1.26, 1.68, 2.10, 2.52, 2.94
     - M1.b to the rails
   * - Metal2
     - vertical, 0.48 pitch at x = k * 0.48 from the cell origin
     - Metal2 PITCH of the kit technology LEF

The tracks at 0 and 3.78 are the rail centres. A Metal1 wire on the track at
0.42 would come within 0.12 of the VSS rail, which is less than M1.b, and the
track at 3.36 fails in the same way against the VDD rail. The Metal2 tracks on
the side edges (x = 0 and x = cell width) are not used for access points,
because the Metal2 around a Via1 there would not keep half of Mn.b from the
neighbouring cell. An access point is a Via1 where a Metal2 track crosses a
usable Metal1 track on the pin, and planar Metal1 exits are not counted.

A cell built from clusters (hv_dfrbp_1) joins them on Metal2, because no
Metal1 track crosses a gate. Its Metal2 runs horizontally on the Metal1
tracks and on two more rows at 0.455 and 3.325, and vertically on the
Metal2 tracks. A power grid drops a Via1 stack on the rails wherever a strap
crosses them, with a Metal2 pad reaching 0.145 from the rail centre, so the
outer rows keep 0.145 + Mn.b (0.21) + half the wire (0.10) = 0.455 from
each rail. They lie 0.385 from the next track, less than a wire and Mn.b,
so only one net uses a column of such a pair, and a Via1 pad joined across
the pair gets Metal2 that fills the notch beside the wire. Each Via1 carries
a Metal2 pad 0.29 long along the row. The smallest shape that the joining
route draws is two such pads on neighbouring Metal2 tracks,
(0.48 + 0.29) x 0.20 = 0.154 um2, which meets Mn.d (0.144 um2). Every such
shape is an obstruction to the block router's vertical Metal2 over its
length.


3 Vertical layout
=================

The horizontal edges of every cell are given below as heights above the VSS
edge.

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - edge
     - y
     - set by
   * - ThickGateOx bottom
     - 0.43
     - max(TGO.e / 2, 0.15 + TGO.b)
   * - nFET diffusion bottom
     - 0.77
     - ThickGateOx bottom + max(TGO.a, TGO.c)
   * - nFET diffusion top
     - 1.275
     - nFET row of 0.505
   * - NWell edge and pSD edge
     - 1.895
     - nFET diffusion top + NW.d1
   * - pFET diffusion bottom
     - 2.515
     - NWell edge + NW.c1
   * - pFET diffusion top
     - 3.44
     - 3.78 - max(TGO.a, TGO.c)
   * - ThickGateOx top
     - 3.78
     - VDD edge
   * - NWell tie top (tap)
     - 3.44
     - min(pFET diffusion top, NWell top - NW.e1)
   * - pSD band bottom
     - 3.47
     - NWell tie top + pSD.d1
   * - pSD top
     - 3.84
     - pFET diffusion top + pSD.i1
   * - NWell top
     - 4.06
     - pFET diffusion top + NW.c1

3.1 VSS edge
------------

The VSS edge is made ready for a sg13g2_stdcell row that shares the VSS rail.
ThickGateOx must start at half of TGO.e from the edge, so that a flipped 3.3 V
row below keeps TGO.e. It must also keep TGO.b from the substrate tie of the
kit row, which reaches 0.15 past the shared edge. The 0.15 is a property of
sg13g2_stdcell, not a rule, and is kept as a constant in cellgen/template.py.
The nFET diffusion then starts at the ThickGateOx bottom plus the larger of
TGO.a and TGO.c. The hand calculation is as follows.

* 0.86 / 2 = 0.43 (TGO.e) and 0.15 + 0.27 = 0.42 (TGO.b), so ThickGateOx
  starts at 0.43.
* 0.43 + 0.34 = 0.77 (TGO.c), so nFET diffusion starts at 0.77.

3.2 VDD edge
------------

A 1.2 V row never shares the VDD rail of a 3.3 V row, so the VDD edge faces
only another 3.3 V row or the core edge. ThickGateOx reaches the edge and
merges with that of the flipped row above. The pFET diffusion ends at
3.78 - 0.34 = 3.44. NWell and pSD must enclose the pFET by NW.c1 and pSD.i1,
so NWell extends 0.28 past the edge and pSD 0.06. Both merge with the layers
of the flipped row above.

Every cell carries pSD in a band under the VDD edge, over its whole width and
the side extension of section 4. This holds for the logic cells, the tie
cells, the fill cells and the tap. Two rows that share the VDD rail then meet
in one unbroken band, wherever their cells start and end. Without the band, a
logic cell of one row meets a tap of the flipped row at one corner, and their
pSD overlaps in a neck of 0.15 by 0.12, which breaks pSD.a (Design review of
the 3.3 V cell library, R18). The band is set as follows.

* The NWell tie of the tap ends at min(3.44, 4.06 - 0.62) = 3.44, so that the
  NWell of its own cell encloses it by NW.e1.
* The band starts pSD.d1 above the NWell tie, at 3.44 + 0.03 = 3.47, and ends
  at the pSD top (3.84).
* The band is 0.37 tall, which must be at least pSD.a (0.31). Two rows that
  share the rail merge their bands into one from 3.47 to 4.09.

The generator stops with a rule error when the band is less than pSD.a tall.

3.3 Device rows
---------------

The device budget is the height left for the nFET and pFET diffusion in one
column, 3.44 - 0.77 - (NW.d1 + NW.c1) = 1.43. It goes 0.65 to the pFET row,
because the hv pFET carries about half the current of an hv nFET of the same
width. The pFET row is 0.65 x 1.43 snapped down to the grid, which gives 0.925,
and the nFET row is 1.43 - 0.925. Wider devices are folded into fingers. The
generator stops with a rule error when the budget holds less than two Activ
widths (Act.a).

3.4 NWell and pSD edge
----------------------

The NWell edge lies at the same height in every cell, the tap included, and
the pSD of every logic cell and fill cell starts at the same height. NW.d1
sets the edge above the nFET diffusion and NW.c1 sets the pFET diffusion above
it. pSD.j1 to the nFET gates and pSD.i1 around the pFET gates both hold at this
height, and the generator stops with a rule error if either fails. DigiBnd is
not drawn, so the strict NWell rules (NW.c1, NW.d1, NW.e1 and NW.f1) hold
instead of their DigiBnd values.


4 Side edges
============

No diffusion is shared across a side edge. Shapes on Activ, GatPoly and Metal1
keep half their spacing rule from the edge, and NWell, ThickGateOx and pSD
extend past it far enough to enclose an Activ at that distance. A cell alone
is then clean, and abutted cells merge these layers. The distances are given
below.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - shape
     - distance
     - set by
   * - Activ, inside the edge
     - 0.105
     - Act.b / 2
   * - GatPoly, inside the edge
     - 0.09
     - Gat.b / 2
   * - Metal1 other than the rails, inside the edge
     - 0.09
     - M1.b / 2
   * - NWell, past the edge
     - 0.515
     - NW.c1 - Act.b / 2
   * - ThickGateOx, past the edge
     - 0.165
     - TGO.a - Act.b / 2
   * - pSD, past the edge
     - 0.075
     - pSD.c - Act.b / 2


5 Gates and columns
===================

Both devices are drawn with a gate length of 0.45. Gat.a3 binds sg13_hv_nmos,
and Gat.a4 would allow 0.40 for sg13_hv_pmos, but one length lets a gate column
run through both rows. The column pitches along a row are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - pitch
     - value
     - set by
   * - contact centre to gate centre
     - 0.415
     - gate length / 2 + Cnt.f + Cnt.a / 2
   * - gate to gate, no contact between
     - 0.70
     - gate length + max(Gat.b, Gat.b1)
   * - Activ past a contact centre
     - 0.15
     - Cnt.a / 2 + Cnt.c
   * - contact to contact across a diffusion break
     - 0.51
     - 2 x 0.15 + Act.b
   * - side edge to contact centre
     - 0.255
     - max(Act.b / 2 + 0.15, M1.b / 2 + Cnt.a / 2)

The nFET and pFET of one column may have different gates. Such a column is
cut into two GatPoly pieces, and the contacts of the lower piece lie at least
a pad plus Gat.b (0.48) below those of the upper piece. Two Metal1 tracks are
only 0.42 apart, so a contact of a cut column may sit 0.06 off its track with
its Metal1 pad stretched onto the track. Neighbouring gate columns of one net
may be joined by a GatPoly bar between the rows.

The contacts of a strip are centred in its diffusion, but the Metal1 of a
signal strip keeps M1.b from the rail of its row. Two centred contacts in a
0.64 pFET would bring the strip within 0.14 of the VDD rail, so the strip
holds one contact there.

A signal strip in the pFET row ends at 3.78 - 0.22 - M1.b 0.18 = 3.38, so
its contact ends by M1.c1 (0.05) lower, at 3.33, and starts at 3.17. The
diffusion reaches Cnt.c (0.07) below that, to 3.10, so a pFET w wide
holds a contact with its top at 3.44 only from w = 0.34 on. A narrower pFET
is set down by the shortfall, with its top at 3.10 + w (3.40 for the kit's
least hv width of 0.30). Its gate still reaches Gat.c past the row's top of
3.44, and a neighbour that shares its diffusion keeps its own height.


6 Drawn widths and enclosures
=============================

The remaining values of the template are taken from the rules as they stand
and are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - quantity
     - value
     - set by
   * - contact
     - 0.16
     - Cnt.a
   * - contact pitch in a strip
     - 0.34
     - Cnt.a + Cnt.b
   * - GatPoly end cap past Activ
     - 0.18
     - Gat.c
   * - gate contact pad
     - 0.30
     - Cnt.a + 2 x Cnt.d
   * - gate contact centre to Activ
     - 0.22
     - Cnt.e + Cnt.a / 2
   * - Metal1 wire
     - 0.16
     - M1.a
   * - Metal1 space
     - 0.18
     - M1.b
   * - Metal1 end past a contact
     - 0.05
     - M1.c1
   * - Via1
     - 0.19
     - V1.a
   * - Metal1 around Via1, side and end
     - 0.01 and 0.05
     - V1.c and V1.c1
   * - Metal2 around Via1, side and end
     - 0.005 and 0.05
     - Mn.c and Vn.c1
   * - Metal2 wire and space
     - 0.20 and 0.21
     - Mn.a and Mn.b
   * - Metal2 past a Via1 in a cell, along the track
     - 0.15
     - a wire between neighbouring Metal1 tracks (0.42 apart) meets Mn.d
       (0.144 um2): (Mn.d / Mn.a - 0.42) / 2, more than Via1 / 2 + Vn.c1
       (0.145)
   * - Via1 space
     - 0.22
     - V1.b
   * - gate contact off its Metal1 track in a split column
     - 0.06
     - pad + Gat.b (0.48) less the Metal1 pitch (0.42)
   * - pSD space
     - 0.31
     - pSD.b
   * - pSD past the substrate tie
     - 0.03
     - max(pSD.c1, pSD.d1)


7 Tap cell
==========

hv_tap is two sites (0.96) wide, with CLASS CORE WELLTAP in its LEF. It uses
the frame, ThickGateOx, NWell and pSD band of section 3 and draws its ties as
given below. Each tie is joined to its rail by a column of contacts and a
Metal1 strip at the cell centre.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - tie
     - shapes
     - set by
   * - substrate tie to VSS
     - Activ that fills the nFET row zone from x = 0.185 to 0.775, under pSD
       that is inset by 0.155 from the side edges
     - pSD.b / 2 from each side edge, so that abutted taps keep pSD.b. The
       Activ is inset further by the pSD enclosure of section 6 (pSD.c1).
   * - NWell tie to VDD
     - Activ over the same x span from the pFET diffusion bottom to the
       NWell tie top of section 3, with no pSD
     - NW.e1 above, and pSD.d1 to the pSD band of section 3.2

NW.f1 holds from the substrate tie to the NWell edge, and NW.e1 holds around
the NWell tie. A one-site tap cannot hold a contacted tie, and a substrate tie
on the VSS edge would break pSD.j1 to the nFET gates of the flipped row below
(Design review of the 3.3 V cell library, R11).


8 Fill cells
============

The fill cells are given below. Each has CLASS CORE SPACER in its LEF and the
ports VDD and VSS on its rails.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - cell
     - sites
     - width
   * - hv_fill_1
     - 1
     - 0.48
   * - hv_fill_2
     - 2
     - 0.96
   * - hv_fill_4
     - 4
     - 1.92

A cell whose netlist holds no device is drawn as a fill cell when its name
ends in _fill_N, and is then N sites wide. It is drawn as the tap when its name
ends in _tap, and the generator refuses any other cell without devices. A fill
cell holds the frame, ThickGateOx and NWell of section 3 and the pSD of a
logic cell, from the NWell edge to the pSD top over its width and the side
extension. It therefore abuts every cell as a logic cell without devices
would, and the pSD of two logic cells on either side of it stays in one piece.


9 Tap policy
============

Cells carry no ties. hv_tap ties NWell to VDD and the substrate to VSS.
OpenROAD's tapcell places it both as the tap and as the endcap, so every row
starts and ends on a tie (Design review of the 3.3 V cell library, R13). A
block is given the command below, with d derived in section 9.2.

.. code-block:: tcl

   tapcell -distance 39.84 -tapcell_master hv_tap -endcap_master hv_tap

9.1 Placement by tapcell
------------------------

tapcell places hv_tap in each row as given below, with w = 0.96 the tap width
and x measured from the row start. A boundary row is a row at the top or the
bottom of the core, or next to a macro.

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - row
     - tap pitch
     - first tap
   * - interior R0 row
     - p = w x floor(2d / w)
     - x = p / 2
   * - interior MX row
     - p
     - x = p
   * - boundary row
     - w x floor(d / w)
     - x = one pitch
   * - every row
     - endcaps
     - at x = 0 and at the row end

A tap that would overlap the right endcap is moved left to abut it. When no
loaded cell is one site wide, a tap that would leave a one-site gap to an
endcap is moved onto the endcap as well, which can open the gap before it by
one site.

The rows alternate R0 and MX from the bottom of the core. An R0 row shares its
VDD rail, and so its NWell, with the MX row above, and its VSS rail with the MX
row below. With d on the site grid, p equals 2d, and the taps of two rows that
share a well or a substrate band alternate every d. A boundary row whose well
or band faces the core edge holds a tap every w x floor(d / w) on its own,
which is d or less. Two neighbouring taps of one well or one band therefore
stand at most d plus one site apart, in the interior and in the boundary rows
alike.

9.2 Distance
------------

LU.a and LU.b bound the distance from any portion of a diffusion to a tie.
The kit's LU.a check grows every NWell tie inside NWell and merges the
results, so a run across the middle of a gap is covered from both sides and
the width of the widest diffusion does not enter d. The kit's LU.b check fails
only a diffusion that no grown substrate tie reaches, which the same bound
meets. The farthest diffusion lies in the middle of the widest gap between two
ties. The hand calculation is as follows.

* 0.96 - 2 x 0.185 = 0.59 (tap width less the tie inset of section 7 at each
  side) is the width of a tie.
* (d + 0.48 - 0.59) / 2 <= 20 (one site, min(LU.a, LU.b)) gives d <= 40.11,
  so d = 39.84 on the 0.48 site grid (83 sites).
* The farthest diffusion then lies (39.84 + 0.48 - 0.59) / 2 = 19.865 from a
  tie.
* Boundary rows take a tap every 0.96 x floor(39.84 / 0.96) = 39.36. The 38.40
  between two of them holds a diffusion run of up to 38.40 - 2 x 0.105 = 38.19
  (Act.b / 2 at each side edge).

The widest continuous diffusion of the built cells is 3.62, in hv_inv_4
(four fingers that share diffusion), and hv_xor2_1 has a run as wide.
tap_distance in cellgen/template.py stops with a rule error for a run that
does not fit between two taps of a boundary row. A 3.3 V row that shares its
VSS rail with a 1.2 V row has no hv_tap across that rail, so its substrate
ties stand up to 2d apart. Such a floorplan is outside this derivation.
