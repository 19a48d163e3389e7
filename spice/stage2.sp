* stage2: PMOS common-source second stage of the Baltrim amplifier, with its Miller network and holds.
* Ports: vdd vss n1 (stage1's output, M6's gate) out vbn (NMOS bias, 10 uA unit diode) vrz (gate of the
* nulling device, from replica.sp) vref hold holdb (hold high = asleep or bias not yet ready).
* Awake: M6 sources about 650 uA into M7; Cc in series with the triode PMOS Mz (Rz about 1/gm6) from n1
* to out; the Mz-Cc node is x. Asleep: n1 at vdd (M6 off), vrz at vdd (Mz open, set by the replica),
* x and out on vref (both plates of Cc at their operating point), M7's gate at vss and cut from vbn.
.subckt stage2 vdd vss n1 out vbn vrz vref hold holdb
* M6: L minimum for the least gate capacitance on n1; 13 fingers of 12 um at 50 uA each (about 4.2 uA/um,
* moderate inversion): gm6 11.6 mS at tt with the body term (benches/rz.sp). 13 rather than 11 fingers
* buy 0.8 degree of the core's phase margin at ff_hot, which the extraction needs (doc/design-notes.md).
* replica.sp holds one finger of the same width (M6r) at the same current density. n-well on n1, its own
* gate: the forward body bias lowers VSG6 by 0.07 to 0.08 V and so raises n1, the top of Mz's VSG, while
* M6r keeps its well on vdd (replica.sp). Awake its source junction, forward-biased by VSG6, feeds 0.14 uA
* into n1 at ss_hot (1 nA at tt); asleep n1 is at vdd with the source and the junction is off.
xm6 out n1 vdd n1 sg13_lv_pmos w=156u l=0.13u ng=13
* M7: the sink, 65 units of the vbn diode (w = 65 x 2u, l = 1u, ng = 65) for 650 uA; the long L keeps the
* ratio close over corners and the output resistance high.
xm7 out g7 vss vss sg13_lv_nmos w=130u l=1u ng=65
* M7's gate: passed from vbn by Mg7 while awake (vbn <= 0.5 V, so an NMOS pass suffices); held at vss by
* Mg7p while hold is high, so that M7 pulls nothing out of the vref pin while the bias starts.
xmg7 g7 holdb vbn vss sg13_lv_nmos w=1u l=0.13u ng=1
xmg7p g7 hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* Mz: the nulling device in triode (no DC current through Cc, so VDS = 0), between n1 and x. Its gate vrz
* comes from the replica's Mzr (same L, same 2 um finger, same well connection); its VSG is Mzr's plus the
* body-bias step of M6 (replica.sp). 106 fingers centre Rz x gm6 over the corners and the crossings
* (benches/rz.sp: 0.91 tt, 1.05 ss_hot, 1.12 ss_cold, 0.82 ff_cold, 0.85 ff_hot; 0.89 to 1.19 at the six
* crossings of benches/crossings.toml). Its n-well is on vrz, its own gate, as Mzr's, which keeps the
* well's capacitance off n1. Asleep vrz is pulled to vdd with n1 while x sits on vref, so no junction
* forward-biases.
xmz n1 vrz x vrz sg13_lv_pmos w=212u l=0.13u ng=106
* Cc: Miller capacitor, 10 x 10 um cap_cmim: 0.150 pF at cap_typ (0.165 pF at cap_wcs), top plate on x.
* M6's gate-drain overlap adds to it. Sized with the 90 uA tail for the loop's crossover:
* the loop's phase margin stays within 0.5 degree from 10 x 10 to 12 x 12 um (the feedback network's lag
* falls as the crossover rises, as fast as the amplifier's own lag grows), while the bandwidth at ss_cold
* rose by about 6 MHz with the earlier replica. Cc stays above 0.22 CL. The amplifier alone at unity
* feedback keeps 62 degrees at tt (benches/openloop.sp; 57 before the replica was reworked).
xcc x out cap_cmim w=10u l=10u
* Holds. Mh1: n1 to vdd while asleep (M6 off); it also carries stage1's 45 uA while the bias starts.
xmh1 n1 holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* Mh2n/Mh2p: x to vref (no DC current; small to keep x light). Awake, x sits at n1's level (0.5 to 0.9 V),
* so the PMOS n-well stays on vdd (a well on vref would forward-bias).
xmh2n x hold vref vss sg13_lv_nmos w=2u l=0.13u ng=1
xmh2p x holdb vref vdd sg13_lv_pmos w=2u l=0.13u ng=1
* Mh3n/Mh3p: out to vref, sized as stage1's input hold for 60 uA; out rises to about 0.95 V awake, so the
* PMOS n-well stays on vdd (10 mV drop at 60 uA at tt, 32 mV at ss_cold; asleep it carries only the Rf
* current set by stage1's input hold drop, about 1 uA).
xmh3n out hold vref vss sg13_lv_nmos w=24u l=0.13u ng=4
xmh3p out holdb vref vdd sg13_lv_pmos w=48u l=0.13u ng=8
.ends stage2
