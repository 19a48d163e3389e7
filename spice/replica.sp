* replica: bias of the nulling device Mz in stage2.sp (the textbook nulling-resistor scheme).
* Ports: vdd vss vbn vrz holdb (holdb low = asleep or bias not yet ready).
* M6r, one finger of M6 at M6's current density (50 uA, as each of M6's 13 fingers at 650 uA), sets
* n1r = vdd - VSG6, n1's DC level. Mzr, of Mz's type, L, finger and well connection, is diode-connected
* from n1r and sunk from vbn, so vrz = n1r - VSG(Mzr) and Mz (source at n1) has Mzr's VSG: Mz's channel
* conductance at VDS = 0 is about n x gm of Mzr times the finger ratio, and tracks gm6 while the sink Mb
* stays saturated (vrz above about 0.12 V). Budget 50 uA.
* Headroom: vdd >= VSG6 + VSG(Mzr) + VDS,sat(Mb). Mzr and Mz have their n-wells on vrz, their own gate
* (forward body bias, at most their VSG): at ss, 0 C that takes 0.09 V off Mzr's VSG at 10 uA/um (0.56
* against 0.65 V). At 1.08 V on the slow process vrz still falls to 0.04 to 0.09 V and Rz is 1.8 to 3.4 x
* 1/gm6 (benches/rz.sp; doc/attempts/rz_tracking_analysis.md).
* Asleep: the footer Mft cuts both sinks (no current, no fight while the bias starts), Mpu pulls vrz and
* Mpr pulls n1r to vdd (Mz open; Mzr's source, well and drain all at vdd, so no junction forward-biases).
.subckt replica vdd vss vbn vrz holdb
* M6r: one 12 um finger of M6 (w=156u ng=13), L = 0.13 um, source and n-well on vdd as M6's.
xm6r n1r n1r vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1
* Ma: sinks the rest of M6r's 50 uA at n1r, Ia = 30 uA (3 units of the vbn diode).
xma n1r vbn sf vss sg13_lv_nmos w=6u l=1u ng=3
* Mzr: diode of Mz's type: one 2 um finger of Mz (L = 0.13 um) at Iz = 20 uA (10 uA/um, moderate
* inversion). n-well on vrz, as Mz's, so that both see the same forward body bias.
xmzr vrz vrz n1r vrz sg13_lv_pmos w=2u l=0.13u ng=1
* Mb: Mzr's current Iz = 20 uA (2 units).
xmb vrz vbn sf vss sg13_lv_nmos w=4u l=1u ng=2
* Mft: shared footer of Ma and Mb, gate holdb: about 2 mV at 50 uA awake (both sinks shift alike, about
* 2 % in current); off asleep, where the unit's own off-state leakage (about 25 nA per unit at ff_hot,
* l = 1 um) would otherwise flow from vrz and n1r.
xmft sf holdb vss vss sg13_lv_nmos w=16u l=0.13u ng=2
* Mpu, Mpr: vrz and n1r to vdd while asleep.
xmpu vrz holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpr n1r holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends replica
