* lawsaw osc: the whole oscillator from a 10 ns supply ramp (the architecture, benches: osc).
* The IP with its logic at transistor level (the rows here judge the logic too: CLK gated until
* READY, duty on whole CLK cycles, the analog enable), the resonator closing the loop XOUT ->
* resonator -> XIN, 20 fF of wiring at each, CLK into 50 fF (a counter input and its wire), EN tied
* to the supply, 50 uA into IBIAS. Nothing else starts it: the supply ramp is the only kick.
* 400 ns (the architecture's run: at least 100 ns of CLK after READY): POR_N releases 20 to 60 ns
* after the ramp starts, READY comes 256 cycles of CLK_RAW (about 185 ns) plus the two
* synchroniser flops after it, and CLK is read from 5 ns after READY to the end of the run (the
* post script fails with less than 100 ns). The 10 ps maximum step reads the frequency 0.1 to
* 0.2% low (design notes, the step study): the frequency row is the frequency bench's, and this
* bench prints none. Writes osc.dat (time, XOUT, CLK, READY, CLK_RAW, the logic's en_analog, supply
* and bias-pin currents, bias-pin voltage); the post script prints startup_ns, clk_raw_ns,
* ready_ns, ready_before_v, clk_ramp_v, clk_before_ready_v, en_analog_v, duty_pct, amp_vpp and
* power_mw.

.include cells/lawsaw.sp
.include resonator/saw_zno.sp

vdd     vdd 0 pwl(0 0 10n {vdd})
* bias: 50 uA into the pin from a supply of its own (so i(vdd) is the IP's supply current
* alone); vib (0 V) reads the pin current, v(ibias) the pin voltage
vbs     vbs 0 pwl(0 0 10n {vdd})
ib      vbs ibx 50u
vib     ibx ibias 0
xdut    vdd 0 vdd ibias xin xout clk ready lawsaw
ccl     clk 0 50f
cwo     xout 0 20f
xres    xout xin 0 saw_zno
cwi     xin 0 20f

* KLU, the sparse solver (design notes, the logic in the loop); the trapezoidal method and a
* relative tolerance of 1e-3 in place of the configuration's gear and 1e-4: the same figures at
* every corner (at fast_cold: start-up 39.22 ns both, READY 213.80 against 213.78 ns, duty 48.37
* against 48.35%, power 28.952 against 28.950 mW) in 12 to 13 minutes a corner against 19 to 29
* (design notes, affordable benches). This bench reads no frequency (the frequency bench does).
.option klu
.option method=trap reltol=1e-3
.control
set num_threads=1
save xout clk ready xdut.clk_raw xdut.en_analog ibias i(vdd) i(vib)
tran 5p 400n 0 10p
set wr_singlescale
set wr_vecnames
wrdata osc.dat v(xout) v(clk) v(ready) v(xdut.clk_raw) v(xdut.en_analog) i(vdd) i(vib) v(ibias)
.endc
.end
