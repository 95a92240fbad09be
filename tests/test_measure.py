# ==============================================================================
# test_measure.py  Tests of the spectral measurements on synthetic records
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import ricfir
from ricfir import F_CARRIER, F_IF, F_LO, F_S, coefficients, measure

ROOT = Path(__file__).parent.parent
TONE_FILE = ROOT / "tests" / "cases" / "tone_m3dbfs.txt"

COLUMNS = [measure.PLUS, measure.MINUS]
STEP = 10e-12
BIN_64 = F_S / 64                     # 3.959 MHz
FIGURE_LINE = re.compile(r"^[a-z_]+ = -?\d+\.\d+$")


# ------------------------------------------------------------------------------
# Record writers
# ------------------------------------------------------------------------------

def write_record(path, time, columns, digits=8):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time"] + list(columns)
    table = np.column_stack([time] + [columns[name] for name in columns])
    row = " ".join([f"% .{digits}e"] * len(names)) + " \n"
    with open(path, "w") as stream:
        stream.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        stream.write((row * len(table)) % tuple(table.ravel()))
    return path


def amplitude_of(dbm):
    return np.sqrt(2 * measure.LOAD_OHMS * 1e-3 * 10 ** (dbm / 10))


def tone_record(path, tones, duration=300e-9, step=STEP, common=0.6):
    """Differential record of (frequency, dBm, phase) tones into 100 ohm."""
    time = np.arange(int(round(duration / step)) + 1) * step
    differential = np.zeros_like(time)
    for frequency, dbm, phase in tones:
        differential += amplitude_of(dbm) * np.cos(2 * np.pi * frequency * time + phase)
    return write_record(path, time, {measure.PLUS: common + differential / 2,
                                     measure.MINUS: common - differential / 2})


def render_rf(path, levels, scale=1e-3, delay=0.3e-9, step=5e-12, harmonics=7):
    """Ideal RF output: levels held at fs, switched by the LO.

    The LO is a square wave cut at its harmonics-th harmonic, so the grid does
    not jitter its edges. The 7th suits the default 5 ps grid.
    """
    time = np.arange(int((len(levels) / F_S + delay) / step) + 2) * step
    index = np.floor((time - delay) * F_S).astype(int)
    levels = np.asarray(levels, dtype=float)
    held = np.where(index >= 0, levels[np.clip(index, 0, len(levels) - 1)], 0.0)
    phase = 2 * np.pi * F_LO * time
    lo = sum(4 / (np.pi * h) * (-1) ** ((h - 1) // 2) * np.cos(h * phase)
             for h in range(1, harmonics + 1, 2))
    differential = scale * held * lo
    return write_record(path, time, {measure.PLUS: 0.6 + differential / 2,
                                     measure.MINUS: 0.6 - differential / 2})


def package_env():
    """Environment that imports this checkout's ricfir and writes no bytecode."""
    paths = [str(Path(ricfir.__file__).parent.parent), os.environ.get("PYTHONPATH", "")]
    return {**os.environ, "PYTHONPATH": os.pathsep.join(filter(None, paths)),
            "PYTHONDONTWRITEBYTECODE": "1"}


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "ricfir.measure"] + list(arguments),
                          capture_output=True, text=True, env=package_env(),
                          timeout=120)


def rf(path, t0=20e-9, periods=16):
    record = measure.read_record(path, COLUMNS)
    return measure.rf_figures(record, t0, periods)


# ------------------------------------------------------------------------------
# Carrier power and LO feedthrough
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("carrier_dbm, lo_dbc, periods, t0", [
    (-10.0, -40.0, 16, 20e-9),
    (3.0, -25.0, 16, 31.3e-9),
    (-30.0, -55.0, 8, 7.7e-9),
])
def test_carrier_and_lo_power(tmp_path, carrier_dbm, lo_dbc, periods, t0):
    path = tone_record(tmp_path / "rf.txt", [
        (F_CARRIER, carrier_dbm, 0.4),
        (F_LO, carrier_dbm + lo_dbc, 1.9)])
    figures = rf(path, t0, periods)
    assert figures["carrier_dbm"] == pytest.approx(carrier_dbm, abs=0.02)
    assert figures["lo_feedthrough_dbc"] == pytest.approx(lo_dbc, abs=0.05)


