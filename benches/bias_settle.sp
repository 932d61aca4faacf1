* lawsaw bias_settle: the drawn bias block alone, its three bias lines from the start of a 10 ns
* supply edge (the bias block's own configuration, signoff/lawsaw_bias.toml).
* EN tied to the supply, 50 uA into IBIAS, ramped with the supply. Each line carries the gate load it drives in the IP,
* as capacitance: VBN the driver's gate filter (about 0.5 pF behind 1.2 kohm in the core; here
* 0.2 pF straight on the line, the harder case for the 0.5 kohm filter), VBP the gain stages' and
* the driver's PMOS gates (about 0.3 pF), VREF the auxiliary amplifier's input gate (about 20 fF).
* ENA and ENAB carry the footer and header gates (0.2 pF each).
* 250 ns transient; writes bias_settle.dat; the post script (settle's) prints settle_ns, the
* slowest line to 1% of its final value.

vdd     vdd 0 pwl(0 0 10n {vdd})
* the bench's bias current rises with the supply (at t = 0 no node is biased)
ib      vdd ibias pwl(0 0 10n 50u)
xdut    vdd 0 vdd ibias ena enab vbn vbp vref lawsaw_bias
cvbn    vbn 0 0.2p
cvbp    vbp 0 0.3p
cvref   vref 0 20f
cena    ena 0 0.2p
cenab   enab 0 0.2p

.control
set num_threads=1
save vbn vbp vref
tran 20p 250n 0 50p
set wr_singlescale
set wr_vecnames
wrdata bias_settle.dat v(vbn) v(vbp) v(vref)
.endc
.end
