# lawsaw datasheet

lawsaw is a boosted Pierce sustaining amplifier in IHP SG13G2 (sg13_lv devices only). It keeps a
1.402 GHz CMOS-MEMS SAW resonator (ZnO, about 65 dB of insertion loss in 50 ohm as published)
oscillating, and gives the counter of a condition-monitoring chip a CMOS clock. The core (preamp,
gain, driver) and the bias network are drawn; every figure below is from the extracted core and
bias unless it says schematic (each extracted transistor's fingers merged into one device, the
same circuit at a tenth of the cost: design notes, the logic in the loop). The squarer, the
power-on reset and the control logic are simulated from their netlists (the logic as its flow
placed it, on the kit's standard-cell SPICE).

## Pins

| pin | direction | level | what |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V (1.2 V nominal) | the one rail of every block |
| VSS | supply | 0 V | ground; substrate |
| EN | input | CMOS, VDD = on | enable; low turns every current off and holds CLK low |
| IBIAS | input | 50 uA into the pin | bench bias current into the NMOS self-cascode reference, whose drain sets VREF; with EN low the pin is held at VSS by a triode switch and the 50 uA flows there |
| XIN | input | held at VSS inside (rhigh, about 300 kohm) | the resonator's output (its receiving transducer); AC-coupled inside |
| XOUT | output | swings about 0.1 to 1.05 V at tt | the amplifier's output into the resonator's input transducer |
| CLK | output | CMOS, drives 50 fF | the clock to the counter: low until READY; its first pulse after READY is cut short at some corners, and every later cycle is whole |
| READY | output | CMOS | high once 256 cycles of the oscillation have passed since EN rose or the supply became valid |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.08 to 1.32 V, one rail |
| temperature | -40 to 85 C |
| bias current | 50 uA into IBIAS |
| XIN load | at most 50 fF of the IP's own; the benches add 20 fF of wiring at XIN and at XOUT |
| CLK load | 50 fF |
| corners signed off | tt 1.2 V 27 C; slow_cold ss 1.08 V -40 C; slow_hot ss 1.08 V 85 C; fast_cold ff 1.32 V -40 C; fast_hot ff 1.08 V 85 C (resistors, MIM and HBT at wcs at the slow corners, bcs at the fast); the loop rows at 1.08 and 1.32 V at every corner |

## Results at every corner

From the sign-off run in `.ci/run` on a clean clone of commit dfd2d8a (2026-12-26, The configurations lawsaw_core, lawsaw_bias and lawsaw_ctrl ended SIGNOFF PASS and lawsaw SIGNOFF OPEN (every row that failed is on the pending list; .ci/run exited 0)):
worst per corner over that corner's runs; the two loop rows at 1.08 and 1.32 V at every corner,
each the worst of its 30 mismatch samples, with the schematic's figure beside (`make
schematic-loop`, 30 samples at each corner and supply, on the same loop deck and cells). Generated
by `tools/results.py` (`make results`). A row that misses stands in the pending list with its
reason: the loop gain at slow_hot_bcs 1.08 V, the frequency at fast_cold, the off and reset
current at fast_hot, a runt at slow_hot, READY and CLK during the first nanoseconds of a ramp from
0 V. The loop rows also run at slow_hot_bcs (ss, 1.08 V, 85 C, bcs resistors, capacitors and HBTs)
and fast_cold_wcs (ff, 1.32 V, -40 C, wcs ones), where the passives sit at the other end from the
transistors; every other row holds at the five signed-off corners and reads "-" there.

<!-- results: begin -->
| row | bench.figure | limit | unit | tt | slow_cold | slow_hot | fast_cold | fast_hot | slow_hot_bcs | fast_cold_wcs |
|---|---|---|---|---|---|---|---|---|---|---|
| resonator_peak | resonator.peak_ghz | min 1.386 and max 1.414 | GHz | 1.404 | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) |
| resonator_rejection | resonator.reject_db | min 12 | dB | 15.3 | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) |
| resonator_insertion_loss | resonator.peak_s21_db | min -65 (stretch) | dB | -58.45 | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) |
| loop_gain | loopgain.gain_db | min 3 | dB | 1.08 V: 9.345 (worst of 30); schematic 11.2 (worst of 30) / 1.32 V: 14.43 (worst of 30); schematic 15.04 (worst of 30) | 1.08 V: 10.27 (worst of 30); schematic 13.99 (worst of 30) / 1.32 V: 20.15 (worst of 100); schematic 21.88 (worst of 30) | 1.08 V: 5.262 (worst of 30); schematic 9.512 (worst of 30) / 1.32 V: 13.12 (worst of 30); schematic 15.64 (worst of 30) | 1.08 V: 9.584 (worst of 30); schematic 9.533 (worst of 30) / 1.32 V: 11.82 (worst of 30); schematic 10.5 (worst of 30) | 1.08 V: 3.502 (worst of 30); schematic 3.812 (worst of 30) / 1.32 V: 5.064 (worst of 30); schematic 4.382 (worst of 30) | 1.08 V: 1.128 (worst of 30); schematic 2.923 (worst of 30) / 1.32 V: 7.031 (worst of 30); schematic 7.533 (worst of 30) | 1.08 V: 16.19 (worst of 30); schematic 17.93 (worst of 30) / 1.32 V: 20.47 (worst of 30); schematic 20.96 (worst of 30) |
| spurious_loop_loss | loopgain.spur_loss_db | min 6 | dB | 1.08 V: 17.76 (worst of 30); schematic 16.04 (worst of 30) / 1.32 V: 13.62 (worst of 30); schematic 11.89 (worst of 30) | 1.08 V: 13.34 (worst of 30); schematic 11.69 (worst of 30) / 1.32 V: 6.366 (worst of 100); schematic 4.879 (worst of 30) | 1.08 V: 18.16 (worst of 30); schematic 16.5 (worst of 30) / 1.32 V: 13.24 (worst of 30); schematic 11.46 (worst of 30) | 1.08 V: 18.46 (worst of 30); schematic 16.84 (worst of 30) / 1.32 V: 14.94 (worst of 30); schematic 13.4 (worst of 30) | 1.08 V: 24.87 (worst of 30); schematic 23.2 (worst of 30) / 1.32 V: 22.59 (worst of 30); schematic 20.91 (worst of 30) | 1.08 V: 26.67 (worst of 30); schematic 24.68 (worst of 30) / 1.32 V: 21.41 (worst of 30); schematic 19.39 (worst of 30) | 1.08 V: 10.36 (worst of 30); schematic 8.917 (worst of 30) / 1.32 V: 7.163 (worst of 30); schematic 5.8 (worst of 30) |
| startup | osc.startup_ns | max 600 | ns | 56.65 | 86.42 | 121.7 | 49.81 | 133.2 | - (no limit at this corner) | - (no limit at this corner) |
| frequency | frequency.freq_err_pct | max 1.5 | % | 0.2084 | 0.8904 | 1.111 | 1.518 | 0.6133 | - (no limit at this corner) | - (no limit at this corner) |
| duty_cycle | osc.duty_pct | min 40 and max 60 | % | 49.79 | 49.05 | 50.5 | 49.93 | 49.58 | - (no limit at this corner) | - (no limit at this corner) |
| pushing | pushing.pushing_pct | max 1.0 | % | 0.5473 | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) |
| power | osc.power_mw | max 20 | mW | 17.47 | 9.582 (no limit at this corner) | 10.3 (no limit at this corner) | 28.59 (no limit at this corner) | 15.04 (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) |
| bias_settling | settle.settle_ns | max 100 | ns | 62.19 | 80.99 | 75.2 | 50.39 | 48.65 | - (no limit at this corner) | - (no limit at this corner) |
| model_agreement | model.freq_err_pct | max 0.5 | % | 0.0042 | 0.0032 | 0.0058 | 0.0038 | 0.0049 | - (no limit at this corner) | - (no limit at this corner) |
| phase_noise | model.pn_1mhz_dbc | max -75 (stretch) | dBc/Hz | -79.08 | -74.11 | -68.49 | -73.67 | -71.03 | - (no limit at this corner) | - (no limit at this corner) |
| ready_wait | ramp.ready_cycles | min 256 |  | 261 | 264 | 266 | 260 | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) |
| ready_low_at_powerup | ramp.ready_before_v | max 0.06 | V | 0.0016 | 0.0016 | 0.0013 | 0.0021 | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) |
| clk_low_at_powerup | ramp.clk_before_ready_v | max 0.06 | V | 0.0004 | 0.0007 | 0.0004 | 0.0004 | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) |
| runt_step | runt.runt_max_step | max 1 |  | 0 | 0 | 0 | 1 | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) |
| runt_corrupt | runt.runt_bad | max 0 |  | 0 | 0 | 1 | 0 | - (no limit at this corner) | - (no limit at this corner) | - (no limit at this corner) |
| spurious_loss_slow_cold | loopgain.spur_loss_db | min 6 | dB | 1.32 V: 13.62 (worst of 30); schematic 11.89 (worst of 30) (no limit at this corner) | 1.32 V: 6.366 (worst of 100); schematic 4.879 (worst of 30) | 1.32 V: 13.24 (worst of 30); schematic 11.46 (worst of 30) (no limit at this corner) | 1.32 V: 14.94 (worst of 30); schematic 13.4 (worst of 30) (no limit at this corner) | 1.32 V: 22.59 (worst of 30); schematic 20.91 (worst of 30) (no limit at this corner) | 1.32 V: 21.41 (worst of 30); schematic 19.39 (worst of 30) (no limit at this corner) | 1.32 V: 7.163 (worst of 30); schematic 5.8 (worst of 30) (no limit at this corner) |
| aux_phase_margin | auxloop.aux_pm_deg | min 45 | deg | 86.18 | 88.56 | 90.49 | 82.87 | 86.97 | - (no limit at this corner) | - (no limit at this corner) |
| squarer_duty | squarer.duty_pct | min 40 and max 60 | % | 50.29 | 49.49 | 49.62 | 50.13 | 49.11 | - (no limit at this corner) | - (no limit at this corner) |
| clk_held_low | squarer.clk_off_v | max 0.06 | V | 5.916e-08 | 1.2e-09 | 8.651e-08 | 5.674e-08 | 4.674e-06 | - (no limit at this corner) | - (no limit at this corner) |
| off_current | off.off_ua | max 1 | uA | 0.04075 | 0.003629 | 0.05774 | 0.02989 | 2.178 | - (no limit at this corner) | - (no limit at this corner) |
| clk_low_when_off | off.clk_off_v | max 0.06 | V | 5.916e-08 | 1.2e-09 | 8.651e-08 | 5.674e-08 | 4.674e-06 | - (no limit at this corner) | - (no limit at this corner) |
| por_release | por.por_release_v | min 0.7 and max 1.0 | V | 0.8307 | 0.9551 | 0.8739 | 0.7987 | 0.7162 | - (no limit at this corner) | - (no limit at this corner) |
| por_held_low | por.por_low_ok | min 1 |  | 1 | 1 | 1 | 1 | 1 | - (no limit at this corner) | - (no limit at this corner) |
| por_current | por.por_iq_ua | max 0.01 | uA | 0.000495 | 1.8e-05 | 0.000414 | 0.000823 | 0.02386 | - (no limit at this corner) | - (no limit at this corner) |
| clk_gated_before_ready | osc.clk_before_ready_v | max 0.06 | V | 0.1627 | 0.1303 | 0.1645 | 0.1548 | 0.1794 | - (no limit at this corner) | - (no limit at this corner) |
| ready_low_before_ready | osc.ready_before_v | max 0.06 | V | 0.3828 | 0.4975 | 0.3945 | 0.384 | 0.2368 | - (no limit at this corner) | - (no limit at this corner) |
| analog_enabled | osc.en_analog_v | min 0.97 | V | 1.198 | 1.079 | 1.078 | 1.319 | 1.079 | - (no limit at this corner) | - (no limit at this corner) |
<!-- results: end -->

Power and off current at every corner (the power row bounds tt only; osc and off benches of the
same run, the logic at transistor level in both):

| corner | power (mW) | off current (uA) |
|---|---|---|
| tt | 17.48 | 0.041 |
| slow_cold | 9.59 | 0.004 |
| slow_hot | 10.30 | 0.058 |
| fast_cold | 28.60 | 0.030 |
| fast_hot | 15.05 | 2.18 (over the project's 1 uA: pending) |

The current follows the process: the self-biased inverters draw about 4x more at fast_cold than at
slow_cold (inverter 1: 0.67 against 2.83 mA, schematic operating point, the preamp's cell notes).

## Start-up

![XOUT and CLK from the supply ramp at tt](startup_tt.png)

osc bench at tt on the extraction (sign-off run; the plot from `make osc` on the same commit, with
the same figures at tt): the supply ramps in 10 ns with EN high; XOUT
reaches its final amplitude (within 10%) at 56.7 ns; at fast_hot, the slowest corner, at 133.2 ns
(row: 600 ns). CLK_RAW toggles without a break from 50.4 ns at tt, 41.0 (fast_cold) to 100.8 ns
(slow_hot) at the corners (`clk_raw_ns`; the architecture's budget of 100 ns is missed by 0.8 ns at
slow_hot: `clk_raw_budget` in the pending list). READY rises 256
cycles of CLK_RAW after the power-on reset releases the logic, plus the two synchroniser flops:
234.5 ns at tt, 221.6 (fast_cold) to 287.8 ns (slow_hot) at the corners, and CLK runs after it; its first pulse is cut short at some corners, so a counter starts on
CLK's second rising edge after READY. READY and CLK are qualified by the power-on reset inside the logic: low whenever
POR_N is, whatever state the registers woke in (ramp bench: every register forced set at a 0.6 V
supply, READY at most 2.1 mV and CLK 0.7 mV from t = 0 at its four corners). During the first
nanoseconds of a fast ramp from 0 V, while every cell is below its thresholds, no cell drives
either pin: on the osc bench, judged from t = 0, READY peaks at 0.24 to 0.50 V and CLK at 0.13 to
0.18 V at the five corners (rows ready_low_before_ready and clk_gated_before_ready, 0.06 V: missed,
in the pending list), each at about half of or under the supply at that instant, until the cells
resolve at 0.65 to 0.81 V of supply (5.4 to 7.5 ns into the ramp, scratch runs at tt and
slow_cold); from then on both stay under 0.4 mV until READY. A downstream input on the same rail
should qualify READY with a supply-valid of its own during power-up.

## Loop gain and phase

![broken-loop gain at the loop rows' seven corners and both supplies](loopgain_corners.png)

loopgain runs on the extraction, no mismatch, one at each of the loop rows' seven corners (the five
signed-off corners, and slow_hot_bcs and fast_cold_wcs, where the resistors and capacitors sit at
the other end from the transistors) and both supplies (1.08 V solid, 1.32 V dashed), the logic's input load on CLK_RAW: `make plots` (`signoff sim ... loopgain --samples 0
--at vdd=1.08,1.32`, then `tools/plot_loop.py`), 2026-12-26 on the same loop deck, cells and layout as the sign-off
run above. The dots mark each run's zero-phase crossing.

## Model against the transistors

`model/lawsaw_model.py` (the amplifier's A(s) fitted at each corner to the extracted loopgain
runs, the resonator from its element values loaded by XIN's fitted input admittance, a
large-signal phase term from a drive at the oscillation's amplitude, Barkhausen, Leeson; the fit
of `make model` at the five corners, 2026-12-26), against a fresh run of the frequency bench's
own deck (the analog loop at its converged step, 250 ns) on the extraction (model bench of the
sign-off run above, rows model_agreement and phase_noise):

| corner | transistors (GHz) | model (GHz) | difference | model loop gain | phase noise at 1 MHz (model) |
|---|---|---|---|---|---|
| tt | 1.404922 | 1.404980 | 0.0042% | 13.96 dB | -79.1 dBc/Hz |
| slow_cold | 1.389517 | 1.389473 | 0.0032% | 11.43 dB | -74.1 dBc/Hz |
| slow_hot | 1.386424 | 1.386505 | 0.0058% | 6.32 dB | -68.5 dBc/Hz |
| fast_cold | 1.423281 | 1.423335 | 0.0038% | 13.08 dB | -73.7 dBc/Hz |
| fast_hot | 1.410599 | 1.410669 | 0.0049% | 4.84 dB | -71.0 dBc/Hz |

At the converged step the model and the transistors agree within 0.006% (the 0.08 to 0.25% of
the earlier 10 ps transient was the step's error: design notes, The frequency at a converged
step). The frequency bench reads +1.52% at fast_cold, over the frequency row's 1.5%: pending. The
phase noise meets the -75 dBc/Hz stretch row at tt only; the flicker corner, 17 to 34 MHz, costs
12.5 to 15.4 dB.

## Control logic

`rtl/lawsaw_ctrl.sv`: after EN rises, 256 cycles of CLK_RAW (about 185 ns) set READY through a ripple
counter and two synchroniser flops, and a latch gate passes CLK (its first pulse after READY is cut short at some corners); EN falling closes
the gate in a low phase before the analog turns off; a supply detector (`cells/lawsaw_por.sp`,
releasing at 0.72 to 0.96 V at the five corners) clears every register, and READY and the clock's
gate are also qualified by POR_N after the registers (a nor2b and an and2), so both are low
whenever POR_N is. Through OpenROAD-flow-scripts on ihp-sg13g2: 26 cells from synthesis on a
75 x 75 um die, setup slack 0.000 ns at 0.70 ns on the slow corner, hold slack 0.102 ns, DRC and
LVS clean, 0.72 mW (`signoff run signoff/lawsaw_ctrl.toml` in the same CI run, SIGNOFF PASS). In
the top it runs as that flow's own netlist with its supplies (OpenROAD's write_cdl, `make ctrl`)
on the kit's standard-cell SPICE. The benches whose rows judge it (osc, ramp, runt, off) simulate
it at transistor level; the loop benches carry its input load on CLK_RAW (5.2 fF). From the
supply ramp with EN high and every register forced set at a 0.6 V supply (ramp bench, tt,
slow_cold, slow_hot, fast_cold), READY and CLK stay low from t = 0 until 260 to 264 cycles of
CLK_RAW have passed (rows ready_wait, ready_low_at_powerup, clk_low_at_powerup). The osc bench runs
the architecture's 400 ns, with at least 100 ns of CLK after READY at every corner. The logic's own
rows (ramp, runt) run at the four corners they held before fast_hot: the flow's timing sign-off
covers the logic at its slow and fast corners (design review RV19).

## Layout

| cell | size | area |
|---|---|---|
| `lawsaw_core` | 280.8 x 52.5 um | 14,732 um2 |
| `lawsaw_bias` | 62.5 x 57.2 um | 3,575 um2 |

![lawsaw_core](layout_lawsaw_core.png)

![lawsaw_bias](layout_lawsaw_bias.png)

Both DRC clean (the kit's KLayout deck) and LVS clean, C-only extraction (`signoff run
signoff/lawsaw_core.toml`, `signoff run signoff/lawsaw_bias.toml`: SIGNOFF PASS).

## Departures from the original design

The original design is "Design and analysis of a boosted pierce oscillator using MEMS SAW
resonators" (Hamzah, Karim, Md Ralib, Nordin; Microsystem Technologies, 2017), Sections 2 to 4.

| departure | reason | simulation that shows it |
|---|---|---|
| One 1.2 V rail (1.08 to 1.32 V) in place of the 1.0 V and 1.4 V rails | 1.4 V exceeds the rating of the sg13_lv devices | every bench runs on the one rail at the five corners; the results above |
| The regulated cascode's auxiliary amplifier has a PMOS input and is folded (PMOS pair, NMOS and PMOS mirrors) | a PMOS input lets the input device's drain sit near 0.2 V (VREF), which keeps the cascode's headroom at 1.08 V, slow and cold; a one-stage PMOS-input amplifier whose output is its input device's drain saturates only up to about 0.6 V, below the cascode gate's 0.88 V (design review DR6) | auxloop's operating point (sign-off run): at slow_cold the input device's drain sits at 0.180 V with VREF 0.202 V and the cascode gate at 0.882 V; at tt 0.222 V, 0.229 V and 0.840 V; the local loop's phase margin is 86.4 deg at tt and at least 83.0 deg at every corner |
| Gate bias by poly resistors of kilohms, not 5 Mohm: the preamp's split-gate dividers (rppd 6 and 4.9 kohm), the common-source stages' drain-to-gate rppd (5 and 20 kohm), the driver's rhigh network (1.2 and 2.1 kohm) | every bias node settles within 100 ns of the supply edge; the specification asks for rhigh of tens of kilohms, but the dividers and drain-to-gate resistors are also the stages' shunt feedback, which sets each stage's output pole and input resistance: with tens of kilohms there the loop found no zero-phase crossing near resonance at the slow corners (design notes, margin at the corners, attempt 1) | settle at every corner (sign-off run), with the loop open (XOUT into a second resonator), each node within 1% of its final value; with the loop closed, VREF and the driver's nodes follow the growing amplitude and settle later than 100 ns at some corners: 62.2 ns tt, 81.0 slow_cold, 75.2 slow_hot, 50.4 fast_cold, 48.7 fast_hot; the slowest node the squarer's input gate (GP) at four corners, the cascode's gate (vg2) at fast_hot |
| Split-gate inverters in the preamp: each gate AC-coupled from the previous stage and biased by its own feedback divider, with a triode footer | a plain self-biased inverter sits at its trip point, and at slow_cold the two thresholds add up to about 1.0 V of the 1.08 V supply: the first cut's plain inverters gave -1.5 to 2 dB each there (design review DR2) | loopgain's per-stage table at slow_cold: stage1..stage3 gains |
| XIN AC-coupled (200 fF to each gate of the first inverter) and held at VSS by rhigh | a DC-coupled first inverter would charge the resonator's 32.3 pF at its receiving node through its feedback resistor (design review DR1) | settle at every corner; osc start-up |
| A load resistor to VDD beside each common-source stage's PMOS current-source load, and the gate bias from the drain (a drain-to-gate resistor) | the load resistor sets each stage's output pole at 3 GHz or above (a PMOS source alone makes the stage an integrator at 1.4 GHz); the drain-to-gate resistor sets the DC point whatever the process | loopgain's per-stage table (stage4..stage6) |
| Wider, faster stages: 17.5 mW at tt (the logic in it) against the original's reported 1.52 mW (its Section 4) | every stage's lag moves the zero-phase frequency, and the slow corners need the gain-bandwidth that current density buys (design notes, the drawn core); the row allows 20 mW at tt | osc at every corner: the power table above |
| The output stage's input device biased as a copy of a reference that works at its own drain voltage (VREF, set by a self-cascode in the bias block), not of a saturated diode with VREF from a resistor | the input device works at about 0.2 V of drain voltage, where its current follows VREF steeply: VREF from rppd made the loop gain follow rppd's corner and the mirrors' mismatch (design notes, passives against the transistors) | loopgain at slow_hot_bcs and fast_cold_wcs with 30 samples (sign-off run): the results above |
| An AC-coupled, self-biased squarer after XOUT | a duty cycle of 40 to 60% at every corner whatever the N/P skew | squarer and osc benches: duty at every corner |