def test_single_ended_tone_counts_once(tmp_path):
    time = np.arange(30001) * STEP
    swing = amplitude_of(-10) * np.cos(2 * np.pi * F_CARRIER * time)
    path = write_record(tmp_path / "rf.txt", time, {
        measure.PLUS: 0.6 + swing, measure.MINUS: np.full_like(time, 0.6)})
    assert rf(path)["carrier_dbm"] == pytest.approx(-10, abs=0.02)


def test_one_period_window_gives_carrier_and_lo(tmp_path):
    path = tone_record(tmp_path / "rf.txt", [(F_CARRIER, -10, 0.0), (F_LO, -45, 0.0)],
                       duration=60e-9)
    figures = rf(path, t0=20e-9, periods=1)
    assert figures["carrier_dbm"] == pytest.approx(-10, abs=0.02)
    assert figures["lo_feedthrough_dbc"] == pytest.approx(-35, abs=0.05)
    assert "band_dbc" not in figures


@pytest.mark.parametrize("header", ["time out_p out_n", "time v(out_p) v(out_n)"])
def test_node_names_with_or_without_v(tmp_path, header):
    path = tone_record(tmp_path / "rf.txt", [(F_CARRIER, -10, 0.0), (F_LO, -50, 0.0)])
    lines = path.read_text().splitlines()
    path.write_text("\n".join([" " + header] + lines[1:]) + "\n")
    assert rf(path)["carrier_dbm"] == pytest.approx(-10, abs=0.02)


@pytest.mark.parametrize("lo_dbc, other_side_dbc", [(-30, -90), (-90, -30)])
def test_lo_is_above_the_carrier(tmp_path, lo_dbc, other_side_dbc):
    path = tone_record(tmp_path / "rf.txt", [
        (F_CARRIER, -10, 0.0),
        (F_LO, -10 + lo_dbc, 0.5),
        (F_CARRIER - F_IF, -10 + other_side_dbc, 1.0)])
    assert rf(path)["lo_feedthrough_dbc"] == pytest.approx(lo_dbc, abs=0.05)


# Unequal lines on both sides of the LO, in both orders: the image sits at
# fLO + fIF and the sampling image at fLO - 3 fIF, never at their mirrors.
@pytest.mark.parametrize("image_dbc, sampling_dbc", [(-0.2, -9.4), (-9.4, -0.2)])
@pytest.mark.parametrize("periods", [1, 16])
def test_image_and_sampling_image(tmp_path, image_dbc, sampling_dbc, periods):
    path = tone_record(tmp_path / "rf.txt", [
        (F_CARRIER, -8, 0.1), (F_LO, -60, 1.1),
        (F_LO + F_IF, -8 + image_dbc, 2.1),
        (F_LO - 3 * F_IF, -8 + sampling_dbc, 0.9),
        (F_LO + 3 * F_IF, -8 - 25, 0.4)])
    figures = rf(path, 20e-9, periods)
    assert figures["carrier_dbm"] == pytest.approx(-8, abs=0.02)
    assert figures["image_dbc"] == pytest.approx(image_dbc, abs=0.05)
    assert figures["sampling_image_dbc"] == pytest.approx(sampling_dbc, abs=0.05)


def test_image_amplitude_error_shows(tmp_path):
    path = tone_record(tmp_path / "rf.txt", [
        (F_CARRIER, -8, 0.0), (F_LO + F_IF, -8 + 20 * np.log10(2), 0.5),
        (F_LO - 3 * F_IF, -8 - 20 * np.log10(2), 0.5)])
    figures = rf(path, 20e-9, 4)
    assert figures["image_dbc"] == pytest.approx(6.02, abs=0.05)
    assert figures["sampling_image_dbc"] == pytest.approx(-6.02, abs=0.05)


