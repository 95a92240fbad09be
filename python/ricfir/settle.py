# ==============================================================================
# settle.py  Settling time of the switched tap currents
# ==============================================================================

import argparse
import sys

import numpy as np

from ricfir import F_LO, F_S
from ricfir.measure import MeasureError, read_record

TOLERANCE      = 0.01    # settled within 1 % of the held value
HELD_PERIODS   = 2       # held value: mean over the last sample periods
MAX_OFFSET_PCT = 0.1     # step record's end against the held value

# Steps of the settling bench, each with the held record of its final state
STEPS = (("dump_plus", "held_plus"), ("plus_minus", "held_minus"), ("minus_plus", "held_plus"))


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


def window_mean(time, values, t0, t1):
    """Mean of values over [t0, t1], trapezoidal, with the ends interpolated."""
    if not time[0] <= t0 < t1 <= time[-1]:
        raise MeasureError(f"window {t0 * 1e9:.3f} to {t1 * 1e9:.3f} ns lies outside the "
                           f"record ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    v = np.concatenate(([np.interp(t0, time, values)], values[inside],
                        [np.interp(t1, time, values)]))
    return np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t1 - t0)


def end_mean(time, values, periods):
    """Mean over the last whole sample periods of a record."""
    return window_mean(time, values, time[-1] - periods / F_S, time[-1])


def held_value(time, current, periods=HELD_PERIODS):
    """Final value of a tap: its held current over the record's last sample periods."""
    final = end_mean(time, current, periods)
    if final == 0.0:
        raise MeasureError("held current is zero, the tap never switched on")
    return final


def final_offset(time, current, final):
    """Step record's last sample period against the held value, as a fraction."""
    return end_mean(time, current, 1) / final - 1.0


def settling_time(time, current, t_step, final, tolerance=TOLERANCE):
    """Time after t_step until the LO-averaged current stays within tolerance of final."""
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not time[0] <= t_step < time[-1]:
        raise MeasureError(f"step at {t_step * 1e9:.3f} ns lies outside the record")
    if final == 0.0:
        raise MeasureError("final current is zero, the tap never switched on")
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


def worst_settling(step_record, held_record, columns, t_step):
    """Slowest column's settling time and name, and the largest final offset."""
    times = {}
    offsets = {}
    for name in columns:
        final = held_value(held_record.time, held_record[name])
        times[name] = settling_time(step_record.time, step_record[name], t_step, final)
        offsets[name] = final_offset(step_record.time, step_record[name], final)
    slowest = max(times, key=times.get)
    offset = max(abs(value) for value in offsets.values())
    return times[slowest], slowest, offset


def slowest_step(results):
    """Name of the step whose slowest column settles last, from a mapping of
    step names to (time, column, offset)."""
    if not results:
        raise MeasureError("no steps to compare")
    return max(results, key=lambda name: results[name][0])


def parse_args(argv):
    parser = argparse.ArgumentParser(prog="python -m ricfir.settle")
    parser.add_argument("--step", nargs=3, action="append", required=True,
                        metavar=("NAME", "STEP_RECORD", "HELD_RECORD"),
                        help="a step of every tap and the record held in its final state")
    parser.add_argument("--t-step", type=float, required=True, help="clk fall that switches the taps (s)")
    parser.add_argument("--columns", nargs="+", required=True)
    parser.add_argument("--max-offset-pct", type=float, default=MAX_OFFSET_PCT,
                        help="largest offset of a step record's end from its held value")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(sys.argv[1:] if argv is None else argv)
    names = [name for name, _, _ in args.step]
    if len(set(names)) != len(names):
        print(f"ricfir.settle: a step is named twice in {' '.join(names)}", file=sys.stderr)
        return 1
    results = {}
    records = {}
    try:
        # Steps that end in the same state share one held record, read once.
        for name, step_path, held_path in args.step:
            for path in (step_path, held_path):
                if path not in records:
                    records[path] = read_record(path, args.columns)
            results[name] = worst_settling(records[step_path], records[held_path], args.columns,
                                           args.t_step)
        slowest = slowest_step(results)
    except MeasureError as error:
        print(f"ricfir.settle: {error}", file=sys.stderr)
        return 1
    offset = max(result[2] for result in results.values())
    print(f"final_offset_pct = {offset * 100:.4f}")

    # A step record that ends away from its held value has not settled, so
    # its settling time would be read against the wrong final.
    if offset * 100 > args.max_offset_pct:
        print(f"ricfir.settle: a step record ends {offset * 100:.3f} % from its held value, "
              f"more than {args.max_offset_pct} %", file=sys.stderr)
        return 1
    for name, (time, column, _) in results.items():
        print(f"time_{name}_ns = {time * 1e9:.4f}")
        print(f"slowest_column_{name} = {args.columns.index(column)}")
    time, column, _ = results[slowest]
    print(f"time_ns = {time * 1e9:.4f}")
    print(f"slowest_step = {names.index(slowest)}")
    print(f"slowest_column = {args.columns.index(column)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
