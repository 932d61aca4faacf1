* lawsaw model_noise: the noise of the loop referred to XIN, for the model's Leeson estimate
* (the architecture, Model). The loop is cut at the resonator's input: a test source vt drives a
* copy of the resonator whose OUT feeds XIN, so XIN sees the resonator's source impedance and the
* resonator's resistors make their noise there; XOUT drives the loop's resonator into a replica of
* the whole IP, as in the loopgain deck. Every source: 20 fF of wiring at each XIN and XOUT.
* Output noise at XOUT (.noise, the default matrix solver: KLU is not selected) and, on the same
* points, the AC transfer from vt to XIN and XOUT (model/fit.py divides XOUT's noise by |XOUT/XIN|^2).
* (No .save: a save list leaves .noise without its data in ngspice 45.)
* A second .noise checks that the kit's poly resistors make thermal noise: a current source into an
* rppd and an rhigh to VSS, their output noise against 4kTR with R read from the same run's AC.
* The analog IP without the logic's transistors, as in the loopgain deck: each CLK_RAW carries the
* logic's input load (two buf_2 inputs, 5.2 fF), each bias block's enable is EN (the logic's
* en_analog with EN high), CLKN is held at VDD (design review RV12).
* model/fit.py puts $SIGNOFF_HEADER and $SIGNOFF_NETLIST after this line.

.include resonator/saw_zno.sp

vdd     vdd 0 {vdd}
ib1     vdd ib1 50u
ib2     vdd ib2 50u
* --- the cut: vt -> resonator copy -> XIN ---
vt      t 0 dc 0 ac 1
xrin    t xin 0 saw_zno
cwi     xin 0 20f
xbias1  vdd 0 vdd ib1 ena1 enab1 vbn1 vbp1 vref1              lawsaw_bias
xcore1  vdd 0 ena1 enab1 vbn1 vbp1 vref1 xin xout               lawsaw_core
xsq1    vdd 0 ena1 xout clk_raw1 vdd clk                        lawsaw_squarer
ccraw1  clk_raw1 0 5.2f
ccl     clk 0 50f
cwo     xout 0 20f
xres    xout xr 0 saw_zno
cwr     xr 0 20f
* --- the replica of the amplifier's input ---
xbias2  vdd 0 vdd ib2 ena2 enab2 vbn2 vbp2 vref2              lawsaw_bias
xcore2  vdd 0 ena2 enab2 vbn2 vbp2 vref2 xr xoutr               lawsaw_core
xsq2    vdd 0 ena2 xoutr clk_raw2 vdd clkr                      lawsaw_squarer
ccraw2  clk_raw2 0 5.2f
cclr    clkr 0 50f
cwor    xoutr 0 20f
xresr   xoutr xrr 0 saw_zno
cwrr    xrr 0 20f
* --- the poly-resistor noise check (not part of the loop) ---
ichk    0 pchk dc 0 ac 1
xrchk1  pchk 0 0 rppd w=1u l=10u
ichk2   0 hchk dc 0 ac 1
xrchk2  hchk 0 0 rhigh w=1u l=10u

.control
set num_threads=1
noise v(xout) vt dec 40 1e3 10e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata model_noise.dat onoise_spectrum
ac dec 40 1e3 10e9
wrdata model_noise_ac.dat v(xin) v(xout)
noise v(pchk) ichk lin 1 1e6 1e6
let rn = onoise_spectrum
echo rppd_noise = $&rn
noise v(hchk) ichk2 lin 1 1e6 1e6
let rn = onoise_spectrum
echo rhigh_noise = $&rn
ac lin 1 1e6 1e6
let rr = mag(v(pchk))
echo rppd_ohm = $&rr
let rr = mag(v(hchk))
echo rhigh_ohm = $&rr
.endc
.end
