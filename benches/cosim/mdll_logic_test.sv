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
  logic            park, inj, locked;
  logic [3:0]      c, cb;
  logic [3:0][3:0] fnb;
  logic [3:0][6:0] ft, ftb;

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

  // one reference cycle: inputs set mid cycle, clk_div rises, outputs settle
  task automatic cycle(input logic e, input logic i, input logic l);
    early = e; injected = i; late = l;
    #6000 clk_div = 1'b1;
    #300;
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

  function automatic int f_int();
    return int'(dut.u_fine.f[12:4]);
  endfunction

  // reset, release, a park cycle that loads the presets and one that unparks; parked falls
  // before the next edge
  task automatic start(input int fine, input logic [1:0] ks);
    preset_fine = 9'(fine); kisel = ks; parked = 1'b1;
    rst_n = 1'b0; #1000 rst_n = 1'b1;
    repeat (2) cycle(0, 0, 0);    // reset release
    cycle(0, 0, 0);               // park seen: presets
    cycle(0, 0, 0);               // unpark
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

    // after release the first edge that sees parked loads the presets, the next unparks
    rst_n = 1'b1;
    parked = 1'b0;
    repeat (2) cycle(0, 0, 0);
    expect_true(park && !inj && f_int() == 254, "held in reset sync");
    cycle(0, 0, 0);
    expect_true(park && !inj, "unparked before the line was parked");
    parked = 1'b1;
    cycle(0, 0, 0);
    expect_true(f_int() == 100 && c == 4'd5 && cb == 4'd10, "preset not loaded in park");
    expect_spread(100, "park");
    expect_true(park && !inj, "unparked at the edge that loaded the presets");
    cycle(0, 0, 0);
    expect_true(!park && inj, "not unparked with injection at the second parked edge");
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

    // sign: early -> up (slower), not early -> down, skipped -> down, none -> hold
    start(100, 2'd2);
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
      cycle(0, 0, 1);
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
    expect_true(locked && dut.state == 2'd2, "not locked after 64 cycles");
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

    // gain 1 when kisel = 3
    start(200, 2'd3);
    for (int k = 1; k <= 64; k++) cycle(k % 2, 1, 0);
    begin
      int f0;
      f0 = f_int();
      cycle(1, 1, 0);
      expect_true(locked && f_int() == f0 + 1 && dut.u_fine.f[3:0] == 0, "kisel 3 step is not 1 LSB");
    end
    finish_test("locked_gain_one");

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
