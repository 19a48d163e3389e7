Baltrim bias alone: start-up from the power-down state into the core (row bias_startup)
* The bias (the drawn one in a sign-off run) feeds the core's schematic: ibn through a 0 V ammeter into the
* core's ibn pin, hold and run straight into the core. The core awake as in the macro: fb joined to out,
* code 16 through 1 kohm, vref 0.65 V through 50 ohm with 10 pF, the photodiode's 0.4 pF + 0.1 pF on in
* (dark), 100 fF on out, the core's and the bias's drawn wells off vdd as their diodes. pd through 1 kohm,
* falling with a 100 ps edge at 20 ns.
* Start: the zero-current state that power-down leaves (as benches/startup.sp's from_off case): PMOS gates
* (vbp) and the resistors' ends at vdd, NMOS gates (vbnc, x) at vss, y high, hold high, run and ibn low;
* the pd decode as pd high sets it (pdb low, pdi high).
* bias_start.txt (time, pd, ibn in A) is read by baltrim/benchpost.py, which prints startup_ns: from pd's
* 50 % point until ibn stays within 1 % of its value at the end (2.02 us), only when that value lies within
* 20 % of the design current at the corner and the run's operating point did not fall back to a transient.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/tia_core.sp
.include ../spice/stage1.sp
.include ../spice/stage2.sp
.include ../spice/replica.sp
.include ../spice/feedback.sp
.include ../spice/bias.sp
* the drawn n-wells off vdd (layout/wells.py, make gds): the core's on the schematic core's nets, the bias's
* (mp2's on s2, md2's on sd) on the bias's, by the schematic's names, which the tool maps to the extraction's
.include ../build/gds/tia_core_wells.sp
.include ../build/gds/bias_wells.sp
.param vdd=1.2 vref=0.65

vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rpd pdsrc pd 1k
xb vdd 0 pd ibn hold run bias
xwb 0 xb.s2 xb.sd bias_wells
vam ibn ibnc 0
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
* photodiode and pad, dark
cpd in 0 0.4p
cpad in 0 0.1p
xc vdd 0 in vref out out ibnc hold run g4 g3 g2 g1 g0 tia_core
xw 0 out xc.n1 vref xc.vrz xc.x2.nd xc.x4.c0 xc.x4.c1 xc.x4.c2 xc.x4.c3 tia_core_wells
cl out 0 100f

.ic v(xb.pdb)=0 v(xb.pdi)={vdd} v(xb.vbp)={vdd} v(xb.s2)={vdd} v(xb.sd)={vdd} v(xb.vbnc)=0
.ic v(xb.x)=0 v(xb.y)={vdd} v(xb.yb)=0 v(xb.nh)=0 v(hold)={vdd} v(run)=0 v(ibn)=0

.control
set num_threads=1
save v(pd) i(vam)
tran 0.05n 2.02u
wrdata bias_start.txt v(pd) i(vam)
.endc
.end
