=====================
csarray layout notes
=====================

1. Design
=========

csarray holds the 270 unit current sources of the FIR in one common-centroid
grid of 13 rows by 21 columns, surrounded by a ring of dummy units. Each tile
is 10 um wide and 14 um tall and holds one unit, an sg13_lv_nmos of
w = 24 um and l = 4 um in two 12 um fingers on a shared drain, drawn by the
kit's Magic device generator. A substrate tie under every unit is strapped
to both of its sources, so every unit sees the same surroundings and every
device is within the latch-up distance of a tie.

layout/csarray.tcl draws the array. It reads the unit counts and the unit
geometry from spice/ricfir_units.spice, places the taps, checks that every
centroid is the array centre, and routes. ``make layout`` writes
build/layout/csarray.gds and build/layout/csarray_floorplan.txt, the
floorplan report from which sections 2 and 3 take their lengths and
centroids. The array measures 257 um by 256 um (65,857 um2, from the sign-off run).

.. image:: img/csarray_layout.png
   :width: 600

The picture is drawn from build/layout/csarray.gds by layout/png.py
(``make layout-png``). The thin vertical lines are the drain tracks, which
end on the buses along the top and bottom edges, and the five wide vertical
bands are the TopMetal2 straps of the source mesh.

The ports are given in the table below.

=============  ===========================  ==========================================
Pin            Layer and place              Description
=============  ===========================  ==========================================
d1 to d10      Metal2 buses, top edge       Drains of taps 1 to 10, to the switch cells
d11 to d20     Metal2 buses, bottom edge    Drains of taps 11 to 20, to the switch cells
vb             Metal2 bars, left and right  Gate of every unit
vss            TopMetal1 bars, left and     Sources, substrate ties and dummies, carries
               right                        IT; each bar is fed along its whole length
=============  ===========================  ==========================================

Every gate of a row lies on one straight line. Metal1 joins the gate
contacts of each run of units, and a Metal2 line above it runs the whole row,
across the dummies, to the vb bars on both sides. A dummy has its drain tied
to its substrate tie and its gate to its sources, so it is off and every
terminal is on vss. The centre cell and the two opposite corner cells of the
grid (273 cells for 270 units) are dummies too.

2. Placement
============

Each even tap is built of point pairs, a unit at (x, y) and one at (-x, -y)
about the centre cell. With an odd number of rows and columns an odd tap can
also have its centroid exactly on the centre without the centre cell: it
takes a triplet (0, y), (a, s), (-a, -y - s) with s = floor(-y/2) and point
pairs for the rest. The middle-column unit lies above the centre for taps
that leave at the top edge and below it for the others, and the triplets of
a mirror pair are point images of each other. The ten odd taps (3, 5, 13,
19 and 31 units) use the even rows y = 2, 4 and 6 first and then the odd
rows 1 and 3, where the two side units of a triplet lie on neighbouring
rows. The taps are placed smallest first, starting at the middle column,
and each fills its columns from the top row down, so that one drain track
serves the units of a tap in both halves of a column.

The table below gives each tap's centroid and spread, taken from the floorplan
report of ``make layout``. The centroid is the mean of the unit positions
relative to the centre cell; the spread is the rms distance of the units
from the centre along each axis.

====  =====  =======  ===========  ===========  =========  =========
Tap   Units  Columns  Centroid x   Centroid y   rms x      rms y
                      (um)         (um)         (um)       (um)
====  =====  =======  ===========  ===========  =========  =========
1     2      1        0.000        0.000        0.0        70.0
2     2      2        0.000        0.000        10.0       70.0
3     3      3        0.000        0.000        8.2        19.8
4     5      3        0.000        0.000        8.9        40.6
5     8      2        0.000        0.000        10.0       64.9
6     13     5        0.000        0.000        21.1       33.4
7     19     3        0.000        0.000        29.2       51.4
8     24     4        0.000        0.000        46.1       54.4
9     28     4        0.000        0.000        65.2       50.5
10    31     5        0.000        0.000        85.4       51.9
11    31     5        0.000        0.000        96.5       52.0
12    28     4        0.000        0.000        75.9       50.6
13    24     4        0.000        0.000        55.2       54.5
14    19     5        0.000        0.000        38.0       43.8
15    13     5        0.000        0.000        22.9       67.0
16    8      2        0.000        0.000        20.0       64.9
17    5      3        0.000        0.000        8.9        30.7
18    3      3        0.000        0.000        8.2        19.8
19    2      2        0.000        0.000        10.0       56.0
20    2      2        0.000        0.000        10.0       84.0
====  =====  =======  ===========  ===========  =========  =========

The map below shows the tap of every cell, top row first, as the floorplan
report prints it (``..`` is a dummy).

