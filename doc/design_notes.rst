===================
ricfir design notes
===================

1. Failures met during design
=============================

Each entry gives the failing case, its cause and the fix. Figures are from
the schematic, in ngspice, on the run named.

1.1 Start-up kick left half on at the slow corner
-------------------------------------------------

The first start-up sense device (10 um / 0.5 um) had a higher threshold than
the core devices it watches. At ss, 1.14 V, -30 C it could not pull the
start-up node below 0.44 V, so the kick device stayed partly on and added
current to the core: the core current read 0.74 of typical where the core
alone gives 0.69. The sense device now has the core's length (1 um), so it
mirrors a quarter of the core current and holds the start-up node at 5 mV
at every corner (operating point of the bias cell alone).

1.2 The bias started without its start-up branch
------------------------------------------------

With the start-up kick disconnected, the bias still started within 1.8 us at
every corner, because the supply ramp coupled charge into the PMOS gate line
and the weak-inversion core has a loop gain of 8 at low current. The start-up
branch was doing nothing that the simulator could see, so a broken branch
would go unnoticed. The PMOS gate line now carries 1.4 pF to VDD and the NMOS
gate line 1.4 pF to ground, which also keeps supply steps off every mirrored
current. Without the kick the bias now stays dead at the slow corner after
both ramps (23 nA and 46 nA in the array, planted fault startup_open in
signoff run), and with it the bias settles within 1.9 us at every corner.

1.3 Replica switch of the wrong length
--------------------------------------

The vsw replica first used a minimum-length switch while the tap switches
had moved to L = 0.5 um. vsw then sat 0.1 V high, and at the slow corner the
PMOS source feeding vsw lost its headroom (vsw 1.05 V at VDD 1.14 V, bias
cell with one unit and switch as load, transient). The
replica now has the tap switches' length and current density.

1.4 Unit drain collapse when the whole array switches
-----------------------------------------------------

In the first rf run at tt the unit drains fell to 0.08 V at each change of
state. Every tap switches on the same edge in the full-scale tone, and the
switch gates draw about 3.6 pC (estimated from the gate area) from a 15 pF vsw
reservoir, a 0.24 V droop. The tap
switches were halved to 1 um / 0.5 um per unit, the vsw reservoir grew to
75 pF and its supply to 3.2 mA. The drivers were also made asymmetric (strong
pull-up on vsw in its own well, weak long pull-down) so that the new switch
turns on before the old one turns off. The lowest unit Vds in the rf window
is now 0.17 to 0.20 V over the three corners (signoff run, after the
weaker pull-up of 1.5). It dips there for about 100 ps at each change of
state, below the 0.23 V that the plan allows for Vdsat.

1.5 Tap settling over 1.2 ns at the slow corner
-----------------------------------------------

The settling bench first read 2.6 ns. The bench itself fed all twenty switch
cells from one 3.7 kohm drive resistor, which is not how the logic drives
them, so each input now has its own drive resistance (2.1 ns). The changes
below followed, each measured with the settling bench (signoff sim) at the
slow corner:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Slowest tap, -30 C / 85 C
   * - 1
     - Asymmetric drivers, make before break
     - 2.11 ns / 2.07 ns
   * - 2
     - vsw supply 1.6 to 3.2 mA, reservoir 37 to 75 pF
     - 1.26 ns / not run
   * - 3
     - Latch inverter 1/2 um to 3/6 um, so large taps switch as early as
       small ones
     - 1.20 ns / not run
   * - 4
     - 10 kohm between the PMOS gate line and the vsw supply's gate, so vsw
       steps no longer move every mirrored current
     - 1.19 ns / 1.25 ns
   * - 5
     - Bench clock a quarter LO period later, so that the switches change
       between LO zero crossings as the plan asks
     - 1.19 ns / 1.22 ns
   * - 6
     - Driver pull-up 1.6 to 1.2 um a unit, less charge from vsw
     - 1.16 ns / 1.20 ns (1.203)
   * - 7
     - Driver pull-up 1.0 um a unit
     - 1.15 ns / 1.198 ns

The row is met, by 2 ps. What limits it is a common disturbance of about
1 % at 1.1 ns, when the largest taps finish switching and draw their gate
charge from vsw, and a 0.5 % creep over the next few nanoseconds as vsw and
vb recover. The weaker pull-up of attempt 7 also deepens the unit drain dip
at each change of state, from 0.20 to 0.17 V at tt in the rf bench.

1.6 Unit drain higher in the dump state
---------------------------------------

With the 24 um / 4 um units, operating points of the taps bench put the unit
drain at 0.325 V with every tap at +1 and at 0.351 V at dump (tt), 0.346 and
0.374 V at slow, 0.304 and 0.329 V at fast, and 0.258 and 0.297 V at ss,
1.14 V, 85 C. The dump switch drained to VDD and saw 0.77 V of Vds against
0.21 V for a signal switch, and DIBL moved the tap node with it. Because the
units' Cgd couples every drain step into vb, this static step was the source
of the code memory of 1.7.

The dump current now returns to the dump node, which a fifth device in the
quad cell (M5, three quad devices, diode-connected from VDD) holds at the
quad-source level. Three devices rather than two were chosen because the
LO-averaged ifp level lies 40 to 60 mV above the operating point without the
LO, and a replica carrying the same current through twice the quad width sits
at that operating point. The first replica had its gate on vq. The dump node
swings by 0.35 V whenever the dumped current changes, and the replica's gate
capacitance carried that onto vq (82 mV above VDD at the step, settling bench
at ss, 1.14 V, 85 C). The gate now sits on VDD, which is the DC level of vq.

Splitting the dump current equally into ifp and ifn was also considered. It
would hold the three drain levels exactly equal, but it ties LO feedthrough
to the matching of 540 half switches. An estimate from their threshold
matching gives about -42 dBc at one sigma, too close to the row's -30 dBc at
three sigma. Section 1.40 took the split after all, because the replica let
the quad's current, and with it the conversion gain, follow the codes.

The taps bench now prints the unit drain of tap 9 (31 units) and tap 0
(2 units) with every tap at +1, at -1 and at dump. The table below gives the
largest difference between the three states (operating points, schematic,
no mismatch).

======================  =========  =========  =========  ===============
Figure                  tt         slow       fast       ss, 1.14 V, 85 C
======================  =========  =========  =========  ===============
Unit drain at +1        0.335 V    0.372 V    0.307 V    0.338 V
Largest difference      2.2 mV     2.2 mV     2.4 mV     4.7 mV
======================  =========  =========  =========  ===============

With mismatch the difference of a 2-unit tap reaches 9.5 mV in 30 samples
(taps bench, tt, slow and fast), because the three switches of that tap
differ in threshold. The array-wide level that couples into vb stays within
the nominal figures.

1.7 Code memory on vb
---------------------

vb reached the array through a 2 kohm rppd from a 4-unit replica. An AC run
of the taps bench at tt shows 197 pF of array gate on vb and 2.76 kohm at low
frequency, a time constant near 0.5 us. RF is removed, the replica has 16
units (M5 scaled to match, IT unchanged) and CF stays as local decoupling at
the replica. A held run of 30 samples at ss, 1.14 V, 85 C shows the remaining
time constant, 37 ns. The replica costs 0.5 mA more at tt.

Both drain disturbances were measured in the settling bench at ss, 1.14 V,
85 C (ngspice runs of the deck, 10 ps step), each against vb just before the
step. Before the dump replica, vb dipped 3.6 mV at the step and was still
1.0 mV low 7.5 ns later. With the replica the static step is gone, and what
remains comes from the transient dip of the tap nodes during the change of
state and from the vsw droop: vb dips 1.8 mV for a few hundred picoseconds,
is 0.4 mV low 1 ns after the step and less than 0.02 mV low after 7 ns. The
static step therefore dominated the memory; the transient dip sets the
short disturbance that remains.

1.8 Settling record against a held value
----------------------------------------

The settling bench took its final value from the end of its own record. It
now runs a second transient with every tap at +1 from t = 0 and takes the
held value as the mean of its last two sample periods. The bench prints how
far the step record's last sample period lies from the held value
(final_offset_pct), and gives no settling time when that exceeds 0.1 %.

The first version ended the step record two samples after the step and the
held record after three samples. At slow and 85 C the offset was 0.105 to
0.112 %. A held run of 30 samples showed that vb still drifts by 0.05 %
after the LO starts at t = 0, with the 37 ns time constant of 1.7, so the
two records were read at different points of a drift that both share. Both
records now have the same span, and the step record runs three samples past
the step. The offset is 0.03 to 0.07 % (settling bench, slow, phases 1 to 3).

1.9 vsw recovery after a full-array step
----------------------------------------

The 2.5 um switches draw about 7 fC a unit from vsw at each change of state
(single switch cell, ideal vsw). With the 78 pF reservoir, vsw drooped 21 mV
and recovered with the 4.6 ns time constant of the replica stack, and the
step record ended 0.2 % below the held value. More reservoir does not help,
because the recovery slows in proportion. The table below lists the attempts
(settling deck at ss, 1.14 V, 85 C, phase 2, 10 ps step, ngspice).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Droop
     - Offset at the end
   * - 1
     - 78 pF to vss
     - 21 mV
     - -0.19 %
   * - 2
     - 234 pF to vss
     - 8 mV
     - -0.19 %
   * - 3
     - 78 pF and a 240 pF MOS capacitor to vss
     - 7 mV
     - -0.21 %
   * - 4
     - 78 pF, twice the vsw current
     - 20 mV
     - -0.08 %
   * - 5
     - 39 pF to vss and 39 pF from vsw to M9's gate
     - 31 mV
     - -0.05 %

The switch cell changed between some of these runs, but every row carried
the same 2.5 um switches.

In attempt 5 a droop pulls M9's gate down with it, so M9 recharges vsw with
its own transconductance. The loop is M9 and CB around the capacitance of
vsw, with one pole. At 39 pF for CB the settling records show vsw recovering
without overshoot; at 58 pF (20 pF to vss) vsw overshoots and tap 0 settled
in 1.36 ns, and at 47 pF it settled in 1.26 ns at slow and -30 C.

1.10 Start-up slowed by the vsw feedback capacitor
--------------------------------------------------

With CB on M9's gate, and that gate fed from pg through 10 kohm, the rise of
vsw at power-up pulled the PMOS gate line of the whole bias. bias_startup
read 6.1 us at tt and 9.1 us at slow for the 1 us ramp (signoff sim). M9's
gate line now has its own diode, M15, fed by M16 and R2, a copy of the core's
M2 and R1 branch. A first version fed M15 from a plain mirror of M1, whose
drain sat 0.3 to 0.6 V higher. M9's gate then sat 18 to 46 mV below pg, and
vsw rose by up to 84 mV (rf bench, every corner).

Without RS, M9's 31 pF gate no longer hung on pg, and the planted fault
startup_open was no longer caught: with the start-up branch open, the bias
started on its own at every corner but slow with the 1 us ramp. CP on the
PMOS gate line grew from 1.4 to 11 pF. With the fault applied to a copy, the
bias now stays at 48 nA at slow after both ramps, and without it bias_startup
reads at most 0.31 us (signoff sim, every corner, both ramps).

tap_current moved from 0.84 / 1.14 / 0.63 % to 1.00 / 1.33 / 0.77 %
(tt / slow / fast, mean plus 3 sigma of 30 samples, signoff sim) with the
array and its drain level unchanged. The samples span much the same range
(0.27 to 1.05 % against 0.33 to 1.01 % at slow), so the change is taken to
come from the draws: the three devices added to the bias come before the
array in every netlist and shift the draws of every array unit.

1.11 vsw source out of headroom
-------------------------------

