// Test input of tests/test_seq_bench.py, hand-written: a sequencer source
// cut off in its port list, which must not compile.
module seq #(
    parameter int N_WAKE = 24
) (
    input  logic clk,
    input  logic pd,
