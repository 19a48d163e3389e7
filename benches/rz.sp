Baltrim rz: nulling device resistance x gm6 in the macro at the operating point
* Finding R1 of the design review: Mz's channel resistance times gm6 (target 1 +- 0.2) at each corner, on
* the macro as the tool supplies it (schematic or the whole extraction), measured through nets only.
* pd low through 1 kohm: the bias runs, its ready detector releases the holds, and M7, the tail and the
* replica's sinks carry the corner's current. out is held at vref by a bench source (the loop's DC point
* with no light). A DC servo sets in (and through stage1, n1) so that M6 carries M7's current and Rf's; it
* reaches in through a large inductor, and in is an AC ground through 1 F. With out and in both at AC
* ground, the feedback network (which joins out inside the macro) carries no AC current.
*   gm6: an AC current into n1; the AC current into out's source per volt on n1, at 10 kHz (Cc's path is
*        open there).
*   Rz:  an AC current into x (the Mz-Cc node); the voltage from x to n1 per ampere.
* ibn is a net inside the macro: its current is read by a copy of the core's NMOS diode (w=2u l=1u) held by
* a 0 V ammeter at ibn's voltage (an ideal buffer: it loads nothing).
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

* code 16
vg4 g4 0 {vdd}
vg0 g0 0 0
vref vref 0 {vref}
vout out 0 {vref}
* DC servo: in = vref + 0.1 V tanh(1e5 x current into out's source): more current (M6 too strong) raises in,
* and n1 follows in
bservo ins 0 v = {vref} + 0.1*tanh(1e5*i(vout))
lservo ins in 1k
vac vac 0 dc 0 ac 0
cac vac in 1
ign 0 xa.xc.n1 dc 0 ac 1
iac 0 xa.xc.x2.x dc 0 ac 0

xa vdd 0 in vref out pd g4 g0 g0 g0 g0 baltrim
xwa 0 out vref xa.xb.s2 xa.xb.sd xa.xc.n1 xa.xc.vrz xa.xc.x2.nd xa.xc.x4.c0 xa.xc.x4.c1 xa.xc.x4.c2 xa.xc.x4.c3 baltrim_wells
evr ibnr 0 xa.ibn 0 1
vibn ibnr ibl 0
xmbn ibl ibl 0 0 sg13_lv_nmos w=2u l=1u ng=1

* The operating point's first guess: the awake bias's levels, in at vref, n1 and vrz near their
* levels. From the default guess the extracted core's operating point failed at ss_hot by every
* fallback (gmin, source stepping, transient op); the check below still refuses any state but the
* awake one. Each later analysis (two AC, one transient) computes its operating point again: with
* ns = 1 it starts from the first one's own levels, from which Newton's method converges at once.
.param ns=0 ns_hold=0 ns_run=0 ns_xb_yb=0 ns_xb_nh=0 ns_xb_pdb=0 ns_xb_pdi=0 ns_ibn=0 ns_xb_vbp=0 ns_xb_vbnc=0
+ ns_xb_s2=0 ns_xb_sd=0 ns_xb_x=0 ns_xb_y=0 ns_in=0 ns_ins=0 ns_xc_holdb=0 ns_xc_n1=0 ns_xc_vrz=0
.nodeset v(xa.hold)={ns ? ns_hold : 0} v(xa.run)={ns ? ns_run : vdd} v(xa.xb.yb)={ns ? ns_xb_yb : vdd}
.nodeset v(xa.xb.nh)={ns ? ns_xb_nh : 0} v(xa.xb.pdb)={ns ? ns_xb_pdb : vdd} v(xa.xb.pdi)={ns ? ns_xb_pdi : 0}
.nodeset v(xa.ibn)={ns ? ns_ibn : 0.45} v(xa.xb.vbp)={ns ? ns_xb_vbp : vdd-0.6} v(xa.xb.vbnc)={ns ? ns_xb_vbnc : 0.6}
.nodeset v(xa.xb.s2)={ns ? ns_xb_s2 : vdd-0.15} v(xa.xb.sd)={ns ? ns_xb_sd : vdd-0.17} v(xa.xb.x)={ns ? ns_xb_x : 0}
.nodeset v(xa.xb.y)={ns ? ns_xb_y : 0.1} v(in)={ns ? ns_in : vref} v(ins)={ns ? ns_ins : vref}
.nodeset v(xa.xc.holdb)={ns ? ns_xc_holdb : vdd} v(xa.xc.n1)={ns ? ns_xc_n1 : vdd-0.45}
.nodeset v(xa.xc.vrz)={ns ? ns_xc_vrz : vdd-0.8}

.control
set num_threads=1
op
let vn1 = v(xa.xc.n1)
let vin = v(in)
let vrefv = v(vref)
let iout = i(vout)
let ibnu = i(vibn)*1e6
let vhold = v(xa.hold)
set ibnu = "$&ibnu"
set vhold = "$&vhold"
set vn1 = "$&vn1"
set vin = "$&vin"
set vrefv = "$&vrefv"
set iout = "$&iout"
* the later analyses start from this operating point
let nsv = v(xa.hold)
alterparam ns_hold = $&nsv
let nsv = v(xa.run)
alterparam ns_run = $&nsv
let nsv = v(xa.xb.yb)
alterparam ns_xb_yb = $&nsv
let nsv = v(xa.xb.nh)
alterparam ns_xb_nh = $&nsv
let nsv = v(xa.xb.pdb)
alterparam ns_xb_pdb = $&nsv
let nsv = v(xa.xb.pdi)
alterparam ns_xb_pdi = $&nsv
let nsv = v(xa.ibn)
alterparam ns_ibn = $&nsv
let nsv = v(xa.xb.vbp)
alterparam ns_xb_vbp = $&nsv
let nsv = v(xa.xb.vbnc)
alterparam ns_xb_vbnc = $&nsv
let nsv = v(xa.xb.s2)
alterparam ns_xb_s2 = $&nsv
let nsv = v(xa.xb.sd)
alterparam ns_xb_sd = $&nsv
let nsv = v(xa.xb.x)
alterparam ns_xb_x = $&nsv
let nsv = v(xa.xb.y)
alterparam ns_xb_y = $&nsv
let nsv = v(in)
alterparam ns_in = $&nsv
let nsv = v(ins)
alterparam ns_ins = $&nsv
let nsv = v(xa.xc.holdb)
alterparam ns_xc_holdb = $&nsv
let nsv = v(xa.xc.n1)
alterparam ns_xc_n1 = $&nsv
let nsv = v(xa.xc.vrz)
alterparam ns_xc_vrz = $&nsv
alterparam ns=1
reset
ac lin 1 10k 10k
let gm6 = mag(i(vout))/mag(v(xa.xc.n1))
set gm6 = "$&gm6"
alter ign ac=0
alter iac ac=1
ac lin 1 10k 10k
let rz = mag(v(xa.xc.x2.x)-v(xa.xc.n1))
set rz = "$&rz"
* the macro's supply current from a short transient at the same point (idle currents never from .op)
tran 0.1n 20n
let ic = 0
meas tran ic avg i(vdd) from=10n to=20n
let icu = -ic*1e6
let rzg = $rz*$gm6
let gm6ms = $gm6*1e3
echo "op: ibn $ibnu uA, hold $vhold V, n1 $vn1 V, in $vin V, macro supply $&icu uA, servo error $iout A, gm6 $&gm6ms mS, Rz $rz ohm"
echo "ibn_ua = $ibnu"
* alive: the bias running (ibn 5 to 20 uA, hold released), the macro's supply current 50 to 150 % of its
* design at that ibn (83 units of it: M6 65, stage1 11, replica 5, vbn 1, the bias's own core and detector
* about 1.4), the servo converged (out's current under 1 % of M6's) with in within 50 mV of vref
let idesign = 83*$ibnu
let alive = ($ibnu gt 5) and ($ibnu lt 20) and ($vhold lt 0.1) and (icu gt 0.5*idesign) and (icu lt 1.5*idesign) and (abs($iout) lt 0.55e-6*$ibnu) and (abs($vin - $vrefv) lt 0.05)
if alive
  echo "rz_gm6 = $&rzg"
else
  echo "not alive: no figures"
end
.endc
.end
