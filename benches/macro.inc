* The macro's netlist for the benches: the bias and tia_core (the listed cells, which the sign-off tool
* supplies from their own files, tia_core with its four blocks, or from its extraction) and the level above.
.include ../spice/bias.sp
.include ../spice/tia_core.sp
.include ../spice/baltrim.sp
