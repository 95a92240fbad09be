# ==============================================================================
# dacmodel.py  Parameters and figures of the real-number DAC model
# ==============================================================================

import math
import os
import re
import shutil
from pathlib import Path

import numpy as np

from ricfir import F_CARRIER, F_IF, F_LO, F_S, measure

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

TAPS          = 20
STEPS         = 16                 # model points per sample
QUAD_CELL     = "quad"
METERED_PINS  = ("ifp", "ifn")
METER_PREFIX  = "vmeter_"
SUPPLY_CELLS  = ("bias", "lobuf", "ifswitch", "tank")
SUPPLY_PORT   = "vdd"

SHAPE_SAMPLES = 3                  # span of the settling table after the clk fall
TIMING_SAMPLES = 256               # samples that time the window against the FIR
MIN_CURRENT   = 1e-6               # A, least held IF current taken as alive


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Ammeters at the quad pins of the core
# ------------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with their '+' continuations joined, as (first, last, text)
    with zero-based physical line numbers."""
    physical = text.splitlines()
    joined = []
    for number, line in enumerate(physical):
        if line.startswith("+") and joined:
            first, _, body = joined[-1]
            joined[-1] = (first, number, body + " " + line[1:])
        else:
            joined.append((number, number, line))
    return physical, joined


def subckt_ports(text, name):
    """Ports of .subckt name in a netlist."""
    _, lines = logical_lines(text)
    for _, _, line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            return [field for field in fields[2:] if "=" not in field]
    raise ModelError(f"no .subckt {name} in the netlist")


def instrument_core(text, quad_ports, pins=METERED_PINS):
    """Core netlist with a 0 V source between each named quad pin and its net.

    The nets are read from the quad's own instance line. Current into the
    quad pin is i(v.xcore.vmeter_PIN) for an instance xcore of the core.
    """
    physical, lines = logical_lines(text)
    missing = [pin for pin in pins if pin not in quad_ports]
    if missing:
        raise ModelError(f"quad has no port {', '.join(missing)}")

    found = []
    for first, last, line in lines:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        plain = [field for field in fields[1:] if "=" not in field]
        if plain and plain[-1].lower() == QUAD_CELL:
            found.append((first, last, fields))
    if len(found) != 1:
        raise ModelError(f"{len(found)} instances of {QUAD_CELL} in the core, expected 1")

    first, last, fields = found[0]
    nets = fields[1:1 + len(quad_ports)]
    if len(nets) != len(quad_ports) or fields[1 + len(quad_ports)].lower() != QUAD_CELL:
        raise ModelError(f"instance {fields[0]} has {len(fields) - 2} nets, "
                         f"{QUAD_CELL} has {len(quad_ports)} ports")

    meters = []
    for pin in pins:
        index = quad_ports.index(pin)
        meters.append(f"{METER_PREFIX}{pin} {nets[index]} meter_{pin} 0")
        nets[index] = f"meter_{pin}"
    instance = " ".join([fields[0]] + nets + fields[1 + len(quad_ports):])

    result = physical[:first] + [instance] + meters + physical[last + 1:]
    return "\n".join(result) + "\n"


def meter_port(text, cell_ports, cells=SUPPLY_CELLS, port=SUPPLY_PORT):
    """Core netlist with a 0 V source between net port and pin port of every
    instance of the named cells, and the meters of each cell.

    The current into instance x's vdd pin is i(v.xcore.vmeter_vdd_x) for an
    instance xcore of the core.
    """
    physical, lines = logical_lines(text)
    meters = {cell: [] for cell in cells}
    result = []
    position = 0
    for first, last, line in lines:
        fields = line.split()
        plain = [field for field in fields[1:] if "=" not in field]
        cell = plain[-1].lower() if fields and fields[0].lower().startswith("x") and plain else ""
        if cell not in meters:
            continue
        ports = cell_ports.get(cell)
        if ports is None or port not in ports:
            raise ModelError(f"{cell} has no port {port}")
        nets = fields[1:1 + len(ports)]
        if len(nets) != len(ports) or fields[1 + len(ports)].lower() != cell:
            raise ModelError(f"instance {fields[0]} has {len(plain) - 1} nets, "
                             f"{cell} has {len(ports)} ports")
        index = ports.index(port)
        if nets[index] != port:
            raise ModelError(f"instance {fields[0]} has {nets[index]} on its {port} pin")
        meter = f"{METER_PREFIX}{port}_{fields[0]}"
        nets[index] = f"{port}_{fields[0]}"
        result += physical[position:first]
        result += [" ".join([fields[0]] + nets + fields[1 + len(ports):]),
                   f"{meter} {port} {nets[index]} 0"]
        position = last + 1
        meters[cell].append(meter)
    missing = [cell for cell, found in meters.items() if not found]
    if missing:
        raise ModelError(f"no instance of {', '.join(missing)} in the core")
    return "\n".join(result + physical[position:]) + "\n", meters


def write_copy(core_text, core, top, folder):
    """Write core_text under the core's file name in folder, beside copies of
    the top level and of the files that both include, so that the top level
    reads the copy."""
    core, top, folder = Path(core), Path(top), Path(folder)
    (folder / core.name).write_text(core_text)
    shutil.copy(top, folder / top.name)
    for source in (core, top):
        for match in re.finditer(r"^\s*\.include\s+(\S+)", source.read_text(), re.M | re.I):
            name = match[1].strip("'\"")
            if not os.path.isabs(name) and name != core.name:
                shutil.copy(source.parent / name, folder / name)


# ------------------------------------------------------------------------------
# ngspice tables
# ------------------------------------------------------------------------------

def read_table(path, columns, rows=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames: a header naming the columns, the scale first."""
    try:
        with open(path) as stream:
            lines = [line for line in stream.read().splitlines() if line.strip()]
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read ({error})") from None
    if len(lines) < 2:
        raise ModelError(f"{path}: {max(len(lines) - 1, 0)} data rows")

    names = [name.lower() for name in lines[0].split()]
    fields = [line.split() for line in lines[1:]]
    if any(len(row) != len(names) for row in fields):
        raise ModelError(f"{path}: rows do not have the {len(names)} columns of the header")
    try:
        values = np.array([[float(field) for field in row] for row in fields])
    except ValueError:
        raise ModelError(f"{path}: a data row is not numbers") from None
    if not np.isfinite(values).all():
        raise ModelError(f"{path}: a value is not finite")
    if rows is not None and len(values) != rows:
        raise ModelError(f"{path}: {len(values)} rows, expected {rows}")

    table = {"scale": values[:, 0]}
    for name in columns:
        if name.lower() not in names[1:]:
            raise ModelError(f"{path}: no column {name} in '{' '.join(names)}'")
        table[name] = values[:, names.index(name.lower())]
    return table


