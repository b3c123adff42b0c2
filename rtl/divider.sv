// Unsigned restoring division, one quotient bit a clock: quotient = numerator / denominator,
// ready 16 cycles after start. A zero denominator gives an all-ones quotient.
module divider (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] numerator,
  input  logic [7:0]  denominator,
  output logic        busy,
  output logic [15:0] quotient
);

  logic [4:0]  bits;
  logic [15:0] dividend;
  logic [7:0]  remainder;      // below the denominator
  // bit 9 the borrow; bit 8 is zero whenever there is none
  /* verilator lint_off UNUSEDSIGNAL */
  logic [9:0]  trial;
  /* verilator lint_on UNUSEDSIGNAL */

  assign trial = {1'b0, remainder, dividend[15]} - {2'b00, denominator};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bits      <= 5'd0;
      dividend  <= 16'd0;
      remainder <= 8'd0;
      quotient  <= 16'd0;
      busy      <= 1'b0;
    end else if (start) begin
      bits      <= 5'd16;
      dividend  <= numerator;
      remainder <= 8'd0;
      quotient  <= 16'd0;
      busy      <= 1'b1;
    end else if (busy) begin
      dividend <= {dividend[14:0], 1'b0};
      if (!trial[9]) begin
        remainder <= trial[7:0];
        quotient  <= {quotient[14:0], 1'b1};
      end else begin
        remainder <= {remainder[6:0], dividend[15]};
        quotient  <= {quotient[14:0], 1'b0};
      end
      bits <= bits - 5'd1;
      if (bits == 5'd1) busy <= 1'b0;
    end

endmodule
