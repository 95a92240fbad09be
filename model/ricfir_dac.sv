// ----------------------------------------------------------------------------
// ricfir_dac.sv : real-number model of the ricfir analog chain
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module ricfir_dac #(
  parameter int TAPS    = 20,
  parameter int STEPS   = 16,
  parameter int SHAPE   = 3 * STEPS,
  parameter int HISTORY = 3,
  parameter int LEVELS  = 128,
  parameter int SIDES   = 16
) (
  input logic            clk,
  input logic            tick,
  input logic [TAPS-1:0] sw_p,
  input logic [TAPS-1:0] sw_n
);

  // ==========================================================================
  // Parameters from the block runs at the corner
  // ==========================================================================

  real weight [TAPS];              // A, current into ifp minus ifn, tap at +1
  real level  [TAPS];              // V, quad-source level of that run
  real conductance;                // 1/V, output conductance per ampere
  int  levels;                     // entries of the level table in use
  real source_current [LEVELS];    // A, rising
  real source_level   [LEVELS];    // V, quad-source level at that current
  real shape [SHAPE];              // step reached at point j after the clk fall
  real dump_share;                 // share of the dumped current in each quad pin
  int  sides;                      // entries of the side-gain table in use
  real side_current   [SIDES];     // A, one side of the quad, rising
  real side_magnitude [SIDES];     // conversion gain at that current over the held run's
  real side_phase     [SIDES];     // rad, the same ratio's phase
  real gain_re, gain_im;           // V/A, DAC tank envelope per ampere of IF
  real feed_re, feed_im;           // V, LO feedthrough at the DAC tank
  real common_re, common_im;       // V/A, common mode at 2 fLO per ampere in the quad
  real pole_re, pole_im;           // DAC tank envelope pole over one point

  initial begin
    `include "ricfir_dac_params.svh"
  end

  // ==========================================================================
  // Tap currents at the clk fall
  // ==========================================================================

  function automatic real quad_source(input real current);
    int i;
    if (current <= source_current[0])
      return source_level[0];
    for (i = 1; i < levels - 1 && current > source_current[i]; i++);
    if (current >= source_current[i])
      return source_level[i];
    return source_level[i-1] + (source_level[i] - source_level[i-1])
           * (current - source_current[i-1]) / (source_current[i] - source_current[i-1]);
  endfunction

  // The taps' output conductance moves each side's current with its own
  // quad-source level, against the level at which each weight was taken.
  // The level follows the pin's whole current, any dumped share included.
  function automatic real loaded(input real current, input real moment, input real pin);
    loaded = current + conductance * (current * quad_source(pin) - moment);
  endfunction

  // Each side of the quad converts its own current with a gain that falls
  // as that current rises. The held run's gain belongs to the whole array
  // on one side, so the table gives each side's gain as a ratio to it,
  // linear in current between entries and held beyond the ends.
  task automatic side_gain(input real current, output real re, output real im);
    int  i;
    real share, magnitude, phase;
    if (sides == 1 || current <= side_current[0]) begin
      magnitude = side_magnitude[0];
      phase = side_phase[0];
    end else if (current >= side_current[sides-1]) begin
      magnitude = side_magnitude[sides-1];
      phase = side_phase[sides-1];
    end else begin
      for (i = 1; current > side_current[i]; i++);
      share = (current - side_current[i-1]) / (side_current[i] - side_current[i-1]);
      magnitude = side_magnitude[i-1] + share * (side_magnitude[i] - side_magnitude[i-1]);
      phase = side_phase[i-1] + share * (side_phase[i] - side_phase[i-1]);
    end
    re = magnitude * $cos(phase);
    im = magnitude * $sin(phase);
  endtask

  // step holds the change of the settled IF current at the latest fall
  // (index 0) and the HISTORY - 1 falls before it. settled is the current
  // before those, whose steps are complete. The IF current is complex,
  // each side scaled by its own gain ratio. The quad's whole current, both
  // sides added, follows the same shape in the common_ terms.
  real step_re [HISTORY], step_im [HISTORY], common_step [HISTORY];
  real settled_re, settled_im, target_re, target_im, common_settled, common_target;
  int  since;

  initial begin
    if (HISTORY * STEPS < SHAPE)
      $fatal(1, "ricfir_dac: %0d falls of history do not span the %0d-point shape", HISTORY, SHAPE);
    for (int m = 0; m < HISTORY; m++) begin
      step_re[m] = 0.0;
      step_im[m] = 0.0;
      common_step[m] = 0.0;
    end
    settled_re = 0.0;
    settled_im = 0.0;
    target_re = 0.0;
    target_im = 0.0;
    common_settled = 0.0;
    common_target = 0.0;
    since = SHAPE;
  end

  always @(negedge clk) begin : latch
    real plus, minus, plus_moment, minus_moment, current, dumped, next_re, next_im, common_next;
    real plus_gain_re, plus_gain_im, minus_gain_re, minus_gain_im;

    // each tap adds its weight to the side it feeds
    plus = 0.0;
    minus = 0.0;
    plus_moment = 0.0;
    minus_moment = 0.0;
    dumped = 0.0;
    for (int k = 0; k < TAPS; k++) begin
      current = 0.0;
      if (sw_p[k] && !sw_n[k])
        current = weight[k];
      else if (sw_n[k] && !sw_p[k])
        current = -weight[k];
      if (current > 0.0) begin
        plus += current;
        plus_moment += current * level[k];
      end else if (current < 0.0) begin
        minus -= current;
        minus_moment -= current * level[k];
      end else begin
        dumped += (weight[k] < 0.0) ? -weight[k] : weight[k];
      end
    end

    // share of the dumped current that returns through each quad pin
    dumped *= dump_share;
    plus = loaded(plus, plus_moment, plus + dumped) + dumped;
    minus = loaded(minus, minus_moment, minus + dumped) + dumped;
    side_gain(plus, plus_gain_re, plus_gain_im);
    side_gain(minus, minus_gain_re, minus_gain_im);
    next_re = plus * plus_gain_re - minus * minus_gain_re;
    next_im = plus * plus_gain_im - minus * minus_gain_im;
    common_next = plus + minus;

    // retire the oldest step, push the new one
    settled_re += step_re[HISTORY-1];
    settled_im += step_im[HISTORY-1];
    common_settled += common_step[HISTORY-1];
    for (int m = HISTORY - 1; m > 0; m--) begin
      step_re[m] = step_re[m-1];
      step_im[m] = step_im[m-1];
      common_step[m] = common_step[m-1];
    end
    step_re[0] = next_re - target_re;
    step_im[0] = next_im - target_im;
    common_step[0] = common_next - common_target;
    target_re = next_re;
    target_im = next_im;
    common_target = common_next;
    since = 0;
  end

  // ==========================================================================
  // Output at each point
  // ==========================================================================

  real if_re, if_im, quad_current, envelope_re, envelope_im, dac_re, dac_im;
  real cm_re, cm_im, out_re, out_im;
  logic stage_tick;

  initial begin
    envelope_re = 0.0;
    envelope_im = 0.0;
    dac_re = 0.0;
    dac_im = 0.0;
    cm_re = 0.0;
    cm_im = 0.0;
    stage_tick = 1'b0;
  end

  always @(posedge tick) begin : point
    real re, im, reached;
    int  j;

    // IF current into the quad sources, each step on its settling shape
    if_re = settled_re;
    if_im = settled_im;
    quad_current = common_settled;
    for (int m = 0; m < HISTORY; m++) begin
      j = since + m * STEPS;
      reached = (j < SHAPE) ? shape[j] : 1.0;
      if_re += step_re[m] * reached;
      if_im += step_im[m] * reached;
      quad_current += common_step[m] * reached;
    end

    // tank envelope about fLO, one complex pole, unity at fLO
    re = pole_re * envelope_re - pole_im * envelope_im + (1.0 - pole_re) * if_re + pole_im * if_im;
    im = pole_re * envelope_im + pole_im * envelope_re + (1.0 - pole_re) * if_im - pole_im * if_re;
    envelope_re = re;
    envelope_im = im;

    // switching quad and LO feedthrough at the DAC tank
    dac_re = gain_re * envelope_re - gain_im * envelope_im + feed_re;
    dac_im = gain_re * envelope_im + gain_im * envelope_re + feed_im;

    // common mode at 2 fLO, with the quad's whole current
    cm_re = common_re * quad_current;
    cm_im = common_im * quad_current;

    if (since < SHAPE)
      since++;

    // The VGA stage takes this point on a nonblocking edge, after the new
    // DAC tank envelope has reached its ports.
    stage_tick <= 1'b1;
  end

  always @(negedge tick)
    stage_tick <= 1'b0;

  // ==========================================================================
  // VGA at its top step and the output tank
  // ==========================================================================

  ricfir_vga vga (
    .tick(stage_tick), .in_re(dac_re), .in_im(dac_im), .cm_re(cm_re), .cm_im(cm_im),
    .out_re(out_re), .out_im(out_im)
  );

endmodule
