#!/usr/bin/env python3
# ============================================================================
# study.py: notch placement, stable range and FIR sets
# ============================================================================

import argparse
import sys
from fractions import Fraction

import numpy as np

from ricfir import F_IF, F_S, aclr, coefficients, measure, modulator, wcdma

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CANDIDATES    = ("3/128", "1/32", "5/128", "3/64", "7/128", "1/16", "9/128",
                 "5/64", "11/128")
ACLR_SAMPLES  = 2 ** 17
ACLR_SEEDS    = (1, 2)
SQNR_SAMPLES  = 2 ** 17
SQNR_SEED     = 1
SQNR_DBFS     = -3.0
TONE_BINS     = 8          # each side of the tone, left out of the noise

STABLE_SEEDS   = (1, 2, 3, 4)
STABLE_SAMPLES = 2 ** 17
TONE_LEVELS    = np.arange(-3.0, 4.01, 0.25)
WCDMA_LEVELS   = np.arange(-9.0, 0.01, 0.5)

RECORD_SEED    = 7         # seed of the coefficient design's long run
RECORD_SAMPLES = 32768
LONG_SEEDS     = (1, 2, 3)
LONG_SAMPLES   = 2 ** 15
PASSBAND_HZ    = 1.92e6
GRID_POINTS    = 4000


# ----------------------------------------------------------------------------
# Error-feedback loop of an arbitrary NTF
# ----------------------------------------------------------------------------

# The one-sided reading (one zero at fs/4, one at fs/4 + fz) has no lowpass
# prototype, so it is run as error feedback with the loop's quantizer, dither
# and settling. Its STF is z^-4 as in the loop.
def feedback_codes(signal, seed, taps):
    rng = np.random.default_rng(seed)
    signal = np.asarray(signal, dtype=float)
    count = len(signal)
    order = len(taps) - 1

    errors = list(rng.uniform(-modulator.INITIAL_STATE, modulator.INITIAL_STATE, order))
    dither = rng.uniform(-modulator.DITHER, modulator.DITHER, count)
    inputs = np.concatenate([np.zeros(4), signal])
    codes = np.empty(count, dtype=np.int8)
    quantizer_input = np.empty(count)

    for n in range(count):
        value = inputs[n] + sum(taps[k] * errors[-k] for k in range(1, order + 1))
        codes[n] = modulator.quantize(value + dither[n])
        errors.append(codes[n] - value)
        quantizer_input[n] = value

    peak = np.max(np.abs(quantizer_input))
    if not np.isfinite(peak) or peak > modulator.STABLE_LIMIT:
        raise modulator.UnstableError(f"error feedback unstable: quantizer input {peak:.2f}")
    return codes


def one_sided_taps(offset):
    """NTF (1 + z^-2)(1 + 2 sin(2 pi offset / fs) z^-1 + z^-2)."""
    pair = [1.0, 2 * np.sin(2 * np.pi * offset / F_S), 1.0]
    return np.convolve([1.0, 0.0, 1.0], pair)


# ----------------------------------------------------------------------------
# Notch table
# ----------------------------------------------------------------------------

def loop_codes(signal, seed, loop):
    kind, value = loop
    if kind == "resonator":
        return modulator.stable_codes(signal, seed, "study", value)
    return feedback_codes(signal, seed, one_sided_taps(value))


def worse_aclr(loop, seed, samples=ACLR_SAMPLES, level=wcdma.DBFS_RMS,
               units=coefficients.UNIT_COUNTS):
    fill = 2 * len(units)
    settle = modulator.SETTLE_SAMPLES
    real = wcdma.full_signal(samples + fill, seed, level, settle)
    codes = loop_codes(real, seed, loop)[settle:].astype(float)
    return aclr.aclr(coefficients.fir_output(codes, units)[fill:], F_S, F_IF)


