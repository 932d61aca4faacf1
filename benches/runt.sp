* lawsaw runt: start-up runts into the first flops of the ripple counter (second review, case 2;
* the architecture, Logic).
* The control logic as the flow placed it (lawsaw_ctrl: make ctrl's write_cdl netlist on the kit's
* standard-cell SPICE, transistor level), EN high: CLK_RAW enters at its clk_raw pin and reaches the
* counter's first flop through the flow's clock buffers, as in the IP; each later flop is clocked
* through an inverter from the Q of the one before (it toggles when that bit falls), so the count's
* four low bits Q3..Q0 (the logic's nets q[3:0]) go up by one on each rising edge that reaches the
* first flop. The flow's netlist has no wire capacitance.
* CLK_RAW: 84 groups, one every 3 ns (tg), each two normal 1.402 GHz pulses (period 713.3 ps,
* high 356.7 ps, 20 ps edges) with one runt between them (10 ps edges, width wr at half height):
*   rg_low  a high runt in the low phase after the first pulse, 30 ps after it (pos = 0), 30 ps
*           before the second (pos = 1), or centred (pos = 0.5); amp its height, a share of VDD
*   rg_dip  a low runt (a dip, which makes an extra rising edge) in the first pulse's high phase,
*           30 ps after its rise (pos = 0) or 30 ps before its fall (pos = 1)
* Groups 1 to 76: both kinds at both places, wr from 20 to 200 ps in 10 ps steps (the Liberty's
* minimum clock pulse of sg13g2_dfrbp_1 is 112 ps high and 131 ps low at typical); groups 77 to
* 82: high runts of half and 0.7 of VDD, 40, 100 and 200 ps wide. Groups 0 and 83 are controls
* (rg_low with amp = 0, no runt). After each group CLK_RAW stays low for 1.6 ns, so the ripple
* settles before the count is read. POR_N is low for the first 1 ns. The source drives clk_raw
* with 10 ps edges, steeper than the squarer's, so the runts reach the clock buffers at full height.
* 254 ns transient (84 groups after 2 ns of reset); writes runt.dat (time, CLK_RAW, q0..q3); the
* post script prints runt_max_step and runt_bad.

.param tper=713.3p th=356.65p tr=20p trr=10p gap=30p tg=3n tstart=2n

* a group: two normal pulses, a high runt in the low phase between them
.subckt rg_low p m gi=0 wr=100p pos=0 amp=1
.param t0={tstart + gi*tg}
.param s={t0 + th + tr + gap + pos*(tper - th - 2*tr - 2*gap - wr)}
v1 p m pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+th} {vdd} {t0+th+tr} 0
+ {s} 0 {s+trr} {amp*vdd} {s+wr} {amp*vdd} {s+wr+trr} 0
+ {t0+tper} 0 {t0+tper+tr} {vdd} {t0+tper+th} {vdd} {t0+tper+th+tr} 0)
.ends rg_low

* a group: two normal pulses, a low runt (dip) in the high phase of the first
.subckt rg_dip p m gi=0 wr=100p pos=0 amp=1
.param t0={tstart + gi*tg}
.param s={t0 + tr + gap + pos*(th - tr - 2*gap - wr - trr)}
v1 p m pwl(0 0 {t0} 0 {t0+tr} {vdd}
+ {s} {vdd} {s+trr} {(1-amp)*vdd} {s+wr} {(1-amp)*vdd} {s+wr+trr} {vdd}
+ {t0+th} {vdd} {t0+th+tr} 0
+ {t0+tper} 0 {t0+tper+tr} {vdd} {t0+tper+th} {vdd} {t0+tper+th+tr} 0)
.ends rg_dip

vdd     vdd 0 {vdd}
vrst    rstb 0 pwl(0 0 1n 0 1.02n {vdd})

