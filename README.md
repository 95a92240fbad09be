# ricfir

ricfir is a 2 GHz bandpass sigma-delta RF DAC for a W-CDMA handset transmitter, on IHP SG13G2 at 1.2 V. A 3-level stream at fs = fLO/8 drives a 20-tap semi-digital FIR: each tap is an integer number of matched NMOS unit current sources, steered into the positive or negative source of a Gilbert quad or dumped to VDD. The tap currents add at the quad's sources, so the FIR removes the modulator's out-of-band quantization noise before the mixer output. The quad drives a tunable LC tank returned to VDD and a 100 Ω differential load. The current source, IF switch and quad share one 1.2 V stack.

```
 code_x, code_y --> ricfir_taps (SystemVerilog, fs) --> sw_p, sw_n, sw_d [19:0]
 clk (fs) ------------+-----------------------------------------+
                      v                                         v
        ifswitch x20: latches open while clk is low, drivers on vsw, three NMOS switches
                      ^ tap k drain          | +1 to ifp, -1 to ifn, dump to VDD
 bias --vb--> csarray: 20 taps, 270 units    |
 (weak-inversion constant gm, start-up;      v
  vb vt vcm vq vsw)
 lo_p, lo_n --> lobuf (CML) --AC--> quad (Gilbert) --> out_p, out_n --> tank to VDD
                                                       100 ohm differential load
```

The carrier is the lower sideband, fLO - fs/4 = 1963.656 MHz, for fLO = 2027.000 MHz, fs = 253.375 MHz and an fs/4 IF tone.

## 1. Results

The table below gives every row of the specification with the run that made its figure. All transistor figures come from the schematic netlists (xschem leaf cells with junction areas and estimated wire loads, SPICE above them) in ngspice, from the `signoff run signoff/ricfir.toml` that `.ci/run` made on a clean clone of this landing. No block is drawn yet, so no figure comes from an extracted layout, and the model is not built yet.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| carrier_power | ≥ -12 dBm | -4.51 / -7.69 / -2.67 dBm | tt / slow / fast | schematic, rf bench | met |
| lo_feedthrough | ≤ -30 dBc | -46.0 dBc worst of 30 | 10 mismatch samples at each corner | schematic, rf bench | met |
| tap_current | ≤ 2 % | 1.64 % (mean + 3 sigma) | tt, 30 mismatch samples | schematic, taps bench | met on the schematic; open until the array is extracted |
| tap_settling | ≤ 1.2 ns | 1.153 / 1.198 ns | slow at -30 / 85 C | schematic, settling bench | met on the schematic, by 2 ps; open until the array is extracted |
| supply_power | ≤ 30 mW | 23.3 mW | tt | schematic, top bench | met |
| bias_startup | ≤ 5 us | 1.47 / 1.89 / 1.01 us after a 1 us ramp, 0 after 100 us | tt / slow / fast | schematic, startup bench | met |
| main_function_typical | ≥ 20 dB | 38.6 dB | tt | schematic with ricfir_taps in d_cosim, top bench | met |
| main_function | ≥ 20 dB | 38.6 / 38.3 / 38.8 dB | tt / slow / fast | schematic with ricfir_taps in d_cosim, top bench | met |
| oob_noise, acpr, acpr_stretch, model_agreement | 20 dB, -36 dBc, -40 dBc, 1 dB | none | | model | not built |
| logic_bench, logic_reset, logic_setup_*, logic_hold_*, logic_routing | | none | | logic bench and flow | not built |

The coefficient design alone gives 38.9 dB of out-of-band suppression on the same 64-sample record (ideal Python model, `python -m ricfir.coefficients --codes tests/cases/tone_m3dbfs.txt`), so the transistors lose less than 1 dB of it at every corner.

The rf bench also prints the operating margins in its window, given below for the nominal runs of the same signoff run. The lowest unit Vds is a dip of about 100 ps at each change of state, when the new switch's gate is still rising (seen in the rf and settling waveforms while designing).

| Corner | IT | Lowest unit Vds | Lowest quad Vds while conducting | Lowest ifp, ifn | Carrier of the modulated tone (top) |
|---|---|---|---|---|---|
| tt (1.20 V, 27 C) | 10.7 mA | 0.17 V | 0.16 V | 0.62 V | -7.0 dBm |
| slow (ss, 1.14 V, -30 C) | 7.33 mA | 0.19 V | 0.22 V | 0.54 V | -10.1 dBm |
| fast (ff, 1.32 V, 85 C) | 15.3 mA | 0.20 V | 0.17 V | 0.75 V | -4.6 dBm |
| ss, 1.14 V, 85 C (outside CI) | 10.7 mA | 0.18 V | 0.21 V | 0.54 V | |