def measured_sqnr(codes, dbfs, half_band=modulator.INBAND_HALF):
    """In-band SQNR (dB) of an fs/4 tone from a Blackman-Harris spectrum."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes * aclr.window(len(codes)))) ** 2
    bins = np.arange(len(power))
    centre = len(codes) // 4
    band = np.abs(bins - centre) * F_S / len(codes) <= half_band
    tone = np.abs(bins - centre) <= TONE_BINS
    noise = power[band & ~tone].mean() * band.sum()
    return 10 * np.log10(power[tone].sum() / noise)


def sqnr(loop):
    settle = modulator.SETTLE_SAMPLES
    n = np.arange(settle + SQNR_SAMPLES)
    signal = modulator.tone_amplitude(SQNR_DBFS) * np.sin(np.pi * n / 2 + modulator.TONE_PHASE)
    return measured_sqnr(loop_codes(signal, SQNR_SEED, loop)[settle:], SQNR_DBFS)


def notch_table():
    rows = [("Today, (1 + z^-2)^2", ("resonator", 0.0), "0", 0.0)]
    for text in CANDIDATES:
        g = float(Fraction(text))
        rows.append((f"Pair at fs/4 +- fz, g = {text}", ("resonator", g), text,
                     modulator.notch_offset(g)))
    for text in ("3/64", "1/16", "5/64"):
        offset = modulator.notch_offset(float(Fraction(text)))
        rows.append(("One zero at fs/4, one at fs/4 + fz", ("one-sided", offset), "",
                     offset))

    print("=====================================  ======  =====  ============  ============"
          "  ============  ==========  ==========")
    print("Loop                                   g       fz     Seed 1        Seed 1      "
          "  Seed 2        SQNR        SQNR")
    print("                                               (MHz)  lower/upper   worse (dBc) "
          "  worse (dBc)   meas. (dB)  calc. (dB)")
    print("=====================================  ======  =====  ============  ============"
          "  ============  ==========  ==========")
    for label, loop, g, offset in rows:
        first, second = (worse_aclr(loop, seed) for seed in ACLR_SEEDS)
        calculated = (f"{modulator.inband_sqnr_db(SQNR_DBFS, resonator=loop[1]):10.1f}"
                      if loop[0] == "resonator" else "      none")
        print(f"{label:37}  {g:6}  {offset / 1e6:5.2f}  "
              f"{first['lower_dbc']:5.1f}/{first['upper_dbc']:5.1f}  "
              f"{first['worst_dbc']:12.2f}  {second['worst_dbc']:12.2f}  "
              f"{sqnr(loop):10.1f}  {calculated}", flush=True)
    print("=====================================  ======  =====  ============  ============"
          "  ============  ==========  ==========")


# ----------------------------------------------------------------------------
# Stable range
# ----------------------------------------------------------------------------

def locked(codes, tail=4096):
    """True where the last codes repeat with a period of 64 or less."""
    codes = codes[-tail:]
    return any(np.array_equal(codes[period:], codes[:-period]) for period in range(1, 65))


def tone_run(dbfs, seed, g):
    n = np.arange(STABLE_SAMPLES)
    signal = modulator.tone_amplitude(dbfs) * np.sin(np.pi * n / 2 + modulator.TONE_PHASE)
    codes, quantizer_input = modulator.modulate(signal, seed, g)
    return np.max(np.abs(quantizer_input)), locked(codes)


def wcdma_run(dbfs_rms, seed, g):
    real = wcdma.full_signal(STABLE_SAMPLES, seed, dbfs_rms, modulator.SETTLE_SAMPLES)
    codes, quantizer_input = modulator.modulate(real, seed, g)
    return np.max(np.abs(quantizer_input)), locked(codes)


def stability_table(resonators):
    for name, levels, run in (("fs/4 tone (dBFS)", TONE_LEVELS, tone_run),
                              ("W-CDMA-like rms (dBFS)", WCDMA_LEVELS, wcdma_run)):
        print(f"{name}: largest quantizer input over seeds "
              f"{', '.join(map(str, STABLE_SEEDS))}, {STABLE_SAMPLES} samples each "
              "(L: a seed locked)")
        for g in resonators:
            cells = []
            for level in levels:
                results = [run(level, seed, g) for seed in STABLE_SEEDS]
                worst = max(peak for peak, _ in results)
                mark = "L" if any(lock for _, lock in results) else ""
                cells.append(f"{level:g}:{worst:.2f}{mark}" if worst <= modulator.STABLE_LIMIT
                             else f"{level:g}:unstable")
                if worst > modulator.STABLE_LIMIT:
                    break
            print(f"  g = {g:.6g}: " + "  ".join(cells), flush=True)


# ----------------------------------------------------------------------------
# FIR unit sets
# ----------------------------------------------------------------------------

def band_grid():
    """IF offsets from fs/4 of the 20 to 60 MHz band, both sides, and NRZ weights."""
    low, high = measure.BAND_HZ
    step = (high - low) / GRID_POINTS
    side = low + (np.arange(GRID_POINTS) + 0.5) * step
    offsets = np.concatenate([-side, side])
    return offsets, np.sinc((F_IF + offsets) / F_S) ** 2


def ntf_weights(resonator=None):
    """Noise of a white loop error through the NTF, held NRZ."""
    offsets, nrz = band_grid()
    return offsets, nrz * 10 ** (modulator.ntf_db(F_IF + offsets, resonator) / 10)


def weighted_suppression(units, weights):
    return coefficients.band_suppression_db(units, weights)


def passband_db(units):
    return coefficients.response_db([PASSBAND_HZ], units)[0]


def long_suppression(units, seed, samples=LONG_SAMPLES):
    codes = modulator.tone(SQNR_DBFS, samples + coefficients.BENCH_SKIP, seed)
    return coefficients.suppression_db(codes, units, coefficients.BENCH_SKIP, samples)


def coefficient_study():
    weights = coefficients.record_noise(SQNR_DBFS, LONG_SAMPLES, RECORD_SEED)
    rounded = coefficients.quantize(coefficients.prototype(), coefficients.TOTAL_UNITS)
    unfloored = coefficients.quantize(coefficients.prototype(), coefficients.TOTAL_UNITS, 0)
    sets = {
        "Kaiser rounded with the floor": tuple(int(n) for n in rounded),
        "rounded without the floor": tuple(int(n) for n in unfloored),
        "optimised under the floor, droop held": coefficients.optimise(
            rounded, weights, droop_db=passband_db(rounded), edge_hz=PASSBAND_HZ)[0],
        "optimised under the floor, droop free": coefficients.optimise(rounded, weights)[0],
    }
    record = modulator.tone(SQNR_DBFS, RECORD_SAMPLES, RECORD_SEED)
    for name, units in sets.items():
        records = coefficients.suppression_records(record, units)
        print(f"{name}, {len(records)} records of {coefficients.BENCH_SAMPLES} samples, "
              f"seed {RECORD_SEED}: mean {records.mean():.2f} dB, standard deviation "
              f"{records.std():.2f} dB")

    for name, units in sets.items():
        figures = [worse_aclr(("resonator", None), seed, units=units)["worst_dbc"]
                   for seed in ACLR_SEEDS]
        print(f"{name}: {' '.join(map(str, units))} ({sum(units)} units)")
        print(f"  white error {weighted_suppression(units, ntf_weights()):.2f} dB, "
              f"record of seed {RECORD_SEED} {weighted_suppression(units, weights):.2f} dB, "
              "records of seeds " + ", ".join(
                  f"{seed} {long_suppression(units, seed):.2f}" for seed in LONG_SEEDS)
              + f" dB, droop at {PASSBAND_HZ / 1e6:g} MHz {passband_db(units):.2f} dB, "
              f"at 5 MHz {coefficients.response_db([5e6], units)[0]:.2f} dB, ACLR "
              + ", ".join(f"{figure:.2f}" for figure in figures) + " dBc", flush=True)
    prototype = coefficients.prototype()
    print(f"unrounded Kaiser prototype: white error "
          f"{weighted_suppression(prototype, ntf_weights()):.2f} dB, record of seed "
          f"{RECORD_SEED} {weighted_suppression(prototype, weights):.2f} dB")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="benches/modulator/study.py",
        description="Tables of the modulator's notch placement, stable range and FIR sets.")
    parser.add_argument("study", choices=("notches", "stability", "coefficients"))
    parser.add_argument("--resonator", action="append", type=Fraction,
                        help="g of a loop in the stability table (repeatable)")
    args = parser.parse_args(argv)

    try:
        if args.study == "notches":
            notch_table()
        elif args.study == "stability":
            stability_table([float(g) for g in args.resonator or
                             (Fraction(0), Fraction(modulator.RESONATOR))])
        else:
            coefficient_study()
    except (modulator.UnstableError, measure.MeasureError, ValueError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
