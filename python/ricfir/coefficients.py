# ==============================================================================
# coefficients.py  Tap weights of the 20-tap semi-digital FIR
# ==============================================================================
#
# Reference: A CMOS Sigma-Delta Digital Intermediate Frequency to Radio
# Frequency Transmitter, section 3.3 (equation 3.16 and the window choice).

import argparse
import shlex
import sys

import numpy as np

from ricfir import F_IF, F_S, measure, modulator

# ------------------------------------------------------------------------------
# Design settings
# ------------------------------------------------------------------------------

TAPS          = 20
KAISER_BETA   = 3.0     # window of section 3.3
CUTOFF        = 0.06    # cycles per -z^-2 step, -6 dB at 7.6 MHz from fs/4
TOTAL_UNITS   = 270
MIN_UNITS     = 2       # 48 um^2 of gate at least in every tap
UNIT_RANGE    = (210, 420)
MAX_UNITS     = 512

UNIT_W        = 24e-6   # two fingers of 12 um on one shared drain
UNIT_L        = 4e-6
UNIT_FINGERS  = 2
OUTER_DIFF    = 0.34e-6 # source extension of an end finger (kit z1)
INNER_DIFF    = 0.38e-6 # shared diffusion between fingers (kit z2)

BENCH_SKIP    = 48      # codes that fill the delay line before the record
BENCH_SAMPLES = 64

SEARCH_DBFS    = -3.0   # tone of the search record
SEARCH_SEED    = 7
SEARCH_SAMPLES = 32768
SEARCH_STEPS   = (1, 2) # units moved between two tap pairs

# ------------------------------------------------------------------------------
# Unit counts
# ------------------------------------------------------------------------------

# Units of tap k = 0..19, H(z) = sum n_k (-z^-2)^k. These are the output of
# design_units() with the settings above and must be kept equal to it. The
# Kaiser window is rounded to whole units with the 2-unit floor, then units
# are moved between symmetric tap pairs while the suppression on the search
# record rises. The floor, not the window, limits the suppression. On long
# records the unrounded window gives about 49.6 dB, rounding without the
# floor 44.1 dB and the rounded window with the floor 38.4 dB.
UNIT_COUNTS = (2, 2, 3, 5, 8, 13, 19, 24, 28, 31,
               31, 28, 24, 19, 13, 8, 5, 3, 2, 2)


# Out-of-band suppression of these units at IF on the committed -3 dBFS tone
# (codes 48 to 111, as the whole-circuit testbench records them), with the edge
# bins of the band weighted by their overlap with it. Over the 511 back-to-back
# records of a 32768-sample run at seed 7 the mean is RECORDS_MEAN_DB.
DESIGN_SUPPRESSION_DB = 43.15
RECORDS_MEAN_DB       = 41.74


def unit_counts():
    return UNIT_COUNTS


# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

def prototype(taps=TAPS, cutoff=CUTOFF, beta=KAISER_BETA):
    """Kaiser-windowed sinc lowpass in the -z^-2 domain, normalized to sum 1."""
    position = np.arange(taps) - (taps - 1) / 2
    weights = np.sinc(2 * cutoff * position) * np.kaiser(taps, beta)
    return weights / weights.sum()


def quantize(weights, total, minimum=MIN_UNITS):
    """Round weights to whole units with the given sum and floor.

    The scale is searched by bisection because the floor and the rounding
    both move the sum. Symmetric taps move in pairs, so the total must be even.
    """
    weights = np.asarray(weights, dtype=float)
    low, high = 0.0, 4.0 * total
    for _ in range(200):
        scale = (low + high) / 2
        units = np.maximum(np.round(weights * scale), minimum).astype(int)
        if units.sum() == total:
            return units
        if units.sum() > total:
            high = scale
        else:
            low = scale
    raise ValueError(f"no rounding of the weights sums to {total} units")


