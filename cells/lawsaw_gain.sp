* lawsaw_gain: three common-source NMOS stages with PMOS current-source loads and resistor gate bias.
*
* Ports: VDD VSS ENAB VBP IN OUT
*   ENAB  complement of the analog enable, from lawsaw_bias (low = on).
*   VBP   PMOS mirror gate from lawsaw_bias (VDD when disabled: the PMOS sources turn off).
*   IN    the preamp's output (DC about VDD/2), AC-coupled here.
*   OUT   third stage's drain; the driver AC-couples it.
*
* Each stage: an NMOS gm device; a PMOS current source from VBP carrying part of its DC; a load
* resistor RL to VDD through a triode PMOS header, which sets the output pole at 3 GHz or above
* (the architecture, Budgets, Phase: a PMOS source alone would make the stage an integrator);
* and a drain-to-gate resistor RF, the resistor gate bias: the gate sits at the drain's DC, so
* the output rests at the NMOS's VGS (about 0.65 V at tt) whatever the process.
* RF also gives shunt feedback. In stages 1 and 2 it is 5 kohm: the stage's input resistance
* (about RF/(1+A), 1.3 kohm) and the 300 fF coupling capacitor before it make a high-pass near
* 0.4 GHz, about 16 deg of lead at 1.402 GHz, a counted lead network (the architecture, Budgets,
* Phase). Stage 3's RF is 20 kohm, so the high-pass before it sits lower and leads less (the
* reason is beside xrf3).
*
* Operating point at tt (operating-point run of the core with the bias block, schematic, 1.2 V, 27 C):
*   stage 1 and 2: NMOS 1.46 mA (PMOS source 0.72 mA, RL 0.74 mA), drain 0.71 V
*   stage 3:       NMOS 2.01 mA (PMOS source 0.73 mA, RL 1.28 mA); DR3 asks at least 1 to 1.5 mA
*                  for the stage that drives the driver's 0.2 pF input; it has more, bought for
*                  the drawn wiring (design notes: the drawn core)
* slow_cold: 1.00 and 1.35 mA; fast_cold: 1.89 and 2.65 mA (same runs).
* Stage figures at tt, 1.402 GHz: the loopgain bench's table (stage4..stage6).
*
* Enable: ENAB high turns each header off, VBP at VDD turns the PMOS sources off, and a small
* NMOS pulls each drain (and through RF its gate) to VSS: no current, no floating node.
* MIM capacitors: 300 fF (14.14 um square, 1.5 fF/um2); no ideal bottom-plate capacitor (review
* RV4): the C-only extraction of the drawn cell supplies it.

.subckt lawsaw_gain VDD VSS ENAB VBP IN OUT

* --- stage 1 ---
xc1     IN g1 cap_cmim w=14.14u l=14.14u
* NMOS 26 um, 13 fingers of 2 um: gm about 14 mS at 1.46 mA; its drain and the next gate set the pole.
* Fingers of 2 um (PMOS 4 um): fewer drain strips, so less wiring on the output node once drawn
* (design notes: the first extraction)
xn1     o1 g1 VSS VSS sg13_lv_nmos w=26u l=0.13u ng=13
* PMOS source 60 um in 15 fingers of 4 um at VBP (12.5 uA/um in the bias diode, 0.72 mA here):
* adds current, and so gm, without lowering RL
xp1     o1 VBP VDD VDD sg13_lv_pmos w=60u l=0.13u ng=15
* RL: rppd 2 x 4.4 um, about 620 ohm with its contacts; with about 0.15 pF its pole is near
* 1.7 GHz by hand, pulled higher by the shunt feedback of RF (the bench's table gives the lag)
xrl1    o1 h1 VSS rppd w=2u l=4.4u
* header: 40 um PMOS (10 fingers of 4 um) in triode at VSG = VDD, about 30 ohm, 25 mV at 0.74 mA
* (never a limiter)
xh1     h1 ENAB VDD VDD sg13_lv_pmos w=40u l=0.13u ng=10
* RF: rppd 1 x 19.2 um, 5 kohm
xrf1    o1 g1 VSS rppd w=1u l=19.2u
* off-state pull-down, minimum size
xpd1    o1 ENAB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* --- stage 2 (as stage 1) ---
xc2     o1 g2 cap_cmim w=14.14u l=14.14u
xn2     o2 g2 VSS VSS sg13_lv_nmos w=26u l=0.13u ng=13
xp2     o2 VBP VDD VDD sg13_lv_pmos w=60u l=0.13u ng=15
xrl2    o2 h2 VSS rppd w=2u l=4.4u
xh2     h2 ENAB VDD VDD sg13_lv_pmos w=40u l=0.13u ng=10
xrf2    o2 g2 VSS rppd w=1u l=19.2u
xpd2    o2 ENAB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* --- stage 3: drives the driver (DR3) ---
xc3     o2 g3 cap_cmim w=14.14u l=14.14u
* NMOS 42 um, 21 fingers of 2 um: 2.0 mA, gm about 19 mS
xn3     OUT g3 VSS VSS sg13_lv_nmos w=42u l=0.13u ng=21
xp3     OUT VBP VDD VDD sg13_lv_pmos w=60u l=0.13u ng=15
* RL: rppd 2 x 2.4 um, about 350 ohm: with the driver's 0.2 pF input and its 0.86 pF coupling
* capacitor's bottom plate the pole sits near 2.5 GHz by hand (stage6 in the bench's table)
xrl3    OUT h3 VSS rppd w=2u l=2.4u
xh3     h3 ENAB VDD VDD sg13_lv_pmos w=40u l=0.13u ng=10
* RF: rppd 0.5 x 38.46 um, about 20 kohm (the drawn length of the 10 kohm it replaced; 0.5 um is
* the kit's narrowest rppd): stage 3's input resistance doubles and xc3's lead at 1.402 GHz falls
* from about 10 to 7 deg, so the loop's lowest zero-phase crossing (near 0.35 GHz at slow_cold,
* 1.32 V) falls where the earlier couplings pass less and the main crossing needs less lag from
* the resonator; at 10 kohm the spurious loss at slow_cold 1.32 V was 0.4 dB lower and the
* zero-phase frequency at fast_cold 0.1% higher (loopgain, design notes)
xrf3    OUT g3 VSS rppd w=0.5u l=38.46u
xpd3    OUT ENAB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends lawsaw_gain
