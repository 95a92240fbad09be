# ==============================================================================
# aclr.py  Adjacent channel leakage ratio of a W-CDMA-like record
# ==============================================================================
#
# Reference: 3GPP TS 25.101, User Equipment (UE) radio transmission and
# reception (FDD), section 6.6.2.2 (Adjacent Channel Leakage power Ratio).

import argparse
import math
import sys

import numpy as np

from ricfir import F_IF, F_S, coefficients, wcdma

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CHIP_RATE        = 3.84e6
ROLL_OFF         = 0.22
OFFSET_HZ        = 5e6
SECOND_OFFSET_HZ = 10e6   # second adjacent channel
RESOLUTION_SHARE = 0.1    # resolution bandwidth against the roll-off band
OVERLAP          = 0.5    # of consecutive segments

IDEAL_SAMPLES    = 2 ** 17
IDEAL_SEED       = 1

# 4-term Blackman-Harris: sidelobes under -92 dB, so the main channel does
# not leak into the adjacent filters through the window.
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)


# ------------------------------------------------------------------------------
# Measurement filter
# ------------------------------------------------------------------------------

def filter_power(offsets_hz, chip_rate=CHIP_RATE, roll_off=ROLL_OFF):
    """Power response of the root-raised-cosine measurement filter (peak 1).

    Its noise bandwidth equals the chip rate.
    """
    distance = np.abs(np.asarray(offsets_hz, dtype=float))
    flat = (1 - roll_off) * chip_rate / 2
    edge = (1 + roll_off) * chip_rate / 2
    slope = 0.5 * (1 + np.cos(np.pi / (roll_off * chip_rate) * (distance - flat)))
    return np.where(distance <= flat, 1.0, np.where(distance >= edge, 0.0, slope))


def half_span(chip_rate=CHIP_RATE, roll_off=ROLL_OFF):
    return (1 + roll_off) * chip_rate / 2


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def window(length):
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** k * term * np.cos(k * phase) for k, term in enumerate(WINDOW_TERMS))


def noise_bins():
    """Equivalent noise bandwidth of the window, in bins."""
    terms = np.array(WINDOW_TERMS)
    return (terms[0] ** 2 + np.sum(terms[1:] ** 2) / 2) / terms[0] ** 2


def segment_length(sample_rate):
    """Shortest power-of-two segment whose resolution bandwidth is at most a
    tenth of the filter's roll-off band (84.5 kHz at 3.84 Mchip/s)."""
    limit = RESOLUTION_SHARE * ROLL_OFF * CHIP_RATE
    return 2 ** math.ceil(math.log2(noise_bins() * sample_rate / limit))


def check_record(record, sample_rate):
    if not (np.isfinite(sample_rate) and sample_rate > 0):
        raise ValueError(f"sample rate {sample_rate!r} is not a positive number")
    record = np.asarray(record)
    if record.ndim != 1:
        raise ValueError(f"record has shape {record.shape}, expected one dimension")
    if not (np.issubdtype(record.dtype, np.number) and not np.issubdtype(record.dtype, np.bool_)):
        raise ValueError(f"record of type {record.dtype} is not numeric")
    if not np.all(np.isfinite(record)):
        raise ValueError(f"record holds a non-finite value at sample "
                         f"{int(np.argmax(~np.isfinite(record)))}")
    return record


