feedback_tb: the feedback network at its DC level: Rf at codes 0, 16 and 31 and the capacitance on its chain nodes
* Prints, only while the network is alive (0 < Rf(0) < Rf(16) < Rf(31), 3 to 8 kohm, DC and AC agree):
*   rf_code0, rf_code16, rf_code31   ohm, 1/Re(Y) in <- fb at 1 MHz; in at 0.65 V, fb at 0.75 V (20 uA)
*   rdc_code16                       ohm, 0.1 V over the DC current at code 16 (the chord; within 5 %)
*   cground_<node>_code<N>              fF, capacitance from a chain node to ground (substrate and pins),
*                                    Im(Y)/w at 100 MHz: the load that makes a feedback zero (review R4)
*   ctot_<node>_code<N>              fF, Im(Y)/w of the node with in and fb held: what it sees, including
*                                    the switch junctions towards fb (across the segments, not to ground)
*                                    less the lag of the current that other nodes shunt on its way to in
*   cground_chain_max, ctot_chain_max   fF, the largest of each (budget 50 fF to ground)
* A chain node is reached by name inside its copy of the network (x1.c0 ...): 1 A AC, 0 A DC, flows into
* it, so the DC level is that of the working network. f3 is the middle of the fixed part; c4..c0 lie
* between the fixed part, segments 16, 8, 4, 2, 1, and fb. The n-well to substrate junctions of the
* switches are not in the kit's models and are not counted here.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vref=0.65
.include ../spice/feedback.sp
vdd vdd 0 {vdd}
vlo plo 0 0
vhi phi 0 {vdd}

* one copy of the network at its DC level, each trim pin through 1 kohm from its 0 V or vdd node p4..p0
.subckt rcopy in fb sub p4 p3 p2 p1 p0
vin x in {vref}
vfb fb 0 {vref+0.1} ac 1
r4 p4 g4 1k
r3 p3 g3 1k
r2 p2 g2 1k
r1 p1 g1 1k
r0 p0 g0 1k
x1 x fb p4 sub g4 g3 g2 g1 g0 feedback
.ends rcopy
* Rf: the AC current reaches in through the 0 V source vm<N>
vm0 m0 0 0
vm16 m16 0 0
vm31 m31 0 0
xr0 m0 fb0 0 plo plo plo plo plo rcopy
xr16 m16 fb16 0 phi plo plo plo plo rcopy
xr31 m31 fb31 0 phi phi phi phi phi rcopy

