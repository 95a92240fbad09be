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

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

SETTLE_SAMPLES = 512         # discarded before the first written code
DITHER         = 0.2         # uniform dither, peak, in quantizer steps
INITIAL_STATE  = 0.5         # uniform initial resonator state, peak
STABLE_LIMIT   = 6.0         # quantizer input beyond this is taken as unstable

# The fs/4 tone samples are A*sin(pi*n/2 + phase), so the even and odd samples
# feed two interleaved loops with constant inputs of size A*sin(phase) and
# A*cos(phase). At phase pi/4 both loops carry the same load. At phase 0 one of
# them idles, and the codes carry idle tones over 20 dB above the noise in the
# 20 to 60 MHz band. The dither decorrelates the quantization error from those
# constant inputs; it is shaped like that error and raises the noise in the
# notch by under 1 dB.
TONE_PHASE = np.pi / 4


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


def modulate(signal, seed):
    """Return (codes, quantizer_input) for a full-scale-1 input sequence.

    The lowpass prototype is the second-order loop with delaying integrators
    and feedback gains 1 and 2, so NTF = (1 - z^-1)^2 and STF = z^-2. Every
    z^-1 is replaced by -z^-2, which turns each integrator into the resonator
    -z^-2 / (1 + z^-2). The bandpass loop then has NTF = (1 + z^-2)^2, a double
    notch at fs/4, and STF = z^-4.
    """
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
        state_first = -first[n] - (inputs[n] - codes[n])
        state_second = -second[n] - (first[n] - 2 * codes[n])
        first.append(state_first)
        second.append(state_second)

        inputs.append(float(signal[n]))
        codes.append(quantize(state_second + dither[n]))
        quantizer_input[n] = state_second

    return np.array(codes[2:], dtype=np.int8), quantizer_input


# ------------------------------------------------------------------------------
# Tone generator
# ------------------------------------------------------------------------------

def tone_amplitude(dbfs):
    return 10.0 ** (dbfs / 20.0)


def stable_codes(signal, seed, level):
    """Codes of signal, raising UnstableError where the loop left its range.
    level names the input in the message."""
    codes, quantizer_input = modulate(signal, seed)

    peak = np.max(np.abs(quantizer_input))
    if not np.isfinite(peak) or peak > STABLE_LIMIT:
        raise UnstableError(
            f"modulator unstable at {level}: quantizer input reached {peak:.2f}")

    return codes


def tone(dbfs, samples, seed, settle=SETTLE_SAMPLES):
    """Codes of an fs/4 sine at dbfs (full scale = amplitude 1), in steady state."""
    n = np.arange(settle + samples)
    signal = tone_amplitude(dbfs) * np.sin(np.pi * n / 2 + TONE_PHASE)
    return stable_codes(signal, seed, f"{dbfs} dBFS")[settle:]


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
