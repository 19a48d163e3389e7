* The macro's netlist for the benches: the five blocks and the two levels above. The sign-off tool
* supplies the listed blocks from their own files and keeps the levels as they are.
.include ../spice/bias.sp
.include ../spice/stage1.sp
.include ../spice/stage2.sp
.include ../spice/replica.sp
.include ../spice/feedback.sp
.include ../spice/tia_core.sp
.include ../spice/baltrim.sp
