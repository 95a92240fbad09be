# ==============================================================================
# vga.py  Measurements of the RF VGA benches
# ==============================================================================

import argparse
import math
import sys

import numpy as np

from ricfir import F_CARRIER, F_IF, coefficients, measure, modulator
from ricfir.measure import MeasureError

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

INPUT  = ("v(in_p)", "v(in_n)")
OUTPUT = ("v(out_p)", "v(out_n)")

BAND_HZ          = measure.BAND_HZ  # noise band, offset from the carrier
MIN_BAND_POINTS  = 5                # noise points on each side at least
FIR_FILL         = 2 * (coefficients.TAPS - 1)
RESIDUAL_SAMPLES = 2 ** 16
RESIDUAL_DBFS    = -3.0
RESIDUAL_SEED    = 1                # the seed of the committed -3 dBFS record
MIN_INPUT_STEP_DB = 3.0            # rise of the VGA's input in the larger run

# Carrier of a current source between the DAC tank nodes, as a share of IT,
# for the held full-scale code switched by a square LO: the fs/4 fundamental
# of +1, 0, -1, 0 (0.900), 2/pi of it in each sideband, and one half, because
# the quad's IT steered from one node to the other equals IT/2 between them.
CARRIER_SHARE = 4 / math.pi * math.sin(math.pi / 4) * 2 / math.pi / 2


# ------------------------------------------------------------------------------
# Large-signal gain at the carrier
# ------------------------------------------------------------------------------

def carrier_bin(periods):
    return measure.CARRIER_HARMONIC * periods


def differential(record, t0, periods, pair):
    """v(plus) - v(minus) on the window grid."""
    plus, minus = pair
    return record.window(record[plus] - record[minus], t0, periods)


def carrier_phasor(record, t0, periods, pair):
    """Complex peak amplitude (V) of the carrier in v(plus) - v(minus)."""
    samples = differential(record, t0, periods, pair)
    return complex(measure.spectrum(samples)[carrier_bin(periods)])


def checked_carrier(record, t0, periods, pair):
    phasor = carrier_phasor(record, t0, periods, pair)
    dbm = float(measure.power_dbm(phasor))
    if not dbm > measure.MIN_CARRIER_DBM:
        raise MeasureError(
            f"{record.path}: no carrier above {measure.MIN_CARRIER_DBM:.0f} dBm "
            f"at {F_CARRIER / 1e6:.3f} MHz in {pair[0]} - {pair[1]} ({dbm:.1f} dBm)")
    return phasor


def large_signal_figures(nominal, large, t0, periods):
    """Figures of the VGA at nominal drive and at a larger drive.

    nominal and large are records of in_p, in_n, out_p and out_n over the same
    window. The compression is the drop of the carrier gain from the nominal
    to the large drive, and the input step is the rise of the carrier at the
    VGA's input between them.
    """
    def carriers(record):
        return (checked_carrier(record, t0, periods, INPUT),
                checked_carrier(record, t0, periods, OUTPUT))

    source, output = carriers(nominal)
    source_large, output_large = carriers(large)
    gain = 20 * math.log10(abs(output) / abs(source))
    gain_large = 20 * math.log10(abs(output_large) / abs(source_large))
    peak = np.max(np.abs(differential(nominal, t0, periods, OUTPUT)))

    figures = {
        "gain_db":         gain,
        "gain_large_db":   gain_large,
        "compression_db":  gain - gain_large,
        "carrier_dbm":     float(measure.power_dbm(output)),
        "dac_carrier_dbm": float(measure.power_dbm(source)),
        "input_step_db":   20 * math.log10(abs(source_large) / abs(source)),
        "peak_ratio":      float(peak / abs(output)),
    }
    measure.check_finite(figures, nominal.path)
    return figures


def check_input_step(figures, least=MIN_INPUT_STEP_DB):
    """Refuse a compression figure whose larger run raised the VGA's input by
    less than least dB, because it would judge a lighter drive."""
    if not figures["input_step_db"] >= least:
        raise MeasureError(
            f"the larger run raised the VGA's input by {figures['input_step_db']:.2f} dB, "
            f"under the {least:g} dB that the compression figure needs")


