# ==============================================================================
# test_aclr.py  Tests of the ACLR measurement on signals of known leakage
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import ricfir
from ricfir import F_IF, F_S, aclr, wcdma

CHIP_RATE = 3.84e6
SAMPLES = 2 ** 17
FIGURE_LINE = re.compile(r"^[a-z_]+ = -?\d+\.\d+$")


def package_env():
    """Environment that imports this checkout's ricfir and writes no bytecode."""
    paths = [str(Path(ricfir.__file__).parent.parent), os.environ.get("PYTHONPATH", "")]
    return {**os.environ, "PYTHONPATH": os.pathsep.join(filter(None, paths)),
            "PYTHONDONTWRITEBYTECODE": "1"}


def db(ratio):
    return 10 * np.log10(ratio)


def shifted(envelope, frequency, sample_rate=F_S):
    return envelope * np.exp(2j * np.pi * frequency * np.arange(len(envelope)) / sample_rate)


def unit_power(values):
    return values / np.sqrt(np.mean(np.abs(values) ** 2))


def neighbours(lower_db, upper_db, center=0.0, samples=SAMPLES, seed=1, offset=5e6):
    """Complex W-CDMA-like channel at center with others offset either side,
    each scaled exactly to the power given against the main channel (None
    for no channel)."""
    record = shifted(unit_power(wcdma.baseband(samples, seed)), center)
    for level, shift, other in ((lower_db, -offset, 100), (upper_db, offset, 200)):
        if level is not None:
            channel = unit_power(wcdma.baseband(samples, seed + other)) * 10 ** (level / 20)
            record = record + shifted(channel, center + shift)
    return record


# ------------------------------------------------------------------------------
# Measurement filter
# ------------------------------------------------------------------------------

def test_filter_noise_bandwidth_is_the_chip_rate():
    frequency = np.linspace(-4e6, 4e6, 800001)
    response = aclr.filter_power(frequency)
    assert np.sum(response) * (frequency[1] - frequency[0]) == pytest.approx(CHIP_RATE, rel=1e-4)


def test_filter_shape():
    assert aclr.filter_power([0.0, 1.49e6])[0] == 1.0
    assert aclr.filter_power([1.49e6])[0] == 1.0
    assert aclr.filter_power([-1.92e6, 1.92e6]) == pytest.approx([0.5, 0.5])
    assert aclr.filter_power([2.35e6, -2.35e6, 5e6]) == pytest.approx([0.0, 0.0, 0.0])


# ------------------------------------------------------------------------------
# Known adjacent power
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lower_db, upper_db", [(-45.0, -33.0), (-33.0, -45.0)])
def test_neighbours_of_known_power_complex(lower_db, upper_db):
    # carrier below the LO, as in the envelope of the RF output
    result = aclr.aclr(neighbours(lower_db, upper_db, center=-F_IF), F_S, -F_IF)
    assert result["lower_dbc"] == pytest.approx(lower_db, abs=0.2)
    assert result["upper_dbc"] == pytest.approx(upper_db, abs=0.2)
    assert result["worst_dbc"] == pytest.approx(-33.0, abs=0.2)
    assert result["worst_dbc"] == max(result["lower_dbc"], result["upper_dbc"])


@pytest.mark.parametrize("lower_db, upper_db", [(-50.0, -38.0), (-38.0, -50.0)])
def test_neighbours_of_known_power_real(lower_db, upper_db):
    record = np.real(neighbours(lower_db, upper_db, center=F_IF))
    result = aclr.aclr(record, F_S, F_IF)
    assert result["lower_dbc"] == pytest.approx(lower_db, abs=0.2)
    assert result["upper_dbc"] == pytest.approx(upper_db, abs=0.2)
    assert result["worst_dbc"] == pytest.approx(-38.0, abs=0.2)


@pytest.mark.parametrize("lower_db, upper_db", [
    (None, -40.0), (-40.0, None), (-47.0, -36.0), (-36.0, -47.0)])
def test_second_neighbours_of_known_power(lower_db, upper_db):
    record = neighbours(lower_db, upper_db, center=-F_IF, offset=10e6)
    second = aclr.aclr(record, F_S, -F_IF, aclr.SECOND_OFFSET_HZ)
    for side, level in (("lower_dbc", lower_db), ("upper_dbc", upper_db)):
        if level is None:
            assert second[side] < -85
        else:
            assert second[side] == pytest.approx(level, abs=0.2)
    assert second["worst_dbc"] == pytest.approx(max(filter(None, (lower_db, upper_db))), abs=0.2)

    # channels at 10 MHz leave the first adjacent channels empty
    assert aclr.aclr(record, F_S, -F_IF)["worst_dbc"] < -85


