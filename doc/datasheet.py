#!/usr/bin/env python3
# ============================================================================
# datasheet.py: results table and performance plots of the datasheet
# ============================================================================

import argparse
import csv
import importlib.util
import math
import re
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

import numpy as np

from ricfir import F_IF, F_S, aclr, coefficients, measure, modulator, settle, wcdma

ROOT       = Path(__file__).resolve().parent.parent
SIGNOFF    = ROOT / "build" / "signoff"
PHASE_DATA = ROOT / "doc" / "data" / "phase_sweep.csv"
IMAGES     = ROOT / "doc" / "img"
TABLE      = ROOT / "doc" / "datasheet_values.rst"
NTF_TABLE  = ROOT / "doc" / "datasheet_ntf.rst"
PENDING    = ROOT / "signoff" / "pending"
TONE_CODES = ROOT / "tests" / "cases" / "tone_m3dbfs.txt"
GENERATOR  = "doc/datasheet.py"

CONFIGS    = {"ricfir": "signoff/ricfir.toml", "csarray": "signoff/csarray.toml"}
CORNERS    = ("tt", "slow", "fast")
TAPS       = 20
MAX_BYTES  = 200_000
DPI        = 100
SPAN_HZ    = 75e6      # spectrum plot, each side of the carrier
ACLR_SPAN  = 12.5e6    # W-CDMA plot, each side of the carrier
NTF_SPAN   = 15e6      # NTF plot, each side of fs/4

BAND_LOW, BAND_HIGH = measure.BAND_HZ

# Benches whose deck holds no current-source array
ARRAY_FREE = ("vga", "vga_noise")

# The start-up bench holds the bias cell and the array alone, with the array
# drains on a fixed level, vsw and the LO buffer's bias outputs unloaded and
# ivga on ground.
BIAS_ONLY  = ("startup",)

# VGA steps: code, vga_code[3:0] and the input units routed to the output
VGA_STEPS  = (("0", "0000", 500), ("1", "0001", 158), ("2", "0011", 50),
              ("3", "0111", 16), ("4", "1111", 5))
VGA_UNITS  = 500
SETTLING_ROW = "tap_settling"
STEP_TITLES  = {"dump_plus": "dump to +1", "plus_minus": "+1 to -1", "minus_plus": "-1 to +1"}


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Rows of the configurations
# ----------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(ROOT / path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None


def config_tables(path):
    """The configuration and every file it includes, outermost first."""
    tables = [read_toml(path)]
    include = tables[0].get("include")
    for name in ([include] if isinstance(include, str) else include or []):
        tables += config_tables(name)
    return tables


class Row:
    def __init__(self, config, entry, corners):
        self.config = config
        self.name = entry["name"]
        self.figure = entry["figure"]
        self.bench = self.figure.split(".")[0]
        self.low = entry.get("min")
        self.high = entry.get("max")
        self.unit = entry.get("unit", "")
        self.about = entry.get("about", "")
        self.stretch = bool(entry.get("stretch"))
        self.corners = tuple(entry.get("corners", corners))
        self.at = entry.get("at", {})
        self.names = [self.name]

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}{unit}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}{unit}")
        return " and ".join(parts)

    def worst(self, values):
        return max(values) if self.high is not None else min(values)

    def misses(self, value):
        return ((self.low is not None and value < self.low)
                or (self.high is not None and value > self.high))


def read_rows():
    rows = []
    for config, path in CONFIGS.items():
        tables = config_tables(path)
        corners = [corner["name"] for table in tables for corner in table.get("corner", [])]
        for table in tables:
            rows += [Row(config, entry, corners) for entry in table.get("spec", [])]

    # A stretch row shares its figure with a binding row, and a run may list
    # the figure under either name.
    for row in rows:
        row.names += [other.name for other in rows if other is not row
                      and other.config == row.config and other.figure == row.figure]
    return rows


def read_pending():
    try:
        lines = PENDING.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{PENDING}: cannot read ({error})") from None
    pending = {}
    for line in lines:
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


# ----------------------------------------------------------------------------
# Figures of the runs
# ----------------------------------------------------------------------------

class Run:
    """One signoff output folder that left spec/values.csv."""

    def __init__(self, folder):
        self.folder = folder
        self.name = folder.name
        self.config = self.name.split(".")[0]
        self.values_path = folder / "spec" / "values.csv"
        self.time = self.values_path.stat().st_mtime
        self.values = {}
        with open(self.values_path, newline="") as stream:
            for number, record in enumerate(csv.DictReader(stream), start=2):
                try:
                    value = float(record["value"])
                    where = record["where"]
                    netlist = record["netlist"]
                except (KeyError, TypeError, ValueError):
                    raise DatasheetError(f"{self.values_path}: line {number} cannot be "
                                         "read") from None
                if not math.isfinite(value):
                    raise DatasheetError(f"{self.values_path}: line {number}: value "
                                         f"{record['value']}")
                corner = where.split(",")[0].split()[0]
                self.values.setdefault(record["row"], []).append((corner, value, netlist))

    def label(self):
        return f"signoff run ({self.name})" if "." not in self.name else f"signoff sim ({self.name})"


def read_runs(signoff=SIGNOFF):
    paths = sorted(Path(signoff).glob("*/spec/values.csv"))
    return [Run(path.parent.parent) for path in paths]


def latest_run(runs, config, names):
    """The newest run of config that holds a row of one of the names, or None."""
    names = [names] if isinstance(names, str) else names
    found = [run for run in runs if run.config == config
             and any(name in run.values for name in names)]
    return max(found, key=lambda run: run.time) if found else None


def row_values(run, names):
    names = [names] if isinstance(names, str) else names
    return next(run.values[name] for name in names if name in run.values)


