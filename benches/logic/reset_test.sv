`timescale 1ps/1ps
// Reset test: clk_div and the reference held still, reset taken from 1 to 0, every output
// bit must be known.
module reset_test;

  logic            clk_div = 1'b0;
  logic            rst_n;
  logic            early = 1'bx, injected = 1'bx, parked = 1'bx, late = 1'bx;
  logic [3:0]      preset_coarse = 4'bxxxx;
  logic [8:0]      preset_fine = 9'bx_xxxx_xxxx;
  logic [1:0]      kisel = 2'bxx;
  logic [6:0]      lock_count = 7'bxxx_xxxx;
  logic            start_preset = 1'bx;
  logic            ref_clk = 1'b0;
  logic            host_req = 1'bx, host_write = 1'bx;
  logic [2:0]      host_addr = 3'bxxx;
  logic [15:0]     host_wdata = 16'hxxxx;
  logic            host_ack;
  logic [15:0]     host_rdata;
  logic            park, inj, locked;
  logic [3:0]      c, cb, c_hop;
  logic [3:0][3:0] fnb, fnb_hop;
  logic [3:0][6:0] ft, ftb, ft_hop, ftb_hop;
  logic [7:0]      hop_mask;
  logic [3:0]      state_out;
  logic            lock_lost, ref_lost, calibrated, cal_failed;

  mdll_logic dut (.*);

  localparam int WIDTH = 1 + 16 + 2 + 4 + 4 + 16 + 28 + 28 + 8 + 4 + 16 + 28 + 28 + 1 + 4 + 4;
  wire [WIDTH-1:0] outputs = {host_ack, host_rdata, park, inj, c, cb, fnb, ft, ftb, hop_mask, c_hop,
                              fnb_hop, ft_hop, ftb_hop, locked, state_out, lock_lost, ref_lost,
                              calibrated, cal_failed};

  function automatic int unknown_bits(input logic [WIDTH-1:0] value);
    int count = 0;
    for (int k = 0; k < WIDTH; k++)
      if (value[k] !== 1'b0 && value[k] !== 1'b1) count++;
    return count;
  endfunction

  initial begin
    logic [WIDTH-1:0] probe;

    // the counter itself: two unknown bits, one X and one Z, at both ends
    probe = '0;
    probe[0] = 1'bx;
    probe[WIDTH-1] = 1'bz;
    if (unknown_bits(probe) != 2) begin
      $display("reset test: bit counter gave %0d for 2 unknown bits", unknown_bits(probe));
      $fatal(1);
    end
    if (unknown_bits('0) != 0 || unknown_bits('1) != 0) begin
      $display("reset test: bit counter counted known bits");
      $fatal(1);
    end

    // a real reset edge, 1 to 0, with both clocks stopped and every other input unknown
    rst_n = 1'b1;
    #1000 rst_n = 1'b0;
    #5000;
    $display("reset_unknown_outputs = %0d", unknown_bits(outputs));
    $display("reset_park = %0d", park === 1'b1);
    $finish;
  end

endmodule