@pytest.mark.parametrize("lower_db, upper_db", [(-50.0, -42.0), (-42.0, -50.0)])
def test_second_neighbours_of_known_power_real(lower_db, upper_db):
    record = np.real(neighbours(lower_db, upper_db, center=F_IF, offset=10e6))
    second = aclr.aclr(record, F_S, F_IF, aclr.SECOND_OFFSET_HZ)
    assert second["lower_dbc"] == pytest.approx(lower_db, abs=0.2)
    assert second["upper_dbc"] == pytest.approx(upper_db, abs=0.2)


def test_both_offsets_on_one_record():
    record = neighbours(-38.0, -44.0, center=-F_IF) + neighbours(
        -46.0, -41.0, center=-F_IF, seed=7, offset=10e6) - shifted(
        unit_power(wcdma.baseband(SAMPLES, 7)), -F_IF)
    first = aclr.aclr(record, F_S, -F_IF)
    second = aclr.aclr(record, F_S, -F_IF, aclr.SECOND_OFFSET_HZ)
    assert (first["lower_dbc"], first["upper_dbc"]) == pytest.approx((-38.0, -44.0), abs=0.2)
    assert (second["lower_dbc"], second["upper_dbc"]) == pytest.approx((-46.0, -41.0), abs=0.2)


def test_main_power_is_the_filtered_mean_square():
    # an RRC-shaped channel passes 1 - a/4 of its power through the RRC filter
    record = 0.3 * unit_power(shifted(wcdma.baseband(SAMPLES, 3), -F_IF))
    result = aclr.aclr(record, F_S, -F_IF)
    assert result["main_power"] == pytest.approx(0.09 * (1 - 0.22 / 4), rel=0.01)


@pytest.mark.parametrize("kind, expected_dbc", [("complex", -38.19), ("real", -35.19)])
def test_tone_over_white_noise_of_known_density(kind, expected_dbc):
    rng = np.random.default_rng(21)
    n = np.arange(SAMPLES * 2)
    sigma = 1e-3
    tone_power = 1e-4
    frequency = F_IF + 0.3e6
    if kind == "complex":
        noise = sigma * (rng.standard_normal(len(n)) + 1j * rng.standard_normal(len(n))) / np.sqrt(2)
        tone = np.sqrt(tone_power) * np.exp(2j * np.pi * frequency * n / F_S)
        density = sigma ** 2 / F_S
    else:
        noise = sigma * rng.standard_normal(len(n))
        tone = np.sqrt(2 * tone_power) * np.cos(2 * np.pi * frequency * n / F_S)
        density = 2 * sigma ** 2 / F_S
    result = aclr.aclr(tone + noise, F_S, F_IF)

    # the filter's noise bandwidth is the chip rate
    adjacent = density * CHIP_RATE
    expected = db(adjacent / (tone_power + adjacent))
    assert expected == pytest.approx(expected_dbc, abs=0.01)
    assert result["lower_dbc"] == pytest.approx(expected, abs=0.2)
    assert result["upper_dbc"] == pytest.approx(expected, abs=0.2)
    assert result["lower_power"] == pytest.approx(adjacent, rel=0.05)


def test_wcdma_codes_through_ideal_dacs():
    figures = aclr.ideal_figures(samples=SAMPLES, seed=1)
    assert figures["source"]["worst_dbc"] < -85
    # the FIR is 3.1 dB down at 5 MHz from fs/4, so it must gain at least 2 dB
    assert figures["fir"]["worst_dbc"] < figures["one_tap"]["worst_dbc"] - 2
    assert -45 < figures["one_tap"]["worst_dbc"] < -25


# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

def test_too_short_record():
    length = aclr.segment_length(F_S)
    assert length == 8192
    record = wcdma.signal(length - 1, seed=1)
    with pytest.raises(ValueError, match="too short for the filter.*roll-off band"):
        aclr.aclr(record, F_S, F_IF)
    aclr.aclr(wcdma.signal(length, seed=1), F_S, F_IF)


def test_too_short_record_at_10_mhz():
    record = neighbours(-45.0, -40.0, center=-F_IF, samples=aclr.segment_length(F_S) - 1,
                        offset=10e6)
    with pytest.raises(ValueError, match="too short for the filter"):
        aclr.aclr(record, F_S, -F_IF, aclr.SECOND_OFFSET_HZ)


