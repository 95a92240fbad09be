#!/usr/bin/env python3
# ============================================================================
# tables.py: rst tables of the long model runs and the model check
# ============================================================================

import argparse
import csv
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import run as bench
from ricfir import coefficients, dacmodel, measure

# The sweeps' tables script shares its name with this one, so it is loaded by path.
_spec = importlib.util.spec_from_file_location(
    "sweep_tables", Path(__file__).resolve().parents[1] / "sweeps" / "tables.py")
sweep_tables = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sweep_tables)

CORNERS     = ("tt", "slow", "fast")
TOP_SKIP    = coefficients.BENCH_SKIP
TOP_SAMPLES = coefficients.BENCH_SAMPLES
TOP_ROW     = "main_function_typical"


class TableError(Exception):
    pass


def figures(log):
    found = {}
    for text in Path(log).read_text(errors="replace").splitlines():
        match = sweep_tables.FIGURE_LINE.match(text)
        if match:
            found[match[1]] = float(match[2])
    return found


def corner_folder(out, corner):
    folders = sorted((Path(out) / "spec" / "model").glob(f"{corner}*"))
    folders = [folder for folder in folders
               if folder.name == corner or folder.name.startswith(corner + "_")]
    if len(folders) != 1:
        raise TableError(f"{out}: {len(folders)} model runs at {corner}, expected 1")
    return folders[0].resolve()


# ----------------------------------------------------------------------------
# ACLR and EVM of the long W-CDMA-like record at each corner
# ----------------------------------------------------------------------------

ACPR_FIGURES = (("acpr_dbc", "ACLR 5 MHz, worse side (dBc)", "{:.2f}"),
                ("acpr_lower_dbc", "5 MHz lower (dBc)", "{:.2f}"),
                ("acpr_upper_dbc", "5 MHz upper (dBc)", "{:.2f}"),
                ("aclr2_dbc", "ACLR 10 MHz, worse side (dBc)", "{:.2f}"),
                ("aclr2_lower_dbc", "10 MHz lower (dBc)", "{:.2f}"),
                ("aclr2_upper_dbc", "10 MHz upper (dBc)", "{:.2f}"),
                ("evm_pct", "EVM (%)", "{:.2f}"),
                ("oob_suppression_db", "Suppression (dB)", "{:.2f}"),
                ("carrier_error_db", "Carrier error (dB)", "{:.3f}"))


def acpr_table(out):
    rows = []
    for corner in CORNERS:
        folder = corner_folder(out, corner)
        found = figures(folder / "command.log")
        missing = [name for name, _, _ in ACPR_FIGURES if name not in found]
        if missing:
            raise TableError(f"{folder}: no {', '.join(missing)} in command.log")
        records = len(np.loadtxt(folder / "wcdma_codes.txt", dtype=int)) - bench.FILL - 4
        rows.append([corner, str(records)] + [form.format(found[name]) for name, _, form in ACPR_FIGURES])
    return sweep_tables.simple_table(["Corner", "Samples"] + [title for _, title, _ in ACPR_FIGURES], rows)


# ----------------------------------------------------------------------------
# Model against the top bench on the same code records
# ----------------------------------------------------------------------------

def top_figure(folder):
    """The top bench's suppression (dB), or None where its run gave none."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            rows = [row for row in csv.DictReader(stream) if row["row"] == TOP_ROW]
    except (OSError, KeyError) as error:
        raise TableError(f"{path}: cannot read ({error})") from None
    if len(rows) > 1:
        raise TableError(f"{path}: {len(rows)} values of {TOP_ROW}, expected 1")
    return float(rows[0]["value"]) if rows else None


def check_table(model_out, records):
    """records: (name, code file, top bench output folder). Returns the
    table and the records whose top bench gave no figure."""
    folder = corner_folder(model_out, "tt")
    vvp = folder / "ricfir_model.vvp"
    weights = np.array([float(value) for value in
                        re.findall(r"^weight\[\d+\] = (\S+);$",
                                   (folder / "ricfir_dac_params.svh").read_text(), re.M)])
    if len(weights) != dacmodel.TAPS:
        raise TableError(f"{folder}: {len(weights)} weights in ricfir_dac_params.svh")

    rows, missing = [], []
    for name, path, top in records:
        codes = measure.read_codes(path)
        count = TOP_SKIP + TOP_SAMPLES + 4
        if len(codes) < count:
            raise TableError(f"{path}: {len(codes)} codes, need {count}")
        decimate, first, envelope = bench.model(folder, vvp, f"check_{name}", codes[:count], 1)
        window = dacmodel.envelope_window(envelope, first, decimate, TOP_SKIP + 0.5, TOP_SAMPLES)
        ideal_db = coefficients.suppression_db(codes)
        top_db = top_figure(top)

        # The measurement refuses a window whose codes or output it cannot
        # time or find the carrier in. The record then stays in the table as
        # refused, and the check fails.
        try:
            model_db = dacmodel.suppression_figures(
                window, codes, TOP_SKIP, TOP_SAMPLES,
                weights / np.mean(np.abs(weights)))["oob_suppression_db"]
        except (dacmodel.ModelError, measure.MeasureError) as error:
            model_db = None
            print(f"tables: {name}: {error}", file=sys.stderr)
        if top_db is None or model_db is None:
            missing.append(name)

        def cell(value):
            return "refused" if value is None else f"{value:.2f}"

        def difference(first, second):
            return "none" if first is None or second is None else f"{first - second:+.2f}"

        rows.append([name, f"{ideal_db:.2f}", cell(model_db), cell(top_db),
                     difference(model_db, ideal_db), difference(top_db, ideal_db),
                     difference(model_db, top_db)])
    table = sweep_tables.simple_table(["Record", "Ideal FIR", "Model", "Transistors", "Model - ideal",
                       "Transistors - ideal", "Model - transistors"], rows)
    return table, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of the long model runs.")
    commands = parser.add_subparsers(dest="command", required=True)
    acpr = commands.add_parser("acpr", help="ACLR and EVM of the long record at each corner")
    acpr.add_argument("out", help="--out folder of the signoff sim of the model bench")
    check = commands.add_parser("check", help="model against the top bench, suppression in dB")
    check.add_argument("model_out", help="--out folder of the model bench at tt")
    check.add_argument("record", nargs="+", help="NAME=CODES=TOP_OUT")
    args = parser.parse_args(argv)

    try:
        if args.command == "acpr":
            print(acpr_table(args.out))
        else:
            records = []
            for item in args.record:
                parts = item.split("=")
                if len(parts) != 3:
                    raise TableError(f"record '{item}' is not NAME=CODES=TOP_OUT")
                records.append(parts)
            table, missing = check_table(args.model_out, records)
            print(table)
            if missing:
                print(f"tables: no figure of the model or the top bench for {', '.join(missing)}",
                      file=sys.stderr)
                return 1
    except (TableError, bench.BenchError, dacmodel.ModelError, measure.MeasureError,
            OSError, ValueError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
