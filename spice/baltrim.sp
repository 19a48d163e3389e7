* baltrim: the macro. Hand-written. Ports: vdd vss in vref out pd g4 g3 g2 g1 g0.
* pd high is asleep: the bias stops, every current of the core is zero, the input and both plates of the
* Miller capacitor rest at vref. When pd falls the bias starts, and its ready signal (hold falling)
* releases the core. fb is joined to out here; tia_core keeps them apart for the loop-gain probe.
.subckt baltrim vdd vss in vref out pd g4 g3 g2 g1 g0
xb vdd vss pd ibn hold run bias
xc vdd vss in vref out out ibn hold run g4 g3 g2 g1 g0 tia_core
* The wires between the bias and the core are drawn (layout/baltrim.py): the extraction carries them.
.ends baltrim
