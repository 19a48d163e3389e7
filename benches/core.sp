* core: loop phase margin of tia_core alone (row core_phase_margin)
* ibn from the bias block (spice/bias.sp, a schematic here: signoff/tia_core.toml holds the core alone) at
* the corner, pd low so that the bias runs and its ready detector has released the holds; code 16, 20 uA of
* photocurrent, 0.4 pF + 0.1 pF on in, 100 fF on out, and the drawn wells off vdd that the extraction
* leaves out.
* Tian's two-injection probe between out and fb breaks Rf and Cf together: vprobe injects a voltage
* (first sweep), iprobe a current (second sweep); baltrim/benchpost.py forms the loop gain and prints
* pm_deg, t0_db and fc_mhz, and ibn_ua (the bias's current at the operating point).
* The wells: one ddnwpsub a well from build/gds/tia_core_wells.sp, at the drawn core's nets (the tool maps
* the schematic's names below to the extraction's). A --schematic run puts the same diodes on the same nets
* of the schematic, which has no well junction either, so that the two runs differ only by the wiring.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/tia_core.sp
.include ../spice/bias.sp
* The drawn n-wells off vdd that the extraction leaves out: the kit's well-to-substrate diode on each
* well net of each copy of tia_core (layout/wells.py writes the file in make gds; it must exist).
.include ../build/gds/tia_core_wells.sp
.param vdd=1.2 vref=0.65
.param pv=1 pi=0

vdd vdd 0 {vdd}
* the bias, awake (pd low through 1 kohm), its ibn through a 0 V ammeter; on ibn, hold and run the drawn
* bias's own wiring and the wires between the blocks: the whole macro's extraction less the core's own
* (2026-12-26)
vpd pdd 0 0
rpd pdd pd 1k
xb vdd 0 pd ibn hold run bias
vibn ibn ibnc 0
cw_ibn ibn 0 23f
cw_hold hold 0 50f
cw_run run 0 35f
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

xc vdd 0 in vref out fb ibnc hold run g4 g3 g2 g1 g0 tia_core
xw 0 fb xc.n1 vref xc.vrz xc.x2.nd xc.x4.c0 xc.x4.c1 xc.x4.c2 xc.x4.c3 tia_core_wells
vprobe out fb dc 0 ac {pv}
iprobe 0 out dc 0 ac {pi}
cl out 0 100f

.control
set num_threads=1
save v(out) i(vprobe) i(vibn) v(hold)
op
let ibn_ua = i(vibn)*1e6
let hold_v = v(hold)
echo "ibn_ua = $&ibn_ua"
echo "op: hold $&hold_v V"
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
