// Test input of tests/test_seq_bench.py, hand-written: a bench that prints a
// result line and then stops with an error; its run must fail.
module seq_tb;
  parameter int N_WAKE = 24;
  initial begin
    $display("failures = 0");
    $fatal(1, "stopped");
  end
endmodule
