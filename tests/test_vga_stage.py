# ==============================================================================
# test_vga_stage.py  VGA stage of the DAC model: table, known answers in Icarus
# ==============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ricfir import F_CARRIER, F_IF, F_S, dacmodel

ROOT = Path(__file__).resolve().parent.parent
DT = 1.0 / (F_S * dacmodel.STEPS)
PERIOD = 4 * dacmodel.STEPS          # model points an IF period

G0 = 0.75 * np.exp(-0.55j)           # small-signal gain at the carrier
OUT_POLE = dacmodel.envelope_pole(1.80e9, 1.06)
CARRIER = dacmodel.point_response(OUT_POLE, -F_IF)
AMPLITUDES = np.linspace(0.03, 1.2, 40)


def db(value):
    return 20 * math.log10(abs(value))


# ------------------------------------------------------------------------------
# Stage in Icarus
# ------------------------------------------------------------------------------

def compile_stage(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    vvp = folder / "stage.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", str(vvp),
                    str(ROOT / "model" / "ricfir_vga.sv"), str(ROOT / "model" / "ricfir_vga_tb.sv")],
                   check=True, capture_output=True)
    return vvp


def run_stage(folder, table, envelope, pole=OUT_POLE, common=None):
    """Output envelope of the stage for a DAC tank envelope and a common
    mode, one value a point."""
    if common is None:
        common = np.zeros(len(envelope), dtype=complex)
    dacmodel.write_vga_parameters(folder / "ricfir_vga_params.svh", table,
                                  dacmodel.point_pole(pole), "test")
    vvp = compile_stage(folder)
    source = folder / "in.txt"
    output = folder / "out.txt"
    source.write_text("".join(f"{value.real:.12e} {value.imag:.12e} {level.real:.12e} "
                              f"{level.imag:.12e}\n" for value, level in zip(envelope, common)))
    result = subprocess.run(["vvp", "-n", str(vvp), f"+in={source}", f"+out={output}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or f"{len(envelope)} points" not in result.stdout:
        raise RuntimeError(result.stdout + result.stderr)
    values = np.loadtxt(output, ndmin=2)
    return values[:, 0] + 1j * values[:, 1]


def tones(amplitudes, periods=8):
    """Envelope of lines at -fIF (the carrier) and +fIF (the image) with the
    given peak amplitudes, and their time axis."""
    time = np.arange(periods * PERIOD) * DT
    carrier, image = amplitudes
    return time, carrier * np.exp(-2j * np.pi * F_IF * time) + image * np.exp(2j * np.pi * F_IF * time + 0.4j)


def line(time, envelope, offset, periods=4):
    """Phasor of the line at offset over the last periods IF periods."""
    span = slice(len(time) - periods * PERIOD, len(time))
    return complex(np.mean(envelope[span] * np.exp(-2j * np.pi * offset * time[span])))


NO_MIX = np.zeros(len(AMPLITUDES), dtype=complex)


def cubic_table(compression):
    gain = G0 * (1 - compression * AMPLITUDES ** 2)
    return dacmodel.vga_table(AMPLITUDES, gain, NO_MIX, CARRIER)


def flat_table(gain=G0, mix=0j):
    return dacmodel.vga_table(AMPLITUDES, np.full(len(AMPLITUDES), gain),
                              np.full(len(AMPLITUDES), mix), CARRIER)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_small_signal_carrier_is_the_table_gain(tmp_path):
    """The table's gain holds the output tank's response at the carrier, and
    the pole puts back exactly what was taken out."""
    time, envelope = tones((0.01, 0.0))
    output = run_stage(tmp_path, flat_table(), envelope)
    assert line(time, output, -F_IF) / line(time, envelope, -F_IF) == pytest.approx(G0, rel=1e-6)


@pytest.mark.parametrize("amplitude", [0.2, 0.5, 0.8])
def test_cubic_single_tone(tmp_path, amplitude):
    compression = 0.3
    time, envelope = tones((amplitude, 0.0))
    output = run_stage(tmp_path, cubic_table(compression), envelope)
    gain = line(time, output, -F_IF) / line(time, envelope, -F_IF)
    assert db(gain) - db(G0) == pytest.approx(db(1 - compression * amplitude ** 2), abs=0.05)


@pytest.mark.parametrize("amplitude", [0.2, 0.35])
def test_cubic_two_equal_tones(tmp_path, amplitude):
    """Carrier and image of equal amplitude a, as on the DAC's full-scale
    waveform: each loses 20 log10(1 - 3 c a^2) against the same tones through
    the flat table, which cancels the output tank's slope."""
    compression = 0.3
    time, envelope = tones((amplitude, amplitude))
    cubic = run_stage(tmp_path, cubic_table(compression), envelope)
    flat = run_stage(tmp_path, flat_table(), envelope)
    expected = db(1 - 3 * compression * amplitude ** 2)
    for offset in (-F_IF, F_IF):
        loss = db(line(time, cubic, offset)) - db(line(time, flat, offset))
        assert loss == pytest.approx(expected, abs=0.05)


def test_phase_against_amplitude(tmp_path):
    amplitude, slope = 0.6, 0.2
    gain = G0 * np.exp(1j * slope * AMPLITUDES ** 2)
    table = dacmodel.vga_table(AMPLITUDES, gain, NO_MIX, CARRIER)
    time, envelope = tones((amplitude, 0.0))
    output = run_stage(tmp_path, table, envelope)
    turn = np.angle(line(time, output, -F_IF) / line(time, envelope, -F_IF) / G0)
    assert turn == pytest.approx(slope * amplitude ** 2, abs=1e-4)


def test_phase_unwrapped_across_pi(tmp_path):
    gain = G0 * np.exp(1j * np.linspace(0.0, 1.5 * np.pi, len(AMPLITUDES)))
    table = dacmodel.vga_table(AMPLITUDES, gain, NO_MIX, CARRIER)
    assert np.all(np.diff(table["phase"]) > 0)
    amplitude = 0.5 * (AMPLITUDES[20] + AMPLITUDES[21])
    time, envelope = tones((amplitude, 0.0))
    output = run_stage(tmp_path, table, envelope)
    expected = 0.5 * (gain[20] + gain[21]) / abs(0.5 * (gain[20] + gain[21])) * abs(G0)
    measured = line(time, output, -F_IF) / line(time, envelope, -F_IF)
    assert np.angle(measured / expected) == pytest.approx(0.0, abs=2e-3)


def test_common_mode_mixes_the_conjugate(tmp_path):
    """A common mode c at 2 fLO and a carrier d at fLO - fIF give B c d* at
    the image, fLO + fIF, through the output tank's response there."""
    mix, common, amplitude = 0.9 * np.exp(1.1j), 0.03 * np.exp(-2.0j), 0.4
    time, envelope = tones((amplitude, 0.0))
    output = run_stage(tmp_path, flat_table(mix=mix), envelope,
                       common=np.full(len(envelope), common))
    image = mix / CARRIER * dacmodel.point_response(OUT_POLE, F_IF) * common * amplitude
    assert line(time, output, F_IF) == pytest.approx(image, rel=1e-6)
    assert line(time, output, -F_IF) == pytest.approx(G0 * amplitude, rel=1e-6)


def test_amplitude_beyond_the_table_stops_the_model(tmp_path):
    time, envelope = tones((1.3, 0.0), periods=1)
    with pytest.raises(RuntimeError, match="beyond the table's last amplitude"):
        run_stage(tmp_path, flat_table(), envelope)


# ------------------------------------------------------------------------------
# Tables that must fail
# ------------------------------------------------------------------------------

def test_short_table_fails():
    gain = np.full(15, G0)
    with pytest.raises(dacmodel.ModelError, match="15 amplitudes"):
        dacmodel.vga_table(np.linspace(0.01, 1.0, 15), gain, 0 * gain, CARRIER)


def test_table_must_rise():
    amplitude = AMPLITUDES.copy()
    amplitude[[10, 11]] = amplitude[[11, 10]]
    with pytest.raises(dacmodel.ModelError, match="do not rise"):
        dacmodel.vga_table(amplitude, np.full(len(amplitude), G0), NO_MIX, CARRIER)
    amplitude[11] = amplitude[10]
    with pytest.raises(dacmodel.ModelError, match="do not rise"):
        dacmodel.vga_table(amplitude, np.full(len(amplitude), G0), NO_MIX, CARRIER)


@pytest.mark.parametrize("where", ["amplitude", "gain", "mix"])
def test_table_must_be_finite(where):
    amplitude = AMPLITUDES.copy()
    gain = np.full(len(amplitude), G0)
    mix = NO_MIX.copy()
    if where == "amplitude":
        amplitude[7] = np.nan
    elif where == "gain":
        gain[7] = complex(np.inf, 0.0)
    else:
        mix[7] = complex(0.0, np.nan)
    with pytest.raises(dacmodel.ModelError, match=r"entries \[7\] are not finite"):
        dacmodel.vga_table(amplitude, gain, mix, CARRIER)


def test_table_must_reach_small_signal():
    amplitude = np.linspace(0.3, 1.2, 24)
    with pytest.raises(dacmodel.ModelError, match="misses small signal"):
        dacmodel.vga_table(amplitude, np.full(24, G0), np.zeros(24), CARRIER)


def bad_parameters(folder, entries, amplitude, magnitude="1.0"):
    lines = [f"entries = {entries};"]
    for k in range(entries):
        lines += [f"amplitude[{k}] = {amplitude(k)};", f"magnitude[{k}] = {magnitude};",
                  f"phase[{k}] = 0.0;", f"mix_magnitude[{k}] = 0.0;", f"mix_phase[{k}] = 0.0;"]
    lines += ["pole_re = 0.0;", "pole_im = 0.0;"]
    (folder / "ricfir_vga_params.svh").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("case, message", [
    ("short", "table of 15 amplitudes"),
    ("falling", "table amplitude 9 .* does not rise"),
    ("infinite", "table entry 0 is not finite"),
])
def test_stage_refuses_a_bad_table(tmp_path, case, message):
    """A parameter file written by other means is checked by the stage too."""
    if case == "short":
        bad_parameters(tmp_path, 15, lambda k: 0.1 * (k + 1))
    elif case == "falling":
        bad_parameters(tmp_path, 20, lambda k: 0.1 * (k + 1) if k != 9 else 0.05)
    else:
        bad_parameters(tmp_path, 20, lambda k: 0.1 * (k + 1), magnitude="1.0e308 * 10.0")
    vvp = compile_stage(tmp_path)
    (tmp_path / "in.txt").write_text("0.1 0.0 0.0 0.0\n")
    result = subprocess.run(["vvp", "-n", str(vvp), f"+in={tmp_path / 'in.txt'}",
                             f"+out={tmp_path / 'out.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert re.search(message, result.stdout + result.stderr)


# ------------------------------------------------------------------------------
# Block run and parameter file
# ------------------------------------------------------------------------------

def block_run(gain, mix, common):
    """Record of a block run: carrier d at the DAC tank, common mode c at
    twice the carrier, output G d + B c d*, and a start-up in the first
    periods that the window leaves out."""
    points = dacmodel.VGA_POINTS
    periods = dacmodel.VGA_SETTLE + dacmodel.VGA_WINDOW
    time = np.arange(periods * points + 1) / (F_CARRIER * points)
    turn = np.exp(2j * np.pi * F_CARRIER * time)
    source = 0.4 * np.exp(0.3j)
    level = common * source ** 2 / abs(source)
    output = np.real((gain * source + mix * level * np.conj(source)) * turn)
    start = time < dacmodel.VGA_SETTLE / F_CARRIER
    output = output + np.where(start, 0.05 * np.real(turn ** 3), 0.0)
    differential = np.real(source * turn)
    cm = np.real(level * turn ** 2)
    return {"scale": time, "in_p": cm + differential / 2, "in_n": cm - differential / 2,
            "out_p": output, "out_n": 0 * output}


def test_vga_run_parts_gain_and_mixing():
    gain, mix = 0.7 * np.exp(-0.6j), 1.3 * np.exp(2.5j)
    common = 0.08 * np.exp(-0.2j)
    amplitude, measured, mixing = dacmodel.vga_run(block_run(gain, mix, common),
                                                   block_run(gain, mix, -common))
    assert amplitude == pytest.approx(0.4, rel=1e-9)
    assert measured == pytest.approx(gain, rel=1e-9)
    assert mixing == pytest.approx(mix, rel=1e-9)


def test_vga_run_needs_two_common_modes():
    record = block_run(0.7, 1.0, 0.08)
    with pytest.raises(dacmodel.ModelError, match="same common mode"):
        dacmodel.vga_run(record, record)


def test_common_drive_has_a_floor():
    assert dacmodel.common_drive(-0.084 + 0.001j) == -0.084 + 0.001j
    small = dacmodel.common_drive(0.006 * np.exp(1.2j))
    assert abs(small) == pytest.approx(dacmodel.VGA_COMMON)
    assert np.angle(small) == pytest.approx(1.2)


def test_write_vga_parameters(tmp_path):
    path = tmp_path / "params.svh"
    table = flat_table()
    dacmodel.write_vga_parameters(path, table, 0.5 + 0.25j, "test")
    lines = path.read_text().splitlines()
    assert lines[0] == "// generated by test; do not edit"
    assert f"entries = {len(AMPLITUDES)};" in lines
    assert f"amplitude[0] = {AMPLITUDES[0]:.12e};" in lines
    assert f"magnitude[3] = {abs(G0 / CARRIER):.12e};" in lines
    assert "mix_magnitude[3] = 0.000000000000e+00;" in lines
    assert "pole_im = 2.500000000000e-01;" in lines
    assert table["small_signal"] == pytest.approx(G0)


def test_largest_envelope():
    values = {"gain": 3.0 - 4.0j, "weights": np.array([1e-3, -2e-3, 3e-3]), "feed": 0.01j}
    assert dacmodel.largest_envelope(values) == pytest.approx(5.0 * 6e-3 + 0.01)
    assert len(dacmodel.vga_levels()) >= dacmodel.MIN_VGA_ENTRIES
