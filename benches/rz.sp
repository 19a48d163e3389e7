Baltrim rz: nulling device resistance x gm6 from stage2 + replica at the operating point
* Finding R1 of the design review: Mz's channel resistance times gm6 (target 1 +- 0.2) at each corner.
* n1 is set by a DC servo (bench) so that M6 carries M7's current with out held at vref; the servo reaches
* n1 through a large inductor, so AC sees n1 driven only by the test source.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 vref=0.65
.include ../spice/stage2.sp
.include ../spice/replica.sp

vdd vdd 0 {vdd}
* separate supply ammeters: stage2 (M6) and replica
vs2 vdd vdd2 0
vsr vdd vddr 0
vref vref 0 {vref}
* the core's vbn diode with the bias's 10 uA
ibn vdd vbn 10u
xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1
* holds released (awake)
vhold hold 0 0
vholdb holdb 0 {vdd}
* out held at vref by a bench source (ammeter vout): the loop's DC point with no light
vout out 0 {vref}
* DC servo: n1s = vdd/2 + (vdd/2) tanh(2e5 x current into out's source), clamped within the rails. More
* current into vout (M6 too strong) raises n1s; an inductor passes it to n1 at DC only.
bservo n1s0 0 v = {vdd/2} + {vdd/2}*tanh(2e5*i(vout))
lservo n1s0 n1 1k
* AC test: gate drive of M6 through a large capacitor (gm6 run), or current into x (Rz run)
vac vac 0 dc 0 ac 1
cac vac n1 1
* (xs2.x is the Mz-Cc node inside stage2, reached by its flattened name)
iac 0 xs2.x dc 0 ac 0

xs2 vdd2 0 n1 out vbn vrz vref hold holdb stage2
xrep vddr 0 vbn vrz holdb replica

.control
set num_threads=1
op
let vsup = v(vdd)
let vn1 = v(n1)
let vvrz = v(vrz)
let iout = i(vout)
let irep = i(vsr)
set vsup = "$&vsup"
set vn1 = "$&vn1"
set vvrz = "$&vvrz"
set iout = "$&iout"
set irep = "$&irep"
* gm6: AC current into vout per volt on n1, at 10 kHz (Cc's path is open there)
ac lin 1 10k 10k
let gm6 = mag(i(vout))/mag(v(n1))
set gm6 = "$&gm6"
* Rz: AC current into x with n1 held by the large capacitor to the (zeroed) test source
alter vac ac=0
alter iac ac=1
ac lin 1 10k 10k
let rz = mag(v(xs2.x)-v(n1))
set rz = "$&rz"
* M6's current from a short transient at the same point (idle currents never from .op)
tran 0.1n 20n
let i6t = 0
meas tran i6t avg i(vs2) from=10n to=20n
let i6u = i6t*1e6
let rzg = $rz*$gm6
let gm6ms = $gm6*1e3
let irepu = $irep*1e6
echo "op: supply $vsup V, n1 $vn1 V, vrz $vvrz V, M6 $&i6u uA, replica $&irepu uA, servo error $iout A, gm6 $&gm6ms mS, Rz $rz ohm"
* alive: M6's current 50 to 150 % of 550 uA, servo converged (out's current under 1 % of it),
* vrz between vss and n1
let alive = (i6u gt 275) and (i6u lt 825) and (abs($iout) lt 5.5e-6) and ($vvrz gt 0) and ($vvrz lt $vn1)
if alive
  echo "rz_gm6 = $&rzg"
else
  echo "not alive: no figures"
end
.endc
.end
