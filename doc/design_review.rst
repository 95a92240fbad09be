====================
ricfir design review
====================

1. Scope
========

The plan was reviewed before design work, by calculation only, against the
specification. Each finding below was worked as a failing case at the worst
corner, fixed in the plan, and then carried into the circuit. A second
review of the plan raised R12 and R13. The table gives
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
     - carrier_power; model_agreement (model not built yet)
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
     - top bench tco of 430 ps; logic_setup_slow and logic_hold_fast (flow
       not built yet)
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
     - Layout notes and tap_current on the extracted array (array not drawn
       yet)
   * - R11
     - A fault that flips every odd tap cancels a symmetric carrier, so the
       model has no figure: a crash, not a catch.
     - Medium
     - Fault crossed_tap instead: one tap's sw_p and sw_n crossed in the
       core. The model takes signed tap weights from DC runs of the core.
     - Fault crossed_tap on oob_noise (model not built yet)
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
     - model_agreement (model not built yet)
