* stage2: PMOS common-source second stage of the Baltrim amplifier, with its Miller network and holds.
* Ports: vdd vss n1 (stage1's output, M6's gate) out vbn (NMOS bias, 10 uA unit diode) vrz (gate of the
* nulling device, from replica.sp) vref hold holdb (hold high = asleep or not yet released; holdb its
* complement) run (high from pd's fall: the sinks run).
* Awake: M6 sources about 650 uA into M7; Cc in series with the triode PMOS Mz (Rz about 1/gm6) from n1
* to out; the Mz-Cc node is x. Asleep: run low, M7 footed off, n1 and x at vdd (M6 off), vrz at vdd, out on
* vref. Wake (architecture.md, "Wake sequence"): run rises at pd's fall, so M7, stage1's tail and the
* replica start together from vbn while hold keeps out on vref, n1 on the preset diode M6d (below), whose
* VSG is M6's at M7's current, and x on n1; when hold falls the loop closes with vbn, vrz, n1, x and Cc's
* charge near their operating levels.
.subckt stage2 vdd vss n1 out vbn vrz vref hold holdb run
* M6: L minimum for the least gate capacitance on n1; 13 fingers of 12 um at 50 uA each (about 4.2 uA/um,
* moderate inversion): gm6 11.6 mS at tt with the body term (benches/rz.sp). 13 rather than 11 fingers
* buy 0.8 degree of the core's phase margin at ff_hot, which the extraction needs (doc/design-notes.md).
* replica.sp holds one finger of the same width (M6r) at the same current density. n-well on n1, its own
* gate: the forward body bias lowers VSG6 by 0.07 to 0.08 V and so raises n1, the top of Mz's VSG, while
* M6r keeps its well on vdd (replica.sp). Awake its source junction, forward-biased by VSG6, feeds 0.14 uA
* into n1 at ss_hot (1 nA at tt); asleep n1 is at vdd with the source and the junction is off.
xm6 out n1 vdd n1 sg13_lv_pmos w=156u l=0.13u ng=13
* M7: the sink, 65 units of the vbn diode (w = 65 x 2u, l = 1u, ng = 65) for 650 uA; the long L keeps the
* ratio close over corners and the output resistance high. Its gate is always on vbn (about 1.5 pF): a gate
* switched onto vbn at the release shared its charge with vbn, which fell from 0.41 to 0.13 V and starved
* every sink for 30 ns (design review R21); switched at its source instead, as M5 is.
xm7 out vbn s7 vss sg13_lv_nmos w=130u l=1u ng=65
* M7f: footer, gate run: 12 um fingers at 41 uA/finger, about the same current per width as M5f, so M7 and
* the tail lose alike to their footers (a few mV); off asleep, where M7's off-state leakage (65 units, about
* 1.5 uA at ff_hot) would flow.
xm7f s7 run vss vss sg13_lv_nmos w=192u l=0.13u ng=16
* Mz: the nulling device in triode (no DC current through Cc, so VDS = 0), between n1 and x. Its gate vrz
* comes from the replica's Mzr (same L, same 2 um finger, same well connection); its VSG is Mzr's plus the
* body-bias step of M6 (replica.sp). 106 fingers centre Rz x gm6 over the corners and the crossings
* (benches/rz.sp: 0.91 tt, 1.05 ss_hot, 1.12 ss_cold, 0.82 ff_cold, 0.85 ff_hot; 0.89 to 1.19 at the six
* crossings of benches/crossings.toml). Its n-well is on vrz, its own gate, as Mzr's, which keeps the
* well's capacitance off n1. Asleep vrz is pulled to vdd with n1 and x, so no junction forward-biases.
xmz n1 vrz x vrz sg13_lv_pmos w=212u l=0.13u ng=106
* Cc: Miller capacitor, 10 x 10 um cap_cmim: 0.150 pF at cap_typ (0.165 pF at cap_wcs), top plate on x.
* M6's gate-drain overlap adds to it. Sized with the 90 uA tail for the loop's crossover:
* the loop's phase margin stays within 0.5 degree from 10 x 10 to 12 x 12 um (the feedback network's lag
* falls as the crossover rises, as fast as the amplifier's own lag grows), while the bandwidth at ss_cold
* rose by about 6 MHz with the earlier replica. Cc stays above 0.22 CL. The amplifier alone at unity
* feedback keeps 62 degrees at tt (benches/openloop.sp; 57 before the replica was reworked).
xcc x out cap_cmim w=10u l=10u
* Holds. Mh1: n1 to vdd while asleep (M6 off), gate run.
xmh1 n1 run vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* Mh2n/Mh2p: x to n1 while hold is high, so that Cc holds n1's level when the loop closes. With M6's
* well on n1 (forward body bias, about 80 mV less VSG than stage1's mirror diode) x on n1m sat that far
* from n1 and Cc kicked out at the release: glitch 62 to 126 % over the corners, 4 to 62 % on n1. x held
* on vref instead was joined by Mz to n1 once vrz was set. No DC current; small to keep x light. The
* PMOS n-well stays on vdd (x is at most vdd).
xmh2n x hold n1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xmh2p x holdb n1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
* Mh3n/Mh3p: out to vref, sized as stage1's input hold for 60 uA; out rises to about 0.95 V awake, so the
* PMOS n-well stays on vdd (10 mV drop at 60 uA at tt, 32 mV at ss_cold; asleep it carries only the Rf
* current set by stage1's input hold drop, about 1 uA).
xmh3n out hold vref vss sg13_lv_nmos w=24u l=0.13u ng=4
xmh3p out holdb vref vdd sg13_lv_pmos w=48u l=0.13u ng=8
* Preset of n1 while held: M6d, 16 fingers of M6 (same 12 um finger and L) as a diode on nd, fed by M7d,
* 80 units of M7's sink (same 2u/1u unit, from vbn): 50 uA a finger as in M6, so n1 = nd sits at M6's VSG
* at M7's current from the first nA of the ramp on, and M6 follows M7 while out is held on vref. Its
* 800 uA carry n1's gate charge (M6's gate and well, Cc, about 0.5 V) as the sinks ramp, where M6 lags and
* out sags under vref (ss_cold, 30 ns before the release): 20 units left 30 % there, 40 units 22.3 %
* (20.8 to 23.8 % over 24 samples), 60 units with 12 fingers 16.8 %, 80 units with 16 fingers 13.6 % (12.6
* to 14.5 %) at the cost of 80 um^2 more gate on vbn: the release 16 ns later at ss_cold and ss_hot
* (schematic, wake bench). Stage1's diode, 55 uA on n1, left 102 %. The error left: M6's VDS (vdd - vref)
* against M6d's (its VSG), so M6 leads by about 30 % at ff_hot, and M6's own mismatch, which no copy
* follows (doc/design-notes.md, Amplifier stages, 13 and 14).
* Mh5n/Mh5p: nd to n1 while hold is high. At 2 um n1 sat 55 mV under nd at ss_cold (the junctions on n1
* and stage1's error through the switch's few kohm) and the glitch there was 62 %; 8 um: 22 %, 16 um no
* better (schematic, wake bench).
xmh5n n1 hold nd vss sg13_lv_nmos w=8u l=0.13u ng=2
xmh5p n1 holdb nd vdd sg13_lv_pmos w=8u l=0.13u ng=2
* M6d's n-well on its own gate nd, as M6's on n1: with it on vdd M6d's VSG exceeded M6's by the body step.
xm6d nd nd vdd nd sg13_lv_pmos w=192u l=0.13u ng=16
xm7d nd gd sd vss sg13_lv_nmos w=160u l=1u ng=80
* Mpn: nd to vdd while awake (gate hold), in M6d's well: awake nothing else drives nd (M7d is off, Mh5
* open), and a node left to the leakages stopped the rz bench's operating point at ss_hot. Weak (about
* 2 uA) so that it does not pull n1 through Mh5 in the fraction of a ns both conduct at the release.
xmpn nd hold vdd nd sg13_lv_pmos w=0.3u l=2u ng=1
* M7d's gate gd: passed from vbn by Mgd while hold is high, then cut and pulled to vss by Mgd0 (holdb).
* Mgd opens as hold falls below vbn + VT, before holdb rises, so that M7d's channel charge goes to vss:
* a footer on hold in M7d's source instead dumped it into vbn at the release (+30 mV on vbn at ss_hot, a
* 40 mV kick of out in the dark at tt). No DC current, but gd's gate follows vbn's ramp through it: with
* 40 units (80 um^2) at 2 um (0.4 V of drive at ss_cold) M7d ran about 12 % short of M7 a unit 3 ns before
* the release and M6 lagged; 8 um: glitch 18.9 -> 17.5 % at ss_cold (20 um 16.9 %, but a larger kick at the
* release at ff). With 60 units, 12 um gave no better than 8 um (16.1 against 16.4 %, scratch runs).
xmgd gd hold vbn vss sg13_lv_nmos w=8u l=0.13u ng=1
xmgd0 gd holdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* M7df: M7d's footer, gate run: off asleep, where 80 units at VGS = 0 would leak about 2 uA at ff_hot; the
* same 12 um per 10 units as before.
xm7df sd run vss vss sg13_lv_nmos w=96u l=0.13u ng=8
.ends stage2
