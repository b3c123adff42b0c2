`timescale 1ps/1ps
// d_cosim top for ngspice (ivlng): bit k of the bracket is din[k] / dout[k].
// ivlng keeps each port in one 32-bit word, so dout is cut into three ports
// of at most 32 bits; ascending ranges make the bracket order the bit order.
// The host port is idle and the hop codes are not brought out: a transistor
// run is far shorter than anything that would hop a band.
module mdll_logic_cosim (
  input  logic [0:29]  din,
  output logic [0:31]  dout_0,
  output logic [32:63] dout_32,
  output logic [64:82] dout_64
);

  logic [0:82]      dout;
  logic [3:0]       c, cb;
  logic [3:0][3:0]  fnb;
  logic [3:0][6:0]  ft, ftb;
  logic             park, inj, locked;
  logic [3:0][3:0]  fnb_hop;
  logic [3:0][6:0]  ft_hop, ftb_hop;
  logic [3:0]       c_hop, state_out;
  logic [7:0]       hop_mask;
  logic [15:0]      host_rdata;
  logic             host_ack, lock_lost, ref_lost, calibrated, cal_failed;

  mdll_logic u_logic (
    .clk_div       (din[0]),
    .rst_n         (din[1]),
    .early         (din[2]),
    .injected      (din[3]),
    .parked        (din[4]),
    .late          (din[5]),
    .preset_coarse ({din[9], din[8], din[7], din[6]}),
    .preset_fine   ({din[18], din[17], din[16], din[15], din[14], din[13], din[12], din[11], din[10]}),
    .kisel         ({din[20], din[19]}),
    .lock_count    ({din[27], din[26], din[25], din[24], din[23], din[22], din[21]}),
    .ref_clk       (din[28]),
    .start_preset  (din[29]),
    .host_req      (1'b0),
    .host_write    (1'b0),
    .host_addr     (3'd0),
    .host_wdata    (16'd0),
    .host_ack      (host_ack),
    .host_rdata    (host_rdata),
    .hop_mask      (hop_mask),
    .c_hop         (c_hop),
    .fnb_hop       (fnb_hop),
    .ft_hop        (ft_hop),
    .ftb_hop       (ftb_hop),
    .state_out     (state_out),
    .lock_lost     (lock_lost),
    .ref_lost      (ref_lost),
    .calibrated    (calibrated),
    .cal_failed    (cal_failed),
    .park          (park),
    .inj           (inj),
    .c             (c),
    .cb            (cb),
    .fnb           (fnb),
    .ft            (ft),
    .ftb           (ftb),
    .locked        (locked)
  );

  assign dout[0]  = park;
  assign dout[1]  = inj;
  assign dout[2:5] = {c[0], c[1], c[2], c[3]};
  assign dout[6:9] = {cb[0], cb[1], cb[2], cb[3]};
  for (genvar i = 0; i < 4; i++) begin : g_stage
    for (genvar k = 0; k < 4; k++) assign dout[10 + 18*i + k]      = fnb[i][k];
    for (genvar j = 0; j < 7; j++) assign dout[10 + 18*i + 4 + j]  = ft[i][j];
    for (genvar j = 0; j < 7; j++) assign dout[10 + 18*i + 11 + j] = ftb[i][j];
  end
  assign dout[82] = locked;

  assign dout_0  = dout[0:31];
  assign dout_32 = dout[32:63];
  assign dout_64 = dout[64:82];

  // one line per clk_div rising edge, values after the update
  integer        log_file;
  logic [8*512-1:0] log_path;

  initial begin
    if (!$value$plusargs("log+%s", log_path)) log_path = "mdll_logic.log";
    log_file = $fopen(log_path, "w");
    $fdisplay(log_file, "time_ns state f_int f_frac early injected late locked");
  end

  // 1 ps after the edge the flops have taken their new values
  always @(posedge din[0]) begin
    #1;
    $fdisplay(log_file, "%0.3f %0d %0d %0d %b %b %b %b", ($realtime - 1.0) / 1000.0,
              u_logic.state, u_logic.u_fine.f[12:4], u_logic.u_fine.f[3:0],
              din[2], din[3], din[5], locked);
    $fflush(log_file);
  end

endmodule
