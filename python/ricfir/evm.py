# ==============================================================================
# evm.py  Error vector magnitude of a W-CDMA-like record
# ==============================================================================
#
# Reference: 3GPP TS 25.101, User Equipment (UE) radio transmission and
# reception (FDD), section 6.8.2 (Error Vector Magnitude).

import math

import numpy as np

from ricfir import F_S, aclr, wcdma

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CHIP_RATE       = wcdma.CHIP_RATE
RECEIVE_CHIPS   = wcdma.PULSE_CHIPS       # receive filter span each side
SETTLE_CHIPS    = RECEIVE_CHIPS + 1       # dropped at each end of the record
MIN_CHIPS       = 64                      # measured chips, at least
MIN_CHIP_POINTS = 16                      # record samples a chip, at least
PHASES          = 8                       # chip phases of the coarse search
LOCK            = 0.5                     # least correlation with the chips
FINE_TOLERANCE  = 1e-4                    # of the timing search, in chips

# The receive filter is the root-raised cosine cut at +-17 chips without a
# taper. Its sidelobes stay under -54 dB, far enough for the shaped noise
# beside the channel. The sent pulse is tapered, so the two are not an exact
# Nyquist pair, which leaves a floor near 0.4 % (floor_pct()). The sent pulse
# itself as the receive filter would double it.


# ------------------------------------------------------------------------------
# Receiver
# ------------------------------------------------------------------------------

def chip_points(sample_rate):
    """Record samples a chip."""
    if not (np.isfinite(sample_rate) and sample_rate > 0):
        raise ValueError(f"sample rate {sample_rate!r} is not a positive number")
    points = sample_rate / CHIP_RATE
    if points < MIN_CHIP_POINTS:
        raise ValueError(f"sample rate {sample_rate / 1e6:g} MHz gives {points:.2f} samples "
                         f"a chip, under the {MIN_CHIP_POINTS} that the receiver needs")
    return points


def receive_filter(sample_rate):
    points = chip_points(sample_rate)
    span = int(math.floor(RECEIVE_CHIPS * points))
    taps = wcdma.rrc_pulse(np.arange(-span, span + 1) / points)
    return taps / np.sum(taps)


def baseband(record, sample_rate, center_hz, mirrored):
    """The record mixed from center_hz to 0 Hz and through the receive filter,
    one value a record sample."""
    record = aclr.check_record(record, sample_rate)
    aclr.check_band(center_hz, sample_rate, np.iscomplexobj(record), 0.0)
    taps = receive_filter(sample_rate)

    mixed = record * np.exp(-2j * np.pi * center_hz / sample_rate * np.arange(len(record)))
    if mirrored:
        mixed = np.conj(mixed)

    size = 2 ** math.ceil(math.log2(len(mixed) + len(taps) - 1))
    full = np.fft.ifft(np.fft.fft(mixed, size) * np.fft.fft(taps, size))
    span = len(taps) // 2
    return full[span:span + len(mixed)]


def sample_at(values, positions):
    """values at fractional sample positions, by cubic Lagrange interpolation."""
    index = np.floor(positions).astype(np.int64)
    u = positions - index
    weights = (-u * (u - 1) * (u - 2) / 6, (u + 1) * (u - 1) * (u - 2) / 2,
               -(u + 1) * u * (u - 2) / 2, (u + 1) * u * (u - 1) / 6)
    return sum(weight * values[index + shift] for weight, shift in zip(weights, (-1, 0, 1, 2)))


# ------------------------------------------------------------------------------
# Timing and gain
# ------------------------------------------------------------------------------

def check_chips(chips):
    chips = np.asarray(chips)
    if chips.ndim != 1 or not np.issubdtype(chips.dtype, np.number):
        raise ValueError(f"chips of shape {chips.shape} and type {chips.dtype} are not "
                         "one numeric row")
    if not np.all(np.isfinite(chips)):
        raise ValueError("chips hold a non-finite value")
    if not np.all(np.abs(chips) > 0):
        raise ValueError("chips hold a zero")
    return chips.astype(complex)


