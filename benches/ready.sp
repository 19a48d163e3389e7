Baltrim ready: the bias's ready detector, settled awake (row ready_margin, design review R10)
* One bias with its ibn into the core's NMOS diode through a 0 V ammeter, 20 fF of wire on ibn, 100 fF on
* hold and on run (the gates of the holds and of the footers that run drives); pd falls at 0.1 us through 1 kohm with a 100 ps edge.
*   ready_y_pct: the detector's output y at 1.1 us, in % of vdd; yb's threshold lies near 50 %, so this is
*     the detector's margin. Printed only when ibn at 1.1 us is 5 to 20 uA (the bias is running).
*   ready_hold_ns: from pd's 50 % fall to hold's 50 % fall; ready_hold_pct: ibn then, in % of ibn at 1.1 us.
*   ibn_ua: the bias's output current at 1.1 us (its spread over mismatch samples).
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vref=0.65
.include ../spice/bias.sp

vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 0.1u {vdd} 0.1001u 0)
rpd pdsrc pd 1k
xb vdd 0 pd ibn hold run bias
vam ibn ibl 0
xmbn ibl ibl 0 0 sg13_lv_nmos w=2u l=1u ng=1
cw ibn 0 20f
ch hold 0 100f
chb run 0 100f

.control
set num_threads=1
save v(vdd) i(vam) v(pdsrc) v(hold) v(xb.y)
tran 0.1n 1.1u
meas tran ifin find i(vam) at=1.1u
meas tran yfin find v(xb.y) at=1.1u
let x = ifin*1e6
echo "ibn_ua = $&x"
let alive = (ifin ge 5u) and (ifin le 20u)
if alive
  let x = 100*yfin/v(vdd)[0]
  echo "ready_y_pct = $&x"
  let hn = v(hold)/v(vdd)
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
