# ==============================================================================
# test_vga.py  Tests of the RF VGA measurements
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import ricfir
from ricfir import F_CARRIER, F_IF, F_LO, F_S, measure, vga

ROOT = Path(__file__).parent.parent
TONE_FILE = ROOT / "tests" / "cases" / "tone_m3dbfs.txt"
STEP = 10e-12
T0 = 4 / F_IF
PERIODS = 2


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def amplitude_of(dbm):
    return math.sqrt(2 * measure.LOAD_OHMS * 1e-3 * 10 ** (dbm / 10))


def tones(time, lines):
    return sum(amplitude * np.cos(2 * np.pi * frequency * time + phase)
               for frequency, amplitude, phase in lines)


def write_pairs(path, source, output, duration=(4 + PERIODS) / F_IF + 1e-9):
    """Record of in_p, in_n, out_p and out_n, as the vga_large deck writes it."""
    time = np.arange(int(round(duration / STEP)) + 1) * STEP
    source = tones(time, source)
    output = tones(time, output)
    columns = [time, 1.2 + source / 2, 1.2 - source / 2, 1.1 + output / 2, 1.1 - output / 2]
    header = " time v(in_p) v(in_n) v(out_p) v(out_n)\n"
    rows = np.column_stack(columns)
    with open(path, "w") as stream:
        stream.write(header)
        np.savetxt(stream, rows, fmt="%.12e")
    return measure.read_record(path, vga.INPUT + vga.OUTPUT)


def stage(path, drive_dbm, gain_db, image=0.0):
    """Input carrier at drive_dbm, output gain_db above it with an image line
    of the given share beside the output carrier."""
    source = amplitude_of(drive_dbm)
    output = source * 10 ** (gain_db / 20)
    return write_pairs(path,
                       [(F_CARRIER, source, 0.3)],
                       [(F_CARRIER, output, 1.2), (F_LO + F_IF, image * output, 0.0)])


# ------------------------------------------------------------------------------
# Large-signal figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gain, gain_large", [(-2.9, -3.7), (-3.7, -2.9)])
def test_gain_and_compression_in_both_orders(tmp_path, gain, gain_large):
    nominal = stage(tmp_path / "nominal.txt", -4.8, gain)
    large = stage(tmp_path / "large.txt", -4.8 + 3.0, gain_large)
    figures = vga.large_signal_figures(nominal, large, T0, PERIODS)
    assert figures["gain_db"] == pytest.approx(gain, abs=0.01)
    assert figures["gain_large_db"] == pytest.approx(gain_large, abs=0.01)
    assert figures["compression_db"] == pytest.approx(gain - gain_large, abs=0.01)
    assert figures["dac_carrier_dbm"] == pytest.approx(-4.8, abs=0.03)
    assert figures["carrier_dbm"] == pytest.approx(-4.8 + gain, abs=0.03)
    assert figures["input_step_db"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("step, passes", [(2.5, False), (3.2, True)])
def test_input_step_under_3_db_is_refused(tmp_path, step, passes):
    nominal = stage(tmp_path / "nominal.txt", -4.8, -3.0)
    large = stage(tmp_path / "large.txt", -4.8 + step, -3.1)
    figures = vga.large_signal_figures(nominal, large, T0, PERIODS)
    assert figures["input_step_db"] == pytest.approx(step, abs=0.01)
    if passes:
        vga.check_input_step(figures)
    else:
        with pytest.raises(measure.MeasureError, match="raised the VGA's input by 2.50 dB"):
            vga.check_input_step(figures)


def test_peak_ratio_counts_the_image(tmp_path):
    lone = stage(tmp_path / "lone.txt", -6, -2)
    paired = stage(tmp_path / "paired.txt", -6, -2, image=1.0)
    assert vga.large_signal_figures(lone, lone, T0, PERIODS)["peak_ratio"] == \
        pytest.approx(1.0, abs=0.01)
    assert vga.large_signal_figures(paired, paired, T0, PERIODS)["peak_ratio"] == \
        pytest.approx(2.0, abs=0.01)


def test_silent_output_has_no_carrier(tmp_path):
    record = write_pairs(tmp_path / "silent.txt", [(F_CARRIER, 0.2, 0.0)],
                         [(F_CARRIER, 1e-5, 0.0)])
    with pytest.raises(measure.MeasureError, match="no carrier above"):
        vga.large_signal_figures(record, record, T0, PERIODS)


def test_window_past_the_record_fails(tmp_path):
    record = stage(tmp_path / "short.txt", -6, -2)
    with pytest.raises(measure.MeasureError, match="too short"):
        vga.large_signal_figures(record, record, T0, PERIODS + 2)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "record.txt"
    stage(path, -6, -2)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([" time v(in_p) v(in_n) v(out_p) v(out_x)"] + lines[1:]) + "\n")
    with pytest.raises(measure.MeasureError, match="no column v\\(out_n\\)"):
        measure.read_record(path, vga.INPUT + vga.OUTPUT)


# ------------------------------------------------------------------------------
# Noise density in the band
# ------------------------------------------------------------------------------

