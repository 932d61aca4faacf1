# lawsaw_ctrl: the control logic

`rtl/lawsaw_ctrl.sv` (the architecture, Logic) owns the analog enable, the READY count and the clock
gate. Its sequential and clock-path cells are the kit's standard cells, instantiated by name, so
that the ripple structure is the one written and the flow's constraints can name each stage.

State: built, through its flow (`make ctrl`) and signed off alone (`signoff run
signoff/lawsaw_ctrl.toml`: function bench, timing at 0.70 ns, DRC, LVS). In the top `lawsaw` it
runs as the flow's own netlist with its supplies (write_cdl, made readable for ngspice by
tools/ctrl_netlist.py) on the kit's standard-cell SPICE, with the power-on reset
(cells/lawsaw_por.sp) on por_n: every loop bench simulates it at transistor level.

```
 en ----+------------------------------------------------------------+-- OR -- en_analog
        |                                                             |
 por_n -+- AND -- clr_n: count clears                                 |
        |                                                             |
 clk_raw -> u_cnt0 -> inv -> u_cnt1 -> ... -> inv -> u_cnt8 (q[8], sticky)
        |                                              |
        +--> u_sync1 <---------------------------------+   (por_n clears u_sync1, u_ready, u_gate)
        +--> u_ready <-- u_sync1       Q_N -- NOR(Q_N, NOT por_n) = Q AND por_n -------> ready
        +--> u_gate (latch, open while clk_raw is low) <-- u_ready's Q
        +--> NAND(clk_raw, gate AND por_n) ---------------------------------> clk
```

- **Ports.** en (the enable pin), clk_raw (the squarer's clock before its output inverter), por_n
  (active-low power-on reset from the supply detector; second review, case R2.1), en_analog (to the
  bias block), clk (to the squarer's output inverter, which drives the counter), ready.
- **Polarity of clk.** clk = NAND(clk_raw, gate AND por_n): the gated clk_raw inverted, high while
  the gate is closed or por_n is low. The squarer's output driver after it (kept at the top level
  for the 50 fF load, RR5) makes CLK = clk_raw AND gate AND por_n, low while the gate is closed,
  while EN is low and while por_n is low.
- **READY after 256 cycles (DR7).** After EN rises (or por_n releases with EN high) the count runs
  on clk_raw; its terminal bit q[8] sets at the 256th rising edge and stays set. It reaches READY
  through two clk_raw flops (u_sync1, u_ready), since a ripple counter's last bit settles
  nanoseconds after its clock edge at any phase (RR4): READY rises at the 258th edge, and the first
  CLK pulse is the 259th cycle (about 185 ns at 1.402 GHz). With the gate in place the osc run lasts
  1.2 us, with frequency and duty read on CLK after READY.
- **Ripple counter (R2.2).** clk_raw clocks only the first flop; each later flop is clocked by the
  previous one's Q through an inverter and toggles (D = its own Q_N). A start-up runt reaches one
  flop and moves the count by at most one; there is no lock-up state (DR8) and no carry chain at
  1.4 GHz. The eight low stages keep running after READY (only the terminal bit holds), which keeps
  the only full-rate path a flop's Q_N into its own D.
- **Power-on reset (R2.1, RR4).** por_n clears every register: the nine count flops (with en: the
  count is held cleared while EN is low), the two synchroniser flops and the gate latch. READY and
  CLK are low while por_n is low and for the 256 cycles after it releases.
- **READY and CLK qualified by por_n (design review RV11, RV20).** During the supply ramp a flop's
  clear wins over the state it woke in only once the supply is high enough, and until then its
  output follows that state: READY reached 55% of the supply for under a nanosecond in the osc
  bench's ramp. So por_n also gates both outputs after the registers, and they are low whenever
  por_n is, whatever state the registers hold. READY is u_ready_por = NOR(Q_N, NOT por_n), a
  nor2b on the READY flop's Q_N (Q AND por_n; one stage from the flop's earlier output, so READY
  keeps its 0.10 ns output budget at the slow corner, which an and2 after Q missed by 0.06 ns).
  The clock's gate is u_gate_por = gate AND por_n into the clock NAND's gate input: clk_raw's
  path to clk stays the one nand2 for which the squarer's first output inverter is sized, where a
  nand3 would put a third NMOS in series in clk's fall and move CLK's duty. The gate latch still
  takes the READY flop's own Q, and en_analog the latch's output. Both gates are redundant in a
  logic simulation (the clears act at once there), so a por_n stuck high at either is no failure
  of ctrl_tb; the command bench's probe forces the registers high while por_n is low to check
  them (below), and the ramp bench shows them at transistor level.
- **Clock gate (DR7, DR8).** A latch (u_gate) transparent while clk_raw is low takes READY; clk is
  NAND(clk_raw, gate). The gate closes in a low phase of clk_raw. It opens after clk_raw has risen at
  some corners, because the latch and the and2 after it take longer than the low phase, so the
  first CLK pulse after READY is cut short there.
- **EN falling (DR8).** EN low clears the count; q[8] falls, and READY falls two clk_raw edges later
  through the same synchroniser, on an edge and never in mid-phase. The gate then closes in the next
  low phase, and only then is the analog disabled: en_analog = en OR gate, combinational (RR5), so
  it falls once the gate is closed (at once if it is already closed) and no bench's operating point
  hangs on a latch's state. The oscillator keeps running until the gate is closed; if clk_raw stopped
  with the gate open, en_analog would stay high until por_n.
- **Limits of the function.** A pulse on EN or por_n narrower than the clears' minimum width (RESET_B
  of the kit's flop: 0.08 to 0.17 ns in its Liberty) may clear part of the count. The function bench
  applies such pulses and holds them only to the safety checks (whole CLK cycles, order of the
  enable), not to a restarted wait.

## Bench and flow

- `benches/ctrl_tb.sv` is the function bench (ports only): EN falling at 70 phases of one clk_raw
  period, EN pulses high and low of 0.02 to 10 ns, runts on clk_raw during the count, por_n from time
  zero and in pulses at 14 phases. `benches/ctrl_bench.py` runs it with Icarus on the kit's cell
  models, with `benches/ctrl_probe.sv` beside it (the count's steps, the gate at en_analog's fall,
  each of the 4096 states of the twelve registers forced before a power-on reset, and READY low
  and CLK shut while por_n is low with the READY flop and the gate latch forced high), and prints
  `ctrl_failures`, `ctrl_checks` and `ctrl_states`.
- `flow/` is the OpenROAD-flow-scripts configuration (platform ihp-sg13g2, clk_raw at 0.70 ns,
  repaired at the slow and fast corners); its SDC times each ripple stage by a generated clock on its
  inverter, bounds q[8] into the synchroniser and the asynchronous en and por_n (to the clears, to
  ready and through the gate to clk) by set_max_delay, and leaves no endpoint unconstrained. The flow writes its netlist with supplies (`write_cdl` against
  the kit's standard-cell CDL) as `build/flow/results/ihp-sg13g2/lawsaw_ctrl/base/6_final.cdl`.
- `signoff/lawsaw_ctrl.toml` (kind block) judges the bench (Verilator), gate simulation, mutants,
  equivalence, timing at the kit's three corners, DRC and LVS of the flow's GDS.