@pytest.mark.parametrize("carrier_dbm, found", [(-39.0, True), (-41.0, False)])
def test_carrier_threshold(tmp_path, carrier_dbm, found):
    path = tone_record(tmp_path / "rf.txt", [
        (F_CARRIER, carrier_dbm, 0.0), (F_LO, carrier_dbm - 40, 0.0)])
    if found:
        assert rf(path)["carrier_dbm"] == pytest.approx(carrier_dbm, abs=0.02)
    else:
        with pytest.raises(measure.MeasureError, match="no carrier above -40 dBm"):
            rf(path)


# ------------------------------------------------------------------------------
# Band bins, sides and edges
# ------------------------------------------------------------------------------

def test_band_weights_of_64_samples():
    offsets, weights = measure.band_weights(BIN_64)
    assert list(offsets) == list(range(5, 16))
    assert weights[0] == pytest.approx(0.44820, abs=1e-4)    # 17.81 to 21.77 MHz
    assert list(weights[1:-1]) == [1.0] * 9
    assert weights[-1] == pytest.approx(0.65540, abs=1e-4)   # 57.40 to 61.36 MHz
    assert np.sum(weights) * BIN_64 == pytest.approx(40e6)
    assert BIN_64 == pytest.approx(3.959e6, abs=1e3)


@pytest.mark.parametrize("periods, resolved", [(9, False), (10, True), (16, True)])
def test_band_needs_the_lo_bin_outside_it(periods, resolved):
    assert measure.resolves_band(F_IF / periods) == resolved


@pytest.mark.parametrize("side", [+1, -1])
def test_band_side_sign(tmp_path, side):
    path = tone_record(tmp_path / "rf.txt", [
        (F_CARRIER, -10, 0.0), (F_LO, -60, 0.0),
        (F_CARRIER + side * 6 * BIN_64, -40, 0.7)])
    figures = rf(path)
    near, far = ("band_upper_dbc", "band_lower_dbc")[::side]
    assert figures[near] == pytest.approx(-30, abs=0.05)
    assert figures[far] < -90
    assert figures["band_dbc"] == pytest.approx(-30, abs=0.05)


# A line on a bin centre counts by the share of its bin inside 20 to 60 MHz.
@pytest.mark.parametrize("periods, offset, share", [
    (16, 4, 0.0), (16, 5, 0.44820), (16, 6, 1.0), (16, 15, 0.65540),
    (32, 9, 0.0), (32, 10, 0.39640), (32, 11, 1.0), (32, 30, 0.81080), (32, 31, 0.0),
])
@pytest.mark.parametrize("side", [+1, -1])
def test_band_edges(tmp_path, periods, offset, share, side):
    bin_hz = F_IF / periods
    path = tone_record(tmp_path / "rf.txt", [
        (F_CARRIER, -10, 0.0), (F_LO, -60, 0.0),
        (F_CARRIER + side * offset * bin_hz, -40, 0.3)], duration=560e-9)
    band = rf(path, periods=periods)["band_dbc"]
    if share:
        assert band == pytest.approx(-30 + 10 * np.log10(share), abs=0.05)
    else:
        assert band < -90


def line_share(offset_hz, periods):
    """Share of a line's power that a window of whole IF periods counts in
    the band: the sinc^2 leakage of a rectangular window into each bin, times
    the bin's overlap with 20 to 60 MHz."""
    bin_hz = F_IF / periods
    bins = np.arange(1, 4 * periods)
    low = np.maximum((bins - 0.5) * bin_hz, 20e6)
    high = np.minimum((bins + 0.5) * bin_hz, 60e6)
    overlap = np.clip((high - low) / bin_hz, 0, 1)
    return float(np.sum(overlap * np.sinc(bins - offset_hz / bin_hz) ** 2))


