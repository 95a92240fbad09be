# ==============================================================================
# wcdma.py  W-CDMA-like test signal at fs/4 and its codes
# ==============================================================================

import argparse
import shlex
import sys
from fractions import Fraction

import numpy as np

from ricfir import F_S, modulator

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CHIP_RATE     = 3.84e6
ROLL_OFF      = 0.22
PULSE_CHIPS   = 17       # pulse span each side of its centre, in chips
PULSE_BETA    = 5.0      # Kaiser taper of the truncated pulse
DBFS_RMS      = -9.0
CHIP_STREAM   = 3840     # keeps the chip draws apart from the modulator's dither
ENERGY_POINTS = 256      # per chip, for the pulse energy integral

# The pulse is cut at +-17 chips. A hard cut leaves sidelobes near -70 dBc in
# the adjacent channels, so the cut pulse is tapered by a Kaiser window, which
# puts them under -90 dBc at the cost of a slightly wider transition band.


# ------------------------------------------------------------------------------
# Pulse
# ------------------------------------------------------------------------------

def rrc_pulse(chips, roll_off=ROLL_OFF):
    """Root-raised-cosine impulse response at times given in chips, peak 1 - a + 4a/pi."""
    t = np.asarray(chips, dtype=float)
    a = roll_off
    four = 4.0 * a * t
    with np.errstate(divide="ignore", invalid="ignore"):
        pulse = ((np.sin(np.pi * t * (1 - a)) + four * np.cos(np.pi * t * (1 + a)))
                 / (np.pi * t * (1 - four ** 2)))

    # removable singularities at t = 0 and |t| = 1/(4a)
    pulse = np.where(np.abs(t) < 1e-9, 1 - a + 4 * a / np.pi, pulse)
    edge = a / np.sqrt(2) * ((1 + 2 / np.pi) * np.sin(np.pi / (4 * a))
                             + (1 - 2 / np.pi) * np.cos(np.pi / (4 * a)))
    return np.where(np.abs(np.abs(four) - 1) < 1e-9, edge, pulse)


def shaped_pulse(chips):
    """The truncated, tapered pulse used for every chip."""
    t = np.asarray(chips, dtype=float)
    inside = np.clip(1.0 - (t / PULSE_CHIPS) ** 2, 0.0, None)
    taper = np.i0(PULSE_BETA * np.sqrt(inside)) / np.i0(PULSE_BETA)
    return np.where(np.abs(t) <= PULSE_CHIPS, rrc_pulse(t) * taper, 0.0)


def pulse_energy():
    """Integral of the squared pulse over time, in chip periods."""
    t = np.arange(-PULSE_CHIPS * ENERGY_POINTS, PULSE_CHIPS * ENERGY_POINTS + 1) / ENERGY_POINTS
    return float(np.sum(shaped_pulse(t) ** 2) / ENERGY_POINTS)


# ------------------------------------------------------------------------------
# Complex baseband
# ------------------------------------------------------------------------------

def chip_ratio(sample_rate):
    """Chips per sample as an exact fraction."""
    ratio = Fraction(CHIP_RATE) / Fraction(sample_rate)
    if ratio <= 0 or ratio >= Fraction(1, 2):
        raise ValueError(f"sample rate {sample_rate:g} Hz is below twice the chip rate")
    return ratio


def chips(count, seed):
    """The first count QPSK chips of seed, of unit magnitude.

    Chip i is centred at i - PULSE_CHIPS chip periods from the first sample
    of baseband() with the same seed, and a longer draw extends a shorter one.
    """
    rng = np.random.default_rng([CHIP_STREAM, seed])
    bits = np.where(rng.random(size=(count, 2)) < 0.5, -1.0, 1.0)
    return (bits[:, 0] + 1j * bits[:, 1]) / np.sqrt(2)


def chip_count(samples, sample_rate=F_S):
    """Chips under a baseband() record of samples, pulse spans included."""
    ratio = chip_ratio(sample_rate)
    last = ((samples - 1) * ratio.numerator) // ratio.denominator
    return int(last) + 2 * PULSE_CHIPS + 1


