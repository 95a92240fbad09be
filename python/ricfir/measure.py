# ==============================================================================
# measure.py  Spectral measurements of the RF DAC output
# ==============================================================================

import argparse
import io
import math
import re
import sys

import numpy as np

from ricfir import F_CARRIER, F_IF, F_LO

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

LOAD_OHMS       = 100.0            # differential load
BAND_HZ         = (20e6, 60e6)     # noise band, offset from the carrier
MIN_CARRIER_DBM = -40.0
MAX_STEP_SPREAD = 1e-6             # relative spread of the record time step
MAX_STEP        = 1.0 / (8 * F_LO) # coarsest record step accepted
GRID_MULTIPLE   = 64               # resampling points per IF period come in these
NRZ_POINTS      = 64               # points per sample of a rendered NRZ wave

CARRIER_HARMONIC        = 31       # carrier        = fLO - fIF
LO_HARMONIC             = 32       # LO             = fLO
IMAGE_HARMONIC          = 33       # image          = fLO + fIF
SAMPLING_IMAGE_HARMONIC = 29       # sampling image = fLO - 3 fIF

MAX_WINDOW_OFFSET = 0.25           # samples, code window against the output
MIN_COHERENCE     = 0.8            # of the cross spectrum that times the window
OFFSET_TOLERANCE  = 1e-4           # samples, end of the delay iteration
OFFSET_ITERATIONS = 20
SEARCH_STEPS      = 64             # trial delays per sample

PLUS  = "v(out_p)"
MINUS = "v(out_n)"


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Record reading
# ------------------------------------------------------------------------------

class Record:
    """Uniformly sampled ngspice record: a time scale and named columns."""

    def __init__(self, path, time, columns):
        self.path = str(path)
        self.time = time
        self.columns = columns
        self.step = (time[-1] - time[0]) / (len(time) - 1)

    def __getitem__(self, name):
        return self.columns[name]

    def window(self, values, t0, periods):
        """Resample values over a whole number of IF periods starting at t0.

        The grid has a multiple of 64 points per IF period (so a whole number
        per fs sample and per LO period) and is never coarser than the record.
        """
        if int(periods) != periods or periods < 1:
            raise MeasureError(f"{self.path}: window of {periods} IF periods, "
                               "expected a positive whole number")
        periods = int(periods)
        span = periods / F_IF

        if self.step > MAX_STEP:
            raise MeasureError(
                f"{self.path}: time step {self.step * 1e12:.1f} ps is too coarse "
                f"for the LO (at most {MAX_STEP * 1e12:.1f} ps)")

        per_period = GRID_MULTIPLE * math.ceil(1.0 / (F_IF * self.step * GRID_MULTIPLE))
        count = periods * per_period
        grid = t0 + np.arange(count) * (span / count)

        tolerance = 1e-3 * self.step
        if grid[0] < self.time[0] - tolerance or grid[-1] > self.time[-1] + tolerance:
            raise MeasureError(
                f"{self.path}: record spans {self.time[0] * 1e9:.3f} to "
                f"{self.time[-1] * 1e9:.3f} ns, too short for {periods} IF periods "
                f"from {t0 * 1e9:.3f} ns (to {(t0 + span) * 1e9:.3f} ns)")
        return np.interp(grid, self.time, values)


