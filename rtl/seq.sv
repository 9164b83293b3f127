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
// READY and rst_int come from a flip-flop of their own (run), not from a
// decode of the count: a decode of count == N_WAKE can pulse high while the
// count passes from 15 to 16 if the high bit switches before the low ones
// fall, and both outputs leave the sequencer (READY to the pin, rst_int to
// every integrator switch). run rises on the same clock edge as the decode
// did (the count's last step), so READY's edge is unchanged.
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
  localparam int W = $clog2(N_WAKE);

  logic [1:0]   sync;   // synchroniser of the PD release
  logic [W-1:0] count;  // cycles since the synchronised release
  logic         run;    // integrators out of reset

  always_ff @(posedge clk or posedge pd) begin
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
  end

  assign rst_int = ~run;
  assign ready   = run;
endmodule
