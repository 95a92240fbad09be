#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tone_codes.py : modulator codes as a d_source file
# ----------------------------------------------------------------------------

import argparse
import re
import shlex
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CODES = ROOT / "tests" / "cases" / "tone_m3dbfs.txt"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# code_x and code_y for each code
LEVELS = {1: ("1s", "0s"), -1: ("0s", "1s"), 0: ("0s", "0s")}


def seconds(text):
    """A time in seconds, plain or with a SPICE suffix (3.9467n)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)s?\s*", text, re.I)
    if not match:
        raise argparse.ArgumentTypeError(f"not a time: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2].lower(), 1.0)


def read_codes(path, count):
    """The first count codes of a case file, whose first line is a comment."""
    lines = Path(path).read_text().splitlines()
    codes = []
    for number, line in enumerate(lines[1:], start=2):
        text = line.strip()
        if not text:
            continue
        try:
            code = int(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: not an integer code: {text!r}") from None
        if code not in LEVELS:
            raise ValueError(f"{path}:{number}: code {code} is not -1, 0 or +1")
        codes.append(code)
        if len(codes) == count:
            return codes
    raise ValueError(f"{path} holds {len(codes)} codes, {count} are needed")


def source_lines(codes, first_rise, period):
    # Each code changes half a period ahead of the rise that samples it.
    # Dump is held before the first code and after the last.
    start = first_rise - period / 2
    if start <= 0:
        raise ValueError(f"a first rise at {first_rise:g} s leaves no half period ({period / 2:g} s) ahead of it")
    rows = [(0.0, 0)]
    rows += [(start + index * period, code) for index, code in enumerate(codes)]
    rows.append((start + len(codes) * period, 0))
    return [f"{time:.9e} {LEVELS[code][0]} {LEVELS[code][1]}" for time, code in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write modulator codes as an XSPICE d_source file (code_x, code_y).")
    parser.add_argument("--first-rise", type=seconds, required=True, help="clock rise that samples the first code")
    parser.add_argument("--period", type=seconds, required=True, help="clock period")
    parser.add_argument("--samples", type=int, required=True, help="number of codes")
    parser.add_argument("--out", type=Path, required=True, help="d_source file to write")
    parser.add_argument("--codes", type=Path, default=DEFAULT_CODES, help="case file (default: %(default)s)")
    args = parser.parse_args(argv)

    try:
        if args.period <= 0 or args.samples <= 0:
            raise ValueError("the period and the number of samples must be positive")
        lines = source_lines(read_codes(args.codes, args.samples), args.first_rise, args.period)
    except (OSError, ValueError) as error:
        print(f"tone_codes: {error}", file=sys.stderr)
        return 1

    command = shlex.join(["python3", "benches/tone_codes.py", *(sys.argv[1:] if argv is None else argv)])
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join([f"* {command}", *lines]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
