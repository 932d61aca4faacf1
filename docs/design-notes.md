# lawsaw design notes

Each design failure met on the way: what failed, its cause, the fix. Figures name the run that
showed them (scratch runs are named by what they ran; `signoff sim` runs by bench and corner).

## First cut (the whole loop at typical)

**Inverters with high-value feedback resistors lagged 57 deg each.** A first chain at tt (three
inverters N 16 / P 24 um with about 90 kohm of rhigh feedback, three common-source stages, a
placeholder driver; scratch AC run of the cut with the resonator and a replica) gave 246 deg of
excess lag against the architecture's 70 deg, and the loop phase sat at +177 deg at 1.402 GHz: no
oscillation near resonance. Cause: a self-biased inverter sits at VDD/2, where its devices reach an
fT of about 20 GHz; loaded by the next stage it has 6 to 8 GHz of gain-bandwidth, so an open
feedback resistor leaves its pole near 1 GHz. Fix: 3 kohm of rppd feedback (shunt feedback lowers
the output resistance and moves the pole to about 2.5 GHz), and the stage's low input resistance
with the 300 fF coupling capacitor before it makes a high-pass near 0.75 GHz whose lead (about
20 deg) cancels much of the lag: per inverter about 9 dB at 13 deg net instead of 14 dB at 57 deg.

**A resistive load to VSS starved the common-source stages.** With RL from the drain to VSS (so
that EN needed no switch in the stage), lowering RL from 1.5 to 0.8 kohm dropped each stage from
6.7 to -4.6 dB (scratch chain run at tt). Cause: the RL current comes out of the PMOS source, so the
NMOS is left with less current and gm as RL falls. Fix: RL to VDD through a triode PMOS header
(its current then flows through the NMOS and adds gm); the header and a small drain pull-down
handle the enable.

**IBIAS was not connected to the VBN line.** The first bias netlist put the diode on VBN and left
the IBIAS port on no device: VBN sat at 10 mV and every mirror was off (scratch operating point of
the top at tt). Fix: the diode sits on the IBIAS pin, and VBN follows through a 2 kohm / 1 pF
low-pass that also keeps RF picked up on the line off the pin.

**The driver's VBP gate coupled XOUT back into the shared line.** (Driver first cut, scratch AC run
at tt.) Gain at 1.4 GHz was 5.8 dB against 17 dB at 20 MHz: the PMOS load's gate-drain capacitance
moved VBP only 6 dB below the input. Fix: a local rhigh + 1.2 pF filter on that gate.

**The driver's input device carried 73% of its mirror ratio.** At VDS = 0.2 V (its drain held at
VREF) the short-channel copy of the VBN diode runs below its ratio (driver scratch operating point
at tt). Fix: 110 um instead of 80 um.

**XOUT's DC collapsed when the driver's load resistor was raised.** XOUT is set by the difference of
two mirrored currents flowing through RL; with RL about 1.9 kohm it fell to 0.16 V (driver scratch
operating point at tt). Fix: RL about 1.1 kohm carrying about 25% of the current.

**The auxiliary amplifier's output hit its ceiling at slow_cold.** Its input device's drain sat
33 mV under VREF with 11 dB of local loop gain (auxloop at slow_cold, scratch). Fix: a wider PMOS
output mirror, 40/0.5 um.

**Bias settling took 119 ns at tt.** The settle bench at tt (first cut) found VBN overshooting to
0.69 V and relaxing with about 10 ns, and the driver's input-device drain and cascode gate last,
at 117 to 119 ns. Cause: as the supply ramps, the last gain stage's output rises and kicks the
driver's gate through its 0.86 pF coupling capacitor; the gate drained back through 16 kohm of
rhigh into VBN (whose own filter was 2 kohm), and the auxiliary amplifier slewed its 1 pF
compensation capacitor slowly. Fix: the driver's gate network at 1.2 + 2.1 kohm (3.5 ns), VBN's
filter resistor 0.5 kohm, the compensation capacitor 0.49 pF (phase margin 83 to 93 deg at the
corners, auxloop): 50 to 80 ns at the four corners (settle).

**A bench-only port on the driver.** The first auxloop bench opened the local loop at the cascode
gate through a second subcircuit with the amplifier's output and the cascode gate as separate
ports, the product cell wrapping it; the sign-off run did not find that subcircuit (only the
listed cell is supplied), and such a port would not survive the layout's extraction. Fix: one
subcircuit, and the bench reads the loop gain from the closed loop driven at VREF,
L = H / (1 - H) with H = v(d1) / v(VREF): with the 1 pF compensation capacitor of then it gave
91.2 deg at tt against the open-loop probe's 91.0 deg.

**Too much lag in the stage before the driver (48 deg at tt).** The loopgain bench at tt gave
5.9 dB at 1.3834 GHz (-1.3%), stage 6 (the third common-source stage, 20 um, 0.8 kohm) lagging
48 deg into the driver's 0.2 pF input and its coupling capacitor. Fix: that stage at 32 um and
1.5 mA with a 450 ohm load (DR3 asks 1 to 1.5 mA there), 5 kohm feedback in the first two
common-source stages for more lead, wider PMOS sources (40 um) for more gm, inverters 2 and 3
wider: 8.2 dB at 1.3947 GHz (-0.52%) at tt (`signoff sim ... loopgain --corner tt`).

**The inverters starved at slow_cold and at 1.08 V (DR2).** With both gates at the trip point
(first cut), the loopgain bench at slow_cold gave -20.8 dB at 1.402 GHz, each inverter -1.5 to
2 dB with 51 deg of lag, and at tt process with 1.08 V (pushing's low supply) -3.8 dB: no
oscillation there, so the pushing row could not be measured. Cause: at the trip point the two
gate-source voltages add up to VDD, and at 1.08 V, -40 C, ss the thresholds add up to about 1.0 V:
both devices sit near threshold, and so does their fT. The squarer met the same fault and fixed it
with split gates (its file). Fix: each preamp inverter has split gates, AC-coupled by their own
capacitors and biased by feedback dividers from the output (GN = A + 0.4 (VDD - A), GP = 0.6 A),
which gives each device about 0.24 V more overdrive; devices narrower (9/14.4, 12/19.2,
15/24 um) for about the same input load. Loop gain (loopgain, no mismatch): tt 15.1 dB,
slow_cold 6.0 dB, slow_hot 3.3 dB, fast_cold 17.4 dB; inverters about 9 dB each at slow_cold.
Preamp current at tt rose from 1.1 to 3.3 mA (total 11.5 mW at tt, under the 20 mW row).

**The loop phase spread by about 90 deg across corners.** With a = 0.4 the loopgain bench's
zero-phase crossing sat at -1.95% at both slow corners and +1.0% at fast_cold (tt -0.17%), and the
osc bench gave -2.05% at slow_cold and slow_hot (scratch runs of the osc deck): the frequency row
missed there. A scratch AC run with every coupling network probed (T at 1.402 GHz: tt -7 deg,
slow_cold -52, fast_cold +38) splits it: the seven coupling high-passes lead 87 deg at slow_cold
and 141 at fast_cold (tt 110), because each one's resistance is a stage input resistance that
falls as the stage's gain rises, and R and C move with their corners; the stages lag 208 deg at
slow_cold and 170 at fast_cold (tt 184). This is DR4's fault in another form: most of the lead
comes from several coupling networks near 1 GHz rather than one counted network.
Attempts, each on the loopgain bench at the four corners (f0 at slow_hot / fast_cold):
1. larger preamp coupling capacitors (350 fF, first 200 fF): less lead everywhere and more spread,
   -3.7% / +0.3%: rejected;
2. feedback 6 kohm in place of 8 kohm: all crossings up by about 0.4%, the same spread: rejected;
3. more split-gate overdrive, a = 0.45, 0.5, 0.55: the inverters' gain and phase vary less with
   the corner, and the spread narrows from 2.97% to 2.55% (-1.21% / +1.34% at a = 0.55, tt
   +0.11%). Kept: the osc bench then gives -1.18% (slow_cold), -1.35% (slow_hot), +1.31%
   (fast_cold) and +0.03% (tt), within the 1.5% row but with little margin. Its cost is current:
   the preamp draws 4.7 mA at tt (13.5 mW in all at tt by the osc bench, under the 20 mW row;
   22 mW at fast_cold, which no row bounds: a datasheet figure). The spread itself
   stays open in `signoff/pending` (phase_spread) for the corners issue: one counted lead
   network in place of the coupling leads.

## Margin at the corners (the corners-and-layout issue)

The review of the first cut (RV1) asked for a new phase plan: couplings between about 25 MHz and
f0 / 30 into rhigh bias resistances of tens of kilohms, stage poles set by poly loads, no lead
network unless the stages lag less than the loop needs; budgets on the schematic: zero-phase
frequency within +-0.8% at every corner and sample, loop gain at least 7 dB (worst of 30),
spurious loss at least 10 dB, power at tt at most 13.5 mW. The loopgain bench now prints each
coupling network's gain and lead apart from each stage's gain and lag, and their sums
(`couplingN_*`, `stageN_*`, `couplings_*`, `stages_*`). The first cut's own figures there (the
cells of commit 8b2369d, no mismatch): the stages lag 177 deg in all at tt and the couplings lead
115 deg for -12.7 dB; from slow_hot to fast_cold the inverters' couplings gain 31 deg of lead and
the inverters lose 21 deg of lag, the common-source couplings gain 18 deg and their stages lose
9.5 deg: the spread is the couplings' and the inverters' together.
Three attempts, each run as scratch AC runs of the loopgain deck at the four corners (own runner,
no mismatch), none kept:
1. **The architecture's plan as written** (every coupling into rhigh bias of 25 to 47 kohm, a
   25 to 47 MHz high-pass; inverters and common-source stages with rppd loads). The stages alone
   lag 155 deg at tt, with no lead left to cancel it: the zero-phase frequency fell to -6% at tt
   and found no crossing within +-10% of 1.402 GHz at the slow corners. Cause: with fan-out-of-one
   loads the stages reach 8 to 17 GHz of gain-bandwidth (NMOS fT about 40 GHz at 43 uA/um at tt,
   33 GHz at slow_hot), short of the about 19 GHz at slow_hot that seven stages at 10 deg each need.
