// Test input of tests/test_seq_bench.py, hand-written: a wrong sequencer,
// like rtl/seq.sv but cleared by PD only at a rising CLK edge (a
// synchronous clear), so that PD clears nothing while the clock is stopped
// and the flip-flops stay unknown after a power-up until the first edge.
// The bench must count failures and the reset test unknown outputs.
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

  always_ff @(posedge clk)
    if (pd) begin
      sync  <= '0;
      count <= '0;
      run   <= 1'b0;
    end else begin
      sync <= {sync[0], 1'b1};
      if (sync[1] && !run) begin
        if (count == W'(N_WAKE - 1)) run <= 1'b1;
        else count <= count + 1'b1;
      end
    end

  assign rst_int = ~run;
  assign ready   = run;
endmodule
