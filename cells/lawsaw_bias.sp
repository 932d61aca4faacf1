* lawsaw_bias: the mirror network that distributes the bias, and the enable buffers.
*
* Ports: VDD VSS EN IBIAS ENA ENAB VBN VBP VREF
*   EN     enable pin, high = on.
*   IBIAS  50 uA from the bench into the NMOS self-cascode reference (the architecture, Budgets, Bias and start-up).
*   ENA    buffered enable, high = on (the architecture's ENB line); ENAB its complement.
*   VBN    NMOS mirror gate: the IBIAS node through a 0.5 ns low-pass; the gate of the reference
*          xn0, 4u/0.13u, which carries 100 uA (25 uA per um) with its drain at VREF, so a copy
*          of l = 0.13 um whose drain is held at VREF (the driver's input device) carries 25 uA
*          per um of width whatever VREF's exact value. At VSS when disabled.
*   VBP    PMOS mirror gate: the diode sg13_lv_pmos 4u/0.13u at 50 uA, so a copy of l = 0.13 um
*          carries about 12.5 uA per um. At VDD when disabled.
*   VREF   about 0.21 V: the reference's drain, set by the self-cascode (below); the driver's
*          auxiliary amplifier holds its input device's drain there. At VSS when disabled.
*
* Why the reference sits at VREF (design notes, passives against the transistors): the driver's
* input device works with its drain at about 0.2 V, where its current still rises steeply with
* VDS. A reference that works at the same drain voltage makes the copy a ratio of widths, whatever
* VREF's exact value, rppd's corner or the mirrors' mismatch.
* Self-cascode: IBIAS flows through xmc (diode-connected) into VREF, and xmc1, its twin on the
* same gate and source, takes the PMOS reference's 50 uA from VBP; xn0 sinks both at VGS = the
* IBIAS node. VREF = V(IBIAS) - VGS(xmc): the difference of two gate voltages of the same process,
* 0.205 to 0.217 V at eleven corner and supply points (operating points before drawing; design notes).
* xmc and xmc1 are l = 0.5 um: their drains sit at different voltages (the IBIAS node against
* VBP), and at 0.13 um the drain's pull (DIBL) split the two currents by corner; at 0.5 um VBP
* stayed within 5 mV of the saturated copy it replaced at those points.
*
* Enable: EN low pulls IBIAS (and through RBN, VBN) to VSS (the bench's 50 uA then flows into
* that switch: the chip's bias generator is off with EN in the product; the off-current figure
* says so), VBP to VDD and VREF to VSS: every mirror in every block is off.
* Settling (the architecture, Bias and start-up: every bias time constant at most 12 ns at tt):
* VBN (0.5 kohm + 1/gm, about 1.7 kohm) x 1 pF = 2.2 ns; VBP about 1.7 kohm x 1 pF; VREF, the
* self-cascode's source, about 0.4 kohm x 1 pF.

.subckt lawsaw_bias VDD VSS EN IBIAS ENA ENAB VBN VBP VREF

* --- enable buffers: EN -> ENAB -> ENA ---
* first inverter 1/2 um, second 4/8 um: ENA drives 144 um of footer gates (about 0.2 pF)
* and ENAB 120 um of header gates, each in well under 1 ns.
xpe1    ENAB EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xne1    ENAB EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xpe2    ENA ENAB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
xne2    ENA ENAB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* --- NMOS reference: IBIAS through the self-cascode into the reference at VREF ---
* xn0: 4 fingers of 1u/0.13u (the driver's input device's finger), gate on the IBIAS node, drain
* at VREF: 100 uA, 25 uA per um at VDS = VREF
xn0     VREF IBIAS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
* xmc: the self-cascode, diode-connected, 8 fingers of 1u/0.5u: about 0.45 V of VGS at 50 uA, so
* VREF = V(IBIAS) - VGS(xmc) is about 0.21 V; xmc1 its twin, the PMOS reference's 50 uA
xmc     IBIAS IBIAS VREF VSS sg13_lv_nmos w=8u l=0.5u ng=8
xmc1    VBP IBIAS VREF VSS sg13_lv_nmos w=8u l=0.5u ng=8
* off: the IBIAS pin (and through RBN, VBN) to VSS; 2 um triode, about 0.3 kohm, 15 mV at 50 uA
xns0    IBIAS ENAB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* RBN + CBN: rppd 1 x 1.7 um (0.5 kohm) and 1 pF (MIM 25.8 um square), a 0.5 ns low-pass that keeps
* RF picked up on the VBN line (mirror gates under signal) off the reference and the pin
xrbn    IBIAS VBN VSS rppd w=1u l=1.7u
xcbn    VBN VSS cap_cmim w=25.8u l=25.8u

* --- PMOS reference: xmc1's 50 uA into the PMOS diode ---
* diode 4u/0.13u (4 fingers): 12.5 uA/um, VSG about 0.6 V at tt
xp1     VBP VBP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4
* off: VBP to VDD, 2 um
xps1    VBP ENA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
xcbp    VBP VDD cap_cmim w=25.8u l=25.8u

* --- VREF: the reference's drain, 1 pF against the driver's RF pick-up ---
xcref   VREF VSS cap_cmim w=25.8u l=25.8u
* off: VREF to VSS (the self-cascode is off with IBIAS at VSS), minimum size
xsr     VREF ENAB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends lawsaw_bias
