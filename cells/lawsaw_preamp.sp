* lawsaw_preamp: the preamplifier of the sustaining amplifier.
* Three resistor-feedback self-biased inverters, AC-coupled from XIN, XIN held at VSS.
*
* Ports: VDD VSS ENA XIN OUT
*   ENA  analog enable from lawsaw_bias, high = on (the architecture's ENB line).
*   XIN  resonator output; no DC path: held at VSS by RHOLD (design review DR1), so the
*        resonator's 32.3 pF at node B is never charged through a feedback resistor.
*   OUT  third inverter's drain, DC at the inverter's trip point (about 0.6 V at tt); the gain
*        block AC-couples it.
*
* Each inverter has split gates (design review DR2). A plain self-biased inverter sits with both
* gates at its trip point, about VDD/2: at slow_cold (1.08 V, -40 C) the two thresholds add up to
* about 1.0 V, both devices sit near threshold and the first cut gave -1.5 to 2 dB per inverter with
* 51 deg of lag (loopgain at slow_cold). Here the NMOS and PMOS gates are AC-coupled from the
* previous stage by their own capacitors and biased by their own feedback dividers from the
* output A:
*     GN = A + a (VDD - A)     RFN from A to GN, RUP from GN to VDD
*     GP = (1 - a) A           RFP from A to GP, RDN from GP to the footer node (VSS when on)
* with a = RFN / (RFN + RUP) = 6.0k / 10.9k = 0.55: each device gets about 0.3 V more overdrive than
* at the trip point, so the stage stays in strong inversion at slow_cold (loopgain bench's table)
* and is faster everywhere. The output is still set by resistor feedback: RFN and RFP close a
* shunt loop from A to both gates.
* a = 0.55 was chosen on the loopgain bench at the four corners (a = 0.4, 0.45, 0.5, 0.55 tried):
* it gives the most loop gain at the slow corners and the narrowest spread of the zero-phase
* frequency (design notes).
* Operating point (operating-point runs of the core with the bias block, schematic, XIN at VSS),
* inverter 1: A 0.59 V, GN 0.93 V, GP 0.28 V at tt; 0.54 / 0.84 / 0.25 V at slow_cold;
* 0.66 / 1.02 / 0.32 V at fast_cold. Inverters 1..3 draw 1.58, 2.10, 2.63 mA at tt; 0.67, 0.90,
* 1.13 mA at slow_cold; 2.83, 3.77, 4.71 mA at fast_cold (self-biased: the current follows the
* process; a datasheet figure).
*
* Phase: RFN || RFP (3 kohm) is low on purpose: shunt feedback lowers each stage's output
* resistance (its pole from about 1 GHz to above 2.5 GHz), and the next stage's low input
* resistance with its coupling capacitors makes a high-pass below 1 GHz whose lead cancels part
* of the lag (the architecture, Budgets, Phase: a counted lead network rather than more stages).
* Stage figures: the loopgain bench's table (stage1..stage3).
*
* Enable (the architecture, Enable; DR2): each inverter has a wide triode NMOS footer (3x its NMOS,
* about 10 ohm, about 15 mV at tt), never a current limiter, and a small PMOS that pulls the output to
* VDD when ENA is low: GN and GP follow to VDD through their resistors, the PMOS is off, the footer
* is off, no current flows and no node floats.
*
* MIM capacitors: the kit's cap_cmim (1.5 fF/um2) has no bottom-plate parasitic in its model; the
* drawn cell carries no ideal capacitor (review RV4): the C-only extraction of the layout supplies
* the bottom plate's and the wires' capacitance. Resistors: rppd 1 um wide, 260 ohm/sq plus about 70 ohm of
* heads: 22.8 um is 6.0 kohm, 18.5 um is 4.9 kohm.

.subckt lawsaw_preamp VDD VSS ENA XIN OUT

* --- input: XIN hold ---
* RHOLD: rhigh 0.5 x 100 um, about 300 kohm: holds XIN at VSS with no DC path through the
* resonator; at 1.402 GHz it loads XIN by far less than the inverter does.
xrhold  XIN VSS VSS rhigh w=0.5u l=100u

* --- inverter 1 ---
* coupling: 200 fF to each gate (11.55 um square), about 5x the gate it drives; XIN sees the two
* in series with the gates' low input resistance
xcn1    XIN gn1 cap_cmim w=11.55u l=11.55u
xcp1    XIN gp1 cap_cmim w=11.55u l=11.55u
* N 12 um (1 um fingers), P 19.2 um (1.2 um fingers, P:N 1.6 for a trip point near VDD/2): 4/3
* of the first cut's pair, bought back the bandwidth the drawn wiring takes (design notes: the
* drawn core); still small, so XIN's load stays small
xn1     o1 gn1 s1 VSS sg13_lv_nmos w=12u l=0.13u ng=12
xp1     o1 gp1 VDD VDD sg13_lv_pmos w=19.2u l=0.13u ng=16
* footer 36 um (3x the NMOS) triode at VGS = VDD (DR2: drop at most 30 mV at slow_cold)
xsw1    s1 ENA VSS VSS sg13_lv_nmos w=36u l=0.13u ng=36
* off-state pull-up: minimum size, it only holds the node
xpu1    o1 ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* split-gate bias: RFN 6.0k, RUP 4.9k (a = 0.55); RFP 6.0k, RDN 4.9k
xrfn1   o1 gn1 VSS rppd w=1u l=22.8u
xrup1   gn1 VDD VSS rppd w=1u l=18.5u
xrfp1   o1 gp1 VSS rppd w=1u l=22.8u
xrdn1   gp1 s1 VSS rppd w=1u l=18.5u

* --- inverter 2 (as inverter 1, 1.33x wider: it drives a wider stage) ---
* coupling: 267 fF to each gate (13.33 um square)
xcn2    o1 gn2 cap_cmim w=13.33u l=13.33u
xcp2    o1 gp2 cap_cmim w=13.33u l=13.33u
xn2     o2 gn2 s2 VSS sg13_lv_nmos w=16u l=0.13u ng=16
xp2     o2 gp2 VDD VDD sg13_lv_pmos w=25.6u l=0.13u ng=16
xsw2    s2 ENA VSS VSS sg13_lv_nmos w=48u l=0.13u ng=48
xpu2    o2 ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xrfn2   o2 gn2 VSS rppd w=1u l=22.8u
xrup2   gn2 VDD VSS rppd w=1u l=18.5u
xrfp2   o2 gp2 VSS rppd w=1u l=22.8u
xrdn2   gp2 s2 VSS rppd w=1u l=18.5u

* --- inverter 3 (as inverter 1, 1.67x wider; drives the gain block's first stage) ---
* coupling: 300 fF to each gate (15 x 13.33 um): 1.12x inverter 2's, less lead, and less of it
* moving with the corner (loopgain, schematic: the zero-phase frequency -0.15% at fast_cold and
* -0.04% at slow_hot; design notes: the drawn core)
xcn3    o2 gn3 cap_cmim w=15u l=13.33u
xcp3    o2 gp3 cap_cmim w=15u l=13.33u
xn3     OUT gn3 s3 VSS sg13_lv_nmos w=20u l=0.13u ng=20
xp3     OUT gp3 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=20
xsw3    s3 ENA VSS VSS sg13_lv_nmos w=60u l=0.13u ng=60
xpu3    OUT ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xrfn3   OUT gn3 VSS rppd w=1u l=22.8u
xrup3   gn3 VDD VSS rppd w=1u l=18.5u
xrfp3   OUT gp3 VSS rppd w=1u l=22.8u
xrdn3   gp3 s3 VSS rppd w=1u l=18.5u

.ends lawsaw_preamp
