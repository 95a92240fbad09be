====================
ricfir design review
====================

1. Scope
========

The plan was reviewed before design work, by calculation only, against the
specification. Each finding below was worked as a failing case at the worst
corner, fixed in the plan, and then carried into the circuit. A second
review of the plan raised R12 and R13. A review of the first landing (the
whole circuit on the schematic at the three locked corners) read its
netlists, benches and run logs and raised R14 to R19. A review of the
second and third landings ran the clean-clone check, recomputed the top
spectra and ran records the project had not used, and raised R20 to R24.
The plan of the RF VGA was reviewed twice by calculation, as a draft (V1 to
V5) and against the measured DAC (V6 to V10). V11 was found while the VGA
was designed and is kept here with the review's findings. A review of the
VGA's landing ran the clean-clone check, read the cell, its testbenches and
the model, and raised R25 to R29. R30 was found while ACLR at 10 MHz was
added to the model. The table gives
the bench, row or test that covers each finding. Where the covering part is
not built yet, the entry says so, and the part stands in signoff/pending.

2. Findings
===========

The table lists the findings in the order they were raised.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A constant-gm bias in strong inversion follows 1/(mu Cox R^2). At
       ss, 1.14 V, -30 C with rppd 9 % high, IT falls to about half of
       typical and the carrier misses -12 dBm, while the fast corner
       overshoots.
     - High
     - Bias core in weak inversion, so IT follows T/R. IT is set at the slow
       corner, at least 7.0 mA there.
     - carrier_power at every corner; the rf bench prints it_ma
   * - R2
     - With the quad gates at 0.95 V, both gates sit there at the LO zero
       crossing, each quad device carries IT/2, and ifp falls to 0.2 to
       0.3 V at the slow corner. The unit drains drop below Vdsat.
     - High
     - Quad gates AC-coupled and biased at VDD, quad L above minimum, switch
       drivers on vsw so that the switches stay saturated and the unit
       drain sits near 0.33 V.
     - rf bench prints unit_vds_min_v and quad_vds_min_v; tap_settling
   * - R3
     - A 5 mA CML stage cannot give +-0.45 V at 2 GHz into 400 fF at
       1.14 V. A quad run without the array on its sources would hide the
       loss.
     - Medium
     - Budget +-0.25 V at the gates and 0.8 of the hard-switched gain. The
       model takes its conversion gain from a run of the whole core.
     - carrier_power; model_agreement
   * - R4
     - Each +-1 sample puts a full +-IT square wave at fLO on the outputs,
       +-0.2 V to +-0.4 V a node. A dump path at another drain voltage makes
       the unit drain jump at each change of state.
     - Medium
     - Headroom checked with the instantaneous swing at both corners.
       Saturated switches on vsw hold the unit drain at one voltage in all
       three states.
     - rf bench Vds prints at every corner; tap_settling; main_function
   * - R5
     - Retiming flip-flops without reset are undefined at the operating
       point, so a DC bench depends on the mismatch sample and the rf bench
       starts from a state that disturbs vb for over 50 ns.
     - High
     - One latch for each one-hot input, transparent while clk is low.
       Every bench starts with clk low and every tap at dump, LO running
       before the first code. The taps bench checks the switch gate levels.
     - taps bench gate_faults (no worst_error_pct without correct levels);
       start sequence of every deck
   * - R6
     - A start-up figure taken against the current's own final value passes a
       bias that never starts.
     - High
     - Settle against a second copy held at its working point from t = 0,
       print no value if the current never comes within 2 %, run 20 us after
       the ramp, array load on vb.
     - bias_startup at every corner and both ramps; fault startup_open
   * - R7
     - An SDC output delay of half a period lets the logic's outputs arrive
       too close to the clk fall for the latches' setup.
     - Medium
     - Maximum output delay 2.75 ns, a minimum output delay for the latches'
       hold, set_load on the outputs. The benches delay the logic's outputs
       by a nonzero clock-to-output.
     - top bench tco of 1.08 ns, no shorter than the routed slow figure
       (logic_tco_covered); logic_setup_slow and logic_hold_fast
   * - R8
     - Three kit flip-flops in each switch cell put over 2,000 MOS in the
       core and push CI past its time limit.
     - High
     - Latches of 4 MOS (a transmission gate and an inverter, holding on
       the inverter's gate while clk is high), 23 MOS a switch cell and 506
       in the core. The top bench is timed on a short slice first.
     - README cost table from the CI log
   * - R9
     - A 210-unit set has many one-unit taps, and a 36 um^2 unit gives a
       worst-of-taps mean plus 3 sigma near 1.8 %, with no room for
       systematic error.
     - Medium
     - At least 48 um^2 of gate in the smallest tap: 2 units of 24 um^2.
     - tap_current (30 samples); coefficient tests
   * - R10
     - A capacitance-only extraction hides source IR drop. A 2 um Metal1
       strip under 16 units drops about 0.6 mV.
     - Medium
     - Source mesh on wide upper metal fed from both sides, with the worst
       unit-to-unit source difference computed in the layout notes.
     - Layout notes section 4 (43 uV at 16 mA); tap_current on the
       extracted array
   * - R11
     - A fault that flips every odd tap cancels a symmetric carrier, so the
       model has no figure: a crash, not a catch.
     - Medium
     - Fault crossed_tap instead: one tap's sw_p and sw_n crossed in the
       core. The model takes signed tap weights from DC runs of the core.
     - Fault crossed_tap on oob_noise: 10.5 dB against 37.9 dB at tt
       (signoff sim of a patched copy)
   * - R12
     - At ss, 1.14 V, 85 C, which the specified ranges allow, IT rises with
       T/R while mobility falls, so overdrives grow and the units may leave
       saturation. No locked corner is slow and hot, and tap_settling compares
       the current only with its own final value.
     - Medium
     - Checked, no change needed: the replica-set vsw moves the unit drain
       with the switch threshold. At ss, 1.14 V, 85 C the rf bench gives IT
       10.7 mA, a carrier of -5.1 dBm, a lowest unit Vds of 0.18 V in the
       dip at each change of state, a lowest quad Vds of 0.21 V and ifp at
       0.54 V; the taps bench gives every switch gate at its level and the
       tap ratios exact.
     - rf and taps benches at ss, 1.14 V, 85 C, run outside CI (datasheet
       headroom table)
   * - R13
     - If the model took its conversion gain from the full-scale tone, the
       gain would absorb any loss on the transistors and model_agreement
       would compare the carrier with itself.
     - Medium
     - The conversion gain comes from a run with every tap held at +1 and
       the LO running. The model predicts the fs/4 carrier from that gain,
       the weights and the timing, and is compared with the separate rf run.
     - model_agreement. Benches share no results, so the model bench runs
       the rf bench's stimulus, phase and window on the transistors itself
   * - R14
     - The taps bench at the slow corner, 30 mismatch samples: the
       worst-of-taps error reached 2.30 % at mean plus 3 sigma. vb sits near
       threshold there, so the 12 um / 2 um units ran at a gm/ID about 1.4
       times the typical value they were sized for. CI ran the row at tt
       only.
     - High
     - Units of 24 um / 4 um in two 12 um fingers, four times the gate area
       at the same W/L, so gm/ID and headroom are unchanged and the 2-unit
       taps hold 192 um^2. The locked row now runs 30 samples at tt, slow
       and fast.
     - tap_current at tt, slow and fast on the extracted array in the whole
       circuit; tap_current of signoff/csarray.toml on the array alone
   * - R15
     - The unit drain sat 25 to 38 mV higher at dump than at +1, because the
       dump switch drained to VDD, and the step coupled through Cgd into vb,
       which recovered through a 2 kohm filter with a time constant near
       100 ns. The settling bench took its final value from the end of its
       own record, 1 to 1.5 % low at slow and 85 C.
     - High
     - The dump switches drain into a node held at the quad-source level by a
       replica in the quad (three quad devices, diode-connected from VDD).
       The vb filter resistor is gone and the vb replica has 16 units. The
       settling bench compares its step record with a record held at +1
       with the LO and clock running and prints no time when the two ends
       differ by more than 0.1 %.
     - taps bench drain_spread_mv (largest difference between the three
       states); settling final_offset_pct; tap_settling
   * - R16
     - Settling and LO feedthrough depend on the LO-to-clock phase of the
       bench. Over eight phases the landed schematic missed 1.2 ns at five
       at slow and 85 C, and extraction adds drain wiring against a 2 ps
       margin.
     - High
     - The phase is a bench parameter. ``make phase-sweep`` runs one LO
       period in eight steps, and CI runs rf and settling at the worst edge
       of a window of one eighth of an LO period either side of the nominal
       phase: rf at phase 1 and settling at phase 3. With the extracted
       array it settles in 0.87 to 1.06 ns over that window.
     - Phase sweep table (design notes section 2); tap_settling and
       lo_feedthrough at the window edge
   * - R17
     - vsw sat at 1.054 to 1.061 V at slow and left its 524-finger PMOS
       source about 80 mV of Vds, so vsw followed the supply.
     - Medium
     - Switches and their replica of 2.5 um / 0.3 um a unit need less Vgs, so
       vsw sits at 0.96 V at slow and the source keeps 0.18 V. A capacitor
       from vsw to the source's gate speeds up the recovery after a
       full-array step, and the loop it closes has its own row.
     - rf bench prints vsw_v and vsw_source_vds_v at every corner;
       vsw_stability
   * - R18
     - The top measurement tied the code window to the output window only
       because the circuit's delay happened to match the half-sample offset
       of the window. Band edges were taken by bin centre, so the record
       counted 21.8 to 61.4 MHz.
     - Medium
     - The transistor output is timed against the ideal FIR output in the
       noise band, and the measurement prints the offset and fails above a
       quarter sample. Edge bins count by their overlap with 20 to 60 MHz.
     - tests/test_measure.py known-answer cases (20.5 and 61 MHz lines, a
       window one sample off); top prints window_offset_samples
   * - R19
     - The 2-unit floor on the end taps limits the ideal suppression of the
       coefficient set to 38.0 dB on long records at -3 dBFS, against 49.5 dB
       unrounded and 44.2 dB rounded without the floor.
     - Low
     - The counts are now optimised under the floor. Units move between
       symmetric tap pairs while the suppression on a fixed record rises,
       which gives a mean of 41.7 dB over 64-sample records (Python on the
       package, design notes section 11). Signed end taps are not used.
     - Coefficient tests, which rerun the search; main_function (41.76 dB
       at tt on transistors, ``signoff sim`` on commit 5a29223)
   * - R20
     - The level-dependent loss stays on the extracted design. On records
       the project had not used, at tt, the transistors give 36.0 dB against
       40.7 dB for the ideal FIR at -6 dBFS, while -1 dBFS follows the ideal.
       The excess lies 4 to 28 MHz from the carrier and follows the
       low-frequency fluctuation of the quad's common-mode current. acpr and
       oob_noise are judged on a model that lacks the mechanism.
     - Medium
     - Fixed. Each quad pair's conversion gain falls as its own current
       rises, and the dump codes moved that current; only the run that held
       the quad's current removed the error (design notes section 8.3). It
       had also put acpr near -28 dBc. Each switch cell now dumps through two
       half switches into ifp and ifn, so the quad carries the whole array
       current in every state (section 1.45), and the model carries each
       side's gain against its pin current from the sides run.
     - make model-check (five records: the model within 0.53 dB of the
       transistors on four, and the -12 dBFS window refused by the
       measurement on both, section 8.3; signoff/pending); sides run of the
       model bench; the crossed_tap fault;
       tests/test_dacmodel.py side-gain and dump-share cases
   * - R21
     - acpr_stretch misses, -39.4 dBc on 2^17 samples against -40 dBc,
       because the noise transfer function (1 + z^-2)^2 puts both notch
       pairs at fs/4.
     - Low (stretch row)
     - The modulator's noise transfer function is now 1 + (2 - g) z^-2 + z^-4
       with g = 7/128, which puts its zeros at fs/4 +- 4.73 MHz. The ideal
       FIR reads -47.2 dBc at 5 MHz on 2^17 samples (design notes section
       10). ACLR at 10 MHz and EVM are printed by the model bench.
     - acpr_stretch at every corner on the model bench; model.aclr2_dbc and
       model.evm_pct; tests/test_modulator.py (measured notches, in-band
       SQNR); tests/test_aclr.py and tests/test_evm.py
   * - R22
     - The model's ACLR on 2^14 samples reads about 0.5 dB better than on
       2^17 samples, a spread as large as the stretch row's margin.
     - Low
     - The model bench's W-CDMA-like record is 2^17 samples long, and the
       model runs at 16 points a sample to stay within 5 CPU minutes a
       corner. Over seeds the 0.5 dB was a draw, not a bias. Three seeds of
       the model agree within 0.28 dB (design notes section 8.5).
     - acpr and acpr_stretch on 2^17 samples in CI; README cost table
   * - R23
     - The output's spurs were in no document. The image at fLO + fIF is
       as large as the carrier and the sampling image at fLO - 3 fIF is about
       9 dB under it with the full-scale tone, and the output peaks at 2.22
       times the carrier amplitude.
     - Medium
     - The rf bench prints both spurs against the carrier at the IP's
       output, and the datasheet gives them with the LO in a spur table.
     - rf.image_dbc and rf.sampling_image_dbc at every corner; datasheet
       spur table
   * - R24
     - The datasheet's plots and signoff's values tagged the settling and top
       runs "schematic", though both simulate the extracted array.
     - Low
     - Every run that simulates the extracted array is tagged "schematic
       cells, extracted array".
     - Datasheet captions and results table
   * - V1
     - The VGA's top step needs 2.97 mA peak a side at tt against 2.5 mA
       tails, so a first sizing compresses 3.0 to 3.7 dB below the DAC's
       carrier.
     - High
     - Tails sized on the output's burst peak (see V6).
     - vga_compression on the DAC's own full-scale waveform
   * - V2
     - A switched degeneration cannot reach -30 dB at 2 GHz, because the
       tails' source capacitance caps the half-circuit impedance near
       365 ohm, about 7.9 dB a step at most.
     - High
     - The degeneration is fixed and sets linearity only. The steps come
       from current bleeding.
     - vga_step
   * - V3
     - With heavy degeneration the sources follow the gates, and at slow
       the tail's Vds falls to 0.06 V at the trough.
     - High
     - Light degeneration (16 ohm against 2/gm of about 36 ohm) and a
       headroom table for every code at slow and fast.
     - Headroom table in the design notes section 9; vga_large prints the
       node minima at every corner; vga_step at every corner
   * - V4
     - A switch in the degeneration adds its on-resistance to 2/gm and makes
       the first step 9.07 dB.
     - Medium
     - No switch in the signal path's degeneration. The steps are ratios of
       unit counts.
     - vga_step
   * - V5
     - A share of 0.1 made as the difference 0.55 - 0.45 of a cross-coupled
       pair magnifies a width error sixfold, +-1.5 dB at 3 sigma.
     - Medium
     - Division to a dump: the output's share is the routed units over all
       units.
     - vga_step, 10 mismatch samples at tt, slow and fast
   * - V6
     - The DAC's output peaks at 2.22 times the carrier amplitude, because
       each +-1 sample is a full +-IT square wave at fLO and the image passes
       with the carrier. Class-A tails sized on the carrier clip the bursts,
       carrier_power fails at slow, and a small-signal model reads 3 dB
       high. A single-tone bench never sees this.
     - High
     - Tails of 5.9 mA a side at tt, sized so that the burst peak stays
       under the tail at every corner, and compression measured on the
       DAC's own waveform raised by 3 dB. The stage still compresses by
       about 1 to 1.5 dB at the full-scale tone at tt and slow, so
       model_agreement stays open (design notes section 1.33).
     - carrier_power and model_agreement on ricfir at code 0;
       vga_compression
   * - V7
     - With V6's tails the whole chain needs about 38 mW at tt against the
       30 mW row.
     - High
     - The row keeps its scope, ricfir_core. The VGA has its own supply pin
       vdd_rf and a 15 mW budget, and the chain's total is printed.
     - supply_power on ricfir_core; vga_large.supply_mw; top.chain_mw
   * - V8
     - At 1.14 V the VGA's stack leaves about 0.19 V against the 0.37 V that
       the DAC's swing at its gates needs, so the tail enters triode.
     - High
     - A capacitive divider (1.1 pF over the gate capacitance) cuts the
       swing at the gates, and the pair sits on a replica-set gate bias.
     - Headroom table in the design notes section 9; vga_step;
       vga_compression
   * - V9
     - The tails follow T/R while the pair's gm follows sqrt(mu I), so a
       switched degeneration step centred at tt reads 11.1 dB at slow and
       9.5 dB at fast.
     - Medium
     - Every step is a ratio of unit counts, which neither gm nor rppd moves.
     - vga_step at tt, slow and fast
   * - V10
     - A transient VGA bench with 33 mismatch runs and a larger top bench put
       CI near 193 CPU minutes against 170.
     - Low
     - Steps by AC analysis, compression by transient on the nominal sample
       only.
     - README cost table
   * - V11
     - The plan's one cascode node a side with bleed devices beside it fails
       at 2 GHz. A share of 0.01 needs 99 times the cascode's width on that
       node, whose capacitance then takes a share of the current that
       changes with the code. An AC run of the cell with the five drain
       nodes joined and the cascodes always on gave steps of 5.4 to 9.5 dB
       and a code-0 gain 12 to 17 dB lower.
     - High
     - The pair is split into five groups of 5, 11, 34, 108 and 342 units,
       each with its own drain node, cascode and bleed device of one size,
       so every node carries the same current density at every code.
     - vga_step; design notes section 1.27
   * - R25
     - The VGA was allowed 1 dB of compression while the model carried its
       small-signal gain alone, and model_agreement allows 1 dB for
       everything. On the full-scale tone the VGA gave 1.04, 1.47 and
       0.76 dB less than its small-signal gain at tt, slow and fast, and
       model_agreement read 1.09, 1.56 and 0.74 dB.
     - High
     - The model carries the VGA's large-signal transfer. A block run of
       the VGA alone at the corner gives its complex gain at the carrier
       against the DAC tank amplitude at 24 amplitudes, and its mixing of
       the DAC tank's common mode at 2 fLO with the conjugate carrier. The
       model applies both to the DAC tank's envelope, then the output
       tank's pole (design notes sections 1.36 and 8).
     - model_agreement at tt, slow and fast; model.vga_loss_db; known-answer
       tests of the VGA stage (tests/test_vga_stage.py)
   * - R26
     - vga_large drove the VGA from an ideal quad into the DAC tank at code
       2 without the quad's capacitance, so vga_compression was judged
       0.5 dB (tt) and 1.1 dB (slow) under the IP's own drive.
     - Medium
     - The testbench holds the quad, the LO buffer, the bias cell and tap
       9's switch cell, with the DAC tank at the IP's tune code, and its
       DAC tank carrier lies within 0.13 dB of the rf testbench's. Its
       larger run was found to raise the VGA's input by only 1.6 to 2.6 dB,
       so it now keeps the quad's headroom, raises the input by 3 dB or
       more and refuses a smaller rise (design notes section 1.38).
     - vga_compression at every corner; vga_large.dac_carrier_dbm and
       vga_large.input_step_db, beside the rf testbench's in the datasheet
   * - R27
     - ACLR at the IP's output left the VGA out, because the model applied
       a constant gain after the DAC.
     - Medium
     - acpr and acpr_stretch are judged on the model's output through the
       VGA stage of R25. The W-CDMA-like record's FIR output peaks 6.5 dB
       under the full-scale tone's bursts (127 of 270 units), not 1.4 dB,
       so the VGA adds little regrowth there.
     - acpr and acpr_stretch at every corner; make acpr on 2^17 samples
   * - R28
     - The VGA's top step ran at its compression point, with 0.12 V of tail
       Vds at the burst trough at slow, and thirteen attempts inside the
       split-tail topology left the slow loss at 0.95 dB or more.
     - Medium
     - The pair is pseudo-differential, without tails and with its sources
       on vss, its current set by a replica of 11 input units. The gates
       are fed through 200 ohm from a node held by 30 pF, and the on-chip
       load is split with 4.4 pF at its midpoint, so the DAC tank's common
       mode reaches the gates weakly. The loss on the chain is 0.13, 0.21
       and 0.19 dB at tt, slow and fast within 13.4 mW at tt (design notes
       section 1.39).
     - model.transistor_vga_loss_db and model.vga_loss_db at tt, slow and
       fast; vga_step; vga_noise_margin; carrier_power
   * - R29
     - The VGA spent 14.5 mW at tt for 2.3 dB less carrier than the DAC's
       tank gives, and the chain drew 39.1 mW.
     - Low (no row)
     - Open. The chain within 30 mW, with the VGA's input network, is the
       next work. The pseudo-differential cell draws 13.4 mW at tt and
       gives 0.8 dB less carrier than the DAC's tank there, and the chain
       draws 38.3 mW with the full-scale tone (model testbench at tt).
     - top.chain_mw, printed and gating nothing
   * - R30
     - Found while ACLR at 10 MHz was added, not by the review. The second
       adjacent channel reads -39.2 to -39.3 dBc on the model at the three
       corners (2^17 samples) and -39.5 dBc through the ideal FIR, against
       the 43 dB that 3GPP TS 25.101 section 6.6.2.2 asks of a handset.
       The quantization noise rises about 12 dB from 5 to 10 MHz while the
       FIR takes back about 9 dB.
     - Low (no row of the specification)
     - Open. A lower FIR cutoff trades droop in the channel, and the
       modulator's order is fixed by the specification.
     - model.aclr2_dbc, printed and gating nothing; signoff/pending key
       aclr2-standard
   * - R31
     - Full swings of every tap settled in 1.261 ns at slow: the quad
       source left without current floated for nanoseconds.
     - High
     - Cascoded 8-unit keep-alive sink on each quad source (design notes
       section 1.47).
     - tap_settling, three steps
