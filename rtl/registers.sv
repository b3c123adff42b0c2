// Register block on the host port. The host sets address, data and direction, then toggles
// req; the toggle is taken through two flops into clk_div, the access is made, and ack toggles
// back, so a write waits for clk_div and never needs a host clock here. A writable field reads
// its strap until it is first written; status is read as registered levels.
module registers
  import mdll_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  // host
  input  logic        host_req,
  input  logic        host_write,
  input  logic [2:0]  host_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] host_wdata,      // bits 15:13 unused
  /* verilator lint_on UNUSEDSIGNAL */
  output logic        host_ack,
  output logic [15:0] host_rdata,
  // straps
  input  logic [3:0]  strap_coarse,
  input  logic [8:0]  strap_fine,
  input  logic [1:0]  strap_kisel,
  input  logic [6:0]  strap_lock_count,
  input  logic        strap_start_preset,
  // status
  input  state_t      state,
  input  logic        locked,
  input  logic        lock_lost,
  input  logic        ref_lost,
  input  logic        calibrated,
  input  logic        cal_failed,
  input  logic [3:0]  coarse,
  input  logic [12:0] f_exact,
  // fields
  output logic [3:0]  preset_coarse,
  output logic [8:0]  preset_fine,
  output logic [1:0]  kisel,
  output logic [6:0]  lock_count,
  output logic        start_preset,
  output logic        rearm,        // one cycle
  output logic        clear_sticky  // one cycle
);

  localparam logic [2:0] A_CONTROL = 3'd0;
  localparam logic [2:0] A_PRESET  = 3'd1;
  localparam logic [2:0] A_LOOP    = 3'd2;
  localparam logic [2:0] A_STATUS  = 3'd3;
  localparam logic [2:0] A_FINE    = 3'd4;

  logic        req_meta, req_sync, req_seen;
  logic        access;
  logic [2:0]  written;          // control, preset, loop
  logic        control_q;
  logic [12:0] preset_q;
  logic [8:0]  loop_q;
  logic [15:0] read_value;

  assign access = req_sync != req_seen;

  assign start_preset  = written[0] ? control_q      : strap_start_preset;
  assign preset_coarse = written[1] ? preset_q[3:0]  : strap_coarse;
  assign preset_fine   = written[1] ? preset_q[12:4] : strap_fine;
  assign kisel         = written[2] ? loop_q[1:0]    : strap_kisel;
  assign lock_count    = written[2] ? loop_q[8:2]    : strap_lock_count;

  always_comb
    case (host_addr)
      A_CONTROL: read_value = {15'd0, start_preset};
      A_PRESET:  read_value = {3'd0, preset_fine, preset_coarse};
      A_LOOP:    read_value = {7'd0, lock_count, kisel};
      A_STATUS:  read_value = {3'd0, coarse, cal_failed, calibrated, ref_lost, lock_lost, locked,
                               state};
      A_FINE:    read_value = {3'd0, f_exact};
      default:   read_value = 16'd0;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      req_meta     <= 1'b0;
      req_sync     <= 1'b0;
      req_seen     <= 1'b0;
      host_rdata   <= 16'd0;
      written      <= 3'd0;
      control_q    <= 1'b0;
      preset_q     <= 13'd0;
      loop_q       <= 9'd0;
      rearm        <= 1'b0;
      clear_sticky <= 1'b0;
    end else begin
      req_meta     <= host_req;
      req_sync     <= req_meta;
      rearm        <= 1'b0;
      clear_sticky <= 1'b0;
      if (access) begin
        req_seen <= req_sync;
        if (host_write) begin
          case (host_addr)
            A_CONTROL: begin
              written[0]   <= 1'b1;
              control_q    <= host_wdata[0];
              rearm        <= host_wdata[1];
              clear_sticky <= host_wdata[2];
            end
            A_PRESET: begin
              written[1] <= 1'b1;
              preset_q   <= host_wdata[12:0];
            end
            A_LOOP: begin
              written[2] <= 1'b1;
              loop_q     <= host_wdata[8:0];
            end
            default: ;
          endcase
        end else begin
          host_rdata <= read_value;
        end
      end
    end

  assign host_ack = req_seen;

endmodule