class Result:
    def __init__(self, row, run):
        self.row = row
        self.run = run
        self.by_corner = {}
        self.netlists = set()
        if run is None:
            return
        for corner, value, netlist in row_values(run, row.names):
            self.by_corner.setdefault(corner, []).append(value)
            self.netlists.add(netlist)

    def worst(self, corner):
        values = self.by_corner.get(corner)
        return self.row.worst(values) if values else None

    def source(self):
        if self.run is None:
            return ""
        if self.row.bench == "model":
            return "model"
        if self.row.bench == "logic":
            return "RTL"
        if self.row.bench == "flow":
            return "routed"
        if self.row.config == "csarray":
            return "extracted"
        return ", ".join(sorted(netlist_tag(self.row.bench, netlist)
                                for netlist in self.netlists))

    def status(self, pending):
        values = [self.worst(corner) for corner in self.row.corners]
        if any(value is not None and self.row.misses(value) for value in values):
            state = "missed"
        elif all(value is not None for value in values):
            state = "met"
        else:
            state = "not run"
        if self.row.stretch:
            state += ", stretch"
        key = f"{self.row.config}:spec:{self.row.name}"
        if state.startswith(("missed", "not run")) and key in pending:
            state += ", pending"
        return state


def netlist_tag(bench, netlist):
    """Tag of a figure: the array is always its extraction where a bench holds it."""
    if netlist == "schematic" and bench in BIAS_ONLY:
        return "bias schematic and extracted array alone"
    if netlist == "schematic" and bench not in ARRAY_FREE:
        return "schematic cells, extracted array"
    return netlist


def digits(value):
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 10:
        return f"{value:.2f}"
    if magnitude >= 0.01:
        return f"{value:.3g}" if magnitude < 1 else f"{value:.3f}"
    return f"{value:.2g}"


def cell(result, corner):
    if corner not in result.row.corners:
        return ""
    value = result.worst(corner)
    if value is None:
        return "not run"
    return digits(value) + (" (miss)" if result.row.misses(value) else "")


# ----------------------------------------------------------------------------
# rst output
# ----------------------------------------------------------------------------

def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        for index, text in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {text}" if text else
                         f"   {'*' if index == 0 else ' '} -")
    return "\n".join(lines)


def results_table(rows, runs, pending):
    header = ["Row", "Description", "Limit", "tt", "slow", "fast", "Status", "Tag", "Run"]
    table = []
    for row in rows:
        result = Result(row, latest_run(runs, row.config, row.names))
        name = row.name if row.config == "ricfir" else f"{row.name} ({row.config})"
        table.append([f"``{name}``", row.about, row.limit()]
                     + [cell(result, corner) for corner in CORNERS]
                     + [result.status(pending), result.source() or "none",
                        result.run.label() if result.run else "none"])
    return list_table(header, table, [12, 30, 9, 7, 7, 7, 8, 8, 12])


def ideal_table():
    first = aclr.ideal_figures()
    second = aclr.ideal_figures(offset_hz=aclr.SECOND_OFFSET_HZ)
    names = {"source": "W-CDMA-like input, before the modulator",
             "one_tap": "Codes through one ideal tap (unfiltered DAC)",
             "fir": "Codes through the ideal 20-tap FIR of the design's unit counts"}
    rows = [[names[key]] + [f"{figures[key][side]:.1f}" for figures in (first, second)
                            for side in ("lower_dbc", "upper_dbc", "worst_dbc")]
            for key in ("source", "one_tap", "fir")]
    header = ["Record", "5 MHz, lower", "5 MHz, upper", "5 MHz, worse",
              "10 MHz, lower", "10 MHz, upper", "10 MHz, worse"]
    return list_table(header, rows, [52, 12, 12, 12, 13, 13, 13])


def wcdma_table(runs):
    remedy = "run signoff sim signoff/ricfir.toml model, or signoff run"
    names = [("acpr_dbc", "ACLR at 5 MHz, worse side (dBc)"),
             ("acpr_lower_dbc", "ACLR at 5 MHz, lower side (dBc)"),
             ("acpr_upper_dbc", "ACLR at 5 MHz, upper side (dBc)"),
             ("aclr2_dbc", "ACLR at 10 MHz, worse side (dBc)"),
             ("aclr2_lower_dbc", "ACLR at 10 MHz, lower side (dBc)"),
             ("aclr2_upper_dbc", "ACLR at 10 MHz, upper side (dBc)"),
             ("evm_pct", "EVM (%)")]
    run, found = bench_figures(runs, "acpr", "model", [name for name, _ in names], remedy)
    return "\n".join([
        "The table below gives the W-CDMA-like signal at the IP's output with the VGA at "
        f"code 0, {wcdma.DBFS_RMS:g} dBFS rms, on the model bench's record of 2^17 samples "
        "(model, parameters from schematic cells with the extracted array, "
        f"{run.label()}). Lower and upper are at RF. EVM is the rms error of the chips "
        "after a root-raised-cosine receive filter, against the sent chips, with the best "
        "gain and phase removed.",
        "",
        list_table(["Figure", "tt", "slow", "fast"], figure_rows(found, names), [40, 16, 16, 16]),
        "",
    ])


def write_table(rows, runs, pending, path=TABLE):
    used = sorted({run.name for run in runs})
    text = [
        f".. Generated by {GENERATOR} from build/signoff/*/spec/values.csv and the run logs; "
        "do not edit.",
        "",
        "The table below gives each row's worst figure at each corner, from the newest "
        "run that holds the row. A blank corner is not part of the row. The netlist "
        "column gives the tag of the figure: model for the real-number model, "
        "schematic cells, extracted array for the benches of signoff/ricfir.toml that "
        "hold the current-source array, where the array is its extracted layout and "
        "every other cell its schematic, bias schematic and extracted array alone for "
        "the start-up bench, which holds no other cell, with the array drains held at "
        "0.33 V, schematic for the VGA's own benches, which "
        "hold no array, extracted for signoff/csarray.toml, RTL for the logic's "
        "testbench in Icarus and routed for the flow's figures.",
        "",
        results_table(rows, runs, pending),
        "",
        "The table below gives the ACLR at 5 and 10 MHz of ideal DACs on the same W-CDMA-like "
        f"codes at {wcdma.DBFS_RMS:g} dBFS rms ({aclr.IDEAL_SAMPLES} samples, seed "
        f"{aclr.IDEAL_SEED}, ``python -m ricfir.aclr``). Lower and upper are on the IF "
        "side and swap at RF.",
        "",
        ideal_table(),
        "",
        spur_table(runs),
        supply_table(runs),
        vga_tables(runs),
        model_vga_table(runs),
        wcdma_table(runs),
        "The run folders read were: " + (", ".join(f"``{name}``" for name in used) if used
                                         else "none") + ".",
        "",
    ]
    path.write_text("\n".join(text))


