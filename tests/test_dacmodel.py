# ==============================================================================
# test_dacmodel.py  Parameter arithmetic and figures of the DAC model
# ==============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ricfir import F_CARRIER, F_IF, F_LO, F_S, coefficients, dacmodel, measure

ROOT = Path(__file__).resolve().parent.parent
UNITS = np.array(coefficients.UNIT_COUNTS, dtype=float)
SAMPLE = 1.0 / F_S
DT = SAMPLE / dacmodel.STEPS

# ------------------------------------------------------------------------------
# Ammeters at the quad pins
# ------------------------------------------------------------------------------

CORE = """* core
.subckt core vdd a b
xsw1 vdd a b ifp ifn sw
xquad ifp ifn
+ gate_p gate_n out_p out_n vss quad
xtank vdd out_p out_n tank
.ends core
"""
QUAD_PORTS = ["ifp", "ifn", "lo_p", "lo_n", "out_p", "out_n", "vss"]


def test_instrument_core_meters_the_quad_nets():
    text = dacmodel.instrument_core(CORE, QUAD_PORTS)
    lines = text.splitlines()
    assert "xquad meter_ifp meter_ifn gate_p gate_n out_p out_n vss quad" in lines
    assert "vmeter_ifp ifp meter_ifp 0" in lines
    assert "vmeter_ifn ifn meter_ifn 0" in lines
    assert "xsw1 vdd a b ifp ifn sw" in lines
    assert len(lines) == len(CORE.splitlines()) - 1 + 2


def test_instrument_core_takes_nets_from_the_instance():
    crossed = CORE.replace("xquad ifp ifn", "xquad ifn ifp")
    lines = dacmodel.instrument_core(crossed, QUAD_PORTS).splitlines()
    assert "vmeter_ifp ifn meter_ifp 0" in lines
    assert "vmeter_ifn ifp meter_ifn 0" in lines


def test_instrument_core_needs_one_quad():
    with pytest.raises(dacmodel.ModelError, match="0 instances"):
        dacmodel.instrument_core(CORE.replace(" quad\n", " quad2\n"), QUAD_PORTS)
    doubled = CORE.replace("xtank", "xquad2 a b c d e f g quad\nxtank")
    with pytest.raises(dacmodel.ModelError, match="2 instances"):
        dacmodel.instrument_core(doubled, QUAD_PORTS)
    with pytest.raises(dacmodel.ModelError, match="no port"):
        dacmodel.instrument_core(CORE, [port for port in QUAD_PORTS if port != "ifn"])


def test_subckt_ports():
    netlist = ".subckt other a b\n.ends\n.subckt quad ifp ifn\n+ lo_p lo_n m=1\n.ends\n"
    assert dacmodel.subckt_ports(netlist, "quad") == ["ifp", "ifn", "lo_p", "lo_n"]
    with pytest.raises(dacmodel.ModelError):
        dacmodel.subckt_ports(netlist, "tank")


# ------------------------------------------------------------------------------
# DC sweeps
# ------------------------------------------------------------------------------

def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def states_rows(weights, per_volt=0.0):
    """A state sweep with ifp at 0.9 V less 20 ohm times its current."""
    rows = []
    for sel in range(dacmodel.STATE_ROWS):
        if sel == 0:
            on = []
        elif sel <= dacmodel.TAPS:
            on = [sel - 1]
        else:
            on = list(range(sel - dacmodel.TAPS))
        plus = sum(weights[k] for k in on if weights[k] > 0)
        minus = -sum(weights[k] for k in on if weights[k] < 0)
        rows.append([sel, plus + 1e-10, minus + 1e-10, 0.9 - 20 * plus, 0.9 - 20 * minus])
    return rows


def read_states(tmp_path, weights):
    path = tmp_path / "states.txt"
    write_table(path, ["v-sweep", "i_ifp", "i_ifn", "v_ifp", "v_ifn"], states_rows(weights))
    return dacmodel.read_table(path, ["i_ifp", "i_ifn", "v_ifp", "v_ifn"], rows=dacmodel.STATE_ROWS)


def test_tap_weights_are_signed(tmp_path):
    weights = UNITS * 40e-6
    weights[9] = -weights[9]
    found, levels = dacmodel.tap_weights(read_states(tmp_path, weights))
    assert np.allclose(found, weights, rtol=1e-6)
    assert found[9] < 0 and found[10] > 0
    assert math.isclose(levels[9], 0.9 - 20 * 31 * 40e-6)
    assert math.isclose(levels[0], 0.9 - 20 * 2 * 40e-6)


def test_dead_tap_fails(tmp_path):
    weights = UNITS * 40e-6
    weights[4] = 0.0
    with pytest.raises(dacmodel.ModelError, match=r"taps \[4\]"):
        dacmodel.tap_weights(read_states(tmp_path, weights))


