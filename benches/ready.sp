Baltrim ready: the bias's ready detector, settled awake (row ready_margin, design review R10)
* The whole macro, no light, code 16, vref 0.65 V through 50 ohm with 10 pF, 0.5 pF on in and 100 fF on out;
* pd falls at 0.1 us through 1 kohm with a 100 ps edge. ibn is a net inside the macro: its current is read
* by a copy of the core's NMOS diode (w=2u l=1u) outside, held by a 0 V ammeter at ibn's voltage (an
* ideal buffer: it loads nothing), which carries the core diode's current.
*   ready_y_pct: the detector's output y at 1.1 us, in % of vdd; yb's threshold lies near 50 %, so this is
*     the detector's margin. Printed only when ibn at 1.1 us is 5 to 20 uA (the bias is running).
*   ready_hold_ns: from pd's 50 % fall to hold's 50 % fall; ready_hold_pct: ibn then, in % of ibn at 1.1 us.
*   ibn_ua: the bias's output current at 1.1 us (its spread over mismatch samples).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vref=0.65
* The macro is the listed cell, which the sign-off tool supplies (the whole extraction, or spice/baltrim.sp
* and its blocks with --schematic). The drawn n-wells off vdd that the extraction leaves out: the kit's
* well-to-substrate diode on each well net of each copy of the macro (layout/wells.py writes the file in
* make gds; it must exist), inner nets by their schematic paths (xa.xc.n1), which the tool maps to the
* whole extraction's flat names (xa.xc_n1).
.include ../build/gds/baltrim_wells.sp

vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 0.1u {vdd} 0.1001u 0)
rpd pdsrc pd 1k
vrs vrs 0 {vref}
rr vrs vref 50
cr vref 0 10p
vg4 g4 0 {vdd}
vg0 g0 0 0
cin in 0 0.5p
cout out 0 100f
xa vdd 0 in vref out pd g4 g0 g0 g0 g0 baltrim
xwa 0 out vref xa.xb.s2 xa.xb.sd xa.xc.n1 xa.xc.vrz xa.xc.x2.nd xa.xc.x4.c0 xa.xc.x4.c1 xa.xc.x4.c2 xa.xc.x4.c3 baltrim_wells
evr ibnr 0 xa.ibn 0 1
vam ibnr ibl 0
xmbn ibl ibl 0 0 sg13_lv_nmos w=2u l=1u ng=1

.control
set num_threads=1
save v(vdd) i(vam) v(pdsrc) v(xa.hold) v(xa.xb.y)
option trtol=0.03
tran 0.1n 1.1u 0 5n
meas tran ifin find i(vam) at=1.1u
meas tran yfin find v(xa.xb.y) at=1.1u
let x = ifin*1e6
echo "ibn_ua = $&x"
let alive = (ifin ge 5u) and (ifin le 20u)
if alive
  let x = 100*yfin/v(vdd)[0]
  echo "ready_y_pct = $&x"
  let hn = v(xa.hold)/v(vdd)
  let pn = v(pdsrc)/v(vdd)
  let n = length(time)
  if hn[n-1] lt 0.5
    meas tran tpd when pn=0.5 fall=1
    meas tran th when hn=0.5 fall=last
    meas tran ih find i(vam) at=th
    let x = (th - tpd)*1e9
    echo "ready_hold_ns = $&x"
    let x = 100*ih/ifin
    echo "ready_hold_pct = $&x"
  end
else
  echo "ready: ibn at 1.1 us is outside 5 to 20 uA: the bias is not running; no figure"
end
.endc
.end
