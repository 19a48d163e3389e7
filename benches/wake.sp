* wake: power-down pin falling to the output settled, with the light already on (rows wake, wake_fast,
* wake_mismatch). One copy of the macro: 20 uA of light from the operating point on (asleep it has flowed
* for ever), vref through 50 ohm with 10 pF (the specification's bench reference); pd falls at 0.1 us with
* a 100 ps edge. At 1.2 us the light steps up by 10 % (the transimpedance in the same run) and at 1.6 us it
* goes off (the output's offset in the dark), so that baltrim/benchpost.py can check that the settled
* signal is the one that the transimpedance and the offset predict (review R9, R11). glitch_pct: the
* greatest distance of out outside the band from the vref source's level (v(vrs_a), not the pin, which the
* light pulls while asleep) to out's final level (its mean over the 100 ns before the step), from pd's fall
* to the step, in % of the final signal. One copy (review R13). benches/wake_extra.sp holds the 60 uA,
* 1 kohm reference and dark cases.
* Steps of at most 5 ns, with trtol=0.03 so that the release is resolved (doc/design-notes.md,
* "The wake benches' time step").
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
* pd and the trim code (mid code 16) through 1 kohm with 100 ps edges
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
ipa in_a 0 pwl(0 20u 1.2u 20u 1.202u 22u 1.6u 22u 1.602u 0)
cpda in_a 0 0.4p       $ photodiode
cpaa in_a 0 0.1p       $ pad
xa vdd 0 in_a vref_a out_a pd g4 g3 g2 g1 g0 baltrim
xwa 0 out_a vref_a xa.xb.s2 xa.xb.sd xa.xc.n1 xa.xc.vrz xa.xc.x2.nd xa.xc.x4.c0 xa.xc.x4.c1 xa.xc.x4.c2 xa.xc.x4.c3 baltrim_wells
cla out_a 0 100f       $ post-amplifier

.control
set num_threads=1
save v(pd) v(out_a) v(vref_a) v(vrs_a)
option trtol=0.03
tran 0.2n 2u 0 5n
wrdata wake.txt v(pd) v(out_a) v(vref_a) v(vrs_a)
.endc
.end
