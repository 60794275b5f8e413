// ngspice d_cosim wrapper of leanlock_ctrl, with one input and one output vector because the port generator reorders ports.
`timescale 1ns / 1ps

module leanlock_cosim (
  input  logic [15:0] din,
  output logic [23:0] dout
);

  leanlock_ctrl ctrl (
    .clk       (din[15]),
    .rst_n     (din[14]),
    .hi        (din[13]),
    .lo        (din[12]),
    .reg_we    (din[11]),
    .reg_addr  (din[10:8]),
    .reg_wdata (din[7:0]),
    .band      (dout[23:20]),
    .step      (dout[19]),
    .arm       (dout[18]),
    .mode      (dout[17]),
    .ring_rst  (dout[16]),
    .sweep     (dout[15]),
    .preset    (dout[14]),
    .gear      (dout[13]),
    .pol       (dout[12]),
    .dll_start (dout[11]),
    .locked    (dout[10]),
    .cal_done  (dout[9]),
    .cal_fail  (dout[8]),
    .reg_rdata (dout[7:0])
  );

endmodule
