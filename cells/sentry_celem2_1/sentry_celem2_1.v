module sentry_celem2_1 (Q, A, B);
  output reg Q;
  input A, B;

  // Q follows the inputs when they agree and holds otherwise
  always @(A or B)
    if (A == B)
      Q = A;
endmodule
