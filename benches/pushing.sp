* lawsaw pushing: oscillation frequency at 1.2, 1.32 and 1.08 V, 27 C (the specification's
* pushing row; the sign-off runs it at tt and this deck steps the supply itself).
* The frequency bench's circuit (the analog loop: bias, core and squarer, the resonator, 20 fF of
* wiring at XIN and XOUT, 50 uA bias; the logic's input load on CLK_RAW in place of its
* transistors, the enable EN, CLKN held at VDD: design review RV12) at the frequency bench's step
* and method (trapezoidal, 5 ps maximum step: the design notes' step study), one 500 ns
* transient: a 10 ns supply ramp to 1.2 V, a 10 ns step to 1.32 V at 200 ns and one to 1.08 V at
* 350 ns. Start-up takes 40 to 120 ns at the corners (osc bench) and the frequency is steady 50 ns
* after it; each supply's frequency is read over the last 50 ns of its plateau, 90 ns after its
* step (the settle bench: every bias node settles within about 70 ns at tt). One run with steps,
* not three from power-up, for the extraction's cost. Writes push.dat (time, XOUT); the post
* script prints f120_ghz, f132_ghz, f108_ghz and pushing_pct.

.include resonator/saw_zno.sp

vdd     vdd 0 pwl(0 0 10n 1.2 200n 1.2 210n 1.32 350n 1.32 360n 1.08 500n 1.08)
ib      vdd ibias 50u
xbias   vdd 0 vdd ibias ena enab vbn vbp vref                 lawsaw_bias
xcore   vdd 0 ena enab vbn vbp vref xin xout                  lawsaw_core
xsq     vdd 0 ena xout clk_raw vdd clk                        lawsaw_squarer
ccraw   clk_raw 0 5.2f
ccl     clk 0 50f
cwo     xout 0 20f
xres    xout xin 0 saw_zno
cwi     xin 0 20f

* KLU, the sparse solver (design notes, the logic in the loop); the trapezoidal method, as the
* frequency bench's
.option klu
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xout
tran 1p 500n 100n 5p
wrdata push.dat v(xout)
.endc
.end
