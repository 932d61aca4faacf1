* lawsaw settle: every bias node from the start of a 10 ns supply edge (design review DR1, DR4).
* The resonator sits on XIN as in the oscillator (its IN port returned to VSS through 500 ohm,
* about the driver's output resistance), so XIN and the preamp's coupling node see the
* resonator's 32.3 pF at node B; the loop is open at XOUT, which drives a second resonator copy
* terminated the same way. EN tied to the supply, 50 uA into IBIAS.
* 250 ns transient; writes settle.dat with every bias node: the bias lines, the preamp's
* coupling node and each stage's gate bias (the trip points and resistor gate biases), the
* driver's gate, cascode gate and input-device drain, the squarer's input bias.
* The post script prints settle_ns (slowest node to 1% of its final value).

.include resonator/saw_zno.sp

* The IP (cells/lawsaw.sp: bias, core, squarer) is written out here, instance by instance, so that
* the probes into the core name the drawn core's instance in this deck, which signoff maps onto the
* extracted core's nets (review RR3).

vdd     vdd 0 pwl(0 0 10n {vdd})
ib      vdd ibias 50u
xbias   vdd 0 vdd ibias ena enab vbn vbp vref                  lawsaw_bias
xcore   vdd 0 ena enab vbn vbp vref xin xout                    lawsaw_core
* the squarer loads XOUT as in the IP; without the logic here its output driver takes CLK_RAW
* (the gate open), and the bias enable is the supply, as the logic's EN OR gate-open is with EN high
xsq     vdd 0 ena xout clk_raw clk_raw clk                      lawsaw_squarer
ccl     clk 0 50f
* resonator on XIN, its input port returned through 500 ohm
xresi   rin xin 0 saw_zno
rin     rin 0 500
cwi     xin 0 20f
* XOUT into a resonator copy, terminated alike
cwo     xout 0 20f
xreso   xout rout 0 saw_zno
rout    rout 0 500

* KLU, the sparse solver, as in the decks that carry the logic (design notes, the logic in the
* loop); this deck has no logic, and its settle_ns was the same with it (66.39 ns at tt, CI runs
* of 0d56633 without KLU and of 5d4d926 with it)
.option klu
.control
set num_threads=1
save vbn vbp vref xcore.xpre.gn1 xcore.xpre.gn2 xcore.xpre.gn3
+ xcore.xgain.g1 xcore.xgain.g2 xcore.xgain.g3 xcore.xdrv.g1
+ xcore.xdrv.vg2 xcore.xdrv.d1 xsq.GN xsq.GP
tran 20p 250n 0 50p
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(vbn) v(vbp) v(vref) v(xcore.xpre.gn1) v(xcore.xpre.gn2)
+ v(xcore.xpre.gn3) v(xcore.xgain.g1) v(xcore.xgain.g2) v(xcore.xgain.g3)
+ v(xcore.xdrv.g1) v(xcore.xdrv.vg2) v(xcore.xdrv.d1) v(xsq.GN) v(xsq.GP)
.endc
.end
