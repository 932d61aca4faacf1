* lawsaw_bias: the mirror network that distributes the bias, and the enable buffers.
*
* Ports: VDD VSS EN IBIAS ENA ENAB VBN VBP VREF
*   EN     enable pin, high = on.
*   IBIAS  50 uA from the bench into an NMOS diode (the architecture, Budgets, Bias and start-up).
*   ENA    buffered enable, high = on (the architecture's ENB line); ENAB its complement.
*   VBN    NMOS mirror gate: the diode sg13_lv_nmos 2u/0.13u at 50 uA, so a copy of l = 0.13 um
*          carries about 25 uA per um of width. At VSS when disabled.
*   VBP    PMOS mirror gate: the diode sg13_lv_pmos 4u/0.13u at 50 uA, so a copy of l = 0.13 um
*          carries about 12.5 uA per um. At VDD when disabled.
*   VREF   about 0.2 V (50 uA into 4 kohm of rppd): the driver's input-device drain voltage.
*          At VSS when disabled.
*
* Enable: EN low pulls VBN to VSS (the bench's 50 uA then flows into that switch: the chip's
* bias generator is off with EN in the product; the off-current figure says so), VBP to VDD and
* lets VREF fall to VSS through its resistor: every mirror in every block is off.
* Settling (the architecture, Bias and start-up: every bias time constant at most 12 ns at tt):
* VBN (0.5 kohm + 1/gm, about 1.7 kohm) x 1 pF = 2.2 ns; VBP about 1.7 kohm x 1 pF; VREF 4 kohm x 1 pF = 4 ns.

.subckt lawsaw_bias VDD VSS EN IBIAS ENA ENAB VBN VBP VREF

* --- enable buffers: EN -> ENAB -> ENA ---
* first inverter 1/2 um, second 4/8 um: ENA drives 144 um of footer gates (about 0.2 pF)
* and ENAB 120 um of header gates, each in well under 1 ns.
xpe1    ENAB EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
xne1    ENAB EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xpe2    ENA ENAB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
xne2    ENA ENAB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* --- NMOS reference: IBIAS into the diode ---
* diode 2u/0.13u (2 fingers): 25 uA/um, VGS about 0.64 V at tt
xn0     IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* off: the IBIAS pin (and through RBN, VBN) to VSS; 2 um triode, about 0.3 kohm, 15 mV at 50 uA
xns0    IBIAS ENAB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* RBN + CBN: rppd 1 x 1.7 um (0.5 kohm) and 1 pF (MIM 25.8 um square), a 0.5 ns low-pass that keeps
* RF picked up on the VBN line (mirror gates under signal) off the diode and the pin
xrbn    IBIAS VBN VSS rppd w=1u l=1.7u
xcbn    VBN VSS cap_cmim w=25.8u l=25.8u

* --- PMOS reference: a 50 uA copy into the PMOS diode ---
xn1     VBP VBN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* diode 4u/0.13u (4 fingers): 12.5 uA/um, VSG about 0.6 V at tt
xp1     VBP VBP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4
* off: VBP to VDD, 2 um
xps1    VBP ENA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
xcbp    VBP VDD cap_cmim w=25.8u l=25.8u

* --- VREF: a 50 uA PMOS copy into 4 kohm ---
xp2     VREF VBP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4
* rppd 2 x 29.6 um, about 4 kohm (260 ohm/sq, 2 x 35 ohm ends)
xrref   VREF VSS VSS rppd w=2u l=29.6u
xcref   VREF VSS cap_cmim w=25.8u l=25.8u

.ends lawsaw_bias
