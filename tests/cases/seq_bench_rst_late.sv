// Test input of tests/test_seq_bench.py, hand-written: a wrong sequencer,
// like rtl/seq.sv but with rst_int from a flip-flop of its own that follows
// run one rising CLK edge later, so that the integrators leave reset one
// edge after READY rises instead of with it. The bench must count failures.
module seq #(
    parameter int N_WAKE = 24
) (
    input  logic clk,
    input  logic pd,
    output logic rst_int,
    output logic ready
);
  localparam int W = $clog2(N_WAKE);
  logic [1:0]   sync;
  logic [W-1:0] count;
  logic         run;
  logic         rst_q;

  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      sync  <= '0;
      count <= '0;
      run   <= 1'b0;
      rst_q <= 1'b1;
    end else begin
      sync  <= {sync[0], 1'b1};
      rst_q <= ~run;
      if (sync[1] && !run) begin
        if (count == W'(N_WAKE - 1)) run <= 1'b1;
        else count <= count + 1'b1;
      end
    end

  assign rst_int = rst_q;
  assign ready   = run;
endmodule
