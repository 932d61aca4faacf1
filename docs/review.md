# lawsaw review table

Each finding of the plan review (DR1 to DR9) and of later reviews, with the test or run that shows
it handled and where that run's output is read. "Sign-off run" is `signoff run signoff/lawsaw.toml`
(CI's, through `make test`); its figures are in `build/signoff/lawsaw/report.json` and each run's
`run.log` (the deck) and `post.log` (its post script) under `build/signoff/lawsaw/spec/BENCH/CORNER[_sample_N]/`. A finding whose run does not
pass yet says so and stands in `signoff/pending`.

## Plan review

| finding | handled by | run that shows it | where it is read | state |
|---|---|---|---|---|
| DR1 XIN's bias point charges the resonator's 32.3 pF | the preamp's input is AC-coupled (200 fF to each gate of the first inverter) and XIN is held at VSS by RHOLD (rhigh, about 300 kohm) | `settle` at every corner, with the resonator on XIN and the coupling nodes `xpre.gn1`.. listed; `osc` start-up at slow_cold | `settle_ns` and the `# slowest_node` line in settle's post.log; `startup_ns` in osc's post.log | see the README's table (bias_settling, startup) |
| DR2 the self-biased inverters starve at slow_cold | split-gate inverters: each gate AC-coupled and biased by its own feedback divider, about 0.3 V more overdrive than at the trip point (design notes); triode NMOS footers, 3x each inverter's NMOS, never a current limiter | `loopgain` at tt and slow_cold: its per-stage table (stage1..stage3 are the inverters) | `stage1_gain_db`, `stage1_lag_deg` ... in loopgain's run.log at tt and slow_cold | handled: about 10, 10 and 16 dB for the three inverters at slow_cold (the first cut's plain inverters gave -1.5 to 2 dB there) |
| DR3 the driver's input is more than a small stage can drive | the driver's gm (about 21 mS) and input capacitance (about 0.2 pF) derived in its file; the stage before it at 1.5 mA with a 450 ohm load | `loopgain` at tt: per-stage table | `stage6_*` (the stage before the driver) and `stage7_*` (the driver) in loopgain's post.log at tt | handled at tt: see the README's table |
| DR4 the phase and settling budgets did not close | lead from the coupling high-passes (0.4 to 0.9 GHz) instead of more stages; bias time constants of a few ns | `loopgain` at all four corners printing `f0_ghz`; `settle` at slow_cold | `f0_ghz` in loopgain's post.log; `settle_ns` | settling met; the phase is not centred within +-20 deg across corners (the zero-phase frequency spreads from about -1.2% to +1.3%), because most of the lead comes from several coupling networks rather than one: open, `phase_spread` in signoff/pending |
| DR5 the spurious-mode mask was relative | the absolute rule in `spur_loss` (measure.py): every other zero-phase crossing from 10 MHz to 20 GHz, else the Re T bound outside +-10% | `loopgain` at fast_cold with 30 mismatch samples (`spurious_loop_loss` row); tests on synthetic T(f) with a known spurious crossing and with none | `spur_loss_db` and the `# spur_loss_db rule` line in loopgain's post.log; `tests/test_measure.py` (pytest in `make test`) | see the README's table |
| DR6 a one-stage PMOS-input auxiliary amplifier cannot drive the cascode gate | folded auxiliary amplifier (PMOS pair, NMOS and PMOS mirrors): its output holds the cascode gate at 0.90 V at slow_cold (auxloop operating point) | `auxloop` at every corner, the project's row `aux_phase_margin` (at least 45 deg) | `aux_pm_deg` in auxloop's post.log | met at every corner (sign-off run) |
| DR7 with the clock gate, CLK stays gated for the whole osc run | the control logic's READY and latch gate (rtl/lawsaw_ctrl.sv) in the top at transistor level (the flow's netlist); osc runs 400 ns and reads frequency and duty on CLK from 5 ns after READY to the end (at least 100 ns), and CLK's highest value between the supply ramp's end and READY | `osc` at every corner (sign-off run), rows frequency, duty_cycle, clk_gated_before_ready | `ready_ns`, `freq_err_pct`, `duty_pct`, `clk_before_ready_v` in osc's post.log | handled: CI sign-off run of 5d4d926: READY at 225.5 ns (tt), 255.7 (slow_cold), 272.5 (slow_hot), 214.6 (fast_cold); duty 48.4 to 49.8%; CLK at most 0.2 mV from the supply ramp's end to READY; frequency +0.07% to +1.45% (README's table). The architecture's 1.2 us run is not made (`osc_run_length` in signoff/pending); since then osc reads no frequency (the `frequency` bench does, RV7), its 400 ns is the architecture's, and CLK before READY is judged from t = 0 (RV20) |
| DR8 EN falling cuts CLK into a runt | READY falls on a CLK_RAW edge through the two-flop synchroniser, the gate latch is transparent only while CLK_RAW is low, en_analog = EN OR gate-open: the analog turns off only once the gate has closed | the logic's function bench (benches/ctrl_bench.py: EN falling at 70 phases of CLK_RAW, EN pulses of 0.02 to 10 ns, runts) in `signoff run signoff/lawsaw_ctrl.toml` (`make signoff`), with three planted bugs it catches; in the loop, `off` at every corner (CLK held low with EN low, the logic at transistor level) | `ctrl_failures` in that run's bench log under build/signoff/lawsaw_ctrl/; the planted bugs under its faults check; `clk_off_v` in off's run.log | handled: 0 failures of 3.75 million checks, SIGNOFF PASS; off at every corner with the logic (CI sign-off run of 5d4d926): CLK at most 87 nV, supply 0.004 to 0.048 uA. EN falling during oscillation is checked at the logic's level only, not at transistor level |
| DR9 the model solves Barkhausen on a bare resonator | model/lawsaw_model.py: the resonator from its element values, loaded by XIN's input admittance fitted from the loopgain runs (about 120 fF with 0.75 kohm at tt; left out, the frequency moves 0.33%) | the model bench at every corner (sign-off run), on the fit of `make model` | `freq_err_pct` in the model bench's command.log under build/signoff/lawsaw/spec/model/CORNER/ | handled: model_agreement met at every corner in the CI sign-off run of 5d4d926 (the logic in the loop), 0.080 to 0.252% (row 0.5%) |

## Second review of the plan (cases filed by a person; nothing was simulated there)

Both cases concern the control logic. Each held for the plan as written: the rule it asks for is
in the logic's description (rtl/README.md, "lawsaw_ctrl"), and each has a transistor-level bench
with the flow's netlist of the logic.

| case | what it found, in short | handled by | run that shows it | where it is read | state |
|---|---|---|---|---|---|
| R2.1 no reset when the supply rises with EN already high | lawsaw_ctrl's only inputs are EN and CLK_RAW; with EN tied high nothing clears READY, the gate latch or the count at power-up, so runts can pass with READY high | cells/lawsaw_por.sp, a supply detector whose POR_N clears every register of lawsaw_ctrl | the por bench at every corner (rows por_release, por_held_low, por_current); the logic's bench forcing all 4096 register states before a power-on reset; `ramp` at every corner (sign-off run): the top at transistor level, EN high, every flop and READY forced to 0.6 V by .ic, rows ready_wait, ready_low_at_powerup, clk_low_at_powerup | `ready_cycles`, `ready_before_v`, `clk_before_ready_v`, `ready_clear_ns` in ramp's post.log | handled: CI sign-off run of 5d4d926: READY after 261 (tt), 263 (slow_cold, slow_hot) and 260 (fast_cold) CLK_RAW cycles; READY at most 3.0 mV and CLK 0.1 mV from the ramp's end to READY; the forced READY cleared 1.7 to 3.8 ns into the ramp |
| R2.2 start-up runts can make the LFSR skip most of the 256-cycle wait | a runt near the flops' minimum width shifts some LFSR flops and not others, so the state can jump anywhere in the sequence and READY can rise early | a ripple counter (CLK_RAW clocks only the first flop) in rtl/lawsaw_ctrl.sv | the runt bench at every corner (sign-off run), on the flow's own netlist of the logic at transistor level (runts of 20 to 200 ps into clk_raw through the flow's clock buffers), rows runt_step and runt_corrupt; the logic's bench with runts | `runt_max_step`, `runt_bad` in runt's post.log | handled: at most one count step per runt at every corner, none corrupted (CI sign-off run of 5d4d926: runt_max_step 0 at tt, slow_cold and slow_hot, 1 at fast_cold; of 82 runts, steps of -1 / 0 / +1: tt 7 / 75 / 0, slow_cold and slow_hot 23 / 59 / 0, fast_cold 0 / 80 / 2) |

## Review of the first cut (RV1 to RV6)

"Sign-off run" here is `make signoff` of 2026-12-24 on the cells and layout of commit 29da2c9 (the drawn and
extracted core and bias); "schematic loop run" is `make schematic-loop` (the loopgain bench, 30 samples at each
corner, schematic netlists) of the same commit. Both print their figures in the logs named above.

| finding | handled by | run that shows it | where it is read | state |
|---|---|---|---|---|
| RV1 the excess phase is made by lossy coupling leads that move with the corner | the loopgain post prints each coupling network's gain and lead apart from each stage's gain and lag, and their sums; three phase plans tried and recorded (design notes, margin at the corners); the drawn core's wiring moves every corner down by about 0.85% | `loopgain` at the four corners (sign-off run, extracted; schematic loop run) | `couplingN_gain_db`, `couplingN_lead_deg`, `stageN_gain_db`, `stageN_lag_deg`, `couplings_*`, `stages_*` in loopgain's post.log | the table is printed; the frequency budget of +-0.8% is not met: zero-phase frequency over 30 samples and the nominal run on the extraction (CI sign-off run of 5d4d926, fingers merged, the logic in the loop) tt +0.06 to +0.21%, slow_cold -1.14 to -0.86%, slow_hot -1.36 to -1.10%, fast_cold +1.30 to +1.54% (schematic loop run of 5d4d926 with the logic: -0.44% at slow_hot to +2.36% at fast_cold); osc (no mismatch, same run) +0.07% tt, -1.11% slow_cold, -1.36% slow_hot, +1.45% fast_cold, inside the frequency row's +-1.5%; open, `phase_spread` in signoff/pending |
| RV2 slow_hot had 0.9 dB of loop gain to spare | the ideal bottom-plate capacitors removed (RV4), the preamp's inverters 4/3 wider and the common-source stages' sources 1.5x (design notes, the drawn core), the core compacted | `loopgain` with 30 samples at each corner, schematic loop run and sign-off run (extracted) | `gain_db` of each sample in loopgain's post.log; the README's table gives the worst of 30, extracted and schematic | the row (3 dB) is met at every corner on the extraction, worst of 31, the nominal run and 30 samples (CI sign-off run of 5d4d926): tt 13.55 dB, slow_cold 9.55, slow_hot 4.71, fast_cold 12.85; the 7 dB budget on the schematic: met, worst of 31 (schematic loop run of 5d4d926 with the logic): tt 14.85 dB, slow_cold 13.97, slow_hot 9.71, fast_cold 11.40 |
| RV3 the gate-bias resistors are not the specification's | kept as a departure (the dividers and drain-to-gate resistors are the stages' shunt feedback and set the coupling leads), with its reason and the run in the design notes (margin at the corners, gate-bias resistors) | `settle` at the four corners (sign-off run, extracted bias and core); attempt 1 of the phase plan (tens of kilohms: no crossing near resonance at the slow corners) | `settle_ns` and its `# slowest_node` in settle's post.log | every bias node settled within the 100 ns row: 66.4 ns tt, 86.3 slow_cold, 81.5 slow_hot, 54.3 fast_cold, the slowest node the driver's gate (`xcore.xdrv_d1`) at every corner; the departure goes in the datasheet (pending, `datasheet`) |
| RV4 ideal capacitors inside product cells | every ideal capacitor removed from the cells; the drawn core and bias carry only the kit's MIMs, and the C-only extraction supplies the plates' and wires' capacitance | DRC and LVS of `lawsaw_core` and `lawsaw_bias` (`signoff run signoff/lawsaw_core.toml`, `signoff run signoff/lawsaw_bias.toml`, both in `make signoff`); `loopgain` on the extraction | the drc and lvs lines of each run's output (build/signoff/lawsaw_core/, build/signoff/lawsaw_bias/) | handled: DRC and LVS clean, both cells SIGNOFF PASS |
| RV5 power 13.5 mW at tt, 22 mW at fast_cold | power printed at every corner by the osc post (`power_mw`); the row (20 mW) is at tt only | `osc` at the four corners (sign-off run, extracted) | `power_mw` in osc's post.log | the row is met: 17.8 mW at tt with the logic (CI sign-off run of 5d4d926); 9.8 (slow_cold), 10.5 (slow_hot), 28.9 (fast_cold) printed with no limit; the issue's budget (at most 13.5 mW at tt) is not: the current bought the slow corners' gain-bandwidth (design notes, the drawn core) |
| RV6 XOUT is clipped rail to rail | the model's large-signal phase and gain term, fitted from benches/model_drive.sp (XIN driven with a staircase up to 4.5 mV at the oscillation's frequency); Leeson counts the phase half of the noise only | the model bench against a fresh transient at every corner (sign-off run) | `model_ls_phase_deg`, `freq_err_pct` in the model bench's command.log | handled with DR9; the transient's own 10 ps step reads about 0.15% low (`osc_step` in signoff/pending) |

## Review of the revised plan (RR1 to RR5)

| finding | handled by | run that shows it | where it is read | state |
|---|---|---|---|---|
| RR1 lag and lead both move with the corner; cancelling one with the other doubles the spread | the plan as written tried first (attempt 1), then split loads and counted lead networks (attempts 2, 3), each with its cause in the design notes (margin at the corners); none kept, the first cut's phase plan goes on | scratch AC runs of the loopgain deck at the four corners for each attempt (not kept); `loopgain` at the four corners for the kept circuit | the lead and lag table in loopgain's post.log | open: the spread is the first cut's, `phase_spread` in signoff/pending |
| RR2 a self-biased inverter has no poly load to set its pole | split rppd loads to a decoupled copy of the bias point (attempt 2): about 30 deg less lag, not enough gain-bandwidth, not kept | the lead and lag table at slow_cold and fast_cold (`stage1..3_lag_deg`) | loopgain's post.log at slow_cold and fast_cold | open with RR1 (`phase_spread`) |
| RR3 the extracted re-run loses the driver's own bench | `auxloop` instantiates the top's core and bias (drawn, extracted) and reads nets the drawn core labels; the core's schematic list holds `lawsaw_core.sp` and its three parts | `signoff extract`, then `auxloop` at the four corners (sign-off run) | `aux_pm_deg` in auxloop's post.log | handled: phase margin 86.4 deg tt, 90.1 slow_cold, 91.8 slow_hot, 83.0 fast_cold (the row, at least 45 deg, met) |
| RR4 the power-on reset has no source; READY reaches the gate at any phase | cells/lawsaw_por.sp drives POR_N; the terminal count reaches READY and the gate through two CLK_RAW flops; ripple clocks as generated clocks in the flow's SDC | por bench at every corner; `signoff run signoff/lawsaw_ctrl.toml` (timing: zero unconstrained endpoints, setup slack 0.000 ns at the slow corner, hold 0.101 ns); `ramp` at every corner (sign-off run) with forced flop states | the timing check of build/signoff/lawsaw_ctrl/report.json; ramp's post.log | handled with R2.1 |
| RR5 the logic in the loop would run without supplies and could hold the bias off | the flow writes its netlist with supplies (write_cdl against the kit's standard-cell CDL, `make ctrl`; tools/ctrl_netlist.py makes it readable for ngspice), the top `lawsaw` instantiates it; en_analog = EN OR gate-open in the RTL | `loopgain` at every corner (sign-off run), row analog_enabled: ENA at the operating point, at least 90% of the lowest supply | `en_analog_v` in loopgain's post.log | handled: CI sign-off run of 5d4d926: ENA at the supply in all 31 runs of each corner (1.2 V tt, 1.08 V slow_cold and slow_hot, 1.32 V fast_cold); since then the row is read on `osc`, where the logic runs (`en_analog_v`, its lowest from the ramp's end): 1.078 to 1.319 V at the five corners (CI run of f1d98ea), the loop benches carrying the logic's input load instead (RV12) |

## Review of the drawn design with its model and logic (RV7, RV11, RV12, RV14, RV16, RV19, RV20)

Figures of the CI sign-off run named in each row unless a row names another run.

| finding | handled by | run that shows it | where it is read | state |
|---|---|---|---|---|
| RV7 the frequency row passes at fast_cold on the transient's step error | the `frequency` bench: the analog loop from the supply ramp with the logic's input load, trapezoidal method at 5 ps, where halving the step moves the figure by 0.013% (step study at tt and fast_cold, gear and trapezoidal, 10 to 1 ps, in the design notes); pushing at the same step and method; the model bench runs the frequency bench's own deck and measurement | `frequency` at the five corners (sign-off run; row frequency); the step study (`signoff sim` of scratch copies, design notes, The frequency at a converged step) | `freq_ghz`, `freq_err_pct` in frequency's post.log | the figure read at a converged step: -1.11% (slow_hot) to +1.52% (fast_cold) in the CI sign-off run of dfd2d8a; fast_cold misses the 1.5% row and stands in the pending list (`lawsaw:spec:frequency`) for the phase-plan issue; `osc_step` closed. The model agrees with the same figure within 0.006% at the five corners; pushing 0.55% |
| RV11 READY pulses to 55% of the supply during the ramp | READY qualified by POR_N inside the logic (u_ready_por, a nor2b on the READY flop's Q_N); the command bench's probe forces the registers high while por_n is low; the ramp bench (supply from 0.6 V, every register forced set) and the osc bench (supply from 0 V) judge READY from t = 0 | `signoff run signoff/lawsaw_ctrl.toml` (SIGNOFF PASS); `ramp` at its four corners and `osc` at five (sign-off run; rows ready_low_at_powerup, ready_low_before_ready) | `ready_before_v`, `ready_ramp_v` in ramp's and osc's post.log | met on the ramp bench: READY at most 2.1 mV from t = 0 at its four corners; on the osc bench from 0 V READY still peaks at 0.24 to 0.50 V while every cell is below threshold (the first 5 to 8 ns of the ramp): pending (`lawsaw:spec:ready_low_before_ready`), with its cause |
| RV12 the long benches cost more than a designer can wait for | the logic at transistor level only in osc, ramp, runt and off; loopgain, frequency, pushing and the model's decks carry its input load (5.2 fF on CLK_RAW); loopgain's sweep 200 points a decade with 5000 a decade from 1.25 to 1.56 GHz (1143 points for 8253, within 0.004 dB and 0.0012%); the trapezoidal method on osc, ramp, frequency and pushing, a 1e-3 tolerance on osc, a 10 ps step on runt (design notes, affordable benches); `make sim` on the frequency bench | the benches' times in the design notes; `make sim` on a fresh clone | the README (Set-up and use); design notes | `make sim` on a fresh clone (8 cores; README, Set-up and use); loopgain 13.7 CPU-minutes for 490 sign-off runs (CI run of dfd2d8a), no operating point by the transient fallback; osc 8 to 10 minutes a corner; the whole CI run 130 CPU-minutes, under its budget |
| RV14 the osc bench's 400 ns holds READY only while the loop starts fast | osc prints `clk_raw_ns`, when CLK_RAW starts toggling without a break, against the architecture's 100 ns budget; the post fails with under 100 ns of CLK after READY | `osc` at the five corners (sign-off run) | `clk_raw_ns`, `ready_ns` in osc's post.log | printed at every corner (CI run of dfd2d8a): CLK_RAW toggles from 41.0 ns (fast_cold) to 100.8 ns (slow_hot), over the 100 ns budget at slow_hot by 0.8 ns (`clk_raw_budget` in the pending list); READY 221.6 to 287.8 ns, with at least 112 ns of CLK after it in the 400 ns run; `osc_run_length` closed |
| RV16 the four corners do not bound the loop rows | the lock's fifth corner fast_hot and the loop rows at 1.08 and 1.32 V at every corner (30 samples each) in every configuration and table; `lawsaw_core.toml` and `lawsaw_bias.toml` with fast_hot; no loop run needs the transient operating point (the logic's transistors out of loopgain) | `loopgain` at five corners and two supplies (sign-off run; rows loop_gain, spurious_loop_loss) | `gain_db`, `spur_loss_db` in loopgain's post.log under CORNER_vdd_V_sample_N | the loop rows at five corners and both supplies (CI run of dfd2d8a): loop gain met (least 3.50 dB worst of 30 at fast_hot 1.08 V); spurious loss met in the row's 30 samples (least 6.55 dB at slow_cold 1.32 V) and there over 100 samples (6.37 dB worst, row spurious_loss_slow_cold; PT3); the off current (2.18 uA) and the power-on reset's current (0.024 uA) over the project's rows at fast_hot: pending |
| RV19 the fifth corner breaks CI's CPU budget | the frequency bench without the logic's transistors; the logic's own rows (ramp, runt) at the four corners with that reason in the configuration; the benches made cheaper (RV12) | CI on a clean clone: its wall and CPU time; each bench's CPU-minutes at five corners in the design notes | the README (Set-up and use); design notes, affordable benches | met: `.ci/run` on a clean clone of dfd2d8a took 1432 s (23.9 minutes) on 8 cores and 130 CPU-minutes with nothing else running (196 in a first run with `make osc` beside it); each bench's CPU-minutes in the design notes |
| RV20 CLK judged from t = 0 fails while the cells are below threshold | the clock's gate qualified by POR_N (u_gate_por, gate AND POR_N, before the unchanged clock NAND); ramp and osc judge CLK from t = 0 and print `clk_ramp_v`; one attempt in the squarer's output driver recorded and not kept (design notes, the logic's section) | `ramp` and `osc` (sign-off run; rows clk_low_at_powerup, clk_gated_before_ready) | `clk_before_ready_v`, `clk_ramp_v` in ramp's and osc's post.log | met on the ramp bench (CLK at most 0.7 mV from t = 0); on the osc bench from 0 V CLK peaks at 0.13 to 0.18 V while every cell is below threshold: pending (`lawsaw:spec:clk_gated_before_ready`), with its cause and the attempt |

## Passives against the transistors; CLK's first pulse; the spurious loss over 100 samples (filed issues)

| finding | handled by | run that shows it | where it is read | state |
|---|---|---|---|---|
| PT1 loop rows miss with passives against transistors | driver's reference works at VREF (self-cascode) | `loopgain`, slow_hot_bcs and fast_cold_wcs (sign-off run) | `gain_db`, `spur_loss_db` | spurious met at both (fast_cold_wcs 1.32 V 7.16 dB worst of 30); loop gain at slow_hot_bcs 1.08 V 1.13 dB: pending |
| PT2 CLK's first pulse after READY is cut short | datasheet and the control logic's Clock gate say so | none (words only) | datasheet, Pins and Start-up | handled in the documents |
| PT3 spurious loss, slow_cold 1.32 V: 2 of 100 samples under 6 dB | stage 3's RF 10 -> 20 kohm | `loopgain`, slow_cold 1.32 V, 100 samples (sign-off run) | `spur_loss_db` (spurious_loss_slow_cold) | met: 6.37 dB worst of 100 |

## Two layout rules on the drawn core (filed issue)

| finding | handled by | run that shows it | where it is read | state |
|---|---|---|---|---|
| LR1 M5.f: xcc's bottom plate 0.35 um from the joined plates of xcf and xcl (both wider than 10 um, 25 um run; rule 0.6 um) | xcc placed 0.3 um further left: 0.65 um | a KLayout script run here outside the project, reading the rule as the kit's table states it (design notes, "Two layout rules read in full on the drawn core"); the kit's deck in signoff's DRC does not flag the old drawing, so it does not show the fix | that script's output (not kept) | handled on this drawing; no check of this reading runs in CI |
| LR2 LU.b: the NMOS of the preamp's inverters 2 and 3 partly more than 20 um from a substrate tie (their Activ top 0.93 um past) | the NMOS at most at y 19.7 (preamp's NMOS_Y_MAX): every part of its Activ 0.3 um inside 20 um of the footer's ptap | the same script (every part of N+ Activ outside NWell against the ties grown by 20 um); signoff's DRC does not flag the old drawing | that script's output (not kept) | handled on this drawing; no check of this reading runs in CI |
