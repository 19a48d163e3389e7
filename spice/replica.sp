* replica: bias of the nulling device Mz in stage2.sp (the textbook nulling-resistor scheme).
* Ports: vdd vss vbn vrz run (run low = asleep; high from pd's fall).
* M6r, one finger of M6 at M6's current density (50 uA, as each of M6's 13 fingers at 650 uA), sets
* n1r = vdd - VSG6, n1's DC level. Mzr, of Mz's type, L, finger and well connection, is diode-connected
* from n1r and sunk from vbn, so vrz = n1r - VSG(Mzr) and Mz (source at n1) has Mzr's VSG: Mz's channel
* conductance at VDS = 0 is about n x gm of Mzr times the finger ratio, and tracks gm6 while the sink Mb
* stays saturated (vrz above about 0.12 V). Budget 50 uA.
* Headroom: vdd >= VSG6 + VSG(Mzr) + VDS,sat(Mb). At 1.08 V on the slow process vrz falls to 0.01 to
* 0.04 V, Mb leaves saturation and Rz rises to 3 to 15 x 1/gm6 (benches/rz.sp).
* Asleep: the footer Mft cuts both sinks, Mpu pulls vrz and Mpr pulls n1r to vdd (Mz open; Mzr's source,
* well and drain all at vdd, so no junction forward-biases). From pd's fall (run high) the replica starts
* with the bias, before the release, so that vrz and n1r are at their levels when the loop closes.
.subckt replica vdd vss vbn vrz run
* M6r: one 12 um finger of M6 (w=156u ng=13), L = 0.13 um, source and n-well on vdd as M6's.
xm6r n1r n1r vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1
* Ma: sinks the rest of M6r's 50 uA at n1r, Ia = 30 uA (3 units of the vbn diode).
xma n1r vbn sf vss sg13_lv_nmos w=6u l=1u ng=3
* Mzr: diode of Mz's type: one 2 um finger of Mz (L = 0.13 um) at Iz = 20 uA (10 uA/um, moderate
* inversion: the largest VSG that still leaves the sink Mb about 0.13 V at tt). n-well tied to its own
* source n1r, as Mz's is to n1.
xmzr vrz vrz n1r n1r sg13_lv_pmos w=2u l=0.13u ng=1
* Mb: Mzr's current Iz = 20 uA (2 units).
xmb vrz vbn sf vss sg13_lv_nmos w=4u l=1u ng=2
* Mft: shared footer of Ma and Mb, gate run: about 2 mV at 50 uA awake (both sinks shift alike, about
* 2 % in current); off asleep, where the unit's own off-state leakage (about 25 nA per unit at ff_hot,
* l = 1 um) would otherwise flow from vrz and n1r.
xmft sf run vss vss sg13_lv_nmos w=16u l=0.13u ng=2
* Mpu, Mpr: vrz and n1r to vdd while asleep.
xmpu vrz run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpr n1r run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends replica
