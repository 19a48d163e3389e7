Baltrim start-up under a slow supply ramp (printed, no row)
* The whole macro with vdd rising from 0 over 100 us, pd held low through 1 kohm, no light, code 16, its
* reference 0.65/1.2 of the supply (as a board's divider gives) through 50 ohm with 10 pF, 0.5 pF on in and
* 100 fF on out. ibn is a net inside the macro: its current is read by a copy of the core's NMOS diode
* (w=2u l=1u) outside, held by a 0 V ammeter at ibn's voltage (an ideal buffer: it loads nothing). Written
* to startup_ramp.txt (time, ibn in A); baltrim/benchpost.py (ramp) prints ibn_ramp_ua, ibn at 110 us, and
* ramp_ok, 1 when it lies within +-20 % of the design current at the corner. The ramp is slow: the
* transient steps at most 100 ns.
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

vdd vdd 0 pwl(0 0 100u {vdd})
erf vrs 0 vdd 0 {vref/vdd}
rr vrs vref 50
cr vref 0 10p
rpd 0 pd 1k
cin in 0 0.5p
cout out 0 100f
xa vdd 0 in vref out pd vdd 0 0 0 0 baltrim
xwa 0 out vref xa.xb.s2 xa.xb.sd xa.xc.n1 xa.xc.vrz xa.xc.x2.nd xa.xc.x4.c0 xa.xc.x4.c1 xa.xc.x4.c2 xa.xc.x4.c3 baltrim_wells
evr ibnr 0 xa.ibn 0 1
vam ibnr ibl 0
xmbn ibl ibl 0 0 sg13_lv_nmos w=2u l=1u ng=1

.control
set num_threads=1
save i(vam) v(vdd)
tran 10n 110u 0 100n
wrdata startup_ramp.txt i(vam)
.endc
.end
