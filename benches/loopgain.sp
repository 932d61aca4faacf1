* lawsaw loopgain: broken-loop gain, cut at XIN behind a replica of the amplifier's input
* (the architecture, Corners, mismatch and benches, The cut).
* A test source drives XIN through 1 F, so the core keeps its own DC point. XOUT drives the
* resonator, whose OUT port feeds the XIN of a second, identically biased instance of the whole
* IP (every Miller path of the real input included); its XOUT sees a copy of the resonator.
* T = v(xr) / v(xin). 20 fF of wiring at each XIN and XOUT (the route to the resonator).
* Each instance is the IP's analog part (bias, core, squarer of cells/lawsaw.sp) without the
* control logic's transistors: in their place CLK_RAW carries the logic's input load, the two
* clock-tree buf_2 inputs of the flow's netlist (make ctrl) at 2.62 fF each in the kit's typical
* Liberty, 5.2 fF; the bias block's enable is EN (the logic's en_analog, EN OR gate-open, is high
* with EN high); the squarer's CLKN input, the logic's NAND, is held at VDD (the gate shut: it
* loads the NAND only, not CLK_RAW). No power-on reset. Why: with the logic's flops behind a
* mid-rail CLK_RAW, 15 of 30 samples at tt found their operating point only by ngspice's transient
* fallback and 2 of 30 at ss -40 C 1.32 V found none (design review RV12); the logic is judged at
* transistor level where a row reads it (ramp, runt, osc).
* Two AC sweeps: 10 MHz to 20 GHz at 200 points a decade (the architecture's floor: nothing there
* is sharp), and 1.25 to 1.56 GHz at 5000 points a decade (0.046% steps over the resonance and the
* +-10% edges where the spurious bound is read); the post script merges them (measure.py,
* load_sweeps). Design notes, five corners and affordable benches: the sweep against 2500 points a
* decade. Writes loopgain_coarse.dat and loopgain_fine.dat (frequency, T, the seven stage gains
* s1..s7 and the seven couplings c1..c7); the post script prints gain_db, f0_ghz, spur_loss_db
* and the per-stage table (DR3).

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
* the IP under test, its logic's input load in place of the logic (see above)
xbias1  vdd 0 en ib1 ena1 enab1 vbn1 vbp1 vref1                 lawsaw_bias
xcore1  vdd 0 ena1 enab1 vbn1 vbp1 vref1 xin xout               lawsaw_core
xsq1    vdd 0 ena1 xout clk_raw1 vdd clk                        lawsaw_squarer
ccraw1  clk_raw1 0 5.2f
ccl     clk 0 50f
cwo     xout 0 20f
xres    xout xr 0 saw_zno
cwr     xr 0 20f
* --- the replica of the amplifier's input, loaded as the real one (the same instance) ---
xbias2  vdd 0 en ib2 ena2 enab2 vbn2 vbp2 vref2                 lawsaw_bias
xcore2  vdd 0 ena2 enab2 vbn2 vbp2 vref2 xr xoutr               lawsaw_core
xsq2    vdd 0 ena2 xoutr clkr_raw vdd clkr                      lawsaw_squarer
ccraw2  clkr_raw 0 5.2f
cclr    clkr 0 50f
cwor    xoutr 0 20f
xresr   xoutr xrr 0 saw_zno
cwrr    xrr 0 20f

* KLU, the sparse solver: 1.8 s against 2.8 s a run at tt, 1.08 V, the data within 3e-10
.option klu
.control
set num_threads=1
save xin xr xout xcore1.xpre.gn1 xcore1.xpre.o1 xcore1.xpre.gn2 xcore1.xpre.o2
+ xcore1.xpre.gn3 xcore1.pre_out xcore1.xgain.g1 xcore1.xgain.o1
+ xcore1.xgain.g2 xcore1.xgain.o2 xcore1.xgain.g3 xcore1.gain_out
+ xcore1.xdrv.g1
ac dec 200 10e6 20e9
ac dec 5000 1.25e9 1.56e9
set wr_singlescale
set wr_vecnames
* the same vectors from each sweep: plot ac1 into loopgain_coarse.dat, ac2 into loopgain_fine.dat
set sweeps = ( coarse fine )
foreach n 1 2
setplot ac{$n}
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
wrdata loopgain_{$sweeps[$n]}.dat t s1 s2 s3 s4 s5 s6 s7 c1 c2 c3 c4 c5 c6 c7 v(xin) v(xout) v(xr)
end
.endc
.end