# ------------------------------------------------------------------------------
# Tap weights, output conductance and quad-source level
# ------------------------------------------------------------------------------

# Rows of the state sweep: every tap at dump, tap k alone at +1 (k = 0..19),
# then taps 0 to k at +1.
STATE_ROWS = 1 + 2 * TAPS


def tap_weights(states):
    """Signed weight (A) of each tap, current into ifp minus into ifn with
    that tap alone at +1, and the quad-source level (V) on the side it fed.

    Where the dumped taps return their current through the quad, the lone
    tap's own current moves the two pins apart and so shifts the dumped
    halves against it (4 % at tt, LO static). The weights are therefore
    scaled so that they add up to the array current of the last row, every
    tap at +1, where no tap dumps.
    """
    check_sweep(states, STATE_ROWS, "state")
    rows = slice(1, 1 + TAPS)
    weights = states["i_ifp"][rows] - states["i_ifn"][rows]
    levels = np.where(weights >= 0, states["v_ifp"][rows], states["v_ifn"][rows])
    if not np.all(np.abs(weights) > MIN_CURRENT):
        dead = [k for k in range(TAPS) if not abs(weights[k]) > MIN_CURRENT]
        raise ModelError(f"taps {dead} carry no current at +1")
    weights = weights * array_current(states) / np.sum(np.abs(weights))
    return weights, levels


def array_current(states):
    """Array current (A) with every tap at +1, both pins added."""
    return float(states["i_ifp"][-1] + states["i_ifn"][-1])


def source_table(states):
    """Quad-source level against the current drawn from that pin, from every
    state and both pins, rising in current. Equal currents are merged."""
    check_sweep(states, STATE_ROWS, "state")
    current = np.concatenate([states["i_ifp"], states["i_ifn"]])
    level = np.concatenate([states["v_ifp"], states["v_ifn"]])
    keep = current > MIN_CURRENT
    if np.count_nonzero(keep) < 2:
        raise ModelError("fewer than two states draw current from a quad pin")
    order = np.argsort(current[keep], kind="stable")
    current, level = current[keep][order], level[keep][order]

    merged_current, merged_level = [current[0]], [[level[0]]]
    for value, volts in zip(current[1:], level[1:]):
        if value - merged_current[-1] <= 1e-6 * value:
            merged_level[-1].append(volts)
        else:
            merged_current.append(value)
            merged_level.append([volts])
    return np.array(merged_current), np.array([np.mean(group) for group in merged_level])