def spectrum(record, sample_rate):
    """Averaged power in each bin (Welch, Blackman-Harris, 50 % overlap).

    Returns frequencies, the power of each bin in the record's squared units
    (the bins add up to the mean square of the record), the resolution
    bandwidth in Hz and the number of segments averaged. A real record gives
    0 to fs/2 with both sides folded in; a complex one gives -fs/2 to fs/2.
    """
    record = check_record(record, sample_rate)
    length = segment_length(sample_rate)
    resolution = noise_bins() * sample_rate / length
    if len(record) < length:
        raise ValueError(
            f"record of {len(record)} samples is too short for the filter: the "
            f"resolution bandwidth must be at most {RESOLUTION_SHARE:g} of the "
            f"{ROLL_OFF * CHIP_RATE / 1e3:.1f} kHz roll-off band, which at "
            f"{sample_rate / 1e6:g} MHz takes segments of {length} samples")

    taper = window(length)
    hop = int(length * (1 - OVERLAP))
    count = (len(record) - length) // hop + 1
    complex_record = np.iscomplexobj(record)
    transform = np.fft.fft if complex_record else np.fft.rfft

    power = 0.0
    for index in range(count):
        segment = record[index * hop:index * hop + length]
        power = power + np.abs(transform(segment * taper)) ** 2
    power = power / (count * length * np.sum(taper ** 2))

    if complex_record:
        frequencies = np.fft.fftshift(np.fft.fftfreq(length, 1.0 / sample_rate))
        power = np.fft.fftshift(power)
    else:
        frequencies = np.fft.rfftfreq(length, 1.0 / sample_rate)
        power[1:length // 2] *= 2.0
    return frequencies, power, resolution, count


# ------------------------------------------------------------------------------
# ACLR
# ------------------------------------------------------------------------------

def check_band(center_hz, sample_rate, complex_record, offset_hz):
    low = center_hz - offset_hz - half_span()
    high = center_hz + offset_hz + half_span()
    band = (-sample_rate / 2, sample_rate / 2) if complex_record else (0.0, sample_rate / 2)
    if not np.isfinite(center_hz) or low < band[0] or high > band[1]:
        kind = "complex" if complex_record else "real"
        raise ValueError(
            f"channels at {center_hz / 1e6:g} MHz +- {offset_hz / 1e6:g} MHz span "
            f"{low / 1e6:.3f} to {high / 1e6:.3f} MHz, outside the {band[0] / 1e6:g} to "
            f"{band[1] / 1e6:g} MHz band of a {kind} record at {sample_rate / 1e6:g} MHz")


def aclr(record, sample_rate, center_hz, offset_hz=OFFSET_HZ):
    """Adjacent channel leakage at offset_hz each side of center_hz.

    Each channel's power is the spectrum weighted by the root-raised-cosine
    filter (roll-off 0.22, 3.84 MHz) centred on it. lower and upper are in the
    record's own frequency axis: for a real IF record the lower sideband
    mixer output turns them round at RF, and for an envelope about the LO
    they are the RF sides. Powers are mean squares in the record's units.
    """
    if not (np.isfinite(offset_hz) and offset_hz >= 2 * half_span()):
        raise ValueError(f"adjacent channels at {offset_hz / 1e6:g} MHz overlap the main "
                         f"channel, whose filter spans {2 * half_span() / 1e6:.3f} MHz")
    record = check_record(record, sample_rate)
    check_band(center_hz, sample_rate, np.iscomplexobj(record), offset_hz)
    frequencies, power, resolution, count = spectrum(record, sample_rate)

    powers = {side: float(np.sum(power * filter_power(frequencies - center_hz - shift)))
              for side, shift in (("main", 0.0), ("lower", -offset_hz), ("upper", offset_hz))}
    if not powers["main"] > 0:
        raise ValueError(f"no power in the channel at {center_hz / 1e6:g} MHz")

    with np.errstate(divide="ignore"):
        lower = 10 * math.log10(powers["lower"] / powers["main"]) if powers["lower"] > 0 else -np.inf
        upper = 10 * math.log10(powers["upper"] / powers["main"]) if powers["upper"] > 0 else -np.inf
    return {
        "lower_dbc": lower,
        "upper_dbc": upper,
        "worst_dbc": max(lower, upper),
        "main_power": powers["main"],
        "lower_power": powers["lower"],
        "upper_power": powers["upper"],
        "resolution_hz": resolution,
        "segments": count,
    }


# ------------------------------------------------------------------------------
# Envelope records
# ------------------------------------------------------------------------------

def read_envelope(path, max_spread=1e-6):
    """Read time, real and imaginary columns; return (sample_rate, record).

    Lines starting with '#' and a header line starting with 'time' are skipped.
    """
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#") or fields[0].lower() == "time":
            continue
        if len(fields) != 3:
            raise ValueError(f"{path}: line {number} has {len(fields)} values, expected 3 "
                             "(time, real, imaginary)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: line {number}: not a number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, need at least 2")

    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: non-finite value")
    steps = np.diff(values[:, 0])
    if np.any(steps <= 0):
        raise ValueError(f"{path}: time is not strictly increasing")
    if (steps.max() - steps.min()) / steps.mean() > max_spread:
        raise ValueError(f"{path}: time step is not uniform")
    sample_rate = (len(steps)) / (values[-1, 0] - values[0, 0])
    return sample_rate, values[:, 1] + 1j * values[:, 2]


# ------------------------------------------------------------------------------
# Ideal DACs on the modulator's codes
# ------------------------------------------------------------------------------

def ideal_figures(samples=IDEAL_SAMPLES, seed=IDEAL_SEED, level=wcdma.DBFS_RMS,
                  offset_hz=OFFSET_HZ):
    """ACLR at fs/4 of the W-CDMA-like input, and of its codes through one
    ideal tap and through the ideal FIR of the design's unit counts."""
    fill = 2 * len(coefficients.UNIT_COUNTS)
    codes = wcdma.codes(samples + fill, seed, level).astype(float)
    return {
        "one_tap": aclr(codes[fill:], F_S, F_IF, offset_hz),
        "fir": aclr(coefficients.fir_output(codes)[fill:], F_S, F_IF, offset_hz),
        "source": aclr(wcdma.signal(samples, seed, level), F_S, F_IF, offset_hz),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ricfir.aclr",
        description="ACLR of the W-CDMA-like codes through ideal DACs, "
                    "or of an envelope record (time, real, imaginary).")
    parser.add_argument("record", nargs="?", help="envelope record; without it, the ideal DACs")
    parser.add_argument("--center", type=float, default=-F_IF,
                        help="channel centre in the record (Hz), default -fs/4")
    parser.add_argument("--offset", type=float, default=OFFSET_HZ,
                        help="adjacent channel offset (Hz), default 5 MHz")
    parser.add_argument("--samples", type=int, default=IDEAL_SAMPLES)
    parser.add_argument("--seed", type=int, default=IDEAL_SEED)
    parser.add_argument("--dbfs-rms", type=float, default=wcdma.DBFS_RMS)
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        if args.record:
            sample_rate, record = read_envelope(args.record)
            results = {"record": aclr(record, sample_rate, args.center, args.offset)}
        else:
            results = ideal_figures(args.samples, args.seed, args.dbfs_rms, args.offset)
    except ValueError as error:
        print(f"ricfir.aclr: {error}", file=sys.stderr)
        return 1

    for name, result in results.items():
        for key in ("lower_dbc", "upper_dbc", "worst_dbc"):
            print(f"{name}_{key} = {result[key]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