The 1 um / 0.5 um switches needed 0.70 V of Vgs at slow, so vsw sat at
1.058 V and left M9 82 mV. The switch and its replica M10 are now
2.5 um / 0.3 um a unit, which need about 0.6 V at slow. L = 0.3 um is where
the threshold is lowest; 0.2 um gave a higher Vgs at slow. The table below
gives the tries (taps bench operating points, schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Switch, M11
     - vsw at slow
     - Unit drain at +1, fast
   * - 1
     - 2 um / 0.3 um, 64
     - 1.003 V
     - 0.323 V
   * - 2
     - 2 um / 0.3 um, 128
     - 0.969 V
     - 0.271 V
   * - 3
     - 3 um / 0.3 um, 64
     - 0.967 V
     - 0.327 V
   * - 4
     - 2.5 um / 0.3 um, 80
     - 0.971 V
     - 0.307 V

Attempt 2 lowered vsw by lowering the whole drain level, which left the
units at fast near the knee of their output curve. Attempt 4 was kept.

1.12 Tap settling at 1.0 ns
---------------------------

With the new units the landed switch cell settled in 1.058 ns at slow and
-30 C and 1.288 ns at 85 C (signoff sim, phase 2), over the 1.2 ns row. The
dump replica and the stiffer vb removed the overshoot of the large taps, but
the slowest tap stayed near 1.15 ns at 85 C. An ideal vsw gave 1.10 ns, so
vsw was not the limit: the latch chain put the new switch gate at 50 % only
390 ps after the clk fall, and the LO average adds a quarter of a nanosecond
on top. The table below lists the attempts (settling deck at ss, 1.14 V,
85 C, phase 2, 10 ps step, ngspice, unless a signoff run is named).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Slowest tap
   * - 1
     - Landed cell, new units (signoff sim, slow, -30 C / 85 C)
     - 1.058 / 1.288 ns
   * - 2
     - Dump replica, 16-unit vb, 2.5 um switches; input inverter, latch,
       buffer and driver
     - 1.15 ns
   * - 3
     - Larger latch, buffer and clock inverter
     - 1.15 ns
   * - 4
     - Ideal vsw source (diagnostic only)
     - 1.10 ns
   * - 5
     - Clocked-inverter latch per path, driving the drivers directly; vsw
       feedback capacitor of 1.9
     - 0.89 ns
   * - 6
     - Final bias of 1.10 (signoff sim, slow, phases 1, 2 and 3)
     - 0.89 to 1.05 ns

The clocked inverter removes two stages: the switch gate crosses 50 % at
320 ps. Its clock and input devices scale with the tap, so clk now carries
about 0.5 pF more across the 20 cells (estimated from the gate area). The row holds at every phase with
0.15 ns to spare, but the 1.0 ns aim is missed at phase 3 and 85 C
(1.047 ns, tap 4). There the LO-averaged current of the large taps dips to
-1.1 % about 1 ns after the clk fall, after the overshoot from the tap node
recovering from its dip during the transfer (tap 9 falls to 0.25 V at
85 C); at phases 1 and 2 the same dip stays inside 1 %.

1.13 Dummy units counted by LVS
-------------------------------

The first layout of the array tied the dummies' gates to the row's vb line
and their drains and sources to vss. LVS of csarray counted them as a 21st
device (signoff run of signoff/csarray.toml, lvs only), because a device
with its gate on another net is not dropped as a shorted dummy. Each dummy's
gate is now strapped to its own sources, so every terminal is on vss, and vb
crosses the dummies on Metal2.

1.14 Metal1 notch at the dummy gate strap
-----------------------------------------

The first strap from a dummy's source strip to its gate contact stopped in
the middle of the contact's Metal1 and left a notch under 0.16 um, 300 M1.a
errors in the kit's deck (signoff run of signoff/csarray.toml, drc only).
The strap now ends flush with the top of the gate contact.

1.15 Whole-circuit benches slowed by the extracted array
--------------------------------------------------------

The extraction of the array holds 690 devices: 540 fingers of the 270 units
and 150 dummy fingers. Simulated as extracted, it made the rf bench 2.2 times
slower at tt (about 120 s against 51 s, signoff sim, nominal), which would
have put the top bench near 28 CPU minutes a corner against its budget of 15.
The whole-circuit configuration now reads the extraction through
layout/merge_parallel.py (``make extract``), which joins the fingers of one
tap into a single device with m equal to their count and keeps every
capacitor. One instance with m = n draws the same mismatch spread for the
tap's total as n separate fingers, and the nominal rf run gave the same
carrier (-4.42 dBm) and LO feedthrough (-63.96 dBc) with either netlist.
csarray's own configuration still simulates the unmerged extraction.

1.16 Operating point far outside the supply
-------------------------------------------

One of the 30 mismatch samples of the taps bench at the slow corner returned
an operating point with vb at -8e12 V and IT at 37.9 mA, and the deck printed
a tap error of 1.76 % from it (signoff sim, first merged extraction, before
the vb filter resistor was removed). ngspice reported no convergence failure.
The same sample with the unmerged extraction gave vb at 0.388 V. The taps
deck now checks that vb lies between 0.1 and 0.9 V in each state and prints
no figure otherwise. The bias no longer has the filter resistor whose model
was warning about its voltage range in that run, and no later run has shown
it again.

1.17 Adjacent leakage of the cut pulse
--------------------------------------

The W-CDMA-like signal shapes its chips with a root-raised-cosine pulse
evaluated at the sample instants. Cut at +-8 chips with no taper, the pulse
alone put -55.6 dBc into the channels 5 MHz away, and cut at +-17 chips
-69.4 dBc, close enough to the modulator's own figures to mask them
(python/ricfir/aclr.py on 2^17 samples of the input at seed 1, pulse
settings changed in a scratch session). The pulse is now cut at +-17 chips
and tapered by a Kaiser window with beta 5, which reads -97.8 dBc.

1.18 Start-up record for the datasheet
--------------------------------------

The start-up testbench printed its settling time and kept no record, so the
datasheet could not plot the start-up at each corner without a second run.
The deck now writes startup.txt (time, array current, reference current and
the ramped supply) in its run folder.

1.19 Clock-tree root over the fanout limit
------------------------------------------

The first flow run of ricfir_taps, with CTS_BUF_DISTANCE at 100 um, built a
tree of one sg13g2_buf_4 at the root driving 16 leaf buffers, against the
Liberty fanout limit of 8 (one max_fanout violation in the finish report).
The 98 registers span less than 100 um, so no buffer was placed between the
root and the leaves. CTS_BUF_DISTANCE is now 50 um, which puts a third
buffer level in every clock path and leaves no fanout, slew or capacitance
violation (make flow).

1.20 Routed clock-to-output far above the Liberty figure
--------------------------------------------------------

The benches delayed the logic's outputs by 430 ps, the CLK to Q delay of one
flip-flop in the kit's slow Liberty. The routed block at the slow corner
(1.08 V, 125 C, 5 % late derate, 80 fF on each output) gives 1.005 to
1.072 ns from the clk port to the outputs, because the clock tree adds
0.49 ns ahead of the registers and the output buffer (sg13g2_buf_4 on most
outputs) 0.26 ns after them (flow bench, signoff sim). tco in env.inc and
taps_logic.inc is now 1.10 ns, which leaves 28 ps for a change of the
route, and the flow bench's row logic_tco_covered fails when either falls
below the routed figure. The outputs still arrive 0.87 ns ahead of the clk
fall that opens the switch cells' latches, so the switch cells still take
each new state at the clk fall. The top bench at tt gave 38.108 dB of
out-of-band suppression with tco at 1.08 ns (signoff sim), against 38.1 dB
in the CI run before the change. Every bench runs with 1.10 ns in the CI
run of section 1 of the README.

1.21 Operating points of the model fell back to gmin stepping
--------------------------------------------------------------

The model bench first took its tap weights from one operating point for
each state of the switch inputs, changed by ``alter`` in the control block.
Each of the 43 points fell back to gmin stepping and took about a second,
40 s in all at tt (ngspice, schematic cells, merged extraction). The states
are now numbered, the switch inputs are behavioural sources of that number,
and one DC sweep steps through them, so that each point starts from the
last. The DC and AC runs together take 9 s.

ngspice 45 has no current probe inside a subcircuit: ``.probe`` on an
instance below the top level is ignored with a warning. The bench therefore
writes a copy of ricfir_core.spice in its run folder with 0 V sources
between the quad's ifp, ifn and dump pins and the nets that the instance
line names there.

1.22 A failed sweep left the previous sweep's vectors
-----------------------------------------------------

The output-resistance sweep first gave its start value as an expression,
which ngspice refused as bad syntax. The control block went on, and
``wrdata`` wrote the vectors of the state sweep before it under the new
file's name. The start value is now computed with ``let``, the bench fails
on any error line in every ngspice log, and each table is read with its
expected number of rows and a check of its sweep values.

1.23 Code and clock edge in the same time step
----------------------------------------------

The first model testbench set each code and raised clk in the same Icarus
time step. The logic's decoder is a continuous assignment, so the registers
sometimes sampled the previous code, and the modulated tone read 36.5 dB of
suppression against 37.9 dB for the ideal FIR on the same 2^14 samples
(build/scratch runs at tt, one ideal step, no output conductance, no tank).
Each code now changes at the clk fall half a sample before the rise that
registers it, as in the whole-circuit testbench, and the model reads
37.9 dB. A test of the model in Icarus checks every point of a 64-sample
window against the FIR output.

1.24 Model too slow in Icarus
-----------------------------

The first model shaped the current of each side of the quad and its
output-conductance term at every one of the 32 points of a sample. It took
110 us a point, 58 s for a 2^14-sample record. The tap sums and the
output-conductance correction are now taken once a sample, at the clk fall,
and only the settled IF current steps through the settling shape at each
point. Writing the record then cost more than computing it, so every four
points are written as their mean. A 2^14-sample record now takes 18 s of
CPU time, 34 us a point (vvp alone at the fast corner, while two other
simulations shared the machine).

1.25 Step shape read into the next transition
---------------------------------------------

The step shape spans three samples after the clk fall and is read from the
IF current averaged over one LO period. In the first held record the +1
state ended at the clk fall that closed the shape, and the average of the
last shape point reached 0.25 ns into the -1 transition, which starts at
once after the fall. That point read 1.023. The +1 state now lasts one
sample longer, and the +1 window is read after the shape.

1.26 Window timing on a long record
-----------------------------------

The window offset of ricfir.measure searches 64 trial delays a sample over
the whole record, which for 2^14 samples needs a 40 GiB matrix. The model
times its window on the first 256 samples, and takes the suppression over
all of them.

1.27 One bleed node a side at 2 GHz
-----------------------------------

The plan's VGA had one cascode a side on the input pair's drain and bleed
groups beside it, so that a share of 0.01 reached the output at code 4. The
bleed devices then hold 99 times the cascode's width on one node. An AC run
of the cell with its five drain nodes joined and the cascodes always on
(cascode of 100 um or 300 um a side, the same pair, tails and divider,
tt, slow and fast) gave steps of 5.4 to 9.5 dB and a code-0 gain 12 to 17 dB
lower than the split cell. The node's capacitance (several pF at 2 GHz)
takes a share of the signal current, and the share changes with the code
because the current density, and so gm/ID, changes a hundredfold between
code 0 and code 4. The node's DC level also rose by 0.2 V from code 0 to
code 4. The pair is now split into five groups of input units, each with its
own drain node, cascode and bleed device of one size. Exactly one of the
two is on at every code, so every node carries the same current density and
capacitance, and the share is the routed units over all units. The same AC
run on the split cell gave every step within 0.12 dB of 10 dB at the three
corners.

1.28 Mismatch draws moved by the VGA's reference leg
----------------------------------------------------

tap_current at tt read 1.10 % on the taps bench (30 samples) after the bias
cell gained the VGA's reference leg M17, against 0.92 % before. The same run
with M17's drain tied to vdd, so that it carries no current, read the same
1.096 %. M17 adds a mismatch draw ahead of the array's devices, which moves
every later draw, so the 30 samples are a different set. The circuit is
unchanged, and the row holds with the same margin class (signoff sim of the
taps bench at tt before and after).

1.29 VGA symbol pins out of the schematic's order
-------------------------------------------------

The first vga.sym listed its pins in another order than the schematic, and
xschem writes a subcircuit's ports in the symbol's order. A clean
``make netlists`` therefore wrote ``vga vdd_rf in_p in_n vga_code3 ...``
with the outputs last, every instance was miswired, and the VGA drew
40 mW with no carrier. An older netlist written before the symbol existed
hid it. The symbol now lists its pins in the schematic's port order.

1.30 VGA carrier short at the slow corner
-----------------------------------------

The first cut (cascodes and bleed devices of 0.6 um, 20 ohm between the
sources, 1.0 pF over each gate) gave -11.41 dBm at the VGA's output at
slow on the vga_large testbench. At the burst trough the input pair's Vds
fell to 0.126 V against a Vdsat of 0.146 V. The tails also carried 52 times
the reference instead of 61, because they sit at 0.16 V of Vds against the
0.34 V of the diode that sets them. The cascodes and bleed devices are now
1.2 um wide (cascode Vgs at slow 0.64 V against 0.70 V), the degeneration
is 16 ohm and the divider capacitor 1.1 pF. The output then reads
-10.86 dBm on the same testbench at slow. A longer tail feed resistor RS
(more tail Vds) read -11.55 dBm, because it takes the input's headroom.

1.31 VGA tank code and compression
----------------------------------

The wider cascodes load the VGA's tank, and code 0 gives the highest output
carrier at tt (0.05 dB over code 1). With code 0 the VGA's compression on
the DAC's waveform reached 1.005 dB at ff, 1.32 V, 85 C, wcs (make
crossings), over the 1 dB of vga_compression, against 0.955 dB with code 1.
The VGA tank now sits at code 1.

1.32 Carrier share of the noise estimate
----------------------------------------

The first noise estimate took the DAC's carrier as 0.573 IT into the tank's
transimpedance, 6 dB high. The quad steers IT between the two tank nodes,
which is a floating source of IT/2 into the differential impedance, so the
carrier current is 0.2865 IT. The transient carrier at the DAC tank
confirmed the factor, and a unit test holds it.

1.33 VGA compression against the model
--------------------------------------

The model multiplies the DAC tank's envelope by the VGA's small-signal gain
at the carrier, so model_agreement shows any large-signal loss of the VGA.
On the chain (rf and model testbenches) the VGA delivers 1.04 dB (tt),
1.47 dB (slow) and 0.76 dB (fast) less carrier than its small-signal gain,
while the model follows the transistors within 0.05 to 0.08 dB at the DAC
tank. model_agreement therefore reads 1.08 and 1.55 dB at tt and slow
against 1 dB. On the vga_large testbench at slow (VGA tank at code 0) the loss grows with the
drive: 0.04 dB at 12 dB under the DAC's full-scale waveform, 0.18 dB at
6 dB under, 0.75 dB at full scale and 1.57 dB at 3 dB over. It is the
compression of the stage, reached at the full-scale tone's bursts, which
peak at 2.2 times the carrier amplitude.

The table below gives the attempts. Each is a signoff sim of the rf and vga
testbenches at tt and slow on a scratch copy with the VGA tank at code 0
unless the row says otherwise, and the loss is the small-signal gain less
the gain from the DAC tank to the output in the rf run.

=====================================================  ===========  =============  ==============
Change from the cell as built                          Loss tt, dB  Loss slow, dB  Carrier slow
=====================================================  ===========  =============  ==============
None (as built, VGA tank at code 1)                           1.04           1.47      -10.51 dBm
VGA tank at code 0                                            1.04           1.47      -10.40 dBm
Tails 15 % more current                                       0.94           1.32       -9.57 dBm
Tails 30 % more current, degeneration 19.8 ohm                0.84           1.18       -9.03 dBm
Tails 20 % more current, divider 0.87 pF                      0.75           1.08      -10.05 dBm
Tails 30 % more current, divider 0.87 pF                      0.71           1.02       -9.61 dBm
Tails 30 % more current, divider 0.80 pF                      0.66           0.95       -9.91 dBm
Same as above with the VGA tank at code 1                     0.66           0.96      -10.02 dBm
Tails 30 % more, divider 0.87 pF, cascodes 1.6 um             0.69           1.03       -9.64 dBm
Tails 30 % more, divider 0.87 pF, tail feed RS 12 um          0.71           1.06       -9.68 dBm
Tails 30 % more, divider 0.87 pF, tail feed RS 18 um          0.73           1.00       -9.56 dBm
Divider 0.80 pF alone (1.4 dB less gain)                      0.78           1.16      -11.37 dBm
Degeneration 24.7 ohm with a 1.6 pF divider                   1.26           1.74       -9.91 dBm
Tails of 2 um length                                          1.61           1.86      -11.15 dBm
=====================================================  ===========  =============  ==============

No change brings the slow loss under about 0.95 dB, which with the DAC's
0.08 dB still misses 1 dB, and the best ones cost 30 % more tail current,
about 4 mW over the VGA's 15 mW budget at tt by scaling. The loss falls
slowly with current, because more tail current also raises the cascode's
Vgs and the input's Vdsat at 1.14 V, and slowly with less gain, because
less gain also lowers the carrier at the output. The cell stays as built,
and model_agreement stood in signoff/pending with its figures. A cure
needs more headroom than a class-A stage at 1.14 V has with this swing, or
a model that carries the stage's compression from a block run at the
corner. Note that the full-scale tone is the largest signal the DAC makes,
and the W-CDMA-like signal at -9 dBFS rms lies well under it. At 6 dB under
full scale the vga_large testbench read 0.18 dB of loss at slow. The model
now carries the VGA's large-signal transfer (section 8), and
model_agreement holds at every corner. The cell that replaced this one is in
section 1.39.

1.34 vsw minimum found by a crossing
------------------------------------

The vsw testbench timed the droop's minimum with ``meas when vsw=v_min``,
which needs a crossing of the minimum's own value. In the CI run after the
bias cell gained the VGA's reference leg, the minimum at fast fell exactly
on a time point, no crossing was found, and the testbench printed no
overshoot. The minimum's time is now taken with ``min_at``, which gives the
same 20.195 ns at tt, slow and fast and the same figures where the old
measure worked (signoff sim of the vsw testbench at each corner).

1.35 Bias drift in a staircase of VGA amplitudes
------------------------------------------------

The first block run of the VGA for the model was one transient with a
staircase of carrier amplitudes at the DAC tank, 40 ns a step (ngspice run
of the vga, tank and bias cells at slow, schematic, outside signoff). After
each step up the gain settled within three carrier periods and then kept
falling, by 0.07 dB over 38 ns at 0.46 V, and a step back down to 0.23 V
read 0.30 dB less gain than the same amplitude on the way up. The tails'
gate line ivga carries the gate of 976 tail units on a diode of eight, and
it moved by 0.9 mV with a time constant near 70 ns, so each entry held the
history of the amplitudes before it. The bench now starts every amplitude
from the operating point and reads it over carrier periods 8 to 16. The
same drift costs 0.016 dB from period 5 to period 15 at 0.465 V. On the
chain the VGA's gain drifts by 0.035 dB over the 110 ns after the model
bench's window, so the window of the tone run sees the fast response that
the table holds.

1.36 VGA loss from the DAC tank's common mode
---------------------------------------------

The first table of the VGA stage came from a differential carrier alone, and
the model then gave 0.89 dB of VGA loss at slow on the full-scale tone
against 1.46 dB on the transistors, and carrier_error_db read 0.66 dB
(signoff sim of the model bench at slow). The VGA cell was then driven with
the DAC tank voltages of a 150 ns run of the model bench's tone deck at slow
(schematic cells, merged extraction of the array), recorded at dac_p and
dac_n and replayed by voltage sources with parts of them removed (ngspice,
vga and tank cells, schematic, outside signoff). The table below gives the
VGA's carrier gain over the IF period that the model bench reads. The
small-signal gain is -2.43 dB.

============================================================  ==========  =========
Drive of the VGA                                              Gain (dB)   Loss (dB)
============================================================  ==========  =========
The chain itself (tone run)                                       -3.909       1.48
Both tank voltages as recorded                                    -3.897       1.46
Differential part alone                                           -3.375       0.94
Differential part between 0.5 and 1.5 fLO                         -3.379       0.95
Differential with the common mode under 1 GHz                     -3.429       1.00
Differential with the common mode from 1 to 3 GHz                 -3.411       0.98
Differential with the common mode over 1 GHz                      -3.829       1.40
============================================================  ==========  =========

The harmonics of the quad's square wave play no part, and the differential
part alone gives the loss of the first table. The remaining 0.45 dB comes
from the common mode at 2 fLO that the quad's switching puts on the DAC
tank. In the held run it is 39 mV against 0.465 V of differential carrier
at slow (-21.5 dB), with the same phase at +1 and -1, and in the tone run
it reads 29 to 40 mV in the samples at +1 and -1 and 6 mV in the dumped
ones. The VGA mixes it with the conjugate of the carrier. A block run at
0.46 V with a common mode at twice the carrier, in the held run's ratio to
the differential, gave -3.844 dB against -3.410 dB without it and
-3.069 dB with its sign reversed. The ratio is -28.1 dB at tt and -44.3 dB
at fast. The model now carries the common mode (section 8).

1.37 Output pole at the carrier
-------------------------------

