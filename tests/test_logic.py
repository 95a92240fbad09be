# ----------------------------------------------------------------------------
# test_logic.py : tap logic RTL and bench code file
# ----------------------------------------------------------------------------

import importlib.util
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ricfir_taps.sv"
TAPS = 20
SEED = 7
MASK = (1 << TAPS) - 1

# (code_x, code_y) for each code value, and the two dump encodings
ENCODE = {1: [(1, 0)], -1: [(0, 1)], 0: [(0, 0), (1, 1)]}


# ---- Reference model ---------------------------------------------------------

def decode(x, y):
    return 1 if (x, y) == (1, 0) else -1 if (x, y) == (0, 1) else 0


def reference(pairs):
    """Expected (sw_p, sw_n, sw_d) words after each rise, from a dump history."""
    values = [decode(x, y) for x, y in pairs]
    words = []
    for n in range(len(values)):
        plus = minus = 0
        for tap in range(TAPS):
            index = n - 2 * tap
            value = values[index] if index >= 0 else 0
            if tap % 2:
                value = -value
            plus |= (value == 1) << tap
            minus |= (value == -1) << tap
        words.append((plus, minus, ~(plus | minus) & MASK))
    return words


def random_pairs(generator, count):
    return [generator.choice(ENCODE[generator.choice((1, -1, 0))]) for _ in range(count)]


# ---- Testbench ---------------------------------------------------------------

TESTBENCH = """\
`timescale 1ps / 1ps

module taps_tb;
  localparam int TAPS   = @TAPS@;
  localparam int PERIOD = 4000;
  localparam int FIRST  = @FIRST@;
  localparam int SECOND = @SECOND@;
  localparam int HOLD   = @HOLD@;

  logic clk = 1'b0, rst_n = 1'b1, code_x = 1'b0, code_y = 1'b0;
  logic [TAPS-1:0] sw_p, sw_n, sw_d;
  logic [1:0]        codes  [FIRST+SECOND+HOLD];
  logic [3*TAPS-1:0] wanted [FIRST+SECOND];
  int errors = 0, checks = 0;

  ricfir_taps dut (.*);

  always #(PERIOD/2) clk = ~clk;

  task automatic compare(input string phase, input int n, input logic [3*TAPS-1:0] want);
    logic [3*TAPS-1:0] got;
    got = {sw_p, sw_n, sw_d};
    checks++;
    if ($isunknown(got)) begin
      errors++;
      $display("UNKNOWN %s n=%0d p=%b n=%b d=%b", phase, n, sw_p, sw_n, sw_d);
    end else if (got !== want) begin
      errors++;
      for (int k = 0; k < TAPS; k++)
        if ({sw_p[k], sw_n[k], sw_d[k]} !== {want[2*TAPS+k], want[TAPS+k], want[k]})
          $display("MISMATCH %s n=%0d tap=%0d got pnd=%b%b%b want %b%b%b", phase, n, k,
                   sw_p[k], sw_n[k], sw_d[k], want[2*TAPS+k], want[TAPS+k], want[k]);
    end
  endtask

  task automatic dumped(input string phase, input int n);
    compare(phase, n, {{TAPS{1'b0}}, {TAPS{1'b0}}, {TAPS{1'b1}}});
  endtask

  initial begin
    $readmemb("codes.mem", codes);
    $readmemh("expect.mem", wanted);

    // Reset with no clock edge, since it is asynchronous
    #(PERIOD/4) rst_n = 1'b0;
    #1 dumped("reset", -1);

    // Codes keep coming while rst_n is low
    for (int n = 0; n < HOLD; n++) begin
      @(negedge clk) {code_x, code_y} = codes[FIRST+SECOND+n];
      @(posedge clk) #1 dumped("reset", n);
    end
    @(negedge clk) {rst_n, code_x, code_y} = 3'b100;
    #1 dumped("release", -1);

    for (int n = 0; n < FIRST; n++) begin
      @(negedge clk) {code_x, code_y} = codes[n];
      @(posedge clk) #(PERIOD/2 - 1) compare("first", n, wanted[n]);
    end

    // Reset in mid period; the delay line must start again from dump
    @(posedge clk) #(PERIOD/4) rst_n = 1'b0;
    #1 dumped("midrun", -1);
    @(negedge clk) {rst_n, code_x, code_y} = 3'b100;
    #1 dumped("midrun", -1);

    for (int n = 0; n < SECOND; n++) begin
      @(negedge clk) {code_x, code_y} = codes[FIRST+n];
      @(posedge clk) #(PERIOD/2 - 1) compare("second", n, wanted[FIRST+n]);
    end

    $display("SUMMARY checks=%0d errors=%0d", checks, errors);
    $finish;
  end

  initial begin
    #(PERIOD * (FIRST + SECOND + HOLD + 20));
    $display("TIMEOUT");
    $finish;
  end
endmodule
"""