The last row was run once with `signoff sim` on a configuration that adds that corner; it is not part of CI.

## 2. Using it

Two commands cover normal use, from the repository root:

    make typ      # netlists, logic and the whole circuit at the typical corner
    make check    # pytest, then signoff run on every configuration in signoff/

`make corners` runs the rf, taps, settling and startup benches at their corners while designing. `make layout`, `make acpr` and `make datasheet` stop with a message until their parts exist. CI runs `.ci/run`, which installs the Python packages, builds everything and runs `make check`.

## 3. Tools

The project needs the tools below, all present on the machine image; `.ci/run` fails if one is missing.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. It runs the benches at every corner and mismatch sample and holds each figure to the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. |
| ngspice 45 | Simulation, with the kit's OSDI models and d_cosim |
| xschem | Netlists of the leaf cells |
| Icarus Verilog 13 | The logic in the whole-circuit bench (its .vvp must match ngspice's libvvp) and the logic tests |
| IHP SG13G2 kit | Under `$PDK_ROOT/ihp-sg13g2` |
| Python 3 with numpy and pytest | Modulator, coefficient design, measurements and tests (`pip install -e .`) |

## 4. Tree

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: bias, csarray (written by `python -m ricfir.coefficients --write-csarray`), ifswitch, quad, lobuf, tank, and their symbols |
| spice/ | ricfir_core.spice above the leaves, the lumped coil, and the tap unit counts (written by `python -m ricfir.coefficients --write-units`) |
| rtl/ | ricfir_taps.sv, the delay line and 3-level decoder |
| benches/ | ngspice decks rf, taps, settling, startup and top, their post scripts, and the shared sources and loads |
| python/ricfir/ | Modulator, coefficient design, spectral and settling measurements |
| signoff/ | ricfir.toml, the locked limits and the pending list |
| tests/ | pytest files, cases/ (the modulated tone), faults/ (planted faults) |
| doc/ | Design review and design notes |

The coil has no model in the kit, so spice/coil.spice is read with the tank's netlist (the tank's `schematic` entry in signoff/ricfir.toml lists both files). signoff resolves each cell's subcircuits from its own files, other cells or the kit, and refused the coil when it was only given through `spice.include`.

## 5. Cost

The CPU time of each bench, from the `.ci/run` on a clean clone that made the figures above (8 parallel jobs on 8 cores, one ngspice thread a run, so each run is timed under full load):

| Bench | Runs in `signoff run` | CPU time a run | Total |
|---|---|---|---|
| top | 3 corners | 12.5 to 13.1 min | 38.2 min |
| rf | 3 corners, 30 mismatch samples | 44 to 55 s | 26.8 min |
| settling | 2 temperatures at slow | 2.4 min | 4.8 min |
| taps | 30 mismatch samples at tt | 2 to 3 s | 1.3 min |
| startup | 3 corners, 2 ramps | 2 to 14 s | 0.8 min |
| fault startup_open | bias_startup at every corner | | 0.3 min |

The whole run is about 72 CPU minutes, and `make check` took 17 minutes of wall time on 8 cores. pytest takes about 11 s. On a 2-core machine the same run should take about 40 minutes, half the CPU time; that figure is estimated, not measured.

## 6. Design choices

The points below depart from the first plan of the circuit, for the reasons given.

| Point | Choice | Reason |
|---|---|---|
| Core ports | ricfir_core has its own array return pin, vss_array | IT can be measured, and quad and switch ground currents stay out of the unit sources' common source |
| tank | A vss port for the switch bodies and bias resistors | No global substrate net in the netlist |
| Switch-cell latches | A transmission gate and an inverter (4 MOS), holding on the inverter's gate while clk is high | 23 MOS a switch cell and 506 in the core, which keeps the whole-circuit bench near 13 CPU minutes a corner |
| Bench clock | First rise a quarter LO period after an LO zero crossing | The switches change 0.3 to 0.5 ns after the clk fall (rf and settling waveforms). The shift moved that change away from the LO zero crossings, and the nominal LO feedthrough fell by 8 to 14 dB at the three corners (rf bench before and after) |
| vsw | Shunt regulator of a replica switch over a diode level, 3.2 mA from a PMOS source, 75 pF reservoir | The switch gates draw their charge from vsw when every tap switches on one edge |
