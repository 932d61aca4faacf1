# lawsaw_ctrl: what the control logic must do (not built yet)

The control logic comes in a later issue (the architecture, Logic). Until it exists CLK is the
squarer's output gated by the analog enable, and every row, case and fault of the logic stands in
`signoff/pending`. Its description, with the rules that the reviews added:

- Ports: en, clk_raw (the squarer's output), en_analog (to the bias block), clk, ready; and a
  power-on reset input from a supply detector (second review, case R2.1).
- After EN rises, 256 cycles of CLK_RAW (about 180 ns) set READY and open a latch-based clock gate
  that passes CLK in whole cycles only (DR7: the osc run then lasts 1.2 us and frequency and duty
  are read on CLK after READY).
- **Power-on reset (R2.1).** With EN tied to VDD the supply ramp is the only start: a power-on reset,
  released once VDD is valid, clears READY, the gate latch and the count, so READY and CLK stay low
  for the 256 cycles after every power-up. Tested with supply ramps with EN high and with the
  registers forced to each initial state.
- **Ripple counter (R2.2).** The count is a ripple counter: CLK_RAW clocks only the first flop and
  each later flop is clocked by the one before. A start-up runt can then move the count by at most
  one step, never skip most of the wait as a partly clocked LFSR can. It has no lock-up state (DR8)
  and no carry chain at 1.4 GHz. Tested at transistor level with runts near the flops' minimum width.
- When EN falls, the gate closes in a low phase of CLK_RAW and only then is the analog disabled (at
  once if the gate is already closed): no runt reaches the counter (DR8).
