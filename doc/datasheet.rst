================
ricfir datasheet
================

2 GHz bandpass sigma-delta RF DAC with an embedded 20-tap semi-digital FIR,
IHP SG13G2, 1.2 V.

1. Description
==============

ricfir converts a 3-level, fs/4 bandpass sigma-delta stream into a W-CDMA
uplink carrier near 1.96 GHz. Each of its 20 taps is an integer number of
matched NMOS unit current sources (270 units in all), steered into the
positive or negative source of a double-balanced Gilbert quad or dumped. The
tap currents add at the quad's sources, so the delayed and weighted codes
form a semi-digital FIR that removes the modulator's out-of-band
quantization noise before the mixer output. The quad drives a tunable LC
tank with a lumped coil of Q 10, returned to VDD and loaded by 100 ohm
differential.

The current source, the IF switch and the quad share one 1.2 V stack. The
switch drivers run from a reduced rail (vsw), so every switch of a tap
works as a saturated cascode. A dumped tap splits its current between the
quad's two sources, so the unit drain sits at one level in every state and
the quad carries the whole array current whatever the codes. Each quad
source also carries a constant keep-alive current of 8 array units, so a
source that loses every tap keeps conducting and settles quickly. The LO
and the fs = fLO/8 sample clock come from outside the block.

The RF VGA follows the DAC and sets the transmitted power in steps of
10 dB. The DAC's tank is loaded on chip by the VGA's 100 ohm input, and a
capacitive divider feeds a pseudo-differential NMOS pair with its sources
on vss, whose current a replica of its input units sets from the shared
bias. The pair is split into five groups of input
units (5, 11, 34, 108 and 342 of 500 a side). Each group has its own drain
node with a cascode to the output and a bleed device of the same size to
vdd_rf, and a static thermometer code turns one of the two on. The share of
the signal current that reaches the output is therefore the routed units
over all units at any gm, corner and frequency. The VGA drives a second
tank of the same cell and the external 100 ohm load from its own supply
pin, vdd_rf.

The block diagram below shows the cells and the signals between them.

::

   code_x, code_y --> ricfir_taps (fs) --> sw_p, sw_n, sw_d [19:0]
   clk (fs) ----------+-----------------------------------+
                      v                                   v
        ifswitch x20: latches open while clk is low, drivers on vsw
                      ^ tap k drain         | +1 to ifp, -1 to ifn,
   bias --vb--> csarray: 20 taps, 270 units | dump half to each
   (constant gm, start-up;                  v
    vb vt vcm vq vsw)
   lo_p, lo_n --> lobuf (CML) --AC--> quad (Gilbert) --> dac_p, dac_n
                                                         tank to VDD
   dac_p, dac_n --> 100 ohm on chip, divider --> vga --> out_p, out_n
   vga_code[3:0] (static)   ivga (bias mirror)    ^      tank to vdd_rf,
                                                  |      100 ohm load
                                                 vdd_rf

The table below lists the cells.

=========  ==========================================================  ===========
Cell       Contents                                                    View
=========  ==========================================================  ===========
bias       Weak-inversion constant-gm bias with start-up, rppd          schematic
           resistor, outputs vb, vt, vcm, vq, vsw and the VGA's
           reference current ivga
csarray    20 taps of 24 um / 4 um NMOS units, common centroid          drawn
ifswitch   Clocked-inverter latches, drivers on vsw, four NMOS          schematic
           switches (+1, -1, two dump halves) sized by the units
quad       Gilbert quad, a keep-alive sink of 8 array units under a       schematic
           cascode on each source
lobuf      AC-coupled CML LO buffer with 100 ohm input termination      schematic
tank       Lumped coil and a 2-bit switched cmim bank, used twice      schematic
vga        100 ohm load of the DAC tank, divider, pseudo-differential   schematic
           pair of five unit groups with cascodes and bleed devices,
           replica bias from ivga
=========  ==========================================================  ===========

2. Pins
=======

The IP (ricfir, spice/ricfir.spice) has the pins below. ricfir_core, the
RF DAC alone, has the same pins less vdd_rf, tune_rf and vga_code, with its
tank nodes as out_p and out_n and ivga as an output.

