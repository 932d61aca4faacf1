* lawsaw por: the power-on reset cell on two supply ramps (the architecture, Logic; second review,
* case 1; review RR4).
* Two copies of the cell, each on its own supply: XF on a 10 ns ramp from 0 to {vdd} (the edge of
* every other bench), XS on a 1 us ramp, slow enough that a detector working on time alone (an RC
* delay of tens of nanoseconds) would release under 0.1 V. Each POR_N drives the RESET_B pins of
* three sg13g2_dfrbp_1 flops of the kit's standard cells (about 15 fF, the Liberty's 5.1 fF a pin),
* fed from supplies of their own on the same ramps, so that i(vf) and i(vs) are the cell's current
* alone; their clocks are low and D high.
* 1.5 us transient; writes por.dat (time, both supplies, both POR_N, both supply currents). The post
* script prints por_release_v (the supply at release on the 1 us ramp), por_release_ns (the time
* of release on the 10 ns ramp), por_low_ok (POR_N under 10% of the supply until it reaches
* 0.7 V, on both ramps) and por_iq_ua (the current over the last 200 ns, the larger of the two).

.include cells/lawsaw_por.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vf      vddf 0 pwl(0 0 10n {vdd})
vs      vdds 0 pwl(0 0 1u {vdd})
xf      vddf 0 porf lawsaw_por
xs      vdds 0 pors lawsaw_por
* the loads: the reset pins of three flops a copy
vlf     vlf 0 pwl(0 0 10n {vdd})
vls     vls 0 pwl(0 0 1u {vdd})
xlf1    qf1 qbf1 0 vlf porf vlf 0 sg13g2_dfrbp_1
xlf2    qf2 qbf2 0 vlf porf vlf 0 sg13g2_dfrbp_1
xlf3    qf3 qbf3 0 vlf porf vlf 0 sg13g2_dfrbp_1
xls1    qs1 qbs1 0 vls pors vls 0 sg13g2_dfrbp_1
xls2    qs2 qbs2 0 vls pors vls 0 sg13g2_dfrbp_1
xls3    qs3 qbs3 0 vls pors vls 0 sg13g2_dfrbp_1

.control
set num_threads=1
save vddf vdds porf pors i(vf) i(vs)
tran 0.1n 1.5u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata por.dat v(vddf) v(porf) i(vf) v(vdds) v(pors) i(vs)
.endc
.end
