`timescale 1ps / 1ps
// Self-checking bench of the wake-up sequencer (rtl/seq.sv): the DUT beside
// its reference model (rtl/tb/seq_model.sv), compared 1 ps after every CLK
// and PD edge; times are whole picoseconds. Run by benches/seq.py on the
// RTL, and with GATES defined on the synthesised netlist
// (build/seq/seq_syn.v with functional cell models).
//
// Stimulus (fixed: $urandom from a fixed seed): the PD release with the
// clock running at directed phases close to both CLK edges, with the clock
// stopped low and stopped high and restarted later; PD asserted during the
// synchroniser and the count, just before and just after READY's edge, and
// after READY; PD pulses from 20 ps to 50 periods at various phases, with
// and without a clock; then random episodes of all of these.
//
// Checks, each failed one adding one to `failures`:
// - at every sample, an X or Z on READY or rst_int, or a DUT output that
//   differs from the model;
// - READY rising or rst_int falling other than at a rising CLK edge with PD
//   low, READY rising on any edge but the (2 + N_WAKE)th rising edge after
//   the release, and READY falling or rst_int rising other than at PD's
//   rise (so the two change together, at a rising CLK edge or at PD);
// - READY not up 2 + N_WAKE + 1 edges after each release.
// The last line printed is `failures = N`. A PD fall closer than 10 ps to a
// rising CLK edge (a synchroniser's metastable case, with no defined count)
// or more rising CLK edges than MAX_EDGES stop the bench without that line.
module seq_tb;
  parameter int N_WAKE = 24;              // from rtl/seq.sv: benches/seq.py passes -P seq_tb.N_WAKE
  parameter int SEED = 20261225;          // the $urandom seed
  parameter int RANDOM_EPISODES = 60;
  localparam int MAX_EDGES = 200 * (N_WAKE + 12);  // about twice what the stimulus uses
  localparam int T = 390625;             // CLK period at 2.56 MHz, ps
  localparam int H = 195312;             // CLK high; low for T - H
  localparam int GUARD = 10;             // least time between a PD fall and a rising CLK edge, ps

  logic clk = 1'b0;
  logic pd;                               // unknown until the power-up raises it
  wire  dut_rst, dut_ready, ref_rst, ref_ready;

`ifdef GATES
  seq dut (
      .clk(clk), .pd(pd), .rst_int(dut_rst), .ready(dut_ready)
  );
`else
  seq #(
      .N_WAKE(N_WAKE)
  ) dut (
      .clk(clk), .pd(pd), .rst_int(dut_rst), .ready(dut_ready)
  );
`endif
  seq_model #(
      .N_WAKE(N_WAKE)
  ) model (
      .clk(clk), .pd(pd), .rst_int(ref_rst), .ready(ref_ready)
  );

  integer  seed = SEED;
  int      failures = 0;
  int      shown = 0;
  int      checks = 0;
  int      total_edges = 0;
  int      episodes = 0;
  bit      started = 0;
  int      rises = 0;                     // rising CLK edges with PD low since PD last fell
  time     t_rise = 0, t_pd_rise = 0, t_pd_fall = 0;  // last edges (0: none yet; nothing happens at 0)

  task automatic fail(string what);
    failures++;
    if (shown < 30) begin
      shown++;
      $display("seq_tb: %0d ps: %s (PD %b CLK %b; DUT READY %b rst_int %b; model READY %b rst_int %b)",
               $time, what, pd, clk, dut_ready, dut_rst, ref_ready, ref_rst);
    end
  endtask

  task automatic bench_error(string what);
    $display("seq_tb: bench error at %0d ps: %s", $time, what);
    $fatal(1);
  endtask

  task automatic compare();
    checks++;
    // (two calls: Icarus 13 gives $isunknown of a concatenation of nets as 1)
    if ($isunknown(dut_ready) || $isunknown(dut_rst)) fail("unknown output");
    else if (dut_ready !== ref_ready || dut_rst !== ref_rst) fail("DUT differs from the model");
  endtask

  // a sample 1 ps after every edge of CLK and PD
  always @(clk or pd)
    if (started)
      fork
        begin
          #1 compare();
        end
      join_none

  always @(posedge clk) begin
    t_rise = $time;
    if (pd === 1'b0) rises++;
    if (t_pd_fall > 0 && t_rise - t_pd_fall < GUARD) bench_error("PD fell within 10 ps before a rising CLK edge");
    total_edges++;
    if (total_edges > MAX_EDGES) bench_error($sformatf("more than %0d rising CLK edges", MAX_EDGES));
  end

  always @(posedge pd) begin
    t_pd_rise = $time;
    rises = 0;
  end

  always @(negedge pd) begin
    t_pd_fall = $time;
    if (t_rise > 0 && t_pd_fall - t_rise < GUARD) bench_error("PD fell within 10 ps after a rising CLK edge");
  end

  // when the outputs may change
  always @(dut_ready)
    if (started) begin
      if (dut_ready === 1'b1) begin
        if ($time != t_rise || pd !== 1'b0) fail("READY rose other than at a rising CLK edge with PD low");
        else if (rises != 2 + N_WAKE)
          fail($sformatf("READY rose on rising edge %0d after the release, not on %0d", rises, 2 + N_WAKE));
      end else if (dut_ready === 1'b0) begin
        if ($time != t_pd_rise) fail("READY fell other than at PD's rise");
      end
    end

  always @(dut_rst)
    if (started) begin
      if (dut_rst === 1'b0) begin
        if ($time != t_rise || pd !== 1'b0) fail("rst_int fell other than at a rising CLK edge with PD low");
      end else if (dut_rst === 1'b1) begin
        if ($time != t_pd_rise) fail("rst_int rose other than at PD's rise");
      end
    end

  // ---- stimulus ----

  // CLK set to `level` (an edge if it changes) and held for `len` ps; PD set
  // to v1 at a1 and to v2 at a2 ps into that time (a negative time: none)
  task automatic hold(input logic level, input int len, input int a1 = -1, input logic v1 = 0,
                      input int a2 = -1, input logic v2 = 0);
    time t0;
    t0 = $time;
    if (a1 >= len || a2 >= len || (a1 >= 0 && a2 >= 0 && a2 <= a1)) bench_error("PD events out of order");
    clk = level;
    fork
      if (a1 >= 0) begin
        #(a1) pd = v1;
      end
      if (a2 >= 0) begin
        #(a2) pd = v2;
      end
    join
    #(t0 + len - $time);
  endtask

  // one CLK period from its rising edge; PD set to v1 at a1 and to v2 at a2
  // ps after that edge (a1 < a2), each in the half it falls in
  task automatic period(input int a1 = -1, input logic v1 = 0, input int a2 = -1, input logic v2 = 0);
    hold(1'b1, H, (a1 >= 0 && a1 < H) ? a1 : -1, v1, (a2 >= 0 && a2 < H) ? a2 : -1, v2);
    hold(1'b0, T - H, a1 >= H ? a1 - H : -1, v1, a2 >= H ? a2 - H : -1, v2);
  endtask

  task automatic cycles(input int n);
    repeat (n) period();
  endtask

  // PD rises a ps after the next rising CLK edge, stays high through n more
  // rising edges and falls b ps after the last of them (n = 0: the same
  // period, b > a)
  task automatic pd_pulse(input int a, input int n, input int b);
    if (n == 0) period(a, 1'b1, b, 1'b0);
    else begin
      period(a, 1'b1);
      cycles(n - 1);
      period(b, 1'b0);
    end
  endtask

  // after a release: run to one period past READY's edge, and see READY up
  task automatic wake();
    episodes++;
    cycles(2 + N_WAKE + 1);
    if (dut_ready !== 1'b1 || dut_rst !== 1'b0)
      fail($sformatf("READY not up %0d rising edges after the release", 2 + N_WAKE + 1));
  endtask

  function automatic int rnd(input int lo, input int hi);  // uniform in [lo, hi], ps
    return lo + int'($urandom(seed) % (hi - lo + 1));
  endfunction

  // a time within a period for a PD event, at least GUARD from both CLK edges
  function automatic int rnd_phase();
    int a;
    a = rnd(GUARD, T - GUARD);
    if (a > H - GUARD && a < H + GUARD) a = H + GUARD;
    return a;
  endfunction

  int release_phases[7] = '{GUARD, 1000, H - GUARD, H, H + GUARD, T - 1000, T - GUARD};
  int short_pulses[5] = '{20, 1000, 10000, 100000, H};  // 20 ps to half a period

  initial begin : stimulus
    int k, n, mode;
    int a, b, len;

    // power-up: PD unknown, then high (the interface rule), CLK low and
    // stopped for 1 us, then three periods with PD high: nothing counts
    #20000;
    started = 1;
    pd = 1'b1;
    hold(1'b0, 1000000);
    cycles(3);

    // 1. release with the clock running, at phases close to both edges,
    // each after READY and a PD pulse of two periods
    period(release_phases[0], 1'b0);
    wake();
    foreach (release_phases[i]) begin
      pd_pulse(rnd_phase(), 2, release_phases[i]);
      wake();
    end

    // 2. release with the clock stopped low: PD rises after READY, the clock
    // stops n periods later, PD falls a ps into the stop, and the clock
    // restarts len ps into it
    foreach (short_pulses[i]) begin
      n = i;
      a = rnd(GUARD, 50000 * (i + 1));
      len = a + rnd(GUARD, 2000000 * (i + 1));
      period(rnd_phase(), 1'b1);
      cycles(n);
      hold(1'b0, len, a, 1'b0);
      wake();
    end
    // PD raised and released with the clock stopped after READY (no clock at all in power-down)
    for (int i = 0; i < 4; i++) begin
      a = rnd(GUARD, 500000);
      b = a + (i == 0 ? 20 : rnd(20, 3000000));
      hold(1'b0, b + (i == 1 ? GUARD : rnd(GUARD, 2000000)), a, 1'b1, b, 1'b0);
      wake();
    end

    // 3. release with the clock stopped high: a rising edge with PD high,
    // CLK stays high, PD falls a ps after that edge, CLK falls and runs on
    for (int i = 0; i < 4; i++) begin
      period(rnd_phase(), 1'b1);
      a = (i == 0) ? GUARD : rnd(GUARD, 3000000);
      hold(1'b1, a + rnd(H, 3000000), a, 1'b0);
      hold(1'b0, H);
      wake();
    end
    // PD raised and released while CLK is stopped high after READY
    for (int i = 0; i < 2; i++) begin
      a = rnd(GUARD, 500000);
      b = a + rnd(20, 1000000);
      hold(1'b1, b + rnd(GUARD, 1000000), a, 1'b1, b, 1'b0);
      hold(1'b0, H);
      wake();
    end

    // 4. PD during the synchroniser and the count: PD rises a ps after the
    // k-th rising edge after the release (k = 0: in the release's own
    // period), for short and long pulses
    foreach (short_pulses[j]) begin
      for (k = 0; k <= 2 + N_WAKE; k++) begin
        if (k > 5 && k < N_WAKE && k != N_WAKE / 2) continue;
        period(rnd_phase(), 1'b1);
        b = rnd(GUARD, H - GUARD);
        if (k == 0) begin
          a = b + rnd(20, H - 20);
          period(b, 1'b0, a, 1'b1);
        end else begin
          period(b, 1'b0);
          cycles(k - 1);
          a = rnd_phase();
          if (a + short_pulses[j] < T - GUARD) period(a, 1'b1, a + short_pulses[j], 1'b0);
          else pd_pulse(a, 1, rnd_phase());
          wake();
          continue;
        end
        // k = 0: PD is high again; release it a ps after the next edge
        period(rnd_phase(), 1'b0);
        wake();
      end
    end
    // PD just before and just after the edge that raises READY: 10 ps before
    // it READY stays low; 10 ps after it READY rises and falls again
    period(rnd_phase(), 1'b1);
    period(rnd_phase(), 1'b0);
    cycles(2 + N_WAKE - 2);
    pd_pulse(T - GUARD, 1, rnd_phase());
    wake();
    period(rnd_phase(), 1'b1);
    period(rnd_phase(), 1'b0);
    cycles(2 + N_WAKE - 1);
    pd_pulse(GUARD, 0, 2000);
    wake();

    // 5. PD pulses after READY: short ones inside a period, one across a
    // falling edge, one across a rising edge, long ones
    foreach (short_pulses[i]) begin
      a = rnd(GUARD, H - short_pulses[i] / 2);
      pd_pulse(a, 0, a + short_pulses[i]);
      wake();
    end
    pd_pulse(H - 5000, 0, H + 5000);
    wake();
    pd_pulse(T - 5000, 1, 5000);
    wake();
    pd_pulse(rnd_phase(), 10, rnd_phase());
    wake();
    pd_pulse(rnd_phase(), 50, rnd_phase());
    wake();

    // 6. random episodes: PD rises k rising edges after the last release
    // (during the synchroniser, the count, or after READY), stays high 20 ps
    // to 5 periods, and is released with the clock running, stopped low or
    // stopped high
    repeat (RANDOM_EPISODES) begin
      mode = $urandom(seed) % 3;
      n = $urandom(seed) % 6;
      a = rnd(GUARD, H);
      case (mode)
        0: begin  // the clock runs
          if (n == 0) pd_pulse(a, 0, a + rnd(20, T - GUARD - a));
          else pd_pulse(a, n, rnd_phase());
        end
        1: begin  // the clock stops low n periods after PD rose
          period(a, 1'b1);
          cycles(n);
          b = rnd(GUARD, 3000000);
          hold(1'b0, b + rnd(GUARD, 3000000), b, 1'b0);
        end
        default: begin  // the clock stops high after n periods
          period(a, 1'b1);
          cycles(n);
          b = rnd(GUARD, 3000000);
          hold(1'b1, b + rnd(GUARD, 3000000), b, 1'b0);
          hold(1'b0, H);
        end
      endcase
      k = $urandom(seed) % (2 + N_WAKE + 4);
      if (k > 2 + N_WAKE) wake();
      else cycles(k);
    end
    wake();

    #1;
    $display("seq_tb: %0d wake-ups, %0d samples, %0d rising CLK edges, N_WAKE %0d", episodes, checks, total_edges,
             N_WAKE);
    $display("failures = %0d", failures);
    $finish(0);
  end
endmodule