==================  =========  ===============================================================
Pin                 Direction  Description
==================  =========  ===============================================================
vdd                 supply     RF DAC, 1.14 to 1.32 V
vdd_rf              supply     RF VGA and its tank, 1.14 to 1.32 V
vss                 ground     Bias, buffer, quad, switch, tank and VGA return
vss_array           ground     Return of the current-source array, carries IT
lo_p, lo_n          input      LO at 2027 MHz, 0 dBm differential (-3 dBm available from
                               50 ohm a side), AC-coupled and terminated in 100 ohm
                               differential
clk                 input      Sample clock at fs, 0 to VDD. The switch latches are open
                               while clk is low. Every figure holds for a 50 ohm source
                               with 60 ps edges, which falls from 90 to 10 % in 102 ps at
                               the pin at slow (settling testbench, schematic cells)
sw_p[19:0]          input      Tap k to +1 (into ifp), one-hot with sw_n and sw_d
sw_n[19:0]          input      Tap k to -1 (into ifn)
sw_d[19:0]          input      Tap k to dump
tune1, tune0        input      Static code of the DAC tank, tune1 is the MSB. Code 0 (both
                               low), because the VGA's input adds capacitance
tune_rf1, tune_rf0  input      Static code of the VGA's tank, code 1 (design notes section 1.31)
vga_code[3:0]       input      Static thermometer gain code of the VGA, section 5.5
out_p, out_n        output     RF output, 100 ohm differential, DC level at vdd_rf through the
                               coils
==================  =========  ===============================================================

The tap logic (ricfir_taps, SystemVerilog) has the pins below. Tap k
receives the code delayed by 2k samples, with +1 and -1 swapped where k is
odd, which applies the z^-1 to -z^-2 transform.

==================  =========  ===============================================================
Pin                 Direction  Description
==================  =========  ===============================================================
clk                 input      Sample clock, outputs registered on its rising edge
rst_n               input      Asynchronous reset, active low. Every tap dumps while it is low
code_x, code_y      input      Modulator code: (1, 0) is +1, (0, 1) is -1, 00 and 11 dump
sw_p[19:0]          output     One-hot drive of the switch cells, one bit a tap
sw_n[19:0]          output
sw_d[19:0]          output
==================  =========  ===============================================================

3. Electrical characteristics
=============================

Every row holds over a supply of 1.14 to 1.32 V and a temperature of
-30 to 85 C, represented by three corners:

====  =======  ======  ===========  =================
Name  Process  VDD     Temperature  Resistors and caps
====  =======  ======  ===========  =================
tt    tt       1.20 V  27 C         typical
slow  ss       1.14 V  -30 C        wcs
fast  ff       1.32 V  85 C         bcs
====  =======  ======  ===========  =================

The stimulus is an fs/4 IF tone with the LO at 2027 MHz, the VGA at code 0
and the output into 100 ohm differential with 150 fF a side. The supply
power row holds ricfir_core's vdd alone, and the VGA's supply from vdd_rf
has a budget of its own (15 mW at tt). The W-CDMA-like signal is QPSK at
3.84 Mchip/s with root-raised-cosine pulses (roll-off 0.22) at -9 dBFS rms,
used on the model only. ACLR is measured as the root-raised-cosine weighted
power in 3.84 MHz at 5 MHz either side of the channel against the channel's
own, as 3GPP TS 25.101, section 6.6.2.2 defines it (python/ricfir/aclr.py,
Blackman-Harris segments with 50 % overlap, resolution at most a tenth of
the 845 kHz roll-off band), and at 10 MHz in the same way for the second
adjacent channel. EVM is the rms error of the received chips after a
root-raised-cosine receive filter, against the sent chips, with the best
gain and phase removed (python/ricfir/evm.py). Both use the model bench's
record of 2^17 samples.

The figures below come from the signoff runs of signoff/ricfir.toml and
signoff/csarray.toml that CI made on a clean clone of commit 5563d95. Both
ended in SIGNOFF PASS, and the stretch row acpr_stretch is met at every
corner.

.. include:: datasheet_values.rst

4. Typical performance curves
=============================

The plots below are drawn by doc/datasheet.py from the records that the
runs keep in their folders. Each names its netlist, corner and run folder
under the plot.

4.1 Output spectrum
-------------------

The output of the whole circuit at tt with ricfir_taps in the loop and the
modulated -3 dBFS tone, against the same codes through one ideal tap scaled
to the same carrier. The shaded bands are the 20 to 60 MHz noise bands of
the out-of-band rows.

.. image:: img/datasheet_top_spectrum.png
   :width: 650

