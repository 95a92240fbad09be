# ----------------------------------------------------------------------------
# test_logic_benches.py : failure paths of the logic and flow benches
# ----------------------------------------------------------------------------

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_run", "benches/logic/run.py")
flow = load("flow_run", "flow/run.py")


# ---- Logic bench ---------------------------------------------------------------

def icarus():
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    if not all(tools.values()):
        pytest.fail("iverilog and vvp must be on PATH")
    return tools


def test_logic_bench_without_summary_fails(tmp_path):
    bench = tmp_path / "quiet_tb.sv"
    bench.write_text("module quiet_tb; initial begin $display(\"done\"); $finish; end endmodule\n")
    with pytest.raises(logic.BenchError, match="summary"):
        logic.simulate("quiet", bench, tmp_path, icarus())


def test_logic_bench_that_does_not_compile_fails(tmp_path):
    bench = tmp_path / "broken_tb.sv"
    bench.write_text("module broken_tb; initial begin undeclared = 1; end endmodule\n")
    with pytest.raises(logic.BenchError, match="iverilog"):
        logic.simulate("broken", bench, tmp_path, icarus())


def test_logic_bench_watchdog_fails(tmp_path):
    bench = tmp_path / "stuck_tb.sv"
    bench.write_text("module stuck_tb; initial begin $display(\"TIMEOUT bench=stuck\");\n"
                     "$display(\"SUMMARY bench=stuck checks=1 failures=0 unknowns=0\"); $finish; end endmodule\n")
    with pytest.raises(logic.BenchError, match="watchdog"):
        logic.simulate("stuck", bench, tmp_path, icarus())


# ---- Flow bench ----------------------------------------------------------------

def timing_text(outputs=60, drop=None):
    lines = []
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            if (corner, check) != drop:
                lines.append(f"slack {corner} {check} 0.1000 endpoints 256")
    for corner, delay in (("slow", "max"), ("fast", "min")):
        lines += [f"arrival {corner} {delay} sw_p[{index}] 1.0000" for index in range(outputs)]
    return "\n".join(lines) + "\n"


def test_flow_timing_reads_every_line():
    slacks, arrivals = flow.read_timing(timing_text(), "timing.rpt")
    assert slacks[("fast", "hold")] == (0.1, 256)
    assert len(arrivals[("slow", "max")]) == 60


@pytest.mark.parametrize("text", [timing_text(drop=("fast", "hold")), timing_text(outputs=59),
                                  timing_text() + "[ERROR STA-0001] made for this test\n", ""])
def test_flow_timing_refuses_incomplete_reports(text):
    with pytest.raises(flow.FlowError):
        flow.read_timing(text, "timing.rpt")


def route_folders(tmp_path, report, logged):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    if report is not None:
        (reports / "5_route_drc.rpt").write_text(report)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": logged}))
    return {"REPORTS_DIR": str(reports), "LOG_DIR": str(logs)}


def test_flow_counts_route_violations(tmp_path):
    report = "violation type: Short\n\tsrcs: net1 net2\n" * 3
    assert flow.route_violations(route_folders(tmp_path, report, 3)) == 3


def test_flow_takes_an_empty_route_report_as_clean(tmp_path):
    assert flow.route_violations(route_folders(tmp_path, "", 0)) == 0


@pytest.mark.parametrize("report, logged", [(None, 0), ("something else\n", 0), ("violation type: Short\n", 2)])
def test_flow_refuses_unreadable_route_reports(tmp_path, report, logged):
    with pytest.raises(flow.FlowError):
        flow.route_violations(route_folders(tmp_path, report, logged))


def test_flow_reads_committed_tco(tmp_path):
    first, second = tmp_path / "env.inc", tmp_path / "logic.inc"
    first.write_text("* tco = 1p in a comment\n.param tco=1.08n\n")
    second.write_text("+ vhigh=1.2 tco=950p\n")
    assert flow.committed_tco((first, second)) == pytest.approx(0.95)
    second.write_text("* no value\n")
    with pytest.raises(flow.FlowError):
        flow.committed_tco((first, second))
