# ==============================================================================
# test_sweep_tables.py  Tests of the sweep tables on made-up run folders
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("tables", ROOT / "benches" / "sweeps" / "tables.py")
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)

LIMITS = tables.read_limits()


# ------------------------------------------------------------------------------
# Run folder writers
# ------------------------------------------------------------------------------

def write_run(out, bench, folder, lines, log="post.log"):
    path = out / "spec" / bench / folder
    path.mkdir(parents=True, exist_ok=True)
    (path / log).write_text("".join(f"{line}\n" for line in lines))


def phase_sweep(out, settling, feedthrough, skip=()):
    """Runs of every phase: settling[phase] at both temperatures (85 C adds
    10 ps), feedthrough[phase] at every corner (slow and fast 5 dB lower)."""
    for phase in tables.PHASES:
        for temp in (-30, 85):
            if ("settling", phase, temp) in skip:
                continue
            value = settling[phase] + (0.01 if temp == 85 else 0.0)
            write_run(out / "settling", "settling", f"slow_phase_{phase}.0_temp_{temp}",
                      [f"time_ns = {value:.4f}", "slowest_column = 3"])
        for index, corner in enumerate(tables.LOCKED):
            write_run(out / "rf", "rf", f"{corner}_phase_{phase}.0",
                      [f"carrier_dbm = {-4.0 - index:.3f}",
                       f"lo_feedthrough_dbc = {feedthrough[phase] - 5 * index:.3f}"])


def environment(path, phase=2):
    path.write_text(f"* bench sources\n.param phase={phase}\n.param tphase={{phase*tlo/8}}\n")
    return path


def window_row(text, title):
    for line in text.splitlines():
        if line.startswith(title):
            return line
    raise AssertionError(f"no row {title!r} in\n{text}")


SETTLING = [1.15, 1.10, 1.12, 1.14, 1.18, 1.19, 1.17, 1.16]
FEEDTHROUGH = [-60, -58, -62, -55, -50, -52, -57, -61]


# ------------------------------------------------------------------------------
# Phase sweep
# ------------------------------------------------------------------------------

def test_phase_window_and_worse_edges(tmp_path):
    phase_sweep(tmp_path, SETTLING, FEEDTHROUGH)
    text, failures = tables.phase_tables(tmp_path, LIMITS, 2)
    assert failures == []
    assert "spans phases 1 to 3" in text
    # phase 3 settles later (1.15 ns at 85 C) and phase 3 leaks more (-55 dBc)
    assert window_row(text, "Settling,").split()[-2:] == ["phase", "3"]
    assert "1.150" in window_row(text, "Settling,")
    assert window_row(text, "LO feedthrough,").split()[-2:] == ["phase", "3"]
    assert "-55.0" in window_row(text, "LO feedthrough,")
    assert "Every row holds over the window: yes." in text


# Mirrored about phase 3.5, the same figures put the worse edge below the window.
def test_worse_edges_in_the_other_order(tmp_path):
    phase_sweep(tmp_path, SETTLING[::-1], FEEDTHROUGH[::-1])
    text, failures = tables.phase_tables(tmp_path, LIMITS, 5)
    assert failures == []
    assert "spans phases 4 to 6" in text
    assert window_row(text, "Settling,").split()[-2:] == ["phase", "4"]
    assert "1.150" in window_row(text, "Settling,")
    assert window_row(text, "LO feedthrough,").split()[-2:] == ["phase", "4"]
    assert "-55.0" in window_row(text, "LO feedthrough,")


def test_window_wraps_round_the_lo_period(tmp_path):
    phase_sweep(tmp_path, SETTLING, FEEDTHROUGH)
    text, _ = tables.phase_tables(tmp_path, LIMITS, 0)
    assert "spans phases 7 to 1" in text
    assert window_row(text, "Settling,").split()[-2:] == ["phase", "7"]


def test_miss_is_marked_and_breaks_the_window(tmp_path):
    settling = list(SETTLING)
    settling[1] = 1.195          # 1.205 ns at 85 C against at most 1.2
    phase_sweep(tmp_path, settling, FEEDTHROUGH)
    text, failures = tables.phase_tables(tmp_path, LIMITS, 2)
    assert failures == []
    assert "1.205 (miss)" in text
    assert "1.195 (miss)" not in text
    assert "Every row holds over the window: no." in text


def test_missing_run_fails(tmp_path):
    phase_sweep(tmp_path, SETTLING, FEEDTHROUGH, skip={("settling", 6, -30)})
    text, failures = tables.phase_tables(tmp_path, LIMITS, 2)
    assert failures == ["settling.time_ns"]
    assert "no figure" in text


@pytest.mark.parametrize("line", ["time_ns = nan", "time_ns = 1.1x", "time_ns ="])
def test_garbled_figure_fails(tmp_path, line):
    phase_sweep(tmp_path, SETTLING, FEEDTHROUGH)
    write_run(tmp_path / "settling", "settling", "slow_phase_4.0_temp_85", [line])
    _, failures = tables.phase_tables(tmp_path, LIMITS, 2)
    assert failures == ["settling.time_ns"]


