* tia_core: the amplifier, its compensation and its feedback network (the cell that gets drawn).
* Hand-written. Ports: vdd vss in vref out fb ibn hold run g4 g3 g2 g1 g0.
*   in    the photodiode node (the inverting input); photocurrent is drawn from it, so out rises.
*   vref  the non-inverting input's reference, 0.65 V from outside. Asleep it also feeds the input hold,
*         so it carries the photocurrent that flows while the macro sleeps (up to 60 uA).
*   out   the amplifier's output; fb the feedback network's far end. They are separate pins so that a
*         loop-gain probe can break Rf and Cf together (the macro, baltrim.sp, joins them).
*   ibn   the bias current from bias.sp (10 uA at typical), turned into vbn here.
*   hold  high while asleep and until the bias is ready (the release).
*   run   high from pd's fall: the core's sinks, tail and replica start with the bias, while hold keeps in
*         and out on vref, n1 on stage2's preset diode and x on n1 (architecture.md,
*         "Wake sequence").
*   g4..g0 the trim code, 0/vdd static pins; a larger code is a larger Rf.
.subckt tia_core vdd vss in vref out fb ibn hold run g4 g3 g2 g1 g0
* The one NMOS diode that every current source of the core mirrors: ibn (10 uA) in one 2 um x 1 um
* finger; its gate and drain are the ibn pin, which is the core's vbn. L = 1 um for mirror accuracy
* (lambda) and matching; every sink off vbn is N such fingers for N x 10 uA.
xmbn ibn ibn vss vss sg13_lv_nmos w=2u l=1u ng=1
* holdb, hold's complement for the holds' PMOS halves, made here: the bias's second line is run.
xmhbn holdb hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; about 0.2 pF of PMOS hold gates in < 1 ns
xmhbp holdb hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
x1 vdd vss vref in n1 ibn hold holdb run stage1
x2 vdd vss n1 out ibn vrz vref hold holdb run stage2
x3 vdd vss ibn vrz run replica
x4 in fb vdd vss g4 g3 g2 g1 g0 feedback
.ends tia_core
