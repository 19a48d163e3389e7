* stage2: PMOS common-source second stage of the Baltrim amplifier, with its Miller network and holds.
* Ports: vdd vss n1 (stage1's output, M6's gate) out vbn (NMOS bias, 10 uA unit diode) vrz (gate of the
* nulling device, from replica.sp) vref hold holdb (hold high = asleep or not yet released; holdb its
* complement) run (high from pd's fall: the sinks run).
* Awake: M6 sources about 650 uA into M7; Cc in series with the triode PMOS Mz (Rz about 1/gm6) from n1
* to out; the Mz-Cc node is x. Asleep: run low, M7 footed off, n1 and x at vdd (M6 off), vrz at vdd, out on
* vref. Wake (architecture.md, "Wake sequence"): run rises at pd's fall, so M7, stage1's tail and the
* replica start together from vbn while hold keeps out on vref, n1 on the preset diode M6d (below), whose
* VSG is M6's at M7's current, and x on n1; when hold falls the loop closes with vbn, vrz, n1, x and Cc's
* charge near their operating levels. The history of the sizes: doc/design-notes.md, Amplifier stages.
.subckt stage2 vdd vss n1 out vbn vrz vref hold holdb run
* M6: minimum L for the least gate capacitance on n1; 13 x 12 um fingers at 50 uA each (moderate
* inversion), one of them copied by the replica's M6r. n-well on n1, its own gate: the forward body bias
* lowers VSG6 by 0.07 to 0.08 V and so lifts n1, the top of Mz's VSG (replica.sp).
xm6 out n1 vdd n1 sg13_lv_pmos w=156u l=0.13u ng=13
* M7: the sink, 65 units of the vbn diode for 650 uA; long L for the ratio over corners and the output
* resistance. Gate always on vbn (about 1.5 pF), switched at its source by M7f, as M5 is (review R21).
xm7 out vbn s7 vss sg13_lv_nmos w=130u l=1u ng=65
* M7f: footer, gate run, at M5f's current per width, so that M7 and the tail lose alike; off asleep, where
* M7's leakage (about 1.5 uA at ff_hot) would flow.
xm7f s7 run vss vss sg13_lv_nmos w=192u l=0.13u ng=16
* Mz: the nulling device in triode between n1 and x; gate vrz from the replica's Mzr (same L, finger and
* well). 106 fingers centre Rz x gm6 over the corners and crossings (benches/rz.sp). n-well on vrz, as
* Mzr's, which keeps the well's capacitance off n1.
xmz n1 vrz x vrz sg13_lv_pmos w=212u l=0.13u ng=106
* Cc: Miller capacitor, 10 x 10 um cap_cmim (0.150 pF at cap_typ), top plate on x; M6's gate-drain
* overlap adds to it. Sized for the loop's crossover, above 0.22 CL.
xcc x out cap_cmim w=10u l=10u
* Holds. Mh1: n1 to vdd while asleep (M6 off), gate run.
xmh1 n1 run vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* Mh2n/Mh2p: x to n1 while held, so that Cc holds n1's level when the loop closes; no DC current, small
* to keep x light. PMOS well on vdd (x is at most vdd).
xmh2n x hold n1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xmh2p x holdb n1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
* Mh3n/Mh3p: out to vref while held, sized as stage1's input hold for 60 uA; PMOS well on vdd, since out
* rises to about 0.95 V awake.
xmh3n out hold vref vss sg13_lv_nmos w=24u l=0.13u ng=4
xmh3p out holdb vref vdd sg13_lv_pmos w=48u l=0.13u ng=8
* Preset of n1 while held: M6d, 16 fingers of M6 as a diode on nd, fed by M7d, 80 units of M7's sink, at
* M6's 50 uA a finger, so that n1 sits at M6's VSG at M7's current and M6 follows M7 while out is held on
* vref; the 800 uA also carry n1's charge as the sinks ramp. Left: M6's VDS (vdd - vref) against M6d's.
* Mh5n/Mh5p: nd to n1 while held; wide enough that n1 stays within a few mV of nd.
xmh5n n1 hold nd vss sg13_lv_nmos w=8u l=0.13u ng=2
xmh5p n1 holdb nd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* M6d's n-well on its own gate nd, as M6's on n1, so that their VSG match.
xm6d nd nd vdd nd sg13_lv_pmos w=192u l=0.13u ng=16
xm7d nd gd sd vss sg13_lv_nmos w=160u l=1u ng=80
* Mpn: nd to vdd while awake (gate hold), in M6d's well, since awake nothing else drives nd; weak (about
* 2 uA) so that it does not pull n1 through Mh5 at the release.
xmpn nd hold vdd nd sg13_lv_pmos w=0.3u l=2u ng=1
* M7d's gate gd: passed from vbn by Mgd while held, then cut and pulled to vss by Mgd0 (holdb). Mgd opens
* before holdb rises, so that M7d's channel charge goes to vss, not into vbn; 8 um lets gd follow vbn's ramp.
xmgd gd hold vbn vss sg13_lv_nmos w=8u l=0.13u ng=1
xmgd0 gd holdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* M7df: M7d's footer, gate run: off asleep, where 80 units would leak about 2 uA at ff_hot.
xm7df sd run vss vss sg13_lv_nmos w=96u l=0.13u ng=8
.ends stage2
