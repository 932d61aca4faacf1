* lawsaw settle: every bias node from the start of a 10 ns supply edge (design review DR1, DR4).
* The resonator sits on XIN as in the oscillator (its IN port returned to VSS through 500 ohm,
* about the driver's output resistance), so XIN and the preamp's coupling node see the
* resonator's 32.3 pF at node B; the loop is open at XOUT, which drives a second resonator copy
* terminated the same way. EN tied to the supply, 50 uA into IBIAS.
* 250 ns transient; writes settle.dat with every bias node: the bias lines, the preamp's
* coupling node and each stage's gate bias (the trip points and resistor gate biases), the
* driver's gate, cascode gate and input-device drain, the squarer's input bias.
* The post script prints settle_ns (slowest node to 1% of its final value).

.include cells/lawsaw_core.sp
.include cells/lawsaw.sp
.include resonator/saw_zno.sp

vdd     vdd 0 pwl(0 0 10n {vdd})
ib      vdd ibias 50u
xdut    vdd 0 vdd ibias xin xout clk lawsaw
ccl     clk 0 50f
* resonator on XIN, its input port returned through 500 ohm
xresi   rin xin 0 saw_zno
rin     rin 0 500
cwi     xin 0 20f
* XOUT into a resonator copy, terminated alike
cwo     xout 0 20f
xreso   xout rout 0 saw_zno
rout    rout 0 500

.control
set num_threads=1
save xdut.vbn xdut.vbp xdut.vref xdut.xcore.xpre.gn1 xdut.xcore.xpre.gn2 xdut.xcore.xpre.gn3
+ xdut.xcore.xgain.g1 xdut.xcore.xgain.g2 xdut.xcore.xgain.g3 xdut.xcore.xdrv.g1
+ xdut.xcore.xdrv.vg2 xdut.xcore.xdrv.d1 xdut.xsq.GN xdut.xsq.GP
tran 20p 250n 0 50p
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(xdut.vbn) v(xdut.vbp) v(xdut.vref) v(xdut.xcore.xpre.gn1) v(xdut.xcore.xpre.gn2)
+ v(xdut.xcore.xpre.gn3) v(xdut.xcore.xgain.g1) v(xdut.xcore.xgain.g2) v(xdut.xcore.xgain.g3)
+ v(xdut.xcore.xdrv.g1) v(xdut.xcore.xdrv.vg2) v(xdut.xcore.xdrv.d1) v(xdut.xsq.GN) v(xdut.xsq.GP)
.endc
.end