# With bins near 1 MHz (64 IF periods) a line at 20.5 MHz is counted and one
# at 61 MHz is not. The bench's 16 periods have 3.96 MHz bins, so both lines
# sit in an edge bin and count by its share, which the centre rule made about
# 6% and 65%.
@pytest.mark.parametrize("periods, offset_hz, share", [
    (64, 20.5e6, 0.8622), (64, 61e6, 0.0948),
    (16, 20.5e6, 0.4634), (16, 61e6, 0.4522),
])
@pytest.mark.parametrize("side", [+1, -1])
def test_lines_near_the_band_edges(tmp_path, periods, offset_hz, share, side):
    assert line_share(offset_hz, periods) == pytest.approx(share, abs=1e-4)
    path = tone_record(tmp_path / "rf.txt", [
        (F_CARRIER, -10, 0.0), (F_LO, -60, 0.0),
        (F_CARRIER + side * offset_hz, -40, 0.3)],
        duration=(periods + 6) / F_IF, step=20e-12)
    band = rf(path, t0=3 / F_IF, periods=periods)["band_dbc"]
    assert band == pytest.approx(-30 + 10 * np.log10(share), abs=0.05)


def test_lo_bin_is_outside_the_band(tmp_path):
    path = tone_record(tmp_path / "rf.txt", [(F_CARRIER, -10, 0.0), (F_LO, -25, 0.0)])
    figures = rf(path)
    assert figures["lo_feedthrough_dbc"] == pytest.approx(-15, abs=0.05)
    assert figures["band_dbc"] < -90


@pytest.mark.parametrize("spur_dbc, found", [(-3.0, True), (3.0, False)])
@pytest.mark.parametrize("side", [+1, -1])
def test_carrier_must_be_strongest_near_itself(tmp_path, spur_dbc, found, side):
    path = tone_record(tmp_path / "rf.txt", [
        (F_CARRIER, -10, 0.0), (F_LO, -60, 0.0),
        (F_CARRIER + side * 9 * BIN_64, -10 + spur_dbc, 0.2)])
    if found:
        assert rf(path)["band_dbc"] == pytest.approx(spur_dbc, abs=0.05)
    else:
        with pytest.raises(measure.MeasureError, match="no carrier at"):
            rf(path)


@pytest.mark.parametrize("upper, lower, strongest", [(1.0, 0.5, +7), (0.5, 1.0, -9)])
def test_strongest_line_in_both_orders(upper, lower, strongest):
    amplitudes = np.zeros(100, dtype=complex)
    amplitudes[50 + 7] = upper
    amplitudes[50 - 9] = lower
    offset, magnitude = measure.strongest_near(amplitudes, 50, BIN_64)
    assert offset == pytest.approx(strongest * BIN_64)
    assert magnitude == 1.0


def test_if_line_above_fif_lands_below_the_carrier():
    n = np.arange(64)
    levels = (0.7 * np.cos(np.pi * n / 2)
              + 0.01 * np.cos(2 * np.pi * (16 + 7) * n / 64))
    carrier, lower, upper, _ = measure.nrz_band(levels)
    assert lower > 1e3 * upper
    assert upper < 1e-20


# ------------------------------------------------------------------------------
# Out-of-band suppression against one ideal tap
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tone_codes():
    return measure.read_codes(TONE_FILE)[:112]


@pytest.fixture(scope="module")
def fir_record(tmp_path_factory, tone_codes):
    path = tmp_path_factory.mktemp("fir") / "top.txt"
    return render_rf(path, coefficients.fir_output(tone_codes), step=1e-12, harmonics=31)


def test_ideal_tap_against_itself(tmp_path, tone_codes):
    path = render_rf(tmp_path / "tap.txt", tone_codes, scale=0.2)
    record = measure.read_record(path, COLUMNS)
    figures = measure.top_figures(record, tone_codes, 48, 64, 48 / F_S + 0.3e-9,
                                  units=[1])
    assert figures["window_offset_samples"] == pytest.approx(0, abs=0.02)
    # The lower and upper figures only cancel if IF fIF + df maps to carrier - df
    for name in ("oob_suppression_db", "oob_lower_db", "oob_upper_db"):
        assert figures[name] == pytest.approx(0, abs=0.1)


