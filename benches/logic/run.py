# ============================================================================
# run.py: tap logic bench and reset test in Icarus
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "ricfir_taps.sv"
BENCHES = {"taps": ROOT / "benches" / "logic" / "taps_tb.sv",
           "reset": ROOT / "benches" / "logic" / "reset_tb.sv"}
SUMMARY = re.compile(r"^SUMMARY bench=(\w+) checks=(\d+) (\w+)=(\d+) unknowns=(\d+)$", re.M)


class BenchError(Exception):
    pass


def run(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} timed out")
    if done.returncode != 0:
        raise BenchError(f"{what} exited {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout + done.stderr


def simulate(name, bench, folder, tools):
    image = folder / f"{name}_tb.vvp"
    run([tools["iverilog"], "-g2012", "-Wall", "-o", str(image), str(bench), str(RTL)], folder,
        f"iverilog on {bench.name}")
    output = run([tools["vvp"], "-n", str(image)], folder, f"vvp on {bench.name}")
    (folder / f"{name}_tb.log").write_text(output)

    for line in output.splitlines():
        if line.startswith(("MISMATCH", "UNKNOWN", "NOT_DUMP", "UNVISITED")):
            print(f"  {name}: {line}")
    if "TIMEOUT" in output:
        raise BenchError(f"{bench.name} ran into its watchdog")
    found = [match for match in SUMMARY.finditer(output) if match[1] == name]
    if len(found) != 1:
        raise BenchError(f"{bench.name} printed {len(found)} summary lines, not one:\n{output[-2000:]}")
    checks, failures, unknowns = int(found[0][2]), int(found[0][4]), int(found[0][5])
    if checks == 0:
        raise BenchError(f"{bench.name} made no checks")
    print(f"  {name}: {checks} checks, {failures} {found[0][3]}, {unknowns} unknown")
    return failures, unknowns


def main():
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if not path]
    if missing:
        print(f"logic: {', '.join(missing)} not on PATH", file=sys.stderr)
        return 1

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    failures = unknowns = 0
    try:
        for name, bench in BENCHES.items():
            bench_failures, bench_unknowns = simulate(name, bench, folder, tools)
            failures += bench_failures
            unknowns += bench_unknowns
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
