* lawsaw loopgain: broken-loop gain, cut at XIN behind a replica of the amplifier's input
* (the architecture, Corners, mismatch and benches, The cut).
* A test source drives XIN through 1 F, so the core keeps its own DC point. XOUT drives the
* resonator, whose OUT port feeds the XIN of a second, identically biased instance of the whole
* IP (every Miller path of the real input included); its XOUT sees a copy of the resonator.
* T = v(xr) / v(xin). 20 fF of wiring at each XIN and XOUT (the route to the resonator).
* AC from 10 MHz to 20 GHz at 2500 points a decade (0.09% steps near 1.402 GHz).
* Writes loopgain.dat (frequency, T and the seven stage gains s1..s7); the post script prints
* gain_db, f0_ghz, spur_loss_db and the per-stage table (DR3).

.include resonator/saw_zno.sp

* The IP (cells/lawsaw.sp: bias, core, squarer) is written out here, instance by instance, so that
* the probes into the core (xcore1.xpre.o1 ...) name the drawn core's instance in this deck, which
* signoff maps onto the extracted core's nets (review RR3).

vdd     vdd 0 {vdd}
ven     en 0 {vdd}
* bench bias currents, 50 uA into each instance's IBIAS
ib1     vdd ib1 50u
ib2     vdd ib2 50u

* --- the cut ---
vt      t 0 dc 0 ac 1
cbig    t xin 1
* the IP under test, with its logic: the bias block's enable is the logic's en_analog (EN OR
* gate-open), printed at the operating point as en_analog_v with the bias block's ENA (RR5)
xpor1   vdd 0 por1                                              lawsaw_por
xctrl1  clkn1 clk_raw1 en en_a1 por1 ready1 vdd 0               lawsaw_ctrl
xbias1  vdd 0 en_a1 ib1 ena1 enab1 vbn1 vbp1 vref1              lawsaw_bias
xcore1  vdd 0 ena1 enab1 vbn1 vbp1 vref1 xin xout               lawsaw_core
xsq1    vdd 0 ena1 xout clk_raw1 clkn1 clk                      lawsaw_squarer
ccl     clk 0 50f
cwo     xout 0 20f
xres    xout xr 0 saw_zno
cwr     xr 0 20f
* --- the replica of the amplifier's input, loaded as the real one ---
* (its bias takes the same en_analog; its squarer's driver takes its own CLK_RAW, the gate open:
* the replica is there for its XIN, which the logic's load on CLK_RAW does not reach)
xbias2  vdd 0 en_a1 ib2 ena2 enab2 vbn2 vbp2 vref2              lawsaw_bias
xcore2  vdd 0 ena2 enab2 vbn2 vbp2 vref2 xr xoutr               lawsaw_core
xsq2    vdd 0 ena2 xoutr clkr_raw clkr_raw clkr                 lawsaw_squarer
cclr    clkr 0 50f
cwor    xoutr 0 20f
xresr   xoutr xrr 0 saw_zno
cwrr    xrr 0 20f

* KLU, the sparse solver: the same figures, the loopgain AC 3.5x and a transient with the logic
* about 10% faster than the default (scratch comparisons; design notes, the logic in the loop)
.option klu
* keepopinfo: the operating point that the AC analysis finds is kept (plot op1) and read for ENA,
* instead of a separate op before it: one operating point a run, not two (same figures; design notes)
.option keepopinfo
.control
set num_threads=1
save xin xr xout xcore1.xpre.gn1 xcore1.xpre.o1 xcore1.xpre.gn2 xcore1.xpre.o2
+ xcore1.xpre.gn3 xcore1.pre_out xcore1.xgain.g1 xcore1.xgain.o1
+ xcore1.xgain.g2 xcore1.xgain.o2 xcore1.xgain.g3 xcore1.gain_out
+ xcore1.xdrv.g1 en_a1 ena1
ac dec 2500 10e6 20e9
* the AC analysis's own operating point (kept by keepopinfo as the plot op1): the logic's enable
setplot op1
echo "en_analog_v = $&v(en_a1)"
echo "ena_v = $&v(ena1)"
setplot ac1
let t  = v(xr) / v(xin)
let s1 = v(xcore1.xpre.o1) / v(xcore1.xpre.gn1)
let s2 = v(xcore1.xpre.o2) / v(xcore1.xpre.gn2)
let s3 = v(xcore1.pre_out) / v(xcore1.xpre.gn3)
let s4 = v(xcore1.xgain.o1) / v(xcore1.xgain.g1)
let s5 = v(xcore1.xgain.o2) / v(xcore1.xgain.g2)
let s6 = v(xcore1.gain_out) / v(xcore1.xgain.g3)
let s7 = v(xout) / v(xcore1.xdrv.g1)
* each coupling network: the next stage's gate over the previous stage's output
let c1 = v(xcore1.xpre.gn1) / v(xin)
let c2 = v(xcore1.xpre.gn2) / v(xcore1.xpre.o1)
let c3 = v(xcore1.xpre.gn3) / v(xcore1.xpre.o2)
let c4 = v(xcore1.xgain.g1) / v(xcore1.pre_out)
let c5 = v(xcore1.xgain.g2) / v(xcore1.xgain.o1)
let c6 = v(xcore1.xgain.g3) / v(xcore1.xgain.o2)
let c7 = v(xcore1.xdrv.g1) / v(xcore1.gain_out)
set wr_singlescale
set wr_vecnames
wrdata loopgain.dat t s1 s2 s3 s4 s5 s6 s7 c1 c2 c3 c4 c5 c6 c7 v(xin) v(xout) v(xr)
.endc
.end