* chain-node capacitance: a copy with in and fb held (AC ground) and 1 A AC into one node; its
* substrate and pin nodes return to ground through their own 0 V and vdd sources, whose current is
* the current to ground
.subckt cp_f3 sub p4 p3 p2 p1 p0
vin in 0 {vref}
vfb fb 0 {vref+0.1}
r4 p4 g4 1k
r3 p3 g3 1k
r2 p2 g2 1k
r1 p1 g1 1k
r0 p0 g0 1k
x1 in fb p4 sub g4 g3 g2 g1 g0 feedback
iac 0 x1.f3 dc 0 ac 1
.ends cp_f3
.subckt cp_c4 sub p4 p3 p2 p1 p0
vin in 0 {vref}
vfb fb 0 {vref+0.1}
r4 p4 g4 1k
r3 p3 g3 1k
r2 p2 g2 1k
r1 p1 g1 1k
r0 p0 g0 1k
x1 in fb p4 sub g4 g3 g2 g1 g0 feedback
iac 0 x1.c4 dc 0 ac 1
.ends cp_c4
.subckt cp_c3 sub p4 p3 p2 p1 p0
vin in 0 {vref}
vfb fb 0 {vref+0.1}
r4 p4 g4 1k
r3 p3 g3 1k
r2 p2 g2 1k
r1 p1 g1 1k
r0 p0 g0 1k
x1 in fb p4 sub g4 g3 g2 g1 g0 feedback
iac 0 x1.c3 dc 0 ac 1
.ends cp_c3
.subckt cp_c2 sub p4 p3 p2 p1 p0
vin in 0 {vref}
vfb fb 0 {vref+0.1}
r4 p4 g4 1k
r3 p3 g3 1k
r2 p2 g2 1k
r1 p1 g1 1k
r0 p0 g0 1k
x1 in fb p4 sub g4 g3 g2 g1 g0 feedback
iac 0 x1.c2 dc 0 ac 1
.ends cp_c2
.subckt cp_c1 sub p4 p3 p2 p1 p0
vin in 0 {vref}
vfb fb 0 {vref+0.1}
r4 p4 g4 1k
r3 p3 g3 1k
r2 p2 g2 1k
r1 p1 g1 1k
r0 p0 g0 1k
x1 in fb p4 sub g4 g3 g2 g1 g0 feedback
iac 0 x1.c1 dc 0 ac 1
.ends cp_c1
.subckt cp_c0 sub p4 p3 p2 p1 p0
vin in 0 {vref}
vfb fb 0 {vref+0.1}
r4 p4 g4 1k
r3 p3 g3 1k
r2 p2 g2 1k
r1 p1 g1 1k
r0 p0 g0 1k
x1 in fb p4 sub g4 g3 g2 g1 g0 feedback
iac 0 x1.c0 dc 0 ac 1
.ends cp_c0
vsf3_0 sf3_0 0 0
vlf3_0 lf3_0 0 0
vhf3_0 hf3_0 0 {vdd}
xqf3_0 sf3_0 lf3_0 lf3_0 lf3_0 lf3_0 lf3_0 cp_f3
vsf3_16 sf3_16 0 0
vlf3_16 lf3_16 0 0
vhf3_16 hf3_16 0 {vdd}
xqf3_16 sf3_16 hf3_16 lf3_16 lf3_16 lf3_16 lf3_16 cp_f3
vsf3_31 sf3_31 0 0
vlf3_31 lf3_31 0 0
vhf3_31 hf3_31 0 {vdd}
xqf3_31 sf3_31 hf3_31 hf3_31 hf3_31 hf3_31 hf3_31 cp_f3
vsc4_0 sc4_0 0 0
vlc4_0 lc4_0 0 0
vhc4_0 hc4_0 0 {vdd}
xqc4_0 sc4_0 lc4_0 lc4_0 lc4_0 lc4_0 lc4_0 cp_c4
vsc4_16 sc4_16 0 0
vlc4_16 lc4_16 0 0
vhc4_16 hc4_16 0 {vdd}
xqc4_16 sc4_16 hc4_16 lc4_16 lc4_16 lc4_16 lc4_16 cp_c4
vsc4_31 sc4_31 0 0
vlc4_31 lc4_31 0 0
vhc4_31 hc4_31 0 {vdd}
xqc4_31 sc4_31 hc4_31 hc4_31 hc4_31 hc4_31 hc4_31 cp_c4
vsc3_0 sc3_0 0 0
vlc3_0 lc3_0 0 0
vhc3_0 hc3_0 0 {vdd}
xqc3_0 sc3_0 lc3_0 lc3_0 lc3_0 lc3_0 lc3_0 cp_c3
vsc3_16 sc3_16 0 0
vlc3_16 lc3_16 0 0
vhc3_16 hc3_16 0 {vdd}
xqc3_16 sc3_16 hc3_16 lc3_16 lc3_16 lc3_16 lc3_16 cp_c3
vsc3_31 sc3_31 0 0
vlc3_31 lc3_31 0 0
vhc3_31 hc3_31 0 {vdd}
xqc3_31 sc3_31 hc3_31 hc3_31 hc3_31 hc3_31 hc3_31 cp_c3
vsc2_0 sc2_0 0 0
vlc2_0 lc2_0 0 0
vhc2_0 hc2_0 0 {vdd}
xqc2_0 sc2_0 lc2_0 lc2_0 lc2_0 lc2_0 lc2_0 cp_c2
vsc2_16 sc2_16 0 0
vlc2_16 lc2_16 0 0
vhc2_16 hc2_16 0 {vdd}
xqc2_16 sc2_16 hc2_16 lc2_16 lc2_16 lc2_16 lc2_16 cp_c2
vsc2_31 sc2_31 0 0
vlc2_31 lc2_31 0 0
vhc2_31 hc2_31 0 {vdd}
xqc2_31 sc2_31 hc2_31 hc2_31 hc2_31 hc2_31 hc2_31 cp_c2
vsc1_0 sc1_0 0 0
vlc1_0 lc1_0 0 0
vhc1_0 hc1_0 0 {vdd}
xqc1_0 sc1_0 lc1_0 lc1_0 lc1_0 lc1_0 lc1_0 cp_c1
vsc1_16 sc1_16 0 0
vlc1_16 lc1_16 0 0
vhc1_16 hc1_16 0 {vdd}
xqc1_16 sc1_16 hc1_16 lc1_16 lc1_16 lc1_16 lc1_16 cp_c1
vsc1_31 sc1_31 0 0
vlc1_31 lc1_31 0 0
vhc1_31 hc1_31 0 {vdd}
xqc1_31 sc1_31 hc1_31 hc1_31 hc1_31 hc1_31 hc1_31 cp_c1
vsc0_0 sc0_0 0 0
vlc0_0 lc0_0 0 0
vhc0_0 hc0_0 0 {vdd}
xqc0_0 sc0_0 lc0_0 lc0_0 lc0_0 lc0_0 lc0_0 cp_c0
vsc0_16 sc0_16 0 0
vlc0_16 lc0_16 0 0
vhc0_16 hc0_16 0 {vdd}
xqc0_16 sc0_16 hc0_16 lc0_16 lc0_16 lc0_16 lc0_16 cp_c0
vsc0_31 sc0_31 0 0
vlc0_31 lc0_31 0 0
vhc0_31 hc0_31 0 {vdd}
xqc0_31 sc0_31 hc0_31 hc0_31 hc0_31 hc0_31 hc0_31 cp_c0
.control
set num_threads=1
* (the control language reads > and < as redirections: gt, lt and "and" are used instead)
op
let rdc16 = 0.1/i(vm16)
set rdc16 = "$&rdc16"
ac lin 1 1meg 1meg
let rf0 = 1/real(i(vm0))
let rf16 = 1/real(i(vm16))
let rf31 = 1/real(i(vm31))
let alive = (rf0 gt 3e3) and (rf31 lt 8e3) and (rf16 gt rf0) and (rf31 gt rf16)
let alive = alive and (abs($rdc16/rf16 - 1) lt 0.05)
set alive = "$&alive"
if alive
  echo "rf_code0 = $&rf0"
  echo "rf_code16 = $&rf16"
  echo "rf_code31 = $&rf31"
  echo "rdc_code16 = $rdc16"
