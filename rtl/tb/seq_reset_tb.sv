`timescale 1ps / 1ps
// Reset test of the wake-up sequencer (rtl/seq.sv): there is no power-on
// reset, so every flip-flop starts unknown (X in Icarus) and PD, held high
// from power-up by the interface rule, must clear it. Four sequencers each
// start from that unknown state:
//   0: CLK low and stopped; PD rises, no clock for 1 us, then four periods
//      with PD high;
//   1: CLK runs from the start with PD unknown for three periods (every
//      flip-flop clocked into X), then PD rises in CLK's high half;
//   2: CLK and PD both unknown; PD rises with CLK still unknown, CLK goes
//      low later and then runs;
//   3: CLK runs with PD unknown, stops high; PD rises and falls while it is
//      stopped, then CLK falls and runs on.
// After PD first rises, READY and rst_int are sampled 1 ps after every CLK
// and PD edge, and after 1 us without a clock, through PD's release and the
// wake-up to three periods past READY's edge. Each sampled output that is X
// or Z counts once; the last line printed is `unknown_outputs = N`. Run by
// benches/seq.py on the RTL, and with GATES defined on the synthesised
// netlist (build/seq/seq_syn.v with functional cell models).
module seq_reset_tb;
  parameter int N_WAKE = 24;           // from rtl/seq.sv: benches/seq.py passes -P seq_reset_tb.N_WAKE
  localparam int T = 390625;           // CLK period at 2.56 MHz, ps
  localparam int H = 195312;           // CLK high; low for T - H
  localparam int WAKE = 2 + N_WAKE + 3;  // periods from the release to three past READY's edge

  logic [3:0] clk = 4'bxxxx, pd = 4'bxxxx;
  wire  [3:0] rst, rdy;
  bit   [3:0] armed = '0;            // PD has risen: sample from now on
  int         unknown_outputs = 0;
  int         samples = 0;
  int         shown = 0;

  for (genvar i = 0; i < 4; i++) begin : u
`ifdef GATES
    seq dut (
        .clk(clk[i]), .pd(pd[i]), .rst_int(rst[i]), .ready(rdy[i])
    );
`else
    seq #(
        .N_WAKE(N_WAKE)
    ) dut (
        .clk(clk[i]), .pd(pd[i]), .rst_int(rst[i]), .ready(rdy[i])
    );
`endif
    always @(clk[i] or pd[i])
      if (armed[i])
        fork
          begin
            #1 sample(i);
          end
        join_none
  end

  task automatic sample(input int i);
    int bad;
    samples++;
    bad = $isunknown(rdy[i]) + $isunknown(rst[i]);
    unknown_outputs += bad;
    if (bad && shown < 20) begin
      shown++;
      $display("seq_reset_tb: sequencer %0d at %0d ps: READY %b rst_int %b (PD %b CLK %b)", i, $time, rdy[i], rst[i],
               pd[i], clk[i]);
    end
  endtask

  task automatic periods(input int i, input int n);
    repeat (n) begin
      clk[i] = 1'b1;
      #(H);
      clk[i] = 1'b0;
      #(T - H);
    end
  endtask

  initial begin
    fork
      begin : s0
        clk[0] = 1'b0;
        #50000 armed[0] = 1;
        pd[0] = 1'b1;
        #1000000 sample(0);
        periods(0, 4);
        #100000 pd[0] = 1'b0;
        periods(0, WAKE);
      end
      begin : s1
        clk[1] = 1'b0;
        periods(1, 3);
        clk[1] = 1'b1;
        #100000 armed[1] = 1;
        pd[1] = 1'b1;
        #(H - 100000) clk[1] = 1'b0;
        #(T - H);
        periods(1, 3);
        #50000 pd[1] = 1'b0;
        #(T - 50000);
        periods(1, WAKE);
      end
      begin : s2
        #20000 armed[2] = 1;
        pd[2] = 1'b1;
        #20000 clk[2] = 1'b0;
        #1000000 sample(2);
        periods(2, 2);
        #200000 pd[2] = 1'b0;
        periods(2, WAKE);
      end
      begin : s3
        clk[3] = 1'b0;
        periods(3, 2);
        clk[3] = 1'b1;
        #300000 armed[3] = 1;
        pd[3] = 1'b1;
        #1000000 pd[3] = 1'b0;
        #500000 clk[3] = 1'b0;
        #(T - H);
        periods(3, WAKE);
      end
    join
    #1;
    $display("seq_reset_tb: %0d samples", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end
endmodule
