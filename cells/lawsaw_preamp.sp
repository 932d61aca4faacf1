* lawsaw_preamp: the preamplifier of the sustaining amplifier.
* Three resistor-feedback self-biased inverters, AC-coupled from XIN, XIN held at VSS.
*
* Ports: VDD VSS ENA XIN OUT
*   ENA  analog enable from lawsaw_bias, high = on (the architecture's ENB line).
*   XIN  resonator output; no DC path: held at VSS by RHOLD (design review DR1), so the
*        resonator's 32.3 pF at node B is never charged through a feedback resistor.
*   OUT  third inverter's drain, DC at the inverter's trip point (about VDD/2); the gain
*        block AC-couples it.
*
* Bias: each inverter sits at its own trip point through RF (about 0.6 V at tt); at tt the
* three draw 0.29, 0.36 and 0.43 mA (operating-point run of the top, 1.2 V, 27 C).
* RF is low (3 kohm) on purpose: shunt feedback lowers each stage's output resistance, so its
* pole moves from about 1 GHz (RF open) to about 2.5 GHz, and the stage's low input resistance
* (about RF/(1+A), 0.7 kohm) with the 300 fF coupling capacitor before it makes a high-pass near
* 0.75 GHz whose lead (about 20 deg at 1.402 GHz) cancels much of the stage's lag
* (the architecture, Budgets, Phase: a counted lead network rather than more stages).
* Stage figures at tt, 1.402 GHz: the loopgain bench's table (stage1..stage3), about 8 to 13 dB
* and 33 to 37 deg of excess lag per inverter; each coupling high-pass gives back about 20 deg.
* Inverters 2 and 3 are wider than the first (20/30 and 24/36 um against 16/24): more gm where
* the stage drives a heavier load, while the first keeps XIN's load small.
*
* Enable (the architecture, Enable; DR2): each inverter has a wide triode NMOS footer (3x its NMOS,
* 48 um for 0.3 mA: about 12 ohm, 4 mV at tt), never a current limiter, and a small PMOS that pulls the output
* (and through RF the input) to VDD when ENA is low, so both devices are off and no node floats.
*
* MIM capacitors: the kit's cap_cmim (1.5 fF/um2) has no bottom-plate parasitic in its model;
* each has an explicit 5% bottom-plate capacitor to VSS on its bottom (inverter-side) plate,
* to be replaced by extraction once drawn.

.subckt lawsaw_preamp VDD VSS ENA XIN OUT

* --- input: XIN hold and coupling ---
* RHOLD: rhigh 0.5 x 100 um, about 300 kohm: holds XIN at VSS with no DC path through the
* resonator; at 1.402 GHz it loads XIN by far less than the inverter does.
xrhold  XIN VSS VSS rhigh w=0.5u l=100u
* CIN: 250 fF, about 5x the first inverter's gate (about 50 fF); the high-pass with the
* inverter's input resistance (about 0.7 kohm) sits near 0.9 GHz and gives lead (see above).
xcin    XIN g1 cap_cmim w=12.91u l=12.91u
ccinb   g1 VSS 12.5f

* --- inverter 1 ---
* N 16 um, P 24 um (P:N 1.5 balances the trip point near VDD/2 at tt), 16 fingers each (1 um
* fingers: low gate resistance, small drain area).
xn1     o1 g1 s1 VSS sg13_lv_nmos w=16u l=0.13u ng=16
xp1     o1 g1 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=24
* footer: 48 um triode at VGS = VDD, about 12 ohm (DR2: drop at most 30 mV at slow_cold)
xsw1    s1 ENA VSS VSS sg13_lv_nmos w=48u l=0.13u ng=48
* off-state pull-up: minimum size, it only holds the node
xpu1    o1 ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* RF: rppd 1 x 11.54 um, 3 kohm (260 ohm/sq): sets the trip-point bias and the stage's pole
xrf1    o1 g1 VSS rppd w=1u l=11.54u
* coupling to inverter 2: 300 fF, with inverter 2's input resistance a high-pass near 0.75 GHz
xc12    o1 g2 cap_cmim w=14.14u l=14.14u
cc12b   g2 VSS 15f

* --- inverter 2 (as inverter 1, 1.25x wider) ---
xn2     o2 g2 s2 VSS sg13_lv_nmos w=20u l=0.13u ng=20
xp2     o2 g2 VDD VDD sg13_lv_pmos w=30u l=0.13u ng=30
xsw2    s2 ENA VSS VSS sg13_lv_nmos w=60u l=0.13u ng=60
xpu2    o2 ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xrf2    o2 g2 VSS rppd w=1u l=11.54u
xc23    o2 g3 cap_cmim w=14.14u l=14.14u
cc23b   g3 VSS 15f

* --- inverter 3 (as inverter 1, 1.5x wider; drives the gain block's first stage) ---
xn3     OUT g3 s3 VSS sg13_lv_nmos w=24u l=0.13u ng=24
xp3     OUT g3 VDD VDD sg13_lv_pmos w=36u l=0.13u ng=36
xsw3    s3 ENA VSS VSS sg13_lv_nmos w=72u l=0.13u ng=72
xpu3    OUT ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xrf3    OUT g3 VSS rppd w=1u l=11.54u

.ends lawsaw_preamp
