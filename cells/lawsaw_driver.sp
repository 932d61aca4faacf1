* lawsaw_driver: regulated-cascode output stage of the sustaining amplifier
*
* IN   drain of the last gain stage (AC-coupled here); XOUT drives the resonator's IN port.
* ENA/ENAB analog enable and its complement; VBN, VBP, VREF from the bias block (VSS, VDD, VSS
* when disabled). Load: the resonator (518 ohm + 2.58 pF in series at 1.402 GHz) plus 20 fF.
*
* Signal path: IN -> Cc -> M1 (common source) -> M2 (cascode, gate regulated) -> XOUT.
*   M1: 80 um, 20 x the bias block's reference (4 um at 100 uA with its drain at VREF), its drain
*       held at VREF too, so it carries 20 x 100 uA = 2.0 mA by a ratio of widths, whatever VREF's
*       value, rppd's corner or the mirrors' mismatch (the bias block says why; design notes,
*       passives against the transistors). Operating point on the extraction, tt, 1.08 V: 1.87 mA
*       (D1 14 mV under VREF, the auxiliary amplifier's offset), gm 16.9 mS, gate 244 fF.
*   Cc = 0.86 pF in series with the gate, plus the MIM bottom plate (about 43 fF, from
*       extraction) on the IN side; the divider into the gate is the loopgain bench's coupling7:
*       -1.7 dB at tt 1.08 V (the same scratch runs as the gain below).
*   XOUT: RL 1.07 kohm in parallel with the PMOS source's gds and Cgd and the cascode, loaded by
*       the resonator (1.93 mS, -j44 ohm) and 20 fF of wiring.
*   Gain: the loopgain bench's stage7 (from M1's gate into the resonator): 9.5 dB at tt 1.08 V,
*       8.6 dB at slow_hot_bcs 1.08 V, 10.8 dB at fast_cold_wcs 1.32 V (scratch runs of the
*       extraction with this M1 and bias; the sign-off run's table has the drawn figures).
*   Why not more current: XOUT's DC is VDD - (I(M1) - I(PMOS source)) x RL, and the gain below f0
*       rises with the gain at f0: at 84 um the spurious loss at slow_cold 1.32 V fell to 5.74 dB
*       worst of 30 samples, at 88 um XOUT sat at 0.40 V at slow_cold 1.08 V (design notes).
.subckt lawsaw_driver VDD VSS ENA ENAB VBN VBP VREF IN XOUT
*
* --- input coupling and gate bias of M1 ---
* MIM terminal order is (top, bottom): the second terminal is taken as the bottom plate.
* Cc 24 x 24 um MIM = 0.86 pF, 3.5 x M1's gate. Bottom plate on IN (low
* impedance, the previous stage's drain): the extraction of the drawn cell supplies its parasitic
* (review RV4: no ideal capacitor in a drawn cell).
xcc g1 IN cap_cmim w=24u l=24u
* VBN reaches the gate through two rhigh resistors with a MIM to VSS between them: M1's gate carries
* about 0.1 V of 1.4 GHz (XOUT's swing over the gain); the filter node (232 ohm at 1.4 GHz behind
* about 2.1k) passes 1/9 of it, and the 1.8k into VBN (1 pF there) divides it again.
* Gate bias time constant: 3.9k x (0.86 pF + 0.24 pF) = 4.3 ns (high-pass corner 37 MHz), short
* because the previous stage's output kicks this gate by about 0.5 V as the supply ramps, and the
* kick drains into VBN (design notes: settling); filter node 1.8k x 0.49 pF = 0.9 ns.
* rhigh 0.5 um wide: 0.5 um long (the kit's shortest, Rhi.f) about 1.8 kohm, 0.6 um long about
* 2.1 kohm (with the heads).
xrf VBN f VSS rhigh w=0.5u l=0.5u
xcf f VSS cap_cmim w=18u l=18u
xrg f g1 VSS rhigh w=0.5u l=0.6u
*
* --- input device and cascode ---
* M1: 20 x the bias block's reference xn0 (1 um fingers like it), 2.0 mA at Vds = VREF.
xm1 d1 g1 VSS VSS sg13_lv_nmos w=80u l=0.13u ng=80
* M2: 100 um in 25 fingers of 4 um (few strips: less capacitance from D1 to XOUT once drawn),
* 21 uA/um: Vgs about 0.64 V (with Vsb = 0.22 V), its gate at 0.86 V at tt and
* 0.90 V at slow_cold (auxloop operating point); wider would load XOUT and D1 with more capacitance.
xm2 XOUT vg2 d1 VSS sg13_lv_nmos w=100u l=0.13u ng=25
*
* --- load ---
* PMOS source from VBP, 124 um in 31 fingers of 4 um (12.5 uA/um): 1.54 mA of M1's 2.0 mA.
* Its gate is filtered
* locally (4.2k rhigh, 1.2 pF MIM to VDD; 4.2k x 1.4 pF = 6 ns with the gates): in a first cut
* without it, XOUT reached VBP through Cgd, VBP moved 6 dB below IN, and the gain at 1.402 GHz was
* 5.8 dB against 17 dB at 20 MHz.
* Bottom plate on VDD (an AC ground), so its parasitic needs no model here.
xrp VBP gp VSS rhigh w=0.5u l=1.2u
xcp gp VDD cap_cmim w=28u l=28u
xpl XOUT gp VDD VDD sg13_lv_pmos w=124u l=0.13u ng=31
* RL: rppd 2 x 8 um (about 1.1 kohm) carries the rest of M1's current: XOUT sits at 0.57 V at tt
* 1.08 V, 0.50 V at slow_cold, 0.86 V at fast_cold (operating point on the extraction).
xrl VDD XOUT VSS rppd w=2u l=8u
*
* --- auxiliary amplifier: PMOS input pair, currents folded through NMOS mirrors to the output ---
* Its output is the drain of the mirror pair xno/xpo, not of the input devices, so it reaches
* VDD minus one saturation voltage (DR6). Tail 100 uA from the filtered VBP (8 um).
xmt t gp VDD VDD sg13_lv_pmos w=8u l=0.13u ng=8
* Input pair: xmpa gate VREF, xmpb gate D1. 10/0.26 um at 50 uA each (weak inversion).
xmpa na VREF t VDD sg13_lv_pmos w=10u l=0.26u ng=5
xmpb nb d1 t VDD sg13_lv_pmos w=10u l=0.26u ng=5
* NMOS diodes 10/0.5 um at 50 uA sit near threshold (0.38 V), so the pair's drains stay below
* VREF + |Vtp| and the pair stays saturated.
xna na na VSS VSS sg13_lv_nmos w=10u l=0.5u ng=5
xnb nb nb VSS VSS sg13_lv_nmos w=10u l=0.5u ng=5
* D1 up -> more current in xmpa -> xno sinks more, and less in xmpb -> xpo sources less: vg2 falls.
xno vg2 na VSS VSS sg13_lv_nmos w=10u l=0.5u ng=5
xnx pd nb VSS VSS sg13_lv_nmos w=10u l=0.5u ng=5
* PMOS mirror 40/0.5 um: low saturation voltage so the output holds the cascode gate at 0.94 V
* at ss 1.08 V -40 C with 15 dB of loop gain left.
xpd pd pd VDD VDD sg13_lv_pmos w=40u l=0.5u ng=20
xpo vg2 pd VDD VDD sg13_lv_pmos w=40u l=0.5u ng=20
* Compensation and RF ground of the cascode gate (vg2, the auxiliary amplifier's output): 18 x 18 um
* MIM = 0.49 pF, bottom plate on VSS. It sets the local loop's dominant pole (the auxloop bench
* prints its phase margin and unity-gain frequency at each corner); 0.49 pF rather than 1 pF so the
* amplifier slews the cascode gate up within the bias-settling row after the supply edge.
xcl vg2 VSS cap_cmim w=18u l=18u
*
* --- enable: small switches hold every internal node at a rail when ENA is low ---
xs1 vg2 ENAB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xs2 d1 ENAB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xs3 na ENAB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xs4 nb ENAB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xs5 pd ENA VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends lawsaw_driver
