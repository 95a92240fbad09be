// ----------------------------------------------------------------------------
// taps_tb.sv : self-checking bench of the tap logic
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module taps_tb;

  localparam int TAPS    = 20;
  localparam int PERIOD  = 4000;
  localparam int RANDOM  = 12000;
  localparam int SEED    = 20417;
  localparam int SHOWN   = 20;

  logic clk = 1'b0, rst_n = 1'b0, code_x = 1'b0, code_y = 1'b0;
  logic [TAPS-1:0] sw_p, sw_n, sw_d;

  ricfir_taps dut (.*);

  always #(PERIOD/2) clk = ~clk;

  // ==== Reference model =======================================================
  // history[j] is the code j samples before the last rise, as -1, 0 or +1.
  int history [2*TAPS];
  int in_reset = 1;

  function automatic int decode(input logic x, input logic y);
    if (x === 1'b1 && y === 1'b0) return 1;
    if (x === 1'b0 && y === 1'b1) return -1;
    return 0;
  endfunction

  function automatic int expected(input int tap);
    int value;
    if (in_reset) return 0;
    value = history[2*tap];
    return (tap % 2 == 1) ? -value : value;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_reset = 1;
      foreach (history[j]) history[j] = 0;
    end else begin
      in_reset = 0;
      for (int j = 2*TAPS - 1; j > 0; j--) history[j] = history[j-1];
      history[0] = decode(code_x, code_y);
    end
  end

  // ==== Comparison ============================================================
  int checks = 0, failures = 0, unknowns = 0;
  int seen_plus [TAPS], seen_minus [TAPS], seen_dump [TAPS];

  task automatic compare(input string phase);
    int want;
    logic [2:0] got, need;
    for (int k = 0; k < TAPS; k++) begin
      want = expected(k);
      got  = {sw_p[k], sw_n[k], sw_d[k]};
      need = {want == 1, want == -1, want == 0};
      checks++;
      if ($isunknown(got)) begin
        unknowns++;
        if (unknowns + failures <= SHOWN)
          $display("UNKNOWN %s t=%0t tap=%0d pnd=%b", phase, $time, k, got);
      end else if (got !== need) begin
        failures++;
        if (unknowns + failures <= SHOWN)
          $display("MISMATCH %s t=%0t tap=%0d got pnd=%b want %b", phase, $time, k, got, need);
      end else begin
        seen_plus[k]  += got[2];
        seen_minus[k] += got[1];
        seen_dump[k]  += got[0];
      end
    end
  endtask

  // ==== Stimulus ==============================================================
  // The outputs are checked at the clk fall, a half period after the rise
  // that they follow, and the next code is then applied.
  task automatic apply(input logic [1:0] pair, input string phase);
    @(negedge clk);
    compare(phase);
    {code_x, code_y} = pair;
  endtask

  task automatic run_code(input int value, input bit other_dump, input string phase);
    case (value)
      1:       apply(2'b10, phase);
      -1:      apply(2'b01, phase);
      default: apply(other_dump ? 2'b11 : 2'b00, phase);
    endcase
  endtask

  int seed = SEED, draw;

  initial begin
    // Reset from time zero, released at a clk fall
    repeat (3) apply(2'b00, "reset");
    @(negedge clk) rst_n = 1'b1;

    // Every ordered pair of the four encodings
    for (int a = 0; a < 4; a++)
      for (int b = 0; b < 4; b++) begin
        apply(a[1:0], "pairs");
        apply(b[1:0], "pairs");
      end
    repeat (2*TAPS) apply(2'b00, "pairs");

    // A lone +1, then a lone -1, walks every tap through all three states
    apply(2'b10, "walk");
    repeat (2*TAPS + 1) apply(2'b11, "walk");
    apply(2'b01, "walk");
    repeat (2*TAPS + 1) apply(2'b00, "walk");

    // Every tap active at once
    repeat (2*TAPS + 2) apply(2'b10, "full");
    repeat (2*TAPS + 2) apply(2'b01, "full");

    // Reset in mid-stream, a quarter period after a rise
    repeat (3*TAPS) begin
      draw = $random(seed);
      apply(draw[1:0], "midrun");
    end
    @(posedge clk) #(PERIOD/4) rst_n = 1'b0;
    #1 compare("midrun");
    repeat (3) begin
      draw = $random(seed);
      apply(draw[1:0], "midrun");
    end
    @(negedge clk) rst_n = 1'b1;
    repeat (2*TAPS + 2) begin
      draw = $random(seed);
      apply(draw[1:0], "midrun");
    end

    // Random codes, both dump encodings
    for (int n = 0; n < RANDOM; n++) begin
      draw = $random(seed);
      run_code(int'(draw[9:2]) % 3 - 1, draw[0], "random");
    end
    apply(2'b00, "random");

    for (int k = 0; k < TAPS; k++)
      if (seen_plus[k] == 0 || seen_minus[k] == 0 || seen_dump[k] == 0) begin
        failures++;
        $display("UNVISITED tap=%0d plus=%0d minus=%0d dump=%0d", k, seen_plus[k], seen_minus[k],
                 seen_dump[k]);
      end

    $display("SUMMARY bench=taps checks=%0d failures=%0d unknowns=%0d", checks, failures, unknowns);
    $finish;
  end

  // Watchdog
  initial begin
    #(PERIOD * (RANDOM + 1000));
    $display("TIMEOUT bench=taps");
    $finish;
  end

endmodule
