# lawsaw review table

Each finding of the plan review (DR1 to DR9) and of later reviews, with the test or run that shows
it handled and where that run's output is read. "Sign-off run" is `signoff run signoff/lawsaw.toml`
(CI's, through `make test`); its figures are in `build/signoff/lawsaw/report.json` and each run's
`run.log` (the deck) and `post.log` (its post script) under `build/signoff/lawsaw/spec/BENCH/CORNER[_sample_N]/`. A finding whose run does not
pass yet says so and stands in `signoff/pending`.

## Plan review

| finding | handled by | run that shows it | where it is read | state |
|---|---|---|---|---|
| DR1 XIN's bias point charges the resonator's 32.3 pF | the preamp's input is AC-coupled (150 fF to each gate of the first inverter) and XIN is held at VSS by RHOLD (rhigh, about 300 kohm) | `settle` at every corner, with the resonator on XIN and the coupling nodes `xpre.gn1`.. listed; `osc` start-up at slow_cold | `settle_ns` and the `# slowest_node` line in settle's post.log; `startup_ns` in osc's post.log | see the README's table (bias_settling, startup) |
| DR2 the self-biased inverters starve at slow_cold | split-gate inverters: each gate AC-coupled and biased by its own feedback divider, about 0.3 V more overdrive than at the trip point (design notes); triode NMOS footers, 3x each inverter's NMOS, never a current limiter | `loopgain` at tt and slow_cold: its per-stage table (stage1..stage3 are the inverters) | `stage1_gain_db`, `stage1_lag_deg` ... in loopgain's run.log at tt and slow_cold | handled: about 10, 10 and 16 dB for the three inverters at slow_cold (the first cut's plain inverters gave -1.5 to 2 dB there) |
| DR3 the driver's input is more than a small stage can drive | the driver's gm (about 21 mS) and input capacitance (about 0.2 pF) derived in its file; the stage before it at 1.5 mA with a 450 ohm load | `loopgain` at tt: per-stage table | `stage6_*` (the stage before the driver) and `stage7_*` (the driver) in loopgain's post.log at tt | handled at tt: see the README's table |
| DR4 the phase and settling budgets did not close | lead from the coupling high-passes (0.4 to 0.9 GHz) instead of more stages; bias time constants of a few ns | `loopgain` at all four corners printing `f0_ghz`; `settle` at slow_cold | `f0_ghz` in loopgain's post.log; `settle_ns` | settling met; the phase is not centred within +-20 deg across corners (the zero-phase frequency spreads from about -1.2% to +1.3%), because most of the lead comes from several coupling networks rather than one: open, `phase_spread` in signoff/pending |
| DR5 the spurious-mode mask was relative | the absolute rule in `spur_loss` (measure.py): every other zero-phase crossing from 10 MHz to 20 GHz, else the Re T bound outside +-10% | `loopgain` at fast_cold with 30 mismatch samples (`spurious_loop_loss` row); tests on synthetic T(f) with a known spurious crossing and with none | `spur_loss_db` and the `# spur_loss_db rule` line in loopgain's post.log; `tests/test_measure.py` (pytest in `make test`) | see the README's table |
| DR6 a one-stage PMOS-input auxiliary amplifier cannot drive the cascode gate | folded auxiliary amplifier (PMOS pair, NMOS and PMOS mirrors): its output holds the cascode gate at 0.90 V at slow_cold (auxloop operating point) | `auxloop` at every corner, the project's row `aux_phase_margin` (at least 45 deg) | `aux_pm_deg` in auxloop's post.log | met at every corner (sign-off run) |
| DR7 with the clock gate, CLK stays gated for the whole osc run | belongs to the control logic (a later issue) | the osc bench with the logic at every corner, 1.2 us | not built yet | pending |
| DR8 EN falling cuts CLK into a runt | belongs to the control logic (a later issue) | the logic's bench with EN falling at every phase, glitches, runts | not built yet | pending |
| DR9 the model solves Barkhausen on a bare resonator | belongs to the model (a later issue) | the model bench at every corner | not built yet | pending |

## Second review of the plan (cases filed by a person; nothing was simulated there)

Both cases concern the control logic, which is not built yet. Each held for the plan as written:
the rule it asks for is in the logic's description ("lawsaw_ctrl: what the control logic must do"), and the case stands in
`signoff/pending` until the logic and its bench exist.

| case | what it found, in short | handled by | run that will show it | state |
|---|---|---|---|---|
| R2.1 no reset when the supply rises with EN already high | lawsaw_ctrl's only inputs are EN and CLK_RAW; with EN tied high nothing clears READY, the gate latch or the count at power-up, so runts can pass with READY high | a power-on reset in the logic, released once VDD is valid, clearing READY, the gate and the count | the logic's bench: supply ramps with EN high, and every register forced to each initial state | not built yet; pending |
| R2.2 start-up runts can make the LFSR skip most of the 256-cycle wait | a runt near the flops' minimum width shifts some LFSR flops and not others, so the state can jump anywhere in the sequence and READY can rise early | a ripple counter (CLK_RAW clocks only the first flop; a runt moves the count by at most one), which also has no lock-up state (DR8) and no carry chain | the logic's transistor-level bench with runts of every width near the flops' minimum | not built yet; pending |