# ----------------------------------------------------------------------------
# Printed figures of the bench runs
# ----------------------------------------------------------------------------

def bench_figures(runs, row_name, bench, names, remedy, nominal=False):
    """{corner: [figures of each run folder]} of the bench that holds row_name.

    Every folder must have printed every name. With nominal, the mismatch
    samples are left out.
    """
    run = run_for(runs, "ricfir", row_name, bench, remedy)
    root = run.folder / "spec" / bench
    found = {}
    for folder in sorted(root.iterdir()) if root.is_dir() else []:
        corner, _, rest = folder.name.partition("_")
        if corner not in CORNERS or (nominal and rest):
            continue
        if not any((folder / name).exists() for name in ("run.log", "command.log")):
            raise DatasheetError(f"{relative(folder)}: no run.log or command.log: {remedy}")
        figures = sweep_tables().read_figures(folder)
        missing = [name for name in names if name not in figures]
        if missing:
            raise DatasheetError(f"{relative(folder)}: no {', '.join(missing)}: {remedy}")
        found.setdefault(corner, []).append(figures)
    absent = [corner for corner in CORNERS if corner not in found]
    if absent:
        raise DatasheetError(f"{relative(root)}: no run at {', '.join(absent)}: {remedy}")
    return run, found


def figure_rows(found, labels, pick=max):
    """One table row a figure, the worst of a corner's runs by pick."""
    return [[label] + [f"{pick(runs[name] for runs in found[corner]):.2f}" for corner in CORNERS]
            for name, label in labels]


def vga_tables(runs):
    remedy = "run signoff sim signoff/ricfir.toml vga --samples 10, or signoff run"
    gains = [f"gain{code}_db" for code, _, _ in VGA_STEPS]
    run, found = bench_figures(runs, "vga_step", "vga", gains + ["step_error_db"], remedy)
    rows = []
    for (code, bits, units), name in zip(VGA_STEPS, gains):
        rows.append([code, f"``{bits}``", f"{units}/{VGA_UNITS}"]
                    + [f"{np.mean([figures[name] for figures in found[corner]]):.2f}"
                       for corner in CORNERS])
    rows.append(["Largest step error", "", ""]
                + [f"{max(figures['step_error_db'] for figures in found[corner]):.2f}"
                   for corner in CORNERS])
    samples = min(len(found[corner]) for corner in CORNERS)
    steps = list_table(["Code", "vga_code[3:0]", "Units routed", "tt (dB)", "slow (dB)", "fast (dB)"],
                       rows, [22, 16, 14, 16, 16, 16])

    remedy = "run signoff sim signoff/ricfir.toml vga_large, or signoff run"
    names = [("carrier_dbm", "Carrier at the output (dBm)"),
             ("dac_carrier_dbm", "Carrier at the DAC tank (dBm)"),
             ("gain_db", "Gain from the DAC tank (dB)"),
             ("compression_db", "Gain drop with the VGA's input 3 dB or more larger (dB)"),
             ("input_step_db", "Rise of the DAC tank carrier in that run (dB)"),
             ("peak_ratio", "Output peak over carrier amplitude"),
             ("supply_mw", "VGA supply from vdd_rf (mW)"),
             ("input_vds_min_v", "Lowest input Vds in the window (V)"),
             ("cascode_vds_min_v", "Lowest cascode Vds in the window (V)"),
             ("gate_max_v", "Highest gate voltage in the window (V)")]
    large_run, large = bench_figures(runs, "vga_compression", "vga_large",
                                     [name for name, _ in names], remedy, nominal=True)
    lowest = [name for name, _ in names if name.endswith("_min_v")]
    large_table = list_table(["Figure", "tt", "slow", "fast"],
                             figure_rows(large, [entry for entry in names if entry[0] not in lowest])
                             + figure_rows(large, [entry for entry in names if entry[0] in lowest],
                                           pick=min), [52, 16, 16, 16])

    remedy = "run signoff sim signoff/ricfir.toml vga_noise, or signoff run"
    names = [("noise_code0_dbc_hz", "VGA output noise at code 0 (dBc/Hz)"),
             ("noise_code4_dbc_hz", "VGA output noise at code 4 (dBc/Hz)"),
             ("fir_residual_dbc_hz", "FIR residual quantization noise (dBc/Hz)")]
    noise_run, noise = bench_figures(runs, "vga_noise_margin", "vga_noise",
                                     [name for name, _ in names], remedy)
    noise_table = list_table(["Figure", "tt", "slow", "fast"], figure_rows(noise, names),
                             [52, 16, 16, 16])

    remedy = "run signoff sim signoff/ricfir.toml rf --samples 0, or signoff run"
    rf_run, chain = bench_figures(runs, "carrier_power", "rf", ["dac_carrier_dbm"], remedy,
                                  nominal=True)
    drive_table = list_table(
        ["Carrier at the DAC tank", "tt (dBm)", "slow (dBm)", "fast (dBm)"],
        [["vga_large bench, nominal drive"]
         + [f"{large[corner][0]['dac_carrier_dbm']:.2f}" for corner in CORNERS],
         ["rf bench, the IP at code 0"]
         + [f"{chain[corner][0]['dac_carrier_dbm']:.2f}" for corner in CORNERS]],
        [40, 16, 16, 16])

    return "\n".join([
        "The table below gives the VGA's gain from the DAC tank to the output at "
        "1963.656 MHz for each code, the mean of the vga bench's "
        f"{samples} mismatch samples a corner, and the largest departure of a step from "
        f"10 dB over those samples (schematic, {run.label()}).",
        "",
        steps,
        "",
        "The table below gives the VGA at code 0 driven through the DAC tank by the "
        "DAC's own full-scale waveform at the corner's IT, nominal, and once with 1.6 "
        "times the current into the quad and the tank's return 0.3 V higher, so that "
        "the VGA's input rises by 3 dB or more, "
        "with the lowest device voltages over the measured window at the nominal drive "
        "for the headroom (the design notes compare them with the plan's estimate) "
        f"(vga_large bench, schematic cells, extracted array, {large_run.label()}).",
        "",
        large_table,
        "",
        "The table below sets the vga_large bench's drive beside the chain's, the "
        "carrier at the DAC tank in the nominal run of each (schematic cells, "
        f"extracted array, {' and '.join(sorted({large_run.label(), rf_run.label()}))}).",
        "",
        drive_table,
        "",
        "The table below gives the output noise density averaged over 20 to 60 MHz "
        "either side of the carrier, against the carrier that the code gives with the "
        "DAC's full-scale tone. It is an estimate from .noise at the static code, "
        "because ngspice has no periodic noise analysis, and leaves out the load's own "
        "noise, which belongs to the next stage. The FIR's residual quantization noise "
        "in the same band is computed in Python on a long modulator record "
        f"(vga_noise bench, schematic, {noise_run.label()}).",
        "",
        noise_table,
        "",
    ])


