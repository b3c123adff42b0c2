// Mode control. Reset parks the line with injection off. Once the reset is
// released, the first edge that sees the line parked loads the presets, and
// the next unparks with injection on (TRACK): the line runs one parked clk_div
// cycle at its new codes, so their settling is over before the first window.
// The updates start from the third window after the unpark: the first edge
// that sees parked = 0 follows a window opened in park, and the next two follow
// windows whose own edges come from a ring just out of its parked state (at ss
// the first window read 110 ps late and the second 25 ps). A lock hit moves TRACK to
// LOCKED, where the gain drops to the selected one.
module sequencer
  import mdll_pkg::*;
(
  input  logic   clk,
  input  logic   rst_n,
  input  logic   parked,
  input  logic   lock_hit,
  output state_t state,
  output logic   park,
  output logic   inj,
  output logic   load,
  output logic   update,
  output logic   locked
);

  logic armed;
  logic [1:0] settling;     // unparked edges seen, up to 2
  logic loaded;             // presets taken at a parked edge

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= PARK;
      park       <= 1'b1;
      inj        <= 1'b0;
      armed      <= 1'b0;
      settling   <= 2'd0;
      loaded     <= 1'b0;
      locked     <= 1'b0;
    end else begin
      case (state)
        PARK: begin
          if (parked) loaded <= 1'b1;
          if (parked && loaded) begin
            state <= TRACK;
            park  <= 1'b0;
            inj   <= 1'b1;
          end
        end
        TRACK: begin
          if (!parked && settling != 2'd2) settling <= settling + 2'd1;
          if (!parked && settling == 2'd2) armed <= 1'b1;
          if (lock_hit) begin
            state  <= LOCKED;
            locked <= 1'b1;
          end
        end
        default: ;
      endcase
    end

  assign load   = (state == PARK);
  assign update = armed;

endmodule