def baseband(samples, seed, sample_rate=F_S):
    """QPSK chips through the pulse, evaluated at each sample instant, mean power 1.

    fs is not a whole multiple of the chip rate, so the pulse train is
    evaluated at the exact sample instants rather than resampled from a
    chip-rate grid. Chip k is centred at k chip periods and sample n sits at
    n * ratio chips, with ratio = 768/50675 at fs = 253.375 MHz held as an
    exact fraction, so the timing does not drift over a long record. Chips
    start a pulse span before the first sample, so the record is stationary
    from its first sample.
    """
    if samples < 1:
        raise ValueError("samples must be positive")
    ratio = chip_ratio(sample_rate)

    n = np.arange(samples, dtype=np.int64)
    whole, rest = np.divmod(n * ratio.numerator, ratio.denominator)

    # the sample phases against the chips repeat, so the pulse is evaluated once per phase
    phases, phase_index = np.unique(rest, return_inverse=True)
    fraction = phases / ratio.denominator

    first = -PULSE_CHIPS
    symbols = chips(chip_count(samples, sample_rate), seed)

    envelope = np.zeros(samples, dtype=complex)
    for offset in range(-PULSE_CHIPS, PULSE_CHIPS + 1):
        chip = whole + offset
        envelope += symbols[chip - first] * shaped_pulse(fraction - offset)[phase_index]

    # mean power of a pulse train with unit-power chips is the pulse energy per chip
    return envelope / np.sqrt(pulse_energy())


# ------------------------------------------------------------------------------
# fs/4 signal and codes
# ------------------------------------------------------------------------------

def target_rms(dbfs_rms):
    """rms of a sine of amplitude 10^(dbfs/20), the level that dbfs_rms names."""
    return modulator.tone_amplitude(dbfs_rms) / np.sqrt(2.0)


def full_signal(samples, seed, dbfs_rms, settle):
    """Input sequence of settle + samples, scaled on its last samples."""
    envelope = baseband(settle + samples, seed)
    carrier = np.array([1, 1j, -1, -1j])[np.arange(settle + samples) % 4]
    real = np.real(envelope * carrier)
    rms = np.sqrt(np.mean(real[settle:] ** 2))
    return real * (target_rms(dbfs_rms) / rms)


def signal(samples, seed, dbfs_rms=DBFS_RMS, settle=modulator.SETTLE_SAMPLES):
    """Real fs/4 input at fs, aligned with codes() of the same arguments.

    The returned record has exactly the rms of a sine at dbfs_rms dBFS (full
    scale = amplitude 1, as modulator.tone).
    """
    return full_signal(samples, seed, dbfs_rms, settle)[settle:]


def code_chips(samples, seed, settle=modulator.SETTLE_SAMPLES):
    """Every chip under codes() of the same arguments, settling included."""
    return chips(chip_count(settle + samples), seed)


def codes(samples, seed, dbfs_rms=DBFS_RMS, settle=modulator.SETTLE_SAMPLES):
    """int8 codes -1, 0, +1 at fs of the modulated signal, in steady state.

    Code n carries signal n - 4 (the modulator's STF is z^-4).
    """
    real = full_signal(samples, seed, dbfs_rms, settle)
    return modulator.stable_codes(real, seed, f"{dbfs_rms} dBFS rms")[settle:]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(
        prog="python -m ricfir.wcdma",
        description="Write the 3-level codes of the W-CDMA-like fs/4 signal, one a line.")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--dbfs-rms", type=float, default=DBFS_RMS)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    if args.samples < 1:
        parser.error("--samples must be positive")

    try:
        output = codes(args.samples, args.seed, args.dbfs_rms)
    except modulator.UnstableError as error:
        print(f"ricfir.wcdma: {error}", file=sys.stderr)
        return 1

    command = shlex.join(["python", "-m", "ricfir.wcdma"] + argv)
    modulator.write_codes(args.out, output, command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