end
ac lin 1 100meg 100meg
let alive = $alive
let w = 2*pi*100e6
let capgmax = 0
let captmax = 0
let v = v(xqf3_0.x1.f3)
let capg = imag((i(vsf3_0) + i(vlf3_0) + i(vhf3_0))/v)/w*1e15
let capt = imag(1/v)/w*1e15
if alive and (real(1/v) gt 0) and (capg gt 0) and (capt gt 0)
  echo "cground_f3_code0 = $&capg"
  echo "ctot_f3_code0 = $&capt"
  if capg gt capgmax
    let capgmax = capg
  end
  if capt gt captmax
    let captmax = capt
  end
else
  let alive = 0
end
let v = v(xqf3_16.x1.f3)
let capg = imag((i(vsf3_16) + i(vlf3_16) + i(vhf3_16))/v)/w*1e15
let capt = imag(1/v)/w*1e15
if alive and (real(1/v) gt 0) and (capg gt 0) and (capt gt 0)
  echo "cground_f3_code16 = $&capg"
  echo "ctot_f3_code16 = $&capt"
  if capg gt capgmax
    let capgmax = capg
  end
  if capt gt captmax
    let captmax = capt
  end
else
  let alive = 0
end
let v = v(xqf3_31.x1.f3)
let capg = imag((i(vsf3_31) + i(vlf3_31) + i(vhf3_31))/v)/w*1e15
let capt = imag(1/v)/w*1e15
if alive and (real(1/v) gt 0) and (capg gt 0) and (capt gt 0)
  echo "cground_f3_code31 = $&capg"
  echo "ctot_f3_code31 = $&capt"
  if capg gt capgmax
    let capgmax = capg
  end
  if capt gt captmax
    let captmax = capt
  end
