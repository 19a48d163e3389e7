* supply: supply current awake and asleep, from a transient (rows idd_awake, idd_asleep)
* The macro starts asleep, pd falls at 0.1 us, it runs awake with no light until 2.1 us (idd_awake_ua is
* the mean over the last 200 ns of that), then pd rises and it sleeps for 2 us (idd_asleep_ua is the mean
* over the last 200 ns). Neither is printed unless the awake current is 50 to 150 % of its design value,
* 860 uA (stage2 650, stage1 110, replica 50, bias 40, diode 10): a dead bias
* would otherwise pass both maxima (review R9).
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
vpd pdd 0 pwl(0 {vdd} 0.1u {vdd} 0.1001u 0 2.1u 0 2.1001u {vdd})
rpd pdd pd 1k
vg4 g4d 0 {vdd}
rg4 g4d g4 1k
vg0 g0d 0 0
rg3 g0d g3 1k
rg2 g0d g2 1k
rg1 g0d g1 1k
rg0 g0d g0 1k
vrs vrs 0 {vref}
rr vrs vref 50
cr vref 0 10p
* the photodiode, dark
ip in 0 0
cpd in 0 0.4p
cpad in 0 0.1p
x1 vdd 0 in vref out pd g4 g3 g2 g1 g0 baltrim
xw1 0 out vref x1.xb.s2 x1.xb.sd x1.xc.n1 x1.xc.vrz x1.xc.x2.nd x1.xc.x4.c0 x1.xc.x4.c1 x1.xc.x4.c2 x1.xc.x4.c3 baltrim_wells
cl out 0 100f

.control
set num_threads=1
save i(vdd) v(out)
tran 0.5n 4.1u 0 2n
meas tran iawake avg i(vdd) from=1.9u to=2.1u
meas tran iasleep avg i(vdd) from=3.9u to=4.1u
let awake_ua = -iawake*1e6
let asleep_ua = -iasleep*1e6
let design_ua = 860
if (awake_ua ge 0.5*design_ua) & (awake_ua le 1.5*design_ua)
  echo "idd_awake_ua = $&awake_ua"
  echo "idd_asleep_ua = $&asleep_ua"
else
  echo "supply: awake current $&awake_ua uA is outside 50 to 150 % of its design value; no figure"
end
.endc
.end
