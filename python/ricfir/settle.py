# ==============================================================================
# settle.py  Settling time of the switched tap currents
# ==============================================================================

import argparse
import sys

import numpy as np

from ricfir import F_LO
from ricfir.measure import MeasureError, read_record

TOLERANCE = 0.01     # settled within 1 % of final
FINAL_LO_PERIODS = 4  # final value: mean over the last LO periods


def lo_average(values, step):
    """Centred moving average over one LO period, NaN where it runs off the record."""
    width = int(round(1.0 / (F_LO * step)))
    if width < 2:
        raise MeasureError(f"time step {step * 1e12:.1f} ps is too coarse for one LO period")
    kernel = np.ones(width) / width
    full = np.convolve(values, kernel, mode="valid")
    out = np.full(len(values), np.nan)
    start = (width - 1) // 2
    out[start:start + len(full)] = full
    return out


def settling_time(time, current, t_step, tolerance=TOLERANCE):
    """Time after t_step until the LO-averaged current stays within tolerance of its final value.

    The final value is the mean over the last FINAL_LO_PERIODS LO periods of the record.
    """
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not time[0] <= t_step < time[-1]:
        raise MeasureError(f"step at {t_step * 1e9:.3f} ns lies outside the record")
    tail = time >= time[-1] - FINAL_LO_PERIODS / F_LO
    final = np.mean(current[tail])
    if final == 0.0:
        raise MeasureError("final current is zero, the tap never switched")
    average = lo_average(current, step)
    after = (time >= t_step) & ~np.isnan(average)
    error = np.abs(average[after] / final - 1.0)
    if error.size == 0:
        raise MeasureError("no averaged samples after the step")
    outside = np.nonzero(error > tolerance)[0]
    if outside.size and outside[-1] == error.size - 1:
        raise MeasureError("current still outside the tolerance at the end of the record")
    if outside.size == 0:
        return 0.0
    return time[after][outside[-1] + 1] - t_step


def worst_settling(record, columns, t_step):
    """Slowest column's settling time and its name."""
    times = {name: settling_time(record.time, record[name], t_step) for name in columns}
    name = max(times, key=times.get)
    return times[name], name


def parse_args(argv):
    parser = argparse.ArgumentParser(prog="python -m ricfir.settle")
    parser.add_argument("record")
    parser.add_argument("--t-step", type=float, required=True, help="clk fall that switches the taps (s)")
    parser.add_argument("--columns", nargs="+", required=True)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(sys.argv[1:] if argv is None else argv)
    try:
        record = read_record(args.record, args.columns)
        worst, name = worst_settling(record, args.columns, args.t_step)
    except MeasureError as error:
        print(f"ricfir.settle: {error}", file=sys.stderr)
        return 1
    print(f"time_ns = {worst * 1e9:.4f}")
    print(f"slowest_column = {args.columns.index(name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
