* lawsaw osc: the whole oscillator from a 10 ns supply ramp (the architecture, benches: osc).
* The IP with the resonator closing the loop XOUT -> resonator -> XIN, 20 fF of wiring at each,
* CLK into 50 fF (a counter input and its wire), EN tied to the supply, 50 uA into IBIAS.
* Nothing else starts it: the supply ramp is the only kick.
* 400 ns transient: POR_N releases 20 to 60 ns after the ramp starts, READY comes 256 cycles of
* CLK_RAW (about 185 ns) plus the two synchroniser flops after it, and CLK is read from 5 ns after
* READY to the end of the run, at least 100 ns (the post script fails with less). The
* architecture's 1.2 us is not run: with the logic at transistor level each nanosecond costs about
* 2.8 s (design notes, the logic in the loop), so 1.2 us takes about 56 minutes a corner, past a
* bench's 30 minutes and CI's 40. Writes osc.dat (time, XOUT, CLK,
* READY, supply and bias-pin currents, bias-pin voltage); the post script prints startup_ns,
* ready_ns, clk_before_ready_v, freq_ghz, freq_err_pct, duty_pct, amp_vpp, power_mw.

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

* KLU, the sparse solver: the same figures, the loopgain AC 3.5x and a transient with the logic
* about 10% faster than the default (scratch comparisons; design notes, the logic in the loop)
.option klu
.control
set num_threads=1
save xout clk ready ibias i(vdd) i(vib)
tran 5p 400n 0 10p
set wr_singlescale
set wr_vecnames
wrdata osc.dat v(xout) v(clk) v(ready) i(vdd) i(vib) v(ibias)
.endc
.end
