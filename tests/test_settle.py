# ==============================================================================
# test_settle.py  Settling time of the switched tap currents
# ==============================================================================

import numpy as np
import pytest

from ricfir import F_LO, F_S
from ricfir.measure import MeasureError
from ricfir.settle import (end_mean, final_offset, held_value, main, settling_time, slowest_step,
                           window_mean)

STEP = 1.0 / (F_LO * 64)
T_STEP = 10e-9
FINAL = 1e-3


def exponential(tau, ripple=0.0, stop=20e-9, final=FINAL):
    time = np.arange(0.0, stop, STEP)
    current = np.where(time < T_STEP, 0.0, final * (1.0 - np.exp(-(time - T_STEP) / tau)))
    current = current + ripple * final * np.sin(2 * np.pi * F_LO * time)
    return time, current


def held(stop=12e-9, ripple=0.1, final=FINAL):
    time = np.arange(0.0, stop, STEP)
    return time, final * (1.0 + ripple * np.sin(2 * np.pi * F_LO * time + 0.3))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_exponential_settles_at_log_100_tau():
    tau = 0.2e-9
    time, current = exponential(tau)
    expected = tau * np.log(100.0)
    assert settling_time(time, current, T_STEP, FINAL) == pytest.approx(expected, abs=0.35 / F_LO)


def test_twice_the_time_constant_is_caught():
    fast = settling_time(*exponential(0.15e-9), T_STEP, FINAL)
    slow = settling_time(*exponential(0.30e-9), T_STEP, FINAL)
    assert slow / fast == pytest.approx(2.0, rel=0.25)


def test_lo_ripple_is_averaged_out():
    tau = 0.2e-9
    clean = settling_time(*exponential(tau), T_STEP, FINAL)
    rippled = settling_time(*exponential(tau, ripple=0.1), T_STEP, FINAL)
    assert rippled == pytest.approx(clean, abs=0.1e-9)


def test_settling_is_taken_against_the_held_value():
    # The record ends 2 % low and creeps: against its own end it would read
    # settled early, against the held value it never settles.
    time, current = exponential(0.2e-9, final=0.98 * FINAL)
    with pytest.raises(MeasureError):
        settling_time(time, current, T_STEP, FINAL)


def test_window_mean_of_whole_lo_periods_is_the_mean():
    time, current = held(ripple=0.3)
    t1 = time[-1]
    t0 = t1 - 5 / F_LO
    assert window_mean(time, current, t0, t1) == pytest.approx(FINAL, rel=1e-4)


def test_held_value_is_the_mean_of_the_last_sample_periods():
    time, current = held()
    current = current + np.where(time < time[-1] - 2 / F_S, 0.5 * FINAL, 0.0)
    assert held_value(time, current) == pytest.approx(FINAL, rel=1e-4)


@pytest.mark.parametrize("end", [0.995, 1.003])
def test_final_offset_has_its_sign(end):
    time, current = held(final=end * FINAL)
    assert final_offset(time, current, FINAL) == pytest.approx(end - 1.0, abs=1e-5)


def test_unsettled_record_fails():
    time, current = exponential(0.2e-9)
    current = current + np.where(time > 19.5e-9, 0.5e-3, 0.0)
    with pytest.raises(MeasureError):
        settling_time(time, current, T_STEP, FINAL)


def test_step_outside_record_fails():
    time, current = exponential(0.2e-9)
    with pytest.raises(MeasureError):
        settling_time(time, current, 30e-9, FINAL)


def test_dead_tap_fails():
    time, _ = held()
    with pytest.raises(MeasureError):
        held_value(time, np.zeros_like(time))


def test_record_shorter_than_the_held_window_fails():
    time, current = held(stop=5e-9)
    with pytest.raises(MeasureError):
        end_mean(time, current, 2)


# ------------------------------------------------------------------------------
# Command line: worst of several columns, in both orders
# ------------------------------------------------------------------------------

def write(path, time, columns):
    names = list(columns)
    with open(path, "w") as out:
        out.write("time " + " ".join(names) + "\n")
        for row in zip(time, *columns.values()):
            out.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def held_file(path, names, stop=20e-9):
    time, current = held(stop=stop)
    write(path, time, {name: current for name in names})


