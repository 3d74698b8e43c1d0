module sentry_schmitt_1 (Y, A);
  output Y;
  input A;

  assign Y = ~A;
endmodule
