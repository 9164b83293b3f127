// Reference model of the wake-up sequencer, for its self-checking bench
// (rtl/tb/seq_tb.sv). Behavioural and cycle-level, written from the
// sequencer's specified behaviour, not from the structure of rtl/seq.sv:
//
// - PD high clears at once, with or without CLK: READY low, rst_int high.
// - After PD falls, the first two rising CLK edges synchronise the release
//   and the next N_WAKE rising edges are the wake-up count. On the last of
//   them, the (2 + N_WAKE)th rising edge after the release (the start of a
//   phase 1), READY rises and rst_int falls together, and both hold until
//   PD rises again.
// - There is no power-on reset: until PD has first been high the state is
//   unknown and so are the outputs (X).
//
// The model keeps one number, the rising CLK edges seen with PD low since PD
// last fell. A PD fall at the very time of a rising CLK edge is a
// synchroniser's metastable case with no defined count; the bench keeps the
// two apart.
module seq_model #(
    parameter int N_WAKE = 24
) (
    input  logic clk,
    input  logic pd,
    output logic rst_int,
    output logic ready
);
  int  edges = -1;  // rising CLK edges since the release; -1: PD never high yet
  wire awake = edges >= 2 + N_WAKE;

  always @(posedge clk)
    if (pd === 1'b0 && edges >= 0 && !awake) edges = edges + 1;

  // level-sensitive: while PD is high nothing counts
  always @(pd)
    if (pd === 1'b1) edges = 0;

  assign ready   = pd === 1'b1 ? 1'b0 : edges < 0 ? 1'bx : awake;
  assign rst_int = pd === 1'b1 ? 1'b1 : edges < 0 ? 1'bx : !awake;
endmodule
