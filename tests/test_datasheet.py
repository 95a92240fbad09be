# ==============================================================================
# test_datasheet.py  Tests of the datasheet's results table
# ==============================================================================

import importlib.util
import os
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
HEADER = "row,where,value,unit,netlist\n"


def load_generator():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


datasheet = load_generator()


def make_run(root, name, lines, age=0):
    folder = root / name / "spec"
    folder.mkdir(parents=True)
    path = folder / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    stamp = 1_700_000_000 - age
    os.utime(path, (stamp, stamp))
    return root / name


def rows_by_name():
    return {(row.config, row.name): row for row in datasheet.read_rows()}


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def test_every_locked_row_is_listed():
    names = set()
    for path in ("signoff/ricfir.limits.toml", "signoff/csarray.limits.toml"):
        with open(ROOT / path, "rb") as stream:
            config = Path(path).name.split(".")[0]
            names |= {(config, entry["name"]) for entry in tomllib.load(stream)["spec"]}
    assert names <= set(rows_by_name())
    assert ("ricfir", "vsw_stability") in rows_by_name()


def test_row_corners_and_limits():
    rows = rows_by_name()
    assert rows[("ricfir", "supply_power")].corners == ("tt",)
    assert rows[("ricfir", "carrier_power")].corners == ("tt", "slow", "fast")
    assert rows[("ricfir", "carrier_power")].limit() == "at least -12 dBm"
    assert rows[("ricfir", "acpr")].limit() == "at most -36 dBc"
    assert rows[("ricfir", "acpr_stretch")].stretch


# ------------------------------------------------------------------------------
# Figures from values.csv
# ------------------------------------------------------------------------------

def test_worst_of_samples_and_sweeps(tmp_path):
    make_run(tmp_path, "ricfir", [
        'tap_current,"slow, 3sigma of 30 samples",-0.1,%,extracted',
        'tap_current,"slow, 3sigma of 30 samples",1.25,%,extracted',
        "carrier_power,tt ramp_us=1,-4.3,dBm,schematic",
        "carrier_power,tt ramp_us=100,-4.9,dBm,schematic",
    ])
    run, = datasheet.read_runs(tmp_path)
    rows = rows_by_name()
    taps = datasheet.Result(rows[("ricfir", "tap_current")], run)
    carrier = datasheet.Result(rows[("ricfir", "carrier_power")], run)
    assert taps.worst("slow") == 1.25
    assert carrier.worst("tt") == -4.9
    assert taps.worst("tt") is None
    assert datasheet.cell(taps, "tt") == "not run"
    assert datasheet.cell(taps, "slow") == "1.250"
    assert taps.source() == "extracted"


@pytest.mark.parametrize("values, status", [
    (["-4.3", "-7.2", "-2.3"], "met"),
    (["-4.3", "-12.5", "-2.3"], "missed"),
    (["-4.3", None, "-2.3"], "not run"),
])
def test_status(tmp_path, values, status):
    lines = [f"carrier_power,{corner},{value},dBm,schematic"
             for corner, value in zip(("tt", "slow", "fast"), values) if value]
    run, = datasheet.read_runs(make_run(tmp_path, "ricfir", lines).parent)
    result = datasheet.Result(rows_by_name()[("ricfir", "carrier_power")], run)
    assert result.status({}) == status


def test_missed_stretch_row_is_pending_and_tagged_model(tmp_path):
    run, = datasheet.read_runs(make_run(tmp_path, "ricfir", [
        "acpr,tt,-38.0,dBc,schematic", "acpr,slow,-37.5,dBc,schematic",
        "acpr,fast,-38.5,dBc,schematic"]).parent)
    result = datasheet.Result(rows_by_name()[("ricfir", "acpr_stretch")], run)
    assert result.status({"ricfir:spec:acpr_stretch": "later"}) == "missed, stretch, pending"
    assert result.source() == "model"
    assert datasheet.cell(result, "slow") == "-37.50 (miss)"


