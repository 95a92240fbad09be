# ==============================================================================
# test_settle.py  Settling time of the switched tap currents
# ==============================================================================

import numpy as np
import pytest

from ricfir import F_LO
from ricfir.measure import MeasureError, read_record
from ricfir.settle import main, settling_time

STEP = 1.0 / (F_LO * 64)
T_STEP = 10e-9


def exponential(tau, ripple=0.0, stop=20e-9):
    time = np.arange(0.0, stop, STEP)
    current = np.where(time < T_STEP, 0.0, 1e-3 * (1.0 - np.exp(-(time - T_STEP) / tau)))
    current = current + ripple * 1e-3 * np.sin(2 * np.pi * F_LO * time)
    return time, current


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_exponential_settles_at_log_100_tau():
    tau = 0.2e-9
    time, current = exponential(tau)
    expected = tau * np.log(100.0)
    assert settling_time(time, current, T_STEP) == pytest.approx(expected, abs=0.35 / F_LO)


def test_twice_the_time_constant_is_caught():
    fast = settling_time(*exponential(0.15e-9), T_STEP)
    slow = settling_time(*exponential(0.30e-9), T_STEP)
    assert slow / fast == pytest.approx(2.0, rel=0.25)


def test_lo_ripple_is_averaged_out():
    tau = 0.2e-9
    clean = settling_time(*exponential(tau), T_STEP)
    rippled = settling_time(*exponential(tau, ripple=0.1), T_STEP)
    assert rippled == pytest.approx(clean, abs=0.1e-9)


def test_unsettled_record_fails():
    time, current = exponential(0.2e-9)
    current = current + np.where(time > 19.5e-9, 0.5e-3, 0.0)
    with pytest.raises(MeasureError):
        settling_time(time, current, T_STEP)


def test_step_outside_record_fails():
    time, current = exponential(0.2e-9)
    with pytest.raises(MeasureError):
        settling_time(time, current, 30e-9)


def test_dead_tap_fails():
    time, _ = exponential(0.2e-9)
    with pytest.raises(MeasureError):
        settling_time(time, np.zeros_like(time), T_STEP)


# ------------------------------------------------------------------------------
# Worst of several columns, in both orders
# ------------------------------------------------------------------------------

def write(path, time, columns):
    names = list(columns)
    with open(path, "w") as out:
        out.write("time " + " ".join(names) + "\n")
        for row in zip(time, *columns.values()):
            out.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_slowest_column_is_reported(tmp_path, capsys, order):
    time, fast = exponential(0.1e-9)
    _, slow = exponential(0.3e-9)
    currents = {"fast": fast, "slow": slow}
    path = tmp_path / "settling.txt"
    write(path, time, {name: currents[name] for name in order})
    assert main([str(path), "--t-step", str(T_STEP), "--columns", *order]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["time_ns"]) == pytest.approx(0.3 * np.log(100.0), abs=0.2)
    assert order[int(lines["slowest_column"])] == "slow"


def test_missing_column_fails(tmp_path, capsys):
    time, fast = exponential(0.1e-9)
    path = tmp_path / "settling.txt"
    write(path, time, {"a": fast})
    assert main([str(path), "--t-step", str(T_STEP), "--columns", "a", "b"]) == 1
    assert "time_ns" not in capsys.readouterr().out