def model_vga_table(runs):
    remedy = "run signoff sim signoff/ricfir.toml model, or signoff run"
    names = [("vga_gain_db", "Small-signal gain, AC on the chain (dB)"),
             ("transistor_vga_gain_db", "Gain on the full-scale tone, transistors (dB)"),
             ("transistor_vga_loss_db", "Large-signal loss, transistors (dB)"),
             ("vga_loss_db", "Large-signal loss, model (dB)"),
             ("carrier_error_db", "Model against transistors at the output (dB)"),
             ("dac_carrier_error_db", "Model against transistors at the DAC tank (dB)"),
             ("dac_peak_v", "Peak DAC tank envelope, model (V)"),
             ("vga_table_top_v", "Last amplitude of the VGA table (V)"),
             ("dac_common_db", "DAC tank common mode at 2 fLO against the carrier (dB)"),
             ("acpr_dbc", "ACLR at 5 MHz at the IP's output, model (dBc)")]
    run, found = bench_figures(runs, "model_agreement", "model", [name for name, _ in names],
                               remedy)
    return "\n".join([
        "The table below gives the VGA at code 0 on the chain with the full-scale tone. "
        "The large-signal loss is the small-signal gain less the gain from the DAC tank "
        "to the output on the full-scale tone, whose bursts peak at about 2.2 times the "
        "carrier amplitude. The model applies the VGA's gain against the DAC tank "
        "amplitude, from a block run of the VGA alone at the corner, to the DAC tank's "
        "envelope, so ACLR is taken at the IP's output with the VGA (model bench, model "
        f"against schematic cells with the extracted array, {run.label()}).",
        "",
        list_table(["Figure", "tt", "slow", "fast"], figure_rows(found, names), [52, 16, 16, 16]),
        "",
    ])


def supply_table(runs):
    remedy = "run signoff sim signoff/ricfir.toml model, or signoff run"
    names = ["supply_tank_ma", "supply_lobuf_ma", "supply_bias_ma",
             "supply_ifswitch_ma", "supply_core_ma", "supply_core_mw", "supply_vga_ma", "chain_mw"]
    run, found = bench_figures(runs, "model_agreement", "model", names, remedy, nominal=True)

    def value(corner, name):
        return found[corner][0][name]

    blocks = [("Array, through the tank and the quad (mA)", lambda corner: value(corner, "supply_tank_ma")),
              ("LO buffer (mA)", lambda corner: value(corner, "supply_lobuf_ma")),
              ("Bias with the vsw source (mA)", lambda corner: value(corner, "supply_bias_ma")),
              ("Switch cells (mA)", lambda corner: value(corner, "supply_ifswitch_ma")),
              ("RF DAC, ricfir_core's vdd (mA)", lambda corner: value(corner, "supply_core_ma")),
              ("RF DAC (mW)", lambda corner: value(corner, "supply_core_mw")),
              ("VGA with its tank, vdd_rf (mA)", lambda corner: value(corner, "supply_vga_ma")),
              ("Chain, vdd and vdd_rf (mW)", lambda corner: value(corner, "chain_mw"))]
    rows = [[label] + [f"{figure(corner):.2f}" for corner in CORNERS] for label, figure in blocks]
    return "\n".join([
        "The table below gives the supply current of each block with the full-scale fs/4 "
        "tone at VGA code 0, averaged over one IF period. It is read from ammeters at the "
        "supply pins in the model bench's transistor run of the rf stimulus (schematic "
        f"cells, extracted array, {run.label()}). The supply_power row judges the RF DAC on "
        "the modulated tone instead.",
        "",
        list_table(["Block", "tt", "slow", "fast"], rows, [52, 16, 16, 16]),
        "",
    ])


def spur_table(runs):
    remedy = "run signoff sim signoff/ricfir.toml rf, or signoff run"
    names = [("carrier_dbm", "Carrier, fLO - fIF, 1963.656 MHz (dBm)"),
             ("image_dbc", "Image, fLO + fIF, 2090.344 MHz (dBc)"),
             ("sampling_image_dbc", "Sampling image, fLO - 3 fIF, 1836.969 MHz (dBc)"),
             ("lo_feedthrough_dbc", "LO, 2027.000 MHz, nominal sample (dBc)")]
    run, found = bench_figures(runs, "carrier_power", "rf", [name for name, _ in names],
                               remedy, nominal=True)
    return "\n".join([
        "The table below gives the lines at the IP's output with the full-scale fs/4 "
        "tone at VGA code 0, which a filter after the IP must remove "
        f"(rf bench, nominal, schematic cells, extracted array, {run.label()}).",
        "",
        list_table(["Line", "tt", "slow", "fast"], figure_rows(found, names), [52, 16, 16, 16]),
        "",
    ])


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (python3 -m pip install "
                             "matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, images, name, source, note):
    plt = pyplot()
    figure.text(0.01, 0.01, f"{note}. Drawn by {GENERATOR} from {source}.", fontsize=7,
                color="0.35")
    path = Path(images) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={
        "Software": GENERATOR,
        "Description": f"Generated by {GENERATOR} from {source}; do not edit",
    })
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise DatasheetError(f"{path}: {size} bytes, more than {MAX_BYTES}")
    return path


