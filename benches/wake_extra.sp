* wake_extra: the wake bench's other cases, each a copy of the macro with its own photodiode and vref
* source (row wake_vref_1k; the others are printed, review R7):
*   b: 60 uA, vref through 50 ohm with 10 pF -> wake60_ns, glitch60_pct (as the wake bench's glitch_pct)
*   c: 20 uA, vref through 1 kohm with 100 pF (a slower reference that a user may have) -> wake_hiz_ns,
*      out judged from the source's level v(vrs_c), 0.65 V: the pin sags with the light while asleep
*   d: no light, vref through 50 ohm with 10 pF -> glitch_dark_mv, the glitch in mV from the source's level
*      to out's final level (the dark offset, dark_offset_mv)
*   e: 5 uA (a weak burst), vref through its own 50 ohm with 10 pF -> glitch5_mv and glitch5_pct, measured
*      as d's, in % of its own signal (review R30)
* Timing and step as benches/wake.sp: light from the operating point on, pd falls at 0.1 us, +10 % at
* 1.2 us, dark from 1.6 us. Copy c's reference (tau 100 ns) has settled at the operating point too.
* Asleep the input is held on vref, so the vref pin sources the light; vref60_peak_ua and vref_hiz_sag_mv
* give the pin's peak current at 60 uA and the sag of the 1 kohm reference for the pin list.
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
vpd pdd 0 pwl(0 {vdd} 0.1u {vdd} 0.1001u 0)
rpd pdd pd 1k
vg4 g4d 0 {vdd}
rg4 g4d g4 1k
vg0 g0d 0 0
rg3 g0d g3 1k
rg2 g0d g2 1k
rg1 g0d g1 1k
rg0 g0d g0 1k

* copy b
vrb vrs_b 0 {vref}
rrb vrs_b vref_b 50
crb vref_b 0 10p
ipb in_b 0 pwl(0 60u 1.2u 60u 1.202u 66u 1.6u 66u 1.602u 0)
cpdb in_b 0 0.4p
cpab in_b 0 0.1p
xb vdd 0 in_b vref_b out_b pd g4 g3 g2 g1 g0 baltrim
xwb 0 out_b vref_b xb.xb.s2 xb.xb.sd xb.xc.n1 xb.xc.vrz xb.xc.x2.nd xb.xc.x4.c0 xb.xc.x4.c1 xb.xc.x4.c2 xb.xc.x4.c3 baltrim_wells
clb out_b 0 100f

* copy c
vrc vrs_c 0 {vref}
rrc vrs_c vref_c 1k
crc vref_c 0 100p
ipc in_c 0 pwl(0 20u 1.2u 20u 1.202u 22u 1.6u 22u 1.602u 0)
cpdc in_c 0 0.4p
cpac in_c 0 0.1p
xc vdd 0 in_c vref_c out_c pd g4 g3 g2 g1 g0 baltrim
xwc 0 out_c vref_c xc.xb.s2 xc.xb.sd xc.xc.n1 xc.xc.vrz xc.xc.x2.nd xc.xc.x4.c0 xc.xc.x4.c1 xc.xc.x4.c2 xc.xc.x4.c3 baltrim_wells
clc out_c 0 100f

* copy d: dark
vrd vrs_d 0 {vref}
rrd vrs_d vref_d 50
crd vref_d 0 10p
cpdd in_d 0 0.4p
cpad in_d 0 0.1p
xd vdd 0 in_d vref_d out_d pd g4 g3 g2 g1 g0 baltrim
xwd 0 out_d vref_d xd.xb.s2 xd.xb.sd xd.xc.n1 xd.xc.vrz xd.xc.x2.nd xd.xc.x4.c0 xd.xc.x4.c1 xd.xc.x4.c2 xd.xc.x4.c3 baltrim_wells
cld out_d 0 100f

* copy e: 5 uA; pd and the code through pin resistors of its own, so that it couples to no other copy
* through them
rpde pdd pd_e 1k
rg4e g4d g4_e 1k
rg3e g0d g3_e 1k
rg2e g0d g2_e 1k
rg1e g0d g1_e 1k
rg0e g0d g0_e 1k
vre vrs_e 0 {vref}
rre vrs_e vref_e 50
cre vref_e 0 10p
ipe in_e 0 pwl(0 5u 1.2u 5u 1.202u 5.5u 1.6u 5.5u 1.602u 0)
cpde in_e 0 0.4p
cpae in_e 0 0.1p
xe vdd 0 in_e vref_e out_e pd_e g4_e g3_e g2_e g1_e g0_e baltrim
xwe 0 out_e vref_e xe.xb.s2 xe.xb.sd xe.xc.n1 xe.xc.vrz xe.xc.x2.nd xe.xc.x4.c0 xe.xc.x4.c1 xe.xc.x4.c2 xe.xc.x4.c3 baltrim_wells
cle out_e 0 100f

.control
set num_threads=1
save v(pd) v(out_b) v(vref_b) v(vrs_b) v(out_c) v(vref_c) v(vrs_c) v(out_d) v(vrs_d) v(out_e) v(vrs_e) i(vrb)
option trtol=0.03
tran 0.2n 2u 0 5n
* The vref pin (printed for the pin list, no row): the greatest current that copy b's 60 uA draws out of
* its vref source from pd falling to the light's step, and the lowest that copy c's 1 kohm, 100 pF reference
* falls below its source over that time (20 mV of it is the light through 1 kohm, held on vref asleep).
meas tran vrefb_min min i(vrb) from=0.1u to=1.2u
meas tran vrefc_min min v(vref_c) from=0.1u to=1.2u
meas tran vrefc_set avg v(vrs_c) from=0.1u to=1.2u
let vref60_peak_ua = -1e6*vrefb_min
let vref_hiz_sag_mv = 1e3*(vrefc_set - vrefc_min)
echo "vref60_peak_ua = $&vref60_peak_ua"
echo "vref_hiz_sag_mv = $&vref_hiz_sag_mv"
wrdata wake.txt v(pd) v(out_b) v(vref_b) v(vrs_b) v(out_c) v(vrs_c) v(out_d) v(vrs_d) v(out_e) v(vrs_e)
.endc
.end
