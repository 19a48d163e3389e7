* stage2: PMOS common-source second stage of the Baltrim amplifier, with its Miller network and holds.
* Ports: vdd vss n1 (stage1's output, M6's gate) out vbn (NMOS bias, 10 uA unit diode) vrz (gate of the
* nulling device, from replica.sp) vref hold holdb (hold high = asleep or bias not yet ready).
* Awake: M6 sources about 650 uA into M7; Cc in series with the triode PMOS Mz (Rz about 1/gm6) from n1
* to out; the Mz-Cc node is x. Asleep: n1 at vdd (M6 off), vrz at vdd (Mz open, set by the replica),
* x and out on vref (both plates of Cc at their operating point), M7's gate at vss and cut from vbn.
.subckt stage2 vdd vss n1 out vbn vrz vref hold holdb
* M6: L minimum for the least gate capacitance on n1; 13 fingers of 12 um at 50 uA each (about 4.2 uA/um,
* moderate inversion): gm6 9.5 mS at tt (benches/rz.sp). 13 rather than 11 fingers buy 0.8 degree of the
* core's phase margin at ff_hot, which the extraction needs (doc/design-notes.md). replica.sp holds one finger
* of the same width (M6r) at the same current density.
xm6 out n1 vdd vdd sg13_lv_pmos w=156u l=0.13u ng=13
* M7: the sink, 65 units of the vbn diode (w = 65 x 2u, l = 1u, ng = 65) for 650 uA; the long L keeps the
* ratio close over corners and the output resistance high.
xm7 out g7 vss vss sg13_lv_nmos w=130u l=1u ng=65
* M7's gate: passed from vbn by Mg7 while awake (vbn <= 0.5 V, so an NMOS pass suffices); held at vss by
* Mg7p while hold is high, so that M7 pulls nothing out of the vref pin while the bias starts.
xmg7 g7 holdb vbn vss sg13_lv_nmos w=1u l=0.13u ng=1
xmg7p g7 hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* Mz: the nulling device in triode (no DC current through Cc, so VDS = 0), between n1 and x. Its VSG is
* copied from the replica's Mzr (same L, same 2 um finger, same well connection), so its channel
* conductance at VDS = 0 (about n x gm of Mzr, times 44 fingers) tracks gm6. Its n-well is on vrz, its own
* gate, as Mzr's: the forward body bias (at most the VSG; about 4 nA of junction current a finger at 85 C)
* lowers the replica's VSG by about 0.09 V at ss, 0 C, where the stack lacks headroom, and takes the well's
* capacitance off n1. Asleep vrz is pulled to vdd with n1 while x sits on vref, so no junction
* forward-biases. 44 fingers (3.4 for each of M6's) put Rz x gm6 at 0.82 at ff_hot, the lowest corner
* (benches/rz.sp: 1.12 at tt, 1.83 at ss_hot, 3.37 at ss_cold).
xmz n1 vrz x vrz sg13_lv_pmos w=88u l=0.13u ng=44
* Cc: Miller capacitor, 10 x 10 um cap_cmim: 0.150 pF at cap_typ (0.165 pF at cap_wcs), top plate on x.
* M6's gate-drain overlap adds to it. Sized with the 90 uA tail for the loop's crossover:
* the loop's phase margin stays within 0.5 degree from 10 x 10 to 12 x 12 um (the feedback network's lag
* falls as the crossover rises, as fast as the amplifier's own lag grows), while the bandwidth at ss_cold,
* the least (the nulling device is too resistive there, replica.sp), rises by about 6 MHz. Cc stays
* above 0.22 CL. The amplifier alone at unity feedback keeps 56 degrees (benches/openloop.sp).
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
