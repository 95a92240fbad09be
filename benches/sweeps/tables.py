#!/usr/bin/env python3
# ============================================================================
# tables.py: rst tables of the phase, crossing and solver runs
# ============================================================================

import argparse
import csv
import math
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

from ricfir import F_LO

ROOT           = Path(__file__).resolve().parent.parent.parent
CONFIG         = ROOT / "signoff" / "ricfir.toml"
ENVIRONMENT    = ROOT / "benches" / "inc" / "env.inc"
CROSSINGS      = ROOT / "benches" / "sweeps" / "crossings.toml"

PHASES         = range(8)             # eighths of an LO period
LOCKED         = ("tt", "slow", "fast")
SOLVER_DB_STEP = 0.5                  # dB that a solver change may move

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
RUN_KEYS    = ("phase", "temp", "ramp_us", "vdd", "sample")


Row = namedtuple("Row", "name low high at samples")


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Limits and bench phase
# ----------------------------------------------------------------------------

def read_entries(path, key, what):
    """The list under key of a TOML file, or TableError."""
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)[key]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise TableError(f"{path}: cannot read the {what} ({error})") from None


def read_specs(path, seen=()):
    """The [[spec]] rows of a configuration and of every file it includes."""
    path = Path(path)
    if path.resolve() in seen:
        raise TableError(f"{path}: included twice")
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: cannot read the rows ({error})") from None
    included = config.get("include", [])
    specs = []
    for name in [included] if isinstance(included, str) else included:
        specs += read_specs(ROOT / name, seen + (path.resolve(),))
    return specs + config.get("spec", [])


def read_limits(path=CONFIG):
    """Rows by figure: {figure: Row}."""
    specs = read_specs(path)
    if not specs:
        raise TableError(f"{path}: no [[spec]] rows")
    limits = {}
    for row in specs:
        if row.get("stretch"):
            continue
        limits.setdefault(row["figure"], Row(row["name"], row.get("min"), row.get("max"),
                                             row.get("at", {}), row.get("samples", 0)))
    return limits


def bench_phase(path=ENVIRONMENT):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error})") from None
    match = re.search(r"^\.param\s+phase\s*=\s*(\d+)\s*$", text, re.M)
    if not match:
        raise TableError(f"{path}: no '.param phase=N' line")
    return int(match[1])


def misses(figure, value, limits):
    if figure not in limits:
        return False
    low, high = limits[figure].low, limits[figure].high
    return (low is not None and value < low) or (high is not None and value > high)


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def run_key(folder, corners):
    """(corner, {key: value}) of a run folder such as slow_phase_2.0_temp_85."""
    for corner in sorted(corners, key=len, reverse=True):
        if folder == corner or folder.startswith(corner + "_"):
            rest = folder[len(corner):]
            break
    else:
        return None
    settings = {}
    pattern = re.compile(r"_(" + "|".join(RUN_KEYS) + r")_([-+]?[\d.]+(?:e[-+]?\d+)?)")
    position = 0
    while position < len(rest):
        match = pattern.match(rest, position)
        if not match:
            return None
        settings[match[1]] = float(match[2])
        position = match.end()
    return corner, settings


