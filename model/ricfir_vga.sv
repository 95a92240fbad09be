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
  input  real  cm_re,
  input  real  cm_im,
  output real  out_re,
  output real  out_im
);

  // ==========================================================================
  // Table from the block run at the corner
  // ==========================================================================

  localparam int MIN_ENTRIES = 16;

  int  entries;                    // amplitudes in use
  real amplitude     [ENTRIES];    // V, DAC tank envelope, rising
  real magnitude     [ENTRIES];    // gain at fLO, output tank taken out
  real phase         [ENTRIES];    // rad, unwrapped
  real mix_magnitude [ENTRIES];    // 1/V, common mode times conjugate envelope
  real mix_phase     [ENTRIES];    // rad, unwrapped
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
      if (!finite(amplitude[k]) || !finite(magnitude[k]) || !finite(phase[k])
          || !finite(mix_magnitude[k]) || !finite(mix_phase[k]))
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

  function automatic real between(input real low, input real high, input real share);
    return low + share * (high - low);
  endfunction

  always @(posedge tick) begin : point
    real a, share, mag, arg, mix, turn, gain_re, gain_im, mix_re, mix_im, bc_re, bc_im;
    real x_re, x_im, re, im;

    // the first entry stands for every smaller amplitude
    a = $sqrt(in_re * in_re + in_im * in_im);
    if (a > amplitude[entries-1])
      $fatal(1, "ricfir_vga: DAC tank envelope of %g V at %0t ps is beyond the table's last amplitude, %g V",
             a, $time, amplitude[entries-1]);
    if (a <= amplitude[0]) begin
      segment = 0;
      share = 0.0;
    end else begin
      while (segment > 0 && a < amplitude[segment])
        segment--;
      while (a > amplitude[segment+1])
        segment++;
      share = (a - amplitude[segment]) / (amplitude[segment+1] - amplitude[segment]);
    end
    mag = between(magnitude[segment], magnitude[segment+1], share);
    arg = between(phase[segment], phase[segment+1], share);
    mix = between(mix_magnitude[segment], mix_magnitude[segment+1], share);
    turn = between(mix_phase[segment], mix_phase[segment+1], share);

    // x = G(a) d + B(a) c d*
    gain_re = mag * $cos(arg);
    gain_im = mag * $sin(arg);
    mix_re = mix * $cos(turn);
    mix_im = mix * $sin(turn);
    bc_re = mix_re * cm_re - mix_im * cm_im;
    bc_im = mix_re * cm_im + mix_im * cm_re;
    x_re = gain_re * in_re - gain_im * in_im + bc_re * in_re + bc_im * in_im;
    x_im = gain_re * in_im + gain_im * in_re + bc_im * in_re - bc_re * in_im;

    // y = p y + (1 - p) x, one complex pole, unity at fLO
    re = pole_re * out_re - pole_im * out_im + (1.0 - pole_re) * x_re + pole_im * x_im;
    im = pole_re * out_im + pole_im * out_re + (1.0 - pole_re) * x_im - pole_im * x_re;
    out_re = re;
    out_im = im;
  end

endmodule
