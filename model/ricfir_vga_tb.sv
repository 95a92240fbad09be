// ----------------------------------------------------------------------------
// ricfir_vga_tb.sv : envelope record through the VGA stage alone
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module ricfir_vga_tb;

  logic tick;
  real  in_re, in_im, cm_re, cm_im, out_re, out_im;

  ricfir_vga vga (
    .tick(tick), .in_re(in_re), .in_im(in_im), .cm_re(cm_re), .cm_im(cm_im),
    .out_re(out_re), .out_im(out_im)
  );

  // ==========================================================================
  // One point a line in (DAC tank envelope, then common mode), one out
  // ==========================================================================

  string in_path, out_path;
  int    in_file, out_file, status, count;

  initial begin
    if (!$value$plusargs("in=%s", in_path) || !$value$plusargs("out=%s", out_path)) begin
      $display("ricfir_vga_tb: give +in=FILE and +out=FILE");
      $fatal(1);
    end
    in_file = $fopen(in_path, "r");
    out_file = $fopen(out_path, "w");
    if (in_file == 0 || out_file == 0) begin
      $display("ricfir_vga_tb: cannot open %s or %s", in_path, out_path);
      $fatal(1);
    end

    tick = 0;
    count = 0;
    forever begin
      status = $fscanf(in_file, "%f %f %f %f\n", in_re, in_im, cm_re, cm_im);
      if (status != 4)
        break;
      #1 tick = 1;
      #1 tick = 0;
      $fwrite(out_file, "%.12e %.12e\n", out_re, out_im);
      count++;
      #1;
    end

    if (!$feof(in_file)) begin
      $display("ricfir_vga_tb: line %0d of %s is not four numbers", count + 1, in_path);
      $fatal(1);
    end
    $fclose(out_file);
    $display("ricfir_vga_tb: %0d points", count);
    $finish;
  end

endmodule
