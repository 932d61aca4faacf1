* saw_zno: bench model of the 1.402 GHz ZnO CMOS-MEMS SAW resonator (not part of the IP).
* Element values are the specification's ("The resonator is a bench model..."), topology the
* architecture's ("The resonator and what it asks of the amplifier"). Ideal R, L and C.
* Ports: IN (driven by XOUT), OUT (feeds XIN), GND.
* Every branch holds a capacitor: no DC path from IN or OUT to GND or between them.
.subckt saw_zno IN OUT GND
* input transducer
rpi   IN  a    493        $ input pad resistance
coi   a   ai   2.36p      $ input transducer oxide capacitance
rsi   ai  GND  22.1       $ input shunt resistance to ground, in series with the oxide
* motional branch: series resonance 1/(2 pi sqrt(Lm Cm)) = 1.402 GHz, unloaded Q = wLm/Rm = 37
rm    a   m1   512        $ motional resistance Rm
lm    m1  m2   2.13u      $ motional inductance Lm
cm    m2  b    6.05f      $ motional capacitance Cm
* direct feedthrough between the transducers
cft   a   b    2f         $ feedthrough capacitance
* output transducer
coo   b   bo   2.72p      $ output transducer oxide capacitance
rso   bo  GND  19.4       $ output shunt resistance to ground, in series with the oxide
rf    b   bf   91.8       $ substrate path resistance Rf at the receiving transducer
cf    bf  GND  29.58p     $ substrate path capacitance Cf
rpo   b   OUT  412        $ output pad resistance
.ends saw_zno