2. **Split load resistors in the inverters** (R_up to VDD, R_dn to the footer node, an rhigh from
   the output to a decoupled copy of the bias point): about 30 deg less lag than attempt 1
   (inverter gain-bandwidth about 12 GHz), still about 50 deg short of the loop's need, and the
   loop gain at slow_hot low. Cause: the same gain-bandwidth limit; the decoupled bias node made
   a doublet near f0 until the load was split.
3. **Counted rppd lead networks** (a few kohm of gate bias into each gain stage) on attempt 2,
   with a coordinate search over 30 sizes at the four corners: zero-phase frequency -1.16%
   (slow_cold), -0.95% (slow_hot), -0.26% (tt), +0.31% (fast_cold), a spread of 1.47% against the
   first cut's 2.55%, at 10.2 mW at tt; but the loop gain at slow_hot fell to about 0 dB (each
   degree of lead bought with about 0.2 dB), below the 3 dB row. Rejected.
After three recorded attempts the design goes on with the best for the rows, the first cut's
phase plan, and the frequency budget stays open (`phase_spread` in `signoff/pending`).

**The ideal bottom-plate capacitors cost 3.5 dB at slow_hot.** Each MIM had an ideal capacitor of
5% of its value from its bottom plate to VSS (the kit's model has none). Review RV4: a drawn cell
carries no ideal capacitor, the extraction supplies the real ones. Removed, the loopgain bench
(`signoff sim signoff/lawsaw.toml loopgain --corner C --samples 30`, schematic) gives, worst of 30:
loop gain 14.07 dB (tt), 11.60 (slow_cold), 7.67 (slow_hot), 11.74 (fast_cold), against 3.92 dB at
slow_hot before; spurious loss at least 11.59 dB; zero-phase frequency 1.4085 to 1.4104 GHz at tt
(+0.46 to +0.60%), 1.3949 to 1.3970 (slow_cold, -0.51 to -0.36%), 1.3941 to 1.3961 (slow_hot,
-0.56 to -0.42%), 1.4284 to 1.4322 (fast_cold, +1.88 to +2.15%). The loop-gain and spurious budgets
hold on the schematic; the frequency budget does not (fast_cold), and on the schematic the whole
loop now sits 0.5% higher: the drawn cells' wiring and plates bring it back down, which the
extracted runs measure.

**Gate-bias resistors (review RV3), a departure kept.** The specification's gate bias is rhigh of
tens of kilohms. The preamp's split-gate dividers (rppd 8 and 6.5 kohm) and the common-source
stages' drain-to-gate resistors (rppd 5 and 10 kohm) are also the stages' shunt feedback: they set
each stage's output pole and input resistance, and so the coupling leads that the phase plan needs
(attempt 1 above shows the loop with tens of kilohms there: no crossing near resonance at the slow
corners). The driver's gate network (rhigh 1.2 + 2.1 kohm) is low for settling: the last gain
stage kicks the driver's gate through 0.86 pF as the supply ramps (the settling note above). The
settle bench shows every bias and coupling node settled within the 100 ns row at every corner
(`settle_ns` and its slowest node in settle's post.log).

## The drawn core and its extraction

**The first drawn core lost 6.7 dB at tt and 17 dB at slow_hot.** The first cut of `lawsaw_core`
(DRC and LVS clean, 300 x 52 um; preamp, gain and driver blocks abutting in a line, each 50 um
tall with its NMOS at the bottom and its PMOS at the top of the frame), C-only extraction, loopgain
with no mismatch (`signoff sim signoff/lawsaw.toml loopgain --corner C --samples 0`): tt 8.8 dB at
-1.09% (schematic 15.5 dB at +0.54%), slow_hot -7.5 dB at -6.6%, slow_cold -1.9 dB at -5.6%,
fast_cold 13.4 dB at +0.36%. The stages lagged 55 deg more in all at slow_hot. Cause: wiring
capacitance on the signal nets (the extraction's totals: 29 to 32 fF on each inverter output,
42 fF on each common-source output, 62 fF on the driver's input line, 52 fF on the driver's gate,
104 fF on its cascode node and 91 fF on XOUT, of which 40 fF to VDD and 31 fF to the cascode
node), from 43 um output lines running the frame's height beside supply straps and bias tracks,
and from a Metal2 strip over every source and drain strip of the wide devices. A stand-in (the
schematic with each extracted net's total capacitance to VSS; scratch AC runs of the loopgain deck)
reproduced the extraction within 0.2 dB and 0.3% at tt, and showed what halving every signal net's
wiring would give: slow_hot 3.6 dB at -2.1%, fast_cold 15.2 dB at +0.93%: not enough at the slow
corners, where each stage has the least gain-bandwidth.
Fix, in two parts. The layout: the blocks redrawn compact (each stage's PMOS beside its NMOS, short
output nodes, signal wires away from supply metal; fewer and wider fingers in the gain stages, the
cascode and the driver's PMOS load, which the schematics now have). The circuit: more current
where the slow corners lag: the preamp's inverters 4/3 wider (12/19.2, 16/25.6, 20/32 um, the
feedback dividers 6 and 4.9 kohm, coupling capacitors 200 and 267 fF), the common-source stages
with 60 um PMOS sources (1.5x), NMOS 26/26/42 um and load resistors 0.75x. On the stand-in with
half the first cut's wiring: slow_hot 6.2 dB at -1.43%, slow_cold 11.4 dB at -1.20%, tt 14.4 dB at
+0.02%, fast_cold 13.8 dB at +1.23%. Its cost is power: 17.2 mW at tt on the schematic
(`signoff sim ... osc --corner tt --schematic`), under the specification's 20 mW but over the
13.5 mW budget of this issue.

**The compacted core (layout attempt 2).** The three blocks redrawn for the new sizes, compact:
in the gain block each stage's NMOS and PMOS source stacked so that their drain bars are one short
output bar running straight to the next coupling MIM, each finger strip up to Metal2 through one
via at one end only, each MIM plate brought down by one via stack where it is wired; in the preamp
the NMOS and PMOS of each inverter together in the middle of its column on one short Metal1 drain
bar, the coupling MIMs stacked with their top plates joined in TopMetal1, the feedback dividers
lying horizontally in pairs; in the driver each signal device one PCell with one gate strap, the
cascode and the PMOS load on top of each other sharing a 16 um XOUT bar, the cascode node reaching
the auxiliary amplifier on one straight wire. `lawsaw_core` is 279 x 52.5 um (14,645 um2), DRC and
LVS clean (`signoff run signoff/lawsaw_core.toml --only drc,lvs`). Wiring capacitance on the signal
nets of the C-only extraction (fF, first cut in brackets): inverter outputs 13.0, 14.3, 14.0 (29 to
32), inverter gates 7.2 to 9.1, common-source outputs 17.5, 17.5 (42) and the gain block's output
with the driver's input line 38.3 (62), the driver's gate 32.0 (52), its cascode node 47.4 (104),
XOUT 30.9 (91; 14.5 of it to VDD). What is left is mostly the devices' own finger strips (the kit
PCells' Metal1), the MIMs' bottom plates (about 3 fF for 13 to 14 um squares) and the driver's
110 one-micron fingers (kept like the bias block's VBN diode for matching).
Loopgain on the extraction, no mismatch (`signoff sim signoff/lawsaw.toml loopgain --corner C
--samples 0`): tt 14.3 dB at 1.4045 GHz (+0.18%), slow_cold 11.8 dB at 1.3887 (-0.95%), slow_hot
6.6 dB at 1.3858 (-1.16%), fast_cold 13.1 dB at 1.4231 (+1.50%); spurious loss at least 13.2 dB.
Against the first drawn core (tt 8.8 dB, slow_hot -7.5 dB) the compaction and the retune gave back
5.5 dB at tt and 14 dB at slow_hot. The wiring moved every corner's zero-phase frequency down by
about 0.85% (schematic, same sizes, no mismatch: slow_hot 1.3975 GHz, fast_cold 1.4347); the
spread from slow_hot to fast_cold, 2.66%, is the schematic's.

**Inverter 3's coupling 300 fF, and shorter transients (layout attempt 3).** Inverter 3's coupling
MIMs grew from 267 to 300 fF (15 x 13.33 um, not square, so that CN's top and the NMOS under it
stay low for the latch-up rule's 20 um from the footer's tie; read in full, that rule needs the
NMOS lower still: "Two layout rules read in full on the drawn core"): on the schematic it moves the zero-phase frequency -0.15% at fast_cold and
-0.04% at slow_hot. On the extraction (no mismatch): tt 14.5 dB at 1.4038 GHz, slow_cold 11.7 dB at
1.3879, slow_hot 6.6 dB at 1.3849 (-1.22%), fast_cold 13.6 dB at 1.4218 (+1.41%). The extracted
core has about 630 transistor fingers against about 80 devices in the schematic, and a nanosecond of
the osc transient costs about 2.5 s at fast_cold: the 800 ns osc run did not end within signoff's
30 minutes. Scratch runs of 400 ns (the previous layout) showed the frequency steady within 0.001%
from 150 ns on at every corner, so osc now runs 400 ns and pushing one 500 ns run with supply steps
(1.2, 1.32, 1.08 V) in place of three 500 ns runs. Neither has run through the sign-off yet.


**The sign-off on the extraction (this layout).** `make signoff` of 2026-12-24 on the cells and
layout of commit 29da2c9: every row with a bench met at every corner, the loop rows worst of 30
mismatch samples: loop gain 13.31 dB (tt), 9.69 (slow_cold), 4.87 (slow_hot), 12.85 (fast_cold);
spurious loss at least 12.38 dB; osc at 400 ns +0.03%, -1.12%, -1.36%, +1.35%; pushing 0.60%;
power 17.2 mW at tt. What is thin: the frequency at slow_hot and fast_cold (0.14% inside the row
with no mismatch; the loopgain samples reach -1.40% and +1.48%), and the loop gain at slow_hot
(4.87 dB against 3). The extracted transients also print the kit resistor model's debug warning
"V(i1,c) voltage is greater than specified by vmax" for three rhigh/rppd resistors (the driver's
gate network, the bias block's IBIAS resistor) during the supply ramp; the kit's rhigh and rppd
models set no vmax (the Verilog-A source's default is 9.9e9 V); why it fires was not traced.

## The control logic and its power-on reset

**The logic's flow (lawsaw_ctrl through OpenROAD-flow-scripts, `make ctrl`).** Failures met on the
way to the configuration in flow/, each with its fix:
- OpenSTA never finished with a generated clock sourced at a register's clock pin. Fix: each ripple
  clock is sourced at its master's own pin.
- The clock-tree builder crashed on the ripple clocks. Fix: they are created after the tree.
- Ripple clocks on Q_N, which also fed D, gave false hold misses of -0.25 to -1.30 ns. Fix: each
  later stage is clocked through an inverter from the previous stage's Q.
- en_analog budgeted from the rising edge missed by 0.55 ns. Fix: budgeted from the falling edge
  (the gate latch changes while clk_raw is low).
- A stop gate in the first count stage (to freeze the count after READY) missed the 0.70 ns period
  by 0.12 ns: the eight low stages keep toggling after READY; READY itself stays set.
- Verilator skipped a 0.02 ns EN pulse at a clock edge. Fix: the bench's pulses under the clear's
  0.17 ns minimum width are not expected to restart the wait.

**The power-on reset (cells/lawsaw_por.sp).**
- POR_N sat at half of VDD up to 0.4 to 0.6 V of supply (scratch run at tt). Cause: below the
  thresholds no inverter resolves a mid-level input, and one shared header let the divider pull the
  sense node low. Fix: separate headers, inverters sized toward their reset state, small MIMs to the
  right rail, and 96 fF on POR_N.
- It released at 1.045 V at slow_cold (`signoff sim ... por --corner slow_cold`). Cause: the RC
  delay loaded the first inverter, adding about 41 ns. Fix: two buffers before the RC and a shorter
  RC (20 um of rhigh, 14 ns): 0.955 V.

**The logic in the loop: first not wired, for the simulation's cost.** The top with the logic (the
flow's write_cdl netlist on the kit's standard-cell SPICE, made readable for ngspice by replacing
its escaped bus brackets), the power-on reset, EN OR gate-open into the bias block, and the
squarer split into CLK_RAW (stage 2) and three output inverters after the logic's NAND ran first
in a scratch copy on the schematic netlists: osc at slow_hot took about 14 minutes for 400 ns
against 1.0 without the logic, and the extracted osc already took 16 to 17.5 minutes: past the
bench's 30 minutes and CI's 40. Fix, in two parts:
- The extraction's fingers are merged into one device each (tools/merge_fingers.py, `make
  extracted`): 629 fingers of the core become 44 devices, 29 of the bias block 12. A 60 ns osc
  at tt on the extracted core, scratch runs of both netlists: XOUT 0.9472 against 0.9473 Vpp,
  supply 14.446 against 14.436 mA, loopgain 14.460 dB both; 69 s against 7.4 s. Mismatch: the
  kit draws the width and length offsets once for a merged group, a larger spread than that of
  independent fingers (the loop rows' mismatch samples are the harder case).
- What is left is the logic: about 2.3 to 2.8 s a nanosecond on one thread (scratch runs of the
  logic alone with an ideal 1.4 GHz clock: about 2.3 ms a Newton iteration for its ~400 PSP
  devices; KLU saves 12%, device bypass 8%, reltol 1e-3 27%, which would cost the frequency's
  accuracy and was not taken). KLU is set in every deck that carries the logic but the noise deck
(which KLU breaks), and in settle (no logic; the same settle_ns with it at every corner): loopgain
at tt, scratch copies of the sign-off deck, 43.2 s against 12.3 s with
the same post figures (XOUT, XIN and every stage's node within 1e-5); 60 ns of osc at slow_hot
71.1 s against 63.8 s, XOUT within 10 nV. The runt bench's maximum step went from 2 to 5 ps (its
runts' corners are breakpoints of the source): at fast_cold the same count at all 85 read points,
runt_max_step 1 and runt_bad 0 both ways, 16.6 against 8.7 minutes. The osc bench runs 400 ns instead of the architecture's 1.2 us
  (which its first run, at tt, took past signoff's 30 minutes and was stopped with no figures):
  osc at tt took 18.5 minutes for 400 ns (`signoff sim ... osc --corner tt`). `osc_run_length`
  in the pending list.

**CI took 48.6 minutes with the logic in the loop (budget 40).** `.ci/run` on a clean clone of
3035740 with an empty HOME: green, every configuration SIGNOFF PASS, 2914 s. From the run folders'
times: the top's benches used 264 CPU-minutes (loopgain 71, osc 59, ramp 44, model 34, runt 30,
pushing 21, the rest 5), 33 minutes on 8 cores, but the run took 44: signoff starts the benches
in the order of the rows that name them, and the ramp rows came last, so ramp at fast_cold (17
minutes) started 25 minutes into the run and ended it alone; the three small configurations ran
first, one after another, for 4.5 minutes. Fix: the ramp and runt rows stand first among the
project's rows, and `make signoff` runs the four configurations at once. Not fixed: at tt with
mismatch, 15 of the 30 loopgain samples find their operating point only after gmin and source
stepping fail, by ngspice's transient fallback (about 3 minutes each, 48 of loopgain's 71
CPU-minutes). Without the logic the same sample converges at once (0.6 s, scratch copy of
tt_sample_10); CLK_RAW sits at mid-rail at the operating point (the squarer's stage 2 at its trip
point), and the clock buffers and flops behind it make the Newton step ill-conditioned.
Node-sets of every register's state, rshunt, itl1 and optran settings (nine scratch variants)
did not help. What did: the deck ran that slow operating point twice, once for its `op` (ENA) and
once inside the AC analysis; with `.option keepopinfo` the AC analysis's own operating point is
kept and ENA is read from it, one operating point a run (tt_sample_10: 96 s against about 190 s,
the same gain_db, f0_ghz and spur_loss_db). And the ramp bench runs 280 ns instead of 320 (READY
at 224.7 ns at the latest, slow_cold, in that CI run). CI on clean clones, green each time:
52cb510 (the scheduling alone) 2526 s; 5d4d926 (with keepopinfo and the 280 ns ramp) 1943 s.

**READY forced high by the ramp's .ic read as an early READY.** The ramp bench forces every flop
and READY to 0.6 V at t = 0 (the architecture: the flops' states forced by .ic); its first post
counted READY's fall and rise as two rises and failed. Fix: READY is judged from the supply ramp's
end (10 ns), and `ready_clear_ns` prints when the forced READY first fell under 10% of VDD (tt
2.2 ns, slow_hot 3.0 ns, both inside the ramp; a READY still high at the ramp's end is read as
high before READY and misses ready_low_at_powerup). Since READY and the clock's gate are
qualified by POR_N inside the logic (below), only the registers are forced, READY and CLK are
judged from t = 0, and `ready_clear_ns` is gone.

**CLK at 0.19 V during the supply ramp (osc at tt).** The first osc post read CLK before READY
from t = 0 and missed clk_gated_before_ready (0.06 V) with 0.19 V at 6 ns, where the supply is
0.72 V: every cell is below its thresholds and the gate's latch is not yet cleared (POR_N holds
the logic from the ramp's end to about 20 ns). After the ramp CLK stays at 0.1 mV until READY.
Fix: the row is judged from the supply ramp's end, as the ramp bench's; `clk_ramp_v` prints the
ramp's peak as information (0.19 V is 27% of the supply at that instant, under a CMOS input's
threshold).

**The oscillation at fast_cold moved up 0.1% with the logic in the loop (not isolated).** osc at
fast_cold reads 1.42232 GHz (+1.45%; `signoff sim ... osc --corner fast_cold`, the same over
300 to 400 ns and over 220 to 400 ns) against 1.42094 GHz (+1.35%) in the sign-off run before the
logic; tt 1.40300 against 1.40239 GHz, slow_hot 1.3829 both. The small-signal loop did not move:
loopgain at fast_cold crosses zero phase at 1.4218 GHz, the model fit's unmerged run without the
logic at 1.42175. So the shift is in the large-signal oscillation; what changed there is the
squarer's load (CLK_RAW drives the logic's clock buffers instead of the 10/15 um output stage)
and the merged fingers at large amplitude (checked at tt only). Not isolated: each osc run at
fast_cold costs 23 minutes. The row (1.5%) is met at 10 ps; the step's own error is `osc_step`.

**READY pulses during the supply ramp (found in the start-up plot; READY since qualified by POR_N,
below).** In the osc
bench's power-up (CI sign-off run of 5d4d926, osc.dat read by a scratch script) READY reaches
0.445 V at 6.6 ns at tt, where the supply is 0.79 V, and 0.487 V at 0.92 V at slow_cold, and falls
under 10% of VDD within 0.07 ns: until the supply is high enough for the flops' asynchronous clear
to win, the READY flop's output follows whatever state it woke in. The rows judge READY from the
ramp's end; this stands as `ready_during_ramp` in the pending list.

**The gate's NAND skewed the duty.** With the logic's NAND (two NMOS in series) before the output
inverters, the squarer bench's duty fell from 49.8 to 47.4% at tt (scratch), osc's to 44.8% at
slow_hot. Fix: the first output inverter's P/N moved to 0.8/1.8 um, which re-centres CLK's
threshold after the NAND's slow fall: squarer duty 50.3% at tt, osc 48.6% at tt
(`signoff sim ... squarer --corner tt`, `... osc --corner tt`).

**READY qualified by POR_N with an and2 missed its output budget.** The first qualification was
an sg13g2_and2_1 after the READY flop's Q: `make ctrl` ended with -0.06 ns on ready at the slow
corner (0.10 ns output budget; Q 0.34 ns, the and2 0.14 ns, the flow's output buffer 0.13 ns),
which the flow's repair could not recover. Cause: two stages after the flop's later output. Fix:
READY = NOR(Q_N, NOT POR_N) in one sg13g2_nor2b_1 (Q_N comes out before Q in the kit's slow
Liberty, and the nor2b's inverter is on POR_N's side, which is not timed): worst slack 0.00 ns,
as before (the gate latch's borrowing), no endpoint violated. The clock's gate took an and2 of
the latch output with POR_N before the unchanged clock NAND, so that CLK_RAW's path to CLKN keeps
the one nand2 the squarer's first output inverter is sized for: osc at tt on the new netlist
reads duty 48.57% (48.58% in the CI run of 5d4d926), 1.403014 GHz, startup 46.74 ns, READY at
225.5 ns, 17.77 mW (`signoff sim signoff/lawsaw.toml osc --corner tt --samples 0`, 1608 s on a
shared machine). The planted bug ctrl_gate_no_por
(the gate latch not cleared) is now caught by the command bench's por run and not by its states
run: a por_n pulse that spans a low phase of CLK_RAW lets the latch load READY's cleared 0, and
CLK is shut by the qualification while por_n is low. signoff's mutants keep one survivor, POR_N
stuck high at the nor2b: in a logic simulation the clears act at once, so the qualification is
redundant there; the command bench's probe forces the registers high while por_n is low and
fails without either gate (12339 failures on a scratch copy with both removed).

**READY and CLK still rise while every cell is below threshold (osc from 0 V, with the
qualification).** A scratch copy of the osc bench cut to 30 ns, more nodes saved (`signoff sim`
of a scratch configuration, tt and slow_cold at once, 61 s): READY reaches 0.382 V at 5.29 ns
(supply 0.635 V) at tt and 0.496 V at 6.86 ns (0.741 V) at slow_cold; CLK 0.163 V at 5.80 ns
(0.696 V) and 0.130 V at 7.40 ns (0.800 V). READY is over 0.06 V from a 0.11 V supply to 0.65 V
(tt, 0.9 to 5.4 ns) and to 0.76 V (slow_cold), CLK from 0.50 to 0.71 V (tt) and from 0.54 to
0.81 V (slow_cold); from 6.5 ns (tt) and 8 ns (slow_cold) to 30 ns both stay under 0.4 mV. Before the qualification the osc bench's power-up read READY 0.445 V at
0.79 V (tt) and 0.487 V at 0.92 V (slow_cold), CLK 0.19 V at 0.72 V (tt). Cause: under about 0.55 V of supply
(tt) no cell drives any node. Every node of the logic, the flow's input buffer on POR_N among
them, sits at 50 to 57% of the supply (its capacitance to the rising rail, PMOS drains in the
n-well, against that to VSS): the buffer's output is at 0.28 V at a 0.50 V supply while POR_N
itself is at 11 mV. POR_N's gates hold READY and the gate low only once that buffer resolves
(5.0 ns at tt), and READY's pin, two cells later (the nor2b and the flow's output buffer), peaks
just before it resolves; CLK follows up to 23% (tt) and 16% (slow_cold) of the supply through its
driver's 15 um PMOS drain against the 50 fF load until the squarer's three inverters resolve
after CLKN. No
standard cell holds a node low below threshold, so no logic change reaches 0.06 V there. The
ramp bench, whose supply starts at 0.6 V from an operating point, shows the qualification
itself: READY at most 2.1 mV and CLK at most 0.7 mV from t = 0 at the four corners with every
register forced set.
Attempt (squarer's output driver, not kept): MIMs that give the output inverters their
off-state levels on a fast edge, as the power-on reset's cell does, 24 fF from C1 to VSS and
24 fF from C2 to VDD (scratch copies of the 30 ns osc and of the squarer bench, ngspice on the
generated netlists): CLK 0.075 V at 4.37 ns (0.525 V) at tt and 0.100 V at 6.22 ns (0.672 V)
at slow_cold, still over 0.06 V; at tt CLK now peaks before the cells resolve, set by the
output stage's own PMOS drain; the squarer bench's duty moved from 50.29 to 51.93% at tt and its
current from 0.39 to 0.47 mA. Not kept: it misses the level and moves the duty that every osc
row reads. Stands as `ready_during_ramp` in the pending list; what would hold the pins is a
passive element at the pins (a pull-down or a capacitor to VSS), outside the logic and the
output driver.

## The model

**The model against the transistors (model bench, `signoff sim ... model`, extracted, 250 ns).**
Frequency agreement 0.16 to 0.22% at the four corners (row: 0.5%). The model sits above the
transient at every corner, and the cause is the transient's 10 ps maximum step, not the model:
on the schematic at tt the oscillation reads 1.40978 GHz at 10 ps, 1.41177 at 2 ps and 1.41188 at
1 ps (+0.15%, converging), and the extracted fast_cold at 2 ps reads 1.42329 GHz against 1.42095
at 10 ps, within 0.01% of the model. At 2 ps fast_cold lies +1.52% from 1.402 GHz, over the
frequency row's 1.5%; the sign-off's osc (10 ps) reads +1.35%. Not fixed: a 2 ps osc on the
extraction costs several times the present 17.5 minutes (`osc_step` in the pending list).
**XIN's load is larger than budgeted.** The fitted input admittance at tt is about 120 fF with
0.75 kohm (the architecture budgets 50 fF at XIN); leaving it out moves the model's tt frequency
from 1.4038 to 1.4084 GHz (0.33%; design review DR9).
**Phase noise.** Leeson from .noise (rppd and rhigh checked to make 4kTR): -78.5 dBc/Hz at 1 MHz at
tt, -67.9 to -73.2 at the other corners, against the stretch row's -75. The flicker corner, 21 to
25 MHz read from XOUT's baseband noise, costs about 14 dB; white noise alone gives -82 to -92.

## The frequency at a converged step (design review RV7)

**The frequency row read 0.1 to 0.2% low on the osc bench's 10 ps step.** The osc bench (gear, the
configuration's method, 10 ps maximum step) read fast_cold at +1.45%, inside the 1.5% row, where a
2 ps run read +1.52%. Cause: gear's numerical damping shortens the oscillation's phase per step; the
error falls with the step squared. Fix: a `frequency` bench, the analog loop alone (bias, core,
squarer, resonator; the logic's input load on CLK_RAW in place of its transistors), read where
halving the step moves the figure by under 0.02%. The step study, `signoff sim` of copies of that
deck (each its own scratch configuration) on the extracted core and bias, no mismatch, 250 ns,
frequency of XOUT over the last 100 ns, in GHz, with each run's wall time (8 runs at once on
8 cores, signoff's extraction step included):

| method, maximum step | tt | time | fast_cold | time |
|---|---|---|---|---|
| gear 10 ps | 1.402326 | 137 s | 1.420908 | 146 s |
| gear 5 ps | 1.404037 | 155 s | 1.422540 | 146 s |
| gear 2 ps | 1.404806 | 326 s | 1.423289 | 310 s |
| gear 1 ps | 1.404918 | 538 s | 1.423406 | 531 s |
| trapezoidal 10 ps | 1.404107 | 64 s | | |
| trapezoidal 5 ps | 1.404722 | 116 s | 1.423201 | 140 s |
| trapezoidal 2.5 ps | 1.404896 | 236 s | 1.423381 | 240 s |
| trapezoidal 2 ps | 1.404916 | 254 s | | |

Gear's figure moves 0.055% from 5 to 2 ps and 0.008% from 2 to 1 ps at tt (0.053% and 0.008% at
fast_cold); the trapezoidal method's by 0.044% from 10 to 5 ps and 0.012 to
0.013% from 5 to 2.5 ps (tt, fast_cold). The kit's PSP devices ran with the trapezoidal method at
every corner (five runs at 5 ps, none stopped). Chosen: the trapezoidal method at 5 ps, 2.2 times
cheaper than gear at 2 ps, halving moving it by 0.013%. Its figures sit 0.014% under gear
at 1 ps; extrapolating gear's h^2 error from 2 and 1 ps puts fast_cold's converged figure at
1.42345 GHz, +1.53%. The frequency is steady from about 100 ns (gear 2 ps: the figure over 100 to
200 ns within 0.0003% of that over 150 to 250 ns at tt and fast_cold), so 250 ns leaves the slow
corners' later start-up room. At the other corners, trapezoidal 5 ps: slow_cold 1.389210 GHz
(-0.91%), slow_hot 1.385893 (-1.15%), fast_hot 1.410444 (+0.60%).

**fast_cold misses the frequency row at the converged step.** +1.51% at the bench's step
(1.423201 GHz), +1.53% converged, against 1.5%: the amplifier's phase moves 88 deg across the
corners (design review RV8), which the phase-plan issue redesigns. Pending (`lawsaw:spec:frequency`)
with its figure; `osc_step` is closed by the bench.

**The logic's transistors are not in the frequency bench.** At 2 ps on the extraction at
fast_cold the loop read 1.42329 GHz with the logic at transistor level (design review RV19) and
1.423289 GHz without it (the step study above), and the logic costs about 18 times the loop
alone. The logic's clk_raw pin drives two sg13g2_buf_2 inputs (the flow's clock tree), 2.62 fF
each in the kit's typical Liberty: CLK_RAW carries 5.2 fF in its place. CLKN, which only the
logic's NAND drives, is held at VDD (CLK low). The osc bench keeps the logic (READY, gating, duty,
power, the analog enable).

## Five corners and affordable benches

**The loop benches carried the logic's flops at a mid-rail clock (design review RV12).** With the
logic's transistors in loopgain, CLK_RAW sat at mid-rail at the operating point: 15 of 30 samples
at tt found it only by ngspice's transient fallback, 2 of 30 at ss -40 C 1.32 V found none. Fix:
loopgain carries the logic's input load in its place, in both instances of the IP (the one under
test and the replica): 5.2 fF on CLK_RAW (the flow's netlist drives two buf_2 inputs from
clk_raw, 2.62 fF each in the kit's typical Liberty), EN straight into the bias block (the logic's
en_analog, EN OR gate-open, is high with EN high), the squarer's CLKN at VDD (the gate shut), no
power-on reset; en_analog_v and ena_v are no longer printed there. Against the deck with the
logic, both at 2500 points a decade, no mismatch, extracted (scratch benches through `signoff sim`
of the two decks): tt 1.2 V 14.500 and 14.500 dB, 1.403865 and 1.403863 GHz, spurious loss 14.311
and 14.311 dB; slow_cold 1.32 V 21.940 and 21.940 dB, 1.399220 and 1.399218 GHz, 5.602 and
5.603 dB; fast_hot 1.08 V 5.392 and 5.407 dB, 1.410035 and 1.410011 GHz (-0.002%), 24.167 and
24.148 dB. The replica's squarer had its CLKN on its own CLK_RAW (the gate open); with it so, the
figures move by at most 0.0003 dB and 1 kHz at the same three points: its XIN does not see it.
Every one of the 310 loop runs below found its operating point without the transient fallback.
In each run.log: no "Transient op", no source stepping, no true gmin stepping, no "stepping
failed", no error; both AC analyses' operating points (661 and 482 data rows, both written) came
by plain Newton in 6 runs and by dynamic gmin stepping, completed, in 304 (its first Newton pass
ends in a "singular matrix" warning, mostly at the driver's gate filter node f; the deck with the
logic gives the same warning and stepping at nominal). `make schematic-loop`: the same in all 300
runs (292 with dynamic gmin stepping).

**The AC sweep: 1143 points in place of 8253 (1124 after the merge).** loopgain and core_loop sweep 10 MHz to 20 GHz at
200 points a decade (the architecture's floor) and 1.25 to 1.56 GHz at 5000 points a decade
(0.046% steps, finer than the former 0.092%); the fine span holds the resonance, the +-10% edges
where the spurious bound is read and the model's admittance band. The post scripts and the
model's fit merge the two sweeps by one function (measure.py, merge_sweeps: the fine sweep's
points replace the coarse ones within its span). Scratch benches of the same deck with five
sweeps in one run (no mismatch, extracted), new against 2500 points a decade:
tt 1.2 V 14.5004 against 14.4997 dB, 1.403864 against 1.403863 GHz, 14.3116 against 14.3112 dB;
slow_cold 1.32 V 21.9427 against 21.9395 dB, 1.399224 against 1.399218 GHz, 5.6038 against
5.6025 dB; fast_hot 1.08 V 5.4093 against 5.4066 dB, 1.410005 against 1.410011 GHz, 24.1485
against 24.1475 dB. Over these, the other eight corner and supply points and 30 mismatch samples
each at slow_cold 1.32 V and fast_hot 1.08 V: gain within 0.0041 dB, zero-phase frequency within
0.0012%, spurious loss within 0.0014 dB of the 2500-point sweep; halving the fine step moves the
gain by at most 0.0010 dB and the frequency by at most 0.0002%; halving the coarse step moves the
spurious loss by at most 0.0014 dB. core_loop at the five corners: within 0.004 dB and 0.0012% of
its 2500-point sweep (`signoff sim signoff/lawsaw_core.toml core_loop`, the old deck beside). A
refit of the model's amplifier and admittance at tt from the merged sweep moves its small-signal
zero-phase frequency by 0.0015% against model/fit.json (not regenerated here; its amplifier fit's
largest error is 0.087 dB and 0.40 deg, the fine span weighing more, against 0.058 dB and 0.27 deg).

**The loop rows at five corners and both supplies.** Extracted core and bias, worst of 31 (30
mismatch samples, `signoff sim signoff/lawsaw.toml loopgain --samples 30 -j 3`, and the nominal
run, `... --samples 0 --at vdd=1.08,1.32 -j 3`; signoff's rows with `at` run the 30 samples and
no nominal, so a sign-off's cells are worst of 30):

| corner | supply | loop gain (dB) | spurious loss (dB) | zero-phase frequency (GHz) |
|---|---|---|---|---|
| tt | 1.08 V | 9.24 | 16.21 | 1.39806 to 1.40061 (-0.28 to -0.10%) |
| tt | 1.32 V | 14.93 | 11.14 | 1.40589 to 1.40818 (+0.28 to +0.44%) |
| slow_cold | 1.08 V | 9.70 | 11.73 | 1.38508 to 1.38953 (-1.21 to -0.89%) |
| slow_cold | 1.32 V | 20.56 | 4.00 | 1.39759 to 1.40040 (-0.31 to -0.11%) |
| slow_hot | 1.08 V | 4.84 | 16.58 | 1.38204 to 1.38639 (-1.42 to -1.11%) |
| slow_hot | 1.32 V | 13.59 | 10.69 | 1.39371 to 1.39631 (-0.59 to -0.41%) |
| fast_cold | 1.08 V | 9.49 | 16.81 | 1.41034 to 1.41301 (+0.59 to +0.79%) |
| fast_cold | 1.32 V | 12.37 | 12.59 | 1.41990 to 1.42348 (+1.28 to +1.53%) |
| fast_hot | 1.08 V | 3.97 | 23.16 | 1.40870 to 1.41090 (+0.48 to +0.63%) |
| fast_hot | 1.32 V | 6.03 | 19.94 | 1.41589 to 1.41849 (+0.99 to +1.18%) |

The loop-gain row holds everywhere, by 0.97 dB at fast_hot 1.08 V (sample 19). On the schematic
(`make schematic-loop`, worst of 30) the least gain is 4.00 dB there and the frequency spans
-0.44% (slow_hot 1.08 V) to +2.39% (fast_cold 1.32 V).

**The spurious loss misses at slow_cold 1.32 V (not fixed: the amplifier's redesign).** 4.00 dB
at worst (sample 24) against the 6 dB row, 26 of 31 runs under 6 dB, the nominal 5.60 dB, median
5.51 dB; schematic 2.86 dB at worst. Cause: the zero-phase crossing near 0.37 GHz (design review
RV16), whose loop gain grows with the supply. The review's 4.85 dB at worst of 30 there came from
other draws, not another circuit: a sample's mismatch depends on the devices ahead of the core in
the deck, and the logic's transistors took draws of the same seed (scratch copies of the deck
with the logic at slow_cold 1.32 V: sample 1 5.43 dB against 4.81 dB without them, sample 24
4.99 against 4.00; the median then was 5.45).

**The benches' cost.** loopgain: one run takes 1.6 to 2.6 s of ngspice on one thread (KLU; 2.8 s
with the default solver at tt 1.08 V), 2.47 s of CPU with its post and signoff's share (752.9 s
for the 305 runs of the samples call, 33.4 s for the 10 nominal runs): 12.9 CPU-minutes for the
310 runs, 4.6 minutes on three cores. Before, loopgain took 71 CPU-minutes for its 124 runs at
four corners (CI run of 3035740), 15 to 23 s a run with the logic where the operating point
converged and about 3 minutes where it fell back to a transient. `make schematic-loop`: 567.7 s of
CPU for 305 runs, 3.3 minutes on three cores. The cells' own configurations at five corners
(`signoff run signoff/lawsaw_core.toml`, `signoff run signoff/lawsaw_bias.toml`): SIGNOFF PASS,
core_loop_gain 5.53 dB at fast_hot (least of five), bias_block_settling 40.8 ns at fast_hot
(59.8 ns at slow_cold, the slowest).

**The osc bench with the logic took 29 minutes at tt, at the edge of a bench's 30.** `signoff sim`
of osc at tt (gear, 10 ps, the logic at transistor level; scratch configuration, with up to eight
other runs on the machine): 1735 s, against the 18.5 minutes of an earlier run on a quieter machine.
Cause: the logic's ~400 devices at every Newton step; gear's error control takes small steps on
the analog loop too. Fix: the trapezoidal method at the same 10 ps maximum step, as the frequency
bench: 1154 s with the same figures (start-up 45.95 against 46.74 ns, clk_raw_ns 36.16 against
36.19, READY 225.22 against 225.49 ns, duty 48.57 against 48.58%, amplitude 0.9430 against
0.9429 Vpp, power 17.768 against 17.766 mW). A 20 ps maximum step was slower still (stopped
after 22 CPU-minutes). The bench's limit is set to 45 minutes for a loaded machine. Tried on the
runt bench and not taken: the trapezoidal method at its 5 ps step took 810 s at tt with the same
counts (82 runts, steps -1/0/+1: 7/75/0), no faster than gear: the runts' source corners set its
steps, not the error control.

**The ramp and runt benches, with the fifth corner, passed CI's CPU budget.** With READY qualified
by POR_N, the ramp bench (gear, 10 ps, the logic at transistor level, 280 ns) took 1217 s at tt,
861 at slow_cold, 822 at slow_hot and 1623 at fast_cold, and the runt bench 845 s at tt
(`signoff sim ... ramp|runt`, up to eight runs on the machine); with the osc bench at five corners
that passes CI's 200 CPU-minutes before any analog bench. Fixes: the ramp bench with the
trapezoidal method at its 10 ps step, the same figures at tt and fast_cold (READY after 261 and
260 cycles, at 205.44 against 205.65 ns and 197.64 against 197.76 ns, READY and CLK at most 2.1
and 0.4 mV) in 641 s against 1217 s and 892 s against 1623 s; the runt bench at a 10 ps maximum
step (its runts' corners are its source's breakpoints): the same runt table as at 5 ps at tt
(steps -1/0/+1 7/75/0, runt_bad 0), fast_cold (0/80/2, runt_max_step 1, runt_bad 0) and slow_hot
(25/56/0 with one broken group, below), in 470 s against 845 s (tt), 546 s against 623 s
(fast_cold) and 451 s against 781 s of CPU (slow_hot). Of these runs, the tt run at 10 ps and the
fast_cold run at 5 ps had the netlist from before the POR_N gates, which the counter's first flops
do not see.

**A runt breaks the ripple at slow_hot with the new netlist (not fixed).** The CI run on a clean
clone of 4670fbf read runt_bad 1 at slow_hot (group 70 at 212.0 ns, a 140 ps low runt 30 ps before
the first pulse's fall: count 6 to 6, step -2, ripple broken), where every earlier sign-off run
read 0 there; first taken for the 10 ps step, but the 5 ps run of the same netlist reads the same.
The counter's RTL is unchanged; the flow ran again for the POR_N gates, so its new placement and
buffering of the ripple stages is the candidate cause (not traced). Pending (runt_corrupt).

**The osc bench at five corners still cost about 100 CPU-minutes with the trapezoidal method.**
`signoff sim` of osc, trapezoidal at 10 ps: 1154 s at tt (before the POR_N gates), 1260 s at
fast_cold. The osc bench reads no frequency now, and its rows (start-up, duty, power, the logic's
levels and enable) need no 1e-4 tolerance. Fix: a relative tolerance of 1e-3 (ngspice's default)
in this deck alone, with the trapezoidal method. The same figures at all five corners against the
runs at 1e-4 (CI run of 5d4d926 for slow_cold and slow_hot, the trapezoidal runs above for tt and
fast_cold): tt start-up 45.95 ns both, READY 225.24 against 225.22 ns, duty 48.54 against 48.57%,
power 17.767 against 17.768 mW; slow_cold 73.54 against 73.67 ns, READY 255.22 against 255.7,
duty 48.83 against 48.84%; slow_hot 104.40 against 105.3 ns, READY 271.30 against 272.5, duty
49.83 against 49.84%; fast_cold 39.22 ns both, READY 213.80 against 213.78, duty 48.37 against
48.35%, power 28.952 against 28.950 mW. Times: 732 s (tt), 723 (slow_cold), 699 (slow_hot), 799
(fast_cold), 767 (fast_hot), five runs at once. fast_hot, new: start-up 108.33 ns, CLK_RAW
toggling from 73.24 ns, READY 242.19 ns, duty 49.29%, power 15.30 mW.

**Each bench's cost at five corners (design review RV19).** The sign-off run of `signoff/lawsaw.toml`
in `.ci/run` on a clean clone of 4670fbf with an empty HOME (8 cores, the four configurations at
once; each run's time from its folder's first file to its last, one thread a run, so wall equals
CPU): osc 81.6 CPU-minutes (5 runs, longest 18.0 minutes), ramp 57.8 (4, 18.0), runt at its
10 ps step 38.4 (4, 11.5), loopgain 16.5 (300 runs, 0.2 at most), frequency 9.9 (5, 2.2), model
9.7 (5, 2.4), off 4.1, pushing 3.8, squarer 2.6, por 1.5, settle 1.1, auxloop 0.1, resonator under
0.1: 227 in all. The whole `.ci/run` took 2402 s and 236 CPU-minutes (the time of the command:
14044 s user, 114 s system), with the flow, the three other configurations and the tests. Under
CI's load each logic bench ran about 1.4 times as long as with five runs on the machine (osc at
fast_cold 18 against 13 minutes). Over the issue's budget of 200 CPU-minutes: `ci_cpu_budget` in
the pending list.

## Passives against the transistors (slow_hot_bcs, fast_cold_wcs)

**The loop rows missed where the passives sit at the other end from the transistors.** The lock's
two added corners, slow_hot_bcs (ss, 1.08 V, 85 C, res, cap and hbt bcs) and fast_cold_wcs (ff,
1.32 V, -40 C, wcs), with the loopgain bench on the drawn core and bias as they stood (extracted,
30 mismatch samples at each supply: `signoff sim signoff/lawsaw.toml loopgain --corner
slow_hot_bcs,fast_cold_wcs --samples 30`, 2026-12-25): loop gain at slow_hot_bcs 1.08 V 1.73 dB
nominal and 0.02 to 3.27 dB over the samples (29 of 30 under 3 dB); spurious loss at fast_cold_wcs
1.32 V 5.99 dB nominal, 4.61 to 7.37 dB over the samples (near 0.38 GHz). Every other corner and
supply there met both rows.

Cause, from the bench's per-stage table (nominal, 1.08 V, slow_hot against slow_hot_bcs): every
stage and coupling loses gain when rppd and MIM go from wcs to bcs (the seven stages 4.5 dB, the
seven couplings 2.7 dB), partly returned by the zero-phase frequency moving from 1.3848 to
1.4017 GHz, onto the resonator's peak. The driver lost most, 1.40 dB: its input device works with
its drain at VREF (about 0.2 V), where its current still rises steeply with VDS, and VREF was
50 uA x 4 kohm of rppd (0.214 V at wcs, 0.178 V at bcs; operating point of the same runs). The
same VREF carried the mirrors' mismatch: over ten samples at slow_hot_bcs 1.08 V it ran from
0.151 to 0.208 V and the driver's gain (stage7) from 7.4 to 10.3 dB with it; the driver made
0.64 dB of the loop gain's 0.76 dB sigma.

**Attempt 1, kept: the driver's input device copies a reference that works at its own drain
voltage.** The bias block's NMOS reference (xn0, 4 x 1 um) now has its drain at VREF, set by a
self-cascode (xmc, diode-connected, and its twin xmc1 for the PMOS reference's 50 uA), so
VREF = V(IBIAS) - VGS(xmc), and the driver's M1 (80 um, 20 x xn0) carries 2.0 mA by a ratio of
widths whatever VREF's value; the VREF resistor and the PMOS VREF copy are gone. Scratch runs on
the extracted netlists edited by hand, before drawing: with the cascodes at l = 0.13 um their
drains (the IBIAS node against VBP) split the two currents by corner and VBP moved 25 mV at
slow_cold; at l = 0.5 um (8 x 1 um) VBP stays within 5 mV of the saturated copy and VREF reads
0.205 to 0.217 V at eleven corner and supply points. M1 at 80 um matches the 2.0 mA that the old
110 um copy carried at 73% of saturation; at 88 um XOUT fell to 0.40 V at slow_cold 1.08 V. The
bias block and the driver were redrawn (DRC and LVS clean; `signoff run signoff/lawsaw_bias.toml`
SIGNOFF PASS, its settling row 44.9 ns at worst). On the new extraction, 30 samples at each corner
and supply (`signoff sim signoff/lawsaw.toml loopgain --samples 30`, 2026-12-25), worst of 30,
before (the CI run of f1d98ea; the two new corners from the run above) and after:

| corner | loop gain 1.08 V | loop gain 1.32 V | spurious loss 1.08 V | spurious loss 1.32 V |
|---|---|---|---|---|
| tt | 9.24 -> 9.07 | 14.93 -> 14.07 | 16.21 -> 17.34 | 11.14 -> 13.06 |
| slow_cold | 9.70 -> 10.13 | 20.56 -> 19.88 | 11.73 -> 12.91 | 4.00 -> 6.07 |
| slow_hot | 4.84 -> 5.11 | 13.59 -> 12.88 | 16.58 -> 17.73 | 10.69 -> 12.79 |
| fast_cold | 9.49 -> 9.14 | 12.37 -> 11.21 | 16.81 -> 17.94 | 12.59 -> 14.30 |
| fast_hot | 3.97 -> 3.07 | 6.03 -> 4.54 | 23.16 -> 24.36 | 19.94 -> 21.94 |
| slow_hot_bcs | 0.02 -> 0.76 | 6.95 -> 6.56 | 25.48 -> 26.20 | 19.39 -> 20.94 |
| fast_cold_wcs | 16.28 -> 16.01 | 21.42 -> 20.19 | 8.28 -> 9.87 | 4.61 -> 6.55 |

The loop gain's sigma over the samples fell from 0.76 to 0.36 dB at slow_hot_bcs 1.08 V (0.36 to
0.46 dB at every corner and supply); the driver's gain now spans 8.6 dB (slow_hot_bcs 1.08 V) to
10.8 dB (fast_cold_wcs 1.32 V) nominal, against 9.1 to 12.7 before. The spurious loss meets its
row at every corner and supply, the listed slow_cold 1.32 V miss included (4.00 -> 6.07 dB). The
loop gain at slow_hot_bcs 1.08 V is still under 3 dB (1.91 dB nominal), and fast_hot 1.08 V keeps
only 0.07 dB over the row. The frequency bench (the converged step; `signoff sim ... frequency
--corner tt,fast_cold,slow_hot --samples 0`): tt +0.19 -> +0.26%, slow_hot -1.15 -> -1.01%,
fast_cold +1.51 -> +1.64%: the whole spread moved up by about 0.1%, and fast_cold stays over
the 1.5% row.

**Attempt 2, not kept: more current in the driver.** With the same reference, M1 at 84 and 88 um
(scratch runs of the edited extraction): at 88 um, nominal, slow_hot_bcs 1.08 V 2.23 dB and
fast_hot 1.08 V 4.91 dB, but the spurious loss at slow_cold 1.32 V 6.19 dB nominal; at 84 um over
30 samples its worst is 5.74 dB (fast_cold_wcs 1.32 V 6.21). At 110 um (with the first, l = 0.13 um
cascodes) XOUT sat at 0.16 to 0.25 V at 1.08 V, the cascode left saturation and the loop gain fell (slow_hot_bcs 1.08 V -2.1 dB).

**Attempt 3, not kept: the gain stages' load.** PMOS sources 1.25 times wider, load resistors 1.3
times longer, and both (scratch runs, nominal): slow_hot_bcs 1.08 V +0.1, +1.0 and +1.1 dB; the
spurious loss at slow_cold 1.32 V +0.1, -1.2 and -1.1 dB. A level change trades the two rows one
for one (design review RV21).

**What is left.** The loop gain's spread between slow_hot_bcs 1.08 V and fast_cold_wcs 1.32 V is
now almost all the transistors', the supply's and the temperature's: the seven stages give about 21 dB
more at fast_cold_wcs 1.32 V (the self-biased inverters 3.6 and 4.2 dB each, the common-source
stages 2.5 to 3.4 dB each, their load resistors' current following the supply, the driver 2.2 dB).
Narrowing it is the phase-plan issue's (every current set by the mirror). The loop gain at
slow_hot_bcs 1.08 V stays in the pending list with its best figure, 0.76 dB worst of 30 (1.91 dB
nominal). The loopgain sweep is the one whose convergence was shown before (five corners and
affordable benches: 1143 points within 0.004 dB and 0.0012% of 8253).

**The sign-off run after the change (CI's time).** `.ci/run` on a clean clone of 9a3423d with an
empty HOME (8 cores, the four configurations at once): 1605 s wall, 8966 s user and 107 s system,
151 CPU-minutes, green; lawsaw SIGNOFF OPEN with every failure in the pending list, the other
three SIGNOFF PASS. Each bench's time from its run folders' first file to its last (one thread a
run): osc 54.8 CPU-minutes (5 runs, 10.1 to 11.9 minutes each), ramp 36.4 (4, longest 11.0),
runt 24.5 (4, 7.4), loopgain 13.3 (420 runs), model 7.0, frequency 6.2, off 2.8, pushing 2.6,
squarer 2.0, por 1.0, settle 0.6, auxloop 0.1: 151 in all. The run of f1d98ea took 247
CPU-minutes with osc at 16 to 18 minutes a corner; the benches with the logic did not change, so
most of the difference is the load the machine carried then (not measured), not the circuit.
The start-up on the osc bench is slower where the loop gain fell: fast_hot 108.3 -> 146.5 ns,
slow_hot 104.4 -> 122.9 ns, and CLK_RAW toggles from 103.0 and 102.2 ns there, 3 ns over the
architecture's 100 ns budget (`clk_raw_budget` in the pending list).

## The spurious loss at slow_cold, 1.32 V, over 100 samples

**What failed.** The spurious-loss row's least margin is at slow_cold, 1.32 V. The sign-off's 30
samples met it (6.07 dB worst), but 100 do not: `signoff sim signoff/lawsaw.toml loopgain --corner
slow_cold --samples 100 --at vdd=1.32` on the extraction of 1b52433 (2026-12-25) gave 5.953 dB at
worst (sample 84), 2 of 100 under 6 dB, median 6.66 dB, sigma 0.34 dB; nominal 6.70 dB, the
crossing at 0.369 GHz. A 30-sample draw misses a tail of a few percent about four times in ten.
The project's row spurious_loss_slow_cold now runs that draw of 100 in every sign-off.

**Cause.** The bench's per-element figures at the crossing against f0 (nominal, slow_cold 1.32 V;
scratch reading of the run's data): the seven stages give 94.9 dB at 0.369 GHz against 82.9 dB
at 1.4006 GHz, the seven couplings -31.8 against -12.5 dB, the resonator -69.0 against -48.7 dB
(its motional arm below resonance). The crossing sits where the seven couplings' lead brings the
amplifier's phase to +28 deg, the resonator's -28: the less lead, the lower the crossing and the
more the couplings attenuate there. At 1.08 V the stages are slower and the crossing sits at
0.329 GHz (13.6 dB).

**Single-element changes, not drawn.** Scratch runs of the extracted netlist edited by hand, at
four nominal points (spurious loss at slow_cold 1.32 V; loop gain at fast_hot 1.08 V, the row's
least margin after the listed miss, and at slow_hot_bcs 1.08 V; zero-phase frequency at fast_cold
1.32 V). Each coupling MIM at 0.8 of its area: spurious +0.28 to +0.74 dB, fast_hot -0.40 to
-0.61 dB, frequency +0.05 to +0.20%. The driver's coupling larger (xcc 1.6 times): -0.43 dB,
+0.63 dB, -0.08%. The gain stages' RL 1.2 times longer: -0.57 dB, +0.60 dB, -0.07%. Stage 3's RF
twice as long: +0.50 dB, +0.34 dB, +0.12 dB at slow_hot_bcs, -0.17%. A coupling's lead is
frequency-selective only by the ratio of the two frequencies, and its loss at f0 and the lead it
adds there (a higher frequency at fast_cold) come with it; stage 3's RF moves the high-pass before
that stage down, which lowers the lead at both frequencies, so the crossing falls and the main
crossing needs less lag from the resonator.

**Attempt 2 (of this row; the driver's reference change in the section above was the first), not
kept: the preamp's third coupling smaller, the driver's larger.** xcn3 and xcp3 300 -> 240 fF, xcc
864 -> 1536 fF, in the schematic and the extraction edited by hand: 30 samples at every corner and
supply bettered every loop figure (spurious at slow_cold 1.32 V 6.31 dB worst of 30 and 6.19 dB
worst of 100; loop gain at fast_hot 1.08 V 3.26 dB, at slow_hot_bcs 1.08 V 1.08 dB), but the
frequency bench at fast_cold read +1.77% against +1.64%: it worsened the listed frequency miss by
0.13%, over a tenth, and was left out.

**Attempt 3, kept: stage 3's RF at 20 kohm.** xrf3 rppd 0.5 x 38.46 um (the kit's narrowest rppd,
the same drawn length as the 10 kohm at 1 um); the gain block redrawn (DRC and LVS of the core
clean) and extracted. Stage 3's input resistance doubles and the lead of the coupling before it at
1.402 GHz falls from 10 to 7 deg (nominal, slow_cold 1.32 V); the spurious crossing moves from
0.369 to 0.353 GHz. On the extraction with the resistor edited by hand (the redrawn cell's
extraction differs from it only by 0.1 fF of wiring on g3 and OUT), worst of 30 at each corner
and supply (`signoff sim signoff/lawsaw.toml loopgain --samples 30`), before (the CI run of
9a3423d) and after:

| corner | loop gain 1.08 V | loop gain 1.32 V | spurious loss 1.08 V | spurious loss 1.32 V |
|---|---|---|---|---|
| tt | 9.07 -> 9.24 | 14.07 -> 14.40 | 17.34 -> 17.66 | 13.06 -> 13.50 |
| slow_cold | 10.13 -> 10.06 | 19.88 -> 20.04 | 12.91 -> 13.17 | 6.07 -> 6.48 |
| slow_hot | 5.11 -> 5.01 | 12.88 -> 12.97 | 17.73 -> 17.98 | 12.79 -> 13.14 |
| fast_cold | 9.14 -> 9.58 | 11.21 -> 11.89 | 17.94 -> 18.36 | 14.30 -> 14.84 |
| fast_hot | 3.07 -> 3.47 | 4.54 -> 5.11 | 24.36 -> 24.75 | 21.93 -> 22.40 |
| slow_hot_bcs | 0.76 -> 0.97 | 6.56 -> 6.95 | 26.20 -> 26.48 | 20.94 -> 21.32 |
| fast_cold_wcs | 16.01 -> 16.14 | 20.19 -> 20.47 | 9.87 -> 10.25 | 6.55 -> 7.06 |

Over 100 samples at slow_cold 1.32 V (`... --corner slow_cold --samples 100 --at vdd=1.32`): 6.363
dB at worst (sample 84), none under 6 dB, median 7.08 dB, sigma 0.34 dB. The frequency bench at
the five corners (`signoff sim signoff/lawsaw.toml frequency --samples 0`, the same netlist): tt
+0.26 -> +0.21%, slow_cold -0.81 -> -0.90%, slow_hot -1.01 -> -1.12%, fast_cold +1.64 -> +1.51%,
fast_hot +0.71 -> +0.61%: fast_cold still misses the 1.5% row, by about the step's own error. The
change does not narrow how the gain below f0 grows with the supply at slow, cold transistors (the
stages' gain at the crossing is unchanged); it moves the crossing to where the couplings pass less.
The loopgain sweep's convergence is the one shown before (five corners and affordable benches:
within 0.004 dB of 8253 points), against a margin of 0.36 dB; the frequency bench's step study
(0.013% at 5 ps) was made on an earlier circuit and not repeated.

**The sign-off run after the change.** `.ci/run` on a clean clone of d4e832d with an empty HOME
(8 cores, the four configurations at once): 1385 s wall, 7904 s user and 100 s system, 133
CPU-minutes, green; lawsaw SIGNOFF OPEN with every failure in the pending list, the other three
SIGNOFF PASS. Its loop figures are those of the table above within 0.01 dB (the redrawn cell's
extraction): loop gain at fast_hot 1.08 V 3.48 dB and at slow_hot_bcs 1.08 V 0.98 dB worst of 30;
spurious loss at slow_cold 1.32 V 6.47 dB worst of 30 and 6.36 dB worst of 100 (sample 84, median
7.07 dB, none under 6 dB). The frequency bench: +1.51% at fast_cold (1.42322 GHz). On the osc
bench the start-up is faster where the loop gain rose: fast_hot 146.5 -> 133.9 ns and CLK_RAW from
103.0 -> 94.5 ns; slow_hot 122.9 -> 121.7 ns and 102.2 -> 101.5 ns, still over the architecture's
100 ns budget. The model's phase-noise estimate at 1 MHz moved 1.3 to 3.4 dB lower at the five
corners (tt -76.7 -> -79.1 dBc/Hz), its flicker corner from 30 to 53 MHz to 17 to 34 MHz (the
model bench's estimate, not traced further). Each bench's time from its run folders' first file to
its last (one thread a run): osc 44.4 CPU-minutes (5 runs), ramp 32.8 (4), runt 22.1 (4),
loopgain 11.9 (490 runs: the 100 samples at slow_cold 1.32 V share their first 30 with the locked
rows), model 5.3, frequency 4.7, off 2.5, pushing 2.0, squarer 1.5, por 0.8, settle 0.6, auxloop
0.1: 128.7 in all, the rest the flow, the extraction and signoff's own checks.

## Two layout rules read in full on the drawn core (LU.b, M5.f)

**What failed.** Two of the kit's rules, read as the kit's rule table states them, were broken in
`lawsaw_core`, though the kit's KLayout deck (as signoff runs it, and run_drc.py in full without
density) passed: LU.b, every part of N+ Activ outside NWell within 20 um of a substrate tie, at
the NMOS of the preamp's inverters 2 and 3 (their 1 um fingers, Activ y 20.93 to 21.93, the top
0.93 um past 20 um from the footer's ptap, whose top is at y 1.0); and M5.f, 0.6 um between Metal5
lines when one is wider than 10 um over a run of more than 10 um, between the driver's xcc bottom
plate and the joined plates of xcf and xcl (0.35 um over 25 um).

**Cause.** The deck flags an N+ Activ only where none of it is within 20 um of a tie, and its
Metal5 wide-line check did not compare the two plates with each other; the drawing was checked
with that deck only. The preamp placed each NMOS 1.1 um under its CN plate's top, and inverters 2
and 3 have taller CN plates (13.33 um) than inverter 1 (11.55 um). The driver's xcc was placed
with its plate 0.35 um from its neighbours', which is enough for M5.b and M5.e only.

**Fix.** The preamp's NMOS sits at most at y 19.7 (NMOS_Y_MAX: its Activ top 0.3 um inside 20 um
of the footer's ptap; inverters 2 and 3 move down 1.23 um, with their PMOS, dividers and the next
input stack; the PMOS's gate extension then clears CN's plate by 0.39 um in Metal5). xcc moves
0.3 um left: its plate is 0.65 um from the others. A KLayout script run here outside the project,
reading both rules as the kit's table states them (every part of N+ Activ against the ties grown by
20 um; the facing edges of Metal1 to Metal5 polygons wider than 10 um against all others, over
runs of more than 10 um), found both at the places filed on the old drawing and nothing on this
one. signoff's DRC and LVS of the core and run_drc.py (all but density) pass on it. No check of
these two readings runs in CI. In the core's extraction (its Cw elements summed per net, old and
new drawing) the driver's input gain_out, which is xcc's plate, has 1.6 fF less wiring (38.1 ->
36.5 fF), the preamp's nets 0.1 fF more or less, the rest at most 0.3 fF apart, VSS aside; what
that does to the loop is in the sign-off run's figures (README's table).

**The sign-off run after the change.** `.ci/run` on a clean clone of dfd2d8a with an empty HOME
(8 cores, nothing else running): 1432 s wall, 7696 s user and 109 s system, 130 CPU-minutes,
green; lawsaw SIGNOFF OPEN with every failure in the pending list, the other three SIGNOFF PASS. A
first run of the same commit, with `make osc` (one ngspice run) beside it for its first 11
minutes, gave the same figures in 2079 s and 196 CPU-minutes: every bench took about half as long
again, not traced further.
Against the run of d4e832d: loop gain at slow_hot_bcs 1.08 V 0.98 -> 1.13 dB worst of 30 (still
under 3 dB), fast_hot 1.08 V 3.48 -> 3.50 dB; spurious loss at slow_cold 1.32 V 6.36 -> 6.37 dB
worst of 100; the frequency bench at fast_cold +1.51 -> +1.52% (still over 1.5%), the other
corners within 0.01%; CLK_RAW at slow_hot 101.5 -> 100.8 ns (still over 100 ns). Each bench's
time from its run folders' first file to its last (one thread a run): osc 41.7 CPU-minutes (5
runs), ramp 31.4 (4), runt 20.8 (4), loopgain 13.7 (490), model 4.6, frequency 4.5, off 2.1,
pushing 1.9, squarer 1.6, por 0.7, settle 0.5, auxloop 0.1: 123.4 in all, the rest the flow, the
extraction and signoff's own checks.
