* wake: power-down pin falling to the output settled, with the light already on (rows wake, wake_fast)
* Three copies of the whole macro in one transient, each with its own photodiode and vref source:
*   a: 20 uA, vref through 50 ohm with 10 pF (the specification's bench reference) -> wake_ns
*   b: 60 uA, same reference -> wake60_ns (printed, review R7)
*   c: 20 uA, vref through 1 kohm with 100 pF (a slower reference that a user may have) -> wake_hiz_ns
* The light flows from t = 0; pd falls at 1 us with a 100 ps edge. At 3.2 us each input current steps up
* by 10 % so that the post script (baltrim/benchpost.py) can measure the transimpedance in the same run
* and check that the settled signal is the one the transimpedance predicts (review R9).
* Asleep the input is held on vref, so the vref pin sources the light; vref60_peak_ua and vref_hiz_sag_mv
* give the pin's peak current at 60 uA and the sag of the 1 kohm reference for the pin list.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include macro.inc
.param vdd=1.2 vref=0.65

vdd vdd 0 {vdd}
* pd and the trim code (mid code 16) through 1 kohm with 100 ps edges
vpd pdd 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
rpd pdd pd 1k
vg4 g4d 0 {vdd}
rg4 g4d g4 1k
vg0 g0d 0 0
rg3 g0d g3 1k
rg2 g0d g2 1k
rg1 g0d g1 1k
rg0 g0d g0 1k

* copy a
vra vrs_a 0 {vref}
rra vrs_a vref_a 50
cra vref_a 0 10p
ipa in_a 0 pwl(0 0 2n 20u 3.2u 20u 3.202u 22u)
cpda in_a 0 0.4p       $ photodiode
cpaa in_a 0 0.1p       $ pad
xa vdd 0 in_a vref_a out_a pd g4 g3 g2 g1 g0 baltrim
cla out_a 0 100f       $ post-amplifier

* copy b
vrb vrs_b 0 {vref}
rrb vrs_b vref_b 50
crb vref_b 0 10p
ipb in_b 0 pwl(0 0 2n 60u 3.2u 60u 3.202u 66u)
cpdb in_b 0 0.4p
cpab in_b 0 0.1p
xb vdd 0 in_b vref_b out_b pd g4 g3 g2 g1 g0 baltrim
clb out_b 0 100f

* copy c
vrc vrs_c 0 {vref}
rrc vrs_c vref_c 1k
crc vref_c 0 100p
ipc in_c 0 pwl(0 0 2n 20u 3.2u 20u 3.202u 22u)
cpdc in_c 0 0.4p
cpac in_c 0 0.1p
xc vdd 0 in_c vref_c out_c pd g4 g3 g2 g1 g0 baltrim
clc out_c 0 100f

.control
set num_threads=1
save v(pd) v(out_a) v(vref_a) v(out_b) v(vref_b) v(out_c) v(vref_c) v(vrs_c) i(vrb)
tran 0.2n 3.6u 0 0.5n
* The vref pin (printed for the pin list, no row): the greatest current that copy b's 60 uA draws out of
* its vref source from pd falling to the light's step, and the lowest that copy c's 1 kohm, 100 pF reference
* falls below its source over that time (20 mV of it is the light through 1 kohm, held on vref asleep).
meas tran vrefb_min min i(vrb) from=1u to=3.2u
meas tran vrefc_min min v(vref_c) from=1u to=3.2u
meas tran vrefc_set avg v(vrs_c) from=1u to=3.2u
let vref60_peak_ua = -1e6*vrefb_min
let vref_hiz_sag_mv = 1e3*(vrefc_set - vrefc_min)
echo "vref60_peak_ua = $&vref60_peak_ua"
echo "vref_hiz_sag_mv = $&vref_hiz_sag_mv"
wrdata wake.txt v(pd) v(out_a) v(vref_a) v(out_b) v(vref_b) v(out_c) v(vref_c)
.endc
.end
