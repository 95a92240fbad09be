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
