Baltrim rz: nulling device resistance x gm6 in tia_core at the operating point
* Finding R1 of the design review: Mz's channel resistance times gm6 (target 1 +- 0.2) at each corner, on
* the cell as the tool supplies it (schematic or extraction), measured through nets only.
* ibn, hold and run come from the bias block at the corner (pd low through 1 kohm), as in the macro: the
* ready detector releases the holds, and M7, the tail and the replica's sinks carry the corner's current.
* out is held at vref by a bench source (the loop's DC point with no light) and fb is left open, so that no
* current of the feedback network reaches out. A DC servo sets in (and through stage1, n1) so that M6
* carries M7's current; it reaches in through a large inductor, and in is an AC ground through 1 F.
*   gm6: AC drive on in moves n1; the AC current into out's source per volt on n1, at 10 kHz (Cc's path is
*        open there).
*   Rz:  an AC current into x (the Mz-Cc node); the voltage from x to n1 per ampere.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/bias.sp
.include ../spice/tia_core.sp
* The drawn n-wells off vdd that the extraction leaves out: the kit's well-to-substrate diode on each
* well net of each copy of tia_core (layout/wells.py writes the file in make gds; it must exist).
.include ../build/gds/tia_core_wells.sp
.param vdd=1.2 vref=0.65

vdd vdd 0 {vdd}
* the core's own supply current through vcore
vcore vdd vddc 0

* bias: awake, ibn into the core through the ammeter vibn, wire loads as in the macro
vpd pdd 0 0
rpd pdd pd 1k
xb vdd 0 pd ibnb hold run bias
vibn ibnb ibn 0
cw_ibn ibn 0 20f
cw_hold hold 0 20f
cw_run run 0 20f

