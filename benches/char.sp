* char: square-law parameters of sg13_lv devices for the two-stage Miller procedure (baltrim/sizing.py)
* Each device is a 10 um wide transistor at L = 0.5 um. K' is read from the slope of sqrt(Id) against
* VGS (or VSG) between 0.55 and 0.75 V, VT from that line's intercept, lambda from the drain conductance
* between |VDS| = 0.4 and 0.6 V at |VGS| = 0.65 V. Figures in uA/V2, V and 1/V. Run: make char.
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2 vref=0.65
vdn dn 0 0.5
vgn gn 0 0.6
xmn dn gn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
vdp dp 0 0.7
vgp gp 0 0.6
vsp sp 0 1.2
xmp dp gp sp sp sg13_lv_pmos w=10u l=0.5u ng=2
.control
set num_threads=1
let wl = 10/0.5
dc vgn 0.55 0.75 0.2
let s = sqrt(-i(vdn))
let k = 2e6*((s[1]-s[0])/0.2)^2/wl
let vt = 0.55 - s[0]/((s[1]-s[0])/0.2)
echo "kn_ua = $&k"
echo "vtn_v = $&vt"
dc vgp 0.65 0.45 -0.2
let s = sqrt(i(vdp))
let k = 2e6*((s[1]-s[0])/0.2)^2/wl
let vt = 0.55 - s[0]/((s[1]-s[0])/0.2)
echo "kp_ua = $&k"
echo "vtp_v = $&vt"
alter vgn dc = 0.65
dc vdn 0.4 0.6 0.2
let lam = (i(vdn)[1]-i(vdn)[0])/0.2/i(vdn)[0]
echo "lambda_n = $&lam"
alter vgp dc = 0.55
dc vdp 0.8 0.6 -0.2
let lam = (i(vdp)[1]-i(vdp)[0])/0.2/i(vdp)[0]
echo "lambda_p = $&lam"
.endc
.end
