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


STEP_ERRORS = [0.21, 0.34, 0.18, 0.47, 0.25, 0.30, 0.12, 0.29, 0.40, 0.22]


def crossing_runs(out, settling_ns, skip=(), compression=(0.85, 0.62)):
    corners = [{"name": "hot", "process": "ss", "vdd": 1.14, "temp": 85, "res": "wcs"},
               {"name": "cold", "process": "ff", "vdd": 1.32, "temp": -30}]
    for index, (corner, settling) in enumerate(zip(corners, settling_ns)):
        name = corner["name"]
        write_run(out / "rf", "rf", name, ["carrier_dbm = -5.0", "lo_feedthrough_dbc = -60.0",
                                           f"dac_carrier_dbm = {-4.1 - index:.2f}"])
        write_run(out / "rf", "rf", name, ["it_ma = 10.0", "unit_vds_min_v = 0.2",
                                           "quad_vds_min_v = 0.15"], "run.log")
        for ramp in (1, 100):
            if ("startup", name, ramp) not in skip:
                write_run(out / "startup", "startup", f"{name}_ramp_us_{ramp}",
                          [f"time_us = {ramp / 50:.2f}"], "run.log")
        write_run(out / f"settling_{name}", "settling", f"{name}_temp_{corner['temp']}.0",
                  [f"time_ns = {settling}"])

        # cold's step errors are hot's less 0.1 dB
        for sample, error in enumerate(STEP_ERRORS, start=1):
            if ("vga", name, sample) not in skip:
                write_run(out / "vga", "vga", f"{name}_sample_{sample}",
                          ["gain0_db = -1.26", f"step_error_db = {error - 0.1 * index:.3f}"],
                          "run.log")
        write_run(out / "vga_large", "vga_large", name,
                  [f"compression_db = {compression[index]:.3f}",
                   f"carrier_dbm = {-6.9 + index:.3f}"])
    (out / "taps" / "spec").mkdir(parents=True)
    (out / "taps" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        'tap_current,"hot, 3sigma of 30 samples",1.1,%,schematic\n'
        'tap_current,"cold, 3sigma of 30 samples",0.9,%,schematic\n')
    (out / "taps" / "spec" / "taps").mkdir()
    return corners


def table_lines(text, process):
    """Lines of a process in the chain table, then in the VGA table."""
    return [line for line in text.splitlines() if line.startswith(process + " ")]


@pytest.mark.parametrize("settling_ns, missed", [((1.3, 1.0), "hot"), ((1.0, 1.3), "cold")])
def test_crossing_table_marks_the_miss(tmp_path, settling_ns, missed):
    corners = crossing_runs(tmp_path, settling_ns)
    text, failures = tables.crossing_tables(tmp_path, LIMITS, corners)
    assert failures == []
    process = {"hot": "ss", "cold": "ff"}[missed]
    chain, _ = table_lines(text, process)
    assert "1.300 (miss)" in chain
    assert text.count("(miss)") == 1
    assert "2.00" in text        # start-up takes the slower ramp


def test_crossing_that_stops_working_fails(tmp_path):
    corners = crossing_runs(tmp_path, (1.0, 1.0), skip={("startup", "cold", 100)})
    text, failures = tables.crossing_tables(tmp_path, LIMITS, corners)
    assert failures == ["startup.time_us"]
    assert "no figure" in text


def test_crossing_table_carries_the_vga_figures(tmp_path):
    corners = crossing_runs(tmp_path, (1.0, 1.0))
    text, failures = tables.crossing_tables(tmp_path, LIMITS, corners)
    assert failures == []
    assert "worst of 10 mismatch samples" in text

    hot_chain, hot_vga = table_lines(text, "ss")
    cold_chain, cold_vga = table_lines(text, "ff")
    assert hot_chain.split()[4:7] == ["-5.00", "-4.10", "-60.0"]
    assert cold_chain.split()[4:7] == ["-5.00", "-5.10", "-60.0"]
    assert hot_vga.split()[4:] == ["0.470", "0.850", "-6.90"]
    assert cold_vga.split()[4:] == ["0.370", "0.620", "-5.90"]


