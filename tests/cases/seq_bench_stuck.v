// Test input of tests/test_seq_bench.py, hand-written: a wrong sequencer
// netlist of the kit's tie cells, READY stuck low and rst_int stuck high.
// On the Liberty's cell models the bench must count failures (READY never
// rises) and the reset test no unknown output.
module seq(clk, pd, rst_int, ready);
  input clk;
  input pd;
  output rst_int;
  output ready;
  sg13g2_tiehi hi (
    .L_HI(rst_int)
  );
  sg13g2_tielo lo (
    .L_LO(ready)
  );
endmodule
