// lawsaw_ctrl: the control logic of lawsaw (the architecture, Logic; rtl/README.md describes it).
//
// Ports
//   en         enable pin, asynchronous to clk_raw
//   clk_raw    the squarer's clock before its output inverter, about 1.402 GHz (0.713 ns)
//   por_n      active-low power-on reset from the supply detector: clears every register, and
//              holds ready low and the gated clock shut by gates of its own (RV11, RV20)
//   en_analog  analog enable to the bias block: en OR gate-open (combinational, RR5)
//   clk        NAND(clk_raw, gate AND por_n): the gated clock's complement, high while the gate is
//              closed or por_n is low. The squarer's output driver after it makes
//              CLK = clk_raw AND gate AND por_n, low while closed and while por_n is low.
//   ready      high once 256 cycles of clk_raw have passed since en rose (or por_n released);
//              the READY flop's output AND por_n, so low whenever por_n is low
//
// The sequential and clock-path cells are the kit's, instantiated by name, so that the ripple
// structure is the one drawn here and the flow's constraints can name each stage's clock pin.
// Every register is cleared by por_n (second review, case 1; RR4); the count also by en low. The
// clears act only once the supply lets a flop's clear win over the state it woke in, so ready and
// the clock's gate are also qualified by por_n after the registers (design review RV11, RV20):
// they are low whenever por_n is, during the supply ramp too, whatever state the registers hold.
module lawsaw_ctrl (
    input  logic en,
    input  logic clk_raw,
    input  logic por_n,
    output logic en_analog,
    output logic clk,
    output logic ready
);

  logic       clr_n;   // clear of the count: power-on reset or en low
  logic [8:0] q;       // the count, q[8] its terminal bit (256 cycles)
  logic [8:0] qn;
  logic [8:1] rclk;    // each ripple stage's clock: the previous stage's Q, inverted
  logic       sync1;   // first synchroniser stage of q[8] in the clk_raw domain
  logic       ready_q; // the READY flop's output, before por_n's qualification
  logic       ready_qn;
  logic       gate;    // gate latch: high = clk passes
  logic       gate_on; // the gate qualified by por_n: what the clock NAND takes
  logic       hi;      // constant 1 for the sticky terminal stage

  assign clr_n = por_n & en;
  assign hi    = 1'b1;

  // Ripple counter (second review, case 2): clk_raw clocks only the first flop; each later flop
  // toggles on the fall of the one before, through an inverter from its Q (the stage's clock pin
  // then drives no data, and the flow defines each stage's divided clock on that inverter). A runt
  // on clk_raw reaches one flop, so it moves the count by at most one; no state locks up, and
  // there is no carry chain at 1.4 GHz. Each toggle is the flop's own Q_N into its D: the only
  // path at clk_raw's full rate is that one. The eight low stages keep running after READY (a
  // stop on the first stage's D put a gate into that path, which then missed 0.70 ns at the slow
  // corner); the terminal stage holds.
  sg13g2_dfrbp_1 u_cnt0 (.CLK(clk_raw), .D(qn[0]), .RESET_B(clr_n), .Q(q[0]), .Q_N(qn[0]));
  sg13g2_inv_1   u_rinv0 (.A(q[0]), .Y(rclk[1]));
  sg13g2_dfrbp_1 u_cnt1 (.CLK(rclk[1]), .D(qn[1]), .RESET_B(clr_n), .Q(q[1]), .Q_N(qn[1]));
  sg13g2_inv_1   u_rinv1 (.A(q[1]), .Y(rclk[2]));
  sg13g2_dfrbp_1 u_cnt2 (.CLK(rclk[2]), .D(qn[2]), .RESET_B(clr_n), .Q(q[2]), .Q_N(qn[2]));
  sg13g2_inv_1   u_rinv2 (.A(q[2]), .Y(rclk[3]));
  sg13g2_dfrbp_1 u_cnt3 (.CLK(rclk[3]), .D(qn[3]), .RESET_B(clr_n), .Q(q[3]), .Q_N(qn[3]));
  sg13g2_inv_1   u_rinv3 (.A(q[3]), .Y(rclk[4]));
  sg13g2_dfrbp_1 u_cnt4 (.CLK(rclk[4]), .D(qn[4]), .RESET_B(clr_n), .Q(q[4]), .Q_N(qn[4]));
  sg13g2_inv_1   u_rinv4 (.A(q[4]), .Y(rclk[5]));
  sg13g2_dfrbp_1 u_cnt5 (.CLK(rclk[5]), .D(qn[5]), .RESET_B(clr_n), .Q(q[5]), .Q_N(qn[5]));
  sg13g2_inv_1   u_rinv5 (.A(q[5]), .Y(rclk[6]));
  sg13g2_dfrbp_1 u_cnt6 (.CLK(rclk[6]), .D(qn[6]), .RESET_B(clr_n), .Q(q[6]), .Q_N(qn[6]));
  sg13g2_inv_1   u_rinv6 (.A(q[6]), .Y(rclk[7]));
  sg13g2_dfrbp_1 u_cnt7 (.CLK(rclk[7]), .D(qn[7]), .RESET_B(clr_n), .Q(q[7]), .Q_N(qn[7]));
  sg13g2_inv_1   u_rinv7 (.A(q[7]), .Y(rclk[8]));
  // Terminal stage: set when q[7] falls, i.e. at the 256th edge; D = 1 keeps it set.
  sg13g2_dfrbp_1 u_cnt8 (.CLK(rclk[8]), .D(hi), .RESET_B(clr_n), .Q(q[8]), .Q_N(qn[8]));

  // Two clk_raw flops between the terminal count and the gate (RR4): q[8] settles nanoseconds
  // after its edge at any phase of clk_raw. They are cleared by por_n only: en low reaches them
  // through the cleared count, so ready falls on a clk_raw edge and never in mid-phase.
  sg13g2_dfrbp_1 u_sync1 (.CLK(clk_raw), .D(q[8]), .RESET_B(por_n), .Q(sync1), .Q_N());
  sg13g2_dfrbp_1 u_ready (.CLK(clk_raw), .D(sync1), .RESET_B(por_n), .Q(ready_q), .Q_N(ready_qn));
  // READY qualified by por_n (RV11): a flop's clear wins over the state it woke in only once the
  // supply is up, and until then its Q follows that state; this gate holds the pin low while
  // por_n is low. ready = ready_q AND por_n, written as NOR(Q_N, NOT por_n) in one nor2b: the
  // flop's Q_N comes out earlier than its Q, and the nor2b's A input is one stage (its inverter
  // is on por_n's side, which is not timed), so READY meets its 0.10 ns output budget at the
  // slow corner; an and2 after Q (two stages after the later output) missed it by 0.06 ns.
  sg13g2_nor2b_1 u_ready_por (.A(ready_qn), .B_N(por_n), .Y(ready));

  // Clock gate (DR7, DR8): a latch open while clk_raw is low; it closes in a low phase, opens late
  // at some corners (the control logic, Clock gate); por_n alone clears it. D is the READY flop's
  // own output: the pin's gate u_ready_por is no part of the gate's path.
  sg13g2_dllrq_1 u_gate (.GATE_N(clk_raw), .D(ready_q), .RESET_B(por_n), .Q(gate));
  // The gate qualified by por_n (RV20) before the clock NAND, so the clock is shut whenever por_n
  // is low even while the latch holds the state it woke in. An AND on the gate's side and not a
  // nand3: clk_raw's path to clk stays the one nand2 (two NMOS in series) for which the squarer's
  // first output inverter is sized (CLK's duty); a nand3 would add a third NMOS to clk's fall and
  // move the duty. The AND's delay is in the gate's path only, which has clk_raw's low phase.
  sg13g2_and2_1  u_gate_por (.A(gate), .B(por_n), .X(gate_on));
  sg13g2_nand2_1 u_clk (.A(clk_raw), .B(gate_on), .Y(clk));

  // Analog enable (RR5, DR8): on while en is high or the gate is open; falls only once the gate
  // has closed, at once if it is already closed.
  assign en_analog = en | gate;

endmodule
