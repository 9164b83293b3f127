// Mimbit wake-up sequencer.
//
// PD high clears every flip-flop at once, with or without a running clock:
// READY falls, the integrators go into reset (rst_int = 1) and the wake
// count returns to zero. Only the release of PD is synchronised to CLK (two
// flip-flops). After the release the sequencer counts N_WAKE clock cycles
// for the bias to settle, then, at a rising CLK edge (the start of a phase
// 1), releases the integrator reset and raises READY together: the bit that
// the comparator decides in that phase 1, and DOUT shows at the next falling
// CLK edge, is the first valid one.
//
// The count stops at N_WAKE and READY is its decode (count == N_WAKE): no
// flip-flop of its own, about 30 transistors less in every whole-macro
// transient. Known hazard, open: on the step from 15 to 16 the count can
// pass through 11000 for a moment if its top bit switches first, and the
// decode can pulse high (docs/failures.md, signoff/pending).
//
// Interface rule (power-up): PD is held high until VDDA and VDDD have both
// reached 1.08 V, so every flip-flop starts from the cleared state.
module seq #(
    parameter int N_WAKE = 24  // 9.4 us at 2.56 MHz; the bias settles within 8 us
) (
    input  logic clk,
    input  logic pd,
    output logic rst_int,
    output logic ready
);
  localparam int W = $clog2(N_WAKE + 1);

  logic [1:0]   sync;   // synchroniser of the PD release
  logic [W-1:0] count;  // cycles since the synchronised release, stops at N_WAKE
  logic         run;    // integrators out of reset

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      sync  <= '0;
      count <= '0;
    end else begin
      sync <= {sync[0], 1'b1};
      if (sync[1] && !run) count <= count + 1'b1;
    end
  end

  assign run     = (count == W'(N_WAKE));
  assign rst_int = ~run;
  assign ready   = run;
endmodule