# ------------------------------------------------------------------------------
# Noise density in the band either side of the carrier
# ------------------------------------------------------------------------------

def band_density(frequencies, density, center=F_CARRIER, band=BAND_HZ):
    """Mean noise power density (V^2/Hz) over the band on both sides of center.

    density is the output noise in V/sqrt(Hz) at each frequency, as .noise
    writes it. Each side of the band must hold MIN_BAND_POINTS points or more.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.ndim != 1:
        raise MeasureError("noise record: frequency and density differ in length")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("noise record: density is not a finite, positive number")

    offset = frequencies - center
    low, high = band
    sides = [(offset >= low) & (offset <= high), (offset <= -low) & (offset >= -high)]
    for side, name in zip(sides, ("upper", "lower")):
        if np.count_nonzero(side) < MIN_BAND_POINTS:
            raise MeasureError(
                f"noise record: {np.count_nonzero(side)} points in the {name} band, "
                f"need {MIN_BAND_POINTS}")
    inside = sides[0] | sides[1]
    return float(np.mean(density[inside] ** 2))


def density_dbc_hz(power_density, carrier_amplitude):
    """Noise density (V^2/Hz) against a carrier of the given peak amplitude."""
    if not carrier_amplitude > 0:
        raise MeasureError(f"carrier amplitude {carrier_amplitude} V, expected a "
                           "positive number")
    if not power_density > 0:
        raise MeasureError(f"noise density {power_density} V^2/Hz, expected a "
                           "positive number")
    return 10 * math.log10(power_density / (carrier_amplitude ** 2 / 2))


def read_noise(path):
    """Frequency and density columns of a wrdata file of a .noise run."""
    try:
        values = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read the noise record ({error})") from None
    if values.shape[0] < 2 or values.shape[1] != 2:
        raise MeasureError(f"{path}: expected two columns of frequency and density, "
                           f"found {values.shape[1]} columns in {values.shape[0]} rows")
    return values[:, 0], values[:, 1]


# ------------------------------------------------------------------------------
# Residual quantization noise of the ideal FIR
# ------------------------------------------------------------------------------

def fir_residual_dbc_hz(codes, units=coefficients.UNIT_COUNTS, fill=FIR_FILL):
    """Noise density in the band against the carrier, ideal FIR output held at fs.

    The first fill outputs, while the delay line fills, are left out, and the
    record is cut to whole IF periods.
    """
    codes = np.asarray(codes)
    output = coefficients.fir_output(codes, units)[fill:]
    output = output[:len(output) - len(output) % 4]
    if len(output) < 4 or not measure.resolves_band(F_IF / (len(output) // 4)):
        raise MeasureError(f"{len(codes)} codes are too few to resolve the noise band")
    carrier, lower, upper, _ = measure.nrz_band(output)
    if not carrier > 0:
        raise MeasureError("the FIR output holds no carrier")
    width = 2 * (BAND_HZ[1] - BAND_HZ[0])
    return 10 * math.log10((lower + upper) / carrier / width)


def long_residual_dbc_hz(samples=RESIDUAL_SAMPLES, dbfs=RESIDUAL_DBFS,
                         seed=RESIDUAL_SEED):
    codes = modulator.tone(dbfs, samples + FIR_FILL, seed)
    return fir_residual_dbc_hz(codes)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m ricfir.vga",
        description="Residual quantization noise of the ideal FIR in the "
                    "20 to 60 MHz band, against the carrier.")
    parser.add_argument("--codes", help="code file; a long modulator record if left out")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        if args.codes:
            figure = fir_residual_dbc_hz(measure.read_codes(args.codes))
        else:
            figure = long_residual_dbc_hz()
    except MeasureError as error:
        print(f"ricfir.vga: {error}", file=sys.stderr)
        return 1
    print(f"fir_residual_dbc_hz = {figure:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
