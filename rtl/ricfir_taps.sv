// ----------------------------------------------------------------------------
// ricfir_taps.sv : FIR tap delay line and switch decoders
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module ricfir_taps #(
  parameter int TAPS = 20
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            code_x,
  input  logic            code_y,
  output logic [TAPS-1:0] sw_p,
  output logic [TAPS-1:0] sw_n,
  output logic [TAPS-1:0] sw_d
);

  // With c[n] set up before rise n, tap k holds c[n-2k] after rise n (odd k swapped).

  localparam int DEPTH = 2 * (TAPS - 1);

  // Code decode
  logic plus, minus;

  assign plus  = code_x & ~code_y;
  assign minus = code_y & ~code_x;

  // Delay line, dump after reset
  logic [DEPTH-1:0] line_p, line_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      line_p <= '0;
      line_n <= '0;
    end else begin
      line_p <= {line_p[DEPTH-2:0], plus};
      line_n <= {line_n[DEPTH-2:0], minus};
    end
  end

  // Tap selection
  logic [TAPS-1:0] next_p, next_n;

  always_comb begin
    next_p[0] = plus;
    next_n[0] = minus;
    for (int k = 1; k < TAPS; k++) begin
      // The odd taps swap +1 and -1 to apply z^-1 -> -z^-2.
      if (k % 2 == 1) begin
        next_p[k] = line_n[2*k-1];
        next_n[k] = line_p[2*k-1];
      end else begin
        next_p[k] = line_p[2*k-1];
        next_n[k] = line_n[2*k-1];
      end
    end
  end

  // Switch drive registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sw_p <= '0;
      sw_n <= '0;
      sw_d <= '1;
    end else begin
      sw_p <= next_p;
      sw_n <= next_n;
      sw_d <= ~(next_p | next_n);
    end
  end

endmodule