def test_newest_run_holding_the_row_is_taken(tmp_path):
    make_run(tmp_path, "ricfir", ["carrier_power,tt,-4.0,dBm,schematic"], age=100)
    make_run(tmp_path, "ricfir.sim.rf", ["carrier_power,tt,-5.0,dBm,schematic"], age=10)
    make_run(tmp_path, "ricfir.sim.vsw", ["vsw_stability,tt,0.1,%,schematic"], age=0)
    make_run(tmp_path, "csarray", ["tap_current,tt,0.5,%,extracted"], age=0)
    runs = datasheet.read_runs(tmp_path)
    assert datasheet.latest_run(runs, "ricfir", "carrier_power").name == "ricfir.sim.rf"
    assert datasheet.latest_run(runs, "ricfir", "tap_current") is None
    assert datasheet.latest_run(runs, "csarray", "tap_current").label() == "signoff run (csarray)"


@pytest.mark.parametrize("line", [
    "carrier_power,tt,abc,dBm,schematic",
    "carrier_power,tt,nan,dBm,schematic",
    "carrier_power,tt",
])
def test_garbled_values_fail(tmp_path, line):
    make_run(tmp_path, "ricfir", [line])
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        datasheet.read_runs(tmp_path)


# ------------------------------------------------------------------------------
# Plots without their runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("plot, remedy", [
    ("plot_top", "signoff sim signoff/ricfir.toml top --corner tt"),
    ("plot_model", "signoff sim signoff/ricfir.toml model"),
    ("plot_vga", "signoff sim signoff/ricfir.toml model"),
    ("plot_settling", "signoff sim signoff/ricfir.toml settling"),
    ("plot_startup", "signoff sim signoff/ricfir.toml startup"),
])
def test_plot_without_its_run_names_the_run(tmp_path, plot, remedy):
    make_run(tmp_path, "ricfir.sim.vsw", ["vsw_stability,tt,0.1,%,schematic"])
    runs = datasheet.read_runs(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match=remedy):
        getattr(datasheet, plot)(runs, tmp_path / "img")
    assert not (tmp_path / "img").exists()


def test_model_plot_needs_every_corner(tmp_path):
    run = make_run(tmp_path, "ricfir.sim.model", ["acpr,tt,-40.0,dBc,schematic"])
    (run / "spec" / "model" / "tt").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="model/tt/model_wcdma.txt is missing"):
        datasheet.plot_model(datasheet.read_runs(tmp_path), tmp_path / "img")


def test_vga_plot_needs_every_corner(tmp_path):
    run = make_run(tmp_path, "ricfir.sim.model", ["model_agreement,tt,0.1,dB,model"])
    (run / "spec" / "model" / "tt").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="model/tt/model_vga_curve.txt is missing"):
        datasheet.plot_vga(datasheet.read_runs(tmp_path), tmp_path / "img")


