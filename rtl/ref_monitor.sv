// Reference monitor. An 8-bit Gray counter runs on the reference itself and is read in the
// clk_div domain through two-flop synchronisers, so only one bit can change between samples.
// Each clk_div cycle gives the reference edges counted since the last (delta), and `stopped`
// rises once the count has not moved for STOP_CYCLES cycles. Eight bits keep a parked step of
// eight edges a clk_div cycle unambiguous.
module ref_monitor
  import mdll_pkg::*;
(
  input  logic       ref_clk,
  input  logic       clk,
  input  logic       rst_n,        // asynchronous, released in each domain by its own clock
  input  logic       rst_sync_n,   // clk domain
  output logic [7:0] delta,
  output logic       stopped
);

  // reference domain
  logic       ref_rst_n;
  logic [7:0] ref_count;
  logic [7:0] gray;

  reset_sync u_ref_reset (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (ref_rst_n)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ref_count <= 8'd0;
      gray      <= 8'd0;
    end else begin
      ref_count <= ref_count + 8'd1;
      gray      <= (ref_count + 8'd1) ^ ((ref_count + 8'd1) >> 1);
    end

  // clk domain
  logic [7:0] gray_meta, gray_sync;
  logic [7:0] seen;
  logic [7:0] now;
  logic [2:0] still;

  assign now   = gray_to_binary(gray_sync);
  assign delta = now - seen;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      gray_meta <= 8'd0;
      gray_sync <= 8'd0;
      seen      <= 8'd0;
      still     <= 3'd0;
      stopped   <= 1'b0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
      seen      <= now;
      if (delta != 8'd0) begin
        still   <= 3'd0;
        stopped <= 1'b0;
      end else if (still != 3'(STOP_CYCLES)) begin
        still   <= still + 3'd1;
        stopped <= (still + 3'd1 == 3'(STOP_CYCLES));
      end
    end

endmodule