The VGA stage first took the output tank's response at the carrier from
the one-pole envelope response, -s / (j 2 pi f - s). A known-answer test of
the stage with one gain at every amplitude then gave 0.005 dB and 1.25
degrees away from that gain at the carrier, because the model applies the
pole once a point, y[n] = p y[n-1] + (1 - p) x[n], and a point lasts 0.12 ns
against the tank's 0.18 ns time constant. The table is now divided by the
response of that filter itself, and the test holds the carrier within one
part in a million.

1.38 VGA testbench under the chain's drive
------------------------------------------

The vga_large testbench drove the DAC tank from two behavioural sources
that stood for the quad, with the tank at code 2 and without the quad's
capacitance. Its DAC tank carrier read -4.85, -7.67 and -2.41 dBm at tt,
slow and fast against -4.33, -6.60 and -2.91 dBm in the rf testbench
(clean-clone CI run), so vga_compression was judged under a lighter drive
than the IP gives at tt and slow. The testbench now holds the quad, its LO
buffer on lo_source and the bias cell, with the DAC tank at tune_dac. Tap
9's switch cell runs the full-scale code on the rf testbench's clock and
LO-to-clock phase and sets the switching time at the corner. One switch
device a path carries the other 239 units with that cell's gate voltages,
so the quad's sources see every switch drain, and the dump path ends in the
quad's replica as in the core. Each tap draws its share of the current of
the held array.

Two cheaper drives missed. Gate ramps of 100 ps, 0.3 ns after the clk fall,
read 0.15 to 0.18 dB under the rf testbench, and the carrier moved by 0.16
dB as the ramp moved by 0.2 ns, because the switching time against the LO
sets the carrier and the switches' delay changes with the corner. One
switch cell of 270 units read 0.64 dB low at slow, because the cell's clock
inverter does not scale with its units and its latches switched late. The
core's twenty cells read within 0.17 dB but took 5.7 CPU minutes a run,
against about 1.1 for the testbench as it stands.

The table below gives the DAC tank carrier of the testbench against the rf
testbench's (signoff sim of vga_large and of rf with ``--samples 0``,
schematic cells, extracted array). The rf figures of the cell as built are
those of the clean-clone CI run.

======  ============  ===================  ==============  =====================
Corner  rf, as built  vga_large, as built  rf, cell 1.39   vga_large, cell 1.39
======  ============  ===================  ==============  =====================
tt         -4.33 dBm            -4.21 dBm       -4.83 dBm              -4.70 dBm
slow       -6.60 dBm            -6.69 dBm       -7.26 dBm              -7.36 dBm
fast       -2.91 dBm            -2.91 dBm       -3.20 dBm              -3.19 dBm
======  ============  ===================  ==============  =====================

The larger run first raised the current into the quad 1.4125 times, but
the quad's devices then leave saturation at the tank's troughs and switch
more softly, so the VGA's input rose by less than 3 dB: 2.36, 2.60 and
1.56 dB for the cell as built, which the testbench prints as
input_step_db. With the cell as built vga_compression read 0.64, 0.77 and
0.38 dB at tt, slow and fast, a lighter case than its row names. Scratch
runs of the same deck with more current, so that the VGA's input rose by
3.4 to 3.5 dB, read 1.07 dB at tt (1.7 times) and 1.13 dB at slow (1.6
times), which would miss 1 dB. The cell of section 1.39 reads -0.23 dB at
slow with the same 3.5 dB step.

The larger run now returns the DAC tank to its own copy of vdd, raised by
0.3 V so that the quad keeps its headroom, and raises the current 1.6
times. The post script refuses a figure whose input rose by less than
3 dB. With the cell of section 1.39 the input rises by 3.62, 3.69 and
3.28 dB at tt, slow and fast, and vga_compression reads 0.03, -0.20 and
0.33 dB (signoff sim of vga_large at each corner, schematic cells,
extracted array).

1.39 VGA headroom for the top step
----------------------------------

The aim was a loss of at most 0.5 dB at every corner on the chain with the
full-scale tone, within the VGA's 15 mW at tt. The loss is the model
testbench's vga_gain_db, the VGA's small-signal gain on the chain, less its
transistor_vga_gain_db, the gain of the full-scale tone from the DAC tank
to the output. The split-tail pair of section 1.33 lost 1.04, 1.48 and
0.76 dB at tt, slow and fast, with a 0.12 V tail Vds at the burst trough at
slow and a differential current that its class-A tails cap.

The first change of topology removed the tails. Each side's sources went to
vss through a small rppd, and a diode-connected replica of input units on
ivga, with the degeneration scaled by the unit count, set each side's
current as a ratio of device counts. The pair's differential current then
stays near linear until one side cuts off, and the tails' Vds goes to the
inputs' drains. That cell still lost 1.05 dB at slow, and most of it came
from the input's common mode. The quad carries IT into the DAC tank in the
+1 and -1 samples and none in the dump samples, whose current returns
through the quad's replica, so the tank's common mode falls by IT times the
coils' 2.2 ohm in every burst, a line at 2 fIF (127 MHz). The quad adds
common-mode lines near 2 fLO. A pseudo-differential pair's gm follows the
common mode at its gates, so these lines mix the image (fLO + fIF, as large
as the carrier) onto the carrier. Scratch copies of the vga_large deck in
its gate-ramp form (section 1.38) at slow show it, with an AC analysis
added and the loss taken as the AC gain less the deck's large-signal gain.
With ideal current sources for the quad, the first pseudo-differential cell
lost 0.45 dB, and 0.28 dB when the sources' common-mode current was taken
away, against 0.81 and 0.80 dB for the split-tail cell. A later pair with a
10 kohm gate feed lost 0.44, 0.25 and 0.04 dB on the quad, on ideal sources
and on ideal sources without common mode.

Two cures followed. The on-chip 100 ohm load is split into two halves with
4.4 pF of cmim at the midpoint, which gives the common mode near 2 fLO
about 26 ohm. The gates are fed from the replica through 200 ohm instead of
10 kohm, and a 30 pF cmim holds the replica's node at AC ground. By hand
calculation the common mode at 2 fIF then reaches the gates about 2.5 times
weaker, while the carrier sees 200 ohm in parallel with the gate. A
resistor of 10 ohm shared by both sides' sources, tried for common-mode
rejection, raised the slow loss from 0.75 to 1.03 dB on the scratch
deck, because the pair's rectified current then lowers both sides'
overdrive in every burst. With both cures, 8 ohm of degeneration a side
gave 0.36 dB of loss at slow on the scratch deck against 0.17 dB without
it, and 2.3 dB less gain, so the kept cell has none. An 8-unit replica with
1.1 um / 0.35 um inputs drew 15.5 mW at tt on the scratch deck.

The table below gives the attempts. Each row is ``signoff sim
signoff/ricfir.toml model`` at tt and slow on a scratch copy of the project
with that cell (schematic cells, merged extraction of the array). The
carrier is transistor_carrier_dbm at slow and the supply is supply_vga_ma
at tt times 1.2 V, both on the chain with the full-scale tone.

======================================================================  =======  =========  ============  ==========
Cell                                                                    Loss tt  Loss slow  Carrier slow  Supply tt
======================================================================  =======  =========  ============  ==========
Split-tail pair as built (sections 1.30 and 1.33)                       1.04 dB    1.48 dB    -10.54 dBm    14.50 mW
1: no tails, 8 ohm a side, 10-unit replica, 10 kohm gate feed           0.77 dB    1.05 dB    -10.65 dBm    12.91 mW
2: as 1, load in two halves with 4.4 pF at the midpoint                 0.70 dB    0.85 dB    -10.37 dBm    12.90 mW
3: as 2, units 1.1 um / 0.35 um, 2.6 ohm a side, 9-unit replica         0.50 dB    0.63 dB    -10.06 dBm    14.46 mW
4: as 3, 1 ohm a side, 10-unit replica, 200 ohm feed, 30 pF, 1.22 pF    0.20 dB    0.29 dB     -9.58 dBm    14.02 mW
5: as 4, no degeneration, 11-unit replica, 1.35 pF divider (kept)       0.13 dB    0.21 dB     -9.24 dBm    13.38 mW
======================================================================  =======  =========  ============  ==========

Of the unit sizes tried on the scratch deck, the longer 1.1 um / 0.35 um
units cut the loss most, as a longer channel keeps nearer a square law, and
their larger gate capacitance costs gain that the 1.35 pF divider gives
back. Cell 5 loses 0.13, 0.21 and 0.19 dB at tt, slow and fast, and
model_agreement reads 0.16, 0.29 and 0.11 dB (model testbench, same runs).
The carrier on the rf testbench is -5.60, -9.20 and -3.34 dBm at tt, slow
and fast, 0.9 to 1.3 dB over the cell as built, still 0.2 dB under the
planned -9 dBm at slow.

The cell has three costs. Its quiescent current follows the replica's match
with the pair, and the code-0 gain spreads by 0.09 to 0.13 dB (sigma) over
the vga testbench's 10 samples, while the steps, ratios of unit counts, do
not depend on it. Its supply rises with the signal, from 11.94 mW at the
operating point to 13.43 mW with the full-scale tone at tt (vga_large). Its
input capacitance is larger, so the DAC tank resonates at 1780 MHz at tt
instead of 1913 MHz and at 1726 MHz instead of 1854 MHz at slow (model
testbench's tank_resonance_mhz), and the DAC tank carrier falls by 0.3 to
0.7 dB while the output rises. The tank stays at code 0, its lowest
capacitance. The phase sweep and crossed corners of sections 2 and 3 were
made with the cell as built and were not run again.

1.40 Tone record locked by the resonator loop
---------------------------------------------

The first measurement of in-band SQNR with the loop of section 10 read
114 to 139 dB for every resonator feedback of 5/128 and above, against an
analytic 42 to 48 dB. The -3 dBFS tone's codes had become periodic with a
period of 4 or 8 samples and carried no noise in the 20 to 60 MHz band.
The fs/4 tone feeds the two interleaved loops of section 10.1 with constant
inputs, and at the tone's phase of pi/4 a -3 dBFS tone puts 0.5006, half a
step, on both. A loop without a zero at fs/4 passes the mean of its error
with the gain g, so a constant input within about 0.01 of half a step is
met by a 0, 1 pattern whose quantizer input stays more than 0.2 from the
thresholds, and the dither cannot break it. With g = 7/128 the eight seeds
of a 2^18-sample run locked after 0 to 6091 samples. The loop of
(1 + z^-2)^2 has the zero and never locks. The tone's phase is now 7 pi/32,
which keeps the inputs of every test level at least 0.045 from half a step,
and none of the five test levels locked over eight seeds of 2^18 samples
(Python, package at commit f4cdc87). A signal that holds one sub-loop near
half a step, such as a CW carrier at -3 dBFS and phase pi/4, still locks,
as section 10.4 states.

1.41 Window offset test on the new tone record
----------------------------------------------

test_window_offset_is_measured renders the ideal FIR output of the
committed -3 dBFS record with the LO cut at its 7th harmonic, shifts it by
up to 0.24 samples and asks the window offset to be found within 0.02
samples. With the new record the estimate misses by 0.028 and 0.025
samples at shifts of -0.2 and +0.24. The old record missed by up to 0.017
samples, so the margin was already small. Rendered with 32 LO harmonics on
a 1 ps grid, the new record is timed within 0.008 samples at every shift,
so the error came from the truncated LO of the rendering and the record's
own noise distribution, not from the loop. The test now renders its LO up
to the 31st harmonic on a 1 ps grid, and the 0.02-sample tolerance and the
top measurement are unchanged. It passes at every shift and adds about 17 s
to the test suite.

1.42 EVM receiver on the wrong sideband
---------------------------------------

The first EVM of the model's W-CDMA-like envelope found no chip sequence
(correlation 0.137 against the 0.5 that the receiver asks). The carrier at
fLO - fs/4 is the lower sideband of the IF signal, so the envelope about
fLO carries the conjugate of the sent baseband, and no complex gain maps
one onto the other. The receiver now conjugates the mixed record when the
caller marks the channel as mirrored, which the model testbench does, and a
test checks that the same record read without the mark is refused. The
first receive filter was the sent pulse itself, whose Kaiser taper left a
floor of 0.80 % on an error-free record at fs. The plain root-raised cosine
cut at the same span leaves 0.39 %, and it is kept.

1.43 Odd taps of the optimised unit counts
------------------------------------------

The first ``make all`` with the unit counts of section 11 stopped in
layout/csarray.tcl with "too many odd taps for 13 rows". Every odd tap
takes one middle-column cell for the triplet that puts its centroid on the
array centre, and the script used only the even rows 2, 4 and 6 of each
half for those cells, which allows three mirrored pairs of odd taps. The
Kaiser set had three (19, 29 and 31 units), and the optimised set has five
(3, 5, 13, 19 and 31 units). A triplet now also takes an odd middle-column
row y, with its two side cells on rows floor(-y/2) and the row next to it,
so the centroid stays exactly on the centre and the triplets of a mirror
pair stay point images. The even rows are used first, so the Kaiser set
is placed as before. The script's centroid check passes, and DRC and LVS
are clean on the new placement (section 11).

1.44 Measurement tests on the optimised unit counts
---------------------------------------------------

With the unit counts of section 11, three measurement tests failed on the
ideal FIR output that they render. test_rf_rendering_matches_design_figure
read a window offset of 0.032 samples against its 0.02, and
test_cli_fails_on_a_window_one_sample_out read -0.965 and 1.036 samples
against -1 and 1 within 0.02. Rendered with the LO cut at its 7th harmonic
on a 5 ps grid, the committed record read 0.032 samples and 42.84 dB, and
with 31 harmonics on a 1 ps grid 0.006 samples and 43.12 dB against the
package's 43.15 dB, so the error is the truncated LO of section 1.41 and
not the measurement. Both tests now render with 31 harmonics on a 1 ps
grid, with their tolerances unchanged.
test_rf_rendering_per_side asks that the two sides of its record differ by
more than 1 dB, so that a swap of the sides would be seen. Through the new
counts the -3 dBFS record's sides read 43.24 and 43.10 dB. The test now
takes the -6 dBFS record (40.80 and 39.32 dB), rendered the same way. The
-12 dBFS record was tried first and refused by the measurement, because
its 64-sample window holds a stronger line at 19.8 MHz than the carrier.

1.45 Conversion gain that follows the quad's current
-----------------------------------------------------

Each pair of the quad converts its own source current with a gain that
falls as that current rises. At tt the gain at 0.32 mA lies 3.1 dB above
the gain at the whole array's 10.95 mA, with up to 10 degrees of phase
(sides run of the model bench, section 8.3). While the dumped current
returned to its own node through the replica of section 1.6, the dump codes
moved the current of each pair, and so its gain, at the rate of the codes'
magnitudes. That fluctuation multiplied the carrier, put noise 4 to 28 MHz
either side of it and cost 3.7 dB of suppression on the -6 dBFS record
(section 8.3).

Each switch cell now dumps through two half switches, one into ifp and one
into ifn, so the quad carries the whole array current in every state and
the dumped share adds the same current to both pairs. The replica device
and the dump node are gone. Section 1.6 estimated the split's LO
feedthrough at about -42 dBc at one sigma. With half switches of 1.25 um a
unit the rf bench read a worst of -44.0, -45.1 and -42.6 dBc over its 10
samples at tt, slow and fast, against -49.1, -50.0 and -47.1 dBc before,
and a carrier of -5.52, -9.21 and -3.37 dBm against -5.60, -9.20 and
-3.34 dBm (signoff sim, schematic cells with the extracted array).

The half switches first had exactly half the width of a +1 switch,
1.25 um a unit. The narrow device needs a higher Vgs at the same current
density, so the unit drain sat 5.3 mV lower in the dump state than at +1
(taps bench, nominal, tt), against 2.2 mV with the replica. At slow and
-30 C the settling bench then refused its records, because the step record
ended 0.13 % from the held value, over the 0.1 % that it accepts: the drain
step had reached vb through the units' Cgd, as in section 1.6. At 1.32 um a
unit the table below holds (taps bench, nominal, schematic cells with the
extracted array), and tap_settling reads 1.107 ns at slow at both
temperatures with the step record 0.05 and 0.03 % from the held value
(signoff sim of a copy with that width).

======================  =========  =========  =========
Figure                  tt         slow       fast
======================  =========  =========  =========
Unit drain at +1        0.335 V    0.372 V    0.307 V
Dump less +1, 1.25 um   -5.3 mV
Dump less +1, 1.32 um   +0.0 mV    -3.0 mV    +3.7 mV
======================  =========  =========  =========

The table below gives the rows that the change touches after it (signoff
sim of each bench at each corner, schematic cells with the extracted array,
the rf and top figures at slow and fast with the 1.25 um half switches).
These runs were made with the modulator loop of (1 + z^-2)^2 and the unit
counts before section 11, and the model at 32 points a sample.
Before the change, main_function read 38.01, 38.54 and 38.40 dB, tap_current
1.10, 1.49 and 0.82 %, tap_settling 1.059 ns, acpr -40.06, -40.05 and
-39.93 dBc and model_agreement 0.104, 0.137 and 0.007 dB.

==================================  ===========  ===========  ===========
Row                                 tt           slow         fast
==================================  ===========  ===========  ===========
main_function (dB)                  38.11        38.18        38.46
carrier_power (dBm)                 -5.53        -9.21        -3.37
lo_feedthrough, worst sample (dBc)  -44.3        -45.1        -42.6
tap_current (%)                     1.05         1.42         0.80
tap_settling, -30 / 85 C (ns)                    1.107/1.119
oob_noise (dB)                      37.80        37.69        38.08
acpr (dBc)                          -39.56       -39.36       -39.87
model_agreement (dB)                0.042        0.196        0.027
==================================  ===========  ===========  ===========

supply_power reads 24.64 mW at tt against 24.63 mW before.

A first version kept the dump node and replaced the replica with two
devices of 1.5 quad devices each, gate on VDD, from the dump node to ifp and
to ifn. It held the quad's current as well (42.2 dB on the -6 dBFS record
against 41.9 dB for the ideal FIR), but their drains loaded the quad
sources, and the carrier of that record fell by 3.3 dB against 1.4 dB for
the split switch (scratch runs of the top bench at tt, schematic cells with
the extracted array). The split switch was kept.