def test_source_table_rises_and_merges(tmp_path):
    currents, levels = dacmodel.source_table(read_states(tmp_path, UNITS * 40e-6))
    assert np.all(np.diff(currents) > 0)
    assert np.allclose(levels, 0.9 - 20 * currents)
    assert math.isclose(currents[0], 2 * 40e-6, rel_tol=1e-5)
    assert math.isclose(currents[-1], 270 * 40e-6, rel_tol=1e-5)
    assert len(currents) == len(np.unique(np.round(currents / 1e-9)))


def test_output_conductance(tmp_path):
    path = tmp_path / "shift.txt"
    rows = [[-0.02, 10e-3 * (1 - 0.02 * 0.016), 0.60],
            [0.0, 10e-3, 0.62],
            [0.02, 10e-3 * (1 + 0.02 * 0.016), 0.64]]
    write_table(path, ["v-sweep", "i_ifp", "v_ifp"], rows)
    shift = dacmodel.read_table(path, ["i_ifp", "v_ifp"], rows=3)
    assert math.isclose(dacmodel.output_conductance(shift), 0.016, rel_tol=1e-9)

    rows[1][0] = 0.01
    write_table(path, ["v-sweep", "i_ifp", "v_ifp"], rows)
    with pytest.raises(dacmodel.ModelError, match="not -s, 0, \\+s"):
        dacmodel.output_conductance(dacmodel.read_table(path, ["i_ifp", "v_ifp"], rows=3))


def test_read_table_refuses_bad_files(tmp_path):
    path = tmp_path / "table.txt"
    with pytest.raises(dacmodel.ModelError, match="no such file"):
        dacmodel.read_table(path, ["a"])
    path.write_text("v-sweep a\n0 1\n1 x\n")
    with pytest.raises(dacmodel.ModelError, match="not numbers"):
        dacmodel.read_table(path, ["a"])
    path.write_text("v-sweep a\n0 1\n1\n")
    with pytest.raises(dacmodel.ModelError, match="columns"):
        dacmodel.read_table(path, ["a"])
    path.write_text("v-sweep a\n0 1\n1 nan\n")
    with pytest.raises(dacmodel.ModelError, match="not finite"):
        dacmodel.read_table(path, ["a"])
    path.write_text("v-sweep a\n0 1\n1 2\n")
    with pytest.raises(dacmodel.ModelError, match="no column b"):
        dacmodel.read_table(path, ["b"])
    with pytest.raises(dacmodel.ModelError, match="2 rows, expected 3"):
        dacmodel.read_table(path, ["a"], rows=3)


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

def parallel_rlc(frequency, resonance, q, resistance=80.0):
    return resistance / (1 + 1j * q * (frequency / resonance - resonance / frequency))


def test_tank_resonance_and_q():
    frequency = np.linspace(1e9, 3e9, 401)
    tank = dacmodel.tank(frequency, parallel_rlc(frequency, 1.96e9, 0.9))
    assert math.isclose(tank["resonance_hz"], 1.96e9, rel_tol=1e-4)
    assert math.isclose(tank["q"], 0.9, rel_tol=2e-3)
    assert abs(tank["z_lo"] - parallel_rlc(F_LO, 1.96e9, 0.9)) < 0.05


def test_tank_needs_one_resonance():
    frequency = np.linspace(1e9, 1.5e9, 101)
    with pytest.raises(dacmodel.ModelError, match="0 times"):
        dacmodel.tank(frequency, parallel_rlc(frequency, 1.96e9, 0.9))


def test_envelope_pole_is_the_one_pole_tank():
    resonance, q = 1.96e9, 0.9
    pole = dacmodel.envelope_pole(resonance, q)

    def one_pole(f):
        return 1 / (1 + 2j * q * (f - resonance) / resonance)

    assert dacmodel.envelope_response(pole, 0.0) == pytest.approx(1.0)
    for offset in (-F_IF, 25e6, 150e6):
        expected = one_pole(F_LO + offset) / one_pole(F_LO)
        assert dacmodel.envelope_response(pole, offset) == pytest.approx(expected, rel=1e-12)


# ------------------------------------------------------------------------------
# VGA gain at the carrier
# ------------------------------------------------------------------------------

def vga_response(frequency, gain=2.0 * np.exp(-2.2j), resonance=1.9e9, q=1.1):
    """A gain stage into a one-pole tank, gain at resonance."""
    return gain / (1 + 2j * q * (frequency - resonance) / resonance)


def test_vga_gain_at_the_carrier():
    frequency = np.linspace(1e9, 3e9, 401)
    value = dacmodel.vga_gain(frequency, vga_response(frequency))
    assert value == pytest.approx(vga_response(F_CARRIER), rel=2e-4)
    assert value != pytest.approx(vga_response(F_LO + F_IF), rel=0.01)
    halved = dacmodel.vga_gain(frequency, vga_response(frequency) / 2)
    assert 20 * np.log10(abs(value / halved)) == pytest.approx(6.02, abs=0.01)