4.2 W-CDMA-like spectrum
------------------------

The model's output envelope about the LO with the W-CDMA-like signal at
every corner, with the ideal FIR on the same kind of codes for comparison.

.. image:: img/datasheet_model_wcdma.png
   :width: 650

4.3 VGA large-signal gain
-------------------------

The VGA's gain and phase at the carrier against the differential peak
amplitude at the DAC tank, code 0, from the block run of the VGA alone that
the model bench makes at every corner. The dotted lines mark the peak of
the DAC tank's envelope on the full-scale tone in the model.

.. image:: img/datasheet_vga_am.png
   :width: 650

4.4 Tap settling
----------------

The testbench steps every tap of the IP as shipped from dump to +1, from +1
to -1 and from -1 to +1, each against a record held in the step's final
state with the LO and clock running. The plot gives the LO-averaged current
of every tap on the slowest step at the slow corner. Time, and tap_settling,
count from the 50 % fall of clk at the IP's pin, which opens the switch
latches. The figures hold for the testbench's clk drive of section 2, and a
slower edge at the pin delays the switches and every settling time with
them.

.. image:: img/datasheet_settling.png
   :width: 650

4.5 Bias start-up
-----------------

The array current after a supply ramp at every corner, against a second
bias powered from t = 0. The testbench holds the bias cell and the array
alone, with the array drains held at 0.33 V, ivga on ground and no load on
vsw or the LO buffer's bias outputs, so these figures are of those two
cells and not of the IP as shipped.

.. image:: img/datasheet_startup.png
   :width: 650

4.6 LO-to-clock phase
---------------------

Settling, carrier and LO feedthrough over one LO period of clock phase,
without mismatch.

.. image:: img/datasheet_phase.png
   :width: 650

4.7 Noise transfer function
---------------------------

The modulator's noise transfer function near fs/4 and over the whole
Nyquist range, with the double notch of the earlier loop dashed for
comparison. The zeros are marked, and the table below the plot lists them.
Both come from the package, not from a simulation.

.. image:: img/datasheet_ntf.png
   :width: 650

.. include:: datasheet_ntf.rst

5. Operation
============

5.1 Frequency plan
------------------

The carrier is the lower sideband of the LO and lies in the 1920 to
1980 MHz uplink band. The table below gives the plan.

===================  ============
Quantity             Frequency
===================  ============
fLO                  2027.000 MHz
fs = fLO/8           253.375 MHz
fIF = fs/4           63.344 MHz
Carrier, fLO - fIF   1963.656 MHz
Image, fLO + fIF     2090.344 MHz
===================  ============

The LO line sits 63.344 MHz above the carrier, outside the 20 to 60 MHz
band of the out-of-band rows.

5.2 Sample clock phase
----------------------

The switches change 0.3 to 0.5 ns after the clk fall, depending on the
corner, so the phase of clk to the LO decides where the change falls
against the LO zero crossings. The testbenches set this phase in eighths of
an LO period (61.7 ps a step) with the parameter phase, nominally 2. Every
row holds from phase 1 to phase 3, one eighth of an LO period either side
of the nominal phase, and the sweep of section 4.6 found every row held at
all eight phases (ricfir design notes, section 2). CI runs the rf and the
settling testbenches at phase 1, the edge of that window where both
figures are worst.

5.3 Start-up and reset
----------------------

The bias starts on its own after the supply ramp, and its start-up branch
turns off once the core conducts. The bias_startup figures hold for ramps
of 1 us and 100 us on the bias cell and the array alone (section 4.5).
While rst_n is low, and clk runs or is held low, every tap dumps, so the
array current flows and the output carries no code. The switch latches are
transparent while clk is low, so with clk held low the DC state of every
switch is set by its inputs. With clk held high they are dynamic and keep
their state only as long as their stored charge lasts. The LO should run
before the first code is sent, as in every testbench.

5.4 Coefficients
----------------

Tap k (k = 0 to 19) holds the unit count below. The Kaiser-windowed
(beta 3) design of python/ricfir/coefficients.py is rounded to 270 whole
units with at least 2 units a tap, and units are then moved between
symmetric tap pairs while the out-of-band suppression of the ideal FIR on a
fixed -3 dBFS modulator record rises.

========  ======================================
Taps      Units
========  ======================================
0 to 9    2, 2, 3, 5, 8, 13, 19, 24, 28, 31
10 to 19  31, 28, 24, 19, 13, 8, 5, 3, 2, 2
========  ======================================