* code 16
vg4 g4 0 {vdd}
vg0 g0 0 0
vref vref 0 {vref}
vout out 0 {vref}
* DC servo: in = vref + 0.1 V tanh(1e5 x current into out's source): more current (M6 too strong) raises in,
* and n1 follows in
bservo ins 0 v = {vref} + 0.1*tanh(1e5*i(vout))
lservo ins in 1k
vac vac 0 dc 0 ac 1
cac vac in 1
iac 0 xc.x2.x dc 0 ac 0

xc vddc 0 in vref out fb ibn hold run g4 g0 g0 g0 g0 tia_core
xw 0 fb xc.n1 vref xc.vrz xc.x2.nd xc.x4.c0 xc.x4.c1 xc.x4.c2 xc.x4.c3 tia_core_wells

* The operating point's first guess: the awake bias's levels, in and fb at vref, n1 and vrz near their
* levels. From the default guess the extracted core's operating point failed at ss_hot by every
* fallback (gmin, source stepping, transient op); the check below still refuses any state but the
* awake one. Each later analysis (two AC, one transient) computes its operating point again: with
* ns = 1 it starts from the first one's own levels, from which Newton's method converges at once.
.param ns=0 ns_hold=0 ns_run=0 ns_xb_yb=0 ns_xb_nh=0 ns_xb_pdb=0 ns_xb_pdi=0 ns_ibn=0 ns_xb_vbp=0 ns_xb_vbnc=0
+ ns_xb_s2=0 ns_xb_sd=0 ns_xb_x=0 ns_xb_y=0 ns_in=0 ns_ins=0 ns_fb=0 ns_xc_holdb=0 ns_xc_n1=0 ns_xc_vrz=0
.nodeset v(hold)={ns ? ns_hold : 0} v(run)={ns ? ns_run : vdd} v(xb.yb)={ns ? ns_xb_yb : vdd}
.nodeset v(xb.nh)={ns ? ns_xb_nh : 0} v(xb.pdb)={ns ? ns_xb_pdb : vdd} v(xb.pdi)={ns ? ns_xb_pdi : 0}
.nodeset v(ibn)={ns ? ns_ibn : 0.45} v(xb.vbp)={ns ? ns_xb_vbp : vdd-0.6} v(xb.vbnc)={ns ? ns_xb_vbnc : 0.6}
.nodeset v(xb.s2)={ns ? ns_xb_s2 : vdd-0.15} v(xb.sd)={ns ? ns_xb_sd : vdd-0.17} v(xb.x)={ns ? ns_xb_x : 0}
.nodeset v(xb.y)={ns ? ns_xb_y : 0.1} v(in)={ns ? ns_in : vref} v(ins)={ns ? ns_ins : vref}
.nodeset v(fb)={ns ? ns_fb : vref} v(xc.holdb)={ns ? ns_xc_holdb : vdd} v(xc.n1)={ns ? ns_xc_n1 : vdd-0.45}
.nodeset v(xc.vrz)={ns ? ns_xc_vrz : vdd-0.8}

.control
set num_threads=1
op
let vn1 = v(xc.n1)
let vin = v(in)
let vrefv = v(vref)
let iout = i(vout)
let ibnu = i(vibn)*1e6
let vhold = v(hold)
set ibnu = "$&ibnu"
set vhold = "$&vhold"
set vn1 = "$&vn1"
set vin = "$&vin"
set vrefv = "$&vrefv"
set iout = "$&iout"
* the later analyses start from this operating point
let nsv = v(hold)
alterparam ns_hold = $&nsv
let nsv = v(run)
alterparam ns_run = $&nsv
let nsv = v(xb.yb)
alterparam ns_xb_yb = $&nsv
let nsv = v(xb.nh)
alterparam ns_xb_nh = $&nsv
let nsv = v(xb.pdb)
alterparam ns_xb_pdb = $&nsv
let nsv = v(xb.pdi)
alterparam ns_xb_pdi = $&nsv
let nsv = v(ibn)
alterparam ns_ibn = $&nsv
let nsv = v(xb.vbp)
alterparam ns_xb_vbp = $&nsv
let nsv = v(xb.vbnc)
alterparam ns_xb_vbnc = $&nsv
let nsv = v(xb.s2)
alterparam ns_xb_s2 = $&nsv
let nsv = v(xb.sd)
alterparam ns_xb_sd = $&nsv
let nsv = v(xb.x)
alterparam ns_xb_x = $&nsv
let nsv = v(xb.y)
alterparam ns_xb_y = $&nsv
let nsv = v(in)
alterparam ns_in = $&nsv
let nsv = v(ins)
alterparam ns_ins = $&nsv
let nsv = v(fb)
alterparam ns_fb = $&nsv
let nsv = v(xc.holdb)
alterparam ns_xc_holdb = $&nsv
let nsv = v(xc.n1)
alterparam ns_xc_n1 = $&nsv
let nsv = v(xc.vrz)
alterparam ns_xc_vrz = $&nsv
alterparam ns=1
reset
ac lin 1 10k 10k
let gm6 = mag(i(vout))/mag(v(xc.n1))
set gm6 = "$&gm6"
alter vac ac=0
alter iac ac=1
ac lin 1 10k 10k
let rz = mag(v(xc.x2.x)-v(xc.n1))
set rz = "$&rz"
* the core's supply current from a short transient at the same point (idle currents never from .op)
tran 0.1n 20n
let ic = 0
meas tran ic avg i(vcore) from=10n to=20n
let icu = ic*1e6
let rzg = $rz*$gm6
let gm6ms = $gm6*1e3
echo "op: ibn $ibnu uA, hold $vhold V, n1 $vn1 V, in $vin V, core supply $&icu uA, servo error $iout A, gm6 $&gm6ms mS, Rz $rz ohm"
echo "ibn_ua = $ibnu"
* alive: the bias running (ibn 5 to 20 uA, hold released), the core's supply current 50 to 150 % of its
* design at that ibn (82 units of it: M6 65, stage1 11, replica 5, vbn 1), the servo converged (out's
* current under 1 % of M6's) with in within 50 mV of vref
let idesign = 82*$ibnu
let alive = ($ibnu gt 5) and ($ibnu lt 20) and ($vhold lt 0.1) and (icu gt 0.5*idesign) and (icu lt 1.5*idesign) and (abs($iout) lt 0.55e-6*$ibnu) and (abs($vin - $vrefv) lt 0.05)
if alive
  echo "rz_gm6 = $&rzg"
else
  echo "not alive: no figures"
end
.endc
.end