def record_noise(dbfs=SEARCH_DBFS, samples=SEARCH_SAMPLES, seed=SEARCH_SEED):
    """Offsets from fs/4 and NRZ-held code power of the 20 to 60 MHz band."""
    codes = modulator.tone(dbfs, samples, seed).astype(float)
    power = np.abs(np.fft.rfft(codes)) ** 2
    offsets = np.fft.rfftfreq(samples, 1 / F_S) - F_IF
    low, high = measure.BAND_HZ
    band = (np.abs(offsets) >= low) & (np.abs(offsets) <= high)
    return offsets[band], power[band] * np.sinc((F_IF + offsets[band]) / F_S) ** 2


def band_suppression_db(units, noise):
    """Suppression (dB) of the ideal FIR on the noise of record_noise()."""
    offsets, power = noise
    gain = 10 ** (response_db(offsets, units) / 10)
    return 10 * np.log10(power.sum() / (power * gain).sum())


def optimise(start, noise, floor=MIN_UNITS, droop_db=None, edge_hz=1.92e6):
    """Move units between symmetric tap pairs while the suppression rises.

    Steps of SEARCH_STEPS units are tried from every pair to every other,
    and the first that raises the suppression is taken, until none does. A
    step that leaves a tap under the floor is skipped, and so is one whose
    gain at edge_hz falls under droop_db when that is given. Returns the
    units and their suppression.
    """
    half = np.array(start[:len(start) // 2], dtype=int)

    # A symmetric set has the amplitude 2 sum n_k cos(theta (k - 9.5)) over
    # the first half, so the search works on real products of half the size.
    centre = np.arange(len(half)) - (len(start) - 1) / 2
    cosines = 2 * np.cos(4 * np.pi * np.outer(noise[0], centre) / F_S)
    edge = 2 * np.cos(4 * np.pi * edge_hz * centre / F_S)
    weight = noise[1]

    def figure(values):
        gain = (cosines @ values) ** 2 / (2 * values.sum()) ** 2
        return 10 * np.log10(weight.sum() / (weight * gain).sum())

    def droop(values):
        return 20 * np.log10(abs(edge @ values) / (2 * values.sum()))

    best = figure(half)
    improved = True
    while improved:
        improved = False
        for size in SEARCH_STEPS:
            for source in range(len(half)):
                for target in range(len(half)):
                    if source == target or half[source] - size < floor:
                        continue
                    trial = half.copy()
                    trial[source] -= size
                    trial[target] += size
                    if droop_db is not None and droop(trial) < droop_db:
                        continue
                    value = figure(trial)
                    if value > best + 1e-6:
                        half, best, improved = trial, value, True
    return tuple(int(n) for n in np.concatenate([half, half[::-1]])), float(best)


# The search holds no droop limit. Its set droops 0.02 dB more at 1.92 MHz
# than the rounded window and gives 0.2 dB better ACLR at 5 MHz, which is
# why it was kept over the droop-held one.
def design_units(total=TOTAL_UNITS, cutoff=CUTOFF, beta=KAISER_BETA, taps=TAPS):
    start = quantize(prototype(taps, cutoff, beta), total)
    return optimise(start, record_noise())[0]


def check_units(units):
    """Raise ValueError unless units meet the array constraints."""
    units = np.asarray(units)
    if len(units) != TAPS:
        raise ValueError(f"{len(units)} taps, expected {TAPS}")
    if np.any(units != units[::-1]):
        raise ValueError("taps are not symmetric")
    if units.min() < MIN_UNITS:
        raise ValueError(f"a tap holds {units.min()} units, at least {MIN_UNITS}")
    total = int(units.sum())
    if not UNIT_RANGE[0] <= total <= UNIT_RANGE[1] or total > MAX_UNITS:
        raise ValueError(f"{total} units in all, expected {UNIT_RANGE[0]} to "
                         f"{UNIT_RANGE[1]}")


# ------------------------------------------------------------------------------
# Response and figure of merit
# ------------------------------------------------------------------------------

def response_db(offsets_hz, units=UNIT_COUNTS):
    """Gain (dB) at fs/4 + offset, relative to the gain at fs/4."""
    units = np.asarray(units, dtype=float)
    k = np.arange(len(units))
    theta = 4 * np.pi * np.asarray(offsets_hz, dtype=float) / F_S
    gain = np.abs(np.exp(-1j * np.outer(theta, k)) @ units) / units.sum()
    return 20 * np.log10(gain)


def fir_output(codes, units=UNIT_COUNTS):
    """Summed unit currents: tap k sees code[n - 2k], negated where k is odd."""
    codes = np.asarray(codes, dtype=float)
    kernel = np.zeros(2 * len(units) - 1)
    kernel[::2] = np.asarray(units) * (-1.0) ** np.arange(len(units))
    return np.convolve(codes, kernel)[:len(codes)]


def suppression_db(codes, units=UNIT_COUNTS, skip=BENCH_SKIP,
                   samples=BENCH_SAMPLES):
    """Out-of-band suppression (dB) of the FIR at IF, as the bench measures it."""
    codes = np.asarray(codes)
    window = slice(skip, skip + samples)
    reference = measure.nrz_band(codes[window])[:3]
    output = measure.nrz_band(fir_output(codes, units)[window])[:3]
    return measure.suppression(reference, output)["oob_suppression_db"]


def suppression_records(codes, units=UNIT_COUNTS, samples=BENCH_SAMPLES,
                        fill=BENCH_SKIP):
    """Suppression of every whole record after the fill, back to back."""
    starts = range(fill, len(codes) - samples + 1, samples)
    return np.array([suppression_db(codes, units, start, samples)
                     for start in starts])


# ------------------------------------------------------------------------------
# Current-source array schematic
# ------------------------------------------------------------------------------

# Two fingers share the drain, so the source takes both outer diffusions.
# These are the kit's own pre-layout formulas for an even finger count.
def junctions(width=UNIT_W, fingers=UNIT_FINGERS):
    finger = width / fingers
    return {
        "as": finger * 2 * OUTER_DIFF,
        "ad": finger * INNER_DIFF / 2 * fingers,
        "ps": 2 * (finger * 2 + 2 * OUTER_DIFF),
        "pd": (finger + INNER_DIFF) * fingers,
    }


def spice_number(value, prefix):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[prefix]
    return f"{round(value / scale, 6):g}{prefix}"


def csarray_schematic(units=UNIT_COUNTS, command=""):
    """Text of xschem/csarray.sch: one unit-source bank a tap.

    The drain wiring is drawn in layout/csarray.tcl and its capacitance comes
    from the extracted netlist, so the schematic carries no wire load.
    """
    check_units(units)
    width = spice_number(UNIT_W, "u")
    length = spice_number(UNIT_L, "u")
    junction = junctions()
    source_area = spice_number(junction["as"], "p")
    drain_area = spice_number(junction["ad"], "p")
    source_perimeter = spice_number(junction["ps"], "u")
    drain_perimeter = spice_number(junction["pd"], "u")

    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
        f"T {{Generated by {command}, do not edit}} -440 -820 0 0 0.4 0.4 {{}}",
        f"T {{Unit source w={width} l={length} in {UNIT_FINGERS} fingers, 96 um^2"
        f" of gate so that the 2-unit taps hold 2 % at the slow corner. m = units"
        f" of the tap, {sum(units)} units in all.}} -440 -780 0 0 0.3 0.3 {{}}",
        "T {Drain wiring is drawn by layout/csarray.tcl. Its capacitance comes from"
        " the extracted netlist, so no wire load is estimated here.} -440 -750 0 0"
        " 0.3 0.3 {}",
    ]

    # Ports
    names = [f"d{k + 1}" for k in range(len(units))]
    for index, name in enumerate(names):
        lines.append(f"C {{iopin.sym}} -400 {-700 + 30 * index} 0 0 "
                     f"{{name=p{index + 1} lab={name}}}")
    lines.append(f"C {{ipin.sym}} -400 {-700 + 30 * len(names)} 0 0 "
                 f"{{name=p{len(names) + 1} lab=vb}}")
    lines.append(f"C {{iopin.sym}} -400 {-700 + 30 * (len(names) + 1)} 0 0 "
                 f"{{name=p{len(names) + 2} lab=vss}}")

    # Tap banks
    label = 0

    def pin_label(x, y, net, flip):
        nonlocal label
        label += 1
        return (f"C {{lab_pin.sym}} {x} {y} 0 {flip} "
                f"{{name=l{label} sig_type=std_logic lab={net}}}")

    for k, count in enumerate(units):
        x = 300 * (k % 10)
        y = 400 * (k // 10)
        drain = names[k]
        lines += [
            f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 {{name=M{k + 1} "
            f"l={length} w={width} ng={UNIT_FINGERS} m={count} model=sg13_lv_nmos "
            "spiceprefix=X",
            'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m '
            'as=@as ad=@ad ps=@ps pd=@pd"',
            f"as={source_area} ad={drain_area} ps={source_perimeter} "
            f"pd={drain_perimeter}}}",
            pin_label(x + 20, y - 30, drain, 1),
            pin_label(x - 20, y, "vb", 0),
            pin_label(x + 20, y, "vss", 1),
            pin_label(x + 20, y + 30, "vss", 1),
            f"T {{tap {k + 1}, {count} units}} {x - 40} {y + 60} 0 0 0.3 0.3 {{}}",
        ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Unit counts for the SPICE levels
# ------------------------------------------------------------------------------

def units_spice(units=UNIT_COUNTS, command=""):
    """Parameters units0 .. units19, units_total and the unit geometry.

    .param serves the netlist, .csparam the benches' control blocks, and the
    layout script reads the same file.
    """
    values = " ".join(f"units{k}={n}" for k, n in enumerate(units))
    values += f" units_total={sum(units)}"
    geometry = (f"unit_w={spice_number(UNIT_W, 'u')} unit_l={spice_number(UNIT_L, 'u')} "
                f"unit_fingers={UNIT_FINGERS}")
    return (f"* ricfir_units.spice: unit count of each tap\n"
            f"* generated by {command}; do not edit\n"
            f".param {values}\n"
            f".csparam {values}\n"
            f".param {geometry}\n")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def report(codes_path=None):
    units = np.array(UNIT_COUNTS)
    print(f"units          = {' '.join(str(n) for n in units)}")
    print(f"total_units    = {units.sum()}")
    for offset in (2.5e6, 20e6, 40e6, 60e6):
        print(f"gain_{offset / 1e6:g}mhz_db = {response_db([offset])[0]:.2f}")
    if codes_path:
        codes = measure.read_codes(codes_path)
        print(f"oob_suppression_db = {suppression_db(codes):.2f}")
        records = suppression_records(codes)
        print(f"oob_records_mean_db = {records.mean():.2f}  "
              f"(min {records.min():.2f}, max {records.max():.2f}, "
              f"{len(records)} records)")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(
        prog="python -m ricfir.coefficients",
        description="Report the FIR unit counts or write the current-source array.")
    parser.add_argument("--write-csarray", metavar="PATH",
                        help="write the xschem schematic of the array")
    parser.add_argument("--write-units", metavar="PATH",
                        help="write the unit counts as SPICE parameters")
    parser.add_argument("--codes", metavar="FILE",
                        help="code file for the suppression figures of the report")
    args = parser.parse_args(argv)

    if design_units() != UNIT_COUNTS:
        print("ricfir.coefficients: UNIT_COUNTS differ from design_units()",
              file=sys.stderr)
        return 1

    command = shlex.join(["python", "-m", "ricfir.coefficients"] + argv)
    if args.write_csarray:
        with open(args.write_csarray, "w") as stream:
            stream.write(csarray_schematic(UNIT_COUNTS, command))
    if args.write_units:
        with open(args.write_units, "w") as stream:
            stream.write(units_spice(UNIT_COUNTS, command))
    if not (args.write_csarray or args.write_units):
        try:
            report(args.codes)
        except measure.MeasureError as error:
            print(f"ricfir.coefficients: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
