// Generated harmonic decoder on its own, for comparison with the Python table.
module afc_decode_probe
  import afc_table_pkg::*;
(
  input  logic        polarity,
  input  logic [15:0] high,
  input  logic [15:0] low,
  output logic        valid,
  output logic [3:0]  harmonic
);

  assign {valid, harmonic} = decode_harmonic(polarity, high, low);

endmodule
