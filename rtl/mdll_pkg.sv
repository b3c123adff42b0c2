// Shared constants and code maps of the MDLL logic.
package mdll_pkg;

  localparam int unsigned FRAC_BITS = 4;
  localparam int unsigned F_MAX     = 508;       // 4 stages x 127, floor((F+3)/4) <= 127
  localparam int unsigned F_MID     = 254;
  localparam logic [3:0]  COARSE_MID = 4'd8;
  localparam int unsigned LOCK_WINDOW = 4;       // LSB either side of the anchor

  typedef enum logic [1:0] {
    PARK   = 2'd0,
    TRACK  = 2'd1,
    LOCKED = 2'd2
  } state_t;

  // stage i fine code: min(127, floor((F + i) / 4))
  function automatic logic [6:0] stage_code(input logic [8:0] f, input logic [1:0] i);
    logic [9:0] quarter;
    quarter = ({1'b0, f} + {8'd0, i}) >> 2;
    return (quarter > 10'd127) ? 7'd127 : quarter[6:0];
  endfunction

  // tri-state DCV enables: ft[j] = u > j
  function automatic logic [6:0] thermometer(input logic [2:0] u);
    logic [6:0] t;
    for (int j = 0; j < 7; j++) t[j] = (u > 3'(j));
    return t;
  endfunction

  // locked gain in 1/16 LSB: 1/16, 1/8, 1/4, 1
  function automatic logic [4:0] locked_gain(input logic [1:0] kisel);
    case (kisel)
      2'd0:    return 5'd1;
      2'd1:    return 5'd2;
      2'd2:    return 5'd4;
      default: return 5'd16;
    endcase
  endfunction

endpackage
