Baltrim bias: supply current awake and asleep, and the hold outputs across a sleep and a wake
* One bias with its ibn into the core's NMOS diode (as in tia_core) through a 0 V ammeter, about 20 fF of
* wire on ibn, 100 fF on hold and on run (the gates of the holds and of the footers that run drives). pd is driven through 1 kOhm with
* 100 ps edges: low (awake) to 2 us, high (asleep) from 2 us to 4 us, low again from 4 us (a wake).
* Figures (all from the transient):
*   idd_awake_ua: mean supply current over 1.8 to 2 us, the bias and its ibn (printed only when ibn at 2 us
*     is 5 to 20 uA, i.e. the bias is running);
*   idd_asleep_ua: mean supply current over 3.8 to 4 us, 2 us after pd rose;
*   ibn_asleep_na: ibn then;  hold_asleep, run_asleep: the outputs then, in V;
*   wake_hold_ns: from pd's 50 % fall at 4 us to hold's 50 % fall; wake_hold_pct: ibn then, % of ibn at 6 us.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vref=0.65
.include ../spice/bias.sp

vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 0 2u 0 2.0001u {vdd} 4u {vdd} 4.0001u 0)
rpd pdsrc pd 1k
xb vdd 0 pd ibn hold run bias
vam ibn ibl 0
xmbn ibl ibl 0 0 sg13_lv_nmos w=2u l=1u ng=1
cw ibn 0 20f
ch hold 0 100f
chb run 0 100f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) i(vdd) i(vam) v(pd) v(pdsrc) v(hold) v(run)
tran 0.05n 6u
meas tran ia find i(vam) at=2u
meas tran iw find i(vam) at=6u
meas tran idda avg i(vdd) from=1.8u to=2u
meas tran idds avg i(vdd) from=3.8u to=4u
meas tran ias find i(vam) at=4u
meas tran has find v(hold) at=4u
meas tran hbs find v(run) at=4u
let ok = (ia ge 5u) and (ia le 20u)
if ok
  let x = -idda*1e6
  echo idd_awake_ua = $&x
end
let x = -idds*1e6
echo idd_asleep_ua = $&x
let x = ias*1e9
echo ibn_asleep_na = $&x
echo hold_asleep = $&has
echo run_asleep = $&hbs
let okw = (iw ge 5u) and (iw le 20u)
if okw
  let hn = v(hold)/v(vdd)
  let pn = v(pdsrc)/v(vdd)
  let n = length(time)
  if vecmax(hn) > 0.5
    if hn[n-1] < 0.5
      meas tran tpd when pn=0.5 fall=1
      meas tran th when hn=0.5 fall=last
      if th > tpd
        meas tran ih find i(vam) at=th
        let x = (th - tpd)*1e9
        echo wake_hold_ns = $&x
        let x = 100*ih/iw
        echo wake_hold_pct = $&x
      end
    end
  end
end
.endc
.end