1.46 Sides run on the crossed_tap fault
---------------------------------------

The first clean-clone check with the sides run of section 8.3 failed its
planted fault crossed_tap. The patch crosses tap 9's +1 and -1 inputs, so
group 0 of the sides run, tap 9 alone, put its current on ifn in its +1
state, and the run stopped with an IF current of the wrong sign instead of
giving the model a figure. oob_noise then gave no value, and signoff does
not count a row that stops as a fault caught. The sides run now reads each
state's side from the sign of its IF current, takes that pin's current and
sorts the table by it, and stops only where a group carries no current or
the same sign in both states. On a patched copy the model bench at tt then
read oob_noise 10.40 dB against the row's 20 dB (signoff sim, schematic
cells with the extracted array), and a test of a crossed tap was added.

1.47 Full swings of every tap over 1.2 ns
-----------------------------------------

The settling bench stepped every tap from dump to +1 on ricfir_core with a
resistive load on the DAC tank and ivga on ground. Stepped on ricfir as
shipped, with the VGA on the tank and on ivga, and also from +1 to -1 and
from -1 to +1, each against its own held record and counted from the clk
pin's 50 % fall, it read 1.261 ns at slow and -30 C and 1.201 ns at 85 C
for both full swings, and 1.165 / 1.117 ns from dump to +1 (signoff sim,
schematic cells with the extracted array).

A full swing moves the whole array current from one quad source to the
other. The source left without current had no device to hold its level,
which crept up by 430 mV over several nanoseconds, lifted by the LO through
the quad devices. Each tap's off switch and dump half switch see that rise
on their drains, and its displacement current reads as IF current of the
wrong sign: 0.7 to 1.0 % of tap 4's current 1.0 to 1.2 ns after the clk
fall. The vsw droop of 32 mV, 20 mV of it still there at 1.2 ns, takes a
further 0.3 to 0.5 % from the units through the tap nodes and vb (scratch
runs of the settling deck at slow and -30 C with the other nodes saved).

Each quad source now has a keep-alive sink, 8 array units on vb under a
cascode of 8 switch units on vsw, so a source that loses its taps keeps
conducting, with the gm of the quad devices at the sink's current. The cascode holds
the sink's drain at the taps' level and keeps the quad source's steps off
vb. The table below lists the attempts (settling bench at slow, schematic
cells with the extracted array; the rows without a 85 C figure are scratch
runs of the deck at -30 C on the +1 to -1 step).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Slowest step, -30 C / 85 C
   * - 1
     - Sinks of 4, 8 and 16 units a side on vb, no cascode
     - 1.141, 0.949 and 0.709 ns
   * - 2
     - Sinks of 4, 8, 12 and 16 units a side under cascodes (signoff sim
       for 4, 8 and 16)
     - 1.141 / 1.045, 0.961 / 0.877, 0.913 / 0.757 and 0.745 / 0.769 ns
   * - 3
     - 4 units a side, latch input and clock NMOS 0.2 to 0.4 um a unit
     - 1.153 ns
   * - 4
     - 8 units a side, vsw reservoir CS doubled; CS and CB doubled
     - 1.069 ns; 1.021 ns
   * - 5
     - 8 units a side, ideal vsw source (diagnostic only)
     - 0.925 ns

The sink costs carrier, because the quad's conversion gain falls as a
side's current rises (section 1.45): the rf bench at slow read -9.21,
-9.29, -9.38 and -9.54 dBm at its output for 0, 4, 8 and 16 units a side
(signoff sim, nominal, phase 1). 8 units a side was taken, the fewest tried that
kept 0.2 ns of margin at both temperatures at phase 3, where the bench then
ran. The phase sweep then found phase 1 the worse edge of the window
(section 2), and the CI run of 5563d95 reads 1.024 / 0.772 ns there, with
the +1 to -1 and -1 to +1 steps the slowest at -30 C. The faster latch and
the larger vsw reservoir did not shorten the slowest step, and with the
sink in place even an ideal vsw gains only 0.04 ns. At tt the core draws
25.41 mW against 24.6 mW and main_function reads 42.37 dB (signoff sim of
top), and the model reads oob_noise 41.75 dB, acpr -46.94 dBc and
model_agreement 0.02 dB (signoff sim of the model bench).

2. Phase window
===============

The sample clock comes from the testbench, and its phase to the LO is the
testbench parameter ``phase``, in eighths of an LO period (61.7 ps a step).
The nominal phase is 2. The switches change 0.3 to 0.5 ns after the clk
fall, so the phase decides where their change falls against the LO zero
crossings. A row must hold over at least one eighth of an LO period either
side of the nominal phase, which is phases 1 to 3.

``make phase-sweep`` runs the settling testbench at the slow corner at -30 C
and 85 C, and the rf testbench at the three locked corners without mismatch,
at phases 0 to 7. It uses signoff/ricfir.toml, so the array is the merged
extraction of build/layout/csarray.gds and every other cell is its
schematic (build/xschem/\*.spice with the SPICE levels in spice/).
benches/sweeps/tables.py wrote the tables below from those runs, made with
the logic's clock-to-output at 1.10 ns (section 1.20). The rf and settling
testbenches simulate ricfir at VGA code 0 with the VGA tank at code 1, so
carrier and LO feedthrough are taken at the IP's output, with the
pseudo-differential VGA of section 1.39, and settling is the slowest tap of
the slowest of the three steps of section 1.47 on the IP as shipped. The
same figures are kept in doc/data/phase_sweep.csv for the datasheet's plot.

The table below gives each figure at each phase. Figures that miss the limit
of their row would be marked (miss).

Settling is in ns, and carrier power (dBm) and LO feedthrough (dBc) are at the IP's output with the VGA at code 0.

=====  ==========  ==============  =============  ==========  ============  ============  =====  =======  =======
Phase  Shift (ps)  Settling -30 C  Settling 85 C  Carrier tt  Carrier slow  Carrier fast  LO tt  LO slow  LO fast
=====  ==========  ==============  =============  ==========  ============  ============  =====  =======  =======
0               0           0.738          0.762       -5.63         -9.25         -3.73  -67.1    -75.2    -66.0
1              62           1.024          0.772       -5.69         -9.38         -3.57  -66.7    -70.8    -64.7
2             123           0.999          0.950       -5.87         -9.35         -3.69  -69.5    -68.4    -67.4
3             185           0.961          0.877       -5.80         -9.22         -3.84  -63.9    -68.4    -71.5
4             247           0.731          0.755       -5.63         -9.25         -3.73  -72.0    -70.2    -65.0
5             308           1.018          0.777       -5.68         -9.38         -3.57  -69.9    -71.0    -69.2
6             370           1.004          0.944       -5.86         -9.35         -3.69  -70.0    -74.1    -64.8
7             432           0.954          0.882       -5.80         -9.22         -3.84  -66.7    -67.8    -70.7
=====  ==========  ==============  =============  ==========  ============  ============  =====  =======  =======

The window of one eighth of an LO period either side of phase 2 spans phases 1 to 3.

==================================  ============  =======  =======  =======  ==========
Figure                              Row limit     Phase 1  Phase 2  Phase 3  Worse edge
==================================  ============  =======  =======  =======  ==========
Settling, worse temperature (ns)    at most 1.2     1.024    0.999    0.961     phase 1
Carrier, worst corner (dBm)         at least -12    -9.38    -9.35    -9.22     phase 1
LO feedthrough, worst corner (dBc)  at most -30     -64.7    -67.4    -63.9     phase 3
==================================  ============  =======  =======  =======  ==========

Every row holds over the window: yes.

Every row holds at every phase, not only over the window. Settling stays
between 0.73 and 1.03 ns, the output carrier moves by less than 0.25 dB at
each corner, and LO feedthrough stays between -63.9 and -75.2 dBc. Phase 1
is the worse edge of the window for settling (1.024 ns at -30 C, the +1 to
-1 and -1 to +1 steps) and for the carrier (-9.38 dBm at slow), so the
settling and rf decks both set ``phase`` to 1, and CI runs both there. The
other decks stay at phase 2. These tables come from ``make phase-sweep`` on
commit 8aa7b71, with the keep-alive sinks of section 1.47.

Settling follows the LO period's half: phases k and k + 4 read within
0.01 ns, because the quad is double balanced. At phases 0 and 4 dump to +1
is the slowest step, at 0.73 to 0.76 ns. At every other phase the full
swings are, and at -30 C they take about 1.0 ns at phases 1, 2, 5 and 6.
LO feedthrough reads
0.8 dB worse at phase 3 (-63.9 dBc at tt) than at phase 1 (-64.7 dBc at
fast), and CI judges it at phase 1, where the row holds by 34 dB on the
nominal runs.

Before the keep-alive sinks (commit 1d80635), the settling runs stepped
only dump to +1 on ricfir_core without the VGA and read 1.07 to 1.12 ns,
the worse edge was phase 3, and the carrier at slow read -9.07 to
-9.23 dBm. Before the split dump switch and the new counts (commit b177f5d)
settling read 0.86 to 1.06 ns on the same step. On the RF DAC alone the
carrier read 2.3 to 3.3 dB higher at its own tank, and LO feedthrough
-58.3 to -71.3 dBc.

The same sweep on the first landing's schematic missed 1.2 ns at 85 C at
every phase (1.286 to 1.315 ns). The changes of sections 1.6 to 1.12 removed
that miss.

3. Crossed corners
==================

The locked corners pair the slow process with low supply, cold and
high-value passives, and the fast process with high supply, hot and
low-value passives. Each crossing below changes one of those pairings, or
skews the process at typical supply and temperature. Where a crossing names
no passives, they follow its process (wcs with ss, bcs with ff).

``make crossings`` runs the rf, taps, settling, startup, vga and vga_large
testbenches at each crossing, from benches/sweeps/crossings.toml, which
includes signoff/ricfir.toml and adds the corners. The runs are nominal,
except that tap_current takes the locked row's 30 mismatch samples and
vga_step its 10 at every crossing. The tables give the mean plus 3 sigma of
the tap error and the worst step error of the samples. Settling runs at the
crossing's own temperature, and the start-up time is the slower of the
1 us and 100 us ramps. Unit and quad Vds are the lowest in the rf window.
The netlists are those of section 2, rf simulates ricfir at VGA code 0 with
the VGA tank at code 1, and rf and settling run at the phases their decks
set.

The table below gives every figure of the RF DAC at every crossing, with
the carrier at the IP's output and at the DAC's tank. A figure that misses
the limit of its row would be marked (miss), and a run that stops working
would show no figure. tap_settling binds at the slow corner only, and the
crossings are held to the same 1.2 ns.

Carrier power is given at the IP's output (out_p, out_n) and at the DAC tank, with the VGA at code 0.

=======  =======  ========  ========  ============  ==============  ========  =============  =============  =============  =======  ============  ============
Process  VDD (V)  Temp (C)  Passives  Output (dBm)  DAC tank (dBm)  LO (dBc)  Tap error (%)  Settling (ns)  Start-up (us)  IT (mA)  Unit Vds (V)  Quad Vds (V)
=======  =======  ========  ========  ============  ==============  ========  =============  =============  =============  =======  ============  ============
ss          1.14        85       wcs         -6.78           -5.06     -78.3           0.76          0.772           0.48    11.09         0.246         0.211
ff          1.14        85       bcs         -5.09           -4.37     -71.1           0.70          0.733           0.27    14.72         0.220         0.185
ff          1.32       -30       bcs         -5.10           -5.22     -71.9           1.14          0.637           0.00    10.77         0.225         0.147
ss          1.14       -30       bcs         -8.46           -6.64     -67.8           1.17          0.724           0.25     9.29         0.296         0.225
ff          1.32        85       wcs         -4.02           -3.93     -60.9           0.75          0.733           0.43    12.57         0.213         0.161
sf          1.20        27       typ         -5.77           -4.83     -70.7           0.92          0.626           0.01    10.93         0.264         0.182
fs          1.20        27       typ         -5.64           -5.01     -64.3           0.93          0.699           0.21    10.87         0.201         0.159
=======  =======  ========  ========  ============  ==============  ========  =============  =============  =============  =======  ============  ============

The VGA step error is the worst of 10 mismatch samples. Compression and the VGA's output carrier are from one nominal run on the DAC's full-scale waveform.

=======  =======  ========  ========  ===============  ================  =================
Process  VDD (V)  Temp (C)  Passives  Step error (dB)  Compression (dB)  VGA carrier (dBm)
=======  =======  ========  ========  ===============  ================  =================
ss          1.14        85       wcs            0.300             0.015              -6.62
ff          1.14        85       bcs            0.319             0.248              -4.93
ff          1.32       -30       bcs            0.314             0.045              -5.20
ss          1.14       -30       bcs            0.339            -0.119              -8.45
ff          1.32        85       wcs            0.363             0.302              -4.02
sf          1.20        27       typ            0.294            -0.051              -5.71
fs          1.20        27       typ            0.294             0.058              -5.45
=======  =======  ========  ========  ===============  ================  =================

Every crossing ran, printed all its figures and met every row. The carrier
at the output is at least -8.46 dBm (ss, 1.14 V, -30 C, bcs), LO
feedthrough at most -60.9 dBc, the tap error at most 1.17 %, settling at
most 0.772 ns (ss, 1.14 V, 85 C) and the VGA's step error at most
0.363 dB. vga_large raised the VGA's input by 3 dB or more at every
crossing (section 1.38), and the compression reaches 0.302 dB at ff,
1.32 V, 85 C, wcs. Settling now runs at phase 1 on the three steps of
section 1.47, where no crossing is as slow as the slow corner at -30 C.
These tables come from ``make crossings`` on commit 230fded, with the
keep-alive sinks of section 1.47. On commit 1d80635, before them and with
the dump to +1 step alone at phase 3, settling read at most 1.119 ns, the
carrier at least -8.31 dBm and LO feedthrough at most -61.9 dBc. On commit
b177f5d, before the split dump switch and the unit counts of section 11,
settling read at most 1.059 ns and the tap error at most 1.37 %. With the
split-tail VGA the compression reached 0.983 dB at ss, 1.14 V, 85 C on the
lighter drive of section 1.38.

On the first landing's schematic settling missed 1.2 ns at ss, 1.14 V, 85 C
(1.288 ns) and at ff, 1.14 V, 85 C (1.423 ns). Both meet the row with the
switch cell and bias of sections 1.6 to 1.12, so no crossing stays open.

4. Solver setting
=================

CI runs ngspice with reltol=2e-3 and the default trapezoidal rule, set once
under [spice] in signoff/ricfir.toml, except where a deck says otherwise. ``make solver-check`` runs the rf and
top testbenches at tt with that setting, and again from a scratch copy of
the configuration (build/sweeps/solver/ricfir_tight.toml) that differs only
in reltol=1e-4. A figure in dB that moves by more than 0.5 dB means that CI
must take the tighter setting.

The table below compares the two runs. The figures are from the first
landing's schematic with the resized units (the design before sections 1.6
to 1.15), written by benches/sweeps/tables.py.