def relative(path):
    try:
        return str(Path(path).relative_to(ROOT))
    except ValueError:
        return str(path)


def run_for(runs, config, row_name, bench, remedy):
    run = latest_run(runs, config, row_name)
    if run is None:
        raise DatasheetError(f"no run of the {bench} bench holds {row_name}: {remedy}")
    return run


def needed(path, remedy):
    if not path.exists():
        raise DatasheetError(f"{relative(path)} is missing: {remedy}")
    return path


def folders(run, bench, pattern):
    """Run folders of a bench whose names match pattern, by its first group."""
    root = run.folder / "spec" / bench
    matches = {}
    if root.is_dir():
        for folder in root.iterdir():
            match = re.fullmatch(pattern, folder.name)
            if match and folder.is_dir():
                matches[float(match[1])] = folder
    return matches


def tag(run, row_name, bench):
    netlists = {netlist_tag(bench, netlist) for _, _, netlist in run.values[row_name]}
    return ", ".join(sorted(netlists))


def plot_top(runs, images):
    remedy = "run signoff sim signoff/ricfir.toml top --corner tt, or signoff run"
    run = run_for(runs, "ricfir", "main_function_typical", "top", remedy)
    folder = run.folder / "spec" / "top" / "tt"
    record_path = needed(folder / "top.txt", remedy)
    window = needed(folder / "top_window.txt", remedy).read_text().split()
    try:
        t0, fill, samples = float(window[0]), round(float(window[1])), round(float(window[2]))
        record = measure.read_record(record_path, [measure.PLUS, measure.MINUS])
        codes = measure.read_codes(TONE_CODES)
        _, _, amplitudes = measure.rf_band(record, t0, samples // 4)
        *_, ideal = measure.nrz_band(codes[fill:fill + samples])
    except (IndexError, ValueError, measure.MeasureError) as error:
        raise DatasheetError(f"{relative(folder)}: {error}") from None

    plt = pyplot()
    periods = samples // 4
    bin_hz = F_IF / periods
    reach = int(SPAN_HZ / bin_hz)
    offsets = np.arange(-reach, reach + 1)
    carrier = measure.CARRIER_HARMONIC * periods
    with np.errstate(divide="ignore"):
        measured = 20 * np.log10(np.abs(amplitudes[carrier + offsets]) / abs(amplitudes[carrier]))
        # An IF line at fIF + df lands at carrier - df. Past the LO the
        # upper sideband of IF lines near DC shows, so the IF bin is mirrored.
        reference = 20 * np.log10(np.abs(ideal[np.abs(periods - offsets)]) / abs(ideal[periods]))

    figure, axes = plt.subplots(figsize=(7.5, 4.2))
    for sign in (-1, 1):
        axes.axvspan(sign * BAND_LOW / 1e6, sign * BAND_HIGH / 1e6, color="0.92", lw=0)
    axes.plot(offsets * bin_hz / 1e6, reference, "x", color="0.45", ms=5,
              label="ideal single tap, same codes, equal carrier")
    axes.plot(offsets * bin_hz / 1e6, measured, "o", color="C0", ms=4,
              label=f"transistors ({tag(run, 'main_function_typical', 'top')}), tt")
    lo = offsets == measure.LO_HARMONIC * periods - carrier
    axes.annotate("LO", (F_IF / 1e6, measured[lo][0]), xytext=(4, 4),
                  textcoords="offset points", fontsize=8)
    axes.set_xlabel("Offset from the carrier at 1963.656 MHz (MHz)")
    axes.set_ylabel("Power of each bin (dBc)")
    axes.set_ylim(-90, 5)
    axes.set_xlim(-SPAN_HZ / 1e6, SPAN_HZ / 1e6)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title(f"Output spectrum, whole circuit at tt, {samples} samples "
                   f"({bin_hz / 1e6:.2f} MHz bins); shaded: 20 to 60 MHz", fontsize=9)
    figure.subplots_adjust(bottom=0.17)
    return save(figure, images, "datasheet_top_spectrum.png", relative(folder),
                f"{tag(run, 'main_function_typical', 'top')}, tt, modulated -3 dBFS tone")


def plot_model(runs, images):
    remedy = "build the model bench and run signoff sim signoff/ricfir.toml model, or signoff run"
    run = run_for(runs, "ricfir", "acpr", "model", remedy)
    records = {}
    for corner in CORNERS:
        path = needed(run.folder / "spec" / "model" / corner / "model_wcdma.txt", remedy)
        try:
            records[corner] = aclr.read_envelope(path)
        except ValueError as error:
            raise DatasheetError(str(error)) from None

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(7.5, 4.2))
    codes = wcdma.codes(aclr.IDEAL_SAMPLES + 2 * TAPS, aclr.IDEAL_SEED).astype(float)
    ideal = coefficients.fir_output(codes)[2 * TAPS:]
    frequencies, power, _, _ = aclr.spectrum(ideal, F_S)
    main = aclr.aclr(ideal, F_S, F_IF)["main_power"]
    bin_hz = frequencies[1] - frequencies[0]
    near = np.abs(frequencies - F_IF) <= ACLR_SPAN
    axes.plot(-(frequencies[near] - F_IF) / 1e6, 10 * np.log10(power[near] / main / bin_hz),
              color="0.5", lw=0.8, label="ideal FIR, Python, same level")

    for index, (corner, (rate, record)) in enumerate(records.items()):
        try:
            result = aclr.aclr(record, rate, -F_IF)
            frequencies, power, _, _ = aclr.spectrum(record, rate)
        except ValueError as error:
            raise DatasheetError(f"model record at {corner}: {error}") from None
        bin_hz = frequencies[1] - frequencies[0]
        near = np.abs(frequencies + F_IF) <= ACLR_SPAN
        axes.plot((frequencies[near] + F_IF) / 1e6,
                  10 * np.log10(power[near] / result["main_power"] / bin_hz),
                  color=f"C{index}", lw=0.8,
                  label=f"model, {corner}, ACLR {result['worst_dbc']:.1f} dBc")

    shape = np.linspace(-ACLR_SPAN, ACLR_SPAN, 2001)
    for centre in (-aclr.OFFSET_HZ, 0.0, aclr.OFFSET_HZ):
        axes.fill_between(shape / 1e6, -200, -200 + 400 * aclr.filter_power(shape - centre),
                          color="0.85", alpha=0.5, lw=0)
    axes.set_ylim(-140, -50)
    axes.set_xlim(-ACLR_SPAN / 1e6, ACLR_SPAN / 1e6)
    axes.set_xlabel("Offset from the carrier at 1963.656 MHz (MHz)")
    axes.set_ylabel("Density against the channel power (dBc/Hz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    axes.set_title(f"W-CDMA-like signal at {wcdma.DBFS_RMS:g} dBFS rms; shaded: the RRC "
                   "filters of the channel and its neighbours", fontsize=9)
    figure.subplots_adjust(bottom=0.17)
    return save(figure, images, "datasheet_model_wcdma.png", relative(run.folder / "spec" / "model"),
                "model")


