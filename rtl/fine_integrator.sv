// Integral path of the loop. F holds the fine code with four fractional
// bits and moves by Ki once per reference cycle: up (slower line) when the
// own edge came early, down when it came late or the window was skipped.
// F is clamped to 0..508. A first-order modulator adds the carry of the
// accumulated fraction to the integer code sent to the line.
module fine_integrator
  import mdll_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,        // F set, fraction cleared
  input  logic        update,
  input  logic        early,
  input  logic        injected,
  input  logic        late,
  input  logic [8:0]  load_value,
  input  logic [4:0]  ki,          // 1/16 LSB
  output logic [8:0]  f_int,
  output logic [12:0] f_exact,     // F with its fraction
  output logic [8:0]  code_next    // dithered code of the coming cycle
);

  localparam logic [12:0] F_TOP = 13'(F_MAX << FRAC_BITS);

  logic [12:0]        f;           // integer [12:4], fraction [3:0]
  logic [3:0]         dither;
  logic signed [14:0] sum;
  logic [12:0]        f_next;
  logic [4:0]         dither_sum;
  logic [9:0]         code_sum;
  logic [8:0]         preset_clamped;

  assign preset_clamped = (load_value > 9'(F_MAX)) ? 9'(F_MAX) : load_value;

  logic signed [14:0] f_signed;
  logic signed [14:0] step;

  assign f_int    = f[12:4];
  assign f_exact  = f;
  assign f_signed = $signed({2'b00, f});
  assign step     = $signed({10'd0, ki});
  assign sum      = (injected && early) ? f_signed + step
                  : (injected || late)  ? f_signed - step
                  :                       f_signed;

  assign f_next = load               ? {preset_clamped, 4'd0}
                : !update            ? f
                : (sum < 0)          ? 13'd0
                : (sum > $signed({2'b00, F_TOP})) ? F_TOP
                :                      sum[12:0];

  assign dither_sum = {1'b0, load ? 4'd0 : dither} + {1'b0, f_next[3:0]};
  assign code_sum   = {1'b0, f_next[12:4]} + {9'd0, dither_sum[4]};
  assign code_next  = (code_sum > 10'(F_MAX)) ? 9'(F_MAX) : code_sum[8:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      f      <= 13'(F_MID << FRAC_BITS);
      dither <= 4'd0;
    end else begin
      f      <= f_next;
      dither <= dither_sum[3:0];
    end

endmodule
