* lawsaw auxloop: phase margin of the driver's local loop (auxiliary amplifier and cascode; design
* review DR6, the project's row aux_phase_margin, at least 45 deg at every corner).
*
* The loop: the auxiliary amplifier compares VREF (+) with the input device's drain d1 (-) and
* drives the cascode gate vg2, which sets d1. Its loop gain L is read from the closed loop: an AC
* source in series with the VREF line gives H = v(d1) / v(vref at the core), and for this single
* loop with unity feedback H = L / (1 + L), so L = H / (1 - H), with every loading of the loop
* included and the DC point the closed loop's. (A break at the cascode gate would need a
* bench-only port on the product cell and would not survive its extraction.)
*
* Fixture: the drawn blocks as they sit in the IP (review RR3): lawsaw_bias (50 uA into IBIAS, EN
* at the supply) makes VBN, VBP, VREF, ENA and ENAB for lawsaw_core; the core's XIN carries the
* resonator as in the oscillator (its input port returned through 500 ohm); XOUT carries the
* resonator's input as an RC stand-in (518 ohm in series with 2.58 pF, its impedance at 1.402 GHz)
* and 20 fF of wiring. The probed net xcore.xdrv.d1 is labelled in the drawn core.
* Writes auxloop.dat (frequency and the complex loop gain l); the post script prints aux_pm_deg
* and aux_ugf_ghz.

.include resonator/saw_zno.sp

vdd     vdd 0 {vdd}
ib      vdd ibias 50u
xbias   vdd 0 vdd ibias ena enab vbn vbp vrefb lawsaw_bias
* the AC source in series with VREF
vinj    vrefb vref dc 0 ac 1
xcore   vdd 0 ena enab vbn vbp vref xin xout lawsaw_core
xresi   rin xin 0 saw_zno
rin     rin 0 500
cwi     xin 0 20f
cw      xout 0 20f
rres    xout xr 518
cres    xr 0 2.58p

.control
set num_threads=1
save vref xcore.xdrv.d1 xcore.xdrv.vg2
op
print v(vref) v(xcore.xdrv.d1) v(xcore.xdrv.vg2)
ac dec 100 100k 100g
let h = v(xcore.xdrv.d1) / v(vref)
let l = h / (1 - h)
set wr_singlescale
set wr_vecnames
wrdata auxloop.dat l
.endc
.end
