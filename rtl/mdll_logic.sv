// Digital loop of the MDLL, clocked by clk_div (one rising edge per reference cycle in lock,
// mid cycle). The sequencer calibrates the line, parks and unparks it and watches the lock;
// the fine integrator takes the early/late decision of the window just past into F, spread
// over the four stages with floor((F+i)/4); the reference monitor counts reference edges on
// their own clock. Every output to the line is a flop, so the enables reach it glitch-free.
module mdll_logic
  import mdll_pkg::*;
(
  input  logic            clk_div,
  input  logic            rst_n,
  input  logic            ref_clk,
  input  logic            early,
  input  logic            injected,
  input  logic            parked,
  input  logic            late,
  // straps: the registers' values until the host writes them
  input  logic [3:0]      preset_coarse,
  input  logic [8:0]      preset_fine,
  input  logic [1:0]      kisel,
  input  logic [6:0]      lock_count,
  input  logic            start_preset,
  // host port
  input  logic            host_req,
  input  logic            host_write,
  input  logic [2:0]      host_addr,
  input  logic [15:0]     host_wdata,
  output logic            host_ack,
  output logic [15:0]     host_rdata,
  // line
  output logic            park,
  output logic            inj,
  output logic [3:0]      c,
  output logic [3:0]      cb,
  output logic [3:0][3:0] fnb,      // [stage][bit], active low
  output logic [3:0][6:0] ft,
  output logic [3:0][6:0] ftb,
  output logic [7:0]      hop_mask,
  output logic [3:0]      c_hop,
  output logic [3:0][3:0] fnb_hop,
  output logic [3:0][6:0] ft_hop,
  output logic [3:0][6:0] ftb_hop,
  // status
  output logic            locked,
  output logic [3:0]      state_out,
  output logic            lock_lost,
  output logic            ref_lost,
  output logic            calibrated,
  output logic            cal_failed
);

  logic        rst_sync_n;
  state_t      state;
  logic        update;
  logic        count_lock;
  logic        lock_hit;
  logic [4:0]  ki;
  logic [8:0]  f_int;
  logic [12:0] f_exact;
  logic [8:0]  code_next;
  logic        f_load;
  logic [8:0]  f_load_value;
  logic [7:0]  delta;
  logic        ref_stopped;
  logic [8:0]  f_hop;
  logic [3:0]  seq_c;
  logic [3:0]  seq_cb;
  logic [7:0]  seq_hop_mask;
  logic [3:0]  seq_c_hop;

  logic [3:0]  reg_coarse;
  logic [8:0]  reg_fine;
  logic [1:0]  reg_kisel;
  logic [6:0]  reg_lock_count;
  logic        reg_start_preset;
  logic        rearm;
  logic        clear_sticky;

  reset_sync u_reset (
    .clk        (clk_div),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  ref_monitor u_monitor (
    .ref_clk    (ref_clk),
    .clk        (clk_div),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n),
    .delta      (delta),
    .stopped    (ref_stopped)
  );

  registers u_registers (
    .clk                (clk_div),
    .rst_n              (rst_sync_n),
    .host_req           (host_req),
    .host_write         (host_write),
    .host_addr          (host_addr),
    .host_wdata         (host_wdata),
    .host_ack           (host_ack),
    .host_rdata         (host_rdata),
    .strap_coarse       (preset_coarse),
    .strap_fine         (preset_fine),
    .strap_kisel        (kisel),
    .strap_lock_count   (lock_count),
    .strap_start_preset (start_preset),
    .state              (state),
    .locked             (locked),
    .lock_lost          (lock_lost),
    .ref_lost           (ref_lost),
    .calibrated         (calibrated),
    .cal_failed         (cal_failed),
    .coarse             (c),
    .f_exact            (f_exact),
    .preset_coarse      (reg_coarse),
    .preset_fine        (reg_fine),
    .kisel              (reg_kisel),
    .lock_count         (reg_lock_count),
    .start_preset       (reg_start_preset),
    .rearm              (rearm),
    .clear_sticky       (clear_sticky)
  );

  sequencer u_sequencer (
    .clk           (clk_div),
    .rst_n         (rst_sync_n),
    .parked        (parked),
    .early         (early),
    .injected      (injected),
    .delta         (delta),
    .ref_stopped   (ref_stopped),
    .lock_hit      (lock_hit),
    .f_int         (f_int),
    .start_preset  (reg_start_preset),
    .preset_coarse (reg_coarse),
    .preset_fine   (reg_fine),
    .rearm         (rearm),
    .clear_sticky  (clear_sticky),
    .state         (state),
    .park          (park),
    .inj           (inj),
    .update        (update),
    .count_lock    (count_lock),
    .coarse        (seq_c),
    .coarse_b      (seq_cb),
    .f_load        (f_load),
    .f_load_value  (f_load_value),
    .hop_mask      (seq_hop_mask),
    .c_hop         (seq_c_hop),
    .f_hop         (f_hop),
    .locked        (locked),
    .lock_lost     (lock_lost),
    .ref_lost      (ref_lost),
    .calibrated    (calibrated),
    .cal_failed    (cal_failed)
  );

  assign state_out = state;
  assign ki        = (state == LOCKED) ? locked_gain(reg_kisel) : 5'd16;

  fine_integrator u_fine (
    .clk        (clk_div),
    .rst_n      (rst_sync_n),
    .load       (f_load),
    .update     (update),
    .early      (early),
    .injected   (injected),
    .late       (late),
    .load_value (f_load_value),
    .ki         (ki),
    .f_int      (f_int),
    .f_exact    (f_exact),
    .code_next  (code_next)
  );

  lock_detector u_lock (
    .clk        (clk_div),
    .rst_n      (rst_sync_n),
    .enable     (count_lock),
    .injected   (injected),
    .f_int      (f_int),
    .lock_count (reg_lock_count),
    .lock_hit   (lock_hit)
  );

  // The band and the hop mask are set at the same edge as the F that goes with them, whose
  // enables reach the line one edge later (below): a flop here keeps a band and its F
  // together at the line, so no cycle runs on a new band with the old F.
  always_ff @(posedge clk_div or negedge rst_sync_n)
    if (!rst_sync_n) begin
      c        <= COARSE_MID;
      cb       <= ~COARSE_MID;
      hop_mask <= 8'd0;
      c_hop    <= COARSE_MID;
    end else begin
      c        <= seq_c;
      cb       <= seq_cb;
      hop_mask <= seq_hop_mask;
      c_hop    <= seq_c_hop;
    end

  // fine enables of the coming cycle, registered per stage; the hop codes undithered
  for (genvar i = 0; i < 4; i++) begin : g_stage
    localparam logic [6:0] CODE_MID = stage_code(9'(F_MID), 2'(i));
    logic [6:0] code;
    logic [6:0] code_hop;

    assign code     = stage_code(code_next, 2'(i));
    assign code_hop = stage_code(f_hop, 2'(i));

    always_ff @(posedge clk_div or negedge rst_sync_n)
      if (!rst_sync_n) begin
        fnb[i]     <= ~CODE_MID[6:3];
        ft[i]      <= thermometer(CODE_MID[2:0]);
        ftb[i]     <= ~thermometer(CODE_MID[2:0]);
        fnb_hop[i] <= ~CODE_MID[6:3];
        ft_hop[i]  <= thermometer(CODE_MID[2:0]);
        ftb_hop[i] <= ~thermometer(CODE_MID[2:0]);
      end else begin
        fnb[i]     <= ~code[6:3];
        ft[i]      <= thermometer(code[2:0]);
        ftb[i]     <= ~thermometer(code[2:0]);
        fnb_hop[i] <= ~code_hop[6:3];
        ft_hop[i]  <= thermometer(code_hop[2:0]);
        ftb_hop[i] <= ~thermometer(code_hop[2:0]);
      end
  end

endmodule
