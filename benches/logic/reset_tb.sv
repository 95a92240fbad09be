// ----------------------------------------------------------------------------
// reset_tb.sv : reset test of the tap logic in Icarus
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module reset_tb;

  localparam int TAPS   = 20;
  localparam int PERIOD = 4000;
  localparam int HELD   = 6;
  localparam int AFTER  = 2*TAPS + 2;
  localparam int SHOWN  = 20;

  // rst_n is low from time zero, so no reset edge is ever seen before the
  // first clk rise, and the codes are unknown until the release.
  logic clk = 1'b0, rst_n = 1'b0, code_x = 1'bx, code_y = 1'bx;
  logic [TAPS-1:0] sw_p, sw_n, sw_d;

  ricfir_taps dut (.*);

  always #(PERIOD/2) clk = ~clk;

  // ==== Checks ================================================================
  int checks = 0, unknowns = 0, wrong = 0;

  task automatic count_unknown(input string phase);
    logic [3*TAPS-1:0] word;
    word = {sw_p, sw_n, sw_d};
    for (int bit_index = 0; bit_index < 3*TAPS; bit_index++)
      if ($isunknown(word[bit_index])) begin
        unknowns++;
        if (unknowns + wrong <= SHOWN)
          $display("UNKNOWN %s t=%0t p=%b n=%b d=%b", phase, $time, sw_p, sw_n, sw_d);
      end
  endtask

  task automatic at_dump(input string phase);
    checks++;
    count_unknown(phase);
    for (int k = 0; k < TAPS; k++)
      if (!$isunknown({sw_p[k], sw_n[k], sw_d[k]}) && {sw_p[k], sw_n[k], sw_d[k]} !== 3'b001) begin
        wrong++;
        if (unknowns + wrong <= SHOWN)
          $display("NOT_DUMP %s t=%0t tap=%0d pnd=%b%b%b", phase, $time, k, sw_p[k], sw_n[k], sw_d[k]);
      end
  endtask

  task automatic known(input string phase);
    checks++;
    count_unknown(phase);
  endtask

  // ==== Sequence ==============================================================
  int seed = 5113, draw;

  initial begin
    // Held in reset with unknown, floating and then running codes
    @(posedge clk) #1 at_dump("first_edge");
    for (int n = 0; n < HELD; n++) begin
      @(negedge clk) #1 at_dump("held");
      case (n % 3)
        0: {code_x, code_y} = 2'bzz;
        1: {code_x, code_y} = 2'b1x;
        2: {code_x, code_y} = 2'b10;
      endcase
      @(posedge clk) #1 at_dump("held");
      #(PERIOD/4) at_dump("held");
    end

    // Release at a clk fall with known codes
    @(negedge clk) {rst_n, code_x, code_y} = 3'b101;
    #1 at_dump("release");
    for (int n = 0; n < AFTER; n++) begin
      @(posedge clk) #1 known("running");
      @(negedge clk) draw = $random(seed);
      {code_x, code_y} = draw[1:0];
    end

    // Asserted again between edges while the codes go unknown
    @(posedge clk) #(PERIOD/4) {rst_n, code_x, code_y} = 3'b0xx;
    #1 at_dump("reasserted");
    for (int n = 0; n < HELD; n++) begin
      @(posedge clk) #1 at_dump("reasserted");
      @(negedge clk) #1 at_dump("reasserted");
    end

    $display("SUMMARY bench=reset checks=%0d wrong=%0d unknowns=%0d", checks, wrong, unknowns);
    $finish;
  end

  // Watchdog
  initial begin
    #(PERIOD * (2*HELD + AFTER + 20));
    $display("TIMEOUT bench=reset");
    $finish;
  end

endmodule
