# ==============================================================================
# test_evm.py  Tests of the EVM receiver on records of known error
# ==============================================================================

import math

import numpy as np
import pytest

from ricfir import F_IF, F_S, evm, modulator, wcdma

CHIP_RATE = 3.84e6
SAMPLES = 2 ** 17
FLOOR_PCT = 0.39      # the tapered sent pulse through the plain receive filter
TOLERANCE = 0.1       # percentage points


def pulse_train(symbols, samples, sample_rate=F_S, delay=0.0):
    """symbols through the sent pulse, symbol i centred at i - 17 + delay
    chips from the first sample."""
    position = np.arange(samples) * CHIP_RATE / sample_rate - delay + wcdma.PULSE_CHIPS
    whole = np.floor(position).astype(np.int64)
    fraction = position - whole
    train = np.zeros(samples, dtype=complex)
    for offset in range(-wcdma.PULSE_CHIPS, wcdma.PULSE_CHIPS + 2):
        index = whole + offset
        inside = (index >= 0) & (index < len(symbols))
        train[inside] += (symbols[index[inside]]
                          * wcdma.shaped_pulse(fraction[inside] - offset))
    return train / math.sqrt(wcdma.pulse_energy())


def shifted(envelope, frequency, sample_rate=F_S):
    return envelope * np.exp(2j * np.pi * frequency * np.arange(len(envelope)) / sample_rate)


def sent(samples=SAMPLES, seed=1, sample_rate=F_S):
    chips = wcdma.chips(wcdma.chip_count(samples, sample_rate) + 8, seed)
    return chips, pulse_train(chips, samples, sample_rate)


def constant_error(count, size, seed):
    """Per-chip error of exactly size in magnitude, random in phase."""
    phase = np.random.default_rng(seed).uniform(0, 2 * np.pi, count)
    return size * np.exp(1j * phase)


def mismatch_factor():
    """Noise bandwidth of the receive filter over its gain on the sent pulse,
    against a matched filter (1 when the two are equal)."""
    t = np.arange(-wcdma.PULSE_CHIPS * 256, wcdma.PULSE_CHIPS * 256 + 1) / 256
    pulse = wcdma.shaped_pulse(t)
    receive = wcdma.rrc_pulse(t)
    return np.sum(pulse ** 2) * np.sum(receive ** 2) / np.sum(pulse * receive) ** 2


# ------------------------------------------------------------------------------
# Error-free records
# ------------------------------------------------------------------------------

def test_the_source_reads_the_floor():
    # the package's own record, which baseband() makes on its exact timing
    chips = wcdma.chips(wcdma.chip_count(SAMPLES), 1)
    result = evm.evm(wcdma.baseband(SAMPLES, 1), F_S, chips, 0.0)
    assert result["evm_pct"] == pytest.approx(FLOOR_PCT, abs=0.03)
    assert result["delay_chips"] == pytest.approx(-wcdma.PULSE_CHIPS, abs=1e-3)
    assert result["correlation"] > 0.999


def test_floor_is_the_same_at_the_models_rate():
    assert evm.floor_pct(4 * F_S, 2 ** 18) == pytest.approx(FLOOR_PCT, abs=0.03)


def test_helper_matches_the_package_pulse_train():
    chips, train = sent(20000)
    assert np.allclose(train, wcdma.baseband(20000, 1), rtol=0, atol=1e-9)


# ------------------------------------------------------------------------------
# Known error vectors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("size", [0.02, 0.05, 0.15])
def test_per_chip_error(size):
    chips, _ = sent()
    received = pulse_train(chips + constant_error(len(chips), size, 5), SAMPLES)
    expected = math.hypot(100 * size, FLOOR_PCT)
    assert evm.evm(received, F_S, chips, 0.0)["evm_pct"] == pytest.approx(expected, abs=TOLERANCE)


@pytest.mark.parametrize("gain, phase, delay", [
    (0.37, 1.1, 3.37),
    (12.0, -2.9, 0.5),
    (1e-3, 0.0, -4.81),
])
def test_gain_phase_and_delay_are_removed(gain, phase, delay):
    chips, _ = sent()
    error = constant_error(len(chips), 0.05, 6)
    clean = evm.evm(pulse_train(chips, SAMPLES), F_S, chips, 0.0)["evm_pct"]
    received = gain * np.exp(1j * phase) * pulse_train(chips + error, SAMPLES, delay=delay)
    result = evm.evm(shifted(received, -F_IF), F_S, chips, -F_IF)
    assert result["evm_pct"] == pytest.approx(math.hypot(5.0, clean), abs=TOLERANCE)
    assert result["delay_chips"] == pytest.approx(delay - wcdma.PULSE_CHIPS, abs=2e-3)
    assert np.angle(result["gain"] * np.exp(-1j * phase)) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("target", [0.02, 0.06])
