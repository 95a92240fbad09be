# ==============================================================================
# test_coefficients.py  Tests of the FIR unit counts and the array schematic
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ricfir import coefficients, measure, modulator

ROOT = Path(__file__).parent.parent
TONE_FILE = ROOT / "tests" / "cases" / "tone_m3dbfs.txt"
CSARRAY = ROOT / "xschem" / "csarray.sch"
CSARRAY_COMMAND = "python -m ricfir.coefficients --write-csarray xschem/csarray.sch"

UNITS = np.array(coefficients.unit_counts())


# ------------------------------------------------------------------------------
# Unit counts
# ------------------------------------------------------------------------------

def test_units_come_from_the_design():
    assert coefficients.design_units() == coefficients.UNIT_COUNTS


def test_search_raises_suppression_under_floor():
    noise = coefficients.record_noise()
    start = coefficients.quantize(coefficients.prototype(), coefficients.TOTAL_UNITS)
    units, figure = coefficients.optimise(start, noise)
    assert units == coefficients.UNIT_COUNTS
    assert sum(units) == coefficients.TOTAL_UNITS
    assert min(units) == coefficients.MIN_UNITS
    assert figure == pytest.approx(coefficients.band_suppression_db(units, noise), abs=1e-6)
    assert coefficients.band_suppression_db(start, noise) == pytest.approx(38.43, abs=0.01)
    assert figure == pytest.approx(41.86, abs=0.01)

    # channel-edge droop of the chosen set against the rounded window
    edge = coefficients.response_db([1.92e6], units)[0]
    assert edge - coefficients.response_db([1.92e6], start)[0] == pytest.approx(-0.02, abs=0.01)


def test_search_holds_droop_when_asked():
    noise = coefficients.record_noise()
    start = coefficients.quantize(coefficients.prototype(), coefficients.TOTAL_UNITS)
    limit = coefficients.response_db([1.92e6], start)[0]
    units, figure = coefficients.optimise(start, noise, droop_db=limit)
    assert units[:10] == (2, 2, 2, 4, 8, 13, 19, 25, 29, 31)
    assert coefficients.response_db([1.92e6], units)[0] >= limit
    assert figure == pytest.approx(39.75, abs=0.01)


def test_units_meet_array_constraints():
    assert len(UNITS) == 20
    assert np.array_equal(UNITS, UNITS[::-1])
    assert UNITS.min() >= 2
    assert 210 <= UNITS.sum() <= 420
    gate_area = UNITS.min() * coefficients.UNIT_W * coefficients.UNIT_L
    assert gate_area >= 48e-12 * (1 - 1e-9)
    coefficients.check_units(UNITS)


@pytest.mark.parametrize("units, fault", [
    ([1] + [14] * 18 + [1], "at least"),
    ([2] * 19 + [3], "symmetric"),
    ([2] * 20, "in all"),
    ([30] * 20, "in all"),
    ([10] * 19, "taps"),
])
def test_check_units_rejects(units, fault):
    with pytest.raises(ValueError, match=fault):
        coefficients.check_units(units)


def test_quantize_hits_total_and_floor():
    weights = coefficients.prototype()
    for total in (210, 270, 300, 420):
        units = coefficients.quantize(weights, total)
        assert units.sum() == total
        assert units.min() >= 2
    with pytest.raises(ValueError):
        coefficients.quantize(weights, 271)


def test_tap_signs_follow_minus_z_squared():
    impulse = np.zeros(60)
    impulse[0] = 1
    output = coefficients.fir_output(impulse)
    assert np.array_equal(output[0:40:2], UNITS * (-1.0) ** np.arange(20))
    assert np.all(output[1:40:2] == 0)


def test_response_passband_and_noise_band():
    assert coefficients.response_db([0.0])[0] == pytest.approx(0, abs=1e-9)
    assert coefficients.response_db([2.5e6])[0] > -1.0
    band = np.linspace(20e6, 60e6, 161)
    for side in (+1, -1):
        assert coefficients.response_db(side * band).max() < -30


# ------------------------------------------------------------------------------
# Figure of merit
# ------------------------------------------------------------------------------

def test_design_figure_on_committed_tone():
    codes = measure.read_codes(TONE_FILE)
    figure = coefficients.suppression_db(codes)
    assert figure == pytest.approx(coefficients.DESIGN_SUPPRESSION_DB, abs=0.05)
    assert 40 <= figure <= 46


def test_records_mean_on_long_run():
    records = coefficients.suppression_records(modulator.tone(-3, 32768, seed=7))
    assert len(records) == 511
    assert records.mean() == pytest.approx(coefficients.RECORDS_MEAN_DB, abs=0.05)
    assert records.min() > 30


def test_ideal_tap_against_itself_is_zero():
    codes = measure.read_codes(TONE_FILE)
    single = [1]
    assert coefficients.suppression_db(codes, single) == pytest.approx(0, abs=1e-9)


# ------------------------------------------------------------------------------
# Current-source array schematic
# ------------------------------------------------------------------------------

def test_committed_schematic_is_current():
    expected = coefficients.csarray_schematic(coefficients.UNIT_COUNTS, CSARRAY_COMMAND)
    assert CSARRAY.read_text() == expected


def test_committed_units_file_is_current():
    path = Path(__file__).resolve().parent.parent / "spice" / "ricfir_units.spice"
    command = "python -m ricfir.coefficients --write-units spice/ricfir_units.spice"
    assert path.read_text() == coefficients.units_spice(coefficients.UNIT_COUNTS, command)


def test_units_file_carries_every_tap():
    text = coefficients.units_spice([2, 3], "x")
    assert ".param units0=2 units1=3 units_total=5" in text
    assert ".csparam units0=2 units1=3 units_total=5" in text


def test_schematic_starts_with_generated_note():
    objects = [line for line in CSARRAY.read_text().splitlines()
               if line[:2] in ("T ", "C ", "N ", "L ", "B ")]
    assert objects[0].startswith("T {Generated by " + CSARRAY_COMMAND)


def test_schematic_netlists(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    xschem = shutil.which("xschem")
    assert xschem, "xschem not found"

    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    shutil.copy(CSARRAY, tmp_path / "csarray.sch")
    rcfile = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
         "--tcl", "set top_is_subckt 1; set undo_type memory",
         "-o", str(tmp_path), "-N", "csarray.spice", "csarray.sch"],
        cwd=tmp_path, env={**os.environ, "HOME": str(home)},
        check=True, timeout=60, capture_output=True)
    netlist = (tmp_path / "csarray.spice").read_text()

    ports = " ".join([f"d{k}" for k in range(1, 21)] + ["vb", "vss"])
    assert f".subckt csarray {ports}\n" in netlist

    mos = re.findall(r"^XM(\d+) (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos (.*)$",
                     netlist, re.M)
    assert len(mos) == 20
    for index, drain, gate, source, bulk, parameters in mos:
        k = int(index)
        assert (drain, gate, source, bulk) == (f"d{k}", "vb", "vss", "vss")
        assert parameters.split() == [
            "w=24u", "l=4u", "ng=2", f"m={UNITS[k - 1]}",
            "as=8.16p", "ad=4.56p", "ps=49.36u", "pd=24.76u"]

    # the drain wiring comes from the extracted layout
    assert "cparasitic" not in netlist
    assert len(re.findall(r"^X", netlist, re.M)) == 20