@pytest.mark.parametrize("center, sample_rate, complex_record", [
    (10e6, F_S, False),            # the lower channel reaches below 0 Hz
    (-F_IF, 145e6, True),          # holds the channels at 5 MHz, not at 10 MHz
    (F_S / 2 - 11e6, F_S, False),
])
def test_second_channel_outside_the_band(center, sample_rate, complex_record):
    record = wcdma.signal(SAMPLES // 4, seed=1)
    if complex_record:
        record = shifted(unit_power(wcdma.baseband(SAMPLES // 4, 1, sample_rate)), center,
                         sample_rate)
    aclr.aclr(record, sample_rate, center)
    with pytest.raises(ValueError, match="outside"):
        aclr.aclr(record, sample_rate, center, aclr.SECOND_OFFSET_HZ)


def test_overlapping_offset():
    with pytest.raises(ValueError, match="overlap"):
        aclr.aclr(wcdma.signal(SAMPLES // 4, seed=1), F_S, F_IF, 4e6)


def test_resolution_follows_the_sample_rate():
    assert aclr.segment_length(4 * F_S) == 4 * aclr.segment_length(F_S)
    result = aclr.aclr(wcdma.signal(SAMPLES, seed=1), F_S, F_IF)
    assert result["resolution_hz"] <= 0.1 * 0.22 * CHIP_RATE
    assert result["segments"] == 2 * SAMPLES // 8192 - 1


@pytest.mark.parametrize("center, complex_record", [
    (F_S / 2 - 6e6, False),
    (6e6, False),
    (-F_IF, False),
    (F_S / 2 - 6e6, True),
    (-F_S / 2 + 6e6, True),
])
def test_channel_outside_the_band(center, complex_record):
    record = wcdma.signal(SAMPLES // 4, seed=1)
    if complex_record:
        record = record + 0j
    with pytest.raises(ValueError, match="outside"):
        aclr.aclr(record, F_S, center)


@pytest.mark.parametrize("record, fault", [
    (np.full(10000, np.nan), "non-finite"),
    (np.zeros((2, 10000)), "one dimension"),
    (np.array(["1"] * 10000), "not numeric"),
    (np.zeros(10000), "no power"),
])
def test_garbled_record(record, fault):
    with pytest.raises(ValueError, match=fault):
        aclr.aclr(record, F_S, F_IF)


def test_bad_sample_rate():
    with pytest.raises(ValueError, match="sample rate"):
        aclr.aclr(np.ones(10000), -F_S, F_IF)


# ------------------------------------------------------------------------------
# Envelope records
# ------------------------------------------------------------------------------

def write_envelope(path, record, sample_rate=F_S, header=True):
    time = np.arange(len(record)) / sample_rate
    with open(path, "w") as stream:
        if header:
            stream.write("# envelope about fLO\ntime real imaginary\n")
        for row in zip(time, record.real, record.imag):
            stream.write("%.12e %.9e %.9e\n" % row)
    return path


def test_envelope_file_round_trip(tmp_path):
    record = neighbours(-45.0, -33.0, center=-F_IF, samples=20000)
    sample_rate, read = aclr.read_envelope(write_envelope(tmp_path / "model_wcdma.txt", record))
    assert sample_rate == pytest.approx(F_S, rel=1e-9)
    assert np.allclose(read, record, rtol=1e-8, atol=1e-9)


@pytest.mark.parametrize("text, fault", [
    ("0 1 2\n1e-9 1\n", "2 values"),
    ("0 1 2\n1e-9 1 x\n", "not a number"),
    ("0 1 2\n", "1 data rows"),
    ("0 1 2\n0 1 2\n", "increasing"),
    ("0 1 2\n1 1 2\n3 1 2\n", "uniform"),
])
def test_garbled_envelope_file(tmp_path, text, fault):
    path = tmp_path / "model_wcdma.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=fault):
        aclr.read_envelope(path)


def test_missing_envelope_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        aclr.read_envelope(tmp_path / "model_wcdma.txt")


def test_cli_on_an_envelope_file(tmp_path):
    record = neighbours(-33.0, -45.0, center=-F_IF, samples=40000)
    path = write_envelope(tmp_path / "model_wcdma.txt", record, header=False)
    result = subprocess.run([sys.executable, "-m", "ricfir.aclr", str(path)],
                            env=package_env(), capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert all(FIGURE_LINE.match(line) for line in lines)
    figures = dict(line.split(" = ") for line in lines)
    assert float(figures["record_lower_dbc"]) == pytest.approx(-33.0, abs=0.3)
    assert float(figures["record_worst_dbc"]) == float(figures["record_lower_dbc"])


def test_cli_fails_on_a_bad_file(tmp_path):
    path = tmp_path / "model_wcdma.txt"
    path.write_text("0 1\n")
    result = subprocess.run([sys.executable, "-m", "ricfir.aclr", str(path)],
                            env=package_env(), capture_output=True, text=True)
    assert result.returncode != 0
    assert "ricfir.aclr" in result.stderr and not result.stdout
