# ricfir

ricfir is a 2 GHz bandpass sigma-delta RF DAC for a W-CDMA handset transmitter, on IHP SG13G2 at 1.2 V. A 3-level stream at fs = fLO/8 drives a 20-tap semi-digital FIR: each tap is an integer number of matched NMOS unit current sources, steered into the positive or negative source of a Gilbert quad or dumped. The tap currents add at the quad's sources, so the FIR removes the modulator's out-of-band quantization noise before the mixer output. The quad drives a tunable LC tank returned to VDD and a 100 Ω differential load. The current source, IF switch and quad share one 1.2 V stack, and the dumped current returns through a replica of the quad so that the unit drains sit at one level in every state.

```
 code_x, code_y --> ricfir_taps (SystemVerilog, fs) --> sw_p, sw_n, sw_d [19:0]
 clk (fs) ------------+-----------------------------------------+
                      v                                         v
        ifswitch x20: clocked-inverter latches open while clk is low, drivers on vsw
                      ^ tap k drain          | +1 to ifp, -1 to ifn, dump to the quad replica
 bias --vb--> csarray: 20 taps, 270 units    |
 (weak-inversion constant gm, start-up;      v
  vb vt vcm vq vsw)
 lo_p, lo_n --> lobuf (CML) --AC--> quad (Gilbert, dump replica) --> out_p, out_n --> tank to VDD
                                                                     100 ohm differential load
```

The carrier is the lower sideband, fLO - fs/4 = 1963.656 MHz, for fLO = 2027.000 MHz, fs = 253.375 MHz and an fs/4 IF tone.

## 1. Results

