Baltrim openloop: stage1 + stage2 + replica, open-loop gain from inn to out
* The amplifier with its loads as in the macro: 0.4 pF photodiode + 0.1 pF pad on inn, 100 fF post-amplifier
* + 0.3 pF (the feedback network's estimated load) on out, inp on vref through 50 ohm with 10 pF.
* DC: out joined to inn through a large inductor (unity feedback at DC, the TIA's no-light point);
* AC: inn driven through a large capacitor, so a = -v(out)/v(inn) is the open-loop gain.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vref=0.65
.include ../spice/stage1.sp
.include ../spice/stage2.sp
.include ../spice/replica.sp

vdd vdd 0 {vdd}
* ammeters: stage1, stage2, replica
vs1 vdd vdd1 0
vs2 vdd vdd2 0
vsr vdd vddr 0
* vref: 0.65 V through 50 ohm with 10 pF
vref vref0 0 {vref}
rref vref0 vref 50
cref vref 0 10p
* the core's vbn diode with the bias's 10 uA
ibn vdd vbn 10u
xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
* holds released (awake); run high (holdb's level)
vhold hold 0 0
vholdb holdb 0 {vdd}
* photodiode and pad on inn; post-amplifier and feedback estimate on out
cpd in 0 0.4p
cpad in 0 0.1p
cpa out 0 100f
cfb out 0 0.3p
* DC feedback through a large inductor; AC drive through a large capacitor
lfb out in 1e9
vac vac 0 dc 0 ac 1
cac vac in 1

xs1 vdd1 0 vref in n1 vbn hold holdb holdb stage1
xs2 vdd2 0 n1 out vbn vrz vref hold holdb holdb stage2
xrep vddr 0 vbn vrz holdb replica

.control
set num_threads=1
op
let vn1 = v(n1)
let vvrz = v(vrz)
let vout = v(out)
let gm1 = @n.xs1.xm2.nsg13_lv_nmos[gm]
let gm6 = @n.xs2.xm6.nsg13_lv_pmos[gm]
set vn1 = "$&vn1"
set vvrz = "$&vvrz"
set vout = "$&vout"
set gm1 = "$&gm1"
set gm6 = "$&gm6"
ac dec 50 1k 20g
* sentinels: a .meas that fails leaves these, and the figures are then not printed
let a0 = -1
let gbw = -1
let phgb = 0
let f135 = -1
let a = -v(out)/v(in)
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac a0 find adb at=1k
meas ac gbw when adb=0
meas ac phgb find aph when adb=0
meas ac f135 when aph=-135
let pm = 180 + phgb
let gbw_mhz = gbw/1e6
let p2_mhz = f135/1e6
set a0 = "$&a0"
set gbwm = "$&gbw_mhz"
set pm = "$&pm"
set p2m = "$&p2_mhz"
* input-referred voltage noise: white level at 10 MHz and the flicker corner (where the density is
* sqrt(2) x the white level)
noise v(out) vac dec 20 1k 100meg
setplot noise1
let en = inoise_spectrum
let fr = frequency
* 10 MHz is point 80 (20 a decade from 1 kHz)
let en10 = en[80]
let en2r = (en/en10)^2
let k = 0
let fc = 0
while k lt 80
  if (en2r[k] lt 2) and (fc eq 0)
    let fc = fr[k]
  end
  let k = k + 1
end
let en_nv = en10*1e9
let fc_khz = fc/1e3
set en_nv = "$&en_nv"
set fc_khz = "$&fc_khz"
* idle currents from a transient at the same point
tran 0.1n 20n
meas tran i1 avg i(vs1) from=10n to=20n
meas tran i2 avg i(vs2) from=10n to=20n
meas tran ir avg i(vsr) from=10n to=20n
let i1u = i1*1e6
let i2u = i2*1e6
let iru = ir*1e6
let gm1ms = $gm1*1e3
let gm6ms = $gm6*1e3
echo "op: n1 $vn1 V, vrz $vvrz V, out $vout V, stage1 $&i1u uA, stage2 $&i2u uA, replica $&iru uA, gm1 $&gm1ms mS, gm6 $&gm6ms mS"
* alive: each stage's current within 50 to 150 % of design, out at vref within 50 mV, gain above 20 dB
let alive = (i1u gt 35) and (i1u lt 105) and (i2u gt 275) and (i2u lt 825) and (abs($vout - 0.65) lt 0.05) and ($a0 gt 20) and ($gbwm gt 0)
if alive
  echo "a0_db = $a0"
  echo "gbw_mhz = $gbwm"
  echo "pm_unity_deg = $pm"
  if $p2m gt 0
    echo "f135_mhz = $p2m"
  end
  echo "en_nv = $en_nv"
  if $fc_khz gt 0
    echo "flicker_corner_khz = $fc_khz"
  end
else
  echo "not alive: no figures"
end
.endc
.end
