* lawsaw: the top level. Sustaining-amplifier core, bias and enable, output squarer.
* (The control logic, lawsaw_ctrl, READY and the clock gate, come in a later issue: until then
* CLK is the squarer's output gated by the analog enable.)
*
* Ports: VDD VSS EN IBIAS XIN XOUT CLK
*   EN     enable, high = on; low turns every current off and holds CLK low
*   IBIAS  50 uA bias current from outside
*   XIN    resonator output (amplifier input), held at VSS inside
*   XOUT   amplifier output to the resonator's input
*   CLK    CMOS clock to the counter (drives 50 fF)

.subckt lawsaw VDD VSS EN IBIAS XIN XOUT CLK
xbias  VDD VSS EN IBIAS ena enab vbn vbp vref                  lawsaw_bias
xcore  VDD VSS ena enab vbn vbp vref XIN XOUT                  lawsaw_core
xsq    VDD VSS ena XOUT CLK                                    lawsaw_squarer
.ends lawsaw
