* lawsaw_por: power-on reset, a supply detector that holds POR_N low until VDD is valid
* (the architecture, Logic; second review, case 1; review RR4). sg13_lv devices, l = 0.13 um, rhigh.
*
* Ports: VDD VSS POR_N
*   POR_N  low (under 10% of VDD) from the start of the supply ramp until VDD is valid, then at VDD;
*          to the control logic's asynchronous clears (READY, the gate latch, the ripple counter).
*          Drives about 15 fF (three flops' RESET_B); 0.1 pF of its own holds it low on a fast edge.
*
* How it works. A divider puts 0.72 VDD on the gate of XN1, which pulls D down against 25 um of
* rhigh (81 kohm at tt) from VDD: D falls through the trip point of the next inverter once XN1
* sinks about VDD / 160 kohm, at VDD = 0.80 V (tt). The trip travels through a buffer, an RC delay
* (XRD, XCD) and two inverters to REL, which then cuts both sense branches at their headers (XPHA,
* XPHB) and holds D low through XNK: a latch. After release no current flows but leakage, and POR_N
* stays high until VDD collapses. It is a power-on reset, not a brown-out detector: a supply dip
* that does not discharge REL does not reset the logic.
*
* Threshold. "Valid" is the supply at which the logic's flops work: a 4-bit ripple counter of
* sg13g2_dfrbp_1 as in the runt bench (20 MHz, scratch runs at fixed supplies in 25 mV steps)
* counts from 0.450 V (tt), 0.575 (slow_cold), 0.475 (slow_hot), 0.425 (fast_cold), 0.300 (ff 85 C,
* outside the four corners). The trip tracks those supplies, since XN1 is a device like the flops':
* released on the 1 us ramp of the por bench at 0.831 V (tt), 0.955 (slow_cold), 0.874 (slow_hot),
* 0.799 (fast_cold), 0.720 (ff 85 C, scratch run): 0.37 to 0.42 V above the flops' own minimum at
* each, and 125 mV under the 1.08 V supply at slow_cold. Mismatch, 30 samples (signoff sim
* --samples 30): 0.912 to 0.997 V at slow_cold, 0.748 to 0.844 V at fast_cold, sigma 20 and 22 mV.
* POR_N stays under 6% of VDD until VDD reaches 0.7 V, on both ramps at every corner (por bench).
* The resistor corners help: at slow corners rhigh is high (wcs), so less load current and an
* earlier trip; at fast_cold it is low (bcs), a later one. Using one resistor type for the divider
* keeps its ratio off the corners.
*
* Hysteresis and delay: the latch (XNK and the headers) is the hysteresis, so a supply that dwells
* at the trip point does not chatter; the RC of about 14 ns (tt) makes D stay low that long before
* release. Release on the 10 ns ramp: 22 ns (tt) to 36 ns (slow_cold) after the ramp starts.
* Resistances (scratch operating points, 1 V across): 28 / 72 / 25 / 20 um of rhigh are 91 / 233 /
* 81 / 65 kohm at tt, 45% more at slow_cold (wcs, -40 C), 13% less at fast_cold (bcs).
*
* Defaults at a low supply. Under about 0.4 V no inverter resolves a mid-level input, so every
* node is pushed to its reset level by its sizes and capacitors: D high (the load header has the
* full VDD on its gate while XN1 sees under 0.72 VDD), X low, Y low (XCD), Z high (XCZ, wide P),
* REL low (XCR, wide N), RELB high (XCRB, wide P), POR_N low (XCP). The two headers are separate
* so that the divider's pull to VSS does not pull D low while the headers are still weak.
*
* Current: after release 0.4 to 0.8 nA at tt, slow_hot and fast_cold and 18 pA at slow_cold (por
* bench, the last 200 ns of 1.5 us). During the ramp, until release, the two sense branches draw
* 4.1 uA at 0.7 V and 7.7 uA at 0.8 V, and as Y passes Z's trip point the inverters add a pulse:
* up to 59 uA, over 10 uA for 23 ns (tt, scratch run of the 1 us ramp).
* Area: 18 MOS devices, 4 rhigh strips (0.5 um wide, 145 um long in all) and 256 um2 of MIM
* (about 0.38 pF).

.subckt lawsaw_por VDD VSS POR_N

* --- sense: a divider and XN1 against a resistor load, each branch behind its own header
* headers: on (gate REL low) until release, then off; 1 um drops 10 to 19 mV at the 3 to 5 uA
* each branch draws near the trip point (tt, scratch run)
xpha  TA REL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xphb  TB REL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* divider: rhigh 28 + 72 um (91 + 233 kohm at tt), G = 0.72 of TA; one type, so the ratio holds
* at every corner; 2.5 uA at 0.8 V
xr1   TA G VSS rhigh w=0.5u l=28u
xr2   G VSS VSS rhigh w=0.5u l=72u
* sense device 0.5/0.13 um: with the 81 kohm load it trips at 0.80 V (tt); a narrower one trips
* higher and spreads more with temperature, a longer one lower and with the opposite drift
* (open-loop DC sweeps of width, length, load and ratio at five corners, scratch)
xn1   D G VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* load: rhigh 25 um, 81 kohm at tt
xrl   TB D VSS rhigh w=0.5u l=25u
* latch: holds D low once REL is high and the load's header is off (no current)
xnk   D REL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* --- buffer: D -> X -> XB -> XC; gate loads only, so D's trip point is X's, not the RC's
xn2   X D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2   X D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xn2b  XB X VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2b  XB X VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* XC drives the RC: 1 um each side, well above the 18 uA that 65 kohm takes
xn2c  XC XB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xp2c  XC XB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* --- delay: rhigh 20 um (65 kohm at tt) into 216 fF of MIM, 14 ns; Y starts at VSS with XCD
xrd   XC Y VSS rhigh w=0.5u l=20u
xcd   Y VSS cap_cmim w=12u l=12u
* Z: wide P so Z defaults high; XCZ (24 fF) ties it to VDD on a fast edge
xn3   Z Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xp3   Z Y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcz   VDD Z cap_cmim w=4u l=4u
* REL: wide N so REL defaults low; XCR (24 fF) holds it at VSS on a fast edge
xn4   REL Z VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xp4   REL Z VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xcr   REL VSS cap_cmim w=4u l=4u

* --- output: REL -> RELB -> POR_N
* RELB: wide P so it defaults high; XCRB (24 fF) ties it to VDD on a fast edge
xn5   RELB REL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xp5   RELB REL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcrb  VDD RELB cap_cmim w=4u l=4u
* POR_N: 1/1 um into 15 fF + XCP; XCP (96 fF) outweighs the load's PMOS gate capacitance to VDD
* (about 7 fF, an estimate: half the pins' 15 fF) ten times over, so POR_N stays under 10% of
* VDD while the devices are still off
xn6   POR_N RELB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xp6   POR_N RELB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcp   POR_N VSS cap_cmim w=8u l=8u

.ends lawsaw_por
