// Shared constants and code maps of the MDLL logic.
package mdll_pkg;

  localparam int unsigned FRAC_BITS = 4;
  localparam int unsigned F_MAX     = 508;       // 4 stages x 127, floor((F+3)/4) <= 127
  localparam int unsigned F_MID     = 254;
  localparam logic [3:0]  COARSE_MID = 4'd8;
  localparam int unsigned LOCK_WINDOW = 4;       // LSB either side of the anchor

  // reference counts
  localparam int unsigned SEARCH_CYCLES  = 2048;  // clk_div cycles a search count
  localparam int unsigned RECOUNT_CYCLES = 512;
  localparam int unsigned SEARCH_TOL     = 6;     // counts of 2048: 0.3 %
  localparam int unsigned COUNT_SETTLE   = 4;     // clk_div cycles after a code change
  localparam int unsigned STOP_CYCLES    = 4;     // unchanged reference count: lost
  localparam int unsigned RETURN_COUNTS  = 8;     // reference edges seen parked: back
  localparam int unsigned FAST_SIDE      = 24;    // LSB below a count's F that TRACK starts from

  // loss of lock and clamp
  localparam int unsigned UNPARK_CHECK  = 8;      // updates after an unpark that may not skip
  localparam int unsigned SKIP_HISTORY  = 16;
  localparam int unsigned SKIP_LIMIT    = 4;
  localparam int unsigned CLAMP_CYCLES  = 16;
  localparam int unsigned RETRY_CYCLES  = 65536;  // failed calibration retried

  // band hop
  localparam int unsigned HOP_EDGE      = 64;     // outer eighth of F
  localparam int unsigned HOP_SHIFT     = 256;    // the new band's F shift until a search measures it
  localparam int unsigned HOP_CHANGES   = 4;      // sign changes that end a trial level
  localparam int unsigned HOP_WINDOWS   = 256;    // a trial level's longest run
  localparam int unsigned HOP_HOLDOFF   = 4096;   // windows after a hop before the next is tried
  localparam int unsigned HOP_ONE_WAY   = 8;      // first-level windows without a sign change

  // slope of the count against F when none was measured: counts a 2048 count per 128 LSB
  localparam int unsigned SLOPE_DEFAULT = 48;

  typedef enum logic [3:0] {
    PARK       = 4'd0,
    ACQ_COARSE = 4'd1,
    ACQ_FINE   = 4'd2,
    TRACK      = 4'd3,
    LOCKED     = 4'd4,
    RECOUNT    = 4'd5,
    HOLD       = 4'd6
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

  // locked gain in 1/16 LSB: 1/16, 1/8, 1/4; any other or unknown value 1/16
  function automatic logic [4:0] locked_gain(input logic [1:0] kisel);
    case (kisel)
      2'd1:    return 5'd2;
      2'd2:    return 5'd4;
      default: return 5'd1;
    endcase
  endfunction

  function automatic logic [7:0] gray_to_binary(input logic [7:0] g);
    logic [7:0] b;
    b[7] = g[7];
    for (int k = 6; k >= 0; k--) b[k] = b[k+1] ^ g[k];
    return b;
  endfunction

endpackage
