* junctions: the forward bias of the p+ junctions in the n-wells that are tied to a signal net (design
* review R28; printed, no row). One copy of the macro with 60 uA of light from the operating point on,
* vref through 50 ohm with 10 pF; pd falls at 0.1 us as in the wake decks, and the run goes on to 1.2 us,
* awake and settled. Wells (spice/*.sp; drawn as in layout/stage2.py, feedback.py, stage1.py):
*   n1: M6 (p+ on vdd and out)            nd: M6d and Mpn (vdd, nd)
*   vrz: Mz's (n1, x) and Mzr's (n1r, vrz), two wells on one net
*   fb, c0 to c3: the trim switches (each on its segment's fb-side node)
*   vref: the input hold's PMOS (in, vref)    s2, sd: the bias's mp2 and md2
* baltrim/benchpost.py (junctions) prints, for each well, the greatest v(p+) - v(well) over the run in mV
* (fwd_n1_mv, fwd_nd_mv, fwd_vrz_mv, ...), once the macro is shown awake with its signal.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
* The macro is the listed cell, which the sign-off tool supplies (the whole extraction, or spice/baltrim.sp
* and its blocks with --schematic). The drawn n-wells off vdd that the extraction leaves out: the kit's
* well-to-substrate diode on each well net of each copy of the macro (layout/wells.py writes the file in
* make gds; it must exist), inner nets by their schematic paths (xa.xc.n1), which the tool maps to the
* whole extraction's flat names (xa.xc_n1).
.include ../build/gds/baltrim_wells.sp
.param vdd=1.2 vref=0.65

* The inner nets that the figures read, each buffered onto a node of the deck's own (t_NET)
.subckt junction_nets hold n1 x vrz n1r nd c0 c1 c2 c3 c4 s2 vbnc sd y
+ t_hold t_n1 t_x t_vrz t_n1r t_nd t_c0 t_c1 t_c2 t_c3 t_c4 t_s2 t_vbnc t_sd t_y
e1 t_hold 0 hold 0 1
e2 t_n1 0 n1 0 1
e3 t_x 0 x 0 1
e4 t_vrz 0 vrz 0 1
e5 t_n1r 0 n1r 0 1
e6 t_nd 0 nd 0 1
e7 t_c0 0 c0 0 1
e8 t_c1 0 c1 0 1
e9 t_c2 0 c2 0 1
e10 t_c3 0 c3 0 1
e11 t_c4 0 c4 0 1
e12 t_s2 0 s2 0 1
e13 t_vbnc 0 vbnc 0 1
e14 t_sd 0 sd 0 1
e15 t_y 0 y 0 1
.ends junction_nets

vdd vdd 0 {vdd}
vpd pdd 0 pwl(0 {vdd} 0.1u {vdd} 0.1001u 0)
rpd pdd pd 1k
vg4 g4d 0 {vdd}
rg4 g4d g4 1k
vg0 g0d 0 0
rg3 g0d g3 1k
rg2 g0d g2 1k
rg1 g0d g1 1k
rg0 g0d g0 1k

vra vrs_a 0 {vref}
rra vrs_a vref_a 50
cra vref_a 0 10p
ipa in_a 0 60u
cpda in_a 0 0.4p
cpaa in_a 0 0.1p
xa vdd 0 in_a vref_a out_a pd g4 g3 g2 g1 g0 baltrim
xwa 0 out_a vref_a xa.xb.s2 xa.xb.sd xa.xc.n1 xa.xc.vrz xa.xc.x2.nd xa.xc.x4.c0 xa.xc.x4.c1 xa.xc.x4.c2 xa.xc.x4.c3 baltrim_wells
cla out_a 0 100f
xta xa.hold xa.xc.n1 xa.xc.x2.x xa.xc.vrz xa.xc.x3.n1r xa.xc.x2.nd xa.xc.x4.c0 xa.xc.x4.c1 xa.xc.x4.c2 xa.xc.x4.c3 xa.xc.x4.c4 xa.xb.s2 xa.xb.vbnc xa.xb.sd xa.xb.y
+ t_hold t_n1 t_x t_vrz t_n1r t_nd t_c0 t_c1 t_c2 t_c3 t_c4 t_s2 t_vbnc t_sd t_y junction_nets

.control
set num_threads=1
save v(pd) v(vdd) v(out_a) v(vrs_a) v(in_a) v(vref_a) v(t_hold) v(t_n1) v(t_x) v(t_vrz) v(t_n1r) v(t_nd) v(t_c0) v(t_c1) v(t_c2) v(t_c3) v(t_c4) v(t_s2) v(t_vbnc) v(t_sd) v(t_y)
option trtol=0.03
tran 0.2n 1.2u 0 5n
wrdata junctions.txt v(pd) v(vdd) v(out_a) v(vrs_a) v(in_a) v(vref_a) v(t_hold) v(t_n1) v(t_x) v(t_vrz) v(t_n1r) v(t_nd) v(t_c0) v(t_c1) v(t_c2) v(t_c3) v(t_c4) v(t_s2) v(t_vbnc) v(t_sd) v(t_y)
.endc
.end