def tools():
    found = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in found.items() if not path]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not found on PATH: the tap logic can't be simulated")
    return found


def compile_and_run(folder, rtl, first=300, second=100, hold=4):
    """Write the stimulus, the expected words and the testbench, then simulate."""
    generator = random.Random(SEED)
    stimulus = random_pairs(generator, first + second + hold)
    expected = reference(stimulus[:first]) + reference(stimulus[first:first + second])

    (folder / "codes.mem").write_text("".join(f"{x}{y}\n" for x, y in stimulus))
    digits = (3 * TAPS + 3) // 4
    words = [(plus << 2 * TAPS) | (minus << TAPS) | dump for plus, minus, dump in expected]
    (folder / "expect.mem").write_text("".join(f"{word:0{digits}x}\n" for word in words))
    bench = TESTBENCH
    for name, value in (("TAPS", TAPS), ("FIRST", first), ("SECOND", second), ("HOLD", hold)):
        bench = bench.replace(f"@{name}@", str(value))
    (folder / "taps_tb.sv").write_text(bench)

    found = tools()
    build = subprocess.run([found["iverilog"], "-g2012", "-o", "taps_tb.vvp", "taps_tb.sv", str(rtl)],
                           cwd=folder, capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"
    run = subprocess.run([found["vvp"], "-n", "taps_tb.vvp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, f"vvp failed:\n{run.stdout}{run.stderr}"
    return run.stdout, first + second + hold


# ---- RTL tests ---------------------------------------------------------------

def test_reference_model():
    # tap 0 shows c[n], tap 1 shows -c[n-2], tap 2 shows c[n-4]
    pairs = [(1, 0), (0, 1), (0, 0), (1, 1), (0, 1), (1, 0)]
    words = reference(pairs)
    assert words[0] == (0b1, 0b0, MASK & ~0b1)
    assert words[2] == (0b00, 0b10, MASK & ~0b10)
    assert words[3] == (0b10, 0b0, MASK & ~0b10)
    assert words[4] == (0b100, 0b001, MASK & ~0b101)


def test_taps_match_reference(tmp_path):
    output, steps = compile_and_run(tmp_path, RTL)
    assert "TIMEOUT" not in output, output
    summary = re.search(r"SUMMARY checks=(\d+) errors=(\d+)", output)
    assert summary, f"the testbench printed no summary:\n{output}"
    faults = [line for line in output.splitlines() if line.startswith(("MISMATCH", "UNKNOWN"))]
    assert not faults, "\n".join(faults[:40])
    assert int(summary[2]) == 0
    # every cycle of every phase, plus four checks around the resets
    assert int(summary[1]) == steps + 4


def test_rtl_keeps_timescale():
    assert re.search(r"(?m)^`timescale\s+1ps\s*/\s*1ps", RTL.read_text()), \
        "d_cosim steps Icarus in units of the timescale, so it must stay at 1 ps"


# ---- Bench code file ---------------------------------------------------------

def tone_codes():
    spec = importlib.util.spec_from_file_location("tone_codes", ROOT / "benches" / "tone_codes.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_tone_codes_timing(tmp_path):
    case = tmp_path / "case.txt"
    case.write_text("# made for this test\n1\n-1\n0\n1\n")
    out = tmp_path / "codes.txt"
    assert tone_codes().main(["--first-rise", "10n", "--period", "4n", "--samples", "3",
                              "--codes", str(case), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("* ")
    rows = [line.split() for line in lines[1:]]
    assert [row[1:] for row in rows] == [["0s", "0s"], ["1s", "0s"], ["0s", "1s"], ["0s", "0s"], ["0s", "0s"]]
    assert [float(row[0]) for row in rows] == pytest.approx([0, 8e-9, 12e-9, 16e-9, 20e-9])


@pytest.mark.parametrize("text, samples", [("# c\n1\n2\n", 2), ("# c\n1\n", 2), ("# c\n1\nup\n", 2)])
def test_tone_codes_refuses_bad_cases(tmp_path, text, samples):
    case = tmp_path / "case.txt"
    case.write_text(text)
    out = tmp_path / "codes.txt"
    assert tone_codes().main(["--first-rise", "10n", "--period", "4n", "--samples", str(samples),
                              "--codes", str(case), "--out", str(out)]) == 1
    assert not out.exists()


def test_tone_codes_needs_setup_room(tmp_path):
    case = tmp_path / "case.txt"
    case.write_text("# c\n1\n")
    assert tone_codes().main(["--first-rise", "1n", "--period", "4n", "--samples", "1",
                              "--codes", str(case), "--out", str(tmp_path / "codes.txt")]) == 1