def test_rf_rendering_matches_design_figure(tmp_path, tone_codes, fir_record):
    codes_path = tmp_path / "codes.txt"
    codes_path.write_text("# bench codes\n" + "\n".join(map(str, tone_codes)) + "\n")
    t0 = 48 / F_S + 0.3e-9
    result = run_cli("top", str(fir_record), "--codes", str(codes_path),
                     "--skip", "48", "--samples", "64", "--t0", repr(t0))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["oob_suppression_db",
                                                       "carrier_dbm",
                                                       "window_offset_samples"]
    assert all(FIGURE_LINE.match(line) for line in lines)

    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert figures["oob_suppression_db"] == pytest.approx(
        coefficients.DESIGN_SUPPRESSION_DB, abs=1.0)
    assert figures["carrier_dbm"] > -40
    assert figures["window_offset_samples"] == pytest.approx(0, abs=0.02)


# The -3 dBFS record's two sides lie within 0.2 dB of each other through the
# unit counts, so this test takes the -6 dBFS record, whose sides differ by
# 1.5 dB, to tell a swap of the sides.
def test_rf_rendering_per_side(tmp_path):
    codes = measure.read_codes(TONE_FILE.with_name("tone_m6dbfs.txt"))[:112]
    path = render_rf(tmp_path / "top.txt", coefficients.fir_output(codes), step=1e-12,
                     harmonics=31)
    record = measure.read_record(path, COLUMNS)
    figures = measure.top_figures(record, codes, 48, 64, 48 / F_S + 0.3e-9)
    window = slice(48, 112)
    expected = measure.suppression(
        measure.nrz_band(codes[window])[:3],
        measure.nrz_band(coefficients.fir_output(codes)[window])[:3])
    for name in ("oob_lower_db", "oob_upper_db"):
        assert figures[name] == pytest.approx(expected[name], abs=0.5)
    assert expected["oob_lower_db"] != pytest.approx(expected["oob_upper_db"], abs=1)


def test_rf_cli_prints_four_figures(tmp_path):
    path = tone_record(tmp_path / "rf.txt", [
        (F_CARRIER, -10, 0.0), (F_LO, -50, 0.0),
        (F_LO + F_IF, -12, 0.3), (F_LO - 3 * F_IF, -19, 0.6)])
    result = run_cli("rf", str(path), "--t0", "20e-9", "--periods", "16")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["carrier_dbm",
                                                       "lo_feedthrough_dbc",
                                                       "image_dbc",
                                                       "sampling_image_dbc"]
    assert all(FIGURE_LINE.match(line) for line in lines)
    values = [float(line.split(" = ")[1]) for line in lines]
    assert values == pytest.approx([-10, -40, -2, -9], abs=0.05)


def rf_bench_run(folder, output, dac, duration=60e-9, step=STEP):
    """Run folder of the rf bench: its record of the output and DAC tank,
    each a list of (frequency, dBm, phase) tones, and its window file."""
    time = np.arange(int(round(duration / step)) + 1) * step

    def differential(tones):
        return sum(amplitude_of(dbm) * np.cos(2 * np.pi * frequency * time + phase)
                   for frequency, dbm, phase in tones)

    out, tank = differential(output), differential(dac)
    write_record(folder / "rf.txt", time, {
        "v(out_p)": 0.6 + out / 2, "v(out_n)": 0.6 - out / 2,
        "v(dac_p)": 1.1 + tank / 2, "v(dac_n)": 1.1 - tank / 2})
    (folder / "rf_window.txt").write_text("2.0e-08 3.5787e-08\n")


def run_rf_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "rf.py")],
                          capture_output=True, text=True, timeout=120, cwd=ROOT,
                          env={**package_env(), "SIGNOFF_DIR": str(folder)})


