Baltrim start-up: from vss, from vdd and from the power-down state
* Three copies of the whole macro, each with its own vref source (0.65 V through 50 ohm with 10 pF), 0.5 pF
* on in and 100 fF on out, no light, code 16, pd held low through 1 kohm. ibn, the bias's output into the
* core's NMOS diode, is a net inside the macro; its current is read by a copy of that diode (w=2u l=1u)
* outside, held by a 0 V ammeter at ibn's voltage (an ideal buffer: it loads nothing): the diode's current,
* which the core's sinks mirror, equals ibn once the sinks' gates have charged. One transient of 2 us;
* each copy starts from its own .ic on the bias's nets (the rest of the macro from the operating point
* that they leave):
*   low  - every bias net at vss;  high - every bias net at vdd;
*   off  - the state that power-down leaves: PMOS gates (vbp) and resistor ends at vdd, NMOS gates (vbnc,
*          x) at vss, detector output y high, hold high; pd decode awake (pd is low).
* ibn of each copy is written to startup_low.txt, startup_high.txt, startup_off.txt (time, ibn in A), for
* baltrim/benchpost.py, which prints from_low_ns, from_high_ns, from_off_ns (time until ibn stays within
* 1 % of its value at 2 us, only when that value is within +-20 % of design_ibn). The supply ramp is
* benches/ramp.sp. Step control as the wake decks': trtol=0.03, at most 5 ns.
* The deck's own checks, from the same waveforms, against the design current computed here:
*   design_ibn_deck_ua; ibn_final_{l,h,o,r}_ua (value at the end);
*   settle_{l,h,o}_ns: time until ibn stays within 1 %  } printed only when the copy's ibn at 2 us lies
*   hold_{l,h,o}_ns, hold_{l,h,o}_pct: hold's last fall,  } within +-20 % of the design current
*     and ibn then in % of its value at 2 us;             }
*   hold_first_{l,h,o}_ns, _pct: the same at its first fall }
* Design current: the constant-gm equation of the core, I = 2 (1 - 1/sqrt(K))^2 / (K' (W/L) Rs^2),
* ibn = 2 I, with K' fitted on the core's own PMOS pair (unit and K = 4, diodes, wells on sources) at
* branch currents of 3 to 8 uA, and Rs measured on the core's own resistor, both at this corner, solved for
* the current at which the fitted K' was taken (as baltrim/bias_design.py does from benches/bias_char.sp).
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
vpd pdsrc 0 0
vrs vrs 0 {vref}
vg4 g4 0 {vdd}
vg0 g0 0 0

* ---- copy from vss ----
rpdl pdsrc pdl 1k
rrl vrs vrefl 50
crl vrefl 0 10p
cinl inl 0 0.5p
coutl outl 0 100f
xl vdd 0 inl vrefl outl pdl g4 g0 g0 g0 g0 baltrim
xwl 0 outl vrefl xl.xb.s2 xl.xb.sd xl.xc.n1 xl.xc.vrz xl.xc.x2.nd xl.xc.x4.c0 xl.xc.x4.c1 xl.xc.x4.c2 xl.xc.x4.c3 baltrim_wells
evl ibnrl 0 xl.ibn 0 1
vaml ibnrl ibll 0
xmbnl ibll ibll 0 0 sg13_lv_nmos w=2u l=1u ng=1
.ic v(xl.xb.pdb)=0 v(xl.xb.pdi)=0 v(xl.xb.vbp)=0 v(xl.xb.s2)=0 v(xl.xb.vbnc)=0 v(xl.xb.x)=0
.ic v(xl.xb.y)=0 v(xl.xb.sd)=0 v(xl.xb.yb)=0 v(xl.xb.nh)=0 v(xl.hold)=0 v(xl.run)=0 v(xl.ibn)=0

* ---- copy from vdd ----
rpdh pdsrc pdh 1k
rrh vrs vrefh 50
crh vrefh 0 10p
cinh inh 0 0.5p
couth outh 0 100f
xh vdd 0 inh vrefh outh pdh g4 g0 g0 g0 g0 baltrim
xwh 0 outh vrefh xh.xb.s2 xh.xb.sd xh.xc.n1 xh.xc.vrz xh.xc.x2.nd xh.xc.x4.c0 xh.xc.x4.c1 xh.xc.x4.c2 xh.xc.x4.c3 baltrim_wells
evh ibnrh 0 xh.ibn 0 1
vamh ibnrh ibl_h 0
xmbnh ibl_h ibl_h 0 0 sg13_lv_nmos w=2u l=1u ng=1
.ic v(xh.xb.pdb)={vdd} v(xh.xb.pdi)={vdd} v(xh.xb.vbp)={vdd} v(xh.xb.s2)={vdd} v(xh.xb.vbnc)={vdd}
.ic v(xh.xb.x)={vdd} v(xh.xb.y)={vdd} v(xh.xb.sd)={vdd} v(xh.xb.yb)={vdd} v(xh.xb.nh)={vdd}
.ic v(xh.hold)={vdd} v(xh.run)={vdd} v(xh.ibn)={vdd}

* ---- copy from the power-down state ----
rpdo pdsrc pdo 1k
rro vrs vrefo 50
cro vrefo 0 10p
cino ino 0 0.5p
couto outo 0 100f
xo vdd 0 ino vrefo outo pdo g4 g0 g0 g0 g0 baltrim
xwo 0 outo vrefo xo.xb.s2 xo.xb.sd xo.xc.n1 xo.xc.vrz xo.xc.x2.nd xo.xc.x4.c0 xo.xc.x4.c1 xo.xc.x4.c2 xo.xc.x4.c3 baltrim_wells
evo ibnro 0 xo.ibn 0 1
vamo ibnro iblo 0
xmbno iblo iblo 0 0 sg13_lv_nmos w=2u l=1u ng=1
.ic v(xo.xb.pdb)={vdd} v(xo.xb.pdi)=0 v(xo.xb.vbp)={vdd} v(xo.xb.s2)={vdd} v(xo.xb.sd)={vdd} v(xo.xb.vbnc)=0
.ic v(xo.xb.x)=0 v(xo.xb.y)={vdd} v(xo.xb.yb)=0 v(xo.xb.nh)=0 v(xo.hold)={vdd} v(xo.run)=0 v(xo.ibn)=0

* ---- design current: the core's PMOS pair (unit, K = 4) at five branch currents, and Rs ----
i1a a1 0 3u
i1b b1 0 3u
xu1 a1 a1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xk1 b1 b1 vdd vdd sg13_lv_pmos w=8u l=1u ng=4
i2a a2 0 4u
i2b b2 0 4u
xu2 a2 a2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xk2 b2 b2 vdd vdd sg13_lv_pmos w=8u l=1u ng=4
i3a a3 0 5u
i3b b3 0 5u
xu3 a3 a3 vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xk3 b3 b3 vdd vdd sg13_lv_pmos w=8u l=1u ng=4
i4a a4 0 6.5u
i4b b4 0 6.5u
xu4 a4 a4 vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xk4 b4 b4 vdd vdd sg13_lv_pmos w=8u l=1u ng=4
i5a a5 0 8u
i5b b5 0 8u
xu5 a5 a5 vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xk5 b5 b5 vdd vdd sg13_lv_pmos w=8u l=1u ng=4
vrc vrc 0 0.14
xrc vrc rrc 0 rppd w=0.5u l=53u b=0
vrca rrc 0 0

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) i(vaml) i(vamh) i(vamo) v(xl.hold) v(xh.hold) v(xo.hold) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(a4) v(b4) v(a5) v(b5) i(vrca)
option trtol=0.03
tran 0.05n 2u 0 5n
* -- design ibn at this corner: fixed point of I = 0.25 / (K'(I) Rs^2) over the characterised currents --
meas tran rsv find i(vrca) at=2u
let rs = 0.14/rsv
let ic = vector(5)
let ic[0] = 3u
let ic[1] = 4u
let ic[2] = 5u
let ic[3] = 6.5u
let ic[4] = 8u
let dv = vector(5)
meas tran d1 find v(a1) at=2u
meas tran e1 find v(b1) at=2u
meas tran d2 find v(a2) at=2u
meas tran e2 find v(b2) at=2u
meas tran d3 find v(a3) at=2u
meas tran e3 find v(b3) at=2u
meas tran d4 find v(a4) at=2u
meas tran e4 find v(b4) at=2u
meas tran d5 find v(a5) at=2u
meas tran e5 find v(b5) at=2u
let dv[0] = e1 - d1
let dv[1] = e2 - d2
let dv[2] = e3 - d3
let dv[3] = e4 - d4
let dv[4] = e5 - d5
* K'fit = 2 I (1-1/sqrt(4))^2 / ((W/L) dV^2) = 0.25 I / dV^2;  I_pred = 0.25 / (K'fit Rs^2) = (dV/Rs)^2 / I
let kp = 0.25*ic/(dv*dv)
let ip = 0.25/(kp*rs*rs)
let g = ip - ic
let idesign = 0
let j = 0
while j < 4
  if idesign = 0
    if g[j] >= 0
      if g[j+1] < 0
        let idesign = ic[j] + (ic[j+1]-ic[j])*g[j]/(g[j]-g[j+1])
      end
    end
  end
  let j = j + 1