===================================  ===========  ===========  ==========
Figure                               reltol 2e-3  reltol 1e-4  Difference
===================================  ===========  ===========  ==========
rf.carrier_dbm (dBm)                      -4.416       -4.396      +0.020
rf.lo_feedthrough_dbc (dBc)               -64.35       -66.36       -2.01
top.oob_suppression_db (dB)                38.31        38.40       +0.09
top.carrier_dbm (dBm)                     -6.998       -6.978      +0.020
top.window_offset_samples (samples)        0.102        0.113      +0.011
top.supply_mw (mW)                        23.420       23.414      -0.006
===================================  ===========  ===========  ==========

Figures in dB that move by more than 0.5 dB: rf.lo_feedthrough_dbc.

LO feedthrough moves by 2.0 dB, so the rf testbench takes reltol=1e-4. The
line sits more than 30 dB under its -30 dBc limit, where a small error in a
nearly cancelled line shows as a large change in dB. The carrier, the
out-of-band suppression, the window offset and the supply power move by at
most 0.09 dB, 0.011 sample and 0.006 mW, so the top testbench keeps CI's
setting. The tighter setting costs 1.9 times the CPU time of the rf
testbench and 3.1 times that of the top testbench (2304 s against 749 s,
wall time of a single-thread run), which would put top near 38 CPU minutes a
corner.

The check was repeated on the final design for the rf testbench alone, at
tt and phase 2 without mismatch (signoff sim of scratch copies of
benches/rf.sp that differ only in their solver options, merged extraction
of the array). LO feedthrough read -58.9 dBc at reltol=2e-3, -58.9 at 2e-4,
-58.4 at 5e-4, -63.5 at 1.5e-4, -62.7 at 1e-4 (also with a 10 ps maximum
step) and -63.2 at 5e-5, and -53.7 dBc with the gear rule at 1e-3, while the
carrier stayed within 0.14 dB. The figure jumps between 2e-4 and 1.5e-4 and
then holds within 0.8 dB, so the rf testbench takes the setting that the
check names, reltol=1e-4, which benches/rf.sp sets with ``.options`` after
the common setting. It takes about 115 CPU s a run against 66 s.

5. Window of the top measurement
================================

The top testbench measures 64 samples from the clk fall that follows the
rise registering code 48. The measurement times the transistor output
against the ideal output (the code record through the unit counts of the
FIR) from the phase of the noise-band bins on both sides of the carrier, and
fails the run when the two are more than a quarter sample apart. At tt the
output lags the window by 0.102 samples with CI's setting and by 0.113 with
reltol=1e-4 (runs of section 4).

The band counts each edge bin by its share inside 20 to 60 MHz, so bins 5
and 15 of the 64-sample record count 0.448 and 0.655 of their power. A line
less than one bin (3.96 MHz) from an edge is split by the rectangular window
itself. A line at 20.5 MHz counts 0.46 of its power in this record, and one
at 61 MHz counts 0.45. With 64 IF periods (256 samples) the same lines count
0.86 and 0.09.

The table below gives the out-of-band suppression with the edge bins taken
by their centre, as before, and by their overlap. The top testbench figure
is from the run of section 4 with CI's setting (schematic, commit 1b95617),
and the coefficient design's figures are from the model
(python -m ricfir.coefficients on the committed tone, and the 32768-sample
run of its tests).

==============================================  =========  ==========
Suppression (dB)                                By centre  By overlap
==============================================  =========  ==========
Top testbench at tt                                 38.58       38.31
Coefficient design, committed record                 38.9        38.6
Coefficient design, mean of 511 records              38.4        37.9
==============================================  =========  ==========

The first version of the offset estimate used every bin out to 60 MHz. On
the top run at tt it found a coherence of 0.72 against the 0.8 that the
measurement asks for, and failed the run. In the two bins either side of
the carrier (4 and 8 MHz) the output differed from the ideal output by 6 to
11 dB in power, with phases unrelated to it. Slow drift of the bias (R15) would do this, but it was not
traced. The estimate now uses the noise band alone, where the coherence is
0.994.

With the split dump switch of section 1.45 and the unit counts of section
11 the output lags the code window by more. The top testbench of the
clean-clone run on commit 1d80635 reads a window offset of 0.196, 0.230 and
0.157 sample at tt, slow and fast, against 0.08 to 0.12 sample before, so
the measurement's quarter-sample limit is 0.02 sample away at slow. A
slower crossing could make the measurement refuse its record rather than
judge it. The testbench's window was not moved toward the circuit's delay
in this change, and the top testbench was not run at the crossings.

6. Cost of the sweeps
=====================

The phase sweep and the crossings were planned to stay under 60 CPU
minutes together. ``make sweep-cost`` writes the table below from the CPU
time that each target logs for its signoff sim runs (user and system time).
The phase sweep ran with -j 4 on 8 cores, beside a run of the top
testbench for its first 15 minutes, and the crossings ran
after it with -j 4 on its own (phase sweep on commit 8aa7b71, crossings on
commit 230fded).

=========  =========  =============  ====  =========  ===========
Sweep      Bench      Runs in        Runs  CPU (min)  Per run (s)
=========  =========  =============  ====  =========  ===========
phase      settling   settling         16       43.3          162
phase      rf         rf               24       24.7           62
crossings  rf         rf                7        7.7           66
crossings  taps       taps            210       16.0            5
crossings  startup    startup          14        1.7            7
crossings  settling   settling_hot      3        9.1          182
crossings  settling   settling_cold     2        6.5          195
crossings  settling   settling_room     2        6.5          196
crossings  vga        vga              70        0.7            1
crossings  vga_large  vga_large         7        8.5           73
=========  =========  =============  ====  =========  ===========

The phase sweep and the crossings take 124.7 CPU minutes together, against 60.

The budget is missed by 65 minutes. The settling testbench takes 65 of the
125 minutes (23 runs at about 170 s), three times its earlier cost, since
it simulates the IP with the VGA and runs five records, three steps and two
held states, where it ran two. The rf testbench takes 32 minutes (31 runs
at about 62 s) at reltol=1e-4 (section 4), and the 210 mismatch runs of the
taps testbench at the crossings take 16. Running the taps testbench
nominally at the crossings would save about 15 minutes, but tap_current is
a 3-sigma row and a nominal run says nothing of it. Both targets stay as
they are, and the miss is listed in signoff/pending.

7. ACLR of the ideal DACs
=========================

The acpr rows judge the model, and the ideal DACs below give the figure
that quantization noise alone allows. ``python -m ricfir.aclr`` feeds the
W-CDMA-like signal at -9 dBFS rms through the modulator and measures the
ACLR at 5 MHz of the codes through one ideal tap, and of the same codes
through the ideal FIR of the design's unit counts. The table below gives
the worse side of each at three seeds, for the loop of section 10 and for
the earlier loop of (1 + z^-2)^2 (Python on the package, commit f4cdc87
and its parent).

=====================================  ======  ======  ======
Record                                 Seed 1  Seed 2  Seed 3
=====================================  ======  ======  ======
Samples                                2^18    2^18    2^18
Input signal (dBc)                     -97.7   -97.6   -97.5
One ideal tap (dBc)                    -43.1   -43.1   -43.1
Ideal FIR (dBc)                        -47.1   -47.2   -47.1
One ideal tap, (1 + z^-2)^2 (dBc)      -35.4   -35.6   -35.5
Ideal FIR, (1 + z^-2)^2 (dBc)          -39.5   -39.5   -39.6
=====================================  ======  ======  ======

With the NTF zeros at fs/4 +- 4.73 MHz the unfiltered DAC meets the
-36 dBc of the acpr row by 7 dB, and the ideal FIR, 3.1 dB down at 5 MHz,
meets the -40 dBc stretch row by 7 dB. The earlier loop rose as the fourth
power of the offset into the adjacent channel, which reaches 6.9 MHz from
fs/4, and missed the stretch row by half a dB even when ideal. The
quantization noise changes little with the level, so the ratio improves
with it: at -6 dBFS rms the ideal FIR reads -49.4 dBc and one tap
-45.3 dBc, and at -3 dBFS rms -50.3 and -46.3 dBc (seed 1, 2^17 samples).


8. Real-number model
====================

The model (model/ricfir_dac.sv) runs in Icarus around the unchanged
ricfir_taps, and model/ricfir_model_tb.sv feeds it a code file and writes
its output. At each clk fall every tap adds its signed weight to the quad
source that it feeds, and each pin also carries its share of the dumped
current (half of it since section 1.45). Each side's sum is corrected for
the taps' output conductance against the quad-source level that the pin
current sets, and is then scaled by that side's own conversion gain at the
pin current, as a ratio to the held run's gain (section 8.3). Each change
of the IF current (ifp less ifn), now complex, follows the measured
settling shape over 16 points a sample (section 8.5). The DAC's envelope about fLO is the IF current
through a one-pole model of the tank, unity at fLO, times the conversion
gain, plus the LO feedthrough phasor. A hard-switched quad turns a held IF
current I into a line of (4/pi) I Z at fLO and an IF tone of peak I1 into
(2/pi) I1 Z at the carrier, so the gain taken at fLO carries the carrier's
factor without a separate one. That envelope, d, is the voltage at the
DAC's tank, and the tank of the model is the DAC's tank as the quad and the
VGA's input load it. The VGA stage (model/ricfir_vga.sv, section 8.1) turns
d into the envelope at out_p, out_n, which is the model's output. The
bench's transistor run of the full-scale tone also meters the vdd pin of
every block of the core, for the datasheet's supply table.

The command bench ``model`` (benches/model/run.py) takes every parameter
from runs of ricfir_core and of the VGA at the corner, through a copy of
the core with 0 V sources between the quad's ifp and ifn pins and their
nets. It writes the parameters to ricfir_dac_params.svh and
ricfir_vga_params.svh in its run folder. The table below lists the runs.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
   * - Tap weights, and the quad-source level of each weight
     - DC sweep, clk low, LO static, one tap at +1 at a time (static.sp)
   * - Quad-source level against its current
     - Same sweep, taps 0 to k at +1
   * - Output conductance
     - Every tap at +1, tap side of ifp moved by -20, 0 and +20 mV
   * - Tank resonance and Q
     - AC run, differential current into the outputs, every tap at +1
   * - Switch timing
     - Transient, every tap from dump to +1 with LO and clock running, IF
       current averaged over one LO period at 96 points from the clk fall
       (held.sp)
   * - Conversion gain and LO feedthrough
     - Same run, fLO phasors over one sample held at +1 and one at -1
   * - Conversion gain of a quad side against its current
     - Transient, five groups of taps each at +1 for a sample, then at
       -1, LO and clock running, fLO phasors over the last half of each
       sample (sides.sp, section 8.3)
   * - Share of the dumped current in each quad pin
     - State sweep, every tap at dump
   * - Common mode at 2 fLO per ampere in the quad
     - Same run and samples, 2 fLO phasor of (dac_p + dac_n) / 2 over the
       current into ifp and ifn together
   * - VGA gain and mixing against the DAC tank amplitude
     - Transient runs of the vga, tank and bias cells alone at code 0
       (vga_table.sp, section 8.1)
   * - Output tank resonance and Q
     - AC run of the same cells, differential current into out_p, out_n
   * - Transistor carrier for model_agreement
     - The rf bench's stimulus, phase and window, at CI's reltol (tone.sp)

8.1 VGA stage
-------------

The stage holds the VGA at its top step and the output tank. At each model
point it takes the DAC tank's envelope d and the common mode c at 2 fLO on
the same tank, and forms the output envelope y:

::

   a    = |d|
   c    = kappa q
   x    = G(a) d + B(a) c d*
   y[n] = p y[n-1] + (1 - p) x[n],     p = exp(s T)
   s    = -pi f0 / Q + j 2 pi (f0 - fLO)

Here q is the quad's whole current (ifp and ifn added, through the same
settling shape as the IF current), kappa the common mode per ampere from
the held run, T one model point (a 32nd of a sample), and f0 and Q the
output tank's resonance and Q. G is the VGA's gain and B its mixing of the
common mode with the conjugate of the carrier (section 1.36). Both are
complex, and the stage interpolates each linearly in a, magnitude and
unwrapped phase apart. Below the table's first amplitude the first entry
holds. An amplitude beyond its last entry stops the model with an error.

Each entry of the table comes from two transient runs of the vga cell at
code 0 behind the DAC tank (the tank cell at the IP's tune code, loaded by
the VGA's on-chip load and divider), with the output tank at the IP's code
and the 100 ohm, 150 fF load. Each run starts from the operating point and
drives a carrier of peak current I sin(wt) at 1963.656 MHz into the tank
nodes, and a common-mode current at 2w into both, sized from AC runs of the
same cells so that ``c = rho d^2 / |d|`` in one run and
``c = -rho d^2 / |d|`` in the other. rho is the held run's ratio of the
common mode to the differential carrier, or 0.02 at its phase where the DAC
makes less, so that the pair still parts B from G. Over carrier periods 8
to 16 each run gives the phasors d and y at the carrier and c at 2w, and
the two runs solve ``y = g d + b c d*`` for g and b. The entry's amplitude
is the mean ``|d|`` of the pair.

The 24 carrier currents rise in equal steps to ``1.6 E / |Z|``, with Z the
DAC tank's impedance at the carrier and ``E = |K| sum|w_k| + |F|`` the
largest DAC tank envelope that the model can make (every tap's current on
one side at the conversion gain K, with the feedthrough F), which the
full-scale tone's bursts reach. The bench fails if the last amplitude is
under 1.5 E. g and b hold the output tank's response at the carrier, which
the stage's pole puts back, so each is divided by that filter's own response
there:

::

   G(a_k) = g_k / r,    B(a_k) = b_k / r,    r = (1 - p) / (1 - p exp(j 2 pi fIF T))

At small signal and with no common mode the model's carrier is then exactly
g_1 d. The bench prints
vga_loss_db, the table's small-signal gain ``20 log10 |g_1|`` less the model's
gain from the DAC tank to the output on the full-scale tone, and
transistor_vga_loss_db, the same on the transistors. The 48 runs take 33
to 35 CPU s a corner, and the stage doubles the 10 s of each long Icarus
run (section 8.2).

8.2 Figures
-----------

The model's figures use the -3 dBFS tone of the modulator at seed 1 (the
committed record extended to 2^14 samples) and the W-CDMA-like signal at
seed 1, 2^14 samples each after 48 samples of fill. The table below gives
the figures of ``signoff sim signoff/ricfir.toml model`` at each corner
(model against schematic cells with the merged extraction of the array).

==========================================  =======  =======  =======
Figure                                      tt       slow     fast
==========================================  =======  =======  =======
oob_suppression_db (dB)                       38.37    38.54    38.24
acpr_dbc, worse side (dBc)                   -40.17   -40.15   -40.03
carrier_dbm, model (dBm)                      -6.51   -10.31    -4.18
Carrier on transistors (dBm)                  -6.66   -10.54    -4.25
carrier_error_db (dB)                         0.155    0.226    0.068
dac_carrier_error_db (dB)                     0.046    0.083    0.045
vga_loss_db, model (dB)                        0.93     1.32     0.67
transistor_vga_loss_db (dB)                    1.04     1.46     0.78
VGA small-signal gain, table (dB)             -1.27    -2.44    -0.53
VGA small-signal gain, chain AC (dB)          -1.26    -2.43    -0.52
Common mode at 2 fLO, rho (dB)                -28.1    -21.5    -44.3
Sum of tap weights (mA)                       10.97     7.56    15.70
Output conductance (%/V)                       1.64     2.72     1.47
Delay, clk fall to 50 % (ns)                  0.263    0.357    0.200
Conversion gain (ohm)                          55.1     61.6     45.1
Tank resonance (MHz)                           1913     1854     1978
Tank Q                                         0.92     1.04     0.80
One-pole tank at the carrier (dB)             0.047    0.056    0.040
Output tank resonance (MHz)                    1839     1793     1891
Output tank Q                                  1.03     1.06     1.00
Last table amplitude (V)                      0.944    0.739    1.078
DAC tank envelope peak, full scale (V)        0.604    0.468    0.708
CPU of the bench, before the VGA stage (s)      113      147      117
CPU of the bench (s)                            167      181      171
==========================================  =======  =======  =======