def plot_vga(runs, images):
    remedy = "build the model bench and run signoff sim signoff/ricfir.toml model, or signoff run"
    run = run_for(runs, "ricfir", "model_agreement", "model", remedy)
    plt = pyplot()
    figure, (gain_axes, phase_axes) = plt.subplots(1, 2, figsize=(7.5, 3.6))
    for index, corner in enumerate(CORNERS):
        folder = run.folder / "spec" / "model" / corner
        path = needed(folder / "model_vga_curve.txt", remedy)
        try:
            curve = np.loadtxt(path, ndmin=2)
        except ValueError as error:
            raise DatasheetError(f"{relative(path)}: {error}") from None
        if curve.shape[1] != 3 or len(curve) < 2 or not np.isfinite(curve).all():
            raise DatasheetError(f"{relative(path)}: not rows of amplitude, gain and phase")
        peak = sweep_tables().read_figures(folder).get("dac_peak_v")
        if peak is None:
            raise DatasheetError(f"{relative(folder)}: no dac_peak_v: {remedy}")
        gain_axes.plot(curve[:, 0], curve[:, 1], color=f"C{index}", lw=1.2, label=corner)
        phase_axes.plot(curve[:, 0], curve[:, 2], color=f"C{index}", lw=1.2, label=corner)
        for axes in (gain_axes, phase_axes):
            axes.axvline(peak, color=f"C{index}", lw=0.8, ls=":")
    gain_axes.set_ylabel("Gain at the carrier (dB)")
    phase_axes.set_ylabel("Phase against small signal (deg)")
    for axes in (gain_axes, phase_axes):
        axes.set_xlabel("DAC tank amplitude (V, differential peak)")
        axes.grid(alpha=0.3)
    gain_axes.legend(fontsize=8)
    figure.suptitle("VGA at code 0, carrier gain against drive; dotted: the full-scale "
                    "tone's peak envelope", fontsize=9)
    figure.subplots_adjust(bottom=0.2, wspace=0.35)
    return save(figure, images, "datasheet_vga_am.png", relative(run.folder / "spec" / "model"),
                "block run of the VGA schematic in the model bench, tt, slow and fast")


def plot_settling(runs, images):
    remedy = "run signoff sim signoff/ricfir.toml settling, or signoff run"
    run = run_for(runs, "ricfir", SETTLING_ROW, "settling", remedy)
    temps = folders(run, "settling", r"slow_temp_(-?[\d.]+)")
    row = next(row for row in read_rows() if row.name == SETTLING_ROW and row.config == "ricfir")
    wanted = [float(temp) for temp in row.at.get("temp", [])]
    missing = [temp for temp in wanted if temp not in temps]
    if not wanted or missing:
        raise DatasheetError(f"{relative(run.folder)}: no settling run at slow and "
                             f"{', '.join(f'{temp:g}' for temp in missing) or 'any'} C: {remedy}")
    columns = [f"tap{k}" for k in range(TAPS)]

    plt = pyplot()
    figure, panels = plt.subplots(1, len(wanted), figsize=(7.5, 3.8), sharey=True)
    for axes, temp in zip(np.atleast_1d(panels), wanted):
        folder = temps[temp]
        try:
            post = dict(line.split(" = ") for line in
                        needed(folder / "post.log", remedy).read_text().splitlines() if " = " in line)
            name, held_name = settle.STEPS[int(post["slowest_step"])]
            step = measure.read_record(needed(folder / f"settling_{name}.txt", remedy), columns)
            held = measure.read_record(needed(folder / f"settling_{held_name}.txt", remedy), columns)
            t_fall = float(needed(folder / "settling_window.txt", remedy).read_text().split()[0])
            for k, column in enumerate(columns):
                final = settle.held_value(held.time, held[column])
                error = (settle.lo_average(step[column], step.step) / final - 1) * 100
                axes.plot((step.time - t_fall) * 1e9, error, lw=0.7,
                          color=("C3" if coefficients.UNIT_COUNTS[k] == 2 else "C0"))
        except (IndexError, KeyError, ValueError, measure.MeasureError) as error:
            raise DatasheetError(f"{relative(folder)}: {error}") from None
        axes.axhspan(-1, 1, color="0.9", lw=0)
        axes.axvline(1.2, color="0.3", ls="--", lw=0.8)
        axes.set_xlim(-0.2, 3.0)
        axes.set_ylim(-4, 4)
        axes.set_xlabel("Time after the clk pin's fall (ns)")
        axes.set_title(f"slow corner, {temp:g} C, {STEP_TITLES[name]}", fontsize=9)
        axes.grid(alpha=0.3)
    np.atleast_1d(panels)[0].set_ylabel("LO-averaged tap current error (%)")
    figure.suptitle("Slowest step of every tap against its held current; "
                    "red: 2-unit taps; band: 1 %; dashed: 1.2 ns", fontsize=9)
    figure.subplots_adjust(bottom=0.2, top=0.86, wspace=0.08)
    return save(figure, images, "datasheet_settling.png", relative(run.folder / "spec" / "settling"),
                f"{tag(run, SETTLING_ROW, 'settling')}, slow corner")


