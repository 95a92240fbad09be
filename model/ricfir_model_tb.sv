// ----------------------------------------------------------------------------
// ricfir_model_tb.sv : code record through the logic and DAC model
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module ricfir_model_tb;

  localparam int TAPS  = 20;
  localparam int STEPS = 16;
  localparam int LEAD  = 4;    // samples in reset before the first code

  logic            clk, tick, rst_n, code_x, code_y;
  logic [TAPS-1:0] sw_p, sw_n, sw_d;

  ricfir_taps #(.TAPS(TAPS)) taps (
    .clk(clk), .rst_n(rst_n), .code_x(code_x), .code_y(code_y),
    .sw_p(sw_p), .sw_n(sw_n), .sw_d(sw_d)
  );

  ricfir_dac #(.TAPS(TAPS), .STEPS(STEPS)) dac (
    .clk(clk), .tick(tick), .sw_p(sw_p), .sw_n(sw_n)
  );

  // ==========================================================================
  // Codes in, envelope out
  // ==========================================================================

  // Code n changes at the clk fall half a sample before rise n, which
  // registers it, so that the logic never sees a code and an edge at once.
  // Point j of sample n lies (n*STEPS + j)/STEPS sample periods after rise 0,
  // with the fall at j = STEPS/2. Every point is written, or the mean of
  // every group of decimate points, at the IP's output or, with +node=dac,
  // at the DAC tank. The record ends one sample after the rise that
  // registers the last code.
  string codes_path, out_path, node;
  bit    at_dac;
  int    codes_file, out_file, decimate, status, code, count, group;
  bit    done;
  real   sum_re, sum_im;

  task automatic next_code;
    status = $fscanf(codes_file, "%d\n", code);
    if (status != 1) begin
      code_x = 0;
      code_y = 0;
      done = 1;
      return;
    end
    if (code < -1 || code > 1) begin
      $display("ricfir_model_tb: code %0d at line %0d is not -1, 0 or 1", code, count + 1);
      $fatal(1);
    end
    code_x = (code == 1);
    code_y = (code == -1);
    count++;
  endtask

  initial begin
    if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("out=%s", out_path)) begin
      $display("ricfir_model_tb: give +codes=FILE and +out=FILE");
      $fatal(1);
    end
    if (!$value$plusargs("decimate=%d", decimate))
      decimate = 1;
    if (!$value$plusargs("node=%s", node))
      node = "out";
    if (node != "out" && node != "dac") begin
      $display("ricfir_model_tb: node %s is not out or dac", node);
      $fatal(1);
    end
    at_dac = (node == "dac");
    if (decimate < 1 || STEPS % decimate != 0) begin
      $display("ricfir_model_tb: decimate %0d does not divide %0d points", decimate, STEPS);
      $fatal(1);
    end
    codes_file = $fopen(codes_path, "r");
    out_file = $fopen(out_path, "w");
    if (codes_file == 0 || out_file == 0) begin
      $display("ricfir_model_tb: cannot open %s or %s", codes_path, out_path);
      $fatal(1);
    end
    $fwrite(out_file, "# lead %0d steps %0d decimate %0d node %s\n", LEAD, STEPS, decimate, node);

    clk = 0;
    tick = 0;
    rst_n = 0;
    code_x = 0;
    code_y = 0;
    count = 0;
    done = 0;
    group = 0;
    sum_re = 0.0;
    sum_im = 0.0;

    // reset, then one code a sample until the file ends
    for (int n = -LEAD; !done; n++) begin
      for (int j = 0; j < STEPS; j++) begin
        if (j == 0)
          clk = 1;
        if (j == STEPS / 2) begin
          clk = 0;
          if (n == -2)
            rst_n = 1;
          if (n >= -1)
            next_code();
        end
        #1 tick = 1;
        #1 tick = 0;
        if (at_dac) begin
          sum_re += dac.dac_re;
          sum_im += dac.dac_im;
        end else begin
          sum_re += dac.out_re;
          sum_im += dac.out_im;
        end
        if (++group == decimate) begin
          $fwrite(out_file, "%0d %.10e %.10e\n", n * STEPS + j + 1 - decimate,
                  sum_re / decimate, sum_im / decimate);
          group = 0;
          sum_re = 0.0;
          sum_im = 0.0;
        end
        #1;
      end
    end

    if (count == 0) begin
      $display("ricfir_model_tb: no codes in %s", codes_path);
      $fatal(1);
    end
    $fclose(out_file);
    $display("ricfir_model_tb: %0d codes", count);
    $finish;
  end

endmodule