The DAC's part of the carrier error is mostly the one-pole tank. The loaded
tank has a Q near 1, and the one pole from its resonance and phase slope
puts the carrier about 0.05 dB higher against fLO than the AC run does. The
VGA's part is loss that the model leaves out, 0.11 to 0.14 dB at the three
corners. The common mode under 3 GHz (0.05 dB at slow in section 1.36) and
the slow drift of the tails' bias (section 1.35) are the candidates. The
CPU rows give the whole signoff sim of the bench, run one corner at a time
before and after the VGA stage, with other jobs sharing the machine (load
1.5 to 4.8 on 8 cores). Repeated runs of the same bench differed by up to
15 %.

The figures above were taken on the split-tail VGA of section 1.33. The
table below gives the same bench on the pseudo-differential VGA of
section 1.39, from the clean-clone CI run of commit 05a4b74 (model against
schematic cells with the merged extraction of the array). The VGA's loss
falls to a tenth, and the VGA stage adds less than 0.1 dB to the DAC's
out-of-band figure and ACLR.

==========================================  =======  =======  =======
Figure                                      tt       slow     fast
==========================================  =======  =======  =======
oob_suppression_db (dB)                       37.94    37.96    37.95
acpr_dbc, worse side (dBc)                   -40.06   -40.05   -39.93
carrier_dbm, model (dBm)                      -5.53    -9.10    -3.37
Carrier on transistors (dBm)                  -5.63    -9.24    -3.37
carrier_error_db (dB)                         0.104    0.137    0.007
dac_carrier_error_db (dB)                     0.035    0.076    0.087
vga_loss_db, model (dB)                        0.06     0.14     0.11
transistor_vga_loss_db (dB)                    0.12     0.20     0.19
VGA small-signal gain, table (dB)             -0.64    -1.74     0.07
VGA small-signal gain, chain AC (dB)          -0.64    -1.74     0.06
Common mode at 2 fLO, rho (dB)                -30.8    -25.5    -50.6
Tank resonance (MHz)                           1780     1726     1840
Output tank resonance (MHz)                    1838     1793     1889
Last table amplitude (V)                      0.888    0.679    1.030
DAC tank envelope peak, full scale (V)        0.564    0.428    0.675
CPU in the simulators (s)                       176      209      174
==========================================  =======  =======  =======

The table below gives the models of the VGA that were tried, each from a
signoff sim of the model bench at each corner (model against schematic
cells with the merged extraction). The first row is the model before the
VGA stage, with the VGA's small-signal gain from the AC run of the chain.
Attempt 3 reran the VGA's block run at slow with 48 amplitudes and the
model's full-scale tone on the same parameters, outside signoff.

=======================================  =====================  ==================  =========================
Model of the VGA                         carrier_error_db (dB)  vga_loss_db (dB)    acpr_dbc (dBc)
                                         tt / slow / fast       tt / slow / fast    tt / slow / fast
=======================================  =====================  ==================  =========================
Small-signal gain at the carrier         1.089 / 1.559 / 0.742  none                -39.91 / -39.93 / -39.91
Table of G, differential carrier alone   0.285 / 0.659 / 0.087  0.80 / 0.89 / 0.65  -40.03 / -40.05 / -40.02
1: table of G with rho's common mode     0.171 / 0.245 / 0.079  0.90 / 1.28 / 0.66  -40.02 / -39.92 / -40.02
2: G and B, c from the quad current      0.155 / 0.226 / 0.068  0.93 / 1.32 / 0.67  -40.17 / -40.15 / -40.03
3: as 2 with 48 amplitudes               slow 0.226             slow 1.32           not run
=======================================  =====================  ==================  =========================

Attempt 1 drove each run with the held run's common mode and folded its
effect into G, as if c were always ``rho d^2 / |d|``. That holds for the
full-scale tone, whose envelope keeps one phase, but it turns the mixing
into an AM-AM of the W-CDMA-like signal, whose common mode follows the quad
current and not ``|d|``, and acpr at slow moved by 0.13 dB. Attempt 2 carries
c from the quad current and keeps B apart, and stays. Attempt 3 shows that
24 amplitudes suffice. The table's AM-PM is 3 degrees over its range at
slow.

acpr reads 0.1 to 0.25 dB better at the output than at the DAC tank, where
it reads -39.93 dBc at slow. The W-CDMA-like record's envelope at the DAC
tank peaks at 0.47 E (the FIR output of the package peaks at 127 of 270
units), 6.5 dB under the full-scale tone's bursts, where the table's loss
is about 0.2 dB at slow. The same DAC tank envelope through the table's
magnitude alone, outside the model, moves the worse side by 0.11 dB at
slow, and the mixing term and the output tank give the rest.

The slow drift of vb (section 1.8) gets no term of its own. The memory of
the code history that R15 of the design review describes went with the
series resistor on vb (section 1.7). What section 1.8 still shows is a
drift of 0.05 % that follows the LO start at t = 0, a start-up transient
that the model's records, which stand for steady operation, do not
contain. A held run of
30 samples at tt, outside the bench, dumped every tap for ten samples and
then stepped them all to +1. While dumped, the array current held within
0.0002 % from the LO start on. After the step the LO-averaged IF current
crept up by 0.026 % over nine samples, 0.019 % of it in the first, and then
held within 0.001 %. The step shape spans three samples and so carries most
of the creep. The bench prints how far the +1 window, the sample after the
shape, lies from the shape's last sample: -0.001, -0.003 and +0.009 % at
tt, slow and fast.

The fault crossed_tap crosses sw_p and sw_n of tap 9 in ricfir_core.spice.
The DC sweep then reads tap 9's weight as -1.26 mA, and the model gives
10.9 dB of suppression against 38.4 dB (signoff sim of a patched copy at
tt), where the ideal FIR with that tap negated gives 10.5 dB. The VGA
stage's AM-AM lifts both by about 0.4 dB. The transistor and model
carriers of that copy lie 0.11 dB apart. Before the VGA stage, the faults
check of signoff, run on a scratch configuration with ``--only faults``,
failed oob_noise at all three corners with 10.51 to 10.52 dB. Its clean
baseline, which reruns every row, was stopped before it finished.

``make acpr`` runs the bench at every corner with the W-CDMA-like record
of 2^17 samples, which the bench now takes by default (section 8.5). The
table below gives its figures on commit 40ba1f1, with the modulator loop of
section 10, the unit counts of section 11, the split dump switch of section
1.45 and the model's side gains, so ACLR is taken at the IP's output
through the VGA stage (model, parameters from schematic cells with the
extracted array).

======  ================  ===================  =================  ===================  =======  ================  ==================
Corner  ACLR 5 MHz (dBc)  Lower / upper (dBc)  ACLR 10 MHz (dBc)  Lower / upper (dBc)  EVM (%)  Suppression (dB)  Carrier error (dB)
======  ================  ===================  =================  ===================  =======  ================  ==================
tt                -46.76      -46.83 / -46.76             -39.23      -40.06 / -39.23     2.40             41.70               0.030
slow              -46.29      -46.35 / -46.29             -39.20      -40.00 / -39.20     2.40             41.60               0.168
fast              -47.01      -47.15 / -47.01             -39.32      -40.16 / -39.32     2.41             42.05               0.036
======  ================  ===================  =================  ===================  =======  ================  ==================

The acpr row holds by 10 dB and the stretch row by 6 dB at every corner.
The ideal FIR of the same codes reads -47.35 dBc at 5 MHz and -39.51 dBc
at 10 MHz (``python -m ricfir.aclr``), so the model lies within 1.1 dB of
it at 5 MHz and 0.3 dB at 10 MHz. The three corners took 781 CPU s, 258 s
a corner, of which the W-CDMA-like record took 88 to 92 s and the sides run
44 to 46 s. With the earlier loop, counts and dump path the same target
read -39.62, -39.66 and -39.46 dBc on commit 1181b78.

``make model-check`` runs the model and the top bench at tt on the same
64-sample windows of five records written by the modulator into
tests/cases, the committed -3 dBFS tone (seed 1) and tones at -6, -1, -9
and -12 dBFS (seeds 2 to 5). Section 8.3 gives its figures.

8.3 Level-dependent loss
------------------------

Before the split dump switch of section 1.45, the transistors followed the
ideal FIR of the same codes on the -3 and -1 dBFS records of the model check
but lost about 3.7 dB of suppression on the -6 dBFS record, where the top
measurement refused the window (coherence 0.63 against 0.8). The model then
followed the ideal FIR within 0.1 dB on all three. The table below gives the
three records (top bench at tt, schematic cells with the extracted array,
the -6 dBFS figure read without the coherence check).

===========  =========  ===========  =========
Record       Ideal FIR  Transistors  Coherence
===========  =========  ===========  =========
tone_m3dbfs      38.58        38.01       0.97
tone_m6dbfs      41.93        38.18       0.63
tone_m1dbfs      36.59        37.68       1.00
===========  =========  ===========  =========

The error was taken as the transistor output less the ideal FIR output of
the same codes, both as spectra about the carrier over 4 to 60 MHz either
side, the ideal timed by the top measurement's delay search and scaled to
the transistor carrier. Each code pattern below was then fitted to the
error by least squares with one complex coefficient, and the table gives
the share of the error power that the fit removes. S is the quad's whole
current, the FIR of the codes' magnitudes, and y the FIR output. A
regressor of random numbers removes about 0.03.

=======================================  =======  =======  =======
Pattern                                  -6 dBFS  -3 dBFS  -1 dBFS
=======================================  =======  =======  =======
Error over 4 to 60 MHz (dBc)              -22.9    -27.9    -47.2
Ideal FIR residual, same bins (dBc)       -32.2    -31.2    -33.8
S times y                                 0.977    0.990    0.749
S alone (and the dump count)              0.013    0.001    0.006
Taps entering a signal state from dump    0.107    0.452    0.203
Taps leaving a signal state into dump     0.250    0.369    0.188
Taps changing sign                        0.091    0.140    0.164
Every change of state                     0.121    0.291    0.640
Best single tap's own code                0.013    0.116    0.075
=======================================  =======  =======  =======

The error envelope about the carrier also follows the low-frequency part of
S in time, with a correlation of 0.99 and 1.00 on the -6 and -3 dBFS
records. On the -1 dBFS record the error lies 13 dB under the FIR's own
residual and no pattern stands out.

Each run in the table below changed one thing in a copy of the project and
ran the top bench at tt on the -6 dBFS record (scratch runs, schematic cells
with the extracted array). The quad current was held by ideal current
sources that drew the dumped current again from ifp and ifn, half each. vsw
and vb came from ideal sources held at their operating points. The same
gate drive replaced every cell's latches and drivers by ideal latches
driving the switch gates from vsw with 100 ps and 125 ps edges at one delay
after the clk fall. The ideal dump node followed the mean quad-source level
through a 20 ns filter, and the ideal LO drove the quad gates with sines at
the buffer's amplitude, phase and level. The error columns give the error
power 4 to 28 and 20 to 60 MHz either side of the carrier with its change
against the first row, and the last column the share that S times y
removes.

========================  ===========  =========  =============  =============  =====
Change                    Suppression  Coherence  4 to 28 MHz    20 to 60 MHz   S y
                          (dB)                    (dBc)          (dBc)
========================  ===========  =========  =============  =============  =====
None                            38.18       0.63  -23.0          -33.7          0.98
Quad current held               42.08       1.00  -47.1 (-24.1)  -57.7 (-24.0)  0.39
Stiff vsw                       38.22       0.63  -23.0 (0.0)    -33.8 (-0.1)   0.98
Stiff vb                        38.16       0.63  -23.0 (0.0)    -33.7 (0.0)    0.98
Same gate drive                 37.94       0.60  -22.7 (+0.3)   -33.4 (+0.3)   0.98
Ideal dump node                 38.15       0.62  -23.0 (0.0)    -33.7 (0.0)    0.98
Ideal LO at the gates           37.88       0.61  -22.4 (+0.6)   -33.3 (+0.4)   0.97
Split dump switch               41.90       1.00  -46.1 (-23.1)  -54.9 (-21.1)  0.68
========================  ===========  =========  =============  =============  =====

Only the run that holds the quad's current removes the error, and the ideal
LO leaves it, so the loss comes from the quad itself. Each pair's conversion
gain follows its own current, and the dump codes move that current. The
last row is the fix of section 1.45. The sides run of the model bench measures that
gain. Groups of taps each hold +1 for a sample and then -1, and the ratio
of the fLO phasor to the IF current over the last half of each sample gives
the gain of the side that the group feeds. The table below gives it at tt
before the split dump switch, from a first version of the run with eight
groups of 8 to 270 units, as a ratio to the gain with every tap on one
side.

============  =========  ===========
Side current  Gain       Phase
(mA)          (dB)       (degrees)
============  =========  ===========
0.32              +3.07         1.2
1.26              +2.46         8.9
2.52              +1.80        10.2
3.69              +1.33         8.7
4.87              +0.98         6.9
5.85              +0.76         5.4
6.82              +0.57         4.1
10.95              0.00         0.0
============  =========  ===========

The model now scales each side's current by this ratio at that side's pin
current, linear in magnitude and phase between entries. On the circuit
before the split it read 38.31, 39.23 and 37.68 dB on the -3, -6 and -1 dBFS
records, within 0.30, 1.05 and 0.01 dB of the transistors (scratch run of
the model bench at tt, the -6 dBFS figure read without the coherence
check), where the ideal FIR, which the model without the term followed
within 0.1 dB, lies 0.57, 3.75 and 1.09 dB from them. The residual of
the -6 dBFS record falls from -22.9 to -35.2 dBc. The same model put acpr
at -28.0 dBc at tt, where the model without the term read -40.1 dBc. A top
run at tt on 64 samples of the W-CDMA-like codes at seed 1 confirmed it.
The transistor output departed from the ideal FIR by -20.3 dB of its power
within 60 MHz of the carrier, and from the model's prediction by -34.9 dB.
The acpr row was therefore missed on transistors, and only the model's lack
of the mechanism hid it.

With the split dump switch both quad pins carry half the dumped current, so
the side currents stay between half and all of the array current, and the
ratio moves them together. The table below gives the model check after the
change, with half switches of 1.32 um a unit (model and top bench at tt,
schematic cells with the extracted array).

===========  =========  =====  ===========  =============  ===================  ===================
Record       Ideal FIR  Model  Transistors  Model - ideal  Transistors - ideal  Model - transistors
===========  =========  =====  ===========  =============  ===================  ===================
tone_m3dbfs      38.58  38.48        38.11          -0.11                -0.48                +0.37
tone_m6dbfs      41.93  41.93        41.91          -0.00                -0.02                +0.01
tone_m1dbfs      36.59  36.28        35.66          -0.30                -0.92                +0.62
===========  =========  =====  ===========  =============  ===================  ===================

Every record now passes the top measurement's coherence check, and the
model lies within 0.62 dB of the transistors. The -1 dBFS record lost 2.0 dB
against the circuit before the split, where the gain that fell with the
side current had lowered its noise by chance, and the modulated carriers
lie 1.3 to 1.4 dB lower, because both pairs now carry at least half the
array current. The full-scale tone keeps its carrier, since its +1 and -1
states dump nothing. The model bench at tt reads 37.80 dB of suppression,
-39.56 dBc of acpr and 0.042 dB of carrier error, and its side table falls
to -0.36 dB and -2.2 degrees at the lowest group against every tap's.

The sides run adds 11.5 samples of transient to the bench, about 60 s at
tt. The whole bench took 218 CPU s in its simulators and 232 s in all at
tt, against 176 s in its simulators before (signoff sim, other jobs sharing
the machine). The first version of the run, with eight groups, took 87 s
and brought the bench to 296 s, at the 5-minute budget, so the groups were
cut to five.

With the modulator loop of section 10, the unit counts of section 11 and
the model at 16 points a sample, ``make model-check`` on commit 40ba1f1
gives the table below (model and top bench at tt, schematic cells with the
extracted array). It took 45 CPU minutes for the five top runs and the
model bench.

============  =========  =======  ===========  =============  ===================  ===================
Record        Ideal FIR    Model  Transistors  Model - ideal  Transistors - ideal  Model - transistors
============  =========  =======  ===========  =============  ===================  ===================
tone_m3dbfs       43.15    42.85        42.35          -0.30                -0.80                +0.50
tone_m6dbfs       39.83    39.80        39.70          -0.03                -0.12                +0.10
tone_m1dbfs       39.25    39.10        38.51          -0.16                -0.75                +0.59
tone_m9dbfs       40.45    40.46        40.15          +0.01                -0.29                +0.30
tone_m12dbfs      43.17  refused      refused           none                 none                 none
============  =========  =======  ===========  =============  ===================  ===================

