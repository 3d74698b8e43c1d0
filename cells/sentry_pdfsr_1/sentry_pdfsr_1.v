// written by libsentry.views.verilog from lib/sentry_tt_1p20V_25C.lib
`timescale 1ns/1ps

module sentry_pdfsr_1 (Q, D, GATE);
  output Q;
  input D, GATE;

  reg IQ;

  // transparent while GATE is high
  always @(D or GATE)
    if (GATE)
      IQ = D;

  assign Q = IQ;

  specify
    (D => Q) = (0.8195, 0.8046);
    (posedge GATE => (Q : D)) = (0.8789, 0.8951);
    $setup(posedge D, negedge GATE, 0.2641);
    $setup(negedge D, negedge GATE, 0.1328);
    $hold(negedge GATE, posedge D, 0.0000);
    $hold(negedge GATE, negedge D, 0.0000);
  endspecify
endmodule
