# rz_tracking, attempt (d): Mz and Mzr with their n-wells on vrz

Row: rz_tracking, bench benches/rz.sp (ibn, hold and holdb from the bias block at the corner).

Change: Mzr's n-well from its source n1r to vrz, its own gate and drain, and Mz's from n1 to vrz, so that
both run with the same forward body bias (source to well = their VSG) and the body effect is part of the
match. Mz narrowed from 104 um (52 fingers) to 88 um (44) to keep ff_hot at 0.8 or above (spice/stage2.sp,
spice/replica.sp). At ss, 0 C the forward bias takes 0.09 V off Mzr's VSG at 10 uA/um (0.561 against
0.653 V, the kit's curves in the analysis); the junction it forward-biases carries about 4 nA a 2 um
finger at 85 C and 0.45 V.

Result (`signoff sim signoff/baltrim.toml rz --corner C --schematic`, each corner):

| | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| before (same bench, schematic) | 1.182 | 2.838 | 8.838 | 0.964 | 0.840 |
| (d) | 1.124 | 1.833 | 3.373 | 0.936 | 0.817 |

At ss_cold vrz rises from 0.014 to 0.04 V; the sink Mb is still out of saturation, so ss_hot and ss_cold
stay missed. The spread from ff_hot to ss_cold falls from 10.5 to 4.1.

Cost (same build, schematic): phase margin from `trimmed` 62.8 tt, 64.9 ss_hot, 66.6 ss_cold, 62.1 ff_cold,
62.4 ff_hot deg (62.5, 65.5, 73.2, 62.0, 62.2 before); bandwidth at ss_cold 116.2 MHz (110.4 before);
idd_awake at tt 888.7 uA (887.4); the core's phase margin at ff_hot (`signoff sim signoff/tia_core.toml
core --corner ff_hot --schematic`) 57.69 deg (57.48), and 57.34 deg with the kit's ddnwpsub for Mz's well
added by hand on vrz, against 57.01 deg with it on n1 as drawn today: the well leaves n1. wake_mismatch at
ff_hot over 24 samples 56.2 to 62.5 ns, dark output offset 3.2 mV.

Kept (committed): it moves the row at both slow corners and costs no other row, but misses them still.
Attempt (f) builds on it.
