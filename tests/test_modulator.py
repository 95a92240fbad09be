# ==============================================================================
# test_modulator.py  Tests of the bandpass sigma-delta modulator
# ==============================================================================

import os
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import ricfir
from ricfir import F_S, modulator

CASES = Path(__file__).parent / "cases"
TONE_FILE = CASES / "tone_m3dbfs.txt"


def package_env():
    """Environment that imports this checkout's ricfir and writes no bytecode."""
    paths = [str(Path(ricfir.__file__).parent.parent), os.environ.get("PYTHONPATH", "")]
    return {**os.environ, "PYTHONPATH": os.pathsep.join(filter(None, paths)),
            "PYTHONDONTWRITEBYTECODE": "1"}


def hann_spectrum(codes):
    window = np.hanning(len(codes))
    amplitudes = np.fft.rfft(codes * window) / (window.sum() / 2)
    frequencies = np.fft.rfftfreq(len(codes), 1 / F_S)
    return frequencies, np.abs(amplitudes) ** 2


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def test_quantizer_levels():
    assert [modulator.quantize(x) for x in (-2, -0.51, -0.49, 0, 0.49, 0.51, 2)] \
        == [-1, -1, 0, 0, 0, 1, 1]


def test_loop_is_bandpass_transform_of_second_order_lowpass():
    # v = z^-4 u + (1 + z^-2)^2 e, with e = v - quantizer input (error + dither)
    rng = np.random.default_rng(5)
    signal = 0.4 * rng.standard_normal(400)
    codes, quantizer_input = modulator.modulate(signal, seed=3)
    error = codes - quantizer_input
    n = np.arange(8, 400)
    expected = signal[n - 4] + error[n] + 2 * error[n - 2] + error[n - 4]
    assert np.allclose(codes[n], expected, atol=1e-9)


def test_codes_are_three_level():
    codes = modulator.tone(-3, 4096, seed=1)
    assert set(np.unique(codes)) == {-1, 0, 1}


def test_seed_is_reproducible_and_matters():
    first = modulator.tone(-3, 512, seed=11)
    assert np.array_equal(first, modulator.tone(-3, 512, seed=11))
    assert not np.array_equal(first, modulator.tone(-3, 512, seed=12))


# ------------------------------------------------------------------------------
# Tone, notch and stability at -3 dBFS
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("dbfs", [-3.0, -12.0])
def test_tone_power(dbfs):
    codes = modulator.tone(dbfs, 8192, seed=1).astype(float)
    amplitude = abs(np.fft.rfft(codes)[len(codes) // 4]) * 2 / len(codes)
    assert 20 * np.log10(amplitude) == pytest.approx(dbfs, abs=0.05)


def test_noise_notch_at_quarter_rate():
    codes = modulator.tone(-3, 16384, seed=2).astype(float)
    frequencies, power = hann_spectrum(codes)
    offset = np.abs(frequencies - F_S / 4)
    tone_bins = offset < 4 * F_S / len(codes)
    notch = (offset < 2.5e6) & ~tone_bins
    band = (offset >= 20e6) & (offset <= 60e6)
    tone = power[tone_bins].sum()

    notch_density = power[notch].mean()
    band_density = power[band].mean()
    assert 10 * np.log10(band_density / notch_density) > 35
    assert 10 * np.log10(tone / power[notch].sum()) > 55


def test_stable_at_minus_3_dbfs():
    signal = modulator.tone_amplitude(-3) * np.sin(np.pi * np.arange(65536) / 2
                                                   + modulator.TONE_PHASE)
    codes, quantizer_input = modulator.modulate(signal, seed=4)
    assert np.max(np.abs(quantizer_input)) < 3.5
    # fs/4 content of the codes follows the input in every 1024-sample stretch
    carrier = np.exp(-1j * np.pi * np.arange(65536) / 2)
    residue = ((codes - signal) * carrier).reshape(-1, 1024).mean(axis=1)
    assert np.max(np.abs(residue)) < 0.01


def test_overload_is_reported():
    with pytest.raises(modulator.UnstableError):
        modulator.tone(6, 4096, seed=1)


def test_start_up_transient_is_skipped():
    settled = modulator.tone(-3, 256, seed=1)
    run = modulator.tone(-3, 256 + modulator.SETTLE_SAMPLES, seed=1, settle=0)
    assert np.array_equal(settled, run[modulator.SETTLE_SAMPLES:])
    amplitude = abs(np.fft.rfft(settled[:64].astype(float))[16]) * 2 / 64
    assert 20 * np.log10(amplitude) == pytest.approx(-3, abs=1.0)


# ------------------------------------------------------------------------------
# Command line and the committed tone
# ------------------------------------------------------------------------------

def test_cli_writes_command_and_codes(tmp_path):
    out = tmp_path / "tone.txt"
    arguments = ["--dbfs", "-6", "--samples", "100", "--seed", "9", "--out", str(out)]
    subprocess.run([sys.executable, "-m", "ricfir.modulator"] + arguments,
                   check=True, env=package_env())
    lines = out.read_text().splitlines()
    assert lines[0] == "# " + shlex.join(["python", "-m", "ricfir.modulator"] + arguments)
    codes = [int(line) for line in lines[1:]]
    assert len(codes) == 100
    assert np.array_equal(codes, modulator.tone(-6, 100, seed=9))


def test_committed_tone_matches_its_command():
    lines = TONE_FILE.read_text().splitlines()
    words = shlex.split(lines[0].lstrip("# "))
    assert words[:3] == ["python", "-m", "ricfir.modulator"]
    options = dict(zip(words[3::2], words[4::2]))
    assert float(options["--dbfs"]) == -3
    assert int(options["--samples"]) == len(lines) - 1 >= 112

    codes = np.array([int(line) for line in lines[1:]])
    expected = modulator.tone(float(options["--dbfs"]), int(options["--samples"]),
                              int(options["--seed"]))
    assert np.array_equal(codes, expected)
