* lawsaw model_osc: the oscillator for the model bench (benches/model.py), the circuit of the osc
* deck unchanged: the IP with the resonator closing the loop XOUT -> resonator -> XIN, 20 fF of
* wiring at each, CLK into 50 fF, EN tied to the supply, 50 uA into IBIAS, a 10 ns supply ramp.
* 250 ns (the frequency is steady from about 150 ns; the bench reads the last 100 ns); saves
* CLK and XOUT only. benches/model.py puts $SIGNOFF_HEADER and $SIGNOFF_NETLIST after this line.

.include cells/lawsaw.sp
.include resonator/saw_zno.sp

vdd     vdd 0 pwl(0 0 10n {vdd})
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
save xout clk
tran 5p 250n 0 10p
set wr_singlescale
set wr_vecnames
wrdata model_osc.dat v(xout) v(clk)
.endc
.end
