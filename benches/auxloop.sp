* auxloop: the driver's local loop (auxiliary amplifier and cascode), opened at the cascode gate
*
* The loop is opened with a Tian probe (R. Tian et al., "Striving for small-signal stability",
* IEEE Circuits and Devices, 2001): a 0 V series source between the auxiliary amplifier's output
* (AUXO) and the cascode gate (G2), and a 0 A shunt source at G2. Two AC runs, one with each source
* at 1, give the loop gain T with both sides' loading included; the DC point is the closed loop's.
* The cell lawsaw_driver is lawsaw_driver_open (same file) with AUXO tied to G2, so the bench opens
* the product circuit at that one wire. A closed copy, xref, sits beside it on the same fixture: it is
* the instance by which the sign-off run supplies the cell, and its DC point is printed against the
* opened copy's (they must agree: the probe carries no DC). T is positive at low frequency for this negative-feedback loop; the
* phase margin is 180 + phase(T) at |T| = 1.
*
* Bias fixture, as the bias block makes the lines: VBN from an NMOS diode 2/0.13 um (ng=2) and VBP
* from a PMOS diode 4/0.13 um (ng=4), each fed 50 uA from an ideal source; VREF is a 50 uA PMOS copy
* of the VBP diode into 4 kohm of rppd (not an ideal 0.2 V).
* The driver's input sits on a 300 ohm source (the last gain stage's drain); XOUT carries the
* resonator's input as an RC stand-in (518 ohm in series with 2.58 pF) and 20 fF of wiring.
*
* Writes auxloop.dat (frequency and the complex loop gain l); prints aux_pm_deg and aux_ugf_ghz.
vdd vdd 0 {vdd}
vena ena 0 {vdd}
venab enab 0 0
ibn vdd vbn dc 50u
xdn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
ibp vbp 0 dc 50u
xdp vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xpr vref vbp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xrr vref 0 0 rppd w=0.5u l=7.7u
vin src 0 dc 0.6
rs src in 300
xd vdd 0 ena enab vbn vbp vref in xout auxo g2 lawsaw_driver_open
rsr src inr 300
xref vdd 0 ena enab vbn vbp vref inr xoutr lawsaw_driver
cwr xoutr 0 20f
rresr xoutr xrr 518
cresr xrr 0 2.58p
cw xout 0 20f
rres xout xr 518
cres xr 0 2.58p
* Tian probe: g2 - auxo = vt; it is injected at g2, the cascode gate side
vt g2 auxo dc 0 ac 1
it 0 g2 dc 0 ac 0
.save v(g2) i(vt) v(vref) v(xd.d1) v(auxo) v(xref.xopen.d1)
.control
set num_threads=1
op
let vref_v=v(vref)
let d1_v=v(xd.d1)
let vg2_v=v(auxo)
let d1_ref_v=v(xref.xopen.d1)
print vref_v d1_v vg2_v d1_ref_v
ac dec 50 100k 100g
let va=v(g2)
let ia=i(vt)
alter vt acmag=0
alter it acmag=1
ac dec 50 100k 100g
let vb=v(g2)
let ib=i(vt)
let l=-1/(1-1/(2*(ac1.ia*vb - ac1.va*ib) + ac1.va + ib))
let ldb=db(l)
let lph=180/pi*cph(l)
let ugf=-1
let phu=-1000
meas ac ugf when ldb=0 fall=1
meas ac phu find lph when ldb=0 fall=1
if ugf < 0
  echo "ERROR: auxloop: the loop gain never falls through 0 dB (meas ugf failed)"
  quit 1
end
if phu < -999
  echo "ERROR: auxloop: meas of the phase at the unity-gain frequency failed"
  quit 1
end
let aux_pm_deg=180+phu
let aux_ugf_ghz=ugf/1e9
let ldc=ldb[0]
echo "aux_pm_deg = $&aux_pm_deg"
echo "aux_ugf_ghz = $&aux_ugf_ghz"
echo "aux_dc_gain_db = $&ldc"
set wr_singlescale
set wr_vecnames
wrdata auxloop.dat l
.endc
.end
