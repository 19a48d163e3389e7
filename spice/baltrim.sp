* baltrim: the macro. Hand-written. Ports: vdd vss in vref out pd g4 g3 g2 g1 g0.
* pd high is asleep: the bias stops, every current of the core is zero, the input and both plates of the
* Miller capacitor rest at vref. When pd falls the bias starts, and its ready signal (hold falling)
* releases the core. fb is joined to out here; tia_core keeps them apart for the loop-gain probe.
.subckt baltrim vdd vss in vref out pd g4 g3 g2 g1 g0
xb vdd vss pd ibn hold run bias
xc vdd vss in vref out out ibn hold run g4 g3 g2 g1 g0 tia_core
* Estimated wire loads between the bias and the core (until the top cell draws the wires).
cw_ibn ibn vss 20f     $ ibn from the bias to the core's diode, about 200 um
cw_hold hold vss 20f   $ hold to the core's switches
cw_run run vss 20f     $ run likewise
.ends baltrim