::

   .. 11 10 12  9 13  8  7 15  5  6 20 16 15 14  8 13  9 12 10 11
   11 11 10 12  9 13  8  7 15  5  1  2 16  7 14  8 13  9 12 10 11
   11 10 10 12  9 13  8  7 15  5  4 19 16  7 14  8 13  9 12 10 11
   11 10 10 12  9 13  8 15 15  5 10  4 16 15 14  8 13  9 12 10 11
   11 11 10 12  9 13  8  7  6 17  3 17  6  7 14  8 13  9 12 10 11
   11 10 12 12  9 13 14 14  6 18  7 18  6  7 14  8 13  9 12 11 11
   11 10 12  9  9  8 14  7  6 17 .. 17  6 14 14  8  9  9 12 10 11
   11 10 12  9 13  8 14  7  6  3 14  3  6  7 14 13  9 12 12 10 11
   11 10 12  9 13  8 14  7  6  4 18  4  6  7  8 13  9 12 10 10 11
   11 10 12  9 13  8 14  6 16  4 11  5 15  6  8 13  9 12 10 10 11
   11 10 12  9 13  8 14  7 16 19 17  5 15  7  8 13  9 12 10 10 11
   11 10 12  9 13  8 14  7 16  2  1  5 15  7  8 13  9 12 10 11 11
   11 10 12  9 13  8 14 15 16 20 15  5 15  7  8 13  9 12 10 11 ..

Every tap cancels a linear gradient exactly. A parabolic gradient does not
cancel, because the small taps sit in the middle columns and the largest
ones towards the sides (rms x of 0 to 10 um against 85 to 97 um). This was
accepted for the shorter drain wiring of section 3. No bench can show the
effect, because the extracted netlist holds no gradient.

3. Drain wiring
===============

A via on the middle drain strip of each unit leads to a Metal2 stub, which
joins the tap's Metal3 track in that column. The track runs along the column
to a Metal2 bus at the top edge (taps 1 to 10) or the bottom edge (taps 11
to 20), and the bus joins the tap's tracks. Tracks stay within 3.6 um of the
column centre, clear of the source stacks, and are spread evenly over that
width. A track leaving at the top and one leaving at the bottom that do not
overlap share a position. The buses are 0.4 um wide at a 2.4 um pitch, and
those of the smallest taps lie nearest the array.

The table below gives each tap's drain wiring. The lengths are from the
floorplan report. The capacitances are from the extracted netlist of
``signoff extract signoff/csarray.toml`` (Magic, capacitance only, nominal),
summed over every capacitor on the tap's drain net and split by the net at
the other plate. Substrate capacitance appears as capacitance to vss, because
the ties join the substrate to vss. The junction capacitance of the drains is
in the device models (ad, pd) and is not included.

====  =====  ========  =========  =========  =======  ======  ======  =========
Tap   Units  Metal3    Metal2     Metal2     Total    To vss  To vb   To other
             track     bus        stubs      (fF)     (fF)    (fF)    taps (fF)
             (um)      (um)       (um)
====  =====  ========  =========  =========  =======  ======  ======  =========
1     2      171       1          6          21.3     8.4     6.3     6.5
2     2      208       21         6          27.3     10.3    6.9     10.1
3     3      319       21         6          43.4     7.3     8.7     27.3
4     5      340       21         4          47.9     7.4     10.8    29.7
5     8      264       20         2          41.9     8.6     12.8    20.5
6     13     623       61         30         82.3     33.0    30.6    18.7
7     19     487       61         18         77.0     20.6    32.8    23.5
8     24     613       101        43         98.6     41.6    46.9    10.0
9     28     650       141        50         111.4    46.8    53.2    11.4
10    31     769       181        57         130.3    57.0    58.7    14.6
11    31     873       201        14         134.9    64.4    58.3    12.2
12    28     689       161        50         116.3    49.5    54.3    12.4
13    24     651       121        43         104.0    45.2    48.4    10.4
14    19     725       81         32         101.4    36.2    40.5    24.8
15    13     699       61         11         84.2     31.2    31.0    22.0
16    8      283       41         19         40.9     16.0    17.6    7.3
17    5      355       20         6          48.7     8.5     11.4    28.8
18    3      348       15         8          40.9     14.6    10.4    15.9
19    2      227       25         4          32.0     6.0     6.0     20.0
20    2      222       24         4          30.1     10.7    6.5     12.8
====  =====  ========  =========  =========  =======  ======  ======  =========

The 2-unit taps carry 21 to 32 fF, at or below the 32 fF that the schematic
estimated for them before the array was drawn, and the smallest taps have
the shortest wiring. The large taps carry up to 135 fF, about twice the
schematic's 61 fF. Every tap has 1.6 to 3.5 fF a unit to vb, which points
to the unit itself (the drain contact strip runs beside both gates over its
12 um) and which the estimate left out. The rest is mostly track and bus
capacitance to the substrate. The large taps carry 4.0 to 4.4 fF a unit,
the 2-unit taps 11 to 16 fF a unit, the 3-unit taps 14 fF a unit and the
5-unit taps 10 fF a unit. The odd taps' triplets put the units of taps 3,
4, 17 and 18 in three columns, so their tracks and the neighbouring taps'
tracks share columns, and 16 to 30 fF of their wiring is to other taps. Tap
6 and tap 15 (13 units) take five columns and carry 82 and 84 fF, against
54 and 72 fF for the 14-unit taps of the former counts. The settling
testbench of the whole circuit gives the effect on settling (design notes,
section 11).