def records(tmp_path, time, currents, held_names=None, name="up"):
    """Write a step record and its held record; the command line up to its columns."""
    step = tmp_path / f"{name}.txt"
    hold = tmp_path / f"{name}_held.txt"
    write(step, time, currents)
    held_file(hold, list(currents) if held_names is None else held_names)
    return ["--step", name, str(step), str(hold), "--t-step", str(T_STEP), "--columns"]


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_slowest_column_is_reported(tmp_path, capsys, order):
    time, fast = exponential(0.1e-9)
    _, slow = exponential(0.3e-9)
    currents = {"fast": fast, "slow": slow}
    command = records(tmp_path, time, {name: currents[name] for name in order})
    assert main([*command, *order]) == 0
    lines = figures(capsys)
    assert float(lines["time_ns"]) == pytest.approx(0.3 * np.log(100.0), abs=0.2)
    assert order[int(lines["slowest_column"])] == "slow"
    assert float(lines["final_offset_pct"]) < 0.01


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_largest_final_offset_is_reported(tmp_path, capsys, order):
    time, near = exponential(0.1e-9, final=1.0004 * FINAL)
    _, far = exponential(0.1e-9, final=0.9993 * FINAL)
    currents = {"near": near, "far": far}
    command = records(tmp_path, time, {name: currents[name] for name in order})
    assert main([*command, *order]) == 0
    assert float(figures(capsys)["final_offset_pct"]) == pytest.approx(0.07, abs=0.002)


def test_offset_over_the_limit_gives_no_time(tmp_path, capsys):
    time, current = exponential(0.1e-9, final=0.997 * FINAL)
    assert main([*records(tmp_path, time, {"a": current}), "a"]) == 1
    lines = figures(capsys)
    assert float(lines["final_offset_pct"]) == pytest.approx(0.3, abs=0.01)
    assert "time_ns" not in lines


def test_missing_column_fails(tmp_path, capsys):
    time, fast = exponential(0.1e-9)
    command = records(tmp_path, time, {"a": fast}, held_names=["a", "b"])
    assert main([*command, "a", "b"]) == 1
    assert "time_ns" not in capsys.readouterr().out


def test_missing_held_record_fails(tmp_path, capsys):
    time, fast = exponential(0.1e-9)
    step = tmp_path / "step.txt"
    write(step, time, {"a": fast})
    assert main(["--step", "up", str(step), str(tmp_path / "held.txt"), "--t-step", str(T_STEP),
                 "--columns", "a"]) == 1
    assert "time_ns" not in capsys.readouterr().out


def test_garbled_held_record_fails(tmp_path, capsys):
    time, fast = exponential(0.1e-9)
    command = records(tmp_path, time, {"a": fast})
    hold = tmp_path / "up_held.txt"
    text = hold.read_text().splitlines()
    text[40] = text[40].split()[0] + " nan"
    hold.write_text("\n".join(text) + "\n")
    assert main([*command, "a"]) == 1
    assert "time_ns" not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Command line: slowest of several steps, in both orders
# ------------------------------------------------------------------------------

def two_steps(tmp_path, first, second):
    """Command line of two steps, each with its own held record."""
    time, fast = exponential(0.1e-9)
    _, slow = exponential(0.3e-9)
    currents = {"fast": fast, "slow": slow}
    command = []
    for name in (first, second):
        part = records(tmp_path, time, {"a": currents[name]}, name=name)
        command += part[:4]
    return command + ["--t-step", str(T_STEP), "--columns", "a"]


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_slowest_step_is_reported(tmp_path, capsys, order):
    assert main(two_steps(tmp_path, *order)) == 0
    lines = figures(capsys)
    assert float(lines["time_ns"]) == pytest.approx(0.3 * np.log(100.0), abs=0.2)
    assert float(lines["time_slow_ns"]) > 2 * float(lines["time_fast_ns"])
    assert order[int(lines["slowest_step"])] == "slow"


@pytest.mark.parametrize("order", [("early", "late"), ("late", "early")])
def test_slowest_step_picks_the_largest_time(order):
    results = {"early": (0.9e-9, "tap0", 0.0), "late": (1.1e-9, "tap3", 0.0)}
    assert slowest_step({name: results[name] for name in order}) == "late"


def test_no_steps_fails():
    with pytest.raises(MeasureError):
        slowest_step({})


def test_step_named_twice_fails(tmp_path, capsys):
    assert main(two_steps(tmp_path, "fast", "fast")) == 1
    assert "time_ns" not in capsys.readouterr().out


def test_one_missing_step_record_fails(tmp_path, capsys):
    command = two_steps(tmp_path, "fast", "slow")
    (tmp_path / "slow.txt").unlink()
    assert main(command) == 1
    assert "time_ns" not in capsys.readouterr().out