def test_command_line_writes_the_table_and_fails_on_a_gap(tmp_path, capsys):
    phase_sweep(tmp_path, SETTLING, FEEDTHROUGH, skip={("settling", 0, 85)})
    env = environment(tmp_path / "env.inc")
    assert tables.main(["phase", str(tmp_path), "--environment", str(env)]) == 1
    captured = capsys.readouterr()
    assert "no figure" in captured.out
    assert "1 figures missing (settling.time_ns)" in captured.err


def test_no_runs_at_all_fail(tmp_path, capsys):
    env = environment(tmp_path / "env.inc")
    assert tables.main(["phase", str(tmp_path), "--environment", str(env)]) == 1
    assert "no runs of settling" in capsys.readouterr().err


def test_swept_values_come_from_the_rows():
    assert tables.row_at(LIMITS, "settling.time_ns", "temp") == [-30, 85]
    assert tables.row_at(LIMITS, "startup.time_us", "ramp_us") == [1, 100]
    with pytest.raises(tables.TableError, match="no row of rf.carrier_dbm sweeps temp"):
        tables.row_at(LIMITS, "rf.carrier_dbm", "temp")


def test_bench_phase_must_be_found(tmp_path):
    assert tables.bench_phase(environment(tmp_path / "env.inc", 3)) == 3
    (tmp_path / "bad.inc").write_text(".param tphase={phase*tlo/8}\n")
    with pytest.raises(tables.TableError, match="no '.param phase=N' line"):
        tables.bench_phase(tmp_path / "bad.inc")
    with pytest.raises(tables.TableError, match="cannot read"):
        tables.bench_phase(tmp_path / "absent.inc")


# ------------------------------------------------------------------------------
# Run folders and crossings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("folder, key", [
    ("slow_phase_2.0_temp_-30", ("slow", {"phase": 2.0, "temp": -30.0})),
    ("tt_ramp_us_100", ("tt", {"ramp_us": 100.0})),
    ("ss_1v14_m30c_bcs_temp_-30.0", ("ss_1v14_m30c_bcs", {"temp": -30.0})),
    ("ss_1v14_85c_sample_12", ("ss_1v14_85c", {"sample": 12.0})),
    ("fs_1v20_27c", ("fs_1v20_27c", {})),
    ("slow_phase_x", None),
    ("nowhere_phase_1", None),
])
def test_run_key(folder, key):
    corners = ["tt", "slow", "ss_1v14_85c", "ss_1v14_m30c_bcs", "fs_1v20_27c"]
    assert tables.run_key(folder, corners) == key


def test_crossings_come_from_their_configuration():
    crossings = tables.read_crossings()
    assert [corner["name"] for corner in crossings] == [
        "ss_1v14_85c", "ff_1v14_85c", "ff_1v32_m30c", "ss_1v14_m30c_bcs",
        "ff_1v32_85c_wcs", "sf_1v20_27c", "fs_1v20_27c"]
    assert [corner["temp"] for corner in crossings] == [85, 85, -30, -30, 85, 27, 27]


def test_crossing_without_a_temperature_fails(tmp_path):
    (tmp_path / "bad.toml").write_text('[[corner]]\nname = "x"\nprocess = "ss"\nvdd = 1.14\n')
    with pytest.raises(tables.TableError, match="corner x has no temp"):
        tables.read_crossings(tmp_path / "bad.toml")


def crossing_runs(out, settling_ns, skip=()):
    corners = [{"name": "hot", "process": "ss", "vdd": 1.14, "temp": 85, "res": "wcs"},
               {"name": "cold", "process": "ff", "vdd": 1.32, "temp": -30}]
    for corner, settling in zip(corners, settling_ns):
        name = corner["name"]
        write_run(out / "rf", "rf", name, ["carrier_dbm = -5.0", "lo_feedthrough_dbc = -60.0"])
        write_run(out / "rf", "rf", name, ["it_ma = 10.0", "unit_vds_min_v = 0.2",
                                           "quad_vds_min_v = 0.15"], "run.log")
        for ramp in (1, 100):
            if ("startup", name, ramp) not in skip:
                write_run(out / "startup", "startup", f"{name}_ramp_us_{ramp}",
                          [f"time_us = {ramp / 50:.2f}"], "run.log")
        write_run(out / f"settling_{name}", "settling", f"{name}_temp_{corner['temp']}.0",
                  [f"time_ns = {settling}"])
    (out / "taps" / "spec").mkdir(parents=True)
    (out / "taps" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        'tap_current,"hot, 3sigma of 30 samples",1.1,%,schematic\n'
        'tap_current,"cold, 3sigma of 30 samples",0.9,%,schematic\n')
    (out / "taps" / "spec" / "taps").mkdir()
    return corners


