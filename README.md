# ricfir

ricfir is a 2 GHz bandpass sigma-delta RF DAC for a W-CDMA handset transmitter, on IHP SG13G2 at 1.2 V. A 3-level stream at fs = fLO/8 drives a 20-tap semi-digital FIR: each tap is an integer number of matched NMOS unit current sources, steered into the positive or negative source of a Gilbert quad or dumped. The tap currents add at the quad's sources, so the FIR removes the modulator's out-of-band quantization noise before the mixer output. The quad drives a tunable LC tank returned to VDD and a 100 Ω differential load. The current source, IF switch and quad share one 1.2 V stack, and a dumped tap splits its current between the quad's two sources, so that the unit drains sit at one level in every state and the quad's current, which sets its conversion gain, does not follow the codes. A keep-alive sink of 8 array units on each quad source keeps a source that loses every tap conducting, so that it settles quickly after a full swing. An RF VGA follows the DAC and sets the output power in four 10 dB steps: a pseudo-differential NMOS pair with its sources on vss, split into five groups of unit devices, each group with its own cascode to the output and bleed device to vdd_rf, so that every step is a ratio of unit counts.

```
 code_x, code_y --> ricfir_taps (SystemVerilog, fs) --> sw_p, sw_n, sw_d [19:0]
 clk (fs) ------------+-----------------------------------------+
                      v                                         v
        ifswitch x20: clocked-inverter latches open while clk is low, drivers on vsw
                      ^ tap k drain          | +1 to ifp, -1 to ifn, dump half to each
 bias --vb--> csarray: 20 taps, 270 units    |
 (weak-inversion constant gm, start-up;      v
  vb vt vcm vq vsw)
 lo_p, lo_n --> lobuf (CML) --AC--> quad (Gilbert) --> dac_p, dac_n --> tank to VDD
                                                                             |
 ivga (bias leg) --> vga: 100 ohm on chip, divider, five unit groups <-------+
 vga_code[3:0] -----^      |  cascodes to out_p, out_n, bleed devices to vdd_rf
                           v
                     out_p, out_n --> tank to vdd_rf, 100 ohm differential load
```

The carrier is the lower sideband, fLO - fs/4 = 1963.656 MHz, for fLO = 2027.000 MHz, fs = 253.375 MHz and an fs/4 IF tone.

The IP is the subcircuit ricfir in spice/ricfir.spice, with the pins below. The datasheet (doc/datasheet.rst) gives them in full, with the tap logic's.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | RF DAC, 1.14 to 1.32 V |
| vdd_rf | supply | RF VGA and its tank, 1.14 to 1.32 V |
| vss, vss_array | ground | Common return, and the current-source array's own return |
| lo_p, lo_n | input | LO at 2027 MHz, 0 dBm differential: -3 dBm available from 50 ohm a side |
| clk | input | Sample clock at fs, 0 to VDD. Every figure holds for a 50 ohm source with 60 ps edges, which falls from 90 to 10 % in 102 ps at the pin at slow (settling bench of the CI run below, schematic cells) |
| sw_p, sw_n, sw_d [19:0] | input | One-hot drive of each tap from ricfir_taps |
| tune1, tune0 | input | DAC tank code, 0 |
| tune_rf1, tune_rf0 | input | VGA tank code, 1 |
| vga_code[3:0] | input | VGA gain, thermometer: 0000 is the top step, each further bit 10 dB less |
| out_p, out_n | output | RF output into 100 ohm differential |

## 1. Results

