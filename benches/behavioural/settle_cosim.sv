// Settling-run stand-in for the DLL and aux blocks around the real control logic.
// The DLL is taken as locked: tap k is dll_ref delayed by TAP0_NS + k x 625 ps, transport delays so
// that no tap is swallowed. The aux ring, synchronisers and window comparator follow the block's
// protocol, with the analog windows decided outside by the deck and sampled here. Never part of the IP.
`timescale 1ns / 1ps

module leanlock_settle_cosim #(
  parameter real TAP0_NS = 0.1,
  parameter real EVALUATE_NS = 1.0
) (
  input  logic [18:0] din,
  output logic [28:0] dout
);

  logic clk, rst_n, reg_we, dll_ref;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic aux_high_now, aux_low_now, main_high_now, main_low_now;
  assign {clk, rst_n, reg_we, reg_addr, reg_wdata, dll_ref,
          aux_high_now, aux_low_now, main_high_now, main_low_now} = din;

  logic [3:0] band;
  logic step, arm, mode, ring_rst, sweep, preset, gear, pol, dll_start;
  logic locked, cal_done, cal_fail;
  logic [7:0] reg_rdata;
  logic hi = 1'b0, lo = 1'b0;

  leanlock_ctrl ctrl (
    .clk, .rst_n, .hi, .lo, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .band, .step, .arm, .mode, .ring_rst, .sweep, .preset, .gear, .pol, .dll_start,
    .locked, .cal_done, .cal_fail
  );

  // locked DLL
  logic [15:0] tap = '0;
  always @(dll_ref) begin
    for (int k = 0; k < 16; k++)
      tap[k] <= #(TAP0_NS + k * 0.625) dll_ref;
  end

  // tap select ring
  logic [3:0] selected = 4'd15;
  logic [2:0] step_sync = '0;
  logic selected_tap;
  assign selected_tap = tap[selected];

  always @(negedge selected_tap or posedge ring_rst) begin
    if (ring_rst) begin
      step_sync <= '0;
    end else begin
      step_sync <= {step_sync[1:0], step};
      if (step_sync[2] != step_sync[1])
        selected <= selected - 4'd1;
    end
  end
  always @(posedge ring_rst) selected <= 4'd15;

  // aux sample and armed evaluation
  logic [1:0] aux_code = '0;
  logic [2:0] arm_sync = '0;
  always @(posedge selected_tap) begin
    aux_code <= {aux_high_now, aux_low_now};
    #(EVALUATE_NS);
    arm_sync <= {arm_sync[1:0], arm};
    if (mode && arm_sync[1] && !arm_sync[2])
      {hi, lo} <= aux_code;
  end

  // main held voltage at tap 8
  always @(posedge tap[8]) begin
    if (!mode)
      {hi, lo} <= {main_high_now, main_low_now};
  end

  assign dout = {band, sweep, preset, gear, pol, dll_start, locked, cal_done, cal_fail, reg_rdata,
                 tap[2], tap[4], tap[12], step, arm, mode, ring_rst, hi, lo};

endmodule
