* linearity: large-signal transimpedance against the small-signal one, 0 to 60 uA (stretch row linearity)
* DC sweep of the photocurrent at code 16, awake. Zt0 is the slope over the first 0.5 uA; error_pct is the
* greatest |(out(I) - out(0)) / I - Zt0| / Zt0 over 5 to 60 uA in 0.5 uA steps, in %. No figure unless Zt0 lies within
* 50 to 150 % of 74 dBOhm (a dead or railed amplifier has a slope near 0).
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
vpd pdd 0 0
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
ip in 0 dc 0
cpd in 0 0.4p
cpad in 0 0.1p
x1 vdd 0 in vref out pd g4 g3 g2 g1 g0 baltrim
xw1 0 out vref x1.xb.s2 x1.xb.sd x1.xc.n1 x1.xc.vrz x1.xc.x2.nd x1.xc.x4.c0 x1.xc.x4.c1 x1.xc.x4.c2 x1.xc.x4.c3 baltrim_wells
cl out 0 100f

.control
set num_threads=1
dc ip 0 60u 0.5u
let zt0 = (v(out)[1] - v(out)[0]) / 0.5u
let sig = v(out) - v(out)[0]
let n = length(sig)
let worst = 0
let k = 10
while k lt n
  let e = abs(sig[k] / (k * 0.5u) - zt0) / zt0 * 100
  if e gt worst
    let worst = e
  end
  let k = k + 1
end
echo "zt0_ohm = $&zt0"
if (zt0 ge 2506) & (zt0 le 7518)
  echo "error_pct = $&worst"
else
  echo "linearity: small-signal transimpedance $&zt0 ohm is outside 50 to 150 % of 74 dBOhm; no figure"
end
.endc
.end
