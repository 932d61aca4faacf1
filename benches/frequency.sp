* lawsaw frequency: the oscillation frequency at a converged time step (the architecture, benches:
* frequency; design review RV7; the locked row reads frequency.freq_err_pct).
* The analog loop of the osc bench (bias, core and squarer of cells/lawsaw.sp; the resonator from
* XOUT to XIN, 20 fF of wiring at each; 50 uA into IBIAS from its own supply; a 10 ns supply ramp,
* the only kick), without the control logic's transistors: in their place CLK_RAW carries the
* logic's input load, the two clock-tree buf_2 inputs of the flow's netlist (make ctrl) at 2.62 fF
* each in the kit's typical Liberty, and the bias block's enable is EN (the logic's en_analog is
* EN OR gate-open: high with EN high). CLKN, the logic's NAND into the squarer's output driver, is
* held at VDD (the gate shut, CLK low): it loads CLKN's driver only, not CLK_RAW. Why: the logic
* moved the extracted fast_cold loop's frequency at a 2 ps step by under 0.01% (1.42329 GHz with
* and without it; design review RV19), and its ~400 devices cost about 18 times the loop alone.
* 250 ns with the trapezoidal method at a 5 ps maximum step (the design notes' step study: halving
* the step moves the frequency by 0.013% at tt and at fast_cold, where gear at the configuration's
* 10 ps read it 0.18% low); the frequency is XOUT's, from its crossings of its own mean over the
* last 100 ns (steady from about 100 ns at tt and fast_cold).
* Writes frequency.dat (time, XOUT, CLK_RAW); the post script prints freq_ghz and freq_err_pct.

.include resonator/saw_zno.sp

vdd     vdd 0 pwl(0 0 10n {vdd})
vbs     vbs 0 pwl(0 0 10n {vdd})
ib      vbs ibias 50u
xbias   vdd 0 vdd ibias ena enab vbn vbp vref                 lawsaw_bias
xcore   vdd 0 ena enab vbn vbp vref xin xout                  lawsaw_core
xsq     vdd 0 ena xout clk_raw vdd clk                        lawsaw_squarer
ccraw   clk_raw 0 5.2f
ccl     clk 0 50f
cwo     xout 0 20f
xres    xout xin 0 saw_zno
cwi     xin 0 20f

* KLU, the sparse solver (design notes, the logic in the loop); the trapezoidal method in place of
* the configuration's gear, whose numerical damping lowers the frequency at every step
.option klu
.option method=trap
.control
set num_threads=1
save xout clk_raw
tran 1p 250n 0 5p
set wr_singlescale
set wr_vecnames
wrdata frequency.dat v(xout) v(clk_raw)
.endc
.end