def test_rf_post_reads_the_output_and_the_dac_tank(tmp_path):
    rf_bench_run(tmp_path,
                 [(F_CARRIER, -7, 0.2), (F_LO, -47, 0.0), (F_LO + F_IF, -7.5, 1.0),
                  (F_LO - 3 * F_IF, -16.5, 2.0)],
                 [(F_CARRIER, -4, 0.5), (F_LO, -60, 0.0), (F_LO + F_IF, -3, 1.0)])
    result = run_rf_post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(FIGURE_LINE.match(line) for line in lines)
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert list(figures) == ["carrier_dbm", "lo_feedthrough_dbc", "image_dbc",
                             "sampling_image_dbc", "dac_carrier_dbm"]
    assert figures["carrier_dbm"] == pytest.approx(-7, abs=0.02)
    assert figures["lo_feedthrough_dbc"] == pytest.approx(-40, abs=0.05)
    assert figures["image_dbc"] == pytest.approx(-0.5, abs=0.05)
    assert figures["sampling_image_dbc"] == pytest.approx(-9.5, abs=0.05)
    assert figures["dac_carrier_dbm"] == pytest.approx(-4, abs=0.02)


@pytest.mark.parametrize("fault", ["no dac column", "garbled", "no window"])
def test_rf_post_fails_without_a_whole_record(tmp_path, fault):
    rf_bench_run(tmp_path, [(F_CARRIER, -7, 0.0)], [(F_CARRIER, -4, 0.0)])
    record = tmp_path / "rf.txt"
    lines = record.read_text().splitlines()
    if fault == "no dac column":
        record.write_text(lines[0].replace("v(dac_n)", "v(dac_x)") + "\n"
                          + "\n".join(lines[1:]) + "\n")
    elif fault == "garbled":
        lines[200] = lines[200][:30]
        record.write_text("\n".join(lines) + "\n")
    else:
        (tmp_path / "rf_window.txt").unlink()
    result = run_rf_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("rf: ")


def test_cli_fails_without_carrier(tmp_path):
    path = tone_record(tmp_path / "rf.txt", [(F_CARRIER, -60, 0.0), (F_LO, -70, 0.0)])
    result = run_cli("rf", str(path), "--t0", "20e-9", "--periods", "16")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no carrier" in result.stderr


@pytest.mark.parametrize("skip, samples, fault", [
    (48, 62, "whole number of IF periods"),
    (48, 4, "too few to resolve the noise band"),
    (48, 36, "too few to resolve the noise band"),
    (100, 64, "need 164"),
])
def test_top_window_errors(tone_codes, fir_record, skip, samples, fault):
    record = measure.read_record(fir_record, COLUMNS)
    with pytest.raises(measure.MeasureError, match=fault):
        measure.top_figures(record, tone_codes, skip, samples, 48 / F_S + 0.3e-9)


# ------------------------------------------------------------------------------
# Window offset against the ideal FIR output
# ------------------------------------------------------------------------------

# The rendering starts sample 48 at 0.3 ns + shift after 48 / fs, and the
# window at 0.3 ns after it, so the output lags the window by shift samples.
# The LO there keeps its harmonics up to the 31st on a 1 ps grid. Cut at the
# 7th, its missing harmonics move the timed offset of some records by up to
# 0.03 sample, more than the tolerance below.
@pytest.fixture(scope="module")
def long_codes():
    return measure.read_codes(TONE_FILE)[:120]


def shifted_record(path, codes, shift):
    return measure.read_record(
        render_rf(path, coefficients.fir_output(codes), delay=0.3e-9 + shift / F_S,
                  step=1e-12, harmonics=31),
        COLUMNS)


