# lawsaw_ctrl constraints (the architecture, Logic): clk_raw at a 0.70 ns period, timed at the
# slow corner (and held at the fast one). Read by the flow and, after routing, by signoff.
source /opt/signoff/sdc.tcl

set clk_period 0.70
create_clock -name clk_raw -period $clk_period [get_ports clk_raw]

# The ripple counter: each stage toggles on the rise of its clock pin, the previous stage's Q
# through an inverter (u_rinvN). That inverter's output is a clock divided by two from the one
# before; a generated clock on each times every stage's own toggle path (Q_N to D) in its own
# domain, and leaves no stage unclocked. Each names its master's own pin as its source (with a
# register's clock pin as the source, OpenSTA 3.1 did not return from report_checks or check_setup).
# OpenROAD's tree builder crashes (signal 11) on these clocks, on a register's output and on an
# inverter after it alike, so they are made once the tree is built: the flow reads this file
# again then (flow/post_cts.tcl), and writes them into every later step's SDC.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_generated_clock -name ripple1 -source [get_ports clk_raw] -divide_by 2 -invert \
    [get_pins u_rinv0/Y]
  for {set i 1} {$i < 8} {incr i} {
    # ripple(i+1) at u_rinv(i)'s output, divided by two from ripple(i) at u_rinv(i-1)'s output
    create_generated_clock -name ripple[expr {$i + 1}] -source [get_pins u_rinv[expr {$i - 1}]/Y] \
      -divide_by 2 -invert [get_pins u_rinv$i/Y]
  }
}

# The gated clock leaves at clk: NAND(clk_raw, gate), clk_raw inverted (a forwarded clock).
create_generated_clock -name clk_gated -source [get_ports clk_raw] -combinational -invert [get_ports clk]

# Uncertainty on every clock (clk_raw, the gated clock and the ripple clocks): 50 ps setup, 20 ps hold.
set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold 0.02 [all_clocks]

# On-chip variation: 5% early and late on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads. clk drives the squarer's output inverter (N 10 um, P 15 um: about 30 fF);
# ready and en_analog drive logic inputs and the bias block's enable buffer.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk_raw en por_n}]
set_load 0.030 [get_ports clk]
set_load 0.010 [get_ports {ready en_analog}]

# The terminal count q[8] is asynchronous to clk_raw: it settles one to three nanoseconds after the
# clk_raw edge that starts its ripple, at any phase. u_sync1 and u_ready are its two-flop
# synchroniser (RR4); only the wire into the first stage is bounded, not the phase.
set_max_delay 0.70 -ignore_clock_latency -from [get_cells u_cnt8] -to [get_pins u_sync1/D]
# The same crossing has no hold relation: the synchroniser takes either value.
set_false_path -hold -from [get_cells u_cnt8] -to [get_pins u_sync1/D]

# en and por_n are asynchronous pins (the enable pin and the supply detector's output): they clear
# the count (and por_n every register) at any phase, and their release reaches registers whose
# D equals Q or a count that may start one edge late. por_n also qualifies ready (u_ready_por) and
# the clock's gate (u_gate_por, into u_clk) after the registers, so that both are low whenever it
# is (design review RV11, RV20): its fall may cut a CLK pulse (the supply is not valid then), and
# its release finds the registers cleared, READY low and the gate shut, so nothing changes there.
# Every path from the two pins, to the clears, to ready and through the gate to clk, is bounded
# here, not timed to a clock.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {en por_n}]
# The same pins have no hold relation to any clock.
set_false_path -hold -from [get_ports {en por_n}]

# ready to the counter, read in clk_raw's domain.
set outside [at_mean_arrival clk_raw]
set_output_delay {*}$outside -max 0.10 [get_ports ready]
set_output_delay {*}$outside -min 0.00 [get_ports ready]

# en_analog is the bias block's enable: EN OR gate-open. The gate latch changes it in a low phase
# (it opens at clk_raw's fall), so its budget counts from the fall: one period to reach the block.
set_output_delay {*}$outside -clock_fall -max 0.02 [get_ports en_analog]
set_output_delay {*}$outside -clock_fall -min 0.00 [get_ports en_analog]

# clk carries the generated clock clk_gated to the squarer's output inverter; the timer makes no
# data path of it. This output delay makes the port an endpoint it has seen; what holds the clock
# is the gating check at u_clk (the latch changes in the low phase), its slew and its load.
set_output_delay {*}$outside -max 0.20 [get_ports clk]
set_output_delay {*}$outside -min 0.00 [get_ports clk]
