* lawsaw_squarer block bench: duty, swing and current at 0.5 Vpp, then off current with ENA low
* The sign-off run supplies the models, the temperature and {vdd}. XOUT is modelled as a 1.402 GHz sine
* of 0.5 Vpp around 0.65 V from 400 ohm; ENA at VDD; CLK loaded by 50 fF (counter input and wire).
* The logic's gate is a kit nand2_1 between CLK_RAW and the output driver, as in the IP, its other
* input (the gate latch) high in run 1 and low in run 2 (the logic shuts the gate before ENA falls).
* Run 1, 60 ns: duty_pct (time above VDD/2 over 20 whole cycles after 40 ns), clk_swing_v (min to max
* of CLK, 40 to 60 ns), idd_ma (mean supply current, 40 to 60 ns).
* Run 2, 20 ns, ENA low and the sine at rest: off_ua (mean supply current, 10 to 20 ns), clk_off_v
* (highest CLK level, 10 to 20 ns). Every measure is checked: a missing one ends the run with exit 1.
.param vin_pp=0.5
.csparam vh={vdd/2}
vdd vdd 0 {vdd}
vena ena 0 {vdd}
vgate gate 0 {vdd}
* XOUT as the squarer sees it: 1.402 GHz sine around 0.65 V from 400 ohm
vin src 0 dc 0.65 sin(0.65 {vin_pp/2} 1.402g)
rsrc src in 400
xsq vdd 0 ena in clk_raw clkn clk lawsaw_squarer
xg clkn clk_raw gate vdd 0 sg13g2_nand2_1
cclk clk 0 50f
.options method=gear reltol=1e-4
.control
set num_threads=1
save clk vdd#branch
tran 0.25p 60n 0 1p
* duty over 20 whole cycles in the last 20 ns: the time CLK spends above VDD/2, between two rises
let t_rise_first_s = -1
let t_rise_last_s = -1
meas tran t_rise_first_s when v(clk)=$&vh rise=1 td=40n
meas tran t_rise_last_s when v(clk)=$&vh rise=21 td=40n
if t_rise_first_s < 0 or t_rise_last_s < 0
  echo "error: CLK does not cross VDD/2 21 times after 40 ns"
  quit 1
end
let vmax = 1e9
let vmin = 1e9
let iavg = 1e9
meas tran vmax max v(clk) from=40n to=60n
meas tran vmin min v(clk) from=40n to=60n
meas tran iavg avg vdd#branch from=40n to=60n
if vmax > 1e8 or vmin > 1e8 or iavg > 1e8
  echo "error: swing or supply current measure failed"
  quit 1
end
let clk_swing_v = vmax - vmin
let idd_ma = -1000 * iavg
echo "clk_swing_v = $&clk_swing_v"
echo "idd_ma = $&idd_ma"
set t_a = $&t_rise_first_s
set t_b = $&t_rise_last_s
* a 0.25 ps grid: the time above VDD/2 is read to a fraction of a picosecond an edge
linearize v(clk)
let clk_high = v(clk) gt $&vh
let clk_high_frac = 1e9
meas tran clk_high_frac avg clk_high from=$t_a to=$t_b
if clk_high_frac > 1e8
  echo "error: duty measure failed"
  quit 1
end
let duty_pct = 100 * clk_high_frac
echo "duty_pct = $&duty_pct"
* ENA low, XOUT at rest (the amplifier is off with it): leakage only, CLK held low
alter vena dc=0
alter vgate dc=0
alter @vin[sin] = [ 0.65 0 1.402g ]
tran 10p 20n
let ioff = 1e9
let clk_off_max = 1e9
meas tran ioff avg vdd#branch from=10n to=20n
meas tran clk_off_max max v(clk) from=10n to=20n
if ioff > 1e8 or clk_off_max > 1e8
  echo "error: off-state measure failed"
  quit 1
end
let off_ua = -1e6 * ioff
echo "off_ua = $&off_ua"
let clk_off_v = clk_off_max
echo "clk_off_v = $&clk_off_v"
.endc
.end
