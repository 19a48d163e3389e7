* vref_share: two copies of the macro on one reference (design review R27; printed, no row). The reference
* is the specification's bench reference, 0.65 V through 50 ohm with 10 pF, shared by both copies:
*   a: awake from the operating point (pd low), 20 uA of light, settled;
*   b: wakes as in benches/wake.sp: 20 uA of light from the operating point, pd falls at 0.1 us with a
*      100 ps edge.
* baltrim/benchpost.py (vref_share) prints the awake copy's disturbance, the greatest |out_a - its
* settled level| from b's pd fall until b has settled, in mV and in % of a's signal (out_a less the
* source's level); the peak current into the reference from b's vref pin while b is held, and how long b
* is held (pd's fall to hold's fall in b's own bias).
* Steps of at most 5 ns with trtol=0.03, as the wake decks.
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

vdd vdd 0 {vdd}
* pd and the trim code (mid code 16): each copy its own 1 kohm pin resistors, so that the copies couple
* through the reference alone
vpa pda 0 0
rpa pda pd_a 1k
vpb pdb 0 pwl(0 {vdd} 0.1u {vdd} 0.1001u 0)
rpb pdb pd_b 1k
vg4 g4d 0 {vdd}
vg0 g0d 0 0
rg4a g4d g4_a 1k
rg3a g0d g3_a 1k
rg2a g0d g2_a 1k
rg1a g0d g1_a 1k
rg0a g0d g0_a 1k
rg4b g4d g4_b 1k
rg3b g0d g3_b 1k
rg2b g0d g2_b 1k
rg1b g0d g1_b 1k
rg0b g0d g0_b 1k

* the shared reference; vmb measures b's vref pin
vr vrs 0 {vref}
rr vrs vref 50
cr vref 0 10p
vmb vref vref_b 0

* copy a: awake
ipa in_a 0 20u
cpda in_a 0 0.4p
cpaa in_a 0 0.1p
xa vdd 0 in_a vref out_a pd_a g4_a g3_a g2_a g1_a g0_a baltrim
xwa 0 out_a vref xa.xb.s2 xa.xb.sd xa.xc.n1 xa.xc.vrz xa.xc.x2.nd xa.xc.x4.c0 xa.xc.x4.c1 xa.xc.x4.c2 xa.xc.x4.c3 baltrim_wells
cla out_a 0 100f

* copy b: wakes
ipb in_b 0 20u
cpdb in_b 0 0.4p
cpab in_b 0 0.1p
xb vdd 0 in_b vref_b out_b pd_b g4_b g3_b g2_b g1_b g0_b baltrim
xwb 0 out_b vref_b xb.xb.s2 xb.xb.sd xb.xc.n1 xb.xc.vrz xb.xc.x2.nd xb.xc.x4.c0 xb.xc.x4.c1 xb.xc.x4.c2 xb.xc.x4.c3 baltrim_wells
clb out_b 0 100f
* b's hold, an inner net of the macro, brought out once
ehb hold_b 0 xb.hold 0 1
* Copy a's awake levels as the operating point's first guess (as benches/rz.sp; the slow corners' where
* they differ): from ngspice's default guess the operating point fell back to the transient op at ss_cold.
.nodeset v(xa.hold)=0 v(xa.run)={vdd} v(xa.ibn)=0.45 v(xa.xb.vbp)={vdd-0.6} v(xa.xb.vbnc)=0.6 v(xa.xb.s2)={vdd-0.15} v(xa.xb.sd)={vdd-0.17} v(xa.xb.x)=0 v(xa.xb.y)=0.1 v(xa.xb.yb)={vdd} v(xa.xb.nh)=0 v(xa.xb.pdb)={vdd} v(xa.xb.pdi)=0 v(xa.xc.holdb)={vdd} v(xa.xc.n1)={vdd-0.5} v(xa.xc.x2.x)={vdd-0.5} v(xa.xc.vrz)=0.1 v(xa.xc.x2.nd)={vdd} v(xa.xc.x3.n1r)={vdd-0.56} v(xa.xc.x1.tail)=0.26 v(xa.xc.x1.n1m)={vdd-0.56}
.nodeset v(in_a)={vref} v(out_a)={vref+0.1}

.control
set num_threads=1
save v(pd_b) v(hold_b) v(out_a) v(out_b) v(vref) v(vrs) i(vmb)
option trtol=0.03
tran 0.2n 1.2u 0 5n
* b's vref pin: positive from the macro into the reference
let ib_from_pin = -i(vmb)
wrdata vref_share.txt v(pd_b) v(hold_b) v(out_a) v(out_b) v(vref) v(vrs) ib_from_pin
.endc
.end