* CLK_RAW: the groups' sources in series, c1 at VSS; each is 0 V outside its own 3 ns
xg0  c1  0   rg_low gi=0  wr=100p pos=0 amp=0
xg1  c2  c1  rg_low gi=1  wr=20p pos=0
xg2  c3  c2  rg_low gi=2  wr=30p pos=0
xg3  c4  c3  rg_low gi=3  wr=40p pos=0
xg4  c5  c4  rg_low gi=4  wr=50p pos=0
xg5  c6  c5  rg_low gi=5  wr=60p pos=0
xg6  c7  c6  rg_low gi=6  wr=70p pos=0
xg7  c8  c7  rg_low gi=7  wr=80p pos=0
xg8  c9  c8  rg_low gi=8  wr=90p pos=0
xg9  c10 c9  rg_low gi=9  wr=100p pos=0
xg10 c11 c10 rg_low gi=10 wr=110p pos=0
xg11 c12 c11 rg_low gi=11 wr=120p pos=0
xg12 c13 c12 rg_low gi=12 wr=130p pos=0
xg13 c14 c13 rg_low gi=13 wr=140p pos=0
xg14 c15 c14 rg_low gi=14 wr=150p pos=0
xg15 c16 c15 rg_low gi=15 wr=160p pos=0
xg16 c17 c16 rg_low gi=16 wr=170p pos=0
xg17 c18 c17 rg_low gi=17 wr=180p pos=0
xg18 c19 c18 rg_low gi=18 wr=190p pos=0
xg19 c20 c19 rg_low gi=19 wr=200p pos=0
xg20 c21 c20 rg_low gi=20 wr=20p pos=1
xg21 c22 c21 rg_low gi=21 wr=30p pos=1
xg22 c23 c22 rg_low gi=22 wr=40p pos=1
xg23 c24 c23 rg_low gi=23 wr=50p pos=1
xg24 c25 c24 rg_low gi=24 wr=60p pos=1
xg25 c26 c25 rg_low gi=25 wr=70p pos=1
xg26 c27 c26 rg_low gi=26 wr=80p pos=1
xg27 c28 c27 rg_low gi=27 wr=90p pos=1
xg28 c29 c28 rg_low gi=28 wr=100p pos=1
xg29 c30 c29 rg_low gi=29 wr=110p pos=1
xg30 c31 c30 rg_low gi=30 wr=120p pos=1
xg31 c32 c31 rg_low gi=31 wr=130p pos=1
xg32 c33 c32 rg_low gi=32 wr=140p pos=1
xg33 c34 c33 rg_low gi=33 wr=150p pos=1
xg34 c35 c34 rg_low gi=34 wr=160p pos=1
xg35 c36 c35 rg_low gi=35 wr=170p pos=1
xg36 c37 c36 rg_low gi=36 wr=180p pos=1
xg37 c38 c37 rg_low gi=37 wr=190p pos=1
xg38 c39 c38 rg_low gi=38 wr=200p pos=1
xg39 c40 c39 rg_dip gi=39 wr=20p pos=0
xg40 c41 c40 rg_dip gi=40 wr=30p pos=0
xg41 c42 c41 rg_dip gi=41 wr=40p pos=0
xg42 c43 c42 rg_dip gi=42 wr=50p pos=0
xg43 c44 c43 rg_dip gi=43 wr=60p pos=0
xg44 c45 c44 rg_dip gi=44 wr=70p pos=0
xg45 c46 c45 rg_dip gi=45 wr=80p pos=0
xg46 c47 c46 rg_dip gi=46 wr=90p pos=0
xg47 c48 c47 rg_dip gi=47 wr=100p pos=0
xg48 c49 c48 rg_dip gi=48 wr=110p pos=0
xg49 c50 c49 rg_dip gi=49 wr=120p pos=0
xg50 c51 c50 rg_dip gi=50 wr=130p pos=0
xg51 c52 c51 rg_dip gi=51 wr=140p pos=0
xg52 c53 c52 rg_dip gi=52 wr=150p pos=0
xg53 c54 c53 rg_dip gi=53 wr=160p pos=0
xg54 c55 c54 rg_dip gi=54 wr=170p pos=0
xg55 c56 c55 rg_dip gi=55 wr=180p pos=0
xg56 c57 c56 rg_dip gi=56 wr=190p pos=0
xg57 c58 c57 rg_dip gi=57 wr=200p pos=0
xg58 c59 c58 rg_dip gi=58 wr=20p pos=1
xg59 c60 c59 rg_dip gi=59 wr=30p pos=1
xg60 c61 c60 rg_dip gi=60 wr=40p pos=1
xg61 c62 c61 rg_dip gi=61 wr=50p pos=1
xg62 c63 c62 rg_dip gi=62 wr=60p pos=1
xg63 c64 c63 rg_dip gi=63 wr=70p pos=1
xg64 c65 c64 rg_dip gi=64 wr=80p pos=1
xg65 c66 c65 rg_dip gi=65 wr=90p pos=1
xg66 c67 c66 rg_dip gi=66 wr=100p pos=1
xg67 c68 c67 rg_dip gi=67 wr=110p pos=1
xg68 c69 c68 rg_dip gi=68 wr=120p pos=1
xg69 c70 c69 rg_dip gi=69 wr=130p pos=1
xg70 c71 c70 rg_dip gi=70 wr=140p pos=1
xg71 c72 c71 rg_dip gi=71 wr=150p pos=1
xg72 c73 c72 rg_dip gi=72 wr=160p pos=1
xg73 c74 c73 rg_dip gi=73 wr=170p pos=1
xg74 c75 c74 rg_dip gi=74 wr=180p pos=1
xg75 c76 c75 rg_dip gi=75 wr=190p pos=1
xg76 c77 c76 rg_dip gi=76 wr=200p pos=1
xg77 c78 c77 rg_low gi=77 wr=40p pos=0.5 amp=0.5
xg78 c79 c78 rg_low gi=78 wr=100p pos=0.5 amp=0.5
xg79 c80 c79 rg_low gi=79 wr=200p pos=0.5 amp=0.5
xg80 c81 c80 rg_low gi=80 wr=40p pos=0.5 amp=0.7
xg81 c82 c81 rg_low gi=81 wr=100p pos=0.5 amp=0.7
xg82 c83 c82 rg_low gi=82 wr=200p pos=0.5 amp=0.7
xg83 clk c83 rg_low gi=83 wr=100p pos=0 amp=0

