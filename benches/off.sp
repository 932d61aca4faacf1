* lawsaw off: the whole IP with EN held low from a 10 ns supply ramp (the architecture, Enable:
* EN low turns every current off, holds CLK low and leaves no node floating).
* The osc bench's circuit with EN at VSS; the bench's 50 uA still flows into IBIAS from its own
* source (the chip's bias generator is off with EN in the product), so the supply current is the
* IP's own. Prints off_ua (supply current, mean of 250 to 300 ns, as a positive number),
* clk_off_v (highest CLK there) and xout_off_v (XOUT, pulled to VDD by the driver's load).

.include cells/lawsaw.sp
.include resonator/saw_zno.sp

vdd     vdd 0 pwl(0 0 10n {vdd})
ven     en 0 0
vbs     vbs 0 pwl(0 0 10n {vdd})
ib      vbs ibias 50u
xdut    vdd 0 en ibias xin xout clk ready lawsaw
ccl     clk 0 50f
cwo     xout 0 20f
xres    xout xin 0 saw_zno
cwi     xin 0 20f

* KLU, the sparse solver: the same figures, the loopgain AC 3.5x and a transient with the logic
* about 10% faster than the default (scratch comparisons; design notes, the logic in the loop)
.option klu
.control
set num_threads=1
save clk xout i(vdd)
tran 0.1n 300n
meas tran idd_off avg i(vdd) from=250n to=300n
let off_ua = -1e6 * idd_off
meas tran clk_off_v max v(clk) from=250n to=300n
meas tran xout_off_v avg v(xout) from=250n to=300n
echo "off_ua = $&off_ua"
.endc
.end
