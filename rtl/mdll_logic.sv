// Digital loop of the MDLL, clocked by clk_div (one rising edge per
// reference cycle, mid cycle). It parks the line out of reset, enables
// injection, integrates the early/late decision of the window just past into
// the fine code F, and spreads F over the four stages with floor((F+i)/4).
// Every output is a flop, so the enables reach the line glitch-free.
module mdll_logic
  import mdll_pkg::*;
(
  input  logic            clk_div,
  input  logic            rst_n,
  input  logic            early,
  input  logic            injected,
  input  logic            parked,
  input  logic            late,
  input  logic [3:0]      preset_coarse,
  input  logic [8:0]      preset_fine,
  input  logic [1:0]      kisel,
  input  logic [6:0]      lock_count,   // injected cycles in the window before LOCKED
  output logic            park,
  output logic            inj,
  output logic [3:0]      c,
  output logic [3:0]      cb,
  output logic [3:0][3:0] fnb,      // [stage][bit], active low
  output logic [3:0][6:0] ft,
  output logic [3:0][6:0] ftb,
  output logic            locked
);

  logic        rst_sync_n;
  state_t      state;
  logic        load;
  logic        update;
  logic        lock_hit;
  logic [4:0]  ki;
  logic [8:0]  f_int;
  logic [8:0]  code_next;
  logic        count_lock;

  reset_sync u_reset (
    .clk        (clk_div),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  sequencer u_sequencer (
    .clk      (clk_div),
    .rst_n    (rst_sync_n),
    .parked   (parked),
    .lock_hit (lock_hit),
    .state    (state),
    .park     (park),
    .inj      (inj),
    .load     (load),
    .update   (update),
    .locked   (locked)
  );

  assign ki         = (state == LOCKED) ? locked_gain(kisel) : 5'd16;
  assign count_lock = update && (state == TRACK);

  fine_integrator u_fine (
    .clk       (clk_div),
    .rst_n     (rst_sync_n),
    .load      (load),
    .update    (update),
    .early     (early),
    .injected  (injected),
    .late      (late),
    .preset    (preset_fine),
    .ki        (ki),
    .f_int     (f_int),
    .code_next (code_next)
  );

  lock_detector u_lock (
    .clk        (clk_div),
    .rst_n      (rst_sync_n),
    .enable     (count_lock),
    .injected   (injected),
    .f_int      (f_int),
    .lock_count (lock_count),
    .lock_hit   (lock_hit)
  );

  // coarse code: preset taken while parked
  always_ff @(posedge clk_div or negedge rst_sync_n)
    if (!rst_sync_n) begin
      c  <= COARSE_MID;
      cb <= ~COARSE_MID;
    end else if (load) begin
      c  <= preset_coarse;
      cb <= ~preset_coarse;
    end

  // fine enables of the coming cycle, registered per stage
  for (genvar i = 0; i < 4; i++) begin : g_stage
    localparam logic [6:0] CODE_MID = stage_code(9'(F_MID), 2'(i));
    logic [6:0] code;

    assign code = stage_code(code_next, 2'(i));

    always_ff @(posedge clk_div or negedge rst_sync_n)
      if (!rst_sync_n) begin
        fnb[i] <= ~CODE_MID[6:3];
        ft[i]  <= thermometer(CODE_MID[2:0]);
        ftb[i] <= ~thermometer(CODE_MID[2:0]);
      end else begin
        fnb[i] <= ~code[6:3];
        ft[i]  <= thermometer(code[2:0]);
        ftb[i] <= ~thermometer(code[2:0]);
      end
  end

endmodule