@pytest.mark.parametrize("compression, marked", [((1.2, 0.62), "1.200 (miss)"),
                                                 ((0.85, 1.05), "1.050 (miss)")])
def test_compression_over_its_row_is_marked(tmp_path, compression, marked):
    corners = crossing_runs(tmp_path, (1.0, 1.0), compression=compression)
    text, failures = tables.crossing_tables(tmp_path, LIMITS, corners)
    assert failures == []
    assert text.count("(miss)") == 1 and marked in text


def test_step_error_over_its_row_is_marked(tmp_path):
    corners = crossing_runs(tmp_path, (1.0, 1.0))
    write_run(tmp_path / "vga", "vga", "cold_sample_4", ["step_error_db = 1.15"], "run.log")
    text, failures = tables.crossing_tables(tmp_path, LIMITS, corners)
    assert failures == []
    _, cold_vga = table_lines(text, "ff")
    assert "1.150 (miss)" in cold_vga
    assert text.count("(miss)") == 1


@pytest.mark.parametrize("bench, folder, lines, figure", [
    ("vga", "hot_sample_7", ["gain0_db = -1.26"], "vga.step_error_db"),
    ("vga", "cold_sample_10", ["step_error_db = nan"], "vga.step_error_db"),
    ("vga_large", "cold", ["carrier_dbm = -5.9"], "vga_large.compression_db"),
    ("vga_large", "hot", ["compression_db = 0.8x", "carrier_dbm = -6.9"],
     "vga_large.compression_db"),
    ("rf", "hot", ["carrier_dbm = -5.0", "lo_feedthrough_dbc = -60.0"], "rf.dac_carrier_dbm"),
])
def test_crossing_figure_that_is_missing_fails(tmp_path, bench, folder, lines, figure):
    corners = crossing_runs(tmp_path, (1.0, 1.0))
    log = "run.log" if bench == "vga" else "post.log"
    write_run(tmp_path / bench, bench, folder, lines, log)
    text, failures = tables.crossing_tables(tmp_path, LIMITS, corners)
    assert failures == [figure]
    assert "no figure" in text


def test_vga_sample_that_never_ran_fails(tmp_path):
    corners = crossing_runs(tmp_path, (1.0, 1.0), skip={("vga", "hot", 10)})
    text, failures = tables.crossing_tables(tmp_path, LIMITS, corners)
    assert failures == ["vga.step_error_db"]
    _, hot_vga = table_lines(text, "ss")
    assert "no figure" in hot_vga


def test_crossings_without_vga_runs_fail(tmp_path):
    corners = crossing_runs(tmp_path, (1.0, 1.0))
    for folder in sorted((tmp_path / "vga_large").rglob("*"), reverse=True):
        folder.unlink() if folder.is_file() else folder.rmdir()
    with pytest.raises(tables.TableError, match="no runs of vga_large"):
        tables.crossing_tables(tmp_path, LIMITS, corners)


def test_rows_come_from_the_configuration_and_its_limits():
    assert LIMITS["vga_large.compression_db"].high == 1
    assert LIMITS["vga.step_error_db"].high == 1
    assert LIMITS["vga.step_error_db"].samples == 10
    assert LIMITS["rf.carrier_dbm"].low == -12
    assert "rf.dac_carrier_dbm" not in LIMITS


def test_configuration_that_includes_itself_fails(tmp_path):
    (tmp_path / "loop.toml").write_text(f'include = "{tmp_path}/loop.toml"\n')
    with pytest.raises(tables.TableError, match="included twice"):
        tables.read_limits(tmp_path / "loop.toml")


def test_configuration_without_rows_fails(tmp_path):
    (tmp_path / "empty.toml").write_text('kind = "models"\n')
    with pytest.raises(tables.TableError, match="no \\[\\[spec\\]\\] rows"):
        tables.read_limits(tmp_path / "empty.toml")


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
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "vga_step,ss_1v14_85c sample 1,0.27,dB,schematic\n"
        "vga_step,ss_1v14_85c sample 2,0.25,dB,schematic\n")
    runs = tables.Runs(tmp_path, "taps", names)
    assert runs.statistic("vga_step", "ss_1v14_85c", True) == 0.27
    assert runs.statistic("vga_step", "ss_1v14", True) is None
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