@pytest.mark.parametrize("shift", [0.0, 0.1, -0.1, 0.2, -0.2, 0.24, -0.24])
def test_window_offset_is_measured(tmp_path, long_codes, shift):
    record = shifted_record(tmp_path / "top.txt", long_codes, shift)
    figures = measure.top_figures(record, long_codes, 48, 64, 48 / F_S + 0.3e-9)
    assert figures["window_offset_samples"] == pytest.approx(shift, abs=0.02)
    assert figures["oob_suppression_db"] == pytest.approx(
        coefficients.DESIGN_SUPPRESSION_DB, abs=1.0)


def reported_offset(message):
    match = re.search(r"lags the code window by (-?\d+\.\d+) samples", message)
    assert match, message
    return float(match[1])


@pytest.mark.parametrize("shift", [0.3, -0.3, 1.0, -1.0, 2.0])
def test_window_off_by_more_than_a_quarter_sample_fails(tmp_path, long_codes, shift):
    record = shifted_record(tmp_path / "top.txt", long_codes, shift)
    with pytest.raises(measure.MeasureError, match="more than 0.25 sample") as error:
        measure.top_figures(record, long_codes, 48, 64, 48 / F_S + 0.3e-9)
    assert reported_offset(str(error.value)) == pytest.approx(shift, abs=0.02)


@pytest.mark.parametrize("late", [+1, -1])
def test_cli_fails_on_a_window_one_sample_out(tmp_path, long_codes, late):
    codes_path = tmp_path / "codes.txt"
    codes_path.write_text("# bench codes\n" + "\n".join(map(str, long_codes)) + "\n")
    record = render_rf(tmp_path / "top.txt", coefficients.fir_output(long_codes),
                       step=1e-12, harmonics=31)
    t0 = (48 + late) / F_S + 0.3e-9
    result = run_cli("top", str(record), "--codes", str(codes_path),
                     "--skip", "48", "--samples", "64", "--t0", repr(t0))
    assert result.returncode != 0
    assert result.stdout == ""
    assert reported_offset(result.stderr) == pytest.approx(-late, abs=0.02)


def test_output_that_is_not_the_fir_fails(tmp_path, long_codes):
    path = render_rf(tmp_path / "tap.txt", long_codes, scale=0.2)
    record = measure.read_record(path, COLUMNS)
    with pytest.raises(measure.MeasureError, match="does not follow the ideal FIR"):
        measure.top_figures(record, long_codes, 48, 64, 48 / F_S + 0.3e-9)


def test_codes_with_nothing_near_the_carrier_fail(tmp_path):
    tone = np.tile([1, 0, -1, 0], 30)
    record = shifted_record(tmp_path / "top.txt", tone, 0.0)
    with pytest.raises(measure.MeasureError, match="no line in the noise band"):
        measure.top_figures(record, tone, 48, 64, 48 / F_S + 0.3e-9)


# ------------------------------------------------------------------------------
# Faulty records and code files
# ------------------------------------------------------------------------------

GOOD_ROWS = [" 0.00000000e+00  6.0e-01  6.0e-01",
             " 5.00000000e-12  6.1e-01  5.9e-01",
             " 1.00000000e-11  6.2e-01  5.8e-01",
             " 1.50000000e-11  6.1e-01  5.9e-01"]
HEADER = " time            v(out_p)        v(out_n)"


def faulty(rows):
    return "\n".join(rows) + "\n"