else
  let alive = 0
end
let v = v(xqc4_0.x1.c4)
let capg = imag((i(vsc4_0) + i(vlc4_0) + i(vhc4_0))/v)/w*1e15
let capt = imag(1/v)/w*1e15
if alive and (real(1/v) gt 0) and (capg gt 0) and (capt gt 0)
  echo "cground_c4_code0 = $&capg"
  echo "ctot_c4_code0 = $&capt"
  if capg gt capgmax
    let capgmax = capg
  end
  if capt gt captmax
    let captmax = capt
  end
else
  let alive = 0
end
let v = v(xqc4_16.x1.c4)
let capg = imag((i(vsc4_16) + i(vlc4_16) + i(vhc4_16))/v)/w*1e15
let capt = imag(1/v)/w*1e15
if alive and (real(1/v) gt 0) and (capg gt 0) and (capt gt 0)
  echo "cground_c4_code16 = $&capg"
  echo "ctot_c4_code16 = $&capt"
  if capg gt capgmax
    let capgmax = capg
  end
  if capt gt captmax
    let captmax = capt
  end
else
  let alive = 0
end
let v = v(xqc4_31.x1.c4)
let capg = imag((i(vsc4_31) + i(vlc4_31) + i(vhc4_31))/v)/w*1e15
let capt = imag(1/v)/w*1e15
if alive and (real(1/v) gt 0) and (capg gt 0) and (capt gt 0)
  echo "cground_c4_code31 = $&capg"
  echo "ctot_c4_code31 = $&capt"
  if capg gt capgmax
    let capgmax = capg
  end
  if capt gt captmax
    let captmax = capt
  end
else
  let alive = 0
end
let v = v(xqc3_0.x1.c3)
let capg = imag((i(vsc3_0) + i(vlc3_0) + i(vhc3_0))/v)/w*1e15
let capt = imag(1/v)/w*1e15
if alive and (real(1/v) gt 0) and (capg gt 0) and (capt gt 0)
  echo "cground_c3_code0 = $&capg"
  echo "ctot_c3_code0 = $&capt"
  if capg gt capgmax
    let capgmax = capg
  end
  if capt gt captmax
    let captmax = capt
  end
else
  let alive = 0
end
let v = v(xqc3_16.x1.c3)
let capg = imag((i(vsc3_16) + i(vlc3_16) + i(vhc3_16))/v)/w*1e15
let capt = imag(1/v)/w*1e15
if alive and (real(1/v) gt 0) and (capg gt 0) and (capt gt 0)
  echo "cground_c3_code16 = $&capg"
  echo "ctot_c3_code16 = $&capt"
  if capg gt capgmax
    let capgmax = capg
  end
  if capt gt captmax
    let captmax = capt
  end
else
  let alive = 0
end
let v = v(xqc3_31.x1.c3)
let capg = imag((i(vsc3_31) + i(vlc3_31) + i(vhc3_31))/v)/w*1e15
let capt = imag(1/v)/w*1e15
if alive and (real(1/v) gt 0) and (capg gt 0) and (capt gt 0)
  echo "cground_c3_code31 = $&capg"
  echo "ctot_c3_code31 = $&capt"
  if capg gt capgmax
    let capgmax = capg
  end
  if capt gt captmax
    let captmax = capt
  end
else
  let alive = 0
end
let v = v(xqc2_0.x1.c2)
let capg = imag((i(vsc2_0) + i(vlc2_0) + i(vhc2_0))/v)/w*1e15
let capt = imag(1/v)/w*1e15
if alive and (real(1/v) gt 0) and (capg gt 0) and (capt gt 0)
  echo "cground_c2_code0 = $&capg"
  echo "ctot_c2_code0 = $&capt"
  if capg gt capgmax
    let capgmax = capg
  end
  if capt gt captmax
    let captmax = capt
  end
else
  let alive = 0
end
let v = v(xqc2_16.x1.c2)
let capg = imag((i(vsc2_16) + i(vlc2_16) + i(vhc2_16))/v)/w*1e15
let capt = imag(1/v)/w*1e15
if alive and (real(1/v) gt 0) and (capg gt 0) and (capt gt 0)
  echo "cground_c2_code16 = $&capg"
  echo "ctot_c2_code16 = $&capt"
  if capg gt capgmax
    let capgmax = capg
  end
  if capt gt captmax
    let captmax = capt
  end