def test_phase_plot_without_the_sweep(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make phase-sweep"):
        datasheet.plot_phase(tmp_path / "sweeps", tmp_path / "img")


# ------------------------------------------------------------------------------
# Noise transfer function
# ------------------------------------------------------------------------------

def test_ntf_table_lists_the_package_zeros(tmp_path):
    path = datasheet.write_ntf_table(tmp_path / "ntf.rst")
    text = path.read_text()
    assert "from the package" in text and "not from a simulation" in text
    offset = datasheet.modulator.notch_offset() / 1e6
    rows = [line.split("- ")[1] for line in text.splitlines() if line.startswith("     - ")]
    offsets = [float(row) for row in rows[2::3][1:]]
    assert len(offsets) == 4
    assert sorted(abs(value) for value in offsets) == pytest.approx([offset] * 4, abs=1e-3)
    assert all(float(row) == pytest.approx(1, abs=1e-9) for row in rows[0::3][1:])


def test_committed_ntf_table_is_current(tmp_path):
    path = datasheet.write_ntf_table(tmp_path / "ntf.rst")
    assert path.read_text() == (ROOT / "doc" / "datasheet_ntf.rst").read_text()


def test_ntf_zeros_straddle_the_quarter_rate():
    frequencies = sorted(frequency for _, frequency in datasheet.ntf_zeros())
    offset = datasheet.modulator.notch_offset()
    quarter = datasheet.F_S / 4
    assert frequencies == pytest.approx([-quarter - offset, -quarter + offset,
                                         quarter - offset, quarter + offset], abs=1.0)


# ------------------------------------------------------------------------------
# Tags and printed figures
# ------------------------------------------------------------------------------

def test_tag_names_the_extracted_array_where_the_bench_holds_it():
    assert datasheet.netlist_tag("rf", "schematic") == "schematic cells, extracted array"
    assert datasheet.netlist_tag("vga", "schematic") == "schematic"
    assert datasheet.netlist_tag("vga_large", "schematic") == "schematic cells, extracted array"
    assert datasheet.netlist_tag("startup", "schematic") == "bias schematic and extracted array alone"


def write_log(run, bench, folder, figures):
    path = run / "spec" / bench / folder
    path.mkdir(parents=True)
    text = "".join(f"{name} = {value}\n" for name, value in figures.items())
    (path / "run.log").write_text("Doing analysis at TEMP = 27.0\ntail_min = 0.1 at= 3e-8\n" + text)


def gains(offset, error):
    figures = {f"gain{code}_db": offset - 10 * code for code in range(5)}
    figures["step_error_db"] = error
    return figures


def test_vga_gains_are_the_mean_and_the_step_error_the_worst(tmp_path):
    run = make_run(tmp_path, "ricfir", ["vga_step,tt,0.3,dB,schematic"])
    for corner in datasheet.CORNERS:
        write_log(run, "vga", f"{corner}_sample_1", gains(-1.0, 0.2))
        write_log(run, "vga", f"{corner}_sample_2", gains(-2.0, 0.6))
    _, found = datasheet.bench_figures(datasheet.read_runs(tmp_path), "vga_step", "vga",
                                       ["gain0_db"], "remedy")
    assert len(found["slow"]) == 2
    rows = datasheet.figure_rows(found, [("step_error_db", "worst")])
    assert rows == [["worst", "0.60", "0.60", "0.60"]]
    means = [sum(figures["gain4_db"] for figures in found[corner]) / 2 for corner in datasheet.CORNERS]
    assert means == [-41.5, -41.5, -41.5]


def test_figures_of_a_measure_line_are_not_read(tmp_path):
    run = make_run(tmp_path, "ricfir", ["vga_step,tt,0.3,dB,schematic"])
    for corner in datasheet.CORNERS:
        write_log(run, "vga", corner, {"gain0_db": -1.0})
    _, found = datasheet.bench_figures(datasheet.read_runs(tmp_path), "vga_step", "vga",
                                       ["gain0_db"], "remedy")
    assert "tail_min" not in found["tt"][0]


@pytest.mark.parametrize("corners, figure, message", [
    (("tt", "slow"), "gain0_db", "no run at fast"),
    (("tt", "slow", "fast"), "gain9_db", "no gain9_db"),
])
def test_missing_vga_run_or_figure_fails(tmp_path, corners, figure, message):
    run = make_run(tmp_path, "ricfir", ["vga_step,tt,0.3,dB,schematic"])
    for corner in corners:
        write_log(run, "vga", corner, {"gain0_db": -1.0})
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.bench_figures(datasheet.read_runs(tmp_path), "vga_step", "vga", [figure],
                                "signoff sim signoff/ricfir.toml vga")


def test_nominal_leaves_out_the_samples(tmp_path):
    run = make_run(tmp_path, "ricfir", ["carrier_power,tt,-6.0,dBm,schematic"])
    for corner in datasheet.CORNERS:
        write_log(run, "rf", corner, {"carrier_dbm": -6.0})
        write_log(run, "rf", f"{corner}_sample_1", {"carrier_dbm": -9.0})
    _, found = datasheet.bench_figures(datasheet.read_runs(tmp_path), "carrier_power", "rf",
                                       ["carrier_dbm"], "remedy", nominal=True)
    assert [len(found[corner]) for corner in datasheet.CORNERS] == [1, 1, 1]
    assert datasheet.figure_rows(found, [("carrier_dbm", "carrier")])[0][1] == "-6.00"
