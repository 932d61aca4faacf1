* lawsaw_squarer: output squaring buffer (sg13_lv devices, l = 0.13 um throughout)
*
* IN is XOUT of the sustaining amplifier: a 1.402 GHz sine of 0.25 to 0.9 Vpp around 0.55 to 0.75 V.
* Two inverting stages square IN into CLK_RAW (an AC-coupled, resistor-feedback self-biased first
* inverter with split gates, then a plain inverter): CLK_RAW is IN in phase, squared, and clocks
* the control logic. The logic's clock gate returns CLKN = NAND(CLK_RAW, gate), and the output
* driver here, three inverters, makes CLK = CLK_RAW AND gate into 50 fF (the architecture, Logic:
* CLK keeps the squarer's output inverter after the gate).
* Figures quoted below are from ngspice on this file as it was before the gate came, with one
* output inverter after stage 2 (tt 1.2 V 27 C unless said; the corners are the architecture's
* four); the squarer bench gives the present duty and current. Supply current with 0.5 Vpp in: 0.33 mA at tt, 0.23 slow_cold, 0.24 slow_hot,
* 0.48 fast_cold (the budget is 0.8 mA at tt); with ENA low, 2.5 nA or less.
*
* Duty cycle: the first stage's output A sits at its own bias point, and the feedback resistors make
* the mean of each gate equal (to within the fixed offset of its divider) the mean of A, whatever the
* input's DC and the N/P skew. Stage 2 and the output driver's inverters have P/N 1.5, and stage 1's (1.73) puts
* A's DC within about 20 mV of their threshold at every corner; enough gain in stage 1 makes that
* offset a small fraction of A's swing. Measured duty 49.6 to 51.1 % over the four corners and 0.25 to 0.9 Vpp.
*
* Why split gates: at slow_cold (ss, 1.08 V, -40 C) the two thresholds add up to about 1.0 V, so a
* plain self-biased inverter sits in weak inversion (3 uA in a 2/3 um pair) and gives a gain of
* about 0.9 at 1.4 GHz; a 0.25 Vpp input then does not toggle CLK. Here each gate has its own
* coupling capacitor and its own divider: GN = A + a (SP - A) and GP = (1 - a) A with
* a = Rf / (Rf + Rup) = 0.45, so both devices get about 0.25 V more overdrive than at the bare trip
* point (tt: GN 0.86 V, GP 0.32 V, A 0.59 V) and stage 1 gains 5.1 at 1.4 GHz at slow_cold, 4.4 at tt.
*
* Enable: ENA high = on. ENA low turns the header XSW off (the only static path of stage 1), pulls A
* to VSS with XPD; GP then sits at VSS through its resistors, GN and SP reach VSS through
* XRUP, XRFN and XP1, stage 2's output CLK_RAW goes to VDD: every node is driven or tied through a
* resistor, and no current flows but leakage. CLK low when the IP is off comes from the logic's
* gate, shut before ENA falls (CLKN high, CLK low).
*
* Input capacitance at 1.402 GHz: 21.0 fF at tt, 19.3 to 21.8 fF across the corners (AC at the bias
* point); 19.5 to 21.9 fF with 33 to 82 uS in parallel from the fundamental of a 0.25 or 0.9 Vpp drive
* (tt, slow_cold, fast_cold).
* High-pass corner IN to A: 55 MHz at tt, 40 to 69 MHz across the corners.

.subckt lawsaw_squarer VDD VSS ENA IN CLK_RAW CLKN CLK

* --- enable: local complement of ENA (gate loads only, no static current)
xmen_n ENAB ENA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  ; drives two gates (XSW 20 um, XPD 0.5 um): edges of
xmen_p ENAB ENA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    ; well under 1 ns are enough; P/N 2 for a mid trip point

* --- stage 1: AC-coupled self-biased inverter, split gates
* static current 169 uA at tt, 63 uA slow_cold, 81 uA slow_hot, 318 uA fast_cold
* coupling: 55 fF each at tt (36 um2 MIM); nearly 5x the gate node it drives, so 0.83 of IN reaches the gates,
* and small enough that IN sees 21 fF in all. The bottom plate faces the gate node, so its parasitic
* (modelled as 5% of C, which the kit's MIM model leaves out) loads GN or GP and not IN.
xccn IN GN cap_cmim w=6u l=6u
cbpn GN VSS 2.7f                                          ; bottom plate of XCCN: 5% of 55 fF
xccp IN GP cap_cmim w=6u l=6u
cbpp GP VSS 2.7f                                          ; bottom plate of XCCP: 5% of 55 fF
* bias dividers: Rf 162 kohm (tt; 236 k slow_cold, 142 k fast_cold), Rup = Rdn 195 kohm, a = 0.45.
* Rf sets the high-pass corner with the loop gain (Rf / (1 + A0) in effect): 40 to 69 MHz, under 100 MHz
* at every corner; Rup sets the overdrive step. Body terminal at VSS (poly over field oxide).
xrfn GN A VSS rhigh w=0.5u l=50u                          ; feedback to the N gate: self-bias
xrup GN SP VSS rhigh w=0.5u l=60u                         ; lifts GN by a (SP - A) = 0.27 V at tt
xrfp GP A VSS rhigh w=0.5u l=50u                          ; feedback to the P gate: self-bias
xrdn GP VSS VSS rhigh w=0.5u l=60u                        ; lowers GP by a A = 0.27 V at tt
* enable switch: a wide triode header, not a current limiter: drops 16 mV at tt, 7.6 mV at slow_cold,
* 20 mV at fast_cold (static; the limit is 30 mV at slow_cold)
xsw SP ENAB VDD VDD sg13_lv_pmos w=20u l=0.13u ng=20
xn1 A GN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2         ; gains 4.2 to 5.1 at 1.4 GHz into stage 2; a 2/3.5 um
xp1 A GP SP VDD sg13_lv_pmos w=2.6u l=0.13u ng=3          ; pair took IN's load to 25.5 fF;
*                                                           P/N 1.73: the PMOS gains less from the extra
*                                                           overdrive, so this ratio keeps A at stage 2's threshold
xpd A ENAB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1       ; off-state pull-down of A (0.5 fF on A when on)

* --- stage 2: plain inverter, P/N 1.5, its output CLK_RAW (the logic's clock)
* fanout 2.1 from stage 1: A swings 0.77 Vpp (slow_cold, 0.25 Vpp in) to 1.26 Vpp (fast_cold,
* 0.9 Vpp in); CLK_RAW reaches 1.12 Vpp or more, near the rails. Its load is the logic's two
* clock-tree buffers and a wire; the size is the one that drove the 10/15 um stage before the gate
* came, and it keeps CLK_RAW's edges short at the slow corners.
xn2 CLK_RAW A VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=4
xp2 CLK_RAW A VDD VDD sg13_lv_pmos w=5.2u l=0.13u ng=5

* --- output driver: CLKN (the gate's NAND, a kit nand2_1) to CLK, three inverters tapering by
* about 3.3 a stage into 50 fF; three inversions, so CLK = CLK_RAW AND gate. While the gate is shut
* CLKN is high and CLK is held low by XN5's 10 um NMOS.
* The nand2_1 pulls CLKN down through two NMOS in series and up through one PMOS, so CLKN falls
* later than it rises and CLK's high phase comes out short (47.3% at tt with a 1/1.5 um first
* inverter, squarer bench). The first inverter's P/N of 2.25 lifts its trip point, so it answers
* CLKN's fall earlier and its rise later: 50.3% at tt (0.7/2 um gave 52.2%, 0.6/2.4 um 54.9%).
xn3 C1 CLKN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1     ; input cap near a unit gate: the nand2_1 drives it
xp3 C1 CLKN VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
xn4 C2 C1 VSS VSS sg13_lv_nmos w=3.3u l=0.13u ng=4
xp4 C2 C1 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=5
* 10/15 um into 50 fF: 10-90% edges of 36 to 50 ps at tt, 50 to 73 ps at the slow corners (the
* former single output stage, same size)
xn5 CLK C2 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=10
xp5 CLK C2 VDD VDD sg13_lv_pmos w=15u l=0.13u ng=15

.ends lawsaw_squarer