The model lies within 0.59 dB of the transistors on the four records that
the measurement accepts. On the -12 dBFS record the measurement refuses
both the model's and the transistors' window before it compares them,
because in the 64-sample window of the unfiltered codes a noise line 43.5
MHz under the carrier is stronger than the carrier itself (the line
check of python/ricfir/measure.py). A -12 dBFS tone carries 0.031 of power
against about 0.03 of the 1.5-bit codes' shaped noise in one 3.96 MHz bin
that far from fs/4, so a 64-sample window cannot resolve that record. The
ideal FIR figure of that row comes from the package's own computation,
which takes the carrier bin by its frequency. A longer top window would
resolve it, at about three times the cost of a top run for 256 samples.
The check therefore stands at four records, and make model-check exits
with an error that names the refused record.

With the keep-alive sinks of section 1.47, ``make model-check`` on commit
230fded gives the table below (model and top bench at tt, schematic cells
with the extracted array). It took 58.5 CPU minutes for the five top runs
and the model bench, run with -j 6 on 8 cores.

============  =========  =======  ===========  =============  ===================  ===================
Record        Ideal FIR    Model  Transistors  Model - ideal  Transistors - ideal  Model - transistors
============  =========  =======  ===========  =============  ===================  ===================
tone_m3dbfs       43.15    42.90        42.37          -0.25                -0.78                +0.53
tone_m6dbfs       39.83    39.83        39.73          -0.00                -0.09                +0.09
tone_m1dbfs       39.25    39.15        38.71          -0.10                -0.55                +0.44
tone_m9dbfs       40.45    40.47        40.20          +0.03                -0.24                +0.27
tone_m12dbfs      43.17  refused      refused           none                 none                 none
============  =========  =======  ===========  =============  ===================  ===================

The model lies within 0.53 dB of the transistors on the four records that
the measurement accepts, and the sinks moved no record by more than
0.2 dB on either.

8.4 ACLR at 10 MHz and EVM
--------------------------

The model testbench prints two more figures of the W-CDMA-like record at
the IP's output. aclr2_dbc is the leakage into the second adjacent channel
of 3GPP TS 25.101 section 6.6.2.2, the same root-raised-cosine filter as
acpr's moved to 10 MHz either side of the carrier, with
aclr2_lower_dbc and aclr2_upper_dbc its sides. It comes from the same
averaged spectrum as acpr, and ricfir.aclr refuses a record shorter than
one spectrum segment, a sample rate whose band does not hold the channels
at 10 MHz, and an offset under the filter's 4.68 MHz span.

evm_pct is the rms error vector of the received chips against the sent
chips after the best complex gain is removed, over the rms of the scaled
sent chips. The receiver (ricfir.evm) mixes the carrier to 0 Hz, conjugates
the lower sideband, and filters with a root-raised cosine of roll-off 0.22
cut at 17 chips each side. It then correlates the filtered record at eight
chip phases with the sent chips over every lag, refines the timing by a
golden-section search of the error to 1e-4 chip, and drops 18 chips at each
end. The sent chips come from the chip draws of ricfir.wcdma for the
record's seed, which also make the codes, so the codes did not change. A
record with fewer than 16 samples a chip or 64 measured chips, or a
correlation under 0.5, fails with an error. The tapered sent pulse through
the plain receive filter leaves a floor of 0.39 % on an error-free record.

tests/test_aclr.py feeds records with W-CDMA-like channels of known power at
-10 MHz, at +10 MHz and at both, in both orders, on complex and real
records, and reads each within 0.2 dB. tests/test_evm.py feeds the chips
through the sent pulse with a per-chip error of fixed size (2, 5 and 15 %)
and with white noise of known power in one chip rate (2 and 6 %), also
under gains from 0.001 to 12, phases and delays of up to 4.8 chips. Each
reads within 0.1 % of the expected figure, the error and the floor added
in quadrature, and the found delay lies within 0.002 chip. Non-finite, misshapen,
short and mis-rated records, wrong chips and the wrong sideband fail with
an error.

The table below gives the W-CDMA-like figures of ``signoff sim
signoff/ricfir.toml model --corner tt`` on commit cf7a3e5 (model against
schematic cells with the merged extraction of the array, 2^14 samples).
The receiver found the output 20.1 samples behind the modulator's z^-4, of
which the FIR's group delay is 19 samples.

===================================  ==========
Figure                               tt
===================================  ==========
acpr_dbc, worse side (dBc)               -40.06
aclr2_dbc, worse side (dBc)              -36.11
aclr2_lower_dbc (dBc)                    -37.09
aclr2_upper_dbc (dBc)                    -36.11
evm_pct (%)                                2.20
===================================  ==========

ACLR at 10 MHz is 4 dB worse than at 5 MHz. The noise transfer function
goes as the fourth power of the offset from fs/4, so the quantization noise
rises by 12 dB from 5 to 10 MHz, while the FIR falls from -3.1 to -12.1 dB
and takes back only 9 dB of it. The ideal FIR of section 7 reads -36.5 dBc
there. TS 25.101 asks 43 dB of a UE at 10 MHz, and no locked row judges
the figure. The EVM comes mostly from the FIR's droop across the channel,
which the receiver does not equalize, and the ideal FIR reads 1.97 %.

The same run took 205 CPU s, on a machine shared with other jobs (load 3 to
7 on 8 cores). The table below gives the bench's own split, which it prints
to its log.

=========================================  ======
Part of the model testbench                CPU s
=========================================  ======
static.sp (ngspice)                          11.5
held.sp (ngspice)                            49.1
tone.sp (ngspice)                            54.1
vga_table.sp (ngspice)                       33.5
Icarus, modulated tone, 2^14 samples         19.4
Icarus, W-CDMA-like record, 2^14 samples     23.0
Icarus, full-scale tone, two runs             0.2
Python of the bench                           2
signoff around the bench                     12
=========================================  ======

8.5 Record length
-----------------

The spread of the W-CDMA-like figures over seeds was taken on the ideal
FIR of the unit counts (ricfir.aclr and ricfir.evm on the package's codes,
no simulation), at seeds 1 to 32. The table below gives the standard
deviation over seeds at the default resolution of 8.45 kHz. A resolution
two and four times coarser averages about two and four times more segments.
At 2^14 samples it lowers the deviation of acpr from 0.34 to 0.22 dB,
because three Blackman-Harris segments leave much of the record under the
window's tails. From 2^15 samples up it moves none of the deviations by
more than 0.07 dB, because the spread is then set by the record's length
times the channel's bandwidth.

=========  ========  ===========  ============  ===========  ===============
Samples    Segments  acpr (dB)    aclr2 (dB)    EVM (%)      Mean acpr (dBc)
=========  ========  ===========  ============  ===========  ===============
2^14              3        0.34          0.32        0.075           -39.26
2^15              7        0.23          0.20        0.053           -39.37
2^16             15        0.15          0.09        0.030           -39.44
2^17             31        0.10          0.08        0.023           -39.46
=========  ========  ===========  ============  ===========  ===============

The difference of two seeds has 1.4 times the deviation, so agreement
within 0.3 dB needs 2^17 samples, where the widest of the 496 pairs of
seeds is 0.41 dB. The worse side is the larger of two noisy sides, so
short records read worse on average, by 0.2 dB at 2^14. The 0.44 dB by
which the bench's record read better than 2^17 samples at seed 1 is a
draw of that spread, not a bias. The mean EVM is 1.95 to 1.97 % at every length.

The W-CDMA-like record of 2^17 samples costs 173 CPU s in Icarus at 32
model points a sample (table below), which puts the bench near 350 CPU s,
as make acpr's 1053 CPU s for three corners showed. The modulated tone and
the model's other records do not need the long record, and the W-CDMA-like
record can run at fewer points a sample. Scratch builds of the model with
16 and 8 points a sample, with the settling shape taken at every second or
fourth point and the two poles raised to the same power, were run in Icarus
outside signoff on the parameters that the testbench wrote at tt on commit
3535066, which equal those of the run above. The table below compares them
on 2^17 samples at seed 1.

=====================  ==========  ===========  =========  ============
Points a sample        acpr (dBc)  aclr2 (dBc)  EVM (%)    Icarus CPU s
=====================  ==========  ===========  =========  ============
32                        -39.625      -36.480     2.012           173
16                        -39.622      -36.477     2.012           109
8                         -39.621      -36.475     2.013            75
=====================  ==========  ===========  =========  ============

The ratios move by less than 0.005 dB and the EVM by 0.002 %, while the
carrier power moves by 0.02 and 0.07 dB, which the ratios do not see. The
model now runs at 16 points a sample everywhere (dacmodel.STEPS and the
testbench's STEPS), and the bench's W-CDMA-like record is 2^17 samples
long. The modulated tone keeps its 2^14 samples. With the loop of section
10 the ideal FIR reads the seeds' spread of the table above again (seeds 1
to 16, 2^17 samples): 0.09 dB of deviation on acpr, 0.10 dB on aclr2 and
0.024 % on EVM, and the widest of the 120 pairs of seeds lies 0.30 dB
apart on acpr. The bench's model itself was run on seeds 2 and 3 with the
parameters of the tt run below, outside signoff, and the three seeds agree
within 0.28 dB.

=====  ==========  ===========  =======
Seed   acpr (dBc)  aclr2 (dBc)  EVM (%)
=====  ==========  ===========  =======
1         -46.69       -38.88     2.37
2         -46.59       -38.95     2.38
3         -46.41       -39.01     2.40
=====  ==========  ===========  =======

The tt run (signoff sim of the model bench, schematic cells with the
extracted array, loop of section 10 with the earlier unit counts) took
277 CPU s on the shared machine, 111 s of it in the W-CDMA-like record.
Its model_agreement reads 0.09 dB against 0.10 dB at 32 points a sample.
Halving the points did not halve the Icarus time of a record (17.4 against
19.4 CPU s for the modulated tone), because the per-sample work of the
logic and the tap sums stays.

9. RF VGA
=========

9.1 Sizes
---------

The VGA's transconductor is a pseudo-differential NMOS pair of 500 input
units a side (1.1 um / 0.35 um) with every source on vss, split into groups
of 5, 11, 34, 108 and 342 units. Each group drains into its own node, which
holds a cascode to the output and a bleed device to vdd_rf, both of
1.2 um / 0.13 um a unit and one of them on. The 100 uA that the bias cell
gives on ivga runs a diode-connected replica of 11 input units, and each
gate is fed from it through 200 ohm of rppd, so each side carries 500/11
times the reference, a ratio of device counts. At tt the VGA draws
11.94 mW at its operating point and 13.43 mW with the DAC's full-scale
tone, because the pair is class AB past its quiescent current (vga_large
testbench). A 30 pF cmim holds the replica's node at AC ground, and with
the 200 ohm feeds it weakens the input's common mode at 2 fIF at the gates
(section 1.39).

The DAC's tank is loaded on chip by two 50 ohm halves of rppd with 4.4 pF
of cmim at their midpoint, which gives the common mode near 2 fLO about
26 ohm. A 1.35 pF cmim into each gate, with the gate's own capacitance and
the feed below it, passes 0.41, 0.44 and 0.37 of the tank's swing to the
gates at the carrier at tt, slow and fast (AC runs of the vga_large deck,
outside signoff).

The group sizes follow from the mismatch of the smallest group, which
alone carries the -40 dB step. Five units of 0.385 um2 hold 1.9 um2 of
gate, and the vga testbench's 10 samples a corner gave a worst step error
of 0.29, 0.36 and 0.33 dB at tt, slow and fast (signoff sim of the vga
testbench, schematic).

9.2 Headroom
------------

The plan asks that VDD - Vgs(cascode) - Vdsat(input) - Vdsat(tail) - 0.05 V
be at least (1 + a) v at the burst peak, where v is the peak swing a side
at the gates and a the share by which the sources follow them. The pair
has no tail and its sources sit on vss, so Vdsat(tail) and a are zero, and
Vgs(cascode) is taken at the peak side's current, which the class-AB pair
raises to about 2.8 times its quiescent value at slow. Every code drives
the pair in the same way, because the code only moves each group's current
between two devices of one size, and a bleed device's drain sits at vdd_rf
while a cascode's swings with the output, so one line a corner covers
every code and code 0 is the lowest for the cascodes.

The table below gives the estimate with its terms and, beside it, the node
voltages of the vga_large testbench at code 0 at the operating point and
their minimum over the measured window at the nominal drive (signoff sim of
vga_large at slow and fast, schematic cells, extracted array). The gate
swing is the highest gate voltage in the window less the operating point.
The Vgs and Vdsat values come from operating points of the same deck read
with device parameters, one with a gate held at its peak for the peak
side, outside signoff.

======================================  ===================  ===================
Quantity                                slow (1.14 V)        fast (1.32 V)
======================================  ===================  ===================
Current a side, quiescent and at peak   3.13 mA, 8.9 mA      7.65 mA, 19.5 mA
Vgs of the cascode at the peak          0.704 V              0.647 V
Vdsat of the input, quiescent and peak  0.128 V, 0.175 V     0.209 V, 0.289 V
Available (left side)                   0.258 V              0.414 V
Gate swing v, needed (1 + a) v          0.088 V              0.138 V
Input Vds, operating point and minimum  0.503 V, 0.395 V     0.765 V, 0.523 V
Cascode Vds, operating point and min.   0.623 V, 0.490 V     0.522 V, 0.231 V
Vdsat of the cascode at the peak        0.154 V              0.233 V
======================================  ===================  ===================

The condition holds by 0.17 V at slow and by 0.28 V at fast, where the
split-tail pair held by 19 and 3 mV and missed by 10 mV at tt. The input's
lowest Vds stays 0.22 and 0.23 V above its Vdsat at the peak. At fast the
cascode's lowest Vds meets its Vdsat at the peak current, so the cascode,
not the input, is the first device to leave saturation there, and
vga_compression reads 0.11 dB at fast.

The vga_large testbench drives the VGA through the quad, its LO buffer and
the switch timing of the core (section 1.38). Its DAC tank carrier reads
-4.70, -7.36 and -3.19 dBm at tt, slow and fast, against -4.83, -7.26 and
-3.20 dBm at the DAC's tank in the rf testbench (signoff sim of both,
schematic cells, extracted array).

9.3 Noise
---------

ngspice has no periodic noise analysis, so the VGA's noise is an estimate
from .noise at a static code, in the vga_noise testbench. The output noise
density is averaged over 20 to 60 MHz either side of the carrier and
referred to the carrier that the code gives with the DAC's full-scale tone.
The 100 ohm load stands for the next stage, so its own noise is left out.
At code 4, where the carrier is 40 dB lower, the VGA's noise lies 15.7,
12.5 and 18.2 dB under the FIR's residual quantization noise in the same
band at tt, slow and fast (signoff sim of the vga_noise testbench,
schematic). The residual is -116.6 dBc/Hz on a long record of the -3 dBFS
tone through the ideal FIR (``python -m ricfir.vga``). The datasheet gives
the figures of the CI run. With the unit counts of section 11 the residual
falls to -120.1 dBc/Hz, and the margin to 12.2, 9.0 and 14.7 dB (section
11.3).


10. Modulator
=============

10.1 Loop
---------

The modulator is a 4th-order 1.5-bit bandpass loop with a 3-level
quantizer (-1, 0, +1, thresholds at +-0.5). It is the 2nd-order lowpass
prototype below with every w^-1 replaced by -z^-2. Its second integrator
x2 is delaying and drives the quantizer. Its first integrator x1 takes the
new x2 through the local resonator feedback g, so the resonator pair is one
delaying and one non-delaying integrator and its poles lie exactly on the
unit circle:

::

   x2[k] = x2[k-1] + x1[k-1] - (2 - g) v[k-1]
   x1[k] = x1[k-1] + u[k-1] - (1 - g) v[k-1] - g x2[k]
   v[k]  = Q(x2[k] + d[k])

   NTF(w) = 1 - (2 - g) w^-1 + w^-2         STF(w) = w^-2
   NTF(z) = 1 + (2 - g) z^-2 + z^-4          STF(z) = z^-4

d is the uniform dither of +-0.2 step. The code feedback gains 1 - g and
2 - g make the NTF a pure FIR with no poles, so g = 0 is exactly the
earlier loop of (1 + z^-2)^2. The zeros lie at fs/4 +- fz with
g = 4 sin^2(2 pi fz / fs). The chosen g is 7/128, a shift by 4 less a
shift by 7, which gives fz = 4.726 MHz. The seeds, the initial states, the
512 settling samples and the 6.0 limit of UnstableError are those of the
earlier loop. The table below gives the coefficients.