The table below gives the ideal FIR of these counts (Python on the
package, python/ricfir/coefficients.py and ``benches/modulator/study.py
coefficients``).

=======================================================  ===============
Figure                                                   Ideal FIR
=======================================================  ===============
Gain at fs/4 +- 1.92 MHz                                 -0.49 dB
Gain at fs/4 +- 5 MHz                                    -3.28 dB
Highest gain, 20 to 60 MHz from fs/4                     -34.2 dB
Out-of-band suppression, -3 dBFS tone, 32768 samples     41.9 dB
Out-of-band suppression, 511 records of 64 samples       41.7 dB mean
ACLR at 5 MHz, W-CDMA-like signal at -9 dBFS rms         -47.3 dBc
=======================================================  ===============

5.5 VGA gain code
-----------------

The VGA's gain is set by the static thermometer code vga_code[3:0], in
steps of 10 dB from the top step. Each set bit turns one group of input
units from its cascode to its bleed device, largest group first, so the
share of the signal current that reaches the output is a ratio of unit
counts. The table below gives the codes.

====  =============  ============  ===========  =======
Code  vga_code[3:0]  Units routed  Share        Step
====  =============  ============  ===========  =======
0     0000           500 of 500    1            0 dB
1     0001           158 of 500    0.316        -10 dB
2     0011           50 of 500     0.100        -20 dB
3     0111           16 of 500     0.032        -30 dB
4     1111           5 of 500      0.010        -40 dB
====  =============  ============  ===========  =======

The unit counts give steps of 10.01, 9.99, 9.90 and 10.10 dB. The gain of
each code at each corner, with mismatch, is in section 3. Fine steps belong
in the digital IF.

6. Changes from the 1.8 V reference design
==========================================

ricfir carries the RF DAC of A CMOS Sigma-Delta Digital Intermediate
Frequency to Radio Frequency Transmitter (sections 4.1 to 4.5) to 1.2 V
sg13_lv devices. The table below lists what changed and why.

.. list-table::
   :header-rows: 1
   :widths: 16 26 28 30

   * - Item
     - 1.8 V reference design
     - ricfir
     - Reason
   * - Supply
     - 1.8 V
     - 1.2 V (1.14 to 1.32 V)
     - Thin-oxide devices
   * - Coefficient sets
     - Two (W-CDMA and WLAN), selected by the array gates
     - One, 270 units
     - Specification
   * - Unit source
     - Length three times the minimum, for output resistance
     - 24 um / 4 um in two fingers, 96 um2 of gate
     - Matching binds first: the 2-unit taps must hold 2 % at 3 sigma at the
       slow corner, where gm/ID is highest (design review R14)
   * - vb
     - Series 3.6 kohm into the array gates, 4 pF to ground
     - Driven straight from a 16-unit replica, no series resistor
     - A series resistor into 197 pF of array gate kept a memory of the
       code history (ricfir design notes, section 1.7)
   * - Quad gates
     - Driven from the LO buffer
     - AC-coupled and biased at VDD
     - Headroom at 1.14 V at the LO zero crossing (design review R2)
   * - IF switch drive
     - Full-swing logic
     - Reduced rail vsw, switches saturated
     - One unit drain level at 1.14 V
   * - Dump path
     - Third switch of each cell
     - Two half switches, one into each quad source
     - The unit drain moved with the dump switch's Vds and coupled into vb
       (ricfir design notes, section 1.6), and a replica that took the
       dumped current let the quad's current, and with it the conversion
       gain, follow the codes (section 1.45)
   * - Quad sources
     - The tap currents, summed and sent to the quad (section 4.1)
     - A keep-alive sink of 8 array units under a cascode on each source
     - A source that lost every tap crept up for nanoseconds, and full
       swings settled over 1.2 ns (ricfir design notes, section 1.47)
   * - Retiming
     - Pseudo-NMOS flip-flops
     - One clocked-inverter latch per path in each switch cell, open while
       clk is low
     - A defined DC state without reset, the transistor count of the core,
       and settling (design review R5 and R8, ricfir design notes,
       section 1.12)
   * - Code 11
     - Not transmitted
     - Dump
     - Specification
   * - Sample clock
     - On-chip LO/8 divider
     - From outside the block
     - Specification
   * - Bias resistor
     - Off chip
     - rppd on chip, bias core in weak inversion
     - Halves the current spread over the corners (design review R1)
   * - Output
     - 100 ohm, 2:1 balun to 50 ohm off chip
     - 100 ohm differential
     - Specification
   * - Core current
     - About 67 mA at 1.8 V
     - The supply_power row of section 3
     - No VGA and one stack
   * - RF VGA
     - 10 dB steps by switched degeneration and cross-coupled current
       bleeding, 50 dB range (sections 5.2 and 5.4)
     - Fixed degeneration, steps by dividing the pair into five unit groups
       with their own cascode and bleed device, 40 dB range
     - A switched degeneration step spreads from 9.5 to 11.1 dB over the
       corners, and a cross-coupled difference magnifies width errors
       (design review V2, V5, V9). One shared bleed node fails at 2 GHz
       (V11)
   * - VGA supply
     - Shared with the DAC
     - Own pin, vdd_rf
     - The RF DAC's supply row keeps its scope (design review V7)

