// Test input of tests/test_seq_bench.py, hand-written: a wrong sequencer,
// like rtl/seq.sv but with a synchroniser of one flip-flop, so that READY
// rises on the (1 + N_WAKE)th rising CLK edge after the PD release, one
// edge early. The bench must count failures.
module seq #(
    parameter int N_WAKE = 24
) (
    input  logic clk,
    input  logic pd,
    output logic rst_int,
    output logic ready
);
  localparam int W = $clog2(N_WAKE);
  logic         sync;
  logic [W-1:0] count;
  logic         run;

  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      sync  <= 1'b0;
      count <= '0;
      run   <= 1'b0;
    end else begin
      sync <= 1'b1;
      if (sync && !run) begin
        if (count == W'(N_WAKE - 1)) run <= 1'b1;
        else count <= count + 1'b1;
      end
    end

  assign rst_int = ~run;
  assign ready   = run;
endmodule