=========================  =================  ====================
Coefficient                Value              Form
=========================  =================  ====================
Resonator feedback g       0.0546875          7/128
Code feedback into x1      0.9453125          1 - 7/128
Code feedback into x2      1.9453125          2 - 7/128
Input gain into x1         1                  wire
NTF zeros                  fs/4 +- 4.726 MHz  magnitude 1
=========================  =================  ====================

10.2 Notch placement
--------------------

A real 4th-order NTF has two zeros on each side of the spectrum. The pair
at fs/4 - fz and fs/4 + fz protects both adjacent channels. One zero left
at fs/4 and one at fs/4 + fz, NTF = (1 + z^-2)(1 + 2 sin(2 pi fz / fs) z^-1
+ z^-2), protects only one side and has no lowpass prototype, so it was run
as error feedback with the loop's quantizer, dither and settling. The table
below gives ACLR at 5 MHz of the W-CDMA-like signal at -9 dBFS rms through
the ideal FIR of the committed unit counts (2^17 samples), and the in-band
SQNR over fs/4 +- 1.92 MHz of a -3 dBFS tone (2^17 samples, seed 1),
measured and from the NTF with a white error of 1/12 + 0.2^2/3 step^2
(``benches/modulator/study.py notches``, Python on the package, commit
f4cdc87).

=====================================  ======  =====  ============  ===========  ===========  ==========  ==========
Loop                                   g       fz     Seed 1 lower  Seed 1       Seed 2       SQNR        SQNR
                                               (MHz)  / upper       worse (dBc)  worse (dBc)  meas. (dB)  calc. (dB)
=====================================  ======  =====  ============  ===========  ===========  ==========  ==========
(1 + z^-2)^2, the earlier loop         0        0.00  -39.5/-39.8        -39.52       -39.49        63.7        67.2
Pair at fs/4 +- fz                     3/128    3.09  -43.1/-43.2        -43.09       -43.06        50.2        53.0
Pair at fs/4 +- fz                     1/32     3.57  -44.2/-44.4        -44.21       -44.48        47.6        50.3
Pair at fs/4 +- fz                     5/128    3.99  -46.0/-45.8        -45.76       -45.69        45.3        48.2
Pair at fs/4 +- fz                     3/64     4.37  -46.7/-46.8        -46.66       -46.43        43.5        46.5
Pair at fs/4 +- fz (kept)              7/128    4.73  -47.2/-47.3        -47.16       -47.10        42.1        45.0
Pair at fs/4 +- fz                     1/16     5.05  -47.2/-47.1        -47.09       -46.92        40.9        43.8
Pair at fs/4 +- fz                     9/128    5.36  -46.1/-46.1        -46.08       -45.97        39.7        42.8
Pair at fs/4 +- fz                     5/64     5.65  -44.8/-45.0        -44.79       -44.75        39.1        41.8
Pair at fs/4 +- fz                     11/128   5.93  -43.4/-43.5        -43.43       -43.44        38.4        40.9
One zero at fs/4, one at fs/4 + fz              4.37  -34.0/-51.6        -34.04       -34.15        54.2        none
One zero at fs/4, one at fs/4 + fz              5.05  -33.7/-53.3        -33.67       -33.54        52.8        none
One zero at fs/4, one at fs/4 + fz              5.65  -33.0/-52.6        -32.95       -33.35        52.6        none
=====================================  ======  =====  ============  ===========  ===========  ==========  ==========


The one-sided NTF gives -52 to -53 dBc on its protected side and -33 to
-34 dBc on the other, worse than the earlier loop, so the pair is kept.
Among the pairs, 7/128 and 1/16 give the best worse side, within 0.2 dB of
each other. 7/128 is kept because it is as good on ACLR at both seeds and
1.2 dB better on in-band SQNR, at the cost of one adder against a bare
shift. The pair lifts the in-band noise to about g^2 of the error against
the fourth power of the offset before, so the -3 dBFS tone's in-band SQNR
falls from 63.7 to 42.1 dB. The W-CDMA-like signal at -9 dBFS rms then
carries the loop's error 37 dB under it in its own channel.

10.3 Stable range
-----------------

The table below gives the largest quantizer input over seeds 1 to 4, 2^17
samples each, for fs/4 tones in steps of 0.25 dB and for the W-CDMA-like
signal in steps of 0.5 dB (``benches/modulator/study.py stability``,
Python on the package, commit f4cdc87). UnstableError is raised above 6.0.

=======================================  =====================  =====================
Figure                                   (1 + z^-2)^2           g = 7/128
=======================================  =====================  =====================
Largest stable tone (dBFS)               +0.5 (peak 5.72)       +2.25 (peak 5.31)
First unstable tone (dBFS)               +0.75                  +2.5
Quantizer peak, -3 dBFS tone             2.87                   2.85
Quantizer peak, 0 dBFS tone              4.93                   4.00
Largest stable W-CDMA-like rms (dBFS)    -3.5 (peak 5.12)       -2.0 (peak 5.38)
First unstable W-CDMA-like rms (dBFS)    -3.0                   -1.5
Quantizer peak, -9 dBFS rms              2.41                   2.34
Quantizer peak, -4 dBFS rms              4.80                   3.53
=======================================  =====================  =====================

The new loop stays stable about 1.5 dB further than the earlier one, as
the runs show. Its NTF peaks at 4 - g = 3.95 at fs/2 against 4. With 2 dB of margin below the last stable level, the loop is stated stable
for fs/4 tones up to 0 dBFS and for the W-CDMA-like signal up to -4 dBFS
rms, where the quantizer input peaks at 4.0 and 3.5. The test levels of
-1 to -12 dBFS and -9 dBFS rms lie inside that range.

10.4 Tones at half a step
-------------------------

The NTF is g, not zero, at fs/4. A constant input to the two interleaved
loops within about 0.01 of half a step therefore locks the loop into a
period-4 or period-8 pattern (section 1.40), and the tone's phase of
7 pi/32 keeps the test tones out of that window. A W-CDMA-like signal does
not hold a constant input and never locked in the runs of section 10.3. A CW
carrier at fs/4 can, and its codes then carry lines at fs/4 +- fs/8 in place
of noise, which the FIR takes down with its response at 31.7 MHz. The same
gain g passes the error's own fs/4 part onto the tone line, which
compresses a tone by 0.04 to 0.09 dB from -20 to -1 dBFS (seeds 1 to 4,
2^16 samples, Python on the package).

10.5 In-band noise
------------------

The analytic SQNR takes the error white, with a uniform error of one step
and the dither. At -3 dBFS the quantizer input passes 1.5 on 8 % of the
samples, so the error is 1.4 dB stronger and gathers 4.6 dB over its mean
density near fs/4, and the records of seeds 1 to 4 read 2.4 to 3.1 dB under
the analytic figure. At -12 dBFS they read within 0.5 dB of it. The
modulator tests check both, with 2.0 to 3.5 dB under at -3 dBFS and 1 dB
either way at -12 dBFS, and find the notches of a 2^18-sample record
within one bin (61.9 kHz) of fs/4 +- 4.726 MHz.

10.6 Tone records and the top testbench
---------------------------------------

The five tone records in tests/cases are written by ``python -m
ricfir.modulator`` with the loop above, 2048 samples each, and each one's
first line is its command. The table below gives them, with the
suppression of the ideal FIR on codes 48 to 111, the top testbench's
window.

==================  =====  ====  ==================
Record              Level  Seed  Ideal FIR (dB)
==================  =====  ====  ==================
tone_m3dbfs.txt     -3     1     38.52
tone_m6dbfs.txt     -6     2     39.59
tone_m1dbfs.txt     -1     3     40.11
tone_m9dbfs.txt     -9     4     40.33
tone_m12dbfs.txt    -12    5     38.91
==================  =====  ====  ==================

The ideal FIR of this table is that of the former unit counts. Section 11.2
gives the same records through the counts that replaced them.

The top testbench at tt on the new -3 dBFS record (``signoff sim
signoff/ricfir.toml top --corner tt``, schematic cells with the extracted
array, records of commit 34e2731) gives the figures below against the CI
run of commit 05a4b74 on the earlier record. The measurement accepted the
record with a coherence of 0.957 in the noise band against its 0.8.

===========================  ===========  ==========
Figure                       Old record   New record
===========================  ===========  ==========
oob_suppression_db (dB)      38.01        38.09
Ideal FIR, same window (dB)  38.58        38.52
carrier_dbm (dBm)            none         -8.26
window_offset_samples        none         0.026
supply_mw (mW)               24.6         24.63
chain_mw (mW)                37.4         37.40
===========================  ===========  ==========

The notes keep no carrier or window offset of the CI run for the circuit
as it stands, so those cells are empty. The transistors stay 0.43 dB under
the ideal FIR of the same window, against 0.57 dB in the CI run on the
earlier record. The window offset of 0.026 samples lies well inside its 0.25
limit. Section 1.41 shows that the rendering of a test record, not the
estimator, moved the timed offset there. The model testbench's acpr
figures of section 8.2 and the check of section 8 were taken with the
earlier loop and were not run again.

11. FIR unit counts with the new loop
=====================================

11.1 Search under the floor
---------------------------

design_units() rounds the Kaiser window to 270 whole units with the 2-unit
floor and then searches from that set. A step moves 1 or 2 units from one
symmetric tap pair to another, never leaving a tap under 2 units, so the
total and the symmetry hold. The pairs are tried in a fixed order, the first
step that raises the suppression is taken, and the search ends when no step
does. The objective is the out-of-band suppression of the ideal FIR on one
fixed record: the NRZ-held code power of the -3 dBFS tone at seed 7 over
32768 samples, 20 to 60 MHz either side of fs/4, against the same power
through the FIR's gain. The search holds no droop or ACLR constraint, and
those figures are judged on its result below. It can hold the droop at the
channel edge (1.92 MHz) to that of the starting set instead, which gives
the droop-held set of the table. The search takes about 0.2 s, so the
coefficient tests run it and compare its result with UNIT_COUNTS.

11.2 Choice of the set
----------------------

The table below gives the out-of-band suppression of the candidate sets at
the same total of 270 units, for the noise of the loop of section 10: on the
search record (seed 7) and on one 32768-sample record at seed 1, with the
droop at the channel edge and ACLR at 5 MHz of the W-CDMA-like signal at
-9 dBFS rms through the set, seeds 1 and 2 (``benches/modulator/study.py
coefficients``, Python on the package of this change).

========================================  ==================================  ========  ========  =======  ===============
Set                                       Units, taps 0 to 9 (symmetric)      Seed 7    Seed 1    Droop    ACLR, seeds
                                                                              (dB)      (dB)      (dB)     1 / 2 (dBc)
========================================  ==================================  ========  ========  =======  ===============
Kaiser rounded with the floor (former)    2, 2, 2, 4, 8, 14, 19, 24, 29, 31      38.43     38.34    -0.46  -47.16 / -47.10
Optimised, floor and droop held           2, 2, 2, 4, 8, 13, 19, 25, 29, 31      39.75     39.68    -0.46  -47.11 / -47.05
Optimised, floor held, droop free (kept)  2, 2, 3, 5, 8, 13, 19, 24, 28, 31      41.86     41.78    -0.49  -47.35 / -47.29
Kaiser rounded without the floor          0, 0, 1, 4, 9, 14, 20, 25, 30, 32      44.10     44.11    -0.37  -46.54 / -46.48
Kaiser unrounded                          weights of the window                  49.61      none     none  none
========================================  ==================================  ========  ========  =======  ===============

The droop-free set is kept. It gives 3.4 dB more suppression than the
former set and 2.1 dB more than the droop-held one, and its ACLR is 0.2 dB
better than both, because it is 0.16 dB further down at 5 MHz. It costs
0.02 dB more droop at the channel edge (-0.485 against -0.463 dB), far
below anything that EVM or the carrier rows can see. The floor still limits
the suppression. The Kaiser weights of the three end taps on each side are
-0.8, -0.2 and 1.5 units, and the floor raises them to a flat 2-unit
pedestal whose sidelobes fall in the 20 to 60 MHz band, which costs 5.7 dB
against the same rounding without the floor. The search takes back 3.4 dB
of it by reshaping the other taps around the pedestal.

On the bench's window the kept set gives the figures below against the
former set (Python on the package of this change). The committed record's
window is the one the top testbench measures. The 511 records are 64-sample
records back to back on 32768 samples at seed 7.

======================================  ==========  ==========
Figure                                  Former set  Kept set
======================================  ==========  ==========
tone_m3dbfs.txt, codes 48 to 111        38.52       43.15
tone_m6dbfs.txt, codes 48 to 111        39.59       39.83
tone_m1dbfs.txt, codes 48 to 111        40.11       39.25
tone_m9dbfs.txt, codes 48 to 111        40.33       40.45
tone_m12dbfs.txt, codes 48 to 111       38.91       43.17
511 records, mean (dB)                  38.49       41.74
511 records, standard deviation (dB)    1.32        1.31
511 records, lowest (dB)                34.57       37.50
Gain at 1.92 MHz (dB)                   -0.46       -0.49
Gain at 5 MHz (dB)                      -3.12       -3.28
Highest gain, 20 to 60 MHz (dB)         -31.2       -34.2
======================================  ==========  ==========

The committed -3 dBFS record is a favourable draw for the kept set, 1.4 dB
over the records' mean. DESIGN_SUPPRESSION_DB (43.15 dB) and
RECORDS_MEAN_DB (41.74 dB) in python/ricfir/coefficients.py are these
figures.

The kept set has five mirrored pairs of odd taps against three, which the
array's placement first refused (section 1.43).

11.3 Rows on the new counts
---------------------------

The array was drawn and extracted again from the kept set (``make all``),
and every row that the unit counts can move was run one bench and corner at
a time with ``signoff sim`` on commit 5a29223. The table below gives the
figures against the clean-clone CI run of commit 05a4b74 on the former
counts. Every row is met.

====================  ===================  ==========================  =====================  =====================
Row                   Corner               Source                      Former counts (CI)     New counts
====================  ===================  ==========================  =====================  =====================
tap_current           tt / slow / fast     schematic cells, extracted  1.10 / 1.49 / 0.82 %   0.97 / 1.34 / 0.72 %
                                           array, taps bench
tap_current           tt / slow / fast     extracted array alone,      0.80 / 1.02 / 0.63 %   0.82 / 1.03 / 0.64 %
                                           array bench of csarray
tap_settling          slow, -30 / 85 C     schematic cells, extracted  1.023 / 1.059 ns       1.023 / 1.059 ns
                                           array, settling bench
main_function         tt                   schematic cells, extracted  38.01 dB               41.76 dB
                                           array, top bench
supply_power          tt                   as above                    24.6 mW                24.63 mW
oob_noise             tt                   model, model bench          37.94 dB               41.95 dB
model_agreement       tt                   model against transistors   0.104 dB               0.103 dB
vga_noise_margin      tt / slow / fast     schematic, vga_noise bench  15.7 / 12.5 / 18.2 dB  12.2 / 9.0 / 14.7 dB
csarray DRC and LVS   none                 drawn array                 clean, match           clean, match
====================  ===================  ==========================  =====================  =====================

The top testbench reads 1.39 dB under the ideal FIR of its window
(43.15 dB), against 0.43 dB on the former counts with the same record
(section 10.6). Taken as powers, the error that the transistors add is
47.4 dB under an unfiltered DAC now and 48.3 dB before, so it barely
changed and shows more against the better filter. Its window offset reads
0.090 samples against 0.026, and the model testbench's 0.075, inside the
0.25 limit. The model's oob_noise and acpr figures of the CI run were taken
with the earlier modulator loop, and acpr now reads -45.63 dBc at tt, a
change that is mostly the loop's. vga_noise_margin falls because the FIR's
residual noise falls to -120.1 dBc/Hz while the VGA's noise stays. The
settling times fall on the record's 12 ps grid, and both match the former
ones. At 85 C every tap settles in 1.035 to 1.059 ns, so the figure follows
what all taps share, the switch cells and vsw, rather than one tap's drain
wiring. At -30 C tap 4 (8 units, index 4, a count that did not change) is
the slowest at 1.023 ns and the others lie at 0.867 to 0.879 ns. The top
testbench took 9.5 CPU minutes.

The fault unit_on_wrong_tap was regenerated for the new placement script,
and ``signoff run signoff/csarray.toml --only drc,lvs,pex,faults`` caught
it by LVS (tap 5 W = 168 um against 192 um, tap 6 W = 336 um against
312 um). crossed_tap applies unchanged, because it patches ricfir_core and
tap 9 keeps its 31 units. On a copy of the project with that patch, the
model testbench at tt (``signoff sim``, model) read oob_noise 10.58 dB
against the row's 20 dB, so the fault is still caught.
