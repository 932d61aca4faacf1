* lawsaw ramp: power-on with every register of the logic set (second review, case 1; RR4).
* The supply stands at 0.6 V, where the kit's flops keep a state (the runt bench's chain works
* from 0.575 V at worst) and the power-on reset holds POR_N low (por bench: release at 0.80 V or
* more); every register is forced there by .ic to its set state (the count at 255, the terminal
* stage, both synchroniser flops and READY set, the gate latch open: the state in which CLK would
* pass at once), and the supply then ramps to {vdd} in 10 ns with EN high. The osc bench's
* circuit otherwise (resonator loop, 20 fF wiring, CLK into 50 fF, 50 uA bias). 280 ns: POR_N
* releases 20 to 60 ns after the ramp starts and READY comes 256 cycles of CLK_RAW (about 185 ns) and
* the two synchroniser flops later (197.8 ns at fast_cold to 224.7 ns at slow_cold in the CI run of
* 3035740, which ran 320 ns). Writes ramp.dat (time,
* CLK, READY, CLK_RAW, POR_N); the post script prints por_n_start_v, ready_ns, ready_cycles (CLK_RAW
* rising edges from POR_N's release to READY's rise), ready_before_v and clk_before_ready_v (the
* highest READY and CLK from t = 0 to READY's rise), ready_ramp_v and clk_ramp_v (the highest
* during the 10 ns ramp, as information).
* Only the registers are forced: READY's pin (u_ready_por, Q AND POR_N, then the flow's output
* buffer) and the clock's gate (u_gate_por, gate AND POR_N, into the clock NAND) are gates of
* POR_N after them (design review RV11, RV20), and the operating point at t = 0 finds them low
* with POR_N low, as a supply's slow rise would: READY and CLK are judged from t = 0.

.include cells/lawsaw.sp
.include resonator/saw_zno.sp

.param v0=0.6
vdd     vdd 0 pwl(0 {v0} 10n {vdd})
vbs     vbs 0 pwl(0 {v0} 10n {vdd})
ib      vbs ibias 50u
xdut    vdd 0 vdd ibias xin xout clk ready lawsaw
ccl     clk 0 50f
cwo     xout 0 20f
xres    xout xin 0 saw_zno
cwi     xin 0 20f

* every register set at 0.6 V: each flop's master (net4 high, net6 low) and slave (net5, which Q
* follows, high; net2 low), and the gate latch's store (qint high, qint_b low: the gate open).
* The instances are those of the flow's netlist (build/ctrl/lawsaw_ctrl.sp): the nine count flops
* xu_cnt0..8, the synchroniser xu_sync1, the READY flop xu_ready (whose Q_N feeds u_ready_por and
* whose Q the gate latch) and the gate latch xu_gate (whose output feeds u_gate_por and en_analog)
.ic v(xdut.xctrl.xu_cnt0.net5)=0.6 v(xdut.xctrl.xu_cnt0.net2)=0 v(xdut.xctrl.xu_cnt0.net4)=0.6 v(xdut.xctrl.xu_cnt0.net6)=0
.ic v(xdut.xctrl.xu_cnt1.net5)=0.6 v(xdut.xctrl.xu_cnt1.net2)=0 v(xdut.xctrl.xu_cnt1.net4)=0.6 v(xdut.xctrl.xu_cnt1.net6)=0
.ic v(xdut.xctrl.xu_cnt2.net5)=0.6 v(xdut.xctrl.xu_cnt2.net2)=0 v(xdut.xctrl.xu_cnt2.net4)=0.6 v(xdut.xctrl.xu_cnt2.net6)=0
.ic v(xdut.xctrl.xu_cnt3.net5)=0.6 v(xdut.xctrl.xu_cnt3.net2)=0 v(xdut.xctrl.xu_cnt3.net4)=0.6 v(xdut.xctrl.xu_cnt3.net6)=0
.ic v(xdut.xctrl.xu_cnt4.net5)=0.6 v(xdut.xctrl.xu_cnt4.net2)=0 v(xdut.xctrl.xu_cnt4.net4)=0.6 v(xdut.xctrl.xu_cnt4.net6)=0
.ic v(xdut.xctrl.xu_cnt5.net5)=0.6 v(xdut.xctrl.xu_cnt5.net2)=0 v(xdut.xctrl.xu_cnt5.net4)=0.6 v(xdut.xctrl.xu_cnt5.net6)=0
.ic v(xdut.xctrl.xu_cnt6.net5)=0.6 v(xdut.xctrl.xu_cnt6.net2)=0 v(xdut.xctrl.xu_cnt6.net4)=0.6 v(xdut.xctrl.xu_cnt6.net6)=0
.ic v(xdut.xctrl.xu_cnt7.net5)=0.6 v(xdut.xctrl.xu_cnt7.net2)=0 v(xdut.xctrl.xu_cnt7.net4)=0.6 v(xdut.xctrl.xu_cnt7.net6)=0
.ic v(xdut.xctrl.xu_cnt8.net5)=0.6 v(xdut.xctrl.xu_cnt8.net2)=0 v(xdut.xctrl.xu_cnt8.net4)=0.6 v(xdut.xctrl.xu_cnt8.net6)=0
.ic v(xdut.xctrl.xu_sync1.net5)=0.6 v(xdut.xctrl.xu_sync1.net2)=0 v(xdut.xctrl.xu_sync1.net4)=0.6 v(xdut.xctrl.xu_sync1.net6)=0
.ic v(xdut.xctrl.xu_ready.net5)=0.6 v(xdut.xctrl.xu_ready.net2)=0 v(xdut.xctrl.xu_ready.net4)=0.6 v(xdut.xctrl.xu_ready.net6)=0
.ic v(xdut.xctrl.xu_gate.qint)=0.6 v(xdut.xctrl.xu_gate.qint_b)=0

* KLU, the sparse solver (design notes, the logic in the loop); the trapezoidal method in place of
* the configuration's gear: the same figures at tt and fast_cold (READY after 261 and 260 cycles,
* at 205.44 against 205.65 ns and 197.64 against 197.76 ns) in 641 s against 1217 s and 892 s
* against 1623 s (design notes, affordable benches)
.option klu
.option method=trap
.control
set num_threads=1
save clk ready xdut.clk_raw xdut.por_n
tran 5p 280n 0 10p
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(clk) v(ready) v(xdut.clk_raw) v(xdut.por_n)
.endc
.end
