`timescale 1ps/1ps
// Known-answer tests of mdll_logic alone (Icarus); prints "N passed, M failed".
module mdll_logic_test;

  logic            clk_div = 1'b0;
  logic            rst_n;           // X at power-up
  logic            early = 1'b0, injected = 1'b0, parked = 1'b1, late = 1'b0;
  logic [3:0]      preset_coarse = 4'd5;
  logic [8:0]      preset_fine = 9'd100;
  logic [1:0]      kisel = 2'd2;
  logic [6:0]      lock_count = 7'd64;
  logic            start_preset = 1'b1;
  logic            ref_clk = 1'b0;
  logic            host_req = 1'b0, host_write = 1'b0;
  logic [2:0]      host_addr = 3'd0;
  logic [15:0]     host_wdata = 16'd0;
  logic            host_ack;
  logic [15:0]     host_rdata;
  logic            park, inj, locked;
  logic [3:0]      c, cb, c_hop;
  logic [3:0][3:0] fnb, fnb_hop;
  logic [3:0][6:0] ft, ftb, ft_hop, ftb_hop;
  logic [7:0]      hop_mask;
  logic [3:0]      state_out;
  logic            lock_lost, ref_lost, calibrated, cal_failed;
  logic            reference_on = 1'b1;

  mdll_logic dut (.*);

  // flat copies: Icarus indexes packed arrays by constants only
  logic [15:0] fnb_flat;
  logic [27:0] ft_flat, ftb_flat;
  assign fnb_flat = fnb;
  assign ft_flat  = ft;
  assign ftb_flat = ftb;

  int passed = 0, failed = 0;
  int errors;

  task automatic expect_true(input logic cond, input string what);
    if (cond !== 1'b1) begin
      errors++;
      if (errors <= 3) $display("  %s", what);
    end
  endtask

  task automatic finish_test(input string name);
    if (errors == 0) begin passed++; $display("ok %s", name); end
    else begin failed++; $display("FAIL %s (%0d errors)", name, errors); end
    errors = 0;
  endtask

  // one reference cycle: inputs set mid cycle, clk_div rises, outputs settle; the reference
  // rises at the cycle's start unless it is stopped
  task automatic cycle(input logic e, input logic i, input logic l);
    early = e; injected = i; late = l;
    if (reference_on) ref_clk = 1'b1;
    #6000 clk_div = 1'b1;
    #300 ref_clk = 1'b0;
    #6200 clk_div = 1'b0;
  endtask

  function automatic logic [6:0] stage_model(input int f, input int i);
    int q;
    q = (f + i) / 4;
    return 7'(q > 127 ? 127 : q);
  endfunction

  task automatic expect_spread(input int f, input string what);
    for (int i = 0; i < 4; i++) begin
      logic [6:0] code;
      code = stage_model(f, i);
      expect_true(fnb_flat[4*i +: 4] == ~code[6:3], $sformatf("%s: F=%0d stage %0d fnb=%0d", what, f, i, fnb_flat[4*i +: 4]));
      for (int j = 0; j < 7; j++) begin
        expect_true(ft_flat[7*i + j] == (code[2:0] > j), $sformatf("%s: F=%0d stage %0d ft[%0d]", what, f, i, j));
        expect_true(ftb_flat[7*i + j] == !(code[2:0] > j), $sformatf("%s: F=%0d stage %0d ftb[%0d]", what, f, i, j));
      end
    end
  endtask

  // reduction XOR is X for any X/Z bit ($isunknown misreads some wide vectors in Icarus 13)
  function automatic logic outputs_known();
    return (^{park, inj, c, cb, fnb, ft, ftb, locked}) !== 1'bx;
  endfunction

  // parked: eight reference edges pass the line for each clk_div edge
  task automatic parked_cycle();
    for (int k = 0; k < 8; k++) begin
      #700 ref_clk = 1'b1;
      #700 ref_clk = 1'b0;
    end
    clk_div = 1'b1;
    #1000 clk_div = 1'b0;
  endtask

  // a host access through the toggle handshake, clk_div running meanwhile
  task automatic host_access(input logic write, input logic [2:0] addr, input logic [15:0] data);
    logic ack0;
    ack0 = host_ack;
    host_write = write; host_addr = addr; host_wdata = data;
    #100 host_req = !host_req;
    for (int k = 0; k < 8 && host_ack == ack0; k++) cycle(k % 2, 1, 0);
    expect_true(host_ack != ack0, $sformatf("no ack for address %0d", addr));
  endtask

  function automatic int f_int();
    return int'(dut.u_fine.f[12:4]);
  endfunction

  // reset, release, a park cycle that loads the presets, one that takes the band to the line
  // and unparks; parked falls before the next edge but one
  task automatic start(input int fine, input logic [1:0] ks);
    preset_fine = 9'(fine); kisel = ks; parked = 1'b1;
    rst_n = 1'b0; #1000 rst_n = 1'b1;
    repeat (2) cycle(0, 0, 0);    // reset release
    cycle(0, 0, 0);               // park seen: presets
    cycle(0, 0, 0);               // the band reaches the line: unpark
    cycle(0, 0, 0);               // parked still high
    parked = 1'b0;
    cycle(1, 1, 0);               // first edge with parked = 0: ignored
    cycle(1, 1, 0);               // the first window's decision: ignored
    cycle(1, 1, 0);               // the second window's decision: ignored
  endtask

  initial begin
    errors = 0;

    // reset with clk_div held still
    #1000 rst_n = 1'b0;
    #4000;
    expect_true(outputs_known(), "X/Z on an output in reset");
    expect_true(park === 1'b1 && inj === 1'b0 && locked === 1'b0, "reset: park, inj, locked");
    expect_true(c === 4'd8 && cb === 4'd7, "reset: mid band");
    expect_spread(254, "reset");
    finish_test("reset_clock_still");

    // after release the first edge that sees parked loads the presets, the next takes the
    // band to the line and unparks (the warm start's fewest parked edges)
    rst_n = 1'b1;
    parked = 1'b0;
    repeat (2) cycle(0, 0, 0);
    expect_true(park && !inj && f_int() == 254, "held in reset sync");
    cycle(0, 0, 0);
    expect_true(park && !inj, "unparked before the line was parked");
    parked = 1'b1;
    cycle(0, 0, 0);
    expect_true(f_int() == 100, "preset F not loaded in park");
    expect_spread(100, "park");
    expect_true(c == 4'd8, "the band reached the line with its F's edge");
    expect_true(park && !inj, "unparked at the edge that loaded the presets");
    cycle(0, 0, 0);
    expect_true(c == 4'd5 && cb == 4'd10, "preset band not at the line at the second parked edge");
    expect_true(!park && inj, "the warm start did not unpark with injection as its band reached the line");
    cycle(1, 1, 0);               // parked still 1: no update
    expect_true(f_int() == 100, "update while parked");
    parked = 1'b0;
    cycle(1, 1, 0);               // first edge seeing parked = 0
    expect_true(f_int() == 100, "first unparked edge updated F");
    cycle(1, 1, 0);               // the first window's decision
    expect_true(f_int() == 100, "the first window after the unpark updated F");
    cycle(1, 1, 0);               // the second window's decision
    expect_true(f_int() == 100, "the second window after the unpark updated F");
    cycle(1, 1, 0);
    expect_true(f_int() == 101, "no update on the fourth unparked edge");
    finish_test("park_unpark_sequence");

    // sign: early -> up (slower), not early -> down, skipped -> down, none -> hold; past the
    // updates after the unpark, in which a skipped window starts a recount
    start(100, 2'd2);
    for (int k = 0; k < 8; k++) cycle(k % 2 == 0, 1, 0);
    cycle(1, 1, 0); expect_true(f_int() == 101, "early did not raise F");
    cycle(0, 1, 0); expect_true(f_int() == 100, "injected, not early, did not lower F");
    cycle(0, 0, 1); expect_true(f_int() == 99, "skipped window did not lower F");
    cycle(0, 0, 0); expect_true(f_int() == 99, "no window: F moved");
    cycle(1, 0, 0); expect_true(f_int() == 99, "early without injection moved F");
    finish_test("update_sign");

    // ramp 0 -> 508 and back: spread at every F, clamp at both ends
    start(0, 2'd2);
    expect_spread(0, "ramp start");
    for (int k = 1; k <= 520; k++) begin
      cycle(1, 1, 0);
      expect_spread(k > 508 ? 508 : k, "ramp up");
    end
    expect_true(f_int() == 508, "upper clamp");
    for (int k = 507; k >= -12; k--) begin
      cycle(0, 1, 0);
      expect_spread(k < 0 ? 0 : k, "ramp down");
    end
    expect_true(f_int() == 0, "lower clamp");
    finish_test("spread_and_clamp");

    // preset above the range is clamped
    start(511, 2'd2);
    expect_true(f_int() == 508, "preset 511 not clamped");
    expect_spread(508, "preset 511");
    finish_test("preset_clamp");

    // lock after exactly 64 injected cycles inside the window
    start(200, 2'd2);
    for (int k = 1; k <= 63; k++) begin
      cycle(k % 2, 1, 0);
      expect_true(!locked, $sformatf("locked after %0d cycles", k));
    end
    cycle(0, 1, 0);
    expect_true(locked && state_out == 4'd4, "not locked after 64 cycles");
    finish_test("lock_after_64");

    // a lock count of 8 locks at the 8th cycle
    lock_count = 7'd8;
    start(200, 2'd2);
    for (int k = 1; k <= 7; k++) begin
      cycle(k % 2, 1, 0);
      expect_true(!locked, $sformatf("count 8: locked after %0d cycles", k));
    end
    cycle(0, 1, 0);
    expect_true(locked, "count 8: not locked after 8 cycles");
    finish_test("lock_count_8");

    // a count outside 2..64 counts 64
    lock_count = 7'd100;
    start(200, 2'd2);
    for (int k = 1; k <= 63; k++) cycle(k % 2, 1, 0);
    expect_true(!locked, "count 100: locked before 64 cycles");
    cycle(0, 1, 0);
    expect_true(locked, "count 100: not locked after 64 cycles");
    finish_test("lock_count_out_of_range");
    lock_count = 7'd64;

    // a skipped window restarts the count
    start(200, 2'd2);
    for (int k = 1; k <= 63; k++) cycle(k % 2, 1, 0);
    cycle(0, 0, 1);               // skipped
    for (int k = 1; k <= 63; k++) begin
      cycle(k % 2, 1, 0);
      expect_true(!locked, $sformatf("locked %0d cycles after a skip", k));
    end
    cycle(0, 1, 0);
    expect_true(locked, "not locked 64 cycles after the skip");
    finish_test("lock_restart_on_skip");

    // F leaving +-4 of the anchor restarts the count
    start(200, 2'd2);
    for (int k = 1; k <= 10; k++) cycle(1, 1, 0);   // 200 -> 210: leaves the window
    for (int k = 1; k <= 60; k++) cycle(k % 2, 1, 0);
    expect_true(!locked, "locked while F walked out of the window");
    finish_test("lock_window");

    // locked gain 1/4 with dither: four steps make one LSB, carry 1 in 4
    start(200, 2'd2);
    for (int k = 1; k <= 64; k++) cycle(k % 2, 1, 0);
    expect_true(locked, "not locked");
    begin
      int f0, carries;
      f0 = int'(dut.u_fine.f);
      carries = 0;
      cycle(1, 1, 0);
      expect_true(int'(dut.u_fine.f) == f0 + 4, "locked step is not 1/4 LSB");
      cycle(0, 0, 0);
      for (int k = 0; k < 16; k++) begin
        cycle(0, 0, 0);           // hold
        carries += int'(dut.u_fine.code_next) - int'(dut.u_fine.f[12:4]);
      end
      expect_true(carries == 4 * int'(dut.u_fine.f[3:0]) / 4, $sformatf("dither carries %0d in 16", carries));
      expect_true(dut.u_fine.f[3:0] == 4'd4 || dut.u_fine.f[3:0] == 4'd0 || dut.u_fine.f[3:0] == 4'd8 || dut.u_fine.f[3:0] == 4'd12,
                  "fraction off the 1/4 grid");
    end
    finish_test("locked_gain_dither");

    // the unused code 3 and an unknown code give 1/16
    start(200, 2'd3);
    for (int k = 1; k <= 64; k++) cycle(k % 2, 1, 0);
    begin
      int f0;
      f0 = int'(dut.u_fine.f);
      cycle(1, 1, 0);
      expect_true(locked && int'(dut.u_fine.f) == f0 + 1, "kisel 3 step is not 1/16 LSB");
      kisel = 2'bx1;
      f0 = int'(dut.u_fine.f);
      cycle(1, 1, 0);
      expect_true(int'(dut.u_fine.f) == f0 + 1, "unknown kisel step is not 1/16 LSB");
      kisel = 2'd2;
    end
    finish_test("locked_gain_unused_codes");

    // registers: a write waits for clk_div, reads back, and the straps stand until written
    start(200, 2'd2);
    host_access(1'b0, 3'd1, 16'd0);
    expect_true(host_rdata == {3'd0, 9'd200, 4'd5}, $sformatf("preset read %h, not the straps", host_rdata));
    host_access(1'b1, 3'd1, {3'd0, 9'd77, 4'd3});
    host_access(1'b0, 3'd1, 16'd0);
    expect_true(host_rdata == {3'd0, 9'd77, 4'd3}, $sformatf("preset read back %h", host_rdata));
    host_access(1'b0, 3'd3, 16'd0);
    expect_true(host_rdata[3:0] == 4'd3 && host_rdata[12:9] == 4'd5,
                $sformatf("status %h: not TRACK in band 5", host_rdata));
    host_access(1'b0, 3'd4, 16'd0);
    expect_true(int'(host_rdata[12:4]) - f_int() <= 1 && f_int() - int'(host_rdata[12:4]) <= 1,
                $sformatf("F read %h, F now %0d", host_rdata, f_int()));
    begin
      logic ack0;
      ack0 = host_ack;
      host_write = 1'b1; host_addr = 3'd2; host_wdata = 16'h0101;
      #100 host_req = !host_req;
      #20000;                     // clk_div still: no ack
      expect_true(host_ack == ack0, "ack without clk_div");
      cycle(0, 1, 0); cycle(0, 1, 0); cycle(0, 1, 0);
      expect_true(host_ack != ack0, "no ack once clk_div ran");
    end
    finish_test("register_handshake");

    // the reference stops: four still counts freeze F and park; eight returning edges
    // parked unpark into TRACK from the frozen codes
    start(200, 2'd2);
    for (int k = 0; k < 20; k++) cycle(k % 2, 1, 0);
    begin
      int f_frozen, k_hold;
      reference_on = 1'b0;
      k_hold = -1;
      for (int k = 0; k < 10 && k_hold < 0; k++) begin
        cycle(0, 0, 0);
        if (state_out == 4'd6) k_hold = k;
      end
      expect_true(k_hold >= 4 && k_hold <= 7, $sformatf("HOLD after %0d still cycles", k_hold + 1));
      expect_true(park && !inj && ref_lost && !locked, "HOLD: park, inj, ref_lost, locked");
      f_frozen = f_int();
      cycle(1, 1, 0); cycle(1, 1, 0);
      expect_true(f_int() == f_frozen, "F moved in HOLD");
      parked = 1'b1;
      reference_on = 1'b1;
      parked_cycle(); parked_cycle(); parked_cycle(); parked_cycle();
      expect_true(state_out == 4'd3 && !park && inj && f_int() == f_frozen,
                  $sformatf("not back in TRACK from F %0d: state %0d F %0d", f_frozen, state_out, f_int()));
      expect_true(ref_lost, "ref_lost is not sticky");
      parked = 1'b0;
    end
    finish_test("reference_loss_and_return");

    // locked, 4 skipped windows in 16: lock lost, park and unpark at once with F kept
    start(200, 2'd2);
    for (int k = 1; k <= 64; k++) cycle(k % 2, 1, 0);
    expect_true(locked, "not locked");
    begin
      int f_kept;
      cycle(0, 0, 0); cycle(1, 1, 0); cycle(0, 0, 0); cycle(1, 1, 0); cycle(0, 0, 0);
      expect_true(locked, "lock lost after 3 skips");
      f_kept = f_int();
      cycle(0, 0, 0);
      expect_true(!locked && lock_lost && park && state_out == 4'd0, "4 skips in 16: lock kept");
      parked = 1'b1;
      cycle(0, 0, 0); cycle(0, 0, 0); cycle(0, 0, 0);
      expect_true(!park && inj && state_out == 4'd3 && f_int() == f_kept,
                  $sformatf("no unpark into TRACK at F %0d (F %0d)", f_kept, f_int()));
      parked = 1'b0;
    end
    finish_test("loss_of_lock_skips");

    // a skipped window right after an unpark: the ring drifted, so recount free-running
    start(200, 2'd2);
    cycle(1, 1, 0); cycle(0, 0, 1);
    expect_true(state_out == 4'd5 && !inj && !park, $sformatf("no recount: state %0d", state_out));
    finish_test("skip_after_unpark_recounts");

    // F clamped for 16 updates: one band toward the clamp, F mid, recount
    start(500, 2'd2);
    for (int k = 0; k < 8; k++) cycle(1, 1, 0);
    expect_true(f_int() == 508, "not at the clamp");
    for (int k = 0; k < 16 && state_out != 4'd5; k++) cycle(1, 1, 0);
    cycle(0, 0, 0);               // the band reaches the line
    expect_true(state_out == 4'd5 && c == 4'd6 && cb == 4'd9, $sformatf("clamp: state %0d band %0d", state_out, c));
    cycle(0, 0, 0); cycle(0, 0, 0);
    expect_true(f_int() == 254, $sformatf("clamp: F %0d, not mid", f_int()));
    finish_test("clamp_moves_band");

    // reset asserted mid run acts without a clock edge
    rst_n = 1'b0;
    #10;
    expect_true(park && !inj && !locked && f_int() == 254, "asynchronous reset");
    expect_true(outputs_known(),
                $sformatf("X/Z after reset: %b %b %b %b %b %b %b %b", park, inj, c, cb, fnb, ft, ftb, locked));
    finish_test("async_reset");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
