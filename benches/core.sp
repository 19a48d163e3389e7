* core: loop phase margin of tia_core alone (row core_phase_margin)
* 10 uA into ibn, holds released, code 16, 20 uA of photocurrent, 0.4 pF + 0.1 pF on in, 100 fF on out.
* Tian's two-injection probe between out and fb breaks Rf and Cf together: vprobe injects a voltage
* (first sweep), iprobe a current (second sweep); baltrim/benchpost.py forms the loop gain and prints
* pm_deg, t0_db and fc_mhz.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/tia_core.sp
.param vdd=1.2 vref=0.65
.param pv=1 pi=0

vdd vdd 0 {vdd}
ibias vdd ibn 10u
cw_ibn ibn 0 20f
* awake: hold low, holdb high, through 1 kohm
vhold holdd 0 0
rhold holdd hold 1k
vholdb holdbd 0 {vdd}
rholdb holdbd holdb 1k
* code 16
vg4 g4d 0 {vdd}
rg4 g4d g4 1k
vg0 g0d 0 0
rg3 g0d g3 1k
rg2 g0d g2 1k
rg1 g0d g1 1k
rg0 g0d g0 1k
* vref through 50 ohm with 10 pF
vrs vrs 0 {vref}
rr vrs vref 50
cr vref 0 10p
* photodiode and pad
iin in 0 dc 20u
cpd in 0 0.4p
cpad in 0 0.1p

xc vdd 0 in vref out fb ibn hold holdb g4 g3 g2 g1 g0 tia_core
vprobe out fb dc 0 ac {pv}
iprobe 0 out dc 0 ac {pi}
cl out 0 100f

.control
set num_threads=1
save v(out) i(vprobe)
ac dec 40 100k 10g
let vr = real(v(out))
let vi = imag(v(out))
let ir = real(i(vprobe))
let ii = imag(i(vprobe))
wrdata probe1.txt vr vi ir ii
alterparam pv=0
alterparam pi=1
reset
ac dec 40 100k 10g
let vr = real(v(out))
let vi = imag(v(out))
let ir = real(i(vprobe))
let ii = imag(i(vprobe))
wrdata probe2.txt vr vi ir ii
.endc
.end
