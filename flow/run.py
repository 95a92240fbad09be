# ============================================================================
# run.py: tap logic through the stock ORFS flow, and its routed timing
# ============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
REPORT = ROOT / "flow" / "report.tcl"
TCO_FILES = (ROOT / "benches" / "inc" / "env.inc", ROOT / "benches" / "inc" / "taps_logic.inc")
THREADS = 2

SLACK = re.compile(r"^slack (slow|fast) (setup|hold) (-?\d+\.\d+) endpoints (\d+)$", re.M)
ARRIVAL = re.compile(r"^arrival (slow|fast) (max|min) (\S+) (-?\d+\.\d+)$", re.M)
SUFFIXES = {"f": 1e-6, "p": 1e-3, "n": 1.0, "u": 1e3}


class FlowError(Exception):
    pass


# ---- Tools ---------------------------------------------------------------------

def flow_env():
    env = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    return env


def orfs(work, targets, log):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *targets]
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=flow_env())
    if done.returncode != 0:
        tail = Path(log).read_text().splitlines()[-30:]
        raise FlowError(f"make {' '.join(targets)} exited {done.returncode} (log {log}):\n" + "\n".join(tail))


def flow_variables(work, names):
    command = ["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", *[f"print-{name}" for name in names]]
    done = subprocess.run(command, capture_output=True, text=True, env=flow_env())
    if done.returncode != 0:
        raise FlowError(f"reading the flow's variables failed:\n{done.stdout}{done.stderr}")
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow printed no value for {', '.join(missing)}")
    return values


# ---- Reports -------------------------------------------------------------------

def timing(work, variables):
    log = work / "timing.rpt"
    env = flow_env()
    env.update(variables)
    env["RICFIR_SDC"] = str(SDC)
    with open(log, "w") as output:
        done = subprocess.run(["openroad", "-no_init", "-exit", "-threads", str(THREADS), str(REPORT)],
                              stdout=output, stderr=subprocess.STDOUT, env=env, cwd=work)
    text = log.read_text()
    if done.returncode != 0:
        raise FlowError(f"the timing report failed (exit {done.returncode}, {log}):\n{text[-2000:]}")
    return read_timing(text, log)


def read_timing(text, log):
    if re.search(r"^(Error|\[ERROR)", text, re.M):
        raise FlowError(f"the timing report holds an error ({log}):\n{text[-2000:]}")

    slacks = {(corner, check): (float(value), int(count)) for corner, check, value, count in SLACK.findall(text)}
    wanted = [(corner, check) for corner in ("slow", "fast") for check in ("setup", "hold")]
    missing = [f"{corner} {check}" for corner, check in wanted if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{log} holds no slack line for {', '.join(missing)}")

    arrivals = {}
    for corner, delay, port, value in ARRIVAL.findall(text):
        arrivals.setdefault((corner, delay), {})[port] = float(value)
    for key in (("slow", "max"), ("fast", "min")):
        if len(arrivals.get(key, {})) != 60:
            raise FlowError(f"{log} gives {len(arrivals.get(key, {}))} output arrivals for {' '.join(key)}, not 60")
    return slacks, arrivals


def route_violations(variables):
    report = Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"
    metrics = Path(variables["LOG_DIR"]) / "5_2_route.json"
    if not report.exists():
        raise FlowError(f"the detailed router wrote no {report}")
    if not metrics.exists():
        raise FlowError(f"the detailed router wrote no {metrics}")
    text = report.read_text()
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and count == 0:
        raise FlowError(f"{report} is not empty but holds no violation that could be read")
    try:
        logged = int(json.loads(metrics.read_text())["detailedroute__route__drc_errors"])
    except (KeyError, ValueError) as error:
        raise FlowError(f"{metrics} has no readable detailedroute__route__drc_errors ({error})")
    if logged != count:
        raise FlowError(f"{report} lists {count} violations and {metrics} {logged}")
    return count


def committed_tco(paths=TCO_FILES):
    """The shortest tco that a bench include sets, in ns."""
    values = []
    for path in paths:
        lines = [line for line in path.read_text().splitlines() if not line.lstrip().startswith("*")]
        found = re.findall(r"\btco\s*=\s*([\d.]+)([fpnu]?)s?\b", "\n".join(lines), re.I)
        if not found:
            raise FlowError(f"{path} sets no tco")
        values += [float(number) * SUFFIXES.get(suffix.lower(), 1e9) for number, suffix in found]
    return min(values)


# ---- Run -----------------------------------------------------------------------

def main():
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            print(f"flow: {tool} not on PATH", file=sys.stderr)
            return 1
    if not os.environ.get("FLOW_HOME"):
        print("flow: FLOW_HOME is not set", file=sys.stderr)
        return 1

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    try:
        orfs(work, ["finish"], work / "flow.log")
        variables = flow_variables(work, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR",
                                          "SLOW_LIB_FILES", "FAST_LIB_FILES"])
        slacks, arrivals = timing(work, variables)
        violations = route_violations(variables)
        tco = committed_tco()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    slow = arrivals[("slow", "max")]
    fast = arrivals[("fast", "min")]
    latest = max(slow, key=slow.get)
    print(f"  latest output at slow: {latest}, earliest at fast: {min(fast, key=fast.get)}")
    print(f"  committed tco {tco:.4f} ns")

    print(f"setup_slack_slow_ns = {slacks[('slow', 'setup')][0]:.4f}")
    print(f"hold_slack_slow_ns = {slacks[('slow', 'hold')][0]:.4f}")
    print(f"setup_slack_fast_ns = {slacks[('fast', 'setup')][0]:.4f}")
    print(f"hold_slack_fast_ns = {slacks[('fast', 'hold')][0]:.4f}")
    print(f"route_violations = {violations}")
    print(f"tco_slow_max_ns = {slow[latest]:.4f}")
    print(f"tco_slow_min_ns = {min(slow.values()):.4f}")
    print(f"tco_fast_min_ns = {min(fast.values()):.4f}")
    print(f"tco_margin_ns = {tco - slow[latest]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
