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
from ricfir import F_S, aclr, modulator

CASES = Path(__file__).parent / "cases"
TONE_FILE = CASES / "tone_m3dbfs.txt"
RECORDS = {"tone_m3dbfs": (-3, 1), "tone_m6dbfs": (-6, 2), "tone_m1dbfs": (-1, 3),
           "tone_m9dbfs": (-9, 4), "tone_m12dbfs": (-12, 5)}


def package_env():
    """Environment that imports this checkout's ricfir and writes no bytecode."""
    paths = [str(Path(ricfir.__file__).parent.parent), os.environ.get("PYTHONPATH", "")]
    return {**os.environ, "PYTHONPATH": os.pathsep.join(filter(None, paths)),
            "PYTHONDONTWRITEBYTECODE": "1"}


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def test_quantizer_levels():
    assert [modulator.quantize(x) for x in (-2, -0.51, -0.49, 0, 0.49, 0.51, 2)] \
        == [-1, -1, 0, 0, 0, 1, 1]


@pytest.mark.parametrize("resonator", [0.0, modulator.RESONATOR])
def test_loop_follows_its_ntf_and_stf(resonator):
    # v = z^-4 u + (1 + (2 - g) z^-2 + z^-4) e, with e = v - quantizer input
    rng = np.random.default_rng(5)
    signal = 0.4 * rng.standard_normal(400)
    codes, quantizer_input = modulator.modulate(signal, seed=3, resonator=resonator)
    error = codes - quantizer_input
    n = np.arange(8, 400)
    expected = (signal[n - 4] + error[n] + (2 - resonator) * error[n - 2]
                + error[n - 4])
    assert np.allclose(codes[n], expected, atol=1e-9)
    assert np.allclose(modulator.ntf_taps(resonator), [1, 0, 2 - resonator, 0, 1])


def test_ntf_zeros_lie_on_the_unit_circle_at_the_notches():
    zeros = modulator.ntf_zeros()
    offset = modulator.notch_offset()
    assert np.allclose(np.abs(zeros), 1, atol=1e-9)
    assert np.sort(np.angle(zeros)) / (2 * np.pi) * F_S == pytest.approx(
        [-F_S / 4 - offset, -F_S / 4 + offset, F_S / 4 - offset, F_S / 4 + offset], abs=1.0)
    assert 4 * np.sin(2 * np.pi * offset / F_S) ** 2 == pytest.approx(modulator.RESONATOR)
    assert 4.5e6 < offset < 5e6


def test_codes_are_three_level():
    codes = modulator.tone(-3, 4096, seed=1)
    assert set(np.unique(codes)) == {-1, 0, 1}


def test_seed_is_reproducible_and_matters():
    first = modulator.tone(-3, 512, seed=11)
    assert np.array_equal(first, modulator.tone(-3, 512, seed=11))
    assert not np.array_equal(first, modulator.tone(-3, 512, seed=12))


# ------------------------------------------------------------------------------
# Tone, notches and stability
# ------------------------------------------------------------------------------

# The NTF is g at fs/4, so the tone line carries g times the error's own fs/4
# part, which compresses the tone by 0.04 to 0.09 dB from -20 to -1 dBFS.
@pytest.mark.parametrize("dbfs", [-3.0, -12.0])
def test_tone_power(dbfs):
    samples = 2 ** 16
    n = np.arange(modulator.SETTLE_SAMPLES + samples)
    signal = modulator.tone_amplitude(dbfs) * np.sin(np.pi * n / 2 + modulator.TONE_PHASE)
    codes, quantizer_input = modulator.modulate(signal, seed=1)
    carrier = np.exp(-1j * np.pi * n / 2)[modulator.SETTLE_SAMPLES:]

    def line(values):
        return 2 * np.mean(values[modulator.SETTLE_SAMPLES:] * carrier)

    expected = line(signal) + modulator.RESONATOR * line(codes - quantizer_input)
    assert abs(line(codes) - expected) < 1e-4
    assert 20 * np.log10(abs(line(codes))) == pytest.approx(dbfs, abs=0.1)