* the control logic: clk clk_raw en en_analog por_n ready VDD VSS
xctrl   clkn clk vdd ena rstb ready vdd 0 lawsaw_ctrl
cclkn   clkn 0 2f

* KLU, the sparse solver: the same figures, the loopgain AC 3.5x and a transient with the logic
* about 10% faster than the default (scratch comparisons; design notes, the logic in the loop)
.option klu
.control
set num_threads=1
save clk xctrl.q_0_ xctrl.q_1_ xctrl.q_2_ xctrl.q_3_
* maximum step 10 ps: every runt's corners are breakpoints of its source, so each edge is stepped
* through; at fast_cold (the corner where runts count) 5 ps and 2 ps read the same count at all 85
* read points, 8.7 against 16.6 minutes, and 10 ps the same runt table as 5 ps at tt, fast_cold
* and slow_hot (steps -1/0/+1 7/75/0, 0/80/2, 25/56/0 with one broken group) in about half the
* time at tt (scratch copies of the sign-off deck; design notes, affordable benches)
tran 2p 254n 0 10p
let q0 = v(xctrl.q_0_)
let q1 = v(xctrl.q_1_)
let q2 = v(xctrl.q_2_)
let q3 = v(xctrl.q_3_)
set wr_singlescale
set wr_vecnames
wrdata runt.dat v(clk) q0 q1 q2 q3
.endc
.end