7. Layout
=========

Only the current-source array is drawn. It is a common-centroid grid of
13 by 21 units in a ring of dummies, 257 um by 256 um, drawn by
layout/csarray.tcl in Magic. Every tap's centroid lies on the array centre,
the drains leave at the top and bottom edges, and the sources join a mesh
on the top metals fed from both sides. The csarray layout notes give the
placement, the drain wiring of each tap and the source drop computed from
the geometry. Its extraction (capacitance only) replaces the schematic of
the array in every whole-circuit testbench.

.. image:: img/csarray_layout.png
   :width: 500

8. Verification
===============

signoff runs every bench at the three corners of section 3, with 10
mismatch samples for LO feedthrough and the VGA's steps and 30 for the tap
current, and holds each figure to the locked limit. The VGA is also judged
alone: its steps by AC analysis from the DAC tank's impedance, its
compression on the DAC's own full-scale waveform at the corner's IT, and
its noise by .noise at codes 0 and 4. The array alone has its own configuration
with DRC, LVS and the tap current of the extracted array. The table of
section 3 names the run behind every figure.

The logic has a self-checking testbench against a reference model written
apart from the RTL (directed sequences and 12,000 random codes), a reset
test in Icarus that counts unknown outputs, and a run of the stock ORFS
flow with the kit's slow and fast Liberty and a 5 % derate. The flow's own
LVS step is left out because it fails as installed.

The planted faults below are patches that a test applies to a copy of the
design.

==================  ================================================  ==============================
Fault               Slip                                              Caught by
==================  ================================================  ==============================
startup_open        Start-up branch of the bias left unconnected      bias_startup
unit_on_wrong_tap   One unit's drain strapped to the next tap         LVS of csarray
crossed_tap         sw_p and sw_n of tap 9 crossed in the core        oob_noise (10.5 dB on the model)
missing_odd_sign    Odd-tap swap left out of ricfir_taps              logic_bench
vga_bleed_swapped   Bleed gates of VGA groups 3 and 4 swapped         vga_step
==================  ================================================  ==============================

The model is checked beyond its carrier by ``make model-check`` at tt,
outside CI, on five code records, four of which the measurement accepts
(ricfir design notes, section 8.3). The
following were not run:

* density and antenna rules on the array;
* any noise analysis of the RF DAC, because devices are silent in an
  ngspice transient (the VGA's noise is an estimate from .noise at a static
  code, section 3);
* layout of any cell but the array, and LVS of the routed logic.

The phase sweep and seven crossed corners (ss and ff at 1.14 V and 85 C,
ff at 1.32 V and -30 C, ss at -30 C with bcs passives, ff at 85 C with wcs
passives, sf and fs at 27 C) run outside CI, nominally except the tap
current and the VGA's steps. They run on the whole chain with the
pseudo-differential VGA at code 0. Their tables are in the ricfir design
notes, sections 2 and 3.

9. Limitations
==============

* The settling aim of 1.0 ns is missed by the full swings at -30 C at
  phases 1, 5 and 6 (1.004 to 1.024 ns, make phase-sweep on commit
  8aa7b71, schematic cells with the extracted array). The row's 1.2 ns
  holds at every phase (ricfir design notes, sections 1.47 and 2).
