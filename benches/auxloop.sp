* lawsaw auxloop: phase margin of the driver's local loop (auxiliary amplifier and cascode; design
* review DR6, the project's row aux_phase_margin, at least 45 deg at every corner).
*
* The loop: the auxiliary amplifier compares VREF (+) with the input device's drain d1 (-) and
* drives the cascode gate vg2, which sets d1. Its loop gain L is read from the closed loop: an AC
* source in series with the VREF line gives H = v(d1) / v(vref at the driver), and for this single
* loop with unity feedback H = L / (1 + L), so L = H / (1 - H), with every loading of the loop
* included and the DC point the closed loop's. (This replaces a break at the cascode gate, which
* would need a bench-only port on the product cell and would not survive its extraction.)
*
* Fixture: the bias block itself (lawsaw_bias, 50 uA into IBIAS, EN at the supply) makes VBN, VBP,
* VREF, ENA and ENAB; the driver's input sits on a 300 ohm source (about the last gain stage's
* drain); XOUT carries the resonator's input as an RC stand-in (518 ohm in series with 2.58 pF,
* its impedance at 1.402 GHz) and 20 fF of wiring.
* Writes auxloop.dat (frequency and the complex loop gain l); the post script prints aux_pm_deg
* and aux_ugf_ghz.

vdd     vdd 0 {vdd}
ib      vdd ibias 50u
xbias   vdd 0 vdd ibias ena enab vbn vbp vrefb lawsaw_bias
* the AC source in series with VREF
vinj    vrefb vref dc 0 ac 1
vin     src 0 dc 0.6
rs      src in 300
xd      vdd 0 ena enab vbn vbp vref in xout lawsaw_driver
cw      xout 0 20f
rres    xout xr 518
cres    xr 0 2.58p

.control
set num_threads=1
save vref xd.d1 xd.vg2
op
print v(vref) v(xd.d1) v(xd.vg2)
ac dec 100 100k 100g
let h = v(xd.d1) / v(vref)
let l = h / (1 - h)
set wr_singlescale
set wr_vecnames
wrdata auxloop.dat l
.endc
.end