else
  let alive = 0
end
let v = v(xqc2_31.x1.c2)
let capg = imag((i(vsc2_31) + i(vlc2_31) + i(vhc2_31))/v)/w*1e15
let capt = imag(1/v)/w*1e15
if alive and (real(1/v) gt 0) and (capg gt 0) and (capt gt 0)
  echo "cground_c2_code31 = $&capg"
  echo "ctot_c2_code31 = $&capt"
  if capg gt capgmax
    let capgmax = capg
  end
  if capt gt captmax
    let captmax = capt
  end
else
  let alive = 0
end
let v = v(xqc1_0.x1.c1)
let capg = imag((i(vsc1_0) + i(vlc1_0) + i(vhc1_0))/v)/w*1e15
let capt = imag(1/v)/w*1e15
if alive and (real(1/v) gt 0) and (capg gt 0) and (capt gt 0)
  echo "cground_c1_code0 = $&capg"
  echo "ctot_c1_code0 = $&capt"
  if capg gt capgmax
    let capgmax = capg
  end
  if capt gt captmax
    let captmax = capt
  end
else
  let alive = 0
end
let v = v(xqc1_16.x1.c1)
let capg = imag((i(vsc1_16) + i(vlc1_16) + i(vhc1_16))/v)/w*1e15
let capt = imag(1/v)/w*1e15
if alive and (real(1/v) gt 0) and (capg gt 0) and (capt gt 0)
  echo "cground_c1_code16 = $&capg"
  echo "ctot_c1_code16 = $&capt"
  if capg gt capgmax
    let capgmax = capg
  end
  if capt gt captmax
    let captmax = capt
  end
else
  let alive = 0
end
let v = v(xqc1_31.x1.c1)
let capg = imag((i(vsc1_31) + i(vlc1_31) + i(vhc1_31))/v)/w*1e15
let capt = imag(1/v)/w*1e15
if alive and (real(1/v) gt 0) and (capg gt 0) and (capt gt 0)
  echo "cground_c1_code31 = $&capg"
  echo "ctot_c1_code31 = $&capt"
  if capg gt capgmax
    let capgmax = capg
  end
  if capt gt captmax
    let captmax = capt
  end
else
  let alive = 0
end
let v = v(xqc0_0.x1.c0)
let capg = imag((i(vsc0_0) + i(vlc0_0) + i(vhc0_0))/v)/w*1e15
let capt = imag(1/v)/w*1e15
if alive and (real(1/v) gt 0) and (capg gt 0) and (capt gt 0)
  echo "cground_c0_code0 = $&capg"
  echo "ctot_c0_code0 = $&capt"
  if capg gt capgmax
    let capgmax = capg
  end
  if capt gt captmax
    let captmax = capt
  end
else
  let alive = 0
end
let v = v(xqc0_16.x1.c0)
let capg = imag((i(vsc0_16) + i(vlc0_16) + i(vhc0_16))/v)/w*1e15
let capt = imag(1/v)/w*1e15
if alive and (real(1/v) gt 0) and (capg gt 0) and (capt gt 0)
  echo "cground_c0_code16 = $&capg"
  echo "ctot_c0_code16 = $&capt"
  if capg gt capgmax
    let capgmax = capg
  end
  if capt gt captmax
    let captmax = capt
  end
else
  let alive = 0
end
let v = v(xqc0_31.x1.c0)
let capg = imag((i(vsc0_31) + i(vlc0_31) + i(vhc0_31))/v)/w*1e15
let capt = imag(1/v)/w*1e15
if alive and (real(1/v) gt 0) and (capg gt 0) and (capt gt 0)
  echo "cground_c0_code31 = $&capg"
  echo "ctot_c0_code31 = $&capt"
  if capg gt capgmax
    let capgmax = capg
  end
  if capt gt captmax
    let captmax = capt
  end
else
  let alive = 0
end
if alive
  echo "cground_chain_max = $&capgmax"
  echo "ctot_chain_max = $&captmax"
end
.endc
.end
