// Reset test: every output must be known after reset, whatever the inputs do.
`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic hi = 1'bx, lo = 1'bx, reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'bx;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic step, arm, mode, ring_rst, sweep, preset, gear, pol, dll_start, locked, cal_done, cal_fail;

  leanlock_ctrl dut (.*);

  always #5 clk = ~clk;

  function automatic int unknown_bits(input logic [35:0] value);
    int count = 0;
    for (int k = 0; k < 36; k++)
      if (value[k] !== 1'b0 && value[k] !== 1'b1) count++;
    return count;
  endfunction

  int unknowns = 0;

  initial begin
    // held in reset with the comparator inputs unknown
    repeat (3) @(negedge clk);
    unknowns += unknown_bits({band, step, arm, mode, ring_rst, sweep, preset, gear, pol, dll_start,
                              locked, cal_done, cal_fail, reg_rdata, 8'd0, 3'd0});

    // released, every register address read back
    rst_n = 1'b1;
    hi = 1'b0;
    lo = 1'b0;
    repeat (2) @(negedge clk);
    for (int address = 0; address < 8; address++) begin
      reg_addr = address[2:0];
      #1;
      unknowns += unknown_bits({band, step, arm, mode, ring_rst, sweep, preset, gear, pol, dll_start,
                                locked, cal_done, cal_fail, reg_rdata, 8'd0, 3'd0});
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