@pytest.mark.parametrize("text, fault", [
    ("", "empty file"),
    ("\n  \n", "empty file"),
    (faulty([HEADER]), "0 data rows"),
    (faulty([HEADER] + GOOD_ROWS + [" 2.00000000e-11  6.0e-01"]), "truncated"),
    (faulty([HEADER] + GOOD_ROWS[:2] + [GOOD_ROWS[2] + "  1.0"] + GOOD_ROWS[3:]),
     "line 4 has 4 values"),
    (faulty([HEADER] + GOOD_ROWS[:2] + [" 1.00000000e-11  nan  5.8e-01"]),
     "v\\(out_p\\) is nan"),
    (faulty([HEADER] + GOOD_ROWS[:2] + [" 1.00000000e-11  6.2e-01  -inf"]),
     "v\\(out_n\\) is -inf"),
    (faulty([HEADER] + GOOD_ROWS[:2] + [" 1.00000000e-11  6.2e-0x  5.8e-01"]),
     "'6.2e-0x' is not a number"),
    (faulty([HEADER] + GOOD_ROWS[:2] + [" 1.00010000e-11  6.2e-01  5.8e-01"]
            + GOOD_ROWS[3:]), "not uniform"),
    (faulty([HEADER] + GOOD_ROWS[:2] + [" 5.00000000e-12  6.2e-01  5.8e-01"]),
     "not strictly increasing"),
    (faulty([HEADER] + GOOD_ROWS[::-1]), "not strictly increasing"),
    (faulty([" time            v(out_p)"] + [row.rsplit(None, 1)[0] for row in GOOD_ROWS]),
     "no column v\\(out_n\\)"),
    (faulty([" v(out_p)        v(out_n)"] + [row.split(None, 1)[1] for row in GOOD_ROWS]),
     "expected 'time'"),
])
def test_faulty_record(tmp_path, text, fault):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=fault) as error:
        measure.read_record(path, COLUMNS)
    assert str(path) in str(error.value)


def test_missing_record(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(measure.MeasureError, match="no such file") as error:
        measure.read_record(path, COLUMNS)
    assert str(path) in str(error.value)


def test_record_too_short_for_window(tmp_path):
    path = tone_record(tmp_path / "rf.txt", [(F_CARRIER, -10, 0.0)], duration=200e-9)
    with pytest.raises(measure.MeasureError, match="too short") as error:
        rf(path, t0=20e-9, periods=16)
    assert str(path) in str(error.value)
    with pytest.raises(measure.MeasureError, match="too short"):
        rf(path, t0=-1e-9, periods=4)


def test_record_too_coarse(tmp_path):
    path = tone_record(tmp_path / "rf.txt", [(F_CARRIER, -10, 0.0)], step=100e-12)
    with pytest.raises(measure.MeasureError, match="too coarse"):
        rf(path)


def test_nine_digit_times_need_a_round_step(tmp_path):
    step = 1 / (256 * F_S)
    time = 200e-9 + np.arange(2000) * step
    columns = {measure.PLUS: np.zeros_like(time), measure.MINUS: np.zeros_like(time)}
    with pytest.raises(measure.MeasureError, match="not uniform"):
        measure.read_record(write_record(tmp_path / "a.txt", time, columns), COLUMNS)
    record = measure.read_record(write_record(tmp_path / "b.txt", time, columns, 14),
                                 COLUMNS)
    assert record.step == pytest.approx(step)


@pytest.mark.parametrize("arguments", [
    ["rf", "{bad}", "--t0", "0", "--periods", "1"],
    ["rf", "{absent}", "--t0", "0", "--periods", "1"],
    ["top", "{good}", "--codes", "{absent}", "--t0", "20e-9"],
    ["top", "{good}", "--codes", "{bad_codes}", "--t0", "20e-9"],
])
def test_cli_failures_print_no_figure(tmp_path, arguments):
    files = {"bad": tmp_path / "bad.txt", "absent": tmp_path / "absent.txt",
             "good": tmp_path / "good.txt", "bad_codes": tmp_path / "codes.txt"}
    files["bad"].write_text(faulty([HEADER] + GOOD_ROWS[:2] + [" 1e-11 nan 0"]))
    tone_record(files["good"], [(F_CARRIER, -10, 0.0)])
    files["bad_codes"].write_text("# codes\n1\n0\n2\n")
    result = run_cli(*[argument.format(**files) for argument in arguments])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ricfir.measure:" in result.stderr


@pytest.mark.parametrize("text, fault", [
    ("# codes\n1\n0\n2\n", "line 4: '2' is not a code"),
    ("# codes\n1\nx\n", "line 3: 'x' is not a code"),
    ("# codes only\n", "no codes"),
])
def test_faulty_codes(tmp_path, text, fault):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=fault):
        measure.read_codes(path)
