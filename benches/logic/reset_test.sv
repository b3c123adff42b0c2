`timescale 1ps/1ps
// Reset test: clk_div held still, reset asserted, every output bit must be known.
module reset_test;

  logic            clk_div = 1'b0;
  logic            rst_n;
  logic            early = 1'bx, injected = 1'bx, parked = 1'bx, late = 1'bx;
  logic [3:0]      preset_coarse = 4'bxxxx;
  logic [8:0]      preset_fine = 9'bx_xxxx_xxxx;
  logic [1:0]      kisel = 2'bxx;
  logic [6:0]      lock_count = 7'bxxx_xxxx;
  logic            park, inj, locked;
  logic [3:0]      c, cb;
  logic [3:0][3:0] fnb;
  logic [3:0][6:0] ft, ftb;

  mdll_logic dut (.*);

  localparam int WIDTH = 2 + 4 + 4 + 16 + 28 + 28 + 1;
  wire [WIDTH-1:0] outputs = {park, inj, c, cb, fnb, ft, ftb, locked};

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

    // reset from an unknown start with the clock stopped
    rst_n = 1'bx;
    #1000 rst_n = 1'b0;
    #5000;
    $display("reset_unknown_outputs = %0d", unknown_bits(outputs));
    $display("reset_park = %0d", park === 1'b1);
    $finish;
  end

endmodule