The table below gives every row of the specification, the rows of the project's own, and the run that made each figure. Every figure comes from the `signoff run signoff/ricfir.toml` and `signoff run signoff/csarray.toml` that `.ci/run` made on a clean clone of commit 5563d95 with an empty HOME. Both ended in SIGNOFF PASS. The whole-circuit benches simulate the IP, ricfir, at VGA code 0 into 100 ohm differential with 150 fF a side. In them the current-source array is its extracted layout (Magic, capacitance only, each tap's fingers merged, section 5) and every other cell is its xschem schematic with junction areas and, in every cell but ifswitch and bias, estimated wire loads (signoff/pending lists the two without), tagged "schematic cells, extracted array" below. signoff's table calls these rows "met on the schematic" because the other cells are not drawn. The VGA's own benches hold no array and are tagged "schematic". The model rows judge the real-number model, whose parameters come from runs of the same netlists at the same corner.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| carrier_power | ≥ -12 dBm | -5.69 / -9.38 / -3.57 dBm at the IP's output | tt / slow / fast, LO-to-clock phase 1 | schematic cells, extracted array, rf bench | met |
| lo_feedthrough | ≤ -30 dBc | -43.8 / -44.9 / -42.3 dBc at the IP's output, worst of 10 samples | tt / slow / fast, phase 1 | schematic cells, extracted array, rf bench | met |
| tap_current | ≤ 2 % | 0.93 / 1.27 / 0.69 % (mean + 3 sigma of 30) | tt / slow / fast | schematic cells, extracted array, taps bench | met |
| tap_current (array alone) | ≤ 2 % | 0.82 / 1.03 / 0.64 % (mean + 3 sigma of 30) | tt / slow / fast | extracted array, array bench of csarray.toml | met |
| tap_settling | ≤ 1.2 ns | 1.024 / 0.772 ns, slowest tap of the slowest of the dump to +1, +1 to -1 and -1 to +1 steps of every tap, from the 50 % fall of clk at the IP's pin | slow at -30 / 85 C, phase 1 | schematic cells, extracted array, settling bench on ricfir | met |
| supply_power | ≤ 30 mW | 25.4 mW on ricfir_core's vdd (the chain with the VGA: 38.1 mW) | tt | schematic cells, extracted array, top bench | met |
| bias_startup | ≤ 5 us | 0.01 / 0.31 / 0.19 us after a 1 us ramp, 0 after 100 us | tt / slow / fast | bias schematic and extracted array alone, with the array drains held at 0.33 V, ivga on ground and no load on vsw or the LO buffer's bias outputs, startup bench | met |
| main_function_typical | ≥ 20 dB | 42.4 dB | tt | schematic cells, extracted array, with ricfir_taps in d_cosim, top bench | met |
| main_function | ≥ 20 dB | 42.4 / 42.4 / 42.8 dB | tt / slow / fast | as above | met |
| vga_step | ≤ 1 dB | 0.29 / 0.36 / 0.33 dB, worst step of the worst of 10 samples | tt / slow / fast | schematic, vga bench | met |
| oob_noise | ≥ 20 dB | 41.75 / 41.62 / 42.11 dB | tt / slow / fast | model, model bench | met |
| acpr | ≤ -36 dBc | -46.94 / -46.42 / -46.97 dBc at the IP's output with the VGA (2^17 samples) | tt / slow / fast | model, model bench | met |
| acpr_stretch | ≤ -40 dBc | as acpr | tt / slow / fast | model, model bench | met (stretch) |
| model_agreement | ≤ 1 dB | 0.02 / 0.17 / 0.06 dB | tt / slow / fast | model against the rf stimulus on the chain's transistors (schematic cells, extracted array) | met |
| logic_bench | 0 failures | 0 (247,000 tap checks, 12,000 random codes) | once | RTL in Icarus, logic bench | met |
| logic_reset | 0 unknown | 0 | once | RTL in Icarus, logic bench | met |
| logic_setup_slow, logic_hold_slow | ≥ 0 ns | 0.125, 0.260 ns | slow Liberty, 5 % derate | routed, flow bench | met |
| logic_setup_fast, logic_hold_fast | ≥ 0 ns | 0.738, 0.107 ns | fast Liberty, 5 % derate | routed, flow bench | met |
| logic_routing | 0 | 0 violations | once | routed, flow bench | met |
| vga_compression (the project's own) | ≤ 1 dB | -0.01 / -0.22 / 0.30 dB with the VGA's input raised by 3.63 / 3.68 / 3.37 dB | tt / slow / fast | schematic cells, extracted array, vga_large bench | met |
| vga_noise_margin (the project's own) | ≥ 0 dB | 12.2 / 9.0 / 14.7 dB (code-4 noise -132.3 / -129.2 / -134.8 dBc/Hz against the FIR's -120.1 dBc/Hz) | tt / slow / fast | schematic, estimate from .noise, vga_noise bench | met |
| vsw_stability (the project's own) | ≤ 10 % | 0.0 % overshoot | tt / slow / fast | schematic cells, extracted array, vsw bench | met |
| logic_tco_covered (the project's own) | ≥ 0 ns | 0.028 ns (bench tco 1.10 ns against 1.072 ns routed) | slow Liberty | routed, flow bench | met |
| csarray DRC, LVS | 0 errors, match | 0 errors (density and antenna rules not run), match | | drawn array | met |
| Planted faults | caught | startup_open (bias_startup), unit_on_wrong_tap (LVS), crossed_tap (oob_noise), missing_odd_sign (logic_bench), vga_bleed_swapped (vga_step) | | | caught |

The model bench also prints the standard's other figures for the W-CDMA-like signal at -9 dBFS rms at the IP's output, on its 2^17-sample record (model, same CI run). They have no row of the specification. ACLR at 10 MHz misses the 43 dB that 3GPP TS 25.101 section 6.6.2.2 asks of a handset by about 4 dB, and signoff/pending lists it.

| Figure | tt | slow | fast |
|---|---|---|---|
| ACLR at 5 MHz, worse side (dBc) | -46.94 | -46.42 | -46.97 |
| ACLR at 10 MHz, worse side (dBc) | -39.24 | -39.21 | -39.33 |
| EVM (%) | 2.39 | 2.40 | 2.41 |

Three changes of this landing set these figures. The modulator's noise transfer function is now 1 + (2 - g) z^-2 + z^-4 with g = 7/128, a resonator feedback of the lowpass prototype, which puts its four zeros at fs/4 ± 4.73 MHz, toward the adjacent channels, instead of the double notch of (1 + z^-2)^2 at fs/4. Through the ideal FIR this moves ACLR at 5 MHz from -39.5 to -47.2 dBc, while the in-band SQNR of a -3 dBFS tone falls from 64 to 42 dB (Python on the package, design notes section 10). The datasheet plots the transfer function and lists its zeros (section 4.7), and the plot below is computed from the package. The FIR's unit counts are now optimised under the 2-unit floor of the end taps: 2, 2, 3, 5, 8, 13, 19, 24, 28 and 31 for taps 0 to 9, mirrored for taps 10 to 19, which lifts the ideal FIR's suppression over 64-sample records from a mean of 38.5 to 41.7 dB (section 11). Each switch cell now dumps its tap through two half switches into both quad sources, so the quad carries the whole array current in every state (section 1.45).

![Noise transfer function of the modulator](doc/img/datasheet_ntf.png)

That last change removes the level-dependent loss. Each pair of the quad converts its own current with a gain that falls as the current rises, 3.1 dB from 0.32 mA to the array's 10.95 mA at tt, and while dump codes took current out of the quad that gain followed the codes and multiplied the carrier. Scratch runs of the top bench at tt, each changing one thing, removed the error only where the quad's current was held constant (design notes section 8.3). Given that mechanism, the model put acpr of the earlier circuit at -28.0 dBc against the -36 dBc row, which the model without it had read as -40.1 dBc. The model now also carries each quad side's conversion gain against its current, from a block run at the corner. `make model-check` on commit 230fded compares the model and the top bench at tt on five code records: the model lies within 0.53, 0.09, 0.44 and 0.27 dB of the transistors on the -3, -6, -1 and -9 dBFS records, and the measurement refuses the -12 dBFS record's 64-sample window on both, because a noise line of the unfiltered codes is stronger than its carrier there (signoff/pending).

On commit 40ba1f1, before the keep-alive sinks, `make acpr` read the same ACLR and EVM as the CI run of that circuit within 0.01 dB, since the model bench takes the 2^17-sample record by default. Three seeds of the W-CDMA-like record agree within 0.28 dB on the model (design notes section 8.5).

The VGA is a pseudo-differential pair without tails, whose current a replica of its input units sets from the bias cell's reference (design notes section 1.39). The model carries its large-signal transfer, taken at every corner from a block run of the VGA alone (sections 1.36 and 8). On the chain at code 0 with the full-scale tone the VGA delivers 0.16 / 0.25 / 0.16 dB (tt / slow / fast) less carrier than its small-signal gain on the transistors, and 0.12 / 0.24 / 0.13 dB in the model (model bench of the same CI run). Its supply at tt is 13.4 mW with the full-scale tone (vga_large bench). The VGA's code-0 carrier at slow reads -9.38 dBm on the rf bench against the -9 dBm planned, 0.17 dB of it lost to the quad's keep-alive sinks, with the -12 dBm row met.

The rf and vsw benches also print the operating margins of the RF DAC, given below for the nominal runs of the same CI run. IT is the array's current at vss_array, without the keep-alive sinks, which return to vss. The lowest unit Vds is a dip of about 100 ps at each change of state. The datasheet gives the VGA's gain of every code, its large-signal and noise figures, the output's spurs and the supply of every block.

| Corner | IT | Lowest unit Vds | Lowest quad Vds | Lowest ifp, ifn | vsw | vsw source Vds | DAC tank carrier |
|---|---|---|---|---|---|---|---|
| tt (1.20 V, 27 C) | 10.9 mA | 0.235 V | 0.170 V | 0.64 V | 0.873 V | 0.327 V | -4.89 dBm |
| slow (ss, 1.14 V, -30 C) | 7.51 mA | 0.302 V | 0.228 V | 0.56 V | 0.958 V | 0.182 V | -7.39 dBm |
| fast (ff, 1.32 V, 85 C) | 15.6 mA | 0.227 V | 0.179 V | 0.77 V | 0.807 V | 0.513 V | -3.48 dBm |

Every transistor row also holds over a whole LO period of LO-to-clock phases and at seven crossings of the specified ranges (ss and ff at 1.14 V and 85 C, ff at 1.32 V and -30 C, ss at -30 C with bcs passives, ff at 85 C with wcs passives, sf and fs at 27 C), on the chain with the quad's keep-alive sinks, the split dump switch and the optimised unit counts (`make phase-sweep` on commit 8aa7b71 and `make crossings` on commit 230fded, schematic cells with the extracted array). Over the eight phases settling reads 0.73 to 1.024 ns at slow, the most at phase 1 and -30 C, where CI runs it. At the crossings settling reads at most 0.772 ns, the output carrier at least -8.46 dBm and LO feedthrough at most -60.9 dBc, and the VGA's compression reaches 0.30 dB at ff, 1.32 V, 85 C, wcs. Those runs are outside CI, and their tables are in doc/design_notes.rst, sections 2 and 3. The top bench's output lags its code window by 0.224 sample at slow in the same CI run, close to the quarter sample that its measurement accepts (design notes section 5). The datasheet, doc/datasheet.rst, gives the same figures with their curves.

## 2. Using it

Two commands cover normal use, from the repository root:

    make typ      # netlists, logic, layout and the whole circuit at the typical corner
    make check    # pytest, then signoff run on every configuration in signoff/

The targets below serve design work. None of them runs in CI.

| Target | What it does |
|---|---|
| `make corners` | rf, taps, settling and startup benches at their corners |
| `make logic` | The logic's self-checking testbench and reset test in Icarus |
| `make flow` | ricfir_taps through the stock ORFS flow, with the slack at the slow and fast corners |
| `make layout` | Draws the array with layout/csarray.tcl into build/layout/csarray.gds |
| `make extract` | Extracts the array and merges each tap's fingers for the whole-circuit benches |
| `make layout-png` | Redraws doc/img/csarray_layout.png from the GDS |
| `make phase-sweep` | Settling and rf over eight LO-to-clock phases |
| `make crossings` | rf, taps, settling, startup, vga and vga_large at seven crossed corners |
| `make solver-check` | rf and top at tt with reltol=1e-4 against the CI setting |
| `make sweep-cost` | CPU time of the sweeps above |
| `make acpr` | The model bench at every corner with its 2^17-sample W-CDMA-like record, and a table of ACLR at 5 and 10 MHz and EVM (build/model/acpr.rst, about 13 CPU minutes) |
| `make model-check` | The model and the top bench at tt on five code records, against the ideal FIR of each (build/model/check.rst, about 60 CPU minutes) |
| `make datasheet` | Writes doc/datasheet_values.rst and the plots under doc/img/ from the runs that signoff left under build/signoff (after `make check`) and from the phase sweep's figures in doc/data/phase_sweep.csv; fails and names the run to make where one is missing |

CI runs `.ci/run`, which installs the Python packages (with matplotlib, so that `make datasheet` works on the same checkout afterwards), builds everything and runs `make check`.

## 3. Tools

The project needs the tools below, all present on the machine image; `.ci/run` fails if one is missing.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. It runs the benches at every corner and mismatch sample, checks the drawn array's DRC and LVS, and holds each figure to the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. `signoff extract` also writes the array's extracted netlist for `make extract`. |
| ngspice 45 | Simulation, with the kit's OSDI models and d_cosim |
| xschem | Netlists of the leaf cells |
| Magic | Draws the array from the kit's device generators |
| Icarus Verilog 13 | The logic in the whole-circuit bench (its .vvp must match ngspice's libvvp), the logic's testbench and reset test, the real-number model and the logic tests |
| OpenROAD, Yosys and OpenROAD-flow-scripts | The stock ihp-sg13g2 flow of ricfir_taps, from `$FLOW_HOME` (the flow bench) |
| KLayout (Python module) | The layout picture, `make layout-png` only |
| IHP SG13G2 kit | Under `$PDK_ROOT/ihp-sg13g2` |
| Python 3 with numpy and pytest | Modulator, coefficient design, W-CDMA-like signal, measurements and tests (`pip install -e .`) |
| matplotlib | The datasheet's plots, `make datasheet` only (`pip install -e .[doc]`). It is not on the machine image, and `.ci/run` installs it |

## 4. Tree

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: bias, csarray (written by `python -m ricfir.coefficients --write-csarray`), ifswitch, quad, lobuf, tank, vga, and their symbols |
| spice/ | ricfir.spice (the IP: ricfir_core, the vga and the VGA's tank), ricfir_core.spice above the DAC's leaves, the lumped coil, and the tap unit counts and unit geometry (written by `python -m ricfir.coefficients --write-units`) |
| layout/ | csarray.tcl (the array), merge_parallel.py (fingers of the extraction merged by tap), png.py (the picture) |
| rtl/ | ricfir_taps.sv, the delay line and 3-level decoder |
| model/ | ricfir_dac.sv, the real-number model of the analog core, with ricfir_vga.sv, its VGA stage, and ricfir_model_tb.sv and ricfir_vga_tb.sv, which run them on a code file and the stage alone on an envelope file |
| benches/ | ngspice decks rf, taps, settling, startup, vsw, top, vga, vga_large, vga_noise and array, their post scripts, the shared sources and loads, sweeps/ (crossed corners and the tables of the sweeps), model/ (the model bench's decks, its command and its tables), modulator/ (the study of the loop's notches, stable range and FIR sets) and logic/ (the logic's testbench, reset test and their command) |
| flow/ | The ORFS configuration, SDC and report script of ricfir_taps, and run.py, the flow bench |
| python/ricfir/ | Modulator, coefficient design, W-CDMA-like signal, spectral, ACLR and settling measurements, the model's parameters and figures (dacmodel.py) and the VGA's figures (vga.py) |
| signoff/ | ricfir.toml (the whole circuit), csarray.toml (the drawn array), the locked limits and the pending list |
| tests/ | pytest files, cases/ (the modulated tones), faults/ (planted faults, each a patch whose first lines say that it is a deliberate test bug) |
| doc/ | Datasheet (datasheet.rst, with its results table datasheet_values.rst and plots written by datasheet.py from the runs and from data/phase_sweep.csv, which make phase-sweep writes), design review, design notes, layout notes and the layout picture |

The coil has no model in the kit, so spice/coil.spice is read with the tank's netlist (the tank's `schematic` entry in signoff/ricfir.toml lists both files). signoff resolves each cell's subcircuits from its own files, other cells or the kit, and refused the coil when it was only given through `spice.include`.

## 5. Layout

The array is a common-centroid grid of 13 by 21 units inside a ring of dummies, 257 um by 256 um. Every tap's centroid lies on the array centre, the drains leave at the top and bottom edges on Metal3 tracks and Metal2 buses, and the sources join a TopMetal1 and TopMetal2 mesh fed from both sides. doc/layout_notes.rst gives the placement, the drain wiring of each tap from the extraction (16 to 133 fF) and the source drop computed from the geometry (43 uV at 16 mA).

![csarray layout](doc/img/csarray_layout.png)

The picture is drawn from build/layout/csarray.gds by layout/png.py.

## 6. Cost

The time of each bench, from the `.ci/run` on a clean clone of 5563d95 that made the figures above. Each run's time is the span from the first to the last file of its run folder. A run uses one thread (the flow two, the top bench's Icarus a second process), and signoff runs 8 at once on 8 cores. Nothing else ran on the machine during that run.

| Bench | Runs in `signoff run` | Time a run | Total |
|---|---|---|---|
| top | 3 corners | 17.8 to 18.2 min | 54.0 min |
| rf | 3 corners, 10 mismatch samples and the nominal run each | 66 to 83 s | 41.0 min |
| model | 3 corners | 324 to 329 s (317 to 321 CPU s in the simulators, as the bench prints) | 16.3 min |
| taps | 3 corners, 30 mismatch samples | 3 to 7 s | 7.0 min |
| settling | 2 temperatures at slow, five records each | 172 to 190 s | 6.0 min |
| vga_large | 3 corners | 57 to 70 s | 3.1 min |
| flow | once, two threads | 96 s | 1.6 min |
| startup | 3 corners, 2 ramps | 3 to 12 s | 0.7 min |
| vga | 3 corners, 10 mismatch samples | under 1 s | 0.3 min |
| vsw | 3 corners | 4 to 5 s | 0.2 min |
| vga_noise | 3 corners | about 1.5 s, and its post script's long FIR record | 0.1 min |
| logic | once | 5 s | 0.1 min |
| faults startup_open, crossed_tap, missing_odd_sign, vga_bleed_swapped | their rows at every corner (crossed_tap reruns the model bench, vga_bleed_swapped the vga bench) | | 523 s of wall time together |
| csarray.toml | DRC, LVS, extraction, 90 array runs, fault unit_on_wrong_tap | 2 to 5 s an array run | 3.8 min of run spans |

The whole run took 125 CPU minutes (user and system time of `.ci/run`, 7,495 s), and `make check` took 26.9 minutes of wall time on 8 cores. pytest takes about 87 s. On a 2-core machine the same run should take about 65 minutes, estimated from the CPU time and not measured. The longest chain is the three top runs, about 30 to 40 CPU minutes, which two cores share with the rest. The rf bench runs at reltol=1e-4 (section 7), which doubles its cost. The model bench's W-CDMA-like record of 2^17 samples took 115 to 119 CPU s a corner in Icarus in this run, against about 90 s in the CI run of ce432a0 for the same work, and its sides run 46 to 50 s. The bench's 317 to 321 CPU s in its simulators exceed the 5 CPU minutes a corner planned for it, and signoff/pending lists the miss.

Outside CI, the phase sweep and the crossings take 124.7 CPU minutes together, against the 60 that were planned, 65 of them in the settling bench. doc/design_notes.rst section 6 gives the breakdown, and the miss is listed in signoff/pending. `make acpr` took 13.0 CPU minutes for the three corners on commit 40ba1f1, and `make model-check` 58.5 CPU minutes for five top runs and the model bench on commit 230fded.

## 7. Design choices

The points below depart from the first plan of the circuit, for the reasons given.

| Point | Choice | Reason |
|---|---|---|
| Core ports | ricfir_core has its own array return pin, vss_array | IT can be measured, and quad and switch ground currents stay out of the unit sources' common source |
| tank | A vss port for the switch bodies and bias resistors | No global substrate net in the netlist |
| Array unit | 24 um / 4 um in two 12 um fingers on a shared drain | Four times the first unit's gate area at the same W/L, so the 2-unit taps hold 2 % at the slow corner where gm/ID is highest, with the same headroom |
| Dump path | Two half switches a cell, one into ifp and one into ifn | The unit drain sits at one level in every state, and the quad carries the whole array current whatever the codes, so its conversion gain, which falls as a pair's current rises, does not follow them (design notes section 1.45) |
| Quad keep-alive | A sink of 8 array units on vb under a cascode on vsw on each quad source | A source that lost every tap had no device to hold it and crept up for nanoseconds, and the displacement current into the switch drains held full swings over 1.2 ns. Each unit of sink costs about 0.02 dB of carrier, because the quad's gain falls as a side's current rises (design notes section 1.47) |
| vb | Driven straight from a 16-unit replica, no series filter resistor | The 197 pF array gate is held by the replica alone, so a drain disturbance no longer leaves a memory of the code history on vb |
| Switch-cell latches | A clocked inverter per path, driving the switch drivers directly, 24 MOS a cell and 509 MOS in the core | Two stages fewer than the first latch, so the switch gate crosses 50 % 320 ps after the clk fall |
| vsw | Replica switch over a diode level, 3.2 mA from a PMOS source, 39 pF to ground and 39 pF to the source's gate | The switch gates draw their charge from vsw when every tap switches on one edge, and the capacitor to the source's gate makes the source recharge vsw within a sample. The loop this closes has its own stability row |
| LO-to-clock phase | Bench parameter in eighths of an LO period; rf and settling both run at phase 1 | The edge of the window one eighth of an LO period either side of the nominal phase 2 where both figures are worst (phase sweep) |
| Solver | reltol=2e-3 for every bench but rf, which sets reltol=1e-4 | LO feedthrough moved by 2.0 to 3.7 dB between the two settings; no other figure moved by more than 0.1 dB, and top would take 3.1 times as long |
| Extracted array | Each tap's 2n fingers merged into one device with m = 2n for the whole-circuit benches | The 690-device extraction made the rf bench 2.2 times slower. One instance with m = n draws the same mismatch spread for a tap's total, and the nominal rf figures were identical. csarray.toml simulates the unmerged extraction |
| Logic clock-to-output in the benches | 1.10 ns, from the flow's routed slow-corner figure of 1.072 ns | The clock tree and the output buffers add 0.75 ns to the flip-flop's own 0.43 ns. The outputs still arrive 0.87 ns before the clk fall that opens the switch cells' latches, and the flow bench fails if the benches' figure falls below the routed one |
| Model's view of the IF current | The model bench writes a copy of ricfir_core.spice with 0 V sources at the quad's ifp and ifn pins | ngspice ignores `.probe` on an instance inside a subcircuit. The copy keeps every other line of the file, so a wiring slip in the core reaches the model's tap weights |
| Logic's minimum output delay | -0.15 ns in the SDC, so the outputs hold until 0.15 ns after the clk rise, against the 0.25 ns of the first timing budget | The switch cell's latch closes fully when its own clkb falls, 56 ps after the clk rise (ngspice, ifswitch of 31 units at ss, 1.14 V, -30 C), and 0.15 ns covers that and the clk wire across the array. The hold slack at the fast corner is 0.107 ns with this setting |
| VGA steps | The pair split into five groups of 5, 11, 34, 108 and 342 input units, each group with its own drain node, cascode and bleed device | With one bleed node a side, as first planned, the node's capacitance takes a code-dependent share of the current at 2 GHz and the steps read 5.4 to 9.5 dB (doc/design_notes.rst section 1.27). Split, every node carries the same current density at every code |
| VGA figures | The compression and the VGA's supply are printed by the vga_large bench, as vga_large.compression_db and vga_large.supply_mw | signoff names a figure after the bench that prints it, and the AC bench vga prints the locked vga.step_error_db |
| VGA tank code | 1, 0.06 dB under code 0 at tt | Taken when code 0 put the split-tail VGA's compression at ff, 1.32 V, 85 C over 1 dB, and kept for the pseudo-differential VGA, where code 0 would gain 0.06 dB |
| VGA pair | Pseudo-differential, sources on vss, current from a replica of 11 input units, gates fed through 200 ohm from a node held by 30 pF, the on-chip load split with 4.4 pF at its midpoint | The split-tail pair lost 1.04 to 1.48 dB on the full-scale tone's bursts, capped by its class-A tails and short of headroom at 1.14 V; the pseudo-differential pair loses 0.12 to 0.20 dB, once the DAC tank's common mode is kept from its gates (doc/design_notes.rst section 1.39) |
| vga_large drive | The quad, the LO buffer, the bias cell and tap 9's switch cell in the deck, the DAC tank at the IP's code; the larger run raises the VGA's input by 3 dB or more, with the tank's return 0.3 V higher | The bench reproduces the chain's DAC tank carrier within 0.13 dB, and a larger current alone raised the input by only 1.6 to 2.6 dB because the quad leaves saturation (section 1.38) |
| Model's VGA | A table of the VGA's gain and phase at the carrier against the DAC tank's amplitude, with a mixing term for the DAC tank's common mode at 2 fLO, then the output tank's pole | Both come from a block run of the VGA alone at the corner; without the mixing term the model left 0.45 dB of the split-tail VGA's loss out (section 1.36) |
| VGA noise row | vga_noise_margin, the FIR's residual quantization noise less the VGA's code-4 noise | signoff runs a bench only for a row, and the row keeps the noise estimate in every sign-off |
| Per-block supply | The model bench's tone run meters the vdd pin of every DAC cell in its copy of ricfir_core | The datasheet's supply table needs each block's current on the rf stimulus, and the product netlist keeps no ammeters |

