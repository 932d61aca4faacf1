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