end
let ibn_design = 2*idesign
* the solution lies outside 3 to 8 uA: the characterisation does not cover it, no design value
if ibn_design = 0
  echo startup: design current outside the characterised range
  let ibn_design = 1
end
let ibn_design_ua = ibn_design*1e6
echo design_ibn_deck_ua = $&ibn_design_ua
set ibn_des = $&ibn_design

* -- write the four currents (time, ibn in A); baltrim/benchpost.py reads them --
wrdata startup_low.txt i(vaml)
wrdata startup_high.txt i(vamh)
wrdata startup_off.txt i(vamo)

* -- the deck's own check of each case: final ibn, settling to 1 %, hold release --
* A settling time is taken only when ibn at 2 us lies within 20 % of design and ibn starts outside the
* 1 % band (then its last crossing of the band's edge exists); a hold release only when hold was high and
* ends low. No measure here can fail.
let n = length(time)
foreach case l h o
  let ii = i(vam$case)
  let ifin = ii[n-1]
  let ifinu = ifin*1e6
  echo ibn_final_{$case}_ua = $&ifinu
  let alive = abs(ifin/ibn_design - 1) le 0.2
  if alive
    let err = abs(ii/ifin - 1) - 0.01
    if err[0] > 0
      meas tran tsx when err=0 cross=last
      let tsn = tsx*1e9
      echo settle_{$case}_ns = $&tsn
    end
    let hn = v(x{$case}.hold)/v(vdd)
    if vecmax(hn) > 0.5
      if hn[n-1] < 0.5
        meas tran thx when hn=0.5 fall=last
        meas tran ihx find i(vam$case) at=thx
        let thn = thx*1e9
        let ihp = 100*ihx/ifin
        echo hold_{$case}_ns = $&thn
        echo hold_{$case}_pct = $&ihp
        meas tran thf when hn=0.5 fall=1
        meas tran ihf find i(vam$case) at=thf
        let thn = thf*1e9
        let ihp = 100*ihf/ifin
        echo hold_first_{$case}_ns = $&thn
        echo hold_first_{$case}_pct = $&ihp
      end
    end
  end
end

.endc
.end
