* replica: bias of the nulling device Mz in stage2.sp (the textbook nulling-resistor scheme).
* Ports: vdd vss vbn vrz run (run low = asleep; high from pd's fall).
* M6r, one finger of M6 at M6's current density (50 uA), sets n1r = vdd - VSG6 with its n-well on vdd.
* M6 has its well on n1 (stage2.sp), so n1 sits above n1r by the step dVB that M6's forward body bias
* takes off its VSG (0.07 to 0.08 V). Mzr, of Mz's type, L, finger and well connection, is diode-connected
* from n1r and sunk from vbn, so vrz = n1r - VSG(Mzr) and Mz (source at n1) has VSG(Mzr) + dVB: the step
* is largest at the slow corners, where Mz needs the most drive, and takes no headroom from the replica
* (vdd >= VSG6 + VSG(Mzr) + VDS(Mb)). Budget 50 uA. History: doc/design-notes.md, Amplifier stages.
* Asleep: the footer Mft cuts both sinks, Mpu pulls vrz and Mpr pulls n1r to vdd (Mz open; Mzr's source,
* well and drain all at vdd, so no junction forward-biases). From pd's fall (run high) the replica starts
* with the bias, before the release, so that vrz and n1r are at their levels when the loop closes.
.subckt replica vdd vss vbn vrz run
* M6r: one 12 um finger of M6 (w=156u ng=13), L = 0.13 um, source and n-well on vdd (M6's well is on n1).
xm6r n1r n1r vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1
* Ma: sinks the rest of M6r's 50 uA at n1r, Ia = 20 uA (2 units of the vbn diode).
xma n1r vbn sf vss sg13_lv_nmos w=4u l=1u ng=2
* Mzr: diode of Mz's type: 15 fingers of Mz's 2 um at Iz = 30 uA (1 uA/um, weak to moderate inversion,
* where Mz's conductance follows Iz/UT as gm6 follows I6/(n UT)). n-well on vrz, its own gate, as Mz's.
* Iz also slews vrz from vdd onto Mz's gate at wake.
xmzr vrz vrz n1r vrz sg13_lv_pmos w=30u l=0.13u ng=15
* Mb: Mzr's current Iz = 30 uA (3 units).
xmb vrz vbn sf vss sg13_lv_nmos w=6u l=1u ng=3
* Mft: shared footer of Ma and Mb, gate run: about 2 mV awake (both sinks shift alike); off asleep, where
* the units' leakage (about 25 nA a unit at ff_hot) would flow from vrz and n1r.
xmft sf run vss vss sg13_lv_nmos w=16u l=0.13u ng=2
* Mpu, Mpr: vrz and n1r to vdd while asleep.
xmpu vrz run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpr n1r run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends replica