def read_figures(folder):
    """Figures printed as 'name = number' in a run's run.log or command.log,
    then its post.log."""
    figures = {}
    for name in ("run.log", "command.log", "post.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                value = float(match[2])
                if math.isfinite(value):
                    figures[match[1]] = value
    return figures


class Runs:
    """Every run of one bench in one or more signoff sim output folders."""

    def __init__(self, outs, bench, corners):
        outs = [Path(out) for out in ([outs] if isinstance(outs, (str, Path)) else outs)]
        self.bench = bench
        self.runs = {}
        self.values = {}
        if not outs:
            raise TableError(f"no runs of {bench}")
        for out in outs:
            runs = out / "spec" / bench
            if not runs.is_dir():
                raise TableError(f"{runs}: no runs of {bench}")
            for folder in sorted(runs.iterdir()):
                key = run_key(folder.name, corners) if folder.is_dir() else None
                if key is None:
                    continue
                corner, settings = key
                frozen = (corner, tuple(sorted(settings.items())))
                self.runs[frozen] = read_figures(folder)
            for where, values in read_values(out / "spec" / "values.csv").items():
                self.values.setdefault(where, []).extend(values)

    def figure(self, name, corner, **settings):
        """The run's figure, or None when the run or its figure is missing."""
        settings = {key: float(value) for key, value in settings.items()}
        frozen = (corner, tuple(sorted(settings.items())))
        return self.runs.get(frozen, {}).get(name)

    def sampled(self, name, corner, count, high):
        """The worst figure of samples 1 to count, or None when one is missing."""
        values = [self.figure(name, corner, sample=sample) for sample in range(1, count + 1)]
        if not values or None in values:
            return None
        return max(values) if high else min(values)

    def statistic(self, row, corner, high):
        """A sampled row's bound at a corner from values.csv (its upper bound
        for a max row), or None."""
        found = [value for (name, where), values in self.values.items()
                 if name == row and where.split(",")[0].split()[:1] == [corner]
                 for value in values]
        if not found:
            return None
        return max(found) if high else min(found)


def read_values(path):
    values = {}
    if not path.exists():
        return values
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                continue
            values.setdefault((record["row"], record["where"]), []).append(value)
    return values


# ----------------------------------------------------------------------------
# Formatting
# ----------------------------------------------------------------------------

def cell(value, figure, limits, digits, failures):
    if value is None:
        failures.append(figure)
        return "no figure"
    text = f"{value:.{digits}f}"
    return text + " (miss)" if misses(figure, value, limits) else text


def simple_table(header, rows, left=1):
    """An rst simple table; the first left columns are left aligned, the rest
    right."""
    columns = list(zip(header, *rows))
    widths = [max(len(text) for text in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)

    def line(texts):
        parts = [text.ljust(width) if index < left else text.rjust(width)
                 for index, (text, width) in enumerate(zip(texts, widths))]
        return "  ".join(parts).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def worst(values, high):
    """Index and value of the worst of (index, value) pairs, None skipped."""
    present = [(index, value) for index, value in values if value is not None]
    if not present:
        return None, None
    return (max if high else min)(present, key=lambda pair: pair[1])


# ----------------------------------------------------------------------------
# Phase sweep
# ----------------------------------------------------------------------------

def row_at(limits, figure, key):
    """The values that a row sweeps, such as tap_settling's temperatures."""
    values = limits[figure].at.get(key) if figure in limits else None
    if not values:
        raise TableError(f"no row of {figure} sweeps {key}")
    return list(values) if isinstance(values, list) else [values]


def phase_tables(out, limits, phase):
    temps = row_at(limits, "settling.time_ns", "temp")
    settling = Runs(Path(out) / "settling", "settling", ["slow"])
    rf = Runs(Path(out) / "rf", "rf", LOCKED)
    failures = []

    header = (["Phase", "Shift (ps)"]
              + [f"Settling {temp} C" for temp in temps]
              + [f"Carrier {corner}" for corner in LOCKED]
              + [f"LO {corner}" for corner in LOCKED])
    rows = []
    for step in PHASES:
        row = [str(step), f"{step * 1e12 / (8 * F_LO):.0f}"]
        row += [cell(settling.figure("time_ns", "slow", phase=step, temp=temp),
                     "settling.time_ns", limits, 3, failures) for temp in temps]
        row += [cell(rf.figure("carrier_dbm", corner, phase=step),
                     "rf.carrier_dbm", limits, 2, failures) for corner in LOCKED]
        row += [cell(rf.figure("lo_feedthrough_dbc", corner, phase=step),
                     "rf.lo_feedthrough_dbc", limits, 1, failures) for corner in LOCKED]
        rows.append(row)

    # worst of each figure at a phase
    def settling_at(step):
        values = [settling.figure("time_ns", "slow", phase=step, temp=temp)
                  for temp in temps]
        return None if None in values else max(values)

    def carrier_at(step):
        values = [rf.figure("carrier_dbm", corner, phase=step) for corner in LOCKED]
        return None if None in values else min(values)

    def feedthrough_at(step):
        values = [rf.figure("lo_feedthrough_dbc", corner, phase=step) for corner in LOCKED]
        return None if None in values else max(values)

    figures = [("Settling, worse temperature (ns)", "settling.time_ns", settling_at, True, 3),
               ("Carrier, worst corner (dBm)", "rf.carrier_dbm", carrier_at, False, 2),
               ("LO feedthrough, worst corner (dBc)", "rf.lo_feedthrough_dbc",
                feedthrough_at, True, 1)]
    edges = [(phase - 1) % 8, phase, (phase + 1) % 8]
    window_header = (["Figure", "Row limit"] + [f"Phase {step}" for step in edges]
                     + ["Worse edge"])
    window_rows = []
    holds = True
    for title, figure, value_at, high, digits in figures:
        low, top = limits[figure].low, limits[figure].high
        limit = f"at most {top:g}" if top is not None else f"at least {low:g}"
        values = [value_at(step) for step in edges]
        row = [title, limit] + [cell(value, figure, limits, digits, failures)
                                for value in values]
        index, _ = worst([(0, values[0]), (2, values[2])], high)
        if index is None:
            row.append("none")
        elif values[0] == values[2]:
            row.append("equal")
        else:
            row.append(f"phase {edges[index]}")
        window_rows.append(row)
        holds = holds and all(value is not None and not misses(figure, value, limits)
                              for value in values)

    text = ["Settling is in ns, and carrier power (dBm) and LO feedthrough (dBc) are at the"
            " IP's output with the VGA at code 0.", "",
            simple_table(header, rows), "",
            f"The window of one eighth of an LO period either side of phase {phase}"
            f" spans phases {edges[0]} to {edges[2]}.", "",
            simple_table(window_header, window_rows, left=2), "",
            f"Every row holds over the window: {'yes' if holds else 'no'}."]
    return "\n".join(text) + "\n", failures


def phase_data(out, limits):
    """Flat CSV of the phase sweep's figures, one line a run and figure."""
    temps = row_at(limits, "settling.time_ns", "temp")
    settling = Runs(Path(out) / "settling", "settling", ["slow"])
    rf = Runs(Path(out) / "rf", "rf", LOCKED)
    failures = []
    lines = ["# generated by make phase-sweep (benches/sweeps/tables.py phase-data); do not edit",
             "bench,corner,temp,phase,figure,value"]
    for step in PHASES:
        for temp in temps:
            value = settling.figure("time_ns", "slow", phase=step, temp=temp)
            if value is None:
                failures.append("settling.time_ns")
                continue
            lines.append(f"settling,slow,{temp:g},{step},time_ns,{value:.6g}")
        for corner in LOCKED:
            for name in ("carrier_dbm", "lo_feedthrough_dbc"):
                value = rf.figure(name, corner, phase=step)
                if value is None:
                    failures.append(f"rf.{name}")
                    continue
                lines.append(f"rf,{corner},,{step},{name},{value:.6g}")
    return "\n".join(lines) + "\n", failures


# ----------------------------------------------------------------------------
# Crossed corners
# ----------------------------------------------------------------------------

def read_crossings(path=CROSSINGS):
    """The crossed corners of a configuration, in its order."""
    corners = read_entries(path, "corner", "corners")
    for corner in corners:
        missing = {"name", "process", "vdd", "temp"} - set(corner)
        if missing:
            raise TableError(f"{path}: corner {corner.get('name', '?')} has no "
                             f"{', '.join(sorted(missing))}")
    return corners


def crossing_tables(out, limits, crossings):
    names = [corner["name"] for corner in crossings]
    rf = Runs(Path(out) / "rf", "rf", names)
    taps = Runs(Path(out) / "taps", "taps", names)
    settling = Runs(sorted(Path(out).glob("settling_*")), "settling", names)
    startup = Runs(Path(out) / "startup", "startup", names)
    vga = Runs(Path(out) / "vga", "vga", names)
    vga_large = Runs(Path(out) / "vga_large", "vga_large", names)
    tap_row = limits["taps.worst_error_pct"].name
    ramps_us = row_at(limits, "startup.time_us", "ramp_us")
    step_samples = limits["vga.step_error_db"].samples
    if step_samples < 1:
        raise TableError("the row of vga.step_error_db draws no mismatch samples")
    failures = []

    def where(corner):
        return [corner["process"], f"{corner['vdd']:.2f}", str(corner["temp"]),
                corner.get("res", "typ")]

    # whole chain
    chain_header = ["Process", "VDD (V)", "Temp (C)", "Passives", "Output (dBm)",
                    "DAC tank (dBm)", "LO (dBc)", "Tap error (%)", "Settling (ns)",
                    "Start-up (us)", "IT (mA)", "Unit Vds (V)", "Quad Vds (V)"]
    chain_rows = []
    for corner in crossings:
        name = corner["name"]
        ramps = [startup.figure("time_us", name, ramp_us=ramp) for ramp in ramps_us]
        chain_rows.append(where(corner) + [
            cell(rf.figure("carrier_dbm", name), "rf.carrier_dbm", limits, 2, failures),
            cell(rf.figure("dac_carrier_dbm", name), "rf.dac_carrier_dbm", limits, 2,
                 failures),
            cell(rf.figure("lo_feedthrough_dbc", name), "rf.lo_feedthrough_dbc",
                 limits, 1, failures),
            cell(taps.statistic(tap_row, name, True), "taps.worst_error_pct",
                 limits, 2, failures),
            cell(settling.figure("time_ns", name, temp=corner["temp"]),
                 "settling.time_ns", limits, 3, failures),
            cell(None if None in ramps else max(ramps), "startup.time_us", limits, 2, failures),
            cell(rf.figure("it_ma", name), "rf.it_ma", limits, 2, failures),
            cell(rf.figure("unit_vds_min_v", name), "rf.unit_vds_min_v", limits, 3, failures),
            cell(rf.figure("quad_vds_min_v", name), "rf.quad_vds_min_v", limits, 3, failures),
        ])

    # VGA alone
    vga_header = ["Process", "VDD (V)", "Temp (C)", "Passives", "Step error (dB)",
                  "Compression (dB)", "VGA carrier (dBm)"]
    vga_rows = []
    for corner in crossings:
        name = corner["name"]
        vga_rows.append(where(corner) + [
            cell(vga.sampled("step_error_db", name, step_samples, True),
                 "vga.step_error_db", limits, 3, failures),
            cell(vga_large.figure("compression_db", name), "vga_large.compression_db",
                 limits, 3, failures),
            cell(vga_large.figure("carrier_dbm", name), "vga_large.carrier_dbm",
                 limits, 2, failures),
        ])

    text = ["Carrier power is given at the IP's output (out_p, out_n) and at the DAC tank,"
            " with the VGA at code 0.", "",
            simple_table(chain_header, chain_rows), "",
            f"The VGA step error is the worst of {step_samples} mismatch samples. Compression"
            " and the VGA's output carrier are from one nominal run on the DAC's full-scale"
            " waveform.", "",
            simple_table(vga_header, vga_rows)]
    return "\n".join(text) + "\n", failures


# ----------------------------------------------------------------------------
# Solver setting
# ----------------------------------------------------------------------------

SOLVER_FIGURES = [("rf", "carrier_dbm", "dBm", 3), ("rf", "lo_feedthrough_dbc", "dBc", 2),
                  ("top", "oob_suppression_db", "dB", 2), ("top", "carrier_dbm", "dBm", 3),
                  ("top", "window_offset_samples", "samples", 3),
                  ("top", "supply_mw", "mW", 3)]


def solver_tables(out):
    runs = {setting: {bench: Runs(Path(out) / setting, bench, ["tt"]) for bench in ("rf", "top")}
            for setting in ("ci", "tight")}
    failures = []
    header = ["Figure", "reltol 2e-3", "reltol 1e-4", "Difference"]
    rows = []
    moved = []
    for bench, name, unit, digits in SOLVER_FIGURES:
        loose = runs["ci"][bench].figure(name, "tt")
        tight = runs["tight"][bench].figure(name, "tt")
        row = [f"{bench}.{name} ({unit})"]
        for value in (loose, tight):
            if value is None:
                failures.append(f"{bench}.{name}")
            row.append("no figure" if value is None else f"{value:.{digits}f}")
        if None in (loose, tight):
            row.append("none")
        else:
            difference = tight - loose
            row.append(f"{difference:+.{digits}f}")
            if unit.startswith("dB") and abs(difference) > SOLVER_DB_STEP:
                moved.append(f"{bench}.{name}")
        rows.append(row)
    verdict = (f"Figures in dB that move by more than {SOLVER_DB_STEP} dB: "
               + (", ".join(moved) if moved else "none") + ".")
    return simple_table(header, rows) + "\n\n" + verdict + "\n", failures


# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------

BUDGETED = ("phase", "crossings")
BUDGET_MINUTES = 60


def read_cost(path):
    """(benches, out folder, CPU seconds) of each signoff sim in a cpu.log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error})") from None
    entries = []
    for number, line in enumerate(lines, start=1):
        if line.startswith("Command exited with non-zero status"):
            continue
        match = re.match(r"^(\d+\.\d+) (\d+\.\d+) \S*signoff sim -j \d+ (\S+) (.*)$", line)
        out = re.search(r"--out (\S+)", line)
        if not match or not out:
            raise TableError(f"{path}: line {number}: not a signoff sim time: {line!r}")
        benches = match[4].split(" --")[0].split()
        entries.append((benches, Path(out[1]), float(match[1]) + float(match[2])))
    if not entries:
        raise TableError(f"{path}: no signoff sim times")
    return entries


def cost_tables(sweeps):
    rows = []
    budgeted = 0.0
    sweeps = Path(sweeps)
    extra = ("solver",) if (sweeps / "solver" / "cpu.log").exists() else ()
    for sweep in BUDGETED + extra:
        for benches, out, seconds in read_cost(sweeps / sweep / "cpu.log"):
            runs = sum(len([folder for folder in (out / "spec" / bench).iterdir()
                            if folder.is_dir()])
                       for bench in benches if (out / "spec" / bench).is_dir())
            if sweep in BUDGETED:
                budgeted += seconds
            rows.append([sweep, ", ".join(benches), out.name, str(runs),
                         f"{seconds / 60:.1f}",
                         f"{seconds / runs:.0f}" if runs else "no runs"])
    header = ["Sweep", "Bench", "Runs in", "Runs", "CPU (min)", "Per run (s)"]
    verdict = (f"The phase sweep and the crossings take {budgeted / 60:.1f} CPU minutes "
               f"together, against {BUDGET_MINUTES}.")
    return simple_table(header, rows, left=3) + "\n\n" + verdict + "\n", []


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="tables.py",
                                     description="Write an rst table of sweep runs.")
    parser.add_argument("sweep", choices=["phase", "phase-data", "crossings", "solver", "cost"])
    parser.add_argument("out", help="folder holding the sweep's signoff sim folders")
    parser.add_argument("--limits", default=str(CONFIG))
    parser.add_argument("--environment", default=str(ENVIRONMENT))
    parser.add_argument("--crossings", default=str(CROSSINGS))
    args = parser.parse_args(argv)

    try:
        if args.sweep == "phase":
            text, failures = phase_tables(args.out, read_limits(args.limits),
                                          bench_phase(args.environment))
        elif args.sweep == "phase-data":
            text, failures = phase_data(args.out, read_limits(args.limits))
        elif args.sweep == "crossings":
            text, failures = crossing_tables(args.out, read_limits(args.limits),
                                             read_crossings(args.crossings))
        elif args.sweep == "solver":
            text, failures = solver_tables(args.out)
        else:
            text, failures = cost_tables(args.out)
    except TableError as error:
        print(f"tables.py: {error}", file=sys.stderr)
        return 1

    sys.stdout.write(text)
    if failures:
        print(f"tables.py: {len(failures)} figures missing ({', '.join(sorted(set(failures)))})",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
