# ==============================================================================
# modulator.py  Fourth-order 1.5-bit bandpass sigma-delta modulator
# ==============================================================================
#
# Reference: A CMOS Sigma-Delta Digital Intermediate Frequency to Radio
# Frequency Transmitter, sections 2.2 and 3.2 (Table 3.3).

import argparse
import shlex
import sys

import numpy as np

from ricfir import F_S

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

SETTLE_SAMPLES = 512         # discarded before the first written code
DITHER         = 0.2         # uniform dither, peak, in quantizer steps
INITIAL_STATE  = 0.5         # uniform initial resonator state, peak
STABLE_LIMIT   = 6.0         # quantizer input beyond this is taken as unstable
RESONATOR      = 7 / 128     # local resonator feedback g of the prototype
INBAND_HALF    = 1.92e6      # half the channel, for the in-band SQNR

# The fs/4 tone samples are A*sin(pi*n/2 + phase), so the even and odd samples
# feed two interleaved loops with constant inputs of size A*sin(phase) and
# A*cos(phase). At phase 0 one of them idles, and the codes carry idle tones
# over 20 dB above the noise in the 20 to 60 MHz band. The dither decorrelates
# the quantization error from those constant inputs and is shaped like it.
#
# The loop has no zero at fs/4, so a constant input within about 0.01 of half
# a step locks it into a period-4 or period-8 pattern with no noise in the
# band, which the dither cannot break. At phase pi/4 a -3 dBFS tone puts 0.5006
# on both loops and locks within a few thousand samples. The phase is set to
# 7 pi/32, which keeps every test level's inputs at least 0.045 from half a
# step and the two loads within 1.7 dB of each other.
TONE_PHASE = 7 * np.pi / 32


class UnstableError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def quantize(value):
    if value > 0.5:
        return 1
    if value < -0.5:
        return -1
    return 0


def modulate(signal, seed, resonator=None):
    """Return (codes, quantizer_input) for a full-scale-1 input sequence.

    The lowpass prototype is the second-order loop with a delaying second
    integrator x2 (the quantizer input), a first integrator x1 that takes the
    new x2 through the resonator feedback g, and code feedback gains 1 - g
    and 2 - g:

        x2[k] = x2[k-1] + x1[k-1] - (2 - g) v[k-1]
        x1[k] = x1[k-1] + u[k-1] - (1 - g) v[k-1] - g x2[k]

    so NTF = 1 - (2 - g) w^-1 + w^-2, with its zero pair on the unit circle
    at cos(theta) = 1 - g/2, and STF = w^-2. Every w^-1 is replaced by -z^-2,
    which turns each integrator into the resonator -z^-2 / (1 + z^-2). The
    bandpass loop then has NTF = 1 + (2 - g) z^-2 + z^-4, zeros at
    fs/4 +- notch_offset(g), and STF = z^-4. g = 0 is the double notch at fs/4.
    """
    g = RESONATOR if resonator is None else resonator
    rng = np.random.default_rng(seed)
    signal = np.asarray(signal, dtype=float)
    count = len(signal)

    first = list(rng.uniform(-INITIAL_STATE, INITIAL_STATE, 2))
    second = list(rng.uniform(-INITIAL_STATE, INITIAL_STATE, 2))
    dither = rng.uniform(-DITHER, DITHER, count)

    inputs = [0.0, 0.0]
    codes = [0, 0]
    quantizer_input = np.empty(count)

    for n in range(count):
        state_second = -second[n] - (first[n] - (2 - g) * codes[n])
        state_first = -first[n] - (inputs[n] - (1 - g) * codes[n]) - g * state_second
        first.append(state_first)
        second.append(state_second)

        inputs.append(float(signal[n]))
        codes.append(quantize(state_second + dither[n]))
        quantizer_input[n] = state_second

    return np.array(codes[2:], dtype=np.int8), quantizer_input


# ------------------------------------------------------------------------------
# Noise transfer function
# ------------------------------------------------------------------------------

def ntf_taps(resonator=None):
    """NTF coefficients of z^0 .. z^-4."""
    g = RESONATOR if resonator is None else resonator
    return np.array([1.0, 0.0, 2.0 - g, 0.0, 1.0])


def notch_offset(resonator=None):
    """Offset (Hz) of the NTF zeros from fs/4, g = 4 sin^2(2 pi offset / fs)."""
    g = RESONATOR if resonator is None else resonator
    return F_S / (2 * np.pi) * np.arcsin(np.sqrt(g) / 2)


def ntf_zeros(resonator=None):
    """Zeros of the NTF in the z plane, sorted by angle."""
    zeros = np.roots(ntf_taps(resonator))
    return zeros[np.argsort(np.angle(zeros))]


def ntf_db(frequencies, resonator=None):
    """|NTF| (dB) at the given frequencies (Hz)."""
    taps = ntf_taps(resonator)
    phase = 2 * np.pi * np.outer(np.asarray(frequencies, dtype=float) / F_S, np.arange(len(taps)))
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(np.exp(-1j * phase) @ taps))


def error_power():
    """Quantization error and dither power, in squared steps, of the loop's
    error e = v - x2 with the quantizer inside its range."""
    return 1 / 12 + DITHER ** 2 / 3


def inband_sqnr_db(dbfs, half_band=INBAND_HALF, resonator=None, points=4000):
    """SQNR (dB) of an fs/4 tone at dbfs over fs/4 +- half_band, with white e.

    The noise counts both images of the band, fs/4 and -fs/4.
    """
    offsets = (np.arange(points) + 0.5) / points * 2 * half_band - half_band
    gain = 10 ** (ntf_db(F_S / 4 + offsets, resonator) / 10)
    noise = 2 * error_power() * gain.mean() * 2 * half_band / F_S
    return 10 * np.log10(tone_amplitude(dbfs) ** 2 / 2 / noise)


# ------------------------------------------------------------------------------
# Tone generator
# ------------------------------------------------------------------------------

def tone_amplitude(dbfs):
    return 10.0 ** (dbfs / 20.0)


def stable_codes(signal, seed, level, resonator=None):
    """Codes of signal, raising UnstableError where the loop left its range.
    level names the input in the message."""
    codes, quantizer_input = modulate(signal, seed, resonator)

    peak = np.max(np.abs(quantizer_input))
    if not np.isfinite(peak) or peak > STABLE_LIMIT:
        raise UnstableError(
            f"modulator unstable at {level}: quantizer input reached {peak:.2f}")

    return codes


def tone(dbfs, samples, seed, settle=SETTLE_SAMPLES, resonator=None):
    """Codes of an fs/4 sine at dbfs (full scale = amplitude 1), in steady state."""
    n = np.arange(settle + samples)
    signal = tone_amplitude(dbfs) * np.sin(np.pi * n / 2 + TONE_PHASE)
    return stable_codes(signal, seed, f"{dbfs} dBFS", resonator)[settle:]


def write_codes(path, codes, command):
    with open(path, "w") as stream:
        stream.write(f"# {command}\n")
        for code in codes:
            stream.write(f"{int(code)}\n")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(
        prog="python -m ricfir.modulator",
        description="Write the 3-level codes of an fs/4 tone, one a line.")
    parser.add_argument("--dbfs", type=float, required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    if args.samples < 1:
        parser.error("--samples must be positive")

    try:
        codes = tone(args.dbfs, args.samples, args.seed)
    except UnstableError as error:
        print(f"ricfir.modulator: {error}", file=sys.stderr)
        return 1

    command = shlex.join(["python", "-m", "ricfir.modulator"] + argv)
    write_codes(args.out, codes, command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
