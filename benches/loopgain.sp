* lawsaw loopgain: broken-loop gain, cut at XIN behind a replica of the amplifier's input
* (the architecture, Corners, mismatch and benches, The cut).
* A test source drives XIN through 1 F, so the core keeps its own DC point. XOUT drives the
* resonator, whose OUT port feeds the XIN of a second, identically biased instance of the whole
* IP (every Miller path of the real input included); its XOUT sees a copy of the resonator.
* T = v(xr) / v(xin). 20 fF of wiring at each XIN and XOUT (the route to the resonator).
* AC from 10 MHz to 20 GHz at 2500 points a decade (0.09% steps near 1.402 GHz).
* Writes loopgain.dat (frequency, T and the seven stage gains s1..s7); the post script prints
* gain_db, f0_ghz, spur_loss_db and the per-stage table (DR3).

.include cells/lawsaw_core.sp
.include cells/lawsaw.sp
.include resonator/saw_zno.sp

vdd     vdd 0 {vdd}
ven     en 0 {vdd}
* bench bias currents, 50 uA into each instance's IBIAS
ib1     vdd ib1 50u
ib2     vdd ib2 50u

* --- the cut ---
vt      t 0 dc 0 ac 1
cbig    t xin 1
xdut    vdd 0 en ib1 xin xout clk lawsaw
ccl     clk 0 50f
cwo     xout 0 20f
xres    xout xr 0 saw_zno
cwr     xr 0 20f
* --- the replica of the amplifier's input, loaded as the real one ---
xrep    vdd 0 en ib2 xr xoutr clkr lawsaw
cclr    clkr 0 50f
cwor    xoutr 0 20f
xresr   xoutr xrr 0 saw_zno
cwrr    xrr 0 20f

.control
set num_threads=1
save xin xr xout xdut.xcore.xpre.gn1 xdut.xcore.xpre.o1 xdut.xcore.xpre.gn2 xdut.xcore.xpre.o2
+ xdut.xcore.xpre.gn3 xdut.xcore.pre_out xdut.xcore.xgain.g1 xdut.xcore.xgain.o1
+ xdut.xcore.xgain.g2 xdut.xcore.xgain.o2 xdut.xcore.xgain.g3 xdut.xcore.gain_out
+ xdut.xcore.xdrv.g1
ac dec 2500 10e6 20e9
let t  = v(xr) / v(xin)
let s1 = v(xdut.xcore.xpre.o1) / v(xdut.xcore.xpre.gn1)
let s2 = v(xdut.xcore.xpre.o2) / v(xdut.xcore.xpre.gn2)
let s3 = v(xdut.xcore.pre_out) / v(xdut.xcore.xpre.gn3)
let s4 = v(xdut.xcore.xgain.o1) / v(xdut.xcore.xgain.g1)
let s5 = v(xdut.xcore.xgain.o2) / v(xdut.xcore.xgain.g2)
let s6 = v(xdut.xcore.gain_out) / v(xdut.xcore.xgain.g3)
let s7 = v(xout) / v(xdut.xcore.xdrv.g1)
* each coupling network: the next stage's gate over the previous stage's output
let c1 = v(xdut.xcore.xpre.gn1) / v(xin)
let c2 = v(xdut.xcore.xpre.gn2) / v(xdut.xcore.xpre.o1)
let c3 = v(xdut.xcore.xpre.gn3) / v(xdut.xcore.xpre.o2)
let c4 = v(xdut.xcore.xgain.g1) / v(xdut.xcore.pre_out)
let c5 = v(xdut.xcore.xgain.g2) / v(xdut.xcore.xgain.o1)
let c6 = v(xdut.xcore.xgain.g3) / v(xdut.xcore.xgain.o2)
let c7 = v(xdut.xcore.xdrv.g1) / v(xdut.xcore.gain_out)
set wr_singlescale
set wr_vecnames
wrdata loopgain.dat t s1 s2 s3 s4 s5 s6 s7 c1 c2 c3 c4 c5 c6 c7
.endc
.end