def test_vga_gain_needs_the_carrier_and_an_output():
    frequency = np.linspace(1e9, 1.9e9, 101)
    with pytest.raises(dacmodel.ModelError, match="does not reach"):
        dacmodel.vga_gain(frequency, vga_response(frequency))
    frequency = np.linspace(1e9, 3e9, 401)
    with pytest.raises(dacmodel.ModelError, match="VGA gain of"):
        dacmodel.vga_gain(frequency, 1e-5 * vga_response(frequency))


# ------------------------------------------------------------------------------
# Held record and the factors of a hard-switched quad
# ------------------------------------------------------------------------------

Z_LOAD = 45.0
FEED = 2e-3 * np.exp(0.7j)
CLOCK_SHIFT = 53e-12
DELAY = 300e-12
HELD_IF = 10e-3


def square(phase):
    """A switching quad's square wave, +-1, to its 7th harmonic, so that a
    sampled record keeps its fundamental at exactly 4/pi."""
    return sum(4 / np.pi / k * (-1) ** (k // 2) * np.cos(k * phase) for k in (1, 3, 5, 7))


def held_record(tmp_path, common=0j, crossed=0.0):
    """A quad that switches hard at fLO into Z_LOAD, with every tap stepped
    from dump to +1 after the fall at 1.5 samples, then to -1 after the fall
    at 5.5 samples. The model's origin lies a sample and a half before the
    first fall, here at CLOCK_SHIFT. A crossed share of the current flows
    into each quad pin on top of the IF current, as from taps of the wrong
    sign, and the common mode follows the quad's whole current."""
    step = 1.0 / (F_LO * 32)
    time = np.arange(int(round(8.5 * SAMPLE / step)) + 1) * step
    phase = ((time - CLOCK_SHIFT) / SAMPLE) % 1.0
    clock = np.clip((0.25 - np.abs(phase - 0.25)) / (20e-12 / SAMPLE) + 0.5, 0, 1) * 1.2

    def edge(at):
        return np.clip((time - at) / 100e-12 + 0.5, 0.0, 1.0)

    rise = 1.5 * SAMPLE + CLOCK_SHIFT + DELAY
    fall = 5.5 * SAMPLE + CLOCK_SHIFT + DELAY
    current = HELD_IF * (edge(rise) - 2 * edge(fall))
    lo = 2 * np.pi * F_LO * (time - CLOCK_SHIFT)
    output = Z_LOAD * current * square(lo) + np.real(FEED * np.exp(1j * lo))
    extra = crossed * np.abs(current)
    level = (np.abs(current) + 2 * extra) * np.real(common * np.exp(2j * lo))

    names = ["time", "dac_p", "dac_n", "clk", "i_ifp", "i_ifn"]
    write_table(tmp_path / "held.txt", names,
                np.column_stack([time, output + level, level, clock,
                                 np.maximum(current, 0) + extra, np.maximum(-current, 0) + extra]))
    record = dacmodel.read_table(tmp_path / "held.txt", names[1:])
    windows = (4.5 * SAMPLE, 5.5 * SAMPLE, 7.5 * SAMPLE, 8.5 * SAMPLE, 1.1 * SAMPLE, 1.2)
    return record, windows


def test_held_gain_is_four_over_pi_of_the_load(tmp_path):
    held = dacmodel.held_parameters(*held_record(tmp_path))
    assert held["gain"] == pytest.approx(4 / np.pi * Z_LOAD, rel=2e-3)
    assert held["feed"] == pytest.approx(FEED, abs=2e-3 * abs(FEED))
    assert held["held_a"] == pytest.approx(HELD_IF, rel=1e-6)
    assert held["origin_s"] == pytest.approx(CLOCK_SHIFT, abs=1e-12)


def test_held_common_mode_at_twice_the_lo(tmp_path):
    """A common mode at 2 fLO that follows the quad's current, the same for
    either sign of the code, as a ratio to the differential at fLO."""
    per_ampere = 0.9 * np.exp(-2.1j)
    held = dacmodel.held_parameters(*held_record(tmp_path, common=per_ampere))
    assert held["common_per_ampere"] == pytest.approx(per_ampere, rel=1e-3)
    expected = per_ampere / (4 / np.pi * Z_LOAD)
    assert held["common"] == pytest.approx(expected, rel=0.01)
    plain = dacmodel.held_parameters(*held_record(tmp_path))
    assert abs(plain["common"]) < 1e-9
    crossed = dacmodel.held_parameters(*held_record(tmp_path, common=per_ampere, crossed=0.2))
    assert crossed["common_per_ampere"] == pytest.approx(per_ampere, rel=1e-3)


def test_held_timing(tmp_path):
    held = dacmodel.held_parameters(*held_record(tmp_path))
    assert held["delay_s"] == pytest.approx(DELAY, abs=2e-12)
    shape = held["shape"]
    assert len(shape) == dacmodel.SHAPE_SAMPLES * dacmodel.STEPS
    assert shape[0] == pytest.approx(0.0, abs=1e-3)
    assert np.allclose(shape[8:], 1.0, atol=1e-9)
    assert np.all(np.diff(shape) >= -1e-12)


def test_held_record_must_switch(tmp_path):
    record, windows = held_record(tmp_path)
    record["i_ifp"] = 0 * record["i_ifp"]
    with pytest.raises(dacmodel.ModelError, match="held IF current"):
        dacmodel.held_parameters(record, windows)


# ------------------------------------------------------------------------------
# Sides run
# ------------------------------------------------------------------------------

def side_ratio(current, top=10e-3):
    """A side gain that rises and turns as the side's current falls."""
    return (1 + 0.4 * (1 - current / top)) * np.exp(0.3j * (1 - current / top))


def sides_record(tmp_path, first=2.2 * SAMPLE, signs=None):
    """A quad whose side gain follows side_ratio(), stepped through the
    groups of the sides run. Each state starts a quarter sample before its
    window, and each group's current is its share of 10 mA. signs gives each
    tap's wiring, -1 for a tap whose +1 and -1 inputs are crossed."""
    step = 1.0 / (F_LO * 32)
    states = dacmodel.side_states() * (np.ones(dacmodel.TAPS) if signs is None else signs)
    count = len(states)
    time = np.arange(int(round((first / SAMPLE + count + 0.5) * SAMPLE / step)) + 1) * step
    state = np.floor((time - first + SAMPLE / 4) / SAMPLE).astype(int)
    active = (state >= 0) & (state < count)
    taps = states[np.clip(state, 0, count - 1)] * UNITS / UNITS.sum() * 10e-3
    plus = np.where(active, np.maximum(taps, 0).sum(axis=1), 0.0)
    minus = np.where(active, np.maximum(-taps, 0).sum(axis=1), 0.0)
    output = Z_LOAD * 4 / np.pi * (plus * side_ratio(plus) - minus * side_ratio(minus))
    lo = np.exp(2j * np.pi * F_LO * time)
    output = np.real(output * lo + FEED * lo)
    names = ["time", "dac_p", "dac_n", "clk", "i_ifp", "i_ifn"]
    write_table(tmp_path / "sides.txt", names,
                np.column_stack([time, output, 0 * time, 0 * time, plus, minus]))
    return dacmodel.read_table(tmp_path / "sides.txt", names[1:]), (first, SAMPLE, 1.2)


def test_side_states_put_each_group_on_both_sides():
    states = dacmodel.side_states()
    assert states.shape == (2 * len(dacmodel.SIDE_GROUPS), dacmodel.TAPS)
    assert list(np.nonzero(states[2])[0]) == [8, 9, 10]
    assert np.all(states[-2] == 1) and np.all(states[-1] == -1)
    lines = dacmodel.side_drive().splitlines()
    assert len(lines) == 4 * dacmodel.TAPS
    assert lines[0].startswith("vp0 p0 0 pwl(0 {0*vdd} ")
    assert "xdrive19 p19 n19 d19 sp19 sn19 sd19 tap_drive" in lines


def test_side_gains_follow_the_side_current(tmp_path):
    sides = dacmodel.side_gains(*sides_record(tmp_path))
    groups = [sum(UNITS[list(group)]) for group in dacmodel.SIDE_GROUPS]
    expected = np.array(groups) / UNITS.sum() * 10e-3
    assert sides["current"] == pytest.approx(expected, rel=1e-9)
    ratio = side_ratio(expected) / side_ratio(expected[-1])
    assert sides["magnitude"] == pytest.approx(np.abs(ratio), rel=1e-6)
    assert sides["phase"] == pytest.approx(np.angle(ratio), abs=1e-6)


def test_side_gains_with_a_crossed_tap(tmp_path):
    # tap 9 alone is group 0, and crossed it feeds ifn in the group's +1 state
    signs = np.ones(dacmodel.TAPS)
    signs[9] = -1
    sides = dacmodel.side_gains(*sides_record(tmp_path, signs=signs))
    assert np.all(np.diff(sides["current"]) > 0)
    assert sides["current"][0] == pytest.approx(31 / UNITS.sum() * 10e-3, rel=1e-9)
    assert sides["current"][-1] == pytest.approx((UNITS.sum() - 31) / UNITS.sum() * 10e-3,
                                                 rel=1e-9)


def test_side_gains_refuse_a_dead_group(tmp_path):
    record, windows = sides_record(tmp_path)
    record["i_ifn"] = 0 * record["i_ifn"]
    with pytest.raises(dacmodel.ModelError, match="group 0: IF current"):
        dacmodel.side_gains(record, windows)
    with pytest.raises(dacmodel.ModelError, match="every tap"):
        dacmodel.side_gains(record, windows, dacmodel.SIDE_GROUPS[:-1])


def test_lo_phasor_known_line_and_grid():
    step = 1.0 / (F_LO * 32)
    time = np.arange(3200) * step
    values = 0.3 * np.cos(2 * np.pi * F_LO * time + 0.4) + 0.1
    phasor = dacmodel.lo_phasor(time, values, 10 / F_LO, 60 / F_LO)
    assert phasor == pytest.approx(0.3 * np.exp(0.4j), rel=1e-9)
    with pytest.raises(dacmodel.ModelError, match="whole fraction"):
        dacmodel.lo_phasor(np.arange(3200) * 20e-12, values, 0.0, 10 / F_LO)
    with pytest.raises(dacmodel.ModelError, match="outside"):
        dacmodel.lo_phasor(time, values, 90 / F_LO, 110 / F_LO)


def test_carrier_of_an_if_tone_is_two_over_pi():
    """The gain taken with a held IF current carries an IF tone of peak I1 to
    a carrier of (2/pi) I1 Z, as on the RF waveform of the same quad."""
    gain = 4 / np.pi * Z_LOAD
    amplitude = 8e-3

    # model side: the envelope is the gain times the IF current
    time = np.arange(4 * dacmodel.STEPS) * DT
    window = gain * amplitude * np.cos(2 * np.pi * F_IF * time)
    model_dbm = dacmodel.carrier_dbm(window, 1)

    # RF side: the IF current through a hard-switched quad
    step = 1.0 / (F_LO * 64)
    rf_time = np.arange(int(round(1.2 / F_IF / step))) * step
    rf = Z_LOAD * amplitude * np.cos(2 * np.pi * F_IF * rf_time) * square(2 * np.pi * F_LO * rf_time)
    record = measure.Record("rf", rf_time, {measure.PLUS: rf, measure.MINUS: 0 * rf})
    rf_dbm = measure.rf_figures(record, 0.0, 1)["carrier_dbm"]

    expected = 10 * np.log10((2 / np.pi * amplitude * Z_LOAD) ** 2 / (2 * measure.LOAD_OHMS) / 1e-3)
    assert model_dbm == pytest.approx(expected, abs=1e-9)
    assert rf_dbm == pytest.approx(expected, abs=0.02)


def test_rf_amplitudes_put_the_lower_sideband_on_the_carrier():
    time = np.arange(16 * dacmodel.STEPS) * DT
    window = 0.2 * np.exp(-2j * np.pi * F_IF * time + 0.3j) + 0.05 * np.exp(2j * np.pi * F_IF * time)
    amplitudes = dacmodel.rf_amplitudes(window, 4)
    assert amplitudes[measure.CARRIER_HARMONIC * 4] == pytest.approx(0.2 * np.exp(0.3j))
    assert amplitudes[measure.LO_HARMONIC * 4 + 4] == pytest.approx(0.05)
    assert abs(amplitudes[measure.LO_HARMONIC * 4]) < 1e-12


# ------------------------------------------------------------------------------
# Suppression on the envelope
# ------------------------------------------------------------------------------

STEPS = dacmodel.STEPS


def nrz_envelope(codes, weights, samples, skip=48, delay_points=STEPS // 4, per_sample=8):
    """Envelope of the FIR output held over each sample, from the fall after
    rise skip, each level starting delay_points model points after its fall."""
    output = coefficients.fir_output(codes, weights)
    points = np.arange(samples * dacmodel.STEPS) + dacmodel.STEPS // 2
    index = skip + (points - delay_points - dacmodel.STEPS // 2) // dacmodel.STEPS
    fine = output[index] * (40 + 25j)
    return fine.reshape(-1, dacmodel.STEPS // per_sample).mean(axis=1)


@pytest.fixture(scope="module")
def tone_codes():
    return measure.read_codes(ROOT / "tests" / "cases" / "tone_m3dbfs.txt")


def test_suppression_matches_the_coefficient_design(tone_codes):
    samples = 1024
    window = nrz_envelope(tone_codes, UNITS, samples)
    figures = dacmodel.suppression_figures(window, tone_codes, 48, samples, UNITS)
    ideal = coefficients.suppression_db(tone_codes, skip=48, samples=samples)
    assert figures["oob_suppression_db"] == pytest.approx(ideal, abs=0.1)
    # The level changes between model points STEPS / 4 - 1 and STEPS / 4, and
    # each record point is the mean of STEPS / 8 model points, centred
    # (STEPS / 8 - 1) / 2 points after the point that labels it.
    late = (STEPS // 8 - 1) / 2
    assert figures["window_offset_samples"] == pytest.approx(
        (STEPS // 4 - 0.5 - late) / STEPS, abs=0.03)


def test_crossed_tap_loses_the_suppression(tone_codes):
    samples = 1024
    crossed = UNITS.copy()
    crossed[9] = -crossed[9]
    window = nrz_envelope(tone_codes, crossed, samples)
    figures = dacmodel.suppression_figures(window, tone_codes, 48, samples, crossed)
    assert 8 < figures["oob_suppression_db"] < 14


def test_suppression_refuses_a_late_window(tone_codes):
    samples = 256
    window = nrz_envelope(tone_codes, UNITS, samples, delay_points=STEPS // 2)
    with pytest.raises(dacmodel.ModelError, match="lags"):
        dacmodel.suppression_figures(window, tone_codes, 48, samples, UNITS)


# ------------------------------------------------------------------------------
# Model records and parameter file
# ------------------------------------------------------------------------------

def test_read_envelope_and_window(tmp_path):
    path = tmp_path / "envelope.txt"
    rows = [f"{index} {index * 0.5:.6e} {-index:.6e}"
            for index in range(-4 * STEPS, 64 * STEPS, 4)]
    path.write_text(f"# lead 4 steps {STEPS} decimate 4 node out\n" + "\n".join(rows) + "\n")
    decimate, first, envelope = dacmodel.read_envelope(path)
    assert (decimate, first) == (4, -4 * STEPS)
    window = dacmodel.envelope_window(envelope, first, decimate, 2.5, 4)
    start = 2.5 * STEPS
    assert len(window) == STEPS and window[0] == pytest.approx(start / 2 - start * 1j)
    with pytest.raises(dacmodel.ModelError, match="not on a record point"):
        dacmodel.envelope_window(envelope, first, decimate, 2.51, 4)
    with pytest.raises(dacmodel.ModelError, match="too short"):
        dacmodel.envelope_window(envelope, first, decimate, 60.5, 4)


def test_read_envelope_refuses_bad_files(tmp_path):
    path = tmp_path / "envelope.txt"
    with pytest.raises(dacmodel.ModelError, match="no such file"):
        dacmodel.read_envelope(path)
    path.write_text("0 1 2\n4 1 2\n")
    with pytest.raises(dacmodel.ModelError, match="header"):
        dacmodel.read_envelope(path)
    path.write_text(f"# lead 4 steps {STEPS} decimate 4 node out\n0 1 2\n8 1 2\n")
    with pytest.raises(dacmodel.ModelError, match="consecutive"):
        dacmodel.read_envelope(path)
    path.write_text(f"# lead 4 steps {STEPS} decimate 4 node out\n0 1 2\n4 1\n")
    with pytest.raises(dacmodel.ModelError, match="index, real, imaginary"):
        dacmodel.read_envelope(path)
    path.write_text(f"# lead 4 steps {STEPS} decimate 4 node dac\n0 1 2\n4 1 2\n")
    with pytest.raises(dacmodel.ModelError, match="at dac, expected out"):
        dacmodel.read_envelope(path)


def ideal_parameters(weights, **changes):
    parameters = {
        "weights": np.asarray(weights, dtype=float),
        "levels": np.full(len(weights), 0.8),
        "conductance": 0.0,
        "source_current": np.array([1e-6, 1.0]),
        "source_level": np.array([0.8, 0.8]),
        "shape": np.where(np.arange(dacmodel.SHAPE_SAMPLES * dacmodel.STEPS) >= 1, 1.0, 0.0),
        "gain": 1.0 + 0j,
        "feed": 0j,
        "pole": 0j,
        "common": 0j,
        "dump_share": 0.0,
        "side_current": np.array([1.0]),
        "side_magnitude": np.array([1.0]),
        "side_phase": np.array([0.0]),
    }
    parameters.update(changes)
    return parameters


def test_write_parameters(tmp_path):
    path = tmp_path / "params.svh"
    dacmodel.write_parameters(path, ideal_parameters(UNITS), "test")
    lines = path.read_text().splitlines()
    assert lines[0] == "// generated by test; do not edit"
    assert "weight[9] = 3.100000000000e+01;" in lines
    assert "levels = 2;" in lines
    assert "pole_im = 0.000000000000e+00;" in lines
    assert not any(line.startswith("vga") for line in lines)
    with pytest.raises(dacmodel.ModelError, match="step shape"):
        dacmodel.write_parameters(path, ideal_parameters(UNITS, shape=np.ones(10)), "test")


# ------------------------------------------------------------------------------
# The SystemVerilog model in Icarus
# ------------------------------------------------------------------------------

def vga_flat(gain=1.0 + 0j, pole=0j, top=1.0, mix=0j):
    """VGA stage with one gain at every amplitude; a zero pole passes the
    stage's input through unfiltered."""
    amplitude = np.linspace(top / 32, top, 32)
    carrier = dacmodel.point_response(pole, -F_IF) if pole else 1.0
    table = dacmodel.vga_table(amplitude, np.full(32, gain), np.full(32, mix), carrier)
    return table, dacmodel.point_pole(pole) if pole else 0j


def run_model(tmp_path, parameters, codes, vga=None, node="out"):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    table, pole = vga or vga_flat()
    dacmodel.write_parameters(tmp_path / "ricfir_dac_params.svh", parameters, "test")
    dacmodel.write_vga_parameters(tmp_path / "ricfir_vga_params.svh", table, pole, "test")
    sources = [ROOT / "rtl" / "ricfir_taps.sv", ROOT / "model" / "ricfir_vga.sv",
               ROOT / "model" / "ricfir_dac.sv", ROOT / "model" / "ricfir_model_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(tmp_path / "model.vvp")]
                   + [str(path) for path in sources], check=True)
    (tmp_path / "codes.txt").write_text("".join(f"{code}\n" for code in codes))
    out = tmp_path / f"{node}.txt"
    subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp"), f"+codes={tmp_path / 'codes.txt'}",
                    f"+out={out}", f"+node={node}"], check=True, capture_output=True)
    return dacmodel.read_envelope(out, node)


def test_model_follows_the_fir_after_the_clk_fall(tmp_path, tone_codes):
    codes = tone_codes[:120]
    weights = UNITS * 1e-5
    weights[9] = -weights[9]
    decimate, first, envelope = run_model(tmp_path, ideal_parameters(weights), codes)
    window = dacmodel.envelope_window(envelope, first, decimate, 48.5, 64).reshape(64, STEPS)
    expected = coefficients.fir_output(codes, weights)
    assert np.allclose(window[:, 1:].real, expected[48:112, None], atol=1e-12)
    assert np.allclose(window[:, 0].real, expected[47:111], atol=1e-12)
    assert np.allclose(window.imag, 0.0, atol=1e-15)


def test_model_gain_pole_and_output_conductance(tmp_path):
    codes = np.ones(64, dtype=int)
    weights = UNITS * 1e-5
    gain, feed, vga = 3.0 - 4.0j, 0.01 + 0.02j, 0.6 + 0.8j
    parameters = ideal_parameters(weights, gain=gain, feed=feed, pole=0.5 + 0.3j,
                                  levels=np.full(20, 0.9), conductance=0.01)
    decimate, first, envelope = run_model(tmp_path, parameters, codes, vga_flat(vga))

    # taps see 0.1 V less than at their weight runs, so 0.1 % less current
    held = np.sum(weights * (-1.0) ** np.arange(20)) * (1 - 0.01 * 0.1)
    assert envelope[-1] == pytest.approx(vga * (gain * held + feed), rel=1e-9)


def test_model_common_mode_follows_the_quad_current(tmp_path):
    """The common mode at 2 fLO follows both sides' current added, whatever
    their sign, and reaches the output as B c d*."""
    codes = np.ones(64, dtype=int)
    weights = UNITS * 1e-5
    gain, common, mix = 3.0 - 4.0j, 0.5 - 0.2j, 2.0 + 1.0j
    parameters = ideal_parameters(weights, gain=gain, common=common, conductance=0.01,
                                  levels=np.full(20, 0.9))
    decimate, first, envelope = run_model(tmp_path, parameters, codes, vga_flat(mix=mix))

    held = np.sum(weights * (-1.0) ** np.arange(20)) * (1 - 0.01 * 0.1)
    quad = np.sum(weights) * (1 - 0.01 * 0.1)
    dac = gain * held
    assert envelope[-1] == pytest.approx(dac + mix * common * quad * np.conj(dac), rel=1e-9)


def test_model_scales_each_side_by_its_own_gain(tmp_path):
    """Each side's current meets the side-gain table at its own level, linear
    in magnitude and phase between entries, before the tank and the held
    gain."""
    codes = np.ones(64, dtype=int)
    weights = UNITS * 1e-5
    weights[9] = -weights[9]
    gain = 3.0 - 4.0j
    table = {"side_current": np.array([0.5e-3, 2e-3]), "side_magnitude": np.array([1.3, 1.0]),
             "side_phase": np.array([0.25, 0.0])}
    parameters = ideal_parameters(weights, gain=gain, **table)
    decimate, first, envelope = run_model(tmp_path, parameters, codes)

    signed = weights * (-1.0) ** np.arange(20)
    plus, minus = np.sum(signed[signed > 0]), -np.sum(signed[signed < 0])
    assert (plus, minus) == pytest.approx((1.66e-3, 1.04e-3))

    def ratio(current):
        share = (current - 0.5e-3) / 1.5e-3
        return (1.3 - 0.3 * share) * np.exp(1j * 0.25 * (1 - share))

    expected = gain * (plus * ratio(plus) - minus * ratio(minus))
    assert envelope[-1] == pytest.approx(expected, rel=1e-9)
    assert abs(expected - gain * (plus - minus)) > 0.1 * abs(expected)


def test_model_puts_the_dump_share_on_both_sides(tmp_path):
    """Where the dumped current returns through the quad, each pin carries
    half of it on top of its own taps, and the side gains are read there."""
    codes = np.tile([1, 1, 0, 0], 30)
    weights = UNITS * 1e-5
    table = {"side_current": np.array([0.5e-3, 2e-3]), "side_magnitude": np.array([1.3, 1.0]),
             "side_phase": np.array([0.25, 0.0]), "dump_share": 0.5}
    decimate, first, envelope = run_model(tmp_path, ideal_parameters(weights, **table), codes)
    window = dacmodel.envelope_window(envelope, first, decimate, 48.5, 64).reshape(64, STEPS)

    def ratio(current):
        share = np.clip((current - 0.5e-3) / 1.5e-3, 0.0, 1.0)
        return (1.3 - 0.3 * share) * np.exp(1j * 0.25 * (1 - share))

    signed = np.array([[weights[k] * (-1) ** k * codes[n - 2 * k] if n >= 2 * k else 0.0
                        for k in range(20)] for n in range(len(codes))])
    dumped = np.sum(np.where(signed == 0, weights, 0.0), axis=1) / 2
    plus = np.sum(np.maximum(signed, 0), axis=1) + dumped
    minus = np.sum(np.maximum(-signed, 0), axis=1) + dumped
    expected = plus * ratio(plus) - minus * ratio(minus)
    assert np.allclose(window[:, 1:], expected[48:112, None], rtol=1e-9, atol=1e-15)
    assert np.all(dumped[48:112] > 0)


def test_dump_share_from_the_state_sweep(tmp_path):
    states = read_states(tmp_path, UNITS * 1e-5)
    assert dacmodel.dump_share(states) == pytest.approx(0.0, abs=1e-6)
    states["i_ifp"][0] = states["i_ifn"][0] = np.sum(UNITS) * 1e-5 / 2
    assert dacmodel.dump_share(states) == pytest.approx(0.5)
    with pytest.raises(dacmodel.ModelError, match="carries 0.600"):
        dacmodel.side_parameters({"current": [1.0], "magnitude": [1.0], "phase": [0.0]}, 0.6)


# ------------------------------------------------------------------------------
# Supply meters
# ------------------------------------------------------------------------------

SUPPLY_CORE = """.subckt core vdd vss a b
xbias vdd vss vb bias
xsw0 vdd vss a b ifswitch units=2
xsw1 vdd vss
+ b a ifswitch units=4
xlobuf vdd vss lo lobuf
xtank vdd a b tank
.ends core
"""
SUPPLY_PORTS = {"bias": ["vdd", "vss", "vb"], "ifswitch": ["vdd", "vss", "p", "n"],
                "lobuf": ["vdd", "vss", "lo"],
                "tank": ["vdd", "out_p", "out_n"]}


def test_meter_port_puts_a_meter_on_every_supply_pin():
    text, meters = dacmodel.meter_port(SUPPLY_CORE, SUPPLY_PORTS)
    lines = text.splitlines()
    assert meters["ifswitch"] == ["vmeter_vdd_xsw0", "vmeter_vdd_xsw1"]
    assert "xsw1 vdd_xsw1 vss b a ifswitch units=4" in lines
    assert "vmeter_vdd_xsw1 vdd vdd_xsw1 0" in lines
    assert lines[0] == ".subckt core vdd vss a b" and lines[-1] == ".ends core"
    assert sum(len(names) for names in meters.values()) == 5


def test_meter_port_fails_on_a_missing_cell_or_a_pin_off_vdd():
    with pytest.raises(dacmodel.ModelError, match="no instance of lobuf"):
        dacmodel.meter_port(SUPPLY_CORE.replace("xlobuf vdd vss lo lobuf\n", ""),
                                SUPPLY_PORTS)
    with pytest.raises(dacmodel.ModelError, match="vss on its vdd pin"):
        dacmodel.meter_port(SUPPLY_CORE.replace("xtank vdd", "xtank vss"), SUPPLY_PORTS)


def test_flat_vga_table_gives_the_small_signal_model(tmp_path):
    """A table that holds the small-signal gain at every amplitude, with the
    output tank's pole, gives the carrier of the constant gain that the model
    carried before the VGA stage, on the full-scale tone."""
    codes = np.tile([1, 0, -1, 0], 16)
    weights = UNITS * 2.8e-5
    vga = 0.755 * np.exp(-0.546j)
    dac_pole = dacmodel.point_pole(dacmodel.envelope_pole(1.854e9, 1.04))
    parameters = ideal_parameters(weights, gain=61.6 * np.exp(0.1j), feed=1e-3 * np.exp(0.7j),
                                  pole=dac_pole)
    stage = vga_flat(vga, dacmodel.envelope_pole(1.793e9, 1.06), top=2.0)

    decimate, first, dac = run_model(tmp_path, parameters, codes, stage, node="dac")
    dac = dacmodel.envelope_window(dac, first, decimate, 48.5, 4)
    decimate, first, out = run_model(tmp_path, parameters, codes, stage)
    out = dacmodel.envelope_window(out, first, decimate, 48.5, 4)
    before = dacmodel.carrier_dbm(vga * dac, 1)
    assert dacmodel.carrier_dbm(out, 1) == pytest.approx(before, abs=0.01)
