* lawsaw_core: the sustaining-amplifier core, preamp -> gain -> driver, XIN to XOUT.
* Seven inverting stages (three inverters, three common-source stages, the regulated-cascode
* driver) make the amplifier inverting; with the resonator's -108 deg and about 70 deg of excess
* lag the loop closes at zero phase near 1.402 GHz (the architecture, Budgets, Phase).
* Drawn as one cell in the layout issue; the bias lines come from lawsaw_bias.
*
* Ports: VDD VSS ENA ENAB VBN VBP VREF XIN XOUT

.subckt lawsaw_core VDD VSS ENA ENAB VBN VBP VREF XIN XOUT
xpre   VDD VSS ENA XIN pre_out                      lawsaw_preamp
xgain  VDD VSS ENAB VBP pre_out gain_out            lawsaw_gain
xdrv   VDD VSS ENA ENAB VBN VBP VREF gain_out XOUT  lawsaw_driver
.ends lawsaw_core