def plot_startup(runs, images):
    remedy = "run signoff sim signoff/ricfir.toml startup, or signoff run"
    run = run_for(runs, "ricfir", "bias_startup", "startup", remedy)
    row = next(row for row in read_rows() if row.name == "bias_startup")
    ramps = [float(ramp) for ramp in row.at.get("ramp_us", [])]
    if not ramps:
        raise DatasheetError("bias_startup sweeps no ramp_us")

    plt = pyplot()
    figure, panels = plt.subplots(1, len(ramps), figsize=(7.5, 3.8))
    for axes, ramp in zip(np.atleast_1d(panels), ramps):
        for index, corner in enumerate(row.corners):
            found = folders(run, "startup", re.escape(corner) + r"_ramp_us_([\d.]+)")
            if ramp not in found:
                raise DatasheetError(f"{relative(run.folder)}: no start-up run at {corner} "
                                     f"with a {ramp:g} us ramp: {remedy}")
            path = needed(found[ramp] / "startup.txt",
                          "the run predates the start-up record; " + remedy)
            try:
                time, current, reference = read_startup(path)
            except measure.MeasureError as error:
                raise DatasheetError(str(error)) from None
            axes.plot(time * 1e6, current * 1e3, color=f"C{index}", lw=1, label=f"{corner}")
            axes.plot(time * 1e6, reference * 1e3, color=f"C{index}", lw=0.8, ls=":")
        axes.axvline(ramp, color="0.3", ls="--", lw=0.8)
        axes.set_xlabel("Time from the start of the supply ramp (us)")
        axes.set_title(f"{ramp:g} us supply ramp", fontsize=9)
        axes.grid(alpha=0.3)
        axes.set_xlim(0, ramp + max(3.0, 0.2 * ramp))
    np.atleast_1d(panels)[0].set_ylabel("Array current (mA)")
    np.atleast_1d(panels)[0].legend(fontsize=8, loc="lower right")
    figure.suptitle("Bias start-up loaded by the array; dotted: reference copy powered "
                    "from t = 0; dashed: end of the ramp", fontsize=9)
    figure.subplots_adjust(bottom=0.2, top=0.86, wspace=0.25)
    return save(figure, images, "datasheet_startup.png", relative(run.folder / "spec" / "startup"),
                f"{tag(run, 'bias_startup', 'startup')}, every corner")


def read_startup(path):
    """Time, array current and reference current of a start-up record."""
    text = Path(path).read_text().splitlines()
    if not text or text[0].split()[:1] != ["time"]:
        raise measure.MeasureError(f"{path}: no header starting with 'time'")
    names = text[0].split()
    try:
        values = np.loadtxt(path, skiprows=1, ndmin=2)
        current, reference = names.index("idut"), names.index("iref")
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if values.shape[1] != len(names) or len(values) < 2:
        raise measure.MeasureError(f"{path}: {values.shape[1]} columns under "
                                   f"{len(names)} names")
    return values[:, 0], values[:, current], values[:, reference]


