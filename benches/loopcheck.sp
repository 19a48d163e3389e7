* loopcheck: the loop-gain probe against a separate open-loop run (design review R2)
* Two copies of the macro with its loop opened at the feedback network (baltrim_probe: baltrim/probe.py) at
* code 16, 20 uA of photocurrent, in one AC analysis at 100 kHz:
*   p: Tian's two-injection probe between out and fb (voltage injection, then current injection), which
*      breaks Rf and Cf together: t_probe_db.
*   o: the loop opened for AC by a 1 kH inductor from out to fb (closed at DC), fb driven through 1 F:
*      the open-loop gain times the feedback factor is v(out)/v(fb): t_open_db.
* At 100 kHz the input node is capacitive (0.5 pF is 3 Mohm), so the feedback network barely loads out,
* and the two must agree; t_diff_db is the difference.
* Run by baltrim/probedeck.py (command bench loopcheck), which puts the corner's models and parameters and
* the macro's netlist, with its drawn wells and baltrim_probe, before these lines.
.param pv=1 pi=0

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

* copy p: the probe
vrsp vrsp 0 {vref}
rrp vrsp vref_p 50
crp vref_p 0 10p
ipp in_p 0 dc 20u
cpdp in_p 0 0.4p
cpap in_p 0 0.1p
xp vdd 0 in_p vref_p out_p pd g4 g3 g2 g1 g0 fb_p baltrim_probe
vprobe out_p fb_p dc 0 ac {pv}
iprobe 0 out_p dc 0 ac {pi}
clp out_p 0 100f

* copy o: opened by an inductor
vrso vrso 0 {vref}
rro vrso vref_o 50
cro vref_o 0 10p
ipo in_o 0 dc 20u
cpdo in_o 0 0.4p
cpao in_o 0 0.1p
xo vdd 0 in_o vref_o out_o pd g4 g3 g2 g1 g0 fb_o baltrim_probe
lbreak out_o fb_o 1k
cdrive fb_o drv 1
vdrive drv 0 dc 0 ac {pv}
clo out_o 0 100f

.control
set num_threads=1
ac lin 1 100k 100k
let vx1 = v(out_p)
let ii1 = i(vprobe)
let topen = mag(v(out_o)/v(fb_o))
alterparam pv=0
alterparam pi=1
reset
ac lin 1 100k 100k
let vx2 = v(out_p)
let ii2 = i(vprobe)
let tp = mag(-1/(1-1/(2*(ac1.ii1*vx2-ac1.vx1*ii2)+ac1.vx1+ii2)))
let tpdb = 20*log10(tp)
let todb = 20*log10(ac1.topen)
let diff = abs(tpdb - todb)
echo "t_probe_db = $&tpdb"
echo "t_open_db = $&todb"
if (tpdb gt 20) & (todb gt 20)
  echo "t_diff_db = $&diff"
else
  echo "loopcheck: a loop gain under 20 dB at 100 kHz: the amplifier is not alive; no figure"
end
.endc
.end