@pytest.mark.parametrize("settling_ns, missed", [((1.3, 1.0), "hot"), ((1.0, 1.3), "cold")])
def test_crossing_table_marks_the_miss(tmp_path, settling_ns, missed):
    corners = crossing_runs(tmp_path, settling_ns)
    text, failures = tables.crossing_tables(tmp_path, LIMITS, corners)
    assert failures == []
    process = {"hot": "ss", "cold": "ff"}[missed]
    lines = [line for line in text.splitlines() if line.startswith(process + " ")]
    assert len(lines) == 1 and "1.300 (miss)" in lines[0]
    assert text.count("(miss)") == 1
    assert "2.00" in text        # start-up takes the slower ramp


def test_crossing_that_stops_working_fails(tmp_path):
    corners = crossing_runs(tmp_path, (1.0, 1.0), skip={("startup", "cold", 100)})
    text, failures = tables.crossing_tables(tmp_path, LIMITS, corners)
    assert failures == ["startup.time_us"]
    assert "no figure" in text


def test_sampled_row_takes_its_upper_bound(tmp_path):
    write_run(tmp_path, "taps", "ss_1v14_85c_sample_1", ["worst_error_pct = 0.4"], "run.log")
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        'tap_current,"ss_1v14_85c, 3sigma of 30 samples",0.12,%,schematic\n'
        'tap_current,"ss_1v14_85c, 3sigma of 30 samples",0.72,%,schematic\n'
        'tap_current,"ff_1v14_85c, 3sigma of 30 samples",2.5,%,schematic\n')
    names = [corner["name"] for corner in tables.read_crossings()]
    runs = tables.Runs(tmp_path, "taps", names)
    assert runs.statistic("tap_current", "ss_1v14_85c", True) == 0.72
    assert runs.statistic("tap_current", "ss_1v14_85c", False) == 0.12
    assert runs.statistic("tap_current", "fs_1v20_27c", True) is None
    failures = []
    assert tables.cell(2.5, "taps.worst_error_pct", LIMITS, 2, failures) == "2.50 (miss)"
    assert tables.cell(None, "taps.worst_error_pct", LIMITS, 2, failures) == "no figure"
    assert failures == ["taps.worst_error_pct"]


@pytest.mark.parametrize("value, text", [(-12.5, "-12.50 (miss)"), (-11.5, "-11.50")])
def test_min_row_misses_below_its_limit(value, text):
    assert tables.cell(value, "rf.carrier_dbm", LIMITS, 2, []) == text


# ------------------------------------------------------------------------------
# CPU time
# ------------------------------------------------------------------------------

def cost_log(sweeps, sweep, lines):
    (sweeps / sweep).mkdir(parents=True, exist_ok=True)
    (sweeps / sweep / "cpu.log").write_text("".join(f"{line}\n" for line in lines))


def test_cost_adds_both_sweeps(tmp_path):
    for run in ("slow_phase_0.0_temp_-30", "slow_phase_0.0_temp_85"):
        (tmp_path / "phase" / "settling" / "spec" / "settling" / run).mkdir(parents=True)
    cost_log(tmp_path, "phase", [
        "Command exited with non-zero status 1",
        f"290.0 10.0 signoff sim -j 2 signoff/ricfir.toml settling --at phase=0 "
        f"--out {tmp_path}/phase/settling"])
    cost_log(tmp_path, "crossings", [
        f"55.5 4.5 signoff sim -j 2 benches/sweeps/crossings.toml rf --samples 0 "
        f"--corner a --out {tmp_path}/crossings/rf"])
    text, failures = tables.cost_tables(tmp_path)
    assert failures == []
    assert "take 6.0 CPU minutes together" in text
    settling = [line for line in text.splitlines() if line.startswith("phase")][0]
    assert settling.split()[-3:] == ["2", "5.0", "150"]
    assert "no runs" in text


@pytest.mark.parametrize("lines, fault", [
    ([], "no signoff sim times"),
    (["12.0 1.0 make phase-sweep"], "line 1: not a signoff sim time"),
    (["x 1.0 signoff sim -j 2 c.toml rf --out o"], "line 1: not a signoff sim time"),
])
def test_cost_log_that_cannot_be_read_fails(tmp_path, lines, fault):
    cost_log(tmp_path, "phase", lines)
    cost_log(tmp_path, "crossings", ["1.0 1.0 signoff sim -j 2 c.toml rf --out o"])
    with pytest.raises(tables.TableError, match=fault):
        tables.cost_tables(tmp_path)


def test_cost_without_a_sweep_fails(tmp_path):
    cost_log(tmp_path, "phase", ["1.0 1.0 signoff sim -j 2 c.toml rf --out o"])
    with pytest.raises(tables.TableError, match="crossings/cpu.log: cannot read"):
        tables.cost_tables(tmp_path)