def read_record(path, columns):
    """Read an ngspice wrdata file written after linearize.

    The file must have been written with wr_singlescale and wr_vecnames, so the
    first line names the columns and the first column is time. Note that
    wrdata keeps 9 significant digits by default, which leaves a step that is
    not a round number visibly non-uniform: use a round linearize step or
    set numdgt to 12 or more in the deck.
    """
    columns = list(columns)
    try:
        with open(path) as stream:
            text = stream.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    lines = text.splitlines()
    numbers = [number for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbers:
        raise MeasureError(f"{path}: empty file")

    # Header
    names = lines[numbers[0] - 1].split()
    if names[0] != "time":
        raise MeasureError(
            f"{path}: first column is '{names[0]}', expected 'time' "
            "(write with wr_singlescale and wr_vecnames)")
    indices = {name: column_index(names, name) for name in columns}
    missing = [name for name, index in indices.items() if index is None]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in header "
                           f"'{' '.join(names)}'")

    # Rows
    numbers = numbers[1:]
    if len(numbers) < 2:
        raise MeasureError(f"{path}: {len(numbers)} data rows, need at least 2")
    body = "\n".join(lines[numbers[0] - 1:])
    try:
        values = np.loadtxt(io.StringIO(body), ndmin=2)
    except ValueError:
        values = None
    if values is None or values.shape != (len(numbers), len(names)):
        raise MeasureError(f"{path}: {row_fault(lines, numbers, len(names))}")

    finite = np.isfinite(values)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        field = lines[numbers[row] - 1].split()[column]
        raise MeasureError(f"{path}: line {numbers[row]}: {names[column]} is {field}")

    # Time scale
    time = values[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}: line {numbers[row]}: time is not strictly "
                           "increasing")
    spread = (steps.max() - steps.min()) / steps.mean()
    if spread > MAX_STEP_SPREAD:
        raise MeasureError(
            f"{path}: time step is not uniform (relative spread {spread:.2e}, "
            f"limit {MAX_STEP_SPREAD:.0e}); linearize the record")

    selected = {name: values[:, index] for name, index in indices.items()}
    return Record(path, time, selected)


def column_index(names, name):
    """Header index of name, or None.

    ngspice writes a node voltage as v(node) or as the bare node name,
    depending on how wrdata was given it, so either form matches the other.
    """
    wanted = name.lower()
    match = re.fullmatch(r"v\((.+)\)", wanted)
    aliases = (wanted, match.group(1)) if match else (wanted, f"v({wanted})")
    lowered = [header.lower() for header in names]
    for alias in aliases:
        if alias in lowered:
            return lowered.index(alias)
    return None


def row_fault(lines, numbers, width):
    """Describe the first malformed data row."""
    for number in numbers:
        fields = lines[number - 1].split()
        if len(fields) != width:
            return (f"line {number} has {len(fields)} values, expected {width} "
                    "(truncated or ragged row)")
        for field in fields:
            try:
                float(field)
            except ValueError:
                return f"line {number}: '{field}' is not a number"
    return "rows cannot be read as numbers"