Mirror taps (k and 21 - k) differ by up to 24 fF (taps 7 and 14), because
the placement fills columns in order rather than in mirror pairs. Placing
each mirror pair on the two diagonals of shared quads made the two exactly
alike but lengthened the Metal3 of the largest taps by about 40 %
(727 to 1001 um for tap 10, floorplan report of that trial), because a tap
then never has units in both halves of one column. It was not kept.

4. Source mesh and source drop
==============================

The sources of every unit go straight up a stack of vias, Metal1 to
TopMetal1, at both source strips. The stack is the same in every tile, so
only the mesh above sets the source voltage difference between units. Each
tile row has a TopMetal1 row strip 12.36 um wide (the 14 um pitch less the
1.64 um TopMetal1 spacing), joined at both ends to 10 um wide TopMetal1 feed
bars that carry the vss port. TopMetal2 straps 6 um wide over columns -8,
-4, 0, 4 and 8 join the rows into a mesh.

The worst difference is between the unit in the middle of a row and the
units at its ends. Every row carries the same current, so the straps carry
none and each row strip can be taken alone. With N = 10 units on each side
of the middle at a pitch p = 10 um, unit current I, sheet resistance Rs and
strip width W = 12.36 um, the current collects towards both ends and the
middle unit sits above the end units by

   dV = I Rs p N^2 / (2 W)

The table below evaluates it at IT = 16 mA (fast corner, I = 59.3 uA a
unit). The sheet resistances are those of the kit's Magic extraction rules
for TopMetal1. The effect on tap current uses gm/ID = 13 /V, its value at
the slow corner. These figures are computed by hand from the geometry in
layout/csarray.tcl; no simulation sees them, because the extraction holds
capacitance only.

=========================  ===========  ========================
TopMetal1 sheet            dV middle    Current shift of the
resistance                 to end       middle unit against the
                                        end units
=========================  ===========  ========================
18 mohm/sq (typical)       43 uV        0.056 %
21 mohm/sq (high)          50 uV        0.065 %
=========================  ===========  ========================

Both are below the 0.1 mV that the design allows. A tap's current moves by
the mean over its units, which is less. The figure holds only if each feed
bar is held at vss along its whole length by the level above. Fed at one
point each, the bars would themselves add about 0.4 mV between the middle
and the end rows (8 mA collected along a 210 um by 10 um bar at 18 mohm/sq),
four times the allowance.

5. Verification
===============

The results below are from ``signoff run signoff/csarray.toml --only
drc,lvs,pex,faults`` and from ``signoff sim signoff/csarray.toml array`` at
each corner on this layout, with the unit counts of the design notes,
section 11. Every check passed.

===============================  ==============================================
Check                            Result
===============================  ==============================================
DRC, kit KLayout deck            No error. Density and antenna rules not run
LVS, Magic and netgen            Match with build/xschem/csarray.spice
tap_current, array bench         0.82 / 1.03 / 0.64 % at tt / slow / fast,
                                 mean + 3 sigma of 30 samples, extracted array
                                 alone, against 2 % (0.80 / 1.02 / 0.63 % for
                                 the former counts in CI)
Fault unit_on_wrong_tap          Caught by LVS (tap 5 W = 168 um against
                                 192 um, tap 6 W = 336 um against 312 um)
===============================  ==============================================

The array bench (benches/array.sp) holds every tap drain at 0.3 V and takes
vb from four diode-connected units fed from the supply through a 1 um by
24 um rppd. The feed follows supply and resistor corners much as the bias
does, and sets the unit current at 33.2 / 26.9 / 42.6 uA at tt / slow / fast
(nominal runs of ``signoff sim``). That is at or below the 39.6 / 27.1 /
56.7 uA that the bias gives in the whole circuit, where a lower current means
a higher gm/ID and more threshold mismatch in the tap currents.

6. Failures met while drawing
=============================

Dummies on vb. The dummies first had their gates on the row's gate line and
their drains and sources on vss. LVS counted them as a 21st device
(``signoff run --only lvs``), because a device with its gate on another net
is not dropped as a shorted dummy. Each dummy's gate is now strapped to its
sources, and vb crosses the dummies on Metal2.

Notch at the dummy gate strap. The first strap from the source strip to the
gate contact stopped at the middle of the contact's Metal1 and left a notch
narrower than 0.16 um, 300 M1.a errors in the kit's deck
(``signoff run --only drc``). The strap now ends flush with the top of the
gate contact.
