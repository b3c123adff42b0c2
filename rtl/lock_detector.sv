// Counts consecutive injected cycles with the integer F within LOCK_WINDOW LSB of an anchor
// and off both clamps. The anchor is reloaded with F whenever the count restarts; the
// lock_count-th qualifying cycle in a row raises lock_hit (2 to 64; other values count 64).
// While not enabled (parked, counting, locked) the count is dropped, so every entry to TRACK
// counts afresh.
module lock_detector
  import mdll_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       injected,
  input  logic [8:0] f_int,
  input  logic [6:0] lock_count,
  output logic       lock_hit
);

  logic [5:0] count;        // qualifying cycles so far, less one
  logic       counting;
  logic [8:0] anchor;
  logic       in_window;
  logic       clamped;
  logic [5:0] last;         // count at the lock_count-th cycle

  assign last = (lock_count >= 7'd2 && lock_count <= 7'd64) ? 6'(lock_count - 7'd2) : 6'd62;

  assign clamped   = (f_int == 9'd0) || (f_int >= 9'(F_MAX));
  assign in_window = ({1'b0, f_int} <= {1'b0, anchor} + 10'(LOCK_WINDOW))
                  && ({1'b0, f_int} + 10'(LOCK_WINDOW) >= {1'b0, anchor});
  assign lock_hit  = enable && injected && !clamped && counting && in_window && (count == last);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count    <= 6'd0;
      counting <= 1'b0;
      anchor   <= 9'(F_MID);
    end else if (!enable) begin
      counting <= 1'b0;
      count    <= 6'd0;
    end else begin
      if (!injected || clamped) begin
        counting <= 1'b0;
        count    <= 6'd0;
      end else if (!counting || !in_window) begin
        counting <= 1'b1;
        count    <= 6'd0;
        anchor   <= f_int;
      end else if (!lock_hit) begin
        count    <= count + 6'd1;
      end
    end

endmodule
