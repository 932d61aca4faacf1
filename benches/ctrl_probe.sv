// ctrl_probe: the command bench's look inside lawsaw_ctrl (Icarus only, a second top beside
// ctrl_tb; signoff's own bench runs ctrl_tb alone, which reads ports only).
//
// It reads the registers through the kit cells' Verilog models (their inner nets delayed_D,
// delayed_CLK, delayed_GATE_N and delayed_RESET_B) and checks:
//   step   the count's low stages (q[7:0]) move by at most one, modulo 256, between two falls of
//          clk_raw (runts included), the terminal stage q[8] only sets, and the count restarts
//          from zero after a clear
//   close  en_analog falls only while the gate latch is closed
//   held   with +test=por or +test=states, 0.6 ns into each low pulse of por_n of 0.6 ns or more
//          (and at time zero): the READY flop and the gate latch forced to hold READY and the gate
//          high, ready stays low and clk high (CLK low) with clk_raw high and with it low: por_n's
//          own gates after the registers (design review RV11, RV20), whatever state they hold
// With +test=states it forces a state of the twelve registers (q[8:0], sync1, ready_q, gate) at each
// fall of por_n, the next state each time, by clocking each cell with its reset held off inside the
// model; the cell then sees por_n low again, and a register that por_n does not clear keeps it.
// At the end it prints probe_checks, probe_failures and probe_states.
`timescale 1ns / 1ps

module ctrl_probe;
  int n_checks = 0, n_fail = 0, n_states = 0;

  task automatic check(input bit ok, input string what);
    n_checks++;
    if (!ok) begin
      n_fail++;
      if (n_fail <= 30) $display("PROBE FAIL t=%0.3f ns %s", $realtime, what);
    end
  endtask

  // step
  logic [8:0] prev = 0;
  bit cleared = 1;
  always @(negedge ctrl_tb.dut.clr_n) cleared = 1;
  always @(negedge ctrl_tb.osc) begin
    if (ctrl_tb.dut.clr_n !== 1'b1) cleared = 1;
    else begin
      if (cleared) check(ctrl_tb.dut.q <= 1, "step: count not restarted after a clear");
      else
        check((ctrl_tb.dut.q[7:0] == prev[7:0] || ctrl_tb.dut.q[7:0] == prev[7:0] + 8'd1)
              && ctrl_tb.dut.q[8] >= prev[8],
              $sformatf("step: count moved from %0d to %0d", prev, ctrl_tb.dut.q));
      cleared = 0;
    end
    prev = ctrl_tb.dut.q;
  end

  // close
  always @(negedge ctrl_tb.en_analog)
    if ($realtime > 0) check(ctrl_tb.dut.gate === 1'b0, "close: en_analog fell with the gate open");

  // held: the registers' outputs forced high (the state a register may wake in while the supply
  // is too low for its clear to win), then clk_raw forced high and low in turn; everything is
  // released after 3 ps, before the states run's forcing at the next pulse. Its forced edges
  // clock no register: por_n is low.
  task automatic held_check;
    force ctrl_tb.dut.ready_q = 1'b1;
    force ctrl_tb.dut.ready_qn = 1'b0;
    force ctrl_tb.dut.gate = 1'b1;
    force ctrl_tb.clk_raw = 1'b1;
    #0.001;
    check(ctrl_tb.ready === 1'b0, "held: READY high while por_n is low (READY flop forced high)");
    check(ctrl_tb.clk === 1'b1, "held: CLK high while por_n is low (gate forced open, clk_raw high)");
    force ctrl_tb.clk_raw = 1'b0;
    #0.001;
    check(ctrl_tb.ready === 1'b0, "held: READY high while por_n is low (READY flop forced high)");
    check(ctrl_tb.clk === 1'b1, "held: CLK high while por_n is low (gate forced open, clk_raw low)");
    release ctrl_tb.clk_raw;
    release ctrl_tb.dut.ready_q;
    release ctrl_tb.dut.ready_qn;
    release ctrl_tb.dut.gate;
    #0.001;
  endtask

  initial
    if ($test$plusargs("test=por") || $test$plusargs("test=states")) begin
      #0.6;
      if (ctrl_tb.por_req === 1'b0) held_check();
      forever begin
        @(negedge ctrl_tb.por_req);
        #0.6;
        if (ctrl_tb.por_req === 1'b0) held_check();
      end
    end

  // states: set through the nets around each cell (Icarus joins a cell's inner nets with its
  // ports, so the cells' own nets cannot be forced alone). One clk_raw edge after por_n falls, with
  // 0.3 ns before the next: por_n is forced high (every clear off), clk_raw low with the gate
  // latch's D at its bit, then clk_raw high with the D of u_cnt0, u_sync1 and u_ready at theirs;
  // then each ripple stage in turn is clocked through its clock net (rclk) with its own Q_N
  // (its D) forced. Everything is released, clk_raw to the oscillator and por_n to the bench's low.
`define PROBE_FORCE(NET, V) if (V) force NET = 1'b1; else force NET = 1'b0;
`define PROBE_STAGE(I, DNET) \
  force ctrl_tb.dut.rclk[I] = 1'b0; `PROBE_FORCE(DNET, st[I]) \
  #0.001 force ctrl_tb.dut.rclk[I] = 1'b1; \
  #0.001 release ctrl_tb.dut.rclk[I]; release DNET; #0.001;

  logic [11:0] st;
  initial
    if ($test$plusargs("test=states"))
      forever begin
        @(negedge ctrl_tb.por_req);
        @(ctrl_tb.osc);
        #0.01;
        st = n_states[11:0];
        force ctrl_tb.por_n = 1'b1;
        force ctrl_tb.clk_raw = 1'b0;
        `PROBE_FORCE(ctrl_tb.dut.ready_q, st[11])
        #0.001 `PROBE_FORCE(ctrl_tb.dut.qn[0], st[0])
        `PROBE_FORCE(ctrl_tb.dut.q[8], st[9])
        `PROBE_FORCE(ctrl_tb.dut.sync1, st[10])
        #0.001 force ctrl_tb.clk_raw = 1'b1;
        #0.001 release ctrl_tb.dut.qn[0]; release ctrl_tb.dut.q[8]; release ctrl_tb.dut.sync1;
        release ctrl_tb.dut.ready_q;
        #0.001;
        `PROBE_STAGE(1, ctrl_tb.dut.qn[1])
        `PROBE_STAGE(2, ctrl_tb.dut.qn[2])
        `PROBE_STAGE(3, ctrl_tb.dut.qn[3])
        `PROBE_STAGE(4, ctrl_tb.dut.qn[4])
        `PROBE_STAGE(5, ctrl_tb.dut.qn[5])
        `PROBE_STAGE(6, ctrl_tb.dut.qn[6])
        `PROBE_STAGE(7, ctrl_tb.dut.qn[7])
        `PROBE_STAGE(8, ctrl_tb.dut.hi)
        if ({ctrl_tb.dut.gate, ctrl_tb.dut.ready_q, ctrl_tb.dut.sync1, ctrl_tb.dut.q} !== st)
          check(0, $sformatf("states: state %0d not set (%b)", st,
                             {ctrl_tb.dut.gate, ctrl_tb.dut.ready_q, ctrl_tb.dut.sync1, ctrl_tb.dut.q}));
        release ctrl_tb.clk_raw;
        release ctrl_tb.por_n;
        n_states++;
      end

  final begin
    $display("probe_checks = %0d", n_checks);
    $display("probe_failures = %0d", n_fail);
    $display("probe_states = %0d", n_states);
  end
endmodule
