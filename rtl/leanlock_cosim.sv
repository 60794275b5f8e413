// ngspice d_cosim wrapper of leanlock_ctrl, with one input and one output vector because the port generator reorders ports.
// DLL_WAIT = 0 keeps the logic's own wait. A testbench that starts the DLL at its locked control sets a shorter one with iverilog -P.
`timescale 1ns / 1ps

module leanlock_cosim #(
  parameter int DLL_WAIT = 0
) (
  input  logic [15:0] din,
  output logic [23:0] dout
);

  logic       clk, rst_n, hi, lo, reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic [3:0] band;
  logic       step, arm, mode, ring_rst, sweep, preset, gear, pol, dll_start;
  logic       locked, cal_done, cal_fail;

  assign {clk, rst_n, hi, lo, reg_we, reg_addr, reg_wdata} = din;
  assign dout = {band, step, arm, mode, ring_rst, sweep, preset, gear, pol, dll_start,
                 locked, cal_done, cal_fail, reg_rdata};

  if (DLL_WAIT == 0) begin : own_wait
    leanlock_ctrl ctrl (.*);
  end else begin : short_wait
    leanlock_ctrl #(.DLL_WAIT(DLL_WAIT)) ctrl (.*);
  end

endmodule
