module sentry_block (
  input        req_in,
  output       ack_out,
  output       req_out,
  input        ack_in,
  input        reset,
  input        gate,
  input  [3:0] d,
  output [3:0] q
);

  wire       req_in_b, ack_in_b, reset_b, request;
  wire [7:0] state;
  wire [7:1] ack_b;
  wire [7:0] req_gated, ack_gated;
  wire [7:1] both, either;

  // input conditioning
  (* keep *) sentry_schmitt_1 schmitt_req   (.A(req_in), .Y(req_in_b));
  (* keep *) sentry_schmitt_1 schmitt_ack   (.A(ack_in), .Y(ack_in_b));
  (* keep *) sentry_schmitt_1 schmitt_reset (.A(reset),  .Y(reset_b));
  sg13g2_inv_1 req_restore (.A(req_in_b), .Y(request));

  // acknowledge inversion, stage i takes !state[i+1]
  sg13g2_inv_1 ack_invert1 (.A(state[1]), .Y(ack_b[1]));
  sg13g2_inv_1 ack_invert2 (.A(state[2]), .Y(ack_b[2]));
  sg13g2_inv_1 ack_invert3 (.A(state[3]), .Y(ack_b[3]));
  sg13g2_inv_1 ack_invert4 (.A(state[4]), .Y(ack_b[4]));
  sg13g2_inv_1 ack_invert5 (.A(state[5]), .Y(ack_b[5]));
  sg13g2_inv_1 ack_invert6 (.A(state[6]), .Y(ack_b[6]));
  sg13g2_inv_1 ack_invert7 (.A(state[7]), .Y(ack_b[7]));

  // reset gating, both inputs of a stage low clears it
  sg13g2_and2_1 req_gate0 (.A(request),  .B(reset_b), .X(req_gated[0]));
  sg13g2_and2_1 req_gate1 (.A(state[0]), .B(reset_b), .X(req_gated[1]));
  sg13g2_and2_1 req_gate2 (.A(state[1]), .B(reset_b), .X(req_gated[2]));
  sg13g2_and2_1 req_gate3 (.A(state[2]), .B(reset_b), .X(req_gated[3]));
  sg13g2_and2_1 req_gate4 (.A(state[3]), .B(reset_b), .X(req_gated[4]));
  sg13g2_and2_1 req_gate5 (.A(state[4]), .B(reset_b), .X(req_gated[5]));
  sg13g2_and2_1 req_gate6 (.A(state[5]), .B(reset_b), .X(req_gated[6]));
  sg13g2_and2_1 req_gate7 (.A(state[6]), .B(reset_b), .X(req_gated[7]));

  sg13g2_and2_1 ack_gate0 (.A(ack_b[1]), .B(reset_b), .X(ack_gated[0]));
  sg13g2_and2_1 ack_gate1 (.A(ack_b[2]), .B(reset_b), .X(ack_gated[1]));
  sg13g2_and2_1 ack_gate2 (.A(ack_b[3]), .B(reset_b), .X(ack_gated[2]));
  sg13g2_and2_1 ack_gate3 (.A(ack_b[4]), .B(reset_b), .X(ack_gated[3]));
  sg13g2_and2_1 ack_gate4 (.A(ack_b[5]), .B(reset_b), .X(ack_gated[4]));
  sg13g2_and2_1 ack_gate5 (.A(ack_b[6]), .B(reset_b), .X(ack_gated[5]));
  sg13g2_and2_1 ack_gate6 (.A(ack_b[7]), .B(reset_b), .X(ack_gated[6]));
  sg13g2_and2_1 ack_gate7 (.A(ack_in_b), .B(reset_b), .X(ack_gated[7]));

  // even stages
  (* keep *) sentry_celem2_1 stage0 (.A(req_gated[0]), .B(ack_gated[0]), .Q(state[0]));
  (* keep *) sentry_celem2_1 stage2 (.A(req_gated[2]), .B(ack_gated[2]), .Q(state[2]));
  (* keep *) sentry_celem2_1 stage4 (.A(req_gated[4]), .B(ack_gated[4]), .Q(state[4]));
  (* keep *) sentry_celem2_1 stage6 (.A(req_gated[6]), .B(ack_gated[6]), .Q(state[6]));

  // odd stages, set on both high and cleared on both low, which is the C-element function
  sg13g2_and2_1 both1   (.A(req_gated[1]), .B(ack_gated[1]), .X(both[1]));
  sg13g2_or2_1  either1 (.A(req_gated[1]), .B(ack_gated[1]), .X(either[1]));
  (* keep *) sentry_acelem2_1 stage1 (.A(both[1]), .B(either[1]), .Q(state[1]));

  sg13g2_and2_1 both3   (.A(req_gated[3]), .B(ack_gated[3]), .X(both[3]));
  sg13g2_or2_1  either3 (.A(req_gated[3]), .B(ack_gated[3]), .X(either[3]));
  (* keep *) sentry_acelem2_1 stage3 (.A(both[3]), .B(either[3]), .Q(state[3]));

  sg13g2_and2_1 both5   (.A(req_gated[5]), .B(ack_gated[5]), .X(both[5]));
  sg13g2_or2_1  either5 (.A(req_gated[5]), .B(ack_gated[5]), .X(either[5]));
  (* keep *) sentry_acelem2_1 stage5 (.A(both[5]), .B(either[5]), .Q(state[5]));

  sg13g2_and2_1 both7   (.A(req_gated[7]), .B(ack_gated[7]), .X(both[7]));
  sg13g2_or2_1  either7 (.A(req_gated[7]), .B(ack_gated[7]), .X(either[7]));
  (* keep *) sentry_acelem2_1 stage7 (.A(both[7]), .B(either[7]), .Q(state[7]));

  assign ack_out = state[0];
  assign req_out = state[7];

  // data register
  (* keep *) sentry_pdfsr_1 latch0 (.D(d[0]), .GATE(gate), .Q(q[0]));
  (* keep *) sentry_pdfsr_1 latch1 (.D(d[1]), .GATE(gate), .Q(q[1]));
  (* keep *) sentry_pdfsr_1 latch2 (.D(d[2]), .GATE(gate), .Q(q[2]));
  (* keep *) sentry_pdfsr_1 latch3 (.D(d[3]), .GATE(gate), .Q(q[3]));

endmodule