def shaped_noise(dbfs, samples, seed):
    """Codes less the input four samples earlier, the NTF's share alone."""
    n = np.arange(modulator.SETTLE_SAMPLES + samples)
    signal = modulator.tone_amplitude(dbfs) * np.sin(np.pi * n / 2 + modulator.TONE_PHASE)
    codes = modulator.stable_codes(signal, seed, f"{dbfs} dBFS").astype(float)
    return (codes[4:] - signal[:-4])[modulator.SETTLE_SAMPLES - 4:]


def welch(record, length):
    window = np.hanning(length)
    starts = range(0, len(record) - length + 1, length // 2)
    power = np.mean([np.abs(np.fft.rfft(record[k:k + length] * window)) ** 2
                     for k in starts], axis=0)
    return np.fft.rfftfreq(length, 1 / F_S), power


def test_notches_of_a_long_record_sit_at_the_ntf_zeros():
    frequencies, power = welch(shaped_noise(-6, 2 ** 18, seed=3), 4096)
    bin_hz = F_S / 4096
    offset = modulator.notch_offset()
    for notch in (F_S / 4 - offset, F_S / 4 + offset):
        near = np.abs(frequencies - notch) < 2.5e6
        found = frequencies[near][np.argmin(power[near])]
        assert abs(found - notch) <= bin_hz


def test_noise_density_in_the_adjacent_channels():
    frequencies, power = welch(shaped_noise(-3, 2 ** 16, seed=2), 4096)
    offset = np.abs(frequencies - F_S / 4)
    adjacent = np.abs(offset - modulator.notch_offset()) < 1e6
    band = (offset >= 20e6) & (offset <= 60e6)
    assert 10 * np.log10(power[band].mean() / power[adjacent].mean()) > 40


# The analytic figure takes the loop's error white, with the power of a
# uniform error of one step plus the dither. At -3 dBFS the quantizer input
# passes 1.5 on about 8 % of the samples, so the error is 1.4 dB stronger and
# gathers near fs/4, and the records of seeds 1 to 4 read 2.4 to 3.1 dB under
# the analytic figure. At -12 dBFS they read within 0.5 dB of it.
@pytest.mark.parametrize("dbfs, seed, low, high", [(-3, 2, -3.5, -2.0), (-12, 1, -1.0, 1.0)])
def test_inband_sqnr_against_the_ntf(dbfs, seed, low, high):
    samples = 2 ** 16
    codes = modulator.tone(dbfs, samples, seed).astype(float)
    power = np.abs(np.fft.rfft(codes * aclr.window(samples))) ** 2
    distance = np.abs(np.arange(len(power)) - samples // 4)
    band = distance * F_S / samples <= modulator.INBAND_HALF
    tone = distance <= 8
    measured = 10 * np.log10(power[tone].sum() / (power[band & ~tone].mean() * band.sum()))
    assert low < measured - modulator.inband_sqnr_db(dbfs) < high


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


@pytest.mark.parametrize("name", sorted(RECORDS))
def test_committed_tone_matches_its_command(name):
    path = CASES / f"{name}.txt"
    lines = path.read_text().splitlines()
    words = shlex.split(lines[0].lstrip("# "))
    assert words[:3] == ["python", "-m", "ricfir.modulator"]
    options = dict(zip(words[3::2], words[4::2]))
    dbfs, seed = RECORDS[name]
    assert float(options["--dbfs"]) == dbfs
    assert int(options["--seed"]) == seed
    assert options["--out"] == f"tests/cases/{name}.txt"
    assert int(options["--samples"]) == len(lines) - 1 == 2048

    codes = np.array([int(line) for line in lines[1:]])
    expected = modulator.tone(float(options["--dbfs"]), int(options["--samples"]),
                              int(options["--seed"]))
    assert np.array_equal(codes, expected)
