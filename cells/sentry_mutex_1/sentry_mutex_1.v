// written by libsentry.views.verilog from lib/sentry_tt_1p20V_25C.lib
`timescale 1ns/1ps

module sentry_mutex_1 (G1, G2, R1, R2);
  output G1, G2;
  input R1, R2;

  reg IG1, IG2;

  // a request is granted when the other grant is low and keeps its grant until it falls;
  // requests that rise together go to R1, where the cell itself may take either
  always @(R1 or R2) begin
    if (!R1)
      IG1 = 1'b0;
    if (!R2)
      IG2 = 1'b0;
    if (R1 && !IG2)
      IG1 = 1'b1;
    if (R2 && !IG1)
      IG2 = 1'b1;
  end

  assign G1 = IG1;
  assign G2 = IG2;

  specify
    if (!R2) (R1 => G1) = (0.6482, 0);
    (R1 => G1) = (0, 0.3895);
    if (R1) (R2 => G1) = (0.7292, 0);
    if (R2) (R1 => G2) = (0.7358, 0);
    if (!R1) (R2 => G2) = (0.6575, 0);
    (R2 => G2) = (0, 0.3974);
  endspecify
endmodule
