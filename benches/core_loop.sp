* lawsaw core_loop: the drawn core alone, its broken loop into the resonator and a replica of its
* own input (the core's own configuration, signoff/lawsaw_core.toml).
* As the loopgain bench, without the squarer: a test source drives the core's XIN through 1 F;
* XOUT drives the resonator, whose OUT port feeds the XIN of a second, identically biased core
* (every Miller path of the real input included), whose XOUT sees a copy of the resonator.
* Each core has its own lawsaw_bias (schematic, 50 uA into IBIAS, EN at the supply).
* T = v(xr) / v(xin). 20 fF of wiring at each XIN and XOUT. The loopgain bench's two AC sweeps:
* 10 MHz to 20 GHz at 200 points a decade, and 1.25 to 1.56 GHz at 5000 (0.046% steps). Writes
* core_loop_coarse.dat and core_loop_fine.dat (frequency, t), which the post script merges
* (measure.py, load_sweeps); it prints core_gain_db (|T| at the zero-phase crossing nearest
* 1.402 GHz), core_f0_ghz, and |T| and its phase at 1.402 GHz.

.include cells/lawsaw_bias.sp
.include resonator/saw_zno.sp

vdd     vdd 0 {vdd}
ib1     vdd ib1 50u
ib2     vdd ib2 50u
xb1     vdd 0 vdd ib1 ena1 enab1 vbn1 vbp1 vref1 lawsaw_bias
xb2     vdd 0 vdd ib2 ena2 enab2 vbn2 vbp2 vref2 lawsaw_bias

* --- the cut ---
vt      t 0 dc 0 ac 1
cbig    t xin 1
xdut    vdd 0 ena1 enab1 vbn1 vbp1 vref1 xin xout lawsaw_core
cwo     xout 0 20f
xres    xout xr 0 saw_zno
cwr     xr 0 20f
* --- the replica of the core's input, loaded as the real one ---
xrep    vdd 0 ena2 enab2 vbn2 vbp2 vref2 xr xoutr lawsaw_core
cwor    xoutr 0 20f
xresr   xoutr xrr 0 saw_zno
cwrr    xrr 0 20f

.option klu
.control
set num_threads=1
save xin xr
ac dec 200 10e6 20e9
ac dec 5000 1.25e9 1.56e9
set wr_singlescale
set wr_vecnames
* plot ac1 into core_loop_coarse.dat, ac2 into core_loop_fine.dat
set sweeps = ( coarse fine )
foreach n 1 2
setplot ac{$n}
let t = v(xr) / v(xin)
wrdata core_loop_{$sweeps[$n]}.dat t
end
.endc
.end