* ACLR at 10 MHz, the second adjacent channel, reads about -39 dBc on the
  model and -39.5 dBc through the ideal FIR of the same W-CDMA-like codes
  at -9 dBFS rms (the ideal table of section 3), against the 43 dB that
  3GPP TS 25.101 section 6.6.2.2 asks of a handset. The modulator's noise
  rises by about 12 dB from 5 to 10 MHz while the FIR's response falls by
  about 9 dB, and no row of the specification covers that channel (ricfir
  design notes, section 8.4).
* The modulator's zeros at fs/4 +- 4.73 MHz leave in-band SQNR at about
  42 dB for a -3 dBFS tone, against 64 dB with both notches at fs/4. EVM
  reads near 2.4 % on the model, most of it from the FIR's droop across
  the channel, which the EVM receiver does not equalize. A constant input to one of the two
  interleaved loops within about 0.01 of half a step locks it into a
  noise-free period of 4 or 8 samples, so a CW carrier at -3 dBFS and an
  IF phase of pi/4 is to be avoided (ricfir design notes, sections 10.4
  and 10.5).
* The 2-unit floor on the end taps limits the ideal out-of-band
  suppression, to a mean of 41.7 dB over 64-sample records with the
  optimised counts against 43.7 dB for the rounded window without the
  floor (Python on the package, ricfir design notes, section 11).
* LO feedthrough is judged on 10 mismatch samples a corner with no trim,
  which says little of its tail beyond those samples. In the rf testbench
  it also moved by 2.0 to 3.8 dB between reltol 2e-3 and 1e-4 (ricfir
  design notes, section 4), so the figure is an estimate good to a few dB.
* The out-of-band figures hold quantization noise only. Device noise and
  clock jitter are not simulated.
* The unit drain dips below the 0.23 V allowed for Vdsat for about 100 ps
  at each change of state (ricfir design notes, section 1.4).
* With mismatch, the drain level of a 2-unit tap differed by up to 9.5 mV
  between its three states with the earlier dump replica (ricfir design
  notes, section 1.6). With the split dump switch the nominal dump level
  lies within 3.7 mV of the +1 level at every corner (section 1.45), and
  the mismatch spread was not run again.
* Density and antenna rules were not run on the array, and no other cell
  is drawn.
* The whole-circuit testbench's output lags its code window by 0.224
  sample at slow, against the quarter sample that its measurement accepts
  (0.200 at tt and 0.163 at fast, CI run of 5563d95), so a slower corner than the three
  locked ones could leave main_function unmeasured (ricfir design notes,
  section 5).
* The phase sweep and the crossed corners take 124.7 CPU minutes against
  the 60 planned (ricfir design notes, section 6).
* On the whole chain at code 0 the VGA delivers 0.16 dB (tt), 0.25 dB
  (slow) and 0.16 dB (fast) less carrier than its small-signal gain. The
  model carries that loss from a block run of the VGA and reads 0.12, 0.24
  and 0.13 dB (ricfir design notes, sections 1.39 and 8, CI run of
  5563d95).
* The VGA's code-0 carrier at slow is about -9.4 dBm, against -9 dBm
  planned, and the quad's keep-alive sinks take 0.17 dB of it (ricfir
  design notes, section 1.47). The carrier_power row of -12 dBm holds.
* vga_compression's larger run raises the DAC tank's return by 0.3 V so
  that the quad keeps its headroom, because a larger current alone raised
  the VGA's input by only 1.6 to 2.6 dB (ricfir design notes, section
  1.38). The testbench refuses a run whose input rose by less than 3 dB.
* The VGA's noise is an estimate from .noise at a static code and leaves
  out the load's own noise.
* The model gives every tap one settling shape and no code-dependent
  switching charge. On the -3, -6, -1 and -9 dBFS records of the model
  check it lies within 0.53, 0.09, 0.44 and 0.27 dB of the transistors at
  tt, which lie 0.78, 0.09, 0.55 and 0.24 dB under the ideal FIR. The
  -12 dBFS record is refused by the measurement on both, because its
  64-sample window of unfiltered codes holds a noise line stronger than the
  carrier, so the model is not compared there (ricfir design notes,
  section 8.3, make model-check on commit 230fded).
* Splitting the dumped current between the quad's sources ties LO
  feedthrough to the matching of the dump half switches. The worst of the
  rf testbench's 10 samples reads -43.8, -44.9 and -42.3 dBc at tt, slow
  and fast (CI run of 5563d95), against -49.1, -50.0 and -47.1 dBc with
  the earlier dump replica (ricfir design notes, section 1.45).
