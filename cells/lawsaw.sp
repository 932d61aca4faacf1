* lawsaw: the top level. Sustaining-amplifier core, bias, output squarer, the control logic and
* its power-on reset.
*
* Ports: VDD VSS EN IBIAS XIN XOUT CLK READY
*   EN     enable, high = on; low turns every current off and holds CLK low
*   IBIAS  50 uA bias current from outside
*   XIN    resonator output (amplifier input), held at VSS inside
*   XOUT   amplifier output to the resonator's input
*   CLK    CMOS clock to the counter (drives 50 fF): low until READY; its first pulse after READY is cut
*          short at some corners, every later cycle is whole
*   READY  high once 256 cycles of CLK_RAW have passed since EN rose (or the supply came up)
*
* lawsaw_ctrl is the flow's own netlist of rtl/lawsaw_ctrl.sv with its supplies (write_cdl of
* `make ctrl`, made readable for ngspice by tools/ctrl_netlist.py), on the kit's standard-cell SPICE.
* Its en_analog (EN OR gate-open) is the bias block's enable, so the analog stays on until the gate
* has closed; its clk output is CLKN = NAND(CLK_RAW, gate), which the squarer's output driver turns
* into CLK. POR_N, from the supply detector, clears every register of the logic until VDD is valid.

.subckt lawsaw VDD VSS EN IBIAS XIN XOUT CLK READY
xpor   VDD VSS por_n                                           lawsaw_por
xctrl  clkn clk_raw EN en_analog por_n READY VDD VSS           lawsaw_ctrl
xbias  VDD VSS en_analog IBIAS ena enab vbn vbp vref           lawsaw_bias
xcore  VDD VSS ena enab vbn vbp vref XIN XOUT                  lawsaw_core
xsq    VDD VSS ena XOUT clk_raw clkn CLK                       lawsaw_squarer
.ends lawsaw