def output_conductance(shift):
    """Output conductance per ampere (1/V) of every tap at +1, from the tap
    side of ifp moved by -s, 0 and +s."""
    check_sweep(shift, 3, "shift")
    step = shift["scale"][2] - shift["scale"][0]
    if not step > 0 or not np.isclose(shift["scale"][1], 0.0, atol=1e-3 * step):
        raise ModelError(f"shift sweep {shift['scale']} is not -s, 0, +s")
    current = shift["i_ifp"][1]
    if not current > MIN_CURRENT:
        raise ModelError(f"every tap at +1 draws {current:.3g} A from ifp")
    return (shift["i_ifp"][2] - shift["i_ifp"][0]) / step / current


def check_sweep(table, rows, name):
    if len(table["scale"]) != rows:
        raise ModelError(f"{name} sweep has {len(table['scale'])} rows, expected {rows}")
    if not np.all(np.diff(table["scale"]) > 0):
        raise ModelError(f"{name} sweep is not rising")


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

def tank(frequency, impedance):
    """Resonance (Hz) where the differential impedance is real, Q from the
    phase slope there, and the impedance at the carrier and at fLO."""
    phase = np.unwrap(np.angle(impedance))
    crossings = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]
    if len(crossings) != 1:
        raise ModelError(f"tank phase crosses zero downward {len(crossings)} times "
                         f"from {frequency[0] / 1e9:.2f} to {frequency[-1] / 1e9:.2f} GHz")
    i = crossings[0]
    resonance = frequency[i] - phase[i] * (frequency[i + 1] - frequency[i]) / (phase[i + 1] - phase[i])
    slope = (phase[i + 1] - phase[i]) / (frequency[i + 1] - frequency[i])
    q = -resonance * slope / 2
    if not q > 0:
        raise ModelError(f"tank Q of {q:.3g} from the phase slope")

    def at(f):
        if not frequency[0] <= f <= frequency[-1]:
            raise ModelError(f"AC run does not reach {f / 1e6:.1f} MHz")
        return complex(np.interp(f, frequency, impedance.real),
                       np.interp(f, frequency, impedance.imag))

    return {"resonance_hz": float(resonance), "q": float(q),
            "z_carrier": at(F_CARRIER), "z_lo": at(F_LO)}


def envelope_pole(resonance, q):
    """Pole (1/s) of the tank's envelope about fLO for a one-pole tank,
    Z(f) = R / (1 + 2jQ (f - f0) / f0)."""
    return complex(-math.pi * resonance / q, 2 * math.pi * (resonance - F_LO))


def envelope_response(pole, offset):
    """Envelope gain at fLO + offset, unity at fLO."""
    return -pole / (2j * math.pi * offset - pole)


# ------------------------------------------------------------------------------
# VGA
# ------------------------------------------------------------------------------

MIN_VGA_GAIN = 1e-3                # least VGA gain taken as alive


def vga_gain(frequency, gain):
    """Complex gain of the VGA at the carrier, output over the DAC tank, from
    an AC run that drives the tank with a current."""
    if not frequency[0] <= F_CARRIER <= frequency[-1]:
        raise ModelError(f"AC run does not reach {F_CARRIER / 1e6:.1f} MHz")
    value = complex(np.interp(F_CARRIER, frequency, gain.real),
                    np.interp(F_CARRIER, frequency, gain.imag))
    if not abs(value) > MIN_VGA_GAIN:
        raise ModelError(f"VGA gain of {abs(value):.3g} at the carrier")
    return value


# ------------------------------------------------------------------------------
# VGA stage: large-signal gain against the DAC tank amplitude
# ------------------------------------------------------------------------------

VGA_ENTRIES     = 24               # amplitudes of the block run, in equal steps
MIN_VGA_ENTRIES = 16
MAX_VGA_ENTRIES = 64               # size of the model's table
VGA_DRIVE       = 1.6              # top of the drive over the largest DAC envelope
VGA_REACH       = 1.5              # least reach of the table over that envelope
VGA_SETTLE      = 8                # carrier periods of each run before its window
VGA_WINDOW      = 8                # carrier periods in the window
VGA_POINTS      = 32               # record points a carrier period
VGA_SMALL       = 0.1              # first amplitude over the last, at most
VGA_COMMON      = 0.02             # least common-mode drive, c |d| / d^2


def vga_levels(entries=VGA_ENTRIES):
    """Drive of each block run as a share of the top amplitude."""
    return np.arange(1, entries + 1) / entries


def largest_envelope(values):
    """Largest DAC tank envelope (V) that the model can make: every tap's
    current on one side at the conversion gain, with the LO feedthrough."""
    return abs(values["gain"]) * float(np.sum(np.abs(values["weights"]))) + abs(values["feed"])


def common_drive(common):
    """Common-mode ratio c |d| / d^2 of the block runs: the held run's, or
    VGA_COMMON at its phase where the DAC makes less, so that the two runs
    of each amplitude still tell the mixing apart."""
    if abs(common) >= VGA_COMMON:
        return complex(common)
    return VGA_COMMON * np.exp(1j * np.angle(common))