def noise_sweep(upper=1e-9, lower=1e-9, inner=1e-6, outer=1e-6):
    """Density in V/sqrt(Hz) on a 1 MHz grid, flat in each region."""
    frequency = F_CARRIER + np.arange(-80, 81) * 1e6
    offset = frequency - F_CARRIER
    density = np.full(len(frequency), outer)
    density[np.abs(offset) < 20e6] = inner
    density[(offset >= 20e6) & (offset <= 60e6)] = upper
    density[(offset <= -20e6) & (offset >= -60e6)] = lower
    return frequency, density


def test_flat_band_density_against_the_carrier():
    frequency, density = noise_sweep()
    power = vga.band_density(frequency, density)
    assert power == pytest.approx(1e-18, rel=1e-9)
    assert vga.density_dbc_hz(power, 0.1) == pytest.approx(-156.990, abs=1e-3)


@pytest.mark.parametrize("upper, lower", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_both_sides_count_and_nothing_else(upper, lower):
    frequency, density = noise_sweep(upper=upper, lower=lower)
    assert vga.band_density(frequency, density) == pytest.approx(5e-18, rel=1e-9)


def test_band_needs_points_on_both_sides():
    frequency, density = noise_sweep()
    keep = frequency > F_CARRIER
    with pytest.raises(measure.MeasureError, match="lower band"):
        vga.band_density(frequency[keep], density[keep])


@pytest.mark.parametrize("fault", ["nan", "negative", "length"])
def test_garbled_density_fails(fault):
    frequency, density = noise_sweep()
    if fault == "nan":
        density[100] = np.nan
    elif fault == "negative":
        density[100] = -1e-9
    else:
        density = density[:-1]
    with pytest.raises(measure.MeasureError):
        vga.band_density(frequency, density)


@pytest.mark.parametrize("power, amplitude", [(0.0, 0.1), (1e-18, 0.0)])
def test_density_needs_noise_and_a_carrier(power, amplitude):
    with pytest.raises(measure.MeasureError):
        vga.density_dbc_hz(power, amplitude)


def test_noise_record_reads_and_refuses_garble(tmp_path):
    frequency, density = noise_sweep()
    path = tmp_path / "noise.txt"
    with open(path, "w") as stream:
        stream.write(" frequency onoise_spectrum\n")
        np.savetxt(stream, np.column_stack([frequency, density]))
    read_frequency, read_density = vga.read_noise(path)
    assert np.allclose(read_frequency, frequency) and np.allclose(read_density, density)

    lines = path.read_text().splitlines()
    lines[50] = f"{frequency[49]:.6e} garbled"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        vga.read_noise(path)
    with pytest.raises(measure.MeasureError):
        vga.read_noise(tmp_path / "missing.txt")


# ------------------------------------------------------------------------------
# Residual quantization noise of the FIR
# ------------------------------------------------------------------------------

def test_residual_of_a_known_line():
    """A line 30 MHz above fIF at 0.01 of the carrier, through a one-tap FIR."""
    samples = 4096
    n = np.arange(samples)
    offset_bin = round(30e6 / (F_S / samples))
    offset = offset_bin * F_S / samples
    levels = np.cos(np.pi * n / 2) + 0.01 * np.cos(2 * np.pi * (F_IF + offset) * n / F_S)
    hold = np.sinc((F_IF + offset) / F_S) / np.sinc(F_IF / F_S)
    expected = 10 * math.log10((0.01 * hold) ** 2 / 80e6)
    assert vga.fir_residual_dbc_hz(levels, units=(1,), fill=0) == pytest.approx(expected, abs=0.01)


def test_residual_of_the_committed_record():
    codes = measure.read_codes(TONE_FILE)
    assert vga.fir_residual_dbc_hz(codes) == pytest.approx(-120.6, abs=0.3)


def test_residual_needs_a_long_record():
    with pytest.raises(measure.MeasureError, match="too few"):
        vga.fir_residual_dbc_hz(np.tile([1, 0, -1, 0], 15))


def test_carrier_share_of_the_quad():
    assert vga.CARRIER_SHARE == pytest.approx(0.573 / 2, abs=5e-4)


# ------------------------------------------------------------------------------
# Post script of the large-signal bench
# ------------------------------------------------------------------------------

def run_post(folder):
    paths = [str(Path(ricfir.__file__).parent.parent), os.environ.get("PYTHONPATH", "")]
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "PYTHONDONTWRITEBYTECODE": "1",
           "PYTHONPATH": os.pathsep.join(filter(None, paths))}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "vga_large.py")],
                          capture_output=True, text=True, env=env, timeout=120)


def test_post_prints_the_figures(tmp_path):
    stage(tmp_path / "vga_nominal.txt", -4.8, -2.9, image=1.0)
    stage(tmp_path / "vga_large.txt", -1.8, -3.7, image=1.0)
    (tmp_path / "vga_large_window.txt").write_text(f"{T0} {PERIODS}\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["compression_db"]) == pytest.approx(0.8, abs=0.01)
    assert float(figures["carrier_dbm"]) == pytest.approx(-7.7, abs=0.03)


def test_post_fails_without_the_large_record(tmp_path):
    stage(tmp_path / "vga_nominal.txt", -4.8, -2.9)
    (tmp_path / "vga_large_window.txt").write_text(f"{T0} {PERIODS}\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr
