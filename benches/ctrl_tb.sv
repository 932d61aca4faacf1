// ctrl_tb: function bench of lawsaw_ctrl (the architecture, Logic; design review DR7, DR8, RR4).
//
// Ports only: it reads no signal inside the logic, so signoff's bench (Verilator) and the command
// bench (Icarus, benches/ctrl_bench.py, with benches/ctrl_probe.sv beside it) run the same file.
// One run a test, chosen by +test=NAME:
//   phase   EN falls at every phase of clk_raw: 70 offsets over one period after a rising edge
//   glitch  EN pulses high while off and while closing, and low while running and while counting
//           (0.02 to 10 ns; a low pulse under 0.2 ns, the clears' minimum width, restarts nothing)
//   runt    runts on clk_raw during the count: cut high phases and extra pulses in a low phase
//   por     por_n held low from time zero (registers unknown), then pulses at every phase, with
//           EN high (open and counting) and EN low
//   states  por_n pulses with EN high, +states=N of them (the probe forces the registers' states)
// +period_ns=P sets clk_raw's period (default 0.713 ns, 1.402 GHz); its high time is P/2.
//
// A model of the analog stands in for the oscillator: clk_raw starts 20 ns after en_analog rises,
// and stops high (the squarer's stage-2 output with the enable low) at the end of the cycle in
// which en_analog is seen low. CLK is the top's output inverter after the logic: clk_top = ~clk.
//
// Checks (each counted; failures print and count):
//   wait     READY rises only after 256 clk_raw rising edges since EN rose and since por_n rose;
//            READY is high again by 260 edges (258 by design) after the last rise of EN and of
//            por_n. A low pulse of EN under 0.2 ns (the clears' minimum width) restarts no wait.
//   falls    READY is low from the third edge after EN falls until the count is done again, and
//            READY and CLK are low whenever por_n is low; en_analog follows EN high, and is low by
//            the fourth edge after EN fell
//   gated    each CLK rise comes with a clk_raw rise, while READY was high in the low phase before
//            (when the gate latch was open) and en_analog is high; each CLK fall with a clk_raw fall,
//            after at least the clk_raw high time: whole cycles only. A pulse that por_n cuts is not
//            counted (the supply detector says the supply is not valid then)
//   off      en_analog falls only while CLK is low and READY is low
//   known    en_analog, clk and ready are never unknown once time has passed zero
// The bench ends with ctrl_checks = N and ctrl_failures = N, then BENCH PASS or BENCH FAIL.
`timescale 1ns / 1ps

module ctrl_tb;
  logic en, osc, por_req;     // what the bench drives: EN, the oscillator, the reset
  wire  clk_raw = osc;         // nets, so that a probe's force on them ends at the bench's value
  wire  por_n = por_req;
  wire  en_analog, clk, ready;
  wire  clk_top = ~clk;        // CLK after the top's output inverter

  lawsaw_ctrl dut (
      .en(en),
      .clk_raw(clk_raw),
      .por_n(por_n),
      .en_analog(en_analog),
      .clk(clk),
      .ready(ready)
  );

  // --- settings ---
  real T = 0.713;           // clk_raw period, ns
  real t_start = 20.0;      // oscillator start-up after en_analog rises, ns
  int  runt_every = 0;      // a runt every N oscillator cycles (0: none)
  int  runt_until = 0;      // runts only in the first N cycles (during the count)
  int  runt_mode = 0;       // 0: cut high phase; 1: an extra pulse in the low phase
  real runt_w = 0.1;        // runt width, ns
  int  n_states = 4096;
  string test;

  // --- the oscillator model ---
  int osc_cycles;
  initial begin
    osc = 1'b1;
    forever begin
      wait (en_analog === 1'b1);
      #(t_start);
      osc_cycles = 0;
      while (en_analog === 1'b1) begin
        osc_cycles++;
        if (runt_every > 0 && osc_cycles <= runt_until && osc_cycles % runt_every == 0) begin
          if (runt_mode == 0) begin
            osc = 1'b0; #(T / 2);
            osc = 1'b1; #(runt_w);
            osc = 1'b0; #(T / 2 - runt_w);
          end else begin
            osc = 1'b0; #(T / 4 - runt_w / 2);
            osc = 1'b1; #(runt_w);
            osc = 1'b0; #(T / 4 - runt_w / 2);
            osc = 1'b1; #(T / 2);
          end
        end else begin
          osc = 1'b0; #(T / 2);
          osc = 1'b1; #(T / 2);
        end
      end
      osc = 1'b1;
    end
  end

  // --- counters of clk_raw rising edges ---
  int  n_en = 0, n_en_any = 0, n_fall = 0, n_por = 0;   // n_en_any: since any rise of EN
  bit  fall_seen = 0;
  always @(posedge osc) begin
    n_en++;
    n_en_any++;
    n_fall++;
    n_por++;
  end
  // A low pulse of EN narrower than the clears' minimum pulse width (RESET_B of the kit's flop:
  // 0.08 ns fast to 0.17 ns slow in its Liberty) need not clear the count: it restarts no wait
  // and starts no closing, so the wait and falls checks keep their counts across it.
  localparam real T_CLEAR = 0.2;
  realtime t_en_fall = -1;
  int  n_fall_before = 0;
  bit  fall_seen_before = 0;
  always @(negedge en) begin
    t_en_fall = $realtime;
    n_fall_before = n_fall;
    fall_seen_before = fall_seen;
    n_fall = 0;
    fall_seen = 1;
  end
  always @(posedge en) n_en_any = 0;
  always @(posedge en)
    if (t_en_fall < 0 || $realtime - t_en_fall >= T_CLEAR) n_en = 0;
    else begin
      n_fall = n_fall_before + n_fall;
      fall_seen = fall_seen_before;
    end
  always @(posedge por_req) n_por = 0;

  // --- checks ---
  int n_checks = 0, n_fail = 0;
  task automatic check(input bit ok, input string what);
    n_checks++;
    if (!ok) begin
      n_fail++;
      if (n_fail <= 30)
        $display("FAIL t=%0.3f ns %s (n_en=%0d n_fall=%0d n_por=%0d en=%b por_n=%b ready=%b clk_top=%b en_analog=%b)",
                 $realtime, what, n_en, n_fall, n_por, en, por_n, ready, clk_top, en_analog);
    end
  endtask

  // wait
  always @(posedge ready)
    if ($realtime > 0 && por_req === 1'b1) check(n_en >= 256 && n_por >= 256, "wait: READY rose before 256 edges");

  // falls, known, liveness: read in each low phase (nothing in the logic changes there)
  bit ready_at_low = 0;
  always @(negedge osc) begin   // the oscillator's edges (not a probe's forced ones)
    ready_at_low <= ready;
    #0.001;
    check(!$isunknown(en_analog) && !$isunknown(clk) && !$isunknown(ready), "known: an output is unknown");
    if (por_req === 1'b0) check(ready === 1'b0, "falls: READY high while por_n is low");
    if (fall_seen && n_fall >= 3 && (en === 1'b0 || n_en < 256))
      check(ready === 1'b0, "falls: READY high after EN fell");
    if (en === 1'b1) check(en_analog === 1'b1, "falls: en_analog low while EN is high");
    if (en === 1'b0 && fall_seen && n_fall >= 4)
      check(en_analog === 1'b0, "falls: en_analog still high 4 edges after EN fell");
    if (en === 1'b1 && por_req === 1'b1 && n_en_any >= 260 && n_por >= 260)
      check(ready === 1'b1, "wait: READY not high 260 edges after EN and por_n rose");
  end

  // por_n low clears READY and the gate at once: read a quarter period into each high phase
  always @(posedge osc) begin
    #(T / 4);
    if (por_req === 1'b0) begin
      check(clk_top === 1'b0, "falls: CLK high while por_n is low");
      check(ready === 1'b0, "falls: READY high while por_n is low");
    end
  end

  // gated: whole cycles only (read 1 ps after each CLK edge, so that clk_raw's edge at the same
  // instant has been recorded)
  realtime t_raw_rise = -1, t_raw_fall = -1, t_clk_rise = -1, t_edge;
  bit por_cut = 0;
  always @(posedge clk_raw) t_raw_rise = $realtime;
  always @(negedge clk_raw) t_raw_fall = $realtime;
  always @(negedge por_req) por_cut = 1;
  logic clk_prev = 1'bx;
  always @(clk_top) begin
    t_edge = $realtime;
    if (clk_prev === 1'b0 && clk_top === 1'b1) begin
      clk_prev = clk_top;
      t_clk_rise = t_edge;
      por_cut = (por_req !== 1'b1);
      #0.001;
      if (!por_cut) begin
        check(t_raw_rise == t_edge, "gated: CLK rose without a clk_raw rise");
        check(ready_at_low === 1'b1, "gated: CLK pulse while READY was low");
        check(en_analog === 1'b1, "gated: CLK pulse with en_analog low");
      end
    end else if (clk_prev === 1'b1 && clk_top === 1'b0) begin
      clk_prev = clk_top;
      #0.001;
      if (!por_cut) begin
        check(t_raw_fall == t_edge, "gated: CLK fell without a clk_raw fall");
        check(t_edge - t_clk_rise >= T / 2 - 0.001, "gated: CLK pulse shorter than the clk_raw high time");
      end
    end else begin
      clk_prev = clk_top;
      if (t_edge > 0) check(!$isunknown(clk_top), "known: CLK unknown");
    end
  end

  // off
  always @(negedge en_analog)
    if ($realtime > 0) begin
      check(clk_top === 1'b0, "off: en_analog fell while CLK was high");
      check(ready === 1'b0, "off: en_analog fell while READY was high");
    end

  // --- stimulus ---
  task automatic cycles(input int n);
    #(n * T);
  endtask

  task automatic start_and_wait;  // EN high, oscillator starts, READY and CLK come
    en = 1'b1;
    #(t_start);
    cycles(300);
  endtask

  task automatic stop_and_wait;   // EN low, the gate closes, the analog stops
    en = 1'b0;
    cycles(20);
  endtask

  int NPH = 70;
  real widths[] = '{0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.1, 1.6, 3.0, 10.0};
  real rwidths[] = '{0.01, 0.03, 0.06, 0.1, 0.15, 0.2, 0.25, 0.3};

  initial begin
    en = 1'b0;
    por_req = 1'b0;
    void'($value$plusargs("period_ns=%f", T));
    void'($value$plusargs("states=%d", n_states));
    if (!$value$plusargs("test=%s", test)) test = "phase";
    $display("ctrl_tb: test %s, clk_raw period %0.4f ns", test, T);
    if (test == "por" || test == "states") begin
      // por_n low from time zero with EN high: the registers start unknown, the oscillator runs
      en = 1'b1;
      #(t_start + 10.0);
      por_req = 1'b1;
      cycles(300);
    end else begin
      #5 por_req = 1'b1;
      #5;
    end
    if (test == "phase") begin
        for (int k = 0; k < NPH; k++) begin
          start_and_wait();
          @(posedge clk_raw);
          #(k * T / NPH);
          stop_and_wait();
        end
    end else if (test == "glitch") begin
        // high pulses while off (the longer ones start the oscillator and part of the count)
        foreach (widths[i]) begin
          en = 1'b1; #(widths[i]); en = 1'b0; cycles(60);
        end
        en = 1'b1; #(t_start + 30.0); en = 1'b0; cycles(60);
        en = 1'b1; #(t_start + 150.0); en = 1'b0; cycles(60);
        // a high pulse while the gate is closing, at each of 7 delays after EN fell
        for (int d = 0; d < 7; d++)
          foreach (widths[i]) if (widths[i] < 1.0) begin
            start_and_wait();
            @(posedge clk_raw);
            #(0.3);
            en = 1'b0; #(0.2 + d * T / 7); en = 1'b1; #(widths[i]); en = 1'b0;
            cycles(20);
          end
        // low pulses while running (READY high), at 7 phases, and while counting
        start_and_wait();
        for (int p = 0; p < 7; p++)
          foreach (widths[i]) begin
            @(posedge clk_raw);
            #(p * T / 7);
            en = 1'b0; #(widths[i]); en = 1'b1;
            cycles(300);
          end
        foreach (widths[i]) begin
          stop_and_wait();
          en = 1'b1; #(t_start); cycles(100);
          @(posedge clk_raw);
          #(i * T / 12);
          en = 1'b0; #(widths[i]); en = 1'b1;
          cycles(300);
        end
        stop_and_wait();
    end else if (test == "runt") begin
        for (int m = 0; m < 2; m++)
          foreach (rwidths[i]) begin
            runt_mode = m; runt_w = rwidths[i]; runt_every = 3; runt_until = 150;
            start_and_wait();
            stop_and_wait();
          end
        runt_every = 0;
    end else if (test == "por") begin
        for (int k = 0; k < 14; k++) begin   // open: por_n pulses at 14 phases, short and long
          @(posedge clk_raw); #(k * T / 14); por_req = 1'b0; #(k % 2 ? 0.1 : 3.0); por_req = 1'b1;
          cycles(300);
        end
        for (int k = 0; k < 14; k++) begin   // counting
          cycles(100);
          @(posedge clk_raw); #(k * T / 14); por_req = 1'b0; #(k % 2 ? 0.1 : 3.0); por_req = 1'b1;
          cycles(300);
        end
        stop_and_wait();
        por_req = 1'b0; #3.0; por_req = 1'b1; #3.0;  // with EN low
        start_and_wait();
        stop_and_wait();
    end else if (test == "states") begin
        for (int s = 0; s < n_states; s++) begin
          @(posedge clk_raw); #((s % 7) * T / 7); por_req = 1'b0; #(1.0); por_req = 1'b1;
          cycles(262);
        end
        stop_and_wait();
    end else begin
      $display("ctrl_tb: unknown test %s", test);
      n_fail++;
    end
    $display("ctrl_checks = %0d", n_checks);
    $display("ctrl_failures = %0d", n_fail);
    if (n_fail == 0 && n_checks > 0) $display("BENCH PASS");
    else $display("BENCH FAIL");
    $finish;
  end

  // watchdog: simulated time, by count
  initial begin
    #(4_000_000.0);
    $display("ctrl_failures = %0d", n_fail + 1);
    $display("BENCH FAIL watchdog");
    $finish;
  end
endmodule