def test_white_noise_of_known_power(target):
    # the noise in one chip rate of bandwidth against a unit-power signal,
    # times the receive filter's loss against a matched one
    chips, clean = sent()
    floor = evm.evm(clean, F_S, chips, 0.0)["evm_pct"]
    variance = target ** 2 * F_S / CHIP_RATE / mismatch_factor()
    rng = np.random.default_rng(17)
    noise = math.sqrt(variance / 2) * (rng.standard_normal(SAMPLES) + 1j * rng.standard_normal(SAMPLES))
    result = evm.evm(clean + noise, F_S, chips, 0.0)
    assert result["evm_pct"] == pytest.approx(math.hypot(100 * target, floor), abs=TOLERANCE)


def test_mirrored_record_at_the_models_rate():
    # the bench's case: an envelope at 8 fs about fLO, carrier below it as
    # the lower sideband, so the chips come back conjugated
    rate = 8 * F_S
    samples = 300 * 528
    chips, _ = sent(samples, seed=2, sample_rate=rate)
    received = pulse_train(chips + constant_error(len(chips), 0.04, 8), samples, rate, delay=1.23)
    record = 0.2 * np.exp(0.7j) * shifted(np.conj(received), -F_IF, rate)
    result = evm.evm(record, rate, chips, -F_IF, mirrored=True)
    assert result["evm_pct"] == pytest.approx(math.hypot(4.0, FLOOR_PCT), abs=TOLERANCE)
    assert result["chips"] > 250
    with pytest.raises(ValueError, match="does not carry the chips"):
        evm.evm(record, rate, chips, -F_IF)


def test_real_record_at_the_intermediate_frequency():
    chips, clean = sent(SAMPLES // 2)
    record = np.real(shifted(clean, F_IF))
    assert evm.evm(record, F_S, chips, F_IF)["evm_pct"] == pytest.approx(FLOOR_PCT, abs=0.05)


# ------------------------------------------------------------------------------
# Records that must fail
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def good():
    chips, clean = sent(SAMPLES // 4)
    return chips, clean


@pytest.mark.parametrize("change, fault", [
    (lambda record: np.where(np.arange(len(record)) == 5000, np.nan, record), "non-finite"),
    (lambda record: np.stack([record, record]), "one dimension"),
    (lambda record: record.astype(str), "not numeric"),
    (lambda record: record[:80 * 66], "too short"),
])
def test_garbled_record(good, change, fault):
    chips, clean = good
    with pytest.raises(ValueError, match=fault):
        evm.evm(change(clean), F_S, chips, 0.0)


@pytest.mark.parametrize("rate, fault", [
    (2 * F_S, "does not carry the chips"),
    (8 * F_S, "too short"),
    (F_S / 8, "samples a chip"),
    (F_S * 1.01, "does not carry the chips"),
    (-F_S, "sample rate"),
    (float("nan"), "sample rate"),
])
def test_mis_rated_record(good, rate, fault):
    chips, clean = good
    with pytest.raises(ValueError, match=fault):
        evm.evm(clean, rate, chips, 0.0)


def test_channel_outside_the_band(good):
    chips, clean = good
    with pytest.raises(ValueError, match="outside"):
        evm.evm(clean, F_S, chips, F_S / 2)


@pytest.mark.parametrize("change, fault", [
    (lambda chips: chips[:200], "do not cover"),
    (lambda chips: wcdma.chips(len(chips), 2), "does not carry the chips"),
    (lambda chips: np.where(np.arange(len(chips)) == 3, np.inf, chips), "non-finite"),
    (lambda chips: np.zeros(len(chips)), "zero"),
    (lambda chips: chips.reshape(1, -1), "one numeric row"),
])
def test_wrong_chips(good, change, fault):
    chips, clean = good
    with pytest.raises(ValueError, match=fault):
        evm.evm(clean, F_S, change(chips), 0.0)


# ------------------------------------------------------------------------------
# Chips under the codes
# ------------------------------------------------------------------------------

def test_code_chips_are_under_the_signal():
    samples = 2 ** 15
    chips = wcdma.code_chips(samples, seed=3)
    result = evm.evm(wcdma.signal(samples, seed=3), F_S, chips, F_IF)
    start = modulator.SETTLE_SAMPLES * float(wcdma.chip_ratio(F_S))
    assert result["evm_pct"] == pytest.approx(FLOOR_PCT, abs=0.05)
    assert result["delay_chips"] == pytest.approx(-wcdma.PULSE_CHIPS - start, abs=1e-3)


def test_longer_chip_draw_extends_the_shorter():
    assert np.array_equal(wcdma.chips(100, 4), wcdma.chips(5000, 4)[:100])