def vga_run(plus, minus, settle=VGA_SETTLE, window=VGA_WINDOW):
    """DAC tank amplitude (V), gain G and mixing B at the carrier from the
    two block runs of one amplitude, whose common modes differ in sign.

    Each run gives phasors d (DAC tank, carrier), c (common mode, twice the
    carrier) and y (output, carrier) over whole periods after settle
    periods, and y = G d + B c d* in both.
    """
    phasors = []
    for record in (plus, minus):
        time = record["scale"]
        start = time[0] + settle / F_CARRIER
        stop = start + window / F_CARRIER
        differential = phasor(time, record["in_p"] - record["in_n"], F_CARRIER, start, stop)
        common = phasor(time, (record["in_p"] + record["in_n"]) / 2, 2 * F_CARRIER, start, stop)
        output = phasor(time, record["out_p"] - record["out_n"], F_CARRIER, start, stop)
        if not abs(differential) > 0:
            raise ModelError("block run with no carrier at the DAC tank")
        phasors.append((differential, common, output))

    (d1, c1, y1), (d2, c2, y2) = phasors
    matrix = np.array([[d1, c1 * np.conj(d1)], [d2, c2 * np.conj(d2)]])
    if not abs(np.linalg.det(matrix)) > 1e-6 * abs(d1 * c1 * np.conj(d1)):
        raise ModelError("the two block runs of an amplitude carry the same common mode")
    gain, mix = np.linalg.solve(matrix, np.array([y1, y2]))
    return (abs(d1) + abs(d2)) / 2, complex(gain), complex(mix)


