Baltrim bias characterisation: K' of the core PMOS pair and the core resistor at one corner
* Supplies the figures typed into baltrim/bias_design.py. The pair is the bias core's own: a unit
* (w=2u l=1u ng=1) and a K = 4 device (w=8u l=1u ng=4), each a diode from vdd with its n-well on its source,
* at the same current I. K'fit = 2 I (1 - 1/sqrt(K))^2 / ((W/L) dV^2), with dV = VSG(unit) - VSG(K): the K'
* for which the square-law constant-gm equation gives the pair's own voltage difference at that current
* density and length. Rs (w=0.5u l=53u) is measured with 0.14 V across it, about its drop in the core.
* Corner runs switch the .lib sections and add .temp; this file carries the typical ones.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 vref=0.65
vdd vdd 0 {vdd}
* pairs at 3, 4, 5, 6.5 and 8 uA (the core's branch current moves about +-30 % over the corners)
i1a a1 0 3u
i1b b1 0 3u
xu1 a1 a1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xk1 b1 b1 vdd vdd sg13_lv_pmos w=8u l=1u ng=4
i2a a2 0 4u
i2b b2 0 4u
xu2 a2 a2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xk2 b2 b2 vdd vdd sg13_lv_pmos w=8u l=1u ng=4
i3a a3 0 5u
i3b b3 0 5u
xu3 a3 a3 vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xk3 b3 b3 vdd vdd sg13_lv_pmos w=8u l=1u ng=4
i4a a4 0 6.5u
i4b b4 0 6.5u
xu4 a4 a4 vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xk4 b4 b4 vdd vdd sg13_lv_pmos w=8u l=1u ng=4
i5a a5 0 8u
i5b b5 0 8u
xu5 a5 a5 vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xk5 b5 b5 vdd vdd sg13_lv_pmos w=8u l=1u ng=4
vr vr 0 0.14
xrs vr rr 0 rppd w=0.5u l=53u b=0
vra rr 0 0
.control
set num_threads=1
op
let c = 2*0.25/2
let kp1 = c*3u/(v(b1)-v(a1))^2
let kp2 = c*4u/(v(b2)-v(a2))^2
let kp3 = c*5u/(v(b3)-v(a3))^2
let kp4 = c*6.5u/(v(b4)-v(a4))^2
let kp5 = c*8u/(v(b5)-v(a5))^2
let rs = 0.14/i(vra)
let rsh = rs/(53/0.5)
echo kp_3u = $&kp1
echo kp_4u = $&kp2
echo kp_5u = $&kp3
echo kp_6u5 = $&kp4
echo kp_8u = $&kp5
echo rs_ohm = $&rs
echo rsh_eff = $&rsh
.endc
.end
