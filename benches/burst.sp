* burst: the whole macro doing its job (rows function_typical, function)
* pd falls at 0 with a 100 ps edge; from 200 ns a 32-bit PRBS7 burst at 155.52 Mb/s, 0 / 20 uA with 2 ns
* edges, from the photodiode (0.4 pF + 0.1 pF pad); mid code 16; out loaded by the 100 fF post-amplifier.
* The post script (baltrim/benchpost.py) takes the delay on the first rising edge, samples out - vref at
* the bit centres and prints eye_pct, only if the mean '1' less the mean '0' is within 15 % of 20 uA x 5 kohm.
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
vpd pdd 0 pwl(0 {vdd} 0.1n 0)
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
* the burst, typed out by `python3 -m baltrim.prbs` (a test checks that this line is its output)
ip in 0 pwl(0.0000n 0u 200.0000n 0u 202.0000n 20u 245.0103n 20u 247.0103n 0u 283.5905n 0u 285.5905n 20u 290.0206n 20u 292.0206n 0u 322.1708n 0u 324.1708n 20u 335.0309n 20u 337.0309n 0u 360.7510n 0u 362.7510n 20u 367.1811n 20u 369.1811n 0u 373.6111n 0u 375.6111n 20u 380.0412n 20u 382.0412n 0u 399.3313n 0u 401.3313n 20u)
cpd in 0 0.4p
cpad in 0 0.1p
x1 vdd 0 in vref out pd g4 g3 g2 g1 g0 baltrim
xw1 0 out vref x1.xb.s2 x1.xb.sd x1.xc.n1 x1.xc.vrz x1.xc.x2.nd x1.xc.x4.c0 x1.xc.x4.c1 x1.xc.x4.c2 x1.xc.x4.c3 baltrim_wells
cl out 0 100f

.control
set num_threads=1
save v(out) v(vref)
tran 0.1n 430n 0 0.25n
wrdata burst.txt v(out) v(vref)
.endc
.end
