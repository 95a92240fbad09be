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
takes a triplet (0, 2t), (a, -t), (-a, -t) and point pairs for the rest. The
six odd taps use t = 1, 2 and 3, with the middle-column unit above the centre
for taps that leave at the top edge and below it for the others. The taps are
placed smallest first, starting at the middle column, and each fills its
columns from the top row down, so that one drain track serves the units of a
tap in both halves of a column.

The table below gives each tap's centroid and spread, taken from the floorplan
report of ``make layout``. The centroid is the mean of the unit positions
relative to the centre cell; the spread is the rms distance of the units
from the centre along each axis.

====  =====  =======  ===========  ===========  =========  =========
Tap   Units  Columns  Centroid x   Centroid y   rms x      rms y
                      (um)         (um)         (um)       (um)
====  =====  =======  ===========  ===========  =========  =========
1     2      1        0.000        0.000        0.0        14.0
2     2      1        0.000        0.000        0.0        70.0
3     2      2        0.000        0.000        10.0       70.0
4     4      2        0.000        0.000        10.0       35.7
5     8      2        0.000        0.000        10.0       38.3
6     14     2        0.000        0.000        20.0       31.3
7     19     3        0.000        0.000        29.2       46.8
8     24     4        0.000        0.000        46.1       54.4
9     29     5        0.000        0.000        64.1       50.7
10    31     5        0.000        0.000        85.4       52.7
11    31     5        0.000        0.000        96.5       54.4
12    29     5        0.000        0.000        74.6       50.8
13    24     4        0.000        0.000        55.2       54.5
14    19     5        0.000        0.000        38.0       44.3
15    14     4        0.000        0.000        24.8       67.6
16    8      4        0.000        0.000        15.8       77.3
17    4      2        0.000        0.000        10.0       9.9
18    2      2        0.000        0.000        10.0       56.0
19    2      2        0.000        0.000        10.0       84.0
20    2      1        0.000        0.000        0.0        42.0
====  =====  =======  ===========  ===========  =========  =========

The map below shows the tap of every cell, top row first, as the floorplan
report prints it (``..`` is a dummy).

::

   .. 11 10 12  9 13  8  7 15 16 10 19 16 15 14  8 13  9 12 10 11
   11 11 10 12  9 13  8  7 15 16  2  3 16 15 14  8 13  9 12 10 11
   11 10 10 12  9 13  8  7 15  5  9 18  6 15 14  8 13  9 12 10 11
   11 11 10 12  9 13  8  7 15  5 20  4  6  7 14  8 13  9 12 11 11
   11 10 10 12  9 13  8  7  6  5  7  4  6  7 14  8 13 12 12 10 11
   11 10 12 12  9 13 14 14  6  5  1 17  6 14 14  8 13  9 12 10 11
   11 10 12  9  9  8 14  7  6 17 .. 17  6  7 14  8  9  9 12 10 11
   11 10 12  9 13  8 14  7  6 17  1  5  6  7 14 13  9 12 12 10 11
   11 10 12  9 13  8 14  7  6  4 14  5  6  7  8 13  9  9 10 10 11
   11 10 12  9 13  8 14  7  6  4 20  5 15  7  8 13  9 12 10 10 11
   11 10 12  9 13  8 14 15  6 18 12  5 15  7  8 13  9 12 10 10 11
   11 10 12  9 13  8 14 15 16  3  2 16 15  7  8 13  9 12 10 11 11
   11 10 12  9 13  8 14 15 16 19 11 16 15  7  8 13  9 12 10 11 ..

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
in the device models (ad, pd) and is not included. The last column is the
estimate that the schematic carried before the array was drawn.

====  =====  ========  =========  =========  =======  ======  ======  =========  ==========
Tap   Units  Metal3    Metal2     Metal2     Total    To vss  To vb   To other   Former
             track     bus        stubs      (fF)     (fF)    (fF)    taps (fF)  estimate
             (um)      (um)       (um)                                           (fF)
====  =====  ========  =========  =========  =======  ======  ======  =========  ==========
1     2      115       1          6          15.9     5.6     4.8     5.6        32
2     2      174       1          4          21.8     4.8     5.9     11.2       32
3     2      212       21         6          27.3     10.5    6.9     9.9        32
4     4      231       21         7          33.2     6.3     8.8     18.1       34
5     8      264       21         5          40.6     9.5     13.8    17.3       38
6     14     311       41         34         53.9     20.5    26.3    7.1        44
7     19     445       61         44         77.7     27.6    35.3    14.7       49
8     24     613       101        43         98.7     41.7    47.0    10.0       54
9     29     743       141        51         122.0    49.1    55.9    17.0       59
10    31     727       181        56         125.5    54.7    57.6    13.3       61
11    31     859       201        13         132.9    62.9    58.3    11.7       61
12    29     805       161        51         129.2    52.3    57.5    19.4       59
13    24     651       121        43         103.9    45.1    48.3    10.5       54
14    19     725       81         29         98.8     37.1    41.1    20.5       49
15    14     562       61         14         72.3     27.2    30.3    14.8       44
16    8      511       41         17         62.8     21.6    21.7    19.5       38
17    4      251       20         5          34.7     7.0     8.8     18.9       34
18    2      232       20         5          30.2     6.3     6.1     17.7       32
19    2      227       25         4          28.8     11.1    6.8     10.9       32
20    2      153       1          6          17.9     7.8     6.4     3.6        32
====  =====  ========  =========  =========  =======  ======  ======  =========  ==========

The 2-unit taps carry 16 to 30 fF, below the former estimate of 32 fF, and
the smallest taps have the shortest wiring. The large taps carry up to
133 fF, about twice the former estimate. Every tap has 1.9 to 2.4 fF a unit
to vb, which points to the unit itself (the drain contact strip runs beside
both gates over its 12 um) and which the former estimate left out. The rest
is mostly track and bus capacitance to the substrate. Per unit of tap current the large taps
carry 4.3 fF a unit against 8 to 15 fF a unit for the 2-unit taps. With
this wiring the settling testbench of the whole circuit reads 0.86 to
1.06 ns at the slow corner over a whole LO period of clock phases (design
notes, section 2).

Mirror taps (k and 21 - k) differ by up to 22 fF (taps 5 and 16), because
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

The results below are from ``signoff run signoff/csarray.toml`` on this
layout, which ended in SIGNOFF PASS.

===============================  ==============================================
Check                            Result
===============================  ==============================================
DRC, kit KLayout deck            No error. Density and antenna rules not run
LVS, Magic and netgen            Match with build/xschem/csarray.spice
tap_current, array bench         0.80 / 1.02 / 0.63 % at tt / slow / fast,
                                 mean + 3 sigma of 30 samples, extracted array
                                 alone, against 2 %
Fault unit_on_wrong_tap          Caught by LVS (tap 5 W = 168 um against
                                 192 um, tap 6 W = 360 um against 336 um)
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
