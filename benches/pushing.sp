* lawsaw pushing: oscillation frequency at 1.2, 1.32 and 1.08 V, 27 C (the specification's
* pushing row; the sign-off runs it at tt and this deck steps the supply itself).
* The osc bench's circuit (resonator loop, 20 fF wiring, CLK into 50 fF, 50 uA bias), one
* 500 ns transient: a 10 ns supply ramp to 1.2 V, a 10 ns step to 1.32 V at 200 ns and one to
* 1.08 V at 350 ns. Start-up takes 40 to 120 ns at the corners (osc bench) and the frequency is
* steady 50 ns after it; each supply's frequency is read over the last 50 ns of its plateau,
* 90 ns after its step (the settle bench: every bias node settles within about 60 ns at tt).
* One run with steps, not three from power-up, because the drawn core's extraction makes each
* nanosecond of transient about ten times dearer than the schematic's (design notes: the drawn
* core). Writes push.dat (time, XOUT); the post script prints f120_ghz, f132_ghz, f108_ghz and
* pushing_pct.

.include cells/lawsaw.sp
.include resonator/saw_zno.sp

vdd     vdd 0 pwl(0 0 10n 1.2 200n 1.2 210n 1.32 350n 1.32 360n 1.08 500n 1.08)
ib      vdd ibias 50u
xdut    vdd 0 vdd ibias xin xout clk ready lawsaw
ccl     clk 0 50f
cwo     xout 0 20f
xres    xout xin 0 saw_zno
cwi     xin 0 20f

* KLU, the sparse solver: the same figures, the loopgain AC 3.5x and a transient with the logic
* about 10% faster than the default (scratch comparisons; design notes, the logic in the loop)
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xout
tran 5p 500n 100n 10p
wrdata push.dat v(xout)
.endc
.end
