* lawsaw model_drive: the amplifier driven at XIN at the oscillation's amplitude, for the model's
* large-signal term (review RV6, design review DR9; the architecture, Model).
* XIN is driven by an ideal sine at the frequency {fd} (model/fit.py sets it to the small-signal
* model's oscillation frequency at the corner) with a staircase of amplitudes, 25 ns a step
* (0.1, 0.5, 1, 1.5, 2, 3, 4.5 mV, around the model's XIN amplitude of the oscillation):
* model/fit.py reads the fundamental of XOUT over the last 8 ns of each step against the drive's
* and divides it by the first (0.1 mV, small-signal) step's. XOUT drives the resonator with 20 fF
* of wiring at each end; the resonator's OUT is loaded by 50 fF for the IP's XIN (the
* architecture's budget; the loopgain runs give about 110 fF with 0.9 kohm, but the model uses the
* drive only as a ratio to its small-signal step, in which XOUT's load cancels to first order).
* EN tied to the supply, 50 uA into IBIAS, the supply at DC (the run starts from the operating
* point). The analog IP without the logic's transistors, as in the frequency bench: CLK_RAW
* carries the logic's input load (two buf_2 inputs, 5.2 fF), the bias block's enable is EN (the
* logic's en_analog with EN high), CLKN is held at VDD (design review RV12). model/fit.py puts
* $SIGNOFF_HEADER and $SIGNOFF_NETLIST after this line.

.include resonator/saw_zno.sp

.param fd=1.402e9
vdd     vdd 0 {vdd}
ib      vdd ibias 50u
xbias   vdd 0 vdd ibias ena enab vbn vbp vref                 lawsaw_bias
xcore   vdd 0 ena enab vbn vbp vref xin xout                  lawsaw_core
xsq     vdd 0 ena xout clk_raw vdd clk                        lawsaw_squarer
ccraw   clk_raw 0 5.2f
ccl     clk 0 50f
cwo     xout 0 20f
xres    xout xr 0 saw_zno
cwr     xr 0 20f
cxin    xr 0 50f
* the drive: the amplitude (V) as a staircase on node amp, 0.5 ns ramps between the steps,
* times the sine
vamp    amp 0 pwl(0 1e-4 25n 1e-4 25.5n 0.5e-3 50n 0.5e-3 50.5n 1e-3 75n 1e-3 75.5n 1.5e-3
+                 100n 1.5e-3 100.5n 2e-3 125n 2e-3 125.5n 3e-3 150n 3e-3 150.5n 4.5e-3 175n 4.5e-3)
bdrv    xin 0 v = v(amp) * sin({2*pi*fd}*time)

* KLU, the sparse solver (design notes, the logic in the loop)
.option klu
.control
set num_threads=1
save xin xout
tran 2p 175n 0 5p
set wr_singlescale
set wr_vecnames
wrdata model_drive.dat v(xin) v(xout)
.endc
.end
