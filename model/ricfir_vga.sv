// ----------------------------------------------------------------------------
// ricfir_vga.sv : RF VGA stage of the real-number model, top step
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module ricfir_vga #(
  parameter int ENTRIES = 64
) (
  input  logic tick,
  input  real  in_re,
  input  real  in_im,
  output real  out_re,
  output real  out_im
);

  // ==========================================================================
  // Table from the block run at the corner
  // ==========================================================================

  localparam int MIN_ENTRIES = 16;

  int  entries;                    // amplitudes in use
  real amplitude [ENTRIES];        // V, DAC tank envelope, rising
  real magnitude [ENTRIES];        // gain at fLO, output tank taken out
  real phase     [ENTRIES];        // rad, unwrapped
  real pole_re, pole_im;           // output tank envelope pole over one point

  function automatic bit finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

  initial begin
    `include "ricfir_vga_params.svh"

    if (entries < MIN_ENTRIES || entries > ENTRIES)
      $fatal(1, "ricfir_vga: table of %0d amplitudes, need %0d to %0d",
             entries, MIN_ENTRIES, ENTRIES);
    for (int k = 0; k < entries; k++) begin
      if (!finite(amplitude[k]) || !finite(magnitude[k]) || !finite(phase[k]))
        $fatal(1, "ricfir_vga: table entry %0d is not finite", k);
      if (k > 0 && !(amplitude[k] > amplitude[k-1]))
        $fatal(1, "ricfir_vga: table amplitude %0d (%g V) does not rise", k, amplitude[k]);
    end
    if (!(amplitude[0] > 0.0))
      $fatal(1, "ricfir_vga: first table amplitude %g V is not above 0", amplitude[0]);
  end

  // ==========================================================================
  // Gain at the envelope amplitude, then the output tank
  // ==========================================================================

  int segment;                     // table entry at or under the last amplitude

  initial begin
    segment = 0;
    out_re = 0.0;
    out_im = 0.0;
  end

  always @(posedge tick) begin : point
    real a, share, mag, arg, gain_re, gain_im, x_re, x_im, re, im;

    // the first entry stands for every smaller amplitude
    a = $sqrt(in_re * in_re + in_im * in_im);
    if (a > amplitude[entries-1])
      $fatal(1, "ricfir_vga: DAC tank envelope of %g V at %0t ps is beyond the table's last amplitude, %g V",
             a, $time, amplitude[entries-1]);
    if (a <= amplitude[0]) begin
      mag = magnitude[0];
      arg = phase[0];
    end else begin
      while (segment > 0 && a < amplitude[segment])
        segment--;
      while (a > amplitude[segment+1])
        segment++;
      share = (a - amplitude[segment]) / (amplitude[segment+1] - amplitude[segment]);
      mag = magnitude[segment] + share * (magnitude[segment+1] - magnitude[segment]);
      arg = phase[segment] + share * (phase[segment+1] - phase[segment]);
    end

    // x = G(a) d
    gain_re = mag * $cos(arg);
    gain_im = mag * $sin(arg);
    x_re = gain_re * in_re - gain_im * in_im;
    x_im = gain_re * in_im + gain_im * in_re;

    // y = p y + (1 - p) x, one complex pole, unity at fLO
    re = pole_re * out_re - pole_im * out_im + (1.0 - pole_re) * x_re + pole_im * x_im;
    im = pole_re * out_im + pole_im * out_re + (1.0 - pole_re) * x_im - pole_im * x_re;
    out_re = re;
    out_im = im;
  end

endmodule