The table below gives every row of the specification with the run that made its figure. The transistor figures come from the `signoff run signoff/ricfir.toml` and `signoff run signoff/csarray.toml` that `.ci/run` made on a clean clone of this landing. In the whole circuit the current-source array is its extracted layout (Magic, capacitance only, each tap's fingers merged, section 6) and every other cell is its xschem schematic with junction areas and estimated wire loads. signoff's table calls these rows "met on the schematic" because the other cells are not drawn. The model rows have not yet been through a CI run: their figures come from `signoff sim signoff/ricfir.toml model` at each corner, on the same netlists.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| carrier_power | ≥ -12 dBm | -4.32 / -7.18 / -2.31 dBm | tt / slow / fast, LO-to-clock phase 1 | extracted array, rf bench | met |
| lo_feedthrough | ≤ -30 dBc | -49.1 / -50.6 / -47.6 dBc, worst of 10 samples | tt / slow / fast, phase 1 | extracted array, rf bench | met |
| tap_current | ≤ 2 % | 0.92 / 1.25 / 0.70 % (mean + 3 sigma of 30) | tt / slow / fast | extracted array in the whole circuit, taps bench | met |
| tap_current (array alone) | ≤ 2 % | 0.80 / 1.02 / 0.63 % (mean + 3 sigma of 30) | tt / slow / fast | extracted array, array bench of csarray.toml | met |
| tap_settling | ≤ 1.2 ns | 1.023 / 1.059 ns | slow at -30 / 85 C, phase 3 | extracted array, settling bench | met |
| supply_power | ≤ 30 mW | 24.5 mW | tt | extracted array, top bench | met |
| bias_startup | ≤ 5 us | 0.01 / 0.31 / 0.17 us after a 1 us ramp, 0 after 100 us | tt / slow / fast | schematic, startup bench | met |
| main_function_typical | ≥ 20 dB | 38.1 dB | tt | extracted array with ricfir_taps in d_cosim, top bench | met |
| main_function | ≥ 20 dB | 38.1 / 38.6 / 38.3 dB | tt / slow / fast | extracted array with ricfir_taps in d_cosim, top bench | met |
| vsw_stability (the project's own) | ≤ 10 % | 0.0 % overshoot, monotonic recovery in 2.5 to 3.5 ns | tt / slow / fast | schematic, vsw bench | met |
| csarray DRC, LVS | 0 errors, match | 0 errors (density and antenna rules not run), match; fault unit_on_wrong_tap caught | | drawn array | met |
| oob_noise | ≥ 20 dB | 37.92 / 37.92 / 37.91 dB | tt / slow / fast | model, signoff sim | met |
| acpr | ≤ -36 dBc | -39.90 / -39.92 / -39.91 dBc (2^14 samples); -39.44 / -39.45 / -39.44 dBc with 2^17 (`make acpr`) | tt / slow / fast | model, signoff sim | met |
| acpr_stretch | ≤ -40 dBc | as acpr | tt / slow / fast | model, signoff sim | missed by 0.1 to 0.6 dB (stretch, gates nothing) |
| model_agreement | ≤ 1 dB | 0.047 / 0.070 / 0.053 dB | tt / slow / fast | model against the rf stimulus on transistors | met |
| logic_bench, logic_reset, logic_setup_*, logic_hold_*, logic_routing | | none | | logic bench and flow | not built |

On the W-CDMA-like codes at -9 dBFS rms, an ideal single-tap DAC reads -35.4 dBc of ACLR at 5 MHz and the ideal FIR of the same unit counts -39.5 dBc (`python -m ricfir.aclr`, 2^17 samples at seed 1), which bounds what the model can show on the acpr rows (doc/design_notes.rst section 7).

The coefficient design alone gives 38.6 dB of out-of-band suppression on the same 64-sample record (ideal Python model, `python -m ricfir.coefficients --codes tests/cases/tone_m3dbfs.txt`), so the transistors lose at most 0.5 dB of it at every corner. The top measurement times the transistor output against the ideal FIR output and fails above a quarter sample; it read 0.09 to 0.11 sample.

The rf, taps and vsw benches also print the operating margins, given below for the nominal runs of the same CI run. The lowest unit Vds is a dip of about 100 ps at each change of state. The drain spread is the largest difference of a tap's drain level between the +1, -1 and dump states.

| Corner | IT | Lowest unit Vds | Lowest quad Vds | Lowest ifp, ifn | Drain spread | vsw | vsw source Vds | Top carrier |
|---|---|---|---|---|---|---|---|---|
| tt (1.20 V, 27 C) | 10.9 mA | 0.235 V | 0.157 V | 0.63 V | 2.6 mV | 0.872 V | 0.328 V | -6.9 dBm |
| slow (ss, 1.14 V, -30 C) | 7.50 mA | 0.303 V | 0.218 V | 0.55 V | 2.3 mV | 0.957 V | 0.183 V | -9.6 dBm |
| fast (ff, 1.32 V, 85 C) | 15.6 mA | 0.225 V | 0.165 V | 0.75 V | 3.1 mV | 0.806 V | 0.514 V | -4.3 dBm |

Every row also holds over a whole LO period of LO-to-clock phases and at seven crossings of the specified ranges (ss and ff at 1.14 V and 85 C, ff at 1.32 V and -30 C, ss at -30 C with bcs passives, ff at 85 C with wcs passives, sf and fs at 27 C). Those runs are outside CI, and their tables are in doc/design_notes.rst, sections 2 and 3.

## 2. Using it

Two commands cover normal use, from the repository root:

    make typ      # netlists, logic, layout and the whole circuit at the typical corner
    make check    # pytest, then signoff run on every configuration in signoff/

The targets below serve design work. None of them runs in CI.

| Target | What it does |
|---|---|
| `make corners` | rf, taps, settling and startup benches at their corners |
| `make layout` | Draws the array with layout/csarray.tcl into build/layout/csarray.gds |
| `make extract` | Extracts the array and merges each tap's fingers for the whole-circuit benches |
| `make layout-png` | Redraws doc/img/csarray_layout.png from the GDS |
| `make phase-sweep` | Settling and rf over eight LO-to-clock phases |
| `make crossings` | rf, taps, settling and startup at seven crossed corners |
| `make solver-check` | rf and top at tt with reltol=1e-4 against the CI setting |
| `make sweep-cost` | CPU time of the sweeps above |
| `make acpr` | The model bench at every corner with a 2^17-sample W-CDMA-like record, and a table of its ACLR (build/model/acpr.rst) |
| `make model-check` | The model and the top bench at tt on three code records, against the ideal FIR of each (build/model/check.rst, about 40 CPU minutes) |
| `make datasheet` | Writes doc/datasheet_values.rst and the plots under doc/img/ from the runs that signoff left under build/signoff and from the phase sweep; fails and names the run to make where one is missing |

CI runs `.ci/run`, which installs the Python packages, builds everything and runs `make check`.

## 3. Tools

The project needs the tools below, all present on the machine image; `.ci/run` fails if one is missing.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. It runs the benches at every corner and mismatch sample, checks the drawn array's DRC and LVS, and holds each figure to the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. `signoff extract` also writes the array's extracted netlist for `make extract`. |
| ngspice 45 | Simulation, with the kit's OSDI models and d_cosim |
| xschem | Netlists of the leaf cells |
| Magic | Draws the array from the kit's device generators |
| Icarus Verilog 13 | The logic in the whole-circuit bench (its .vvp must match ngspice's libvvp) and the logic tests |
| KLayout (Python module) | The layout picture, `make layout-png` only |
| IHP SG13G2 kit | Under `$PDK_ROOT/ihp-sg13g2` |
| Python 3 with numpy and pytest | Modulator, coefficient design, W-CDMA-like signal, measurements and tests (`pip install -e .`) |
| matplotlib | The datasheet's plots, `make datasheet` only (`pip install -e .[doc]`). It is not on the machine image, and CI does not install it because nothing in CI draws |

## 4. Tree

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: bias, csarray (written by `python -m ricfir.coefficients --write-csarray`), ifswitch, quad, lobuf, tank, and their symbols |
| spice/ | ricfir_core.spice above the leaves, the lumped coil, and the tap unit counts and unit geometry (written by `python -m ricfir.coefficients --write-units`) |
| layout/ | csarray.tcl (the array), merge_parallel.py (fingers of the extraction merged by tap), png.py (the picture) |
| rtl/ | ricfir_taps.sv, the delay line and 3-level decoder |
| model/ | ricfir_dac.sv, the real-number model of the analog core, and ricfir_model_tb.sv, which runs it on a code file |
| benches/ | ngspice decks rf, taps, settling, startup, vsw, top and array, their post scripts, the shared sources and loads, sweeps/ (crossed corners and the tables of the sweeps) and model/ (the model bench's decks, its command and its tables) |
| python/ricfir/ | Modulator, coefficient design, W-CDMA-like signal, spectral, ACLR and settling measurements, and the model's parameters and figures (dacmodel.py) |
| signoff/ | ricfir.toml (the whole circuit), csarray.toml (the drawn array), the locked limits and the pending list |
| tests/ | pytest files, cases/ (the modulated tones), faults/ (planted faults) |
| doc/ | Datasheet (datasheet.rst, with its results table datasheet_values.rst and plots written by datasheet.py), design review, design notes, layout notes and the layout picture |

The coil has no model in the kit, so spice/coil.spice is read with the tank's netlist (the tank's `schematic` entry in signoff/ricfir.toml lists both files). signoff resolves each cell's subcircuits from its own files, other cells or the kit, and refused the coil when it was only given through `spice.include`.

## 5. Layout

The array is a common-centroid grid of 13 by 21 units inside a ring of dummies, 257 um by 256 um. Every tap's centroid lies on the array centre, the drains leave at the top and bottom edges on Metal3 tracks and Metal2 buses, and the sources join a TopMetal1 and TopMetal2 mesh fed from both sides. doc/layout_notes.rst gives the placement, the drain wiring of each tap from the extraction (16 to 133 fF) and the source drop computed from the geometry (43 uV at 16 mA).

![csarray layout](doc/img/csarray_layout.png)

The picture is drawn from build/layout/csarray.gds by layout/png.py.

## 6. Cost

The CPU time of each bench, from the `.ci/run` on a clean clone that made the figures above (8 parallel jobs on 8 cores, one ngspice thread a run, so each run is timed under full load):

| Bench | Runs in `signoff run` | CPU time a run | Total |
|---|---|---|---|
| top | 3 corners | 13.5 to 14.2 min | 41.4 min |
| rf | 3 corners, 30 mismatch samples | 87 to 144 s | 59.1 min |
| taps | 3 corners, 30 mismatch samples | 4 to 11 s | 8.9 min |
| settling | 2 temperatures at slow | 80 to 86 s | 2.8 min |
| startup | 3 corners, 2 ramps | 4 to 19 s | 1.1 min |
| vsw | 3 corners | 7 to 8 s | 0.4 min |
| csarray.toml | DRC, LVS, extraction, 90 array runs, fault unit_on_wrong_tap | about 1 s an array run | 5.7 min (timed alone with -j 2) |
| fault startup_open | bias_startup at every corner | | 34 s of wall time |

The whole run took 120 CPU minutes (user time of `.ci/run`), and `make check` took 25 minutes of wall time on 8 cores. pytest takes about 20 s. On a 2-core machine the same run should take about 65 minutes; that figure is estimated from the CPU time, not measured. The rf bench runs at reltol=1e-4 (section 7), which doubles its cost.

The model bench and the fault crossed_tap were not in that run. `signoff sim signoff/ricfir.toml model` took 475 CPU s for the three corners (144 to 163 s a corner in the simulators), and the fault reruns the bench at every corner, so together they should add about 16 CPU minutes; that figure is estimated from the sim runs, not measured in CI.

Outside CI, the phase sweep and the crossings take 104 CPU minutes together, against the 60 that were planned; doc/design_notes.rst section 6 gives the breakdown, and the miss is listed in signoff/pending.

## 7. Design choices

The points below depart from the first plan of the circuit, for the reasons given.

| Point | Choice | Reason |
|---|---|---|
| Core ports | ricfir_core has its own array return pin, vss_array | IT can be measured, and quad and switch ground currents stay out of the unit sources' common source |
| tank | A vss port for the switch bodies and bias resistors | No global substrate net in the netlist |
| Array unit | 24 um / 4 um in two 12 um fingers on a shared drain | Four times the first unit's gate area at the same W/L, so the 2-unit taps hold 2 % at the slow corner where gm/ID is highest, with the same headroom |
| Dump path | The dump switches drain into a node held by a replica of three quad devices, diode-connected from VDD | The unit drain sits within 3.1 mV in the +1, -1 and dump states (taps bench, nominal), so no code-dependent step reaches vb through Cgd |
| vb | Driven straight from a 16-unit replica, no series filter resistor | The 197 pF array gate is held by the replica alone, so a drain disturbance no longer leaves a memory of the code history on vb |
| Switch-cell latches | A clocked inverter per path, driving the switch drivers directly, 23 MOS a cell and 489 MOS in the core | Two stages fewer than the first latch, so the switch gate crosses 50 % 320 ps after the clk fall |
| vsw | Replica switch over a diode level, 3.2 mA from a PMOS source, 39 pF to ground and 39 pF to the source's gate | The switch gates draw their charge from vsw when every tap switches on one edge, and the capacitor to the source's gate makes the source recharge vsw within a sample. The loop this closes has its own stability row |
| LO-to-clock phase | Bench parameter in eighths of an LO period; rf runs at phase 1 and settling at phase 3 | The edges of the window one eighth of an LO period either side of the nominal phase 2 where each figure is worst (phase sweep) |
| Solver | reltol=2e-3 for every bench but rf, which sets reltol=1e-4 | LO feedthrough moved by 2.0 to 3.7 dB between the two settings; no other figure moved by more than 0.1 dB, and top would take 3.1 times as long |
| Extracted array | Each tap's 2n fingers merged into one device with m = 2n for the whole-circuit benches | The 690-device extraction made the rf bench 2.2 times slower. One instance with m = n draws the same mismatch spread for a tap's total, and the nominal rf figures were identical. csarray.toml simulates the unmerged extraction |
