# ==============================================================================
# test_wcdma.py  Tests of the W-CDMA-like signal and its codes
# ==============================================================================

import os
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import ricfir
from ricfir import F_IF, F_S, aclr, modulator, wcdma

CHIP_RATE = 3.84e6
ROLL_OFF = 0.22
SAMPLES = 2 ** 16


def package_env():
    """Environment that imports this checkout's ricfir and writes no bytecode."""
    paths = [str(Path(ricfir.__file__).parent.parent), os.environ.get("PYTHONPATH", "")]
    return {**os.environ, "PYTHONPATH": os.pathsep.join(filter(None, paths)),
            "PYTHONDONTWRITEBYTECODE": "1"}


def raised_cosine_99_bandwidth():
    """99 % power bandwidth of a raised-cosine spectrum, by bisection on a fine grid."""
    frequency = np.linspace(0, CHIP_RATE, 400001)
    flat = (1 - ROLL_OFF) * CHIP_RATE / 2
    shape = np.where(frequency <= flat, 1.0,
                     0.5 * (1 + np.cos(np.pi * np.clip(frequency - flat, 0, ROLL_OFF * CHIP_RATE)
                                       / (ROLL_OFF * CHIP_RATE))))
    cumulative = np.cumsum(shape) / np.sum(shape)
    return 2 * frequency[np.searchsorted(cumulative, 0.99)]


def occupied_bandwidth(frequencies, power, share=0.99):
    cumulative = np.cumsum(power) / np.sum(power)
    low = np.interp((1 - share) / 2, cumulative, frequencies)
    high = np.interp((1 + share) / 2, cumulative, frequencies)
    return low, high


# ------------------------------------------------------------------------------
# Pulse
# ------------------------------------------------------------------------------

def test_rrc_pulse_is_nyquist_through_its_match():
    # the pulse convolved with itself is zero at every other whole chip
    points = 128
    t = np.arange(-30 * points, 30 * points + 1) / points
    pulse = wcdma.rrc_pulse(t)
    energy = np.sum(pulse ** 2)
    for shift in (1, 2, 3, 5):
        overlap = np.sum(pulse[shift * points:] * pulse[:-shift * points])
        assert abs(overlap / energy) < 2e-3
    assert energy / points == pytest.approx(1.0, abs=2e-3)


def test_rrc_pulse_singular_points_are_continuous():
    edge = 1 / (4 * ROLL_OFF)
    for point in (0.0, edge, -edge):
        near = wcdma.rrc_pulse([point - 1e-6, point + 1e-6])
        assert wcdma.rrc_pulse([point])[0] == pytest.approx(near.mean(), abs=1e-5)


# ------------------------------------------------------------------------------
# Level, band and timing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("dbfs, rms", [(-9.0, 0.25089), (-15.0, 0.12574)])
def test_rms_level(dbfs, rms):
    # the rms of a sine of amplitude 10^(dbfs/20)
    samples = wcdma.signal(SAMPLES, seed=1, dbfs_rms=dbfs)
    assert np.sqrt(np.mean(samples ** 2)) == pytest.approx(rms, abs=1e-5)


def test_occupied_bandwidth_and_centre():
    frequencies, power, _, _ = aclr.spectrum(wcdma.signal(SAMPLES * 2, seed=2), F_S)
    low, high = occupied_bandwidth(frequencies, power)
    expected = raised_cosine_99_bandwidth()
    assert 4.0e6 < expected < 4.3e6
    assert high - low == pytest.approx(expected, rel=0.02)
    assert (low + high) / 2 == pytest.approx(F_IF, abs=30e3)


def test_half_power_at_half_the_chip_rate():
    # the raised cosine is odd about its half-power point, so a band centred
    # there holds half the power of an equal band at the centre
    frequencies, power, _, _ = aclr.spectrum(wcdma.signal(SAMPLES * 2, seed=3), F_S)
    offset = frequencies - F_IF
    centre = power[np.abs(offset) < 0.3e6].sum()
    for edge in (-CHIP_RATE / 2, CHIP_RATE / 2):
        near = power[np.abs(offset - edge) < 0.3e6].sum()
        assert near / centre == pytest.approx(0.5, abs=0.1)


def test_nothing_leaks_into_the_adjacent_channels():
    result = aclr.aclr(wcdma.signal(SAMPLES, seed=4), F_S, F_IF)
    assert result["worst_dbc"] < -85


def test_baseband_is_unit_power():
    envelope = wcdma.baseband(SAMPLES, seed=5)
    assert np.mean(np.abs(envelope) ** 2) == pytest.approx(1.0, rel=0.03)


def test_longer_record_extends_the_shorter():
    short = wcdma.baseband(5000, seed=6)
    long = wcdma.baseband(60000, seed=6)
    assert np.allclose(short, long[:5000], rtol=0, atol=1e-12)


def test_pulse_train_is_evaluated_at_the_sample_instants():
    # every fourth sample at 4 fs falls on a sample at fs
    fine = wcdma.baseband(4 * 20000, seed=8, sample_rate=4 * F_S)
    assert np.allclose(fine[::4], wcdma.baseband(20000, seed=8), rtol=0, atol=1e-12)
    assert not np.allclose(fine[1::4], wcdma.baseband(20000, seed=8), rtol=0, atol=1e-3)


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def test_codes_are_three_level_int8():
    output = wcdma.codes(8192, seed=1)
    assert output.dtype == np.int8
    assert set(np.unique(output)) == {-1, 0, 1}
    assert len(output) == 8192


def test_seed_is_reproducible_and_matters():
    first = wcdma.codes(2048, seed=11)
    assert np.array_equal(first, wcdma.codes(2048, seed=11))
    assert not np.array_equal(first, wcdma.codes(2048, seed=12))


def test_codes_carry_the_signal_four_samples_late():
    samples = wcdma.signal(SAMPLES, seed=7)
    output = wcdma.codes(SAMPLES, seed=7).astype(float)
    error = output[4:] - samples[:-4]
    wrong = output[5:] - samples[:-5]
    signal_power = aclr.aclr(samples, F_S, F_IF)["main_power"]
    error_power = aclr.aclr(error, F_S, F_IF)["main_power"]
    wrong_power = aclr.aclr(wrong, F_S, F_IF)["main_power"]
    # The NTF is about g across the channel, which leaves the loop's error
    # 37 dB under the signal there at seeds 1, 2 and 7.
    assert 10 * np.log10(error_power / signal_power) < -35
    assert 10 * np.log10(wrong_power / signal_power) > -20


def test_overload_is_reported():
    with pytest.raises(modulator.UnstableError, match="dBFS rms"):
        wcdma.codes(4096, seed=1, dbfs_rms=3.0)


def test_cli_writes_command_and_codes(tmp_path):
    out = tmp_path / "wcdma.txt"
    arguments = ["--samples", "300", "--seed", "9", "--out", str(out)]
    subprocess.run([sys.executable, "-m", "ricfir.wcdma"] + arguments,
                   check=True, env=package_env())
    lines = out.read_text().splitlines()
    assert lines[0] == "# " + shlex.join(["python", "-m", "ricfir.wcdma"] + arguments)
    assert np.array_equal([int(line) for line in lines[1:]], wcdma.codes(300, seed=9))


def test_cli_rejects_bad_count(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ricfir.wcdma", "--samples", "0",
                             "--seed", "1", "--out", str(tmp_path / "x.txt")],
                            env=package_env(), capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "x.txt").exists()
