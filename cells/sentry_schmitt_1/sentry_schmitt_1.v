// written by libsentry.views.verilog from lib/sentry_tt_1p20V_25C.lib
`timescale 1ns/1ps

module sentry_schmitt_1 (Y, A);
  output Y;
  input A;

  assign Y = ~A;

  specify
    (A => Y) = (0.9986, 0.8084);
  endspecify
endmodule