def check_vga_table(amplitude, gain, mix):
    amplitude = np.asarray(amplitude, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    mix = np.asarray(mix, dtype=complex)
    if amplitude.ndim != 1 or amplitude.shape != gain.shape or amplitude.shape != mix.shape:
        raise ModelError("VGA table: amplitudes, gains and mixing differ in length")
    if not MIN_VGA_ENTRIES <= len(amplitude) <= MAX_VGA_ENTRIES:
        raise ModelError(f"VGA table of {len(amplitude)} amplitudes, need "
                         f"{MIN_VGA_ENTRIES} to {MAX_VGA_ENTRIES}")
    finite = np.isfinite(amplitude) & np.isfinite(gain) & np.isfinite(mix)
    if not finite.all():
        bad = [int(k) for k in np.nonzero(~finite)[0]]
        raise ModelError(f"VGA table: entries {bad} are not finite")
    if not amplitude[0] > 0 or not np.all(np.diff(amplitude) > 0):
        raise ModelError("VGA table: amplitudes do not rise from above 0 V")
    if amplitude[0] > VGA_SMALL * amplitude[-1]:
        raise ModelError(f"VGA table starts at {amplitude[0]:.4g} V, above "
                         f"{VGA_SMALL:g} of its last amplitude, so it misses small signal")
    if not np.all(np.abs(gain) > MIN_VGA_GAIN):
        raise ModelError(f"VGA table: a gain under {MIN_VGA_GAIN:g}")
    return amplitude, gain, mix


def vga_table(amplitude, gain, mix, carrier_response):
    """Stage gain G and mixing B at each amplitude, each as magnitude and
    unwrapped phase.

    gain and mix come from the output at the carrier, which holds the
    output tank's response there. That response, taken as the output pole's
    carrier_response, is divided out, because the model's pole puts it back.
    """
    amplitude, gain, mix = check_vga_table(amplitude, gain, mix)
    stage = gain / carrier_response
    mixing = mix / carrier_response
    return {"amplitude": amplitude, "magnitude": np.abs(stage),
            "phase": np.unwrap(np.angle(stage)), "mix_magnitude": np.abs(mixing),
            "mix_phase": np.unwrap(np.angle(mixing)), "small_signal": complex(gain[0])}


def write_vga_parameters(path, table, pole, command):
    """Assignments for the VGA stage's initial block. pole is the output
    tank's envelope pole over one model point."""
    check_vga_table(table["amplitude"], table["magnitude"] * np.exp(1j * table["phase"]),
                    table["mix_magnitude"] * np.exp(1j * table["mix_phase"]))
    lines = [f"// generated by {command}; do not edit",
             f"entries = {len(table['amplitude'])};"]
    for name in ("amplitude", "magnitude", "phase", "mix_magnitude", "mix_phase"):
        for k, value in enumerate(table[name]):
            lines.append(f"{name}[{k}] = {value:.12e};")
    lines.append(f"pole_re = {pole.real:.12e};")
    lines.append(f"pole_im = {pole.imag:.12e};")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Held record: switch timing, conversion gain, LO feedthrough
# ------------------------------------------------------------------------------

def falls(time, clock, threshold):
    """Times where the clock falls through threshold, by interpolation."""
    above = clock - threshold
    index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    fraction = above[index] / (above[index] - above[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def phasor(time, values, frequency, start, stop):
    """Peak phasor at frequency of values over whole periods from start to
    stop, on e^(j w t). The record must be uniform with a whole number of
    points per period."""
    step = time[1] - time[0]
    per_period = round(1.0 / (frequency * step))
    if not math.isclose(per_period * step * frequency, 1.0, rel_tol=1e-6):
        raise ModelError(f"record step {step * 1e12:.3f} ps is not a whole "
                         f"fraction of the period at {frequency / 1e6:.3f} MHz")
    first = int(round((start - time[0]) / step))
    count = int(round((stop - start) * frequency)) * per_period
    if first < 0 or first + count > len(time) or count == 0:
        raise ModelError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies "
                         "outside the record")
    span = slice(first, first + count)
    return complex(2 * np.mean(values[span] * np.exp(-2j * math.pi * frequency * time[span])))


def lo_phasor(time, values, start, stop):
    """Peak phasor at fLO over whole LO periods from start to stop."""
    return phasor(time, values, F_LO, start, stop)


def lo_mean(time, values):
    """Mean over one LO period centred on each point, ends trimmed."""
    step = time[1] - time[0]
    per_period = round(1.0 / (F_LO * step))
    kernel = np.ones(per_period + 1)
    kernel[0] = kernel[-1] = 0.5
    kernel /= per_period
    half = per_period // 2
    if per_period % 2:
        raise ModelError("need an even number of points per LO period")
    return time[half:-half], np.convolve(values, kernel, mode="valid")


def held_parameters(record, windows):
    """Switch timing, conversion gain, LO feedthrough and the common mode
    at 2 fLO from the held run.

    record holds time, dac_p, dac_n (the DAC tank), clk, i_ifp, i_ifn on a
    grid of a whole fraction of the LO period. windows holds the +1 window,
    the -1 window and the start of the dump-to-+1 step. The model's time
    origin is put a sample and a half before the first clk fall after that
    start, so that model clk falls lie at half samples.
    """
    time = record["scale"]
    plus_start, plus_stop, minus_start, minus_stop, step_start, vdd = windows
    sample = 1.0 / F_S
    dt = sample / STEPS

    edges = falls(time, record["clk"], vdd / 2)
    after = edges[edges > step_start]
    if len(after) == 0:
        raise ModelError("no clk fall after the step")
    fall = after[0]
    origin = fall - 1.5 * sample

    differential = record["dac_p"] - record["dac_n"]
    common_mode = (record["dac_p"] + record["dac_n"]) / 2
    if_current = record["i_ifp"] - record["i_ifn"]
    v_plus = lo_phasor(time - origin, differential, plus_start - origin, plus_stop - origin)
    v_minus = lo_phasor(time - origin, differential, minus_start - origin, minus_stop - origin)
    c_plus = phasor(time - origin, common_mode, 2 * F_LO, plus_start - origin, plus_stop - origin)
    c_minus = phasor(time - origin, common_mode, 2 * F_LO, minus_start - origin,
                     minus_stop - origin)
    inside = lambda a, b: (time >= a) & (time < b)
    x_plus = float(np.mean(if_current[inside(plus_start, plus_stop)]))
    x_minus = float(np.mean(if_current[inside(minus_start, minus_stop)]))
    x_before = float(np.mean(if_current[inside(plus_start - sample, plus_start)]))
    x_dump = float(np.mean(if_current[inside(fall - sample, fall)]))
    if not x_plus > MIN_CURRENT or not x_minus < -MIN_CURRENT:
        raise ModelError(f"held IF current {x_plus:.3g} A at +1 and {x_minus:.3g} A at -1")

    held = (x_plus - x_minus) / 2
    gain = (v_plus - v_minus) / 2 / held
    feed = (v_plus + v_minus) / 2

    # common mode at 2 fLO per ampere in the quad (both sides added), the
    # same for either sign, and against the differential phasor d as
    # c |d| / d^2
    quad_current = record["i_ifp"] + record["i_ifn"]
    q_plus = float(np.mean(quad_current[inside(plus_start, plus_stop)]))
    q_minus = float(np.mean(quad_current[inside(minus_start, minus_stop)]))
    per_ampere = (c_plus / q_plus + c_minus / q_minus) / 2
    common = (c_plus * abs(v_plus) / v_plus ** 2 + c_minus * abs(v_minus) / v_minus ** 2) / 2

    # step shape on the LO mean, so that LO ripple stays out of the IF current
    centres, means = lo_mean(time, if_current)
    points = fall + np.arange(SHAPE_SAMPLES * STEPS) * dt
    if points[-1] > centres[-1] or points[-1] > plus_stop:
        raise ModelError("the +1 record ends before the step shape")
    shape = (np.interp(points, centres, means) - x_dump) / (x_plus - x_dump)

    half = np.nonzero(shape >= 0.5)[0]
    if len(half) == 0:
        raise ModelError("the step never reaches half its final value")
    j = half[0]
    delay = (j - 1 + (0.5 - shape[j - 1]) / (shape[j] - shape[j - 1])) * dt if j > 0 else 0.0

    return {"gain": complex(gain), "feed": complex(feed), "common": complex(common),
            "common_per_ampere": complex(per_ampere), "held_a": held,
            "drift": (x_plus - x_before) / x_plus,
            "shape": shape, "delay_s": delay, "fall_s": fall, "origin_s": origin}


# ------------------------------------------------------------------------------
# Sides run: conversion gain of a quad side against its current
# ------------------------------------------------------------------------------

# Taps of each group, rising in current, the last one every tap. With half
# the dumped current in each pin, a side carries half to all of the array
# current, and five groups span that at 55 to 100 %.
SIDE_GROUPS = ((9,), (8, 9, 10), (7, 8, 9, 10, 11), (6, 7, 8, 9, 10, 11, 12, 13),
               tuple(range(TAPS)))
MAX_SIDES = 16                     # size of the model's side-gain table


def side_states(groups=SIDE_GROUPS):
    """Code of every tap in each state of the sides run: group g at +1 in
    state 2g and at -1 in state 2g + 1, every other tap dumped."""
    states = np.zeros((2 * len(groups), TAPS), dtype=int)
    for index, group in enumerate(groups):
        states[2 * index, list(group)] = 1
        states[2 * index + 1, list(group)] = -1
    return states


def side_drive(groups=SIDE_GROUPS):
    """Switch-input sources of the sides run. Every tap dumps before state 0,
    and state m starts tco after clk rise first + m."""
    states = side_states(groups)
    lines = []
    for tap in range(TAPS):
        codes = [0] + list(states[:, tap])
        for pin, wanted in (("p", 1), ("n", -1), ("d", 0)):
            level = [int(code == wanted) for code in codes]
            points = ["0", "{%d*vdd}" % level[0]]
            for state in range(1, len(level)):
                if level[state] != level[state - 1]:
                    start = "(first+%d)*ts+tphase+tco" % (state - 1)
                    points += ["{%s}" % start, "{%d*vdd}" % level[state - 1],
                               "{%s+100p}" % start, "{%d*vdd}" % level[state]]
            points += ["{t_stop}", "{%d*vdd}" % level[-1]]
            lines.append(f"v{pin}{tap} {pin}{tap} 0 pwl({' '.join(points)})")
        lines.append(f"xdrive{tap} p{tap} n{tap} d{tap} sp{tap} sn{tap} sd{tap} tap_drive")
    return "\n".join(lines)


def side_gains(record, windows, groups=SIDE_GROUPS):
    """Current (A) of the side that a group feeds, and the conversion gain of
    each group of the sides run as a ratio to the last group's, which holds
    every tap, in rising order of the side current.

    windows holds the start of state 0's window, the sample period and VDD.
    Each window is the last half of its state's sample. The side current is
    that pin's whole current, so it holds any share of the dumped current
    that returns through the quad. The +1 and -1 states of a group put the
    same current on opposite sides, so their difference leaves out the LO
    feedthrough.
    """
    if tuple(groups[-1]) != tuple(range(TAPS)):
        raise ModelError("the last group of the sides run must hold every tap")
    time = record["scale"]
    first, sample, _ = windows
    differential = record["dac_p"] - record["dac_n"]
    if_current = record["i_ifp"] - record["i_ifn"]

    currents, gains = [], []
    for index in range(len(groups)):
        phasors, means, pins = [], [], []
        for state in (2 * index, 2 * index + 1):
            start = first + state * sample
            stop = start + sample / 2
            inside = (time >= start) & (time < stop)
            phasors.append(lo_phasor(time, differential, start, stop))
            means.append(float(np.mean(if_current[inside])))

            # the side that the group's net current reaches, so that a tap
            # wired to the wrong side moves the table instead of stopping it
            pin = "i_ifp" if means[-1] > 0 else "i_ifn"
            pins.append(float(np.mean(record[pin][inside])))
        if not (abs(means[0]) > MIN_CURRENT and abs(means[1]) > MIN_CURRENT
                and means[0] * means[1] < 0):
            raise ModelError(f"sides run, group {index}: IF current {means[0]:.3g} A "
                             f"at +1 and {means[1]:.3g} A at -1")
        currents.append((pins[0] + pins[1]) / 2)
        gains.append((phasors[0] - phasors[1]) / (means[0] - means[1]))

    ratio = np.array(gains) / gains[-1]
    order = np.argsort(currents)
    currents = np.array(currents)[order]
    if not np.all(np.diff(currents) > 0):
        raise ModelError(f"sides run currents {np.round(currents * 1e3, 3)} mA are not distinct")
    ratio = ratio[order]
    return {"current": currents, "magnitude": np.abs(ratio),
            "phase": np.unwrap(np.angle(ratio))}


def dump_share(states):
    """Share of the dumped current that each quad pin carries, from the state
    sweep's row with every tap dumped: 0 where the dump returns to its own
    node, 0.5 where it returns through the quad."""
    check_sweep(states, STATE_ROWS, "state")
    return float((states["i_ifp"][0] + states["i_ifn"][0]) / 2 / array_current(states))


def side_parameters(sides, share):
    """The side-gain table and the dump share in the model's names."""
    if not -0.01 <= share <= 0.51:
        raise ModelError(f"each quad pin carries {share:.3f} of the dumped current")
    return {"dump_share": float(share),
            "side_current": np.asarray(sides["current"], dtype=float),
            "side_magnitude": np.asarray(sides["magnitude"], dtype=float),
            "side_phase": np.asarray(sides["phase"], dtype=float)}


# ------------------------------------------------------------------------------
# Parameter file of the SystemVerilog model
# ------------------------------------------------------------------------------

MAX_LEVELS = 128   # size of the model's quad-source table


def point_pole(pole):
    """Pole (1/s) taken over one model point."""
    return complex(np.exp(pole / (F_S * STEPS)))


def point_response(pole, offset):
    """Gain at fLO + offset of the model's envelope filter
    y[n] = p y[n-1] + (1 - p) x[n], for p = point_pole(pole), unity at fLO.
    It departs from envelope_response() by about a degree at the carrier,
    because a point lasts an eighth of an IF period."""
    p = point_pole(pole)
    return complex((1 - p) / (1 - p * np.exp(-2j * math.pi * offset / (F_S * STEPS))))


def model_parameters(weights, levels, conductance, source, held, pole):
    """Everything the DAC model reads, in its own units, but the side gains."""
    currents, volts = source
    if len(currents) > MAX_LEVELS:
        raise ModelError(f"{len(currents)} quad-source levels, the model holds {MAX_LEVELS}")
    return {
        "weights": np.asarray(weights, dtype=float),
        "levels": np.asarray(levels, dtype=float),
        "conductance": float(conductance),
        "source_current": np.asarray(currents, dtype=float),
        "source_level": np.asarray(volts, dtype=float),
        "shape": np.asarray(held["shape"], dtype=float),
        "gain": complex(held["gain"]),
        "feed": complex(held["feed"]),
        "pole": point_pole(pole),
        "common": complex(held["common_per_ampere"]),
    }


def write_parameters(path, parameters, command):
    """Assignments for the model's initial block."""
    lines = [f"// generated by {command}; do not edit"]
    for k, (weight, level) in enumerate(zip(parameters["weights"], parameters["levels"])):
        lines.append(f"weight[{k}] = {weight:.12e};")
        lines.append(f"level[{k}] = {level:.12e};")
    lines.append(f"conductance = {parameters['conductance']:.12e};")
    lines.append(f"levels = {len(parameters['source_current'])};")
    for i, (current, volts) in enumerate(zip(parameters["source_current"],
                                             parameters["source_level"])):
        lines.append(f"source_current[{i}] = {current:.12e};")
        lines.append(f"source_level[{i}] = {volts:.12e};")
    if len(parameters["shape"]) != SHAPE_SAMPLES * STEPS:
        raise ModelError(f"step shape of {len(parameters['shape'])} points, "
                         f"expected {SHAPE_SAMPLES * STEPS}")
    for j, value in enumerate(parameters["shape"]):
        lines.append(f"shape[{j}] = {value:.12e};")
    if "side_current" not in parameters:
        raise ModelError("no side-gain table for the model")
    sides = len(parameters["side_current"])
    if not 1 <= sides <= MAX_SIDES:
        raise ModelError(f"{sides} side gains, the model holds 1 to {MAX_SIDES}")
    lines.append(f"sides = {sides};")
    lines.append(f"dump_share = {parameters['dump_share']:.12e};")
    for i in range(sides):
        for name in ("side_current", "side_magnitude", "side_phase"):
            lines.append(f"{name}[{i}] = {parameters[name][i]:.12e};")
    for name in ("gain", "feed", "pole", "common"):
        value = parameters[name]
        lines.append(f"{name}_re = {value.real:.12e};")
        lines.append(f"{name}_im = {value.imag:.12e};")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------

def read_envelope(path, node="out"):
    """Envelope about fLO at node (out, the IP's output, or dac, the DAC
    tank) written by the model bench: (decimate, first point index, complex
    values). Point i lies i/STEPS samples after code 0's rise; each value is
    the mean of decimate points."""
    try:
        with open(path) as stream:
            header = stream.readline()
            body = stream.read()
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot read ({error})") from None
    match = re.fullmatch(r"# lead (\d+) steps (\d+) decimate (\d+) node (\w+)\s*", header)
    if not match or int(match[2]) != STEPS:
        raise ModelError(f"{path}: header '{header.strip()}' is not the model's")
    if match[4] != node:
        raise ModelError(f"{path}: envelope at {match[4]}, expected {node}")
    decimate = int(match[3])
    try:
        values = np.array(body.split(), dtype=float)
    except ValueError:
        raise ModelError(f"{path}: a row is not numbers") from None
    if len(values) == 0 or len(values) % 3:
        raise ModelError(f"{path}: rows are not index, real, imaginary")
    values = values.reshape(-1, 3)
    if not np.isfinite(values).all():
        raise ModelError(f"{path}: a value is not finite")
    index = values[:, 0].astype(np.int64)
    if np.any(np.diff(index) != decimate):
        raise ModelError(f"{path}: points are not consecutive")
    return decimate, int(index[0]), values[:, 1] + 1j * values[:, 2]


def envelope_window(envelope, first_index, decimate, start_sample, samples):
    """Envelope values over samples sample periods from start_sample (a
    fraction of a sample allowed), on the record's own points."""
    per_sample = STEPS // decimate
    offset = (start_sample * STEPS - first_index) / decimate
    begin = int(round(offset))
    if not math.isclose(begin, offset, abs_tol=1e-9):
        raise ModelError(f"window start {start_sample} samples is not on a record point")
    count = samples * per_sample
    if begin < 0 or begin + count > len(envelope):
        raise ModelError(f"record of {len(envelope)} points is too short for "
                         f"{samples} samples from sample {start_sample}")
    return envelope[begin:begin + count]


def rf_amplitudes(window, periods):
    """Peak RF amplitudes on the bins of measure.spectrum() for a window of
    whole IF periods: bin LO_HARMONIC * periods + m holds the envelope's
    line at m bins from fLO."""
    count = len(window)
    lines = np.fft.fft(window) / count
    lo_bin = measure.LO_HARMONIC * periods
    reach = min(count // 2, lo_bin)
    amplitudes = np.zeros(lo_bin + reach, dtype=complex)
    offsets = np.arange(-reach, reach)
    amplitudes[lo_bin + offsets] = lines[offsets]
    return amplitudes


def carrier_dbm(window, periods):
    amplitudes = rf_amplitudes(window, periods)
    return float(measure.power_dbm(amplitudes[measure.CARRIER_HARMONIC * periods]))


def suppression_figures(window, codes, skip, samples, units, source="model"):
    """Out-of-band suppression of the model's envelope against one ideal tap
    fed the same codes, with the window offset against the ideal FIR output,
    as measure.top_figures() takes them on a transistor record."""
    from ricfir import coefficients

    periods = samples // 4
    reference = measure.ideal_tap(codes, skip, samples, source)
    amplitudes = rf_amplitudes(window, periods)
    bin_hz = F_IF / periods
    carrier_bin = measure.CARRIER_HARMONIC * periods
    measure.check_carrier(amplitudes, carrier_bin, bin_hz, source, F_CARRIER)
    carrier = abs(amplitudes[carrier_bin]) ** 2
    lower = measure.band_power(amplitudes, carrier_bin, bin_hz, -1)
    upper = measure.band_power(amplitudes, carrier_bin, bin_hz, +1)

    # The delay search grows with the square of the record, so the window is
    # timed on its first TIMING_SAMPLES samples.
    timed = min(samples, TIMING_SAMPLES)
    part = window[:len(window) * timed // samples]
    ideal = coefficients.fir_output(codes, units)
    offset = measure.window_offset(rf_amplitudes(part, timed // 4), ideal, skip, timed, source)
    if not abs(offset) <= measure.MAX_WINDOW_OFFSET:
        raise ModelError(f"{source}: the output lags the code window by {offset:.3f} "
                         f"samples, more than {measure.MAX_WINDOW_OFFSET} either way")

    figures = measure.suppression(reference, (carrier, lower, upper))
    figures["carrier_dbm"] = float(measure.power_dbm(amplitudes[carrier_bin]))
    figures["window_offset_samples"] = offset
    measure.check_finite(figures, source)
    return figures
