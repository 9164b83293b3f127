// Test input for tests/test_seqcosim.py and tests/test_flow.py, written by hand in the form that
// Yosys writes build/seq/seq_syn.v: a two-flip-flop synchroniser of the PD
// release on the kit's cells, READY = the second flip-flop, rst_int its
// complement. READY rises at the second rising clk edge after PD falls.
module seq(clk, pd, rst_int, ready);
  input clk;
  wire clk;
  input pd;
  wire pd;
  output rst_int;
  wire rst_int;
  output ready;
  wire ready;
  wire pdb;
  wire hi;
  wire [1:0] sync;
  sg13g2_inv_1 u1 (
    .A(pd),
    .Y(pdb)
  );
  sg13g2_tiehi u2 (
    .L_HI(hi)
  );
  sg13g2_dfrbpq_1 u3 (
    .CLK(clk),
    .D(hi),
    .Q(sync[0]),
    .RESET_B(pdb)
  );
  sg13g2_dfrbpq_1 u4 (
    .CLK(clk),
    .D(sync[0]),
    .Q(sync[1]),
    .RESET_B(pdb)
  );
  sg13g2_inv_1 u5 (
    .A(sync[1]),
    .Y(rst_int)
  );
  assign ready = sync[1];
endmodule
