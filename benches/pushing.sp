* lawsaw pushing: oscillation frequency at 1.08, 1.2 and 1.32 V, 27 C (the specification's
* pushing row; the sign-off runs it at tt and this deck sets the three supplies itself).
* The osc bench's circuit (resonator loop, 20 fF wiring, CLK into 50 fF, 50 uA bias), one
* 500 ns transient from a 10 ns supply ramp per supply (start-up takes 40 to 120 ns at the
* corners: osc bench); writes push_108.dat, push_120.dat,
* push_132.dat (time, CLK); the post script reads each frequency over its last 100 ns.

.include cells/lawsaw.sp
.include resonator/saw_zno.sp

.param vsup=1.2
vdd     vdd 0 pwl(0 0 10n {vsup})
ib      vdd ibias 50u
xdut    vdd 0 vdd ibias xin xout clk lawsaw
ccl     clk 0 50f
cwo     xout 0 20f
xres    xout xin 0 saw_zno
cwi     xin 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk
alterparam vsup=1.08
reset
tran 5p 500n 300n 10p
wrdata push_108.dat v(clk)
alterparam vsup=1.2
reset
tran 5p 500n 300n 10p
wrdata push_120.dat v(clk)
alterparam vsup=1.32
reset
tran 5p 500n 300n 10p
wrdata push_132.dat v(clk)
.endc
.end
