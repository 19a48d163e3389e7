Baltrim rz_nmos: headroom of an NMOS nulling device, slow process at 1.08 V and 0 C
* An NMOS Mz between n1 and x would need its gate vrz at n1 + VGS, with VGS that of a replica NMOS diode
* of Mz's finger (2 um x 0.13 um) at its bias current, source at n1's level, body on vss (no isolated
* well). This deck prints that VGS at 10 and 20 uA with the source at 0.49 V, n1's level at ss_cold, and
* the VSG of the present PMOS replica diode for comparison. Run by hand from benches/:
*   PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice ngspice -b rz_nmos.sp
.lib cornerMOSlv.lib mos_ss
.temp 0
.param vdd=1.08 vn1=0.49

vdd vdd 0 {vdd}
vs s 0 {vn1}
* NMOS diodes, source at n1's level
i10 0 d10 10u
xn10 d10 d10 s 0 sg13_lv_nmos w=2u l=0.13u ng=1
i20 0 d20 20u
xn20 d20 d20 s 0 sg13_lv_nmos w=2u l=0.13u ng=1
* the PMOS replica diode (Mzr) at 20 uA with its source and well on the supply, for comparison
xp sp sp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
ip sp 0 20u

.control
set num_threads=1
op
let vgs10 = v(d10) - v(s)
let vgs20 = v(d20) - v(s)
let vrz20 = v(d20)
let vsgp = v(vdd) - v(sp)
echo "nmos_vgs_10u_v = $&vgs10"
echo "nmos_vgs_20u_v = $&vgs20"
echo "nmos_vrz_20u_v = $&vrz20"
echo "pmos_vsg_20u_v = $&vsgp"
.endc
.end