def coarse_timing(filtered, points, chips, first, last):
    """Position of chip 0 in record samples, to 1/PHASES chip, and its
    correlation, from the measured stretch first to last."""
    best = (-1.0, 0.0)
    for phase in np.arange(PHASES) / PHASES:
        start = math.ceil(first / points - phase)
        stop = math.floor(last / points - phase)
        count = stop - start + 1
        if count > len(chips):
            raise ValueError(f"{len(chips)} chips do not cover the {count} chips of the record")
        received = sample_at(filtered, (phase + np.arange(start, stop + 1)) * points)
        size = 2 ** math.ceil(math.log2(len(chips) + count))
        lags = np.fft.ifft(np.fft.fft(chips, size) * np.conj(np.fft.fft(received, size)))
        lags = np.abs(lags[:len(chips) - count + 1])
        lag = int(np.argmax(lags))
        score = lags[lag] / math.sqrt(np.sum(np.abs(received) ** 2)
                                      * np.sum(np.abs(chips[lag:lag + count]) ** 2))
        if score > best[0]:
            best = (score, (phase + start - lag) * points)
    return best


def fit(filtered, points, chips, position, indices):
    """Best complex gain and the error power against the scaled chips."""
    received = sample_at(filtered, position + indices * points)
    sent = chips[indices]
    gain = np.vdot(sent, received) / np.vdot(sent, sent).real
    error = np.sum(np.abs(received - gain * sent) ** 2)
    reference = abs(gain) ** 2 * np.vdot(sent, sent).real
    return gain, error / reference, received


def golden_minimum(function, low, high, tolerance):
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    left_value, right_value = function(left), function(right)
    while high - low > tolerance:
        if left_value < right_value:
            high, right, right_value = right, left, left_value
            left = high - ratio * (high - low)
            left_value = function(left)
        else:
            low, left, left_value = left, right, right_value
            right = low + ratio * (high - low)
            right_value = function(right)
    return (low + high) / 2


# ------------------------------------------------------------------------------
# EVM
# ------------------------------------------------------------------------------

def evm(record, sample_rate, chips, center_hz, mirrored=False):
    """rms error vector of the received chips against the sent ones, in percent.

    chips are the sent chips in order, at one chip period apart, and must
    cover the record. The delay of chip 0 against the record's first sample
    is found from the record. With mirrored, the channel is the lower
    sideband of the sent signal (its spectrum turned round), so the record
    is conjugated after mixing.
    """
    chips = check_chips(chips)
    filtered = baseband(record, sample_rate, center_hz, mirrored)
    points = chip_points(sample_rate)

    # chips whose receive filter lies wholly in the record
    first = SETTLE_CHIPS * points
    last = len(filtered) - 3 - SETTLE_CHIPS * points
    measured = math.floor((last - first) / points) + 1
    if measured < MIN_CHIPS:
        raise ValueError(
            f"record of {len(filtered)} samples is too short: it holds {max(measured, 0)} "
            f"chips after {SETTLE_CHIPS} chips are dropped at each end, under the "
            f"{MIN_CHIPS} that the figure needs")

    score, coarse = coarse_timing(filtered, points, chips, first, last)
    if not score >= LOCK:
        raise ValueError(f"the record does not carry the chips: correlation {score:.3f}, "
                         f"under {LOCK} (wrong sample rate, centre, sideband or seed)")

    # the fine search moves by at most one coarse step
    reach = points / PHASES
    low = math.ceil((first + reach - coarse) / points)
    high = math.floor((last - reach - coarse) / points)
    if low < 0 or high >= len(chips):
        raise ValueError(f"{len(chips)} chips do not cover chips {low} to {high} of the record")
    indices = np.arange(low, high + 1)

    position = golden_minimum(lambda trial: fit(filtered, points, chips, trial, indices)[1],
                              coarse - reach, coarse + reach, FINE_TOLERANCE * points)
    gain, error, received = fit(filtered, points, chips, position, indices)
    correlation = abs(np.vdot(chips[indices], received)) / math.sqrt(
        np.vdot(received, received).real * np.vdot(chips[indices], chips[indices]).real)
    if not correlation >= LOCK:
        raise ValueError(f"the record does not carry the chips: correlation {correlation:.3f} "
                         f"at the best timing, under {LOCK}")

    return {
        "evm_pct": 100 * math.sqrt(error),
        "delay_chips": position / points,
        "gain": complex(gain),
        "chips": len(indices),
        "correlation": float(correlation),
    }


def floor_pct(sample_rate=F_S, samples=2 ** 16, seed=1):
    """EVM of the sent pulse train alone, the receiver's own floor."""
    record = wcdma.baseband(samples, seed, sample_rate)
    return evm(record, sample_rate, wcdma.chips(wcdma.chip_count(samples, sample_rate), seed),
               0.0)["evm_pct"]