def read_codes(path):
    """Read a code file: comment lines start with '#', then one code a line."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    codes = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            code = int(text)
        except ValueError:
            code = None
        if code not in (-1, 0, 1):
            raise MeasureError(f"{path}: line {number}: '{text}' is not a code "
                               "-1, 0 or 1")
        codes.append(code)
    if not codes:
        raise MeasureError(f"{path}: no codes")
    return np.array(codes, dtype=int)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def spectrum(samples):
    """Peak amplitude of each bin of a whole-period rectangular window."""
    samples = np.asarray(samples, dtype=float)
    amplitudes = np.fft.rfft(samples) / len(samples)
    amplitudes[1:] *= 2.0
    return amplitudes


def power_dbm(amplitude):
    watts = np.abs(amplitude) ** 2 / (2.0 * LOAD_OHMS)
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(watts / 1e-3)


def band_weights(bin_hz):
    """Bin offsets that overlap 20 to 60 MHz from the carrier, and the share
    of each bin (its span is one bin wide about its centre) inside the band.

    The weighting puts the band edges right for a spectrum that is smooth over
    a bin, such as shaped noise. A line within a bin of an edge is split by
    the rectangular window itself, and no weighting can place it.
    """
    low, high = BAND_HZ
    first = math.floor(low / bin_hz + 0.5)
    last = math.ceil(high / bin_hz - 0.5)
    offsets = np.arange(max(first, 1), last + 1)
    lower = np.maximum((offsets - 0.5) * bin_hz, low)
    upper = np.minimum((offsets + 0.5) * bin_hz, high)
    weights = np.clip((upper - lower) / bin_hz, 0.0, 1.0)
    keep = weights > 1e-9
    return offsets[keep], weights[keep]


def resolves_band(bin_hz):
    """True when the bin of the LO lies wholly outside the band.

    Shorter windows would give the LO line a share of the upper band.
    """
    return F_IF - bin_hz / 2 >= BAND_HZ[1] * (1 - 1e-9)


def band_power(amplitudes, center, bin_hz, side):
    """Weighted bin power (V^2 peak) of one side: +1 above the centre, -1 below."""
    offsets, weights = band_weights(bin_hz)
    bins = center + side * offsets
    return float(np.sum(weights * np.abs(amplitudes[bins]) ** 2))


def strongest_near(amplitudes, center, bin_hz):
    """Frequency offset (Hz) of the strongest line within 60 MHz of center."""
    reach = band_weights(bin_hz)[0][-1]
    offsets = np.concatenate([np.arange(-reach, 0), np.arange(1, reach + 1)])
    magnitudes = np.abs(amplitudes[center + offsets])
    index = int(np.argmax(magnitudes))
    return offsets[index] * bin_hz, magnitudes[index]


def check_carrier(amplitudes, center, bin_hz, source, frequency):
    offset, magnitude = strongest_near(amplitudes, center, bin_hz)
    if not abs(amplitudes[center]) > magnitude:
        raise MeasureError(
            f"{source}: no carrier at {frequency / 1e6:.3f} MHz, the strongest "
            f"line within {BAND_HZ[1] / 1e6:.0f} MHz is at "
            f"{(frequency + offset) / 1e6:.3f} MHz")


def ratio_db(numerator, denominator):
    with np.errstate(divide="ignore", invalid="ignore"):
        return float(10.0 * np.log10(numerator / denominator))


# ------------------------------------------------------------------------------
# RF output
# ------------------------------------------------------------------------------

def rf_spectrum(record, t0, periods, plus=PLUS, minus=MINUS):
    differential = record[plus] - record[minus]
    return spectrum(record.window(differential, t0, periods))


def rf_band(record, t0, periods, plus=PLUS, minus=MINUS):
    """Figures of v(plus) - v(minus), its (carrier, lower, upper) power and
    its spectrum.

    A window shorter than 10 IF periods leaves part of the LO's bin in the
    noise band; the band figures are then left out and the power triple is
    None.
    """
    amplitudes = rf_spectrum(record, t0, periods, plus, minus)
    bin_hz = F_IF / periods
    carrier_bin = CARRIER_HARMONIC * periods

    carrier_dbm = float(power_dbm(amplitudes[carrier_bin]))
    if not carrier_dbm > MIN_CARRIER_DBM:
        raise MeasureError(
            f"{record.path}: no carrier above {MIN_CARRIER_DBM:.0f} dBm at "
            f"{F_CARRIER / 1e6:.3f} MHz ({carrier_dbm:.1f} dBm)")
    def dbc(harmonic):
        return float(power_dbm(amplitudes[harmonic * periods])) - carrier_dbm

    figures = {
        "carrier_dbm":        carrier_dbm,
        "lo_feedthrough_dbc": dbc(LO_HARMONIC),
        "image_dbc":          dbc(IMAGE_HARMONIC),
        "sampling_image_dbc": dbc(SAMPLING_IMAGE_HARMONIC),
    }

    band = None
    if resolves_band(bin_hz):
        check_carrier(amplitudes, carrier_bin, bin_hz, record.path, F_CARRIER)
        carrier = abs(amplitudes[carrier_bin]) ** 2
        lower = band_power(amplitudes, carrier_bin, bin_hz, -1)
        upper = band_power(amplitudes, carrier_bin, bin_hz, +1)
        figures["band_lower_dbc"] = ratio_db(lower, carrier)
        figures["band_upper_dbc"] = ratio_db(upper, carrier)
        figures["band_dbc"] = ratio_db(lower + upper, carrier)
        band = (carrier, lower, upper)

    check_finite(figures, record.path)
    return figures, band, amplitudes


def rf_figures(record, t0, periods, plus=PLUS, minus=MINUS):
    """Carrier (dBm), LO feedthrough, image and sampling image (dBc) and,
    where the window resolves the band, band noise per side and in total
    (dBc)."""
    figures, _, _ = rf_band(record, t0, periods, plus, minus)
    return figures


def check_finite(figures, source):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {name} is {value}")


# ------------------------------------------------------------------------------
# Ideal tap and out-of-band suppression
# ------------------------------------------------------------------------------

def nrz_band(levels):
    """Carrier and band power of levels held at fs, on the IF side.

    Returns (carrier, lower, upper) in level^2, with lower and upper named by
    the RF sideband they land on. The carrier is the lower sideband, so an IF
    line at fIF + df lands at carrier - df.
    """
    levels = np.asarray(levels, dtype=float)
    if len(levels) % 4:
        raise MeasureError(f"{len(levels)} samples is not a whole number of "
                           "IF periods")
    periods = len(levels) // 4
    amplitudes = spectrum(np.repeat(levels, NRZ_POINTS))
    bin_hz = F_IF / periods
    carrier = abs(amplitudes[periods]) ** 2
    lower = band_power(amplitudes, periods, bin_hz, +1)
    upper = band_power(amplitudes, periods, bin_hz, -1)
    return carrier, lower, upper, amplitudes


def suppression(reference, measured):
    """Out-of-band suppression (dB) from two (carrier, lower, upper) triples."""
    carrier_ref, lower_ref, upper_ref = reference
    carrier, lower, upper = measured
    return {
        "oob_suppression_db":   ratio_db(lower_ref + upper_ref, carrier_ref)
                                - ratio_db(lower + upper, carrier),
        "oob_lower_db":         ratio_db(lower_ref, carrier_ref)
                                - ratio_db(lower, carrier),
        "oob_upper_db":         ratio_db(upper_ref, carrier_ref)
                                - ratio_db(upper, carrier),
    }


def check_window(skip, samples, count, source):
    if samples < 4 or samples % 4:
        raise MeasureError(f"{samples} samples is not a whole number of IF periods")
    if not resolves_band(F_IF / (samples // 4)):
        raise MeasureError(f"{samples} samples are too few to resolve the noise "
                           "band clear of the LO")
    if skip < 0:
        raise MeasureError(f"{source}: bad window, skip {skip}")
    if skip + samples > count:
        raise MeasureError(f"{source}: {count} codes, need {skip + samples} "
                           f"(skip {skip} + samples {samples})")


def ideal_tap(codes, skip, samples, source="codes"):
    codes = np.asarray(codes)
    check_window(skip, samples, len(codes), source)
    carrier, lower, upper, amplitudes = nrz_band(codes[skip:skip + samples])
    check_carrier(amplitudes, samples // 4, F_IF / (samples // 4), source, F_IF)
    return carrier, lower, upper


# ------------------------------------------------------------------------------
# Window offset against the ideal FIR output
# ------------------------------------------------------------------------------

def held_spectrum(levels, start, samples, bins):
    """Spectrum bins of levels held one sample each, seen through a window.

    Level n is held from n - start to n - start + 1 in sample units, and the
    window spans 0 to samples. start may be fractional. The bins match
    spectrum() of the same wave on a fine grid.
    """
    levels = np.asarray(levels, dtype=float)
    edges = np.arange(len(levels) + 1) - start
    edges = np.clip(edges, 0.0, samples)
    omega = 2j * np.pi * np.asarray(bins, dtype=float)[:, None] / samples
    phases = np.exp(-omega * edges[None, :])
    segments = (phases[:, :-1] - phases[:, 1:]) / omega
    return 2.0 * segments @ levels / samples


def window_offset(amplitudes, levels, skip, samples, source):
    """Delay (samples) of the RF output behind levels held from the window start.

    Levels are the ideal output at fs, indexed so that level skip should start
    the window. An IF line at fIF + df lands at carrier - df with its phase
    negated, so the product of each RF bin and its ideal IF bin turns by
    2 pi delay / samples from one bin to the next. The delay is the peak of
    their coherent sum over the noise band on both sides. The ideal is then
    shifted by it and the search repeated until the shift stops moving, so
    that the samples crossing the window edges are the true ones.

    Bins nearer the carrier are left out. There the transistor output carries
    slow bias drift of the carrier that the ideal has no part in.
    """
    periods = samples // 4
    band = band_weights(F_IF / periods)[0]
    offsets = np.concatenate([-band[::-1], band])
    measured = amplitudes[CARRIER_HARMONIC * periods - offsets]
    trials = np.arange(-samples * SEARCH_STEPS // 2, samples * SEARCH_STEPS // 2) / SEARCH_STEPS
    turns = np.exp(-2j * np.pi * np.outer(trials, offsets) / samples)

    delay = 0.0
    for _ in range(OFFSET_ITERATIONS):
        ideal = held_spectrum(levels, skip - delay, samples, periods + offsets)
        if not np.sum(np.abs(ideal) ** 2) > 1e-12 * np.sum(np.abs(levels) ** 2):
            raise MeasureError(f"{source}: the ideal output has no line in the "
                               "noise band to time the window by")
        cross = measured * ideal
        sums = np.abs(turns @ cross)
        peak = int(np.argmax(sums))
        coherence = sums[peak] / np.sum(np.abs(cross))
        if not coherence >= MIN_COHERENCE:
            raise MeasureError(
                f"{source}: the output does not follow the ideal FIR output in "
                f"the noise band (coherence {coherence:.2f}, at least {MIN_COHERENCE})")

        # parabola through the peak and its neighbours
        before, at, after = sums[peak - 1], sums[peak], sums[(peak + 1) % len(sums)]
        bend = before - 2 * at + after
        fraction = 0.5 * (before - after) / bend if bend < 0 else 0.0
        step = trials[peak] + fraction / SEARCH_STEPS
        delay += step
        if abs(step) < OFFSET_TOLERANCE:
            return delay
    raise MeasureError(f"{source}: the window offset did not settle in "
                       f"{OFFSET_ITERATIONS} steps (last {delay:.3f} samples)")


def top_figures(record, codes, skip, samples, t0, plus=PLUS, minus=MINUS,
                codes_source="codes", units=None):
    """Out-of-band suppression of the RF output against one ideal tap, and
    the offset of the code window against the output of the FIR (the design's
    unit counts unless units are given)."""
    # coefficients imports this module, so it is imported here
    from ricfir import coefficients

    reference = ideal_tap(codes, skip, samples, codes_source)
    rf, measured, amplitudes = rf_band(record, t0, samples // 4, plus, minus)

    ideal = coefficients.fir_output(codes, coefficients.UNIT_COUNTS if units is None else units)
    offset = window_offset(amplitudes, ideal, skip, samples, record.path)
    if not abs(offset) <= MAX_WINDOW_OFFSET:
        raise MeasureError(
            f"{record.path}: the output lags the code window by {offset:.3f} "
            f"samples, more than {MAX_WINDOW_OFFSET} sample either way")

    figures = suppression(reference, measured)
    figures["carrier_dbm"] = rf["carrier_dbm"]
    figures["lo_feedthrough_dbc"] = rf["lo_feedthrough_dbc"]
    figures["window_offset_samples"] = offset
    check_finite(figures, record.path)
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse_args(argv):
    parser = argparse.ArgumentParser(
        prog="python -m ricfir.measure",
        description="Measure the RF DAC output from an ngspice wrdata record.")
    commands = parser.add_subparsers(dest="command", required=True)

    rf = commands.add_parser("rf", help="carrier power, LO feedthrough and images")
    rf.add_argument("record")
    rf.add_argument("--t0", type=float, required=True, help="window start (s)")
    rf.add_argument("--periods", type=int, required=True, help="IF periods")

    top = commands.add_parser("top", help="out-of-band suppression")
    top.add_argument("record")
    top.add_argument("--codes", required=True, help="code file of the bench")
    top.add_argument("--skip", type=int, default=48, help="codes to skip")
    top.add_argument("--samples", type=int, default=64, help="samples measured")
    top.add_argument("--t0", type=float, required=True, help="window start (s)")

    for command in (rf, top):
        command.add_argument("--plus", default=PLUS)
        command.add_argument("--minus", default=MINUS)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(sys.argv[1:] if argv is None else argv)
    try:
        record = read_record(args.record, [args.plus, args.minus])
        if args.command == "rf":
            figures = rf_figures(record, args.t0, args.periods, args.plus, args.minus)
            names = ["carrier_dbm", "lo_feedthrough_dbc", "image_dbc", "sampling_image_dbc"]
        else:
            codes = read_codes(args.codes)
            figures = top_figures(record, codes, args.skip, args.samples, args.t0,
                                  args.plus, args.minus, codes_source=args.codes)
            names = ["oob_suppression_db", "carrier_dbm", "window_offset_samples"]
    except MeasureError as error:
        print(f"ricfir.measure: {error}", file=sys.stderr)
        return 1

    for name in names:
        print(f"{name} = {figures[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
