// Sixteen copies of leanlock_ctrl, one for each start code, with only the selected copy clocked.
`timescale 1ns / 1ps

module acquisition_top #(
  parameter int DLL_WAIT = 128
) (
  input  logic        rst_n,
  input  logic [3:0]  start,
  input  logic [1:0]  window,
  input  logic [2:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic        clk,
  output logic [15:0] controls,
  output logic [7:0]  reg_rdata
);

  initial clk = 1'b0;
  always #5 clk = ~clk;

  logic [15:0] copy_controls [16];
  logic [7:0]  copy_rdata [16];

  for (genvar code = 0; code < 16; code++) begin : copies
    // start changes only while clk is low, so the gated clock has no glitch
    logic copy_clk;
    assign copy_clk = clk && start == code;

    leanlock_ctrl #(.DLL_WAIT(DLL_WAIT), .START_CODE(code)) ctrl (
      .clk       (copy_clk),
      .rst_n     (rst_n),
      .hi        (window[1]),
      .lo        (window[0]),
      .reg_addr  (reg_addr),
      .reg_wdata (reg_wdata),
      .reg_we    (reg_we),
      .reg_rdata (copy_rdata[code]),
      .band      (copy_controls[code][15:12]),
      .step      (copy_controls[code][11]),
      .arm       (copy_controls[code][10]),
      .mode      (copy_controls[code][9]),
      .ring_rst  (copy_controls[code][8]),
      .sweep     (copy_controls[code][7]),
      .preset    (copy_controls[code][6]),
      .gear      (copy_controls[code][5]),
      .pol       (copy_controls[code][4]),
      .dll_start (copy_controls[code][3]),
      .locked    (copy_controls[code][2]),
      .cal_done  (copy_controls[code][1]),
      .cal_fail  (copy_controls[code][0])
    );
  end

  assign controls = copy_controls[start];
  assign reg_rdata = copy_rdata[start];

endmodule