def sweep_tables():
    """benches/sweeps/tables.py, which reads the sweep folders."""
    path = ROOT / "benches" / "sweeps" / "tables.py"
    spec = importlib.util.spec_from_file_location("sweep_tables", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_phase_data(path):
    """{(bench, corner, temp, figure): {phase: value}} from the committed sweep data."""
    remedy = "run make phase-sweep"
    path = needed(Path(path), remedy)
    series = {}
    with open(path, newline="") as stream:
        lines = [line for line in stream if not line.startswith("#")]
    for record in csv.DictReader(lines):
        try:
            key = (record["bench"], record["corner"], record["temp"], record["figure"])
            series.setdefault(key, {})[int(record["phase"])] = float(record["value"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{relative(path)}: unreadable line {record}: {remedy}") from None
    return path, series


def plot_phase(data, images):
    remedy = "run make phase-sweep"
    tables = sweep_tables()
    path, series = read_phase_data(data)
    try:
        temps = tables.row_at(tables.read_limits(), "settling.time_ns", "temp")
        nominal = tables.bench_phase()
    except tables.TableError as error:
        raise DatasheetError(f"{error}: {remedy}") from None
    phases = list(tables.PHASES)
    plt = pyplot()

    def values(bench, corner, temp, name):
        found = series.get((bench, corner, temp, name), {})
        if sorted(found) != phases:
            raise DatasheetError(f"{relative(path)}: {bench}.{name} at {corner} {temp} "
                                 f"missing at a phase: {remedy}")
        return [found[step] for step in phases]

    figure, panels = plt.subplots(1, 3, figsize=(7.5, 3.4))
    for index, temp in enumerate(temps):
        panels[0].plot(phases, values("settling", "slow", f"{temp:g}", "time_ns"), "o-",
                       color=f"C{index}", ms=3, label=f"slow, {temp} C")
    panels[0].axhline(1.2, color="0.3", ls="--", lw=0.8)
    panels[0].set_ylabel("Tap settling (ns)")
    for index, corner in enumerate(CORNERS):
        panels[1].plot(phases, values("rf", corner, "", "carrier_dbm"), "o-",
                       color=f"C{index}", ms=3, label=corner)
        panels[2].plot(phases, values("rf", corner, "", "lo_feedthrough_dbc"), "o-",
                       color=f"C{index}", ms=3, label=corner)
    panels[1].set_ylabel("Carrier (dBm)")
    panels[2].set_ylabel("LO feedthrough (dBc)")
    for axes in panels:
        axes.axvspan(nominal - 1, nominal + 1, color="0.9", lw=0)
        axes.set_xlabel("Phase (LO period / 8)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    figure.suptitle(f"LO-to-clock phase sweep, nominal phase {nominal}; "
                    "shaded: the stated window; no mismatch", fontsize=9)
    figure.subplots_adjust(bottom=0.22, top=0.86, wspace=0.5)
    return save(figure, images, "datasheet_phase.png", relative(path),
                "schematic cells, extracted array")


# ----------------------------------------------------------------------------
# Noise transfer function of the package's modulator
# ----------------------------------------------------------------------------

def resonator_text():
    return str(Fraction(modulator.RESONATOR).limit_denominator(1024))


def ntf_zeros():
    """(zero, frequency in Hz) of the NTF, by frequency."""
    zeros = modulator.ntf_zeros()
    return [(zero, np.angle(zero) / (2 * np.pi) * F_S) for zero in zeros]


def write_ntf_table(path=NTF_TABLE):
    rows = [[f"{zero.real:+.6f} {zero.imag:+.6f}j", f"{abs(zero):.9f}",
             f"{frequency / 1e6:+.3f}", f"{(abs(frequency) - F_IF) / 1e6:+.3f}"]
            for zero, frequency in ntf_zeros()]
    text = [
        f".. Generated by {GENERATOR} from python/ricfir/modulator.py; do not edit.",
        "",
        f"The table below gives the zeros of NTF = 1 + (2 - g) z^-2 + z^-4 with g = "
        f"{resonator_text()}, computed from the package (python/ricfir/modulator.py), not "
        "from a simulation. The offset is from fs/4, and the frequency takes the sign of "
        "the zero's angle.",
        "",
        list_table(["Zero", "Magnitude", "Frequency (MHz)", "Offset from fs/4 (MHz)"],
                   rows, [34, 22, 22, 22]),
        "",
    ]
    Path(path).write_text("\n".join(text))
    return Path(path)


def plot_ntf(images):
    plt = pyplot()
    figure, (near, whole) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    offsets = np.linspace(-NTF_SPAN, NTF_SPAN, 3001)
    frequencies = np.linspace(0, F_S / 2, 3001)
    with np.errstate(divide="ignore"):
        near.plot(offsets / 1e6, modulator.ntf_db(F_IF + offsets, 0.0), color="0.6", lw=0.9,
                  ls="--", label="(1 + z^-2)^2")
        near.plot(offsets / 1e6, modulator.ntf_db(F_IF + offsets), color="C0", lw=1.2,
                  label=f"g = {resonator_text()}")
        whole.plot(frequencies / 1e6, modulator.ntf_db(frequencies), color="C0", lw=1.2)
    marks = [frequency for _, frequency in ntf_zeros() if frequency > 0]
    near.plot([(frequency - F_IF) / 1e6 for frequency in marks], [-60] * len(marks), "v",
              color="C3", ms=6, label="zeros")
    whole.plot([frequency / 1e6 for frequency in marks], [-60] * len(marks), "v",
               color="C3", ms=5)
    for centre in (-aclr.OFFSET_HZ, 0.0, aclr.OFFSET_HZ):
        near.axvspan((centre - aclr.CHIP_RATE / 2) / 1e6, (centre + aclr.CHIP_RATE / 2) / 1e6,
                     color="0.92", lw=0)
    near.set_xlabel("Offset from fs/4 (MHz)")
    whole.set_xlabel("Frequency (MHz)")
    near.set_ylabel("|NTF| (dB)")
    for axes in (near, whole):
        axes.set_ylim(-60, 15)
        axes.grid(alpha=0.3)
    near.set_xlim(-NTF_SPAN / 1e6, NTF_SPAN / 1e6)
    whole.set_xlim(0, F_S / 2e6)
    near.legend(fontsize=7, loc="upper center")
    figure.suptitle("Modulator noise transfer function; shaded: the channel and its "
                    "neighbours at 5 MHz", fontsize=9)
    figure.subplots_adjust(bottom=0.2, top=0.88, wspace=0.3)
    return save(figure, images, "datasheet_ntf.png", "python/ricfir/modulator.py",
                "From the package, not from a simulation")


PLOTS = {"top": plot_top, "model": plot_model, "vga": plot_vga, "settling": plot_settling,
         "startup": plot_startup}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="doc/datasheet.py",
        description="Write the datasheet's results table and draw its plots from the runs.")
    parser.add_argument("--signoff", default=str(SIGNOFF), help="signoff output folders")
    parser.add_argument("--phase-data", default=str(PHASE_DATA),
                        help="figures of make phase-sweep")
    parser.add_argument("--table", default=str(TABLE), help="rst file of the results tables")
    parser.add_argument("--images", default=str(IMAGES), help="folder of the plots")
    parser.add_argument("--ntf-table", default=str(NTF_TABLE),
                        help="rst file of the modulator's NTF zeros")
    args = parser.parse_args(argv)

    failures = []
    try:
        print(f"datasheet: wrote {relative(write_ntf_table(args.ntf_table))}")
        print(f"datasheet: wrote {relative(plot_ntf(args.images))}")
    except (DatasheetError, OSError) as error:
        failures.append(f"noise transfer function: {error}")

    try:
        runs = read_runs(args.signoff)
        write_table(read_rows(), runs, read_pending(), Path(args.table))
        print(f"datasheet: wrote {relative(args.table)}")
    except (DatasheetError, OSError, ValueError) as error:
        for failure in failures + [str(error)]:
            print(f"datasheet: {failure}", file=sys.stderr)
        return 1

    for name, draw in PLOTS.items():
        try:
            print(f"datasheet: wrote {relative(draw(runs, args.images))}")
        except DatasheetError as error:
            failures.append(f"{name} plot: {error}")
    try:
        print(f"datasheet: wrote {relative(plot_phase(args.phase_data, args.images))}")
    except DatasheetError as error:
        failures.append(f"phase plot: {error}")

    for failure in failures:
        print(f"datasheet: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
