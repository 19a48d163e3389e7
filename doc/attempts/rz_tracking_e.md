# rz_tracking, attempt (e): every device of the stack with its n-well on its own gate

Row: rz_tracking, bench benches/rz.sp (ibn, hold and holdb from the bias block at the corner).

Change, on top of (d): M6's n-well from vdd to n1 and M6r's from vdd to n1r, their own gates (forward body
bias of VSG6, so that VSG6 falls and n1 rises by about 0.08 V at ss, 0 C), and Mz widened to 108 um (54
fingers) so that ff_hot stays at 0.8 or above. Mzr unchanged (2 um, 20 uA, well on vrz).

Result (`signoff sim signoff/baltrim.toml rz --corner C --schematic`, each corner):

| | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| (d) | 1.124 | 1.833 | 3.373 | 0.936 | 0.817 |
| (e) | 1.037 | 1.252 | 1.671 | 0.902 | 0.809 |

n1 rises by 0.07 to 0.09 V at every corner (0.585 V at ss_cold, 0.500 before). gm6 rises by the body
transconductance (9.79 against 8.15 mS at ss_cold). ss_hot and ss_cold are still missed: the spread from
ff_hot to ss_cold is 2.07.

Cost (schematic): phase margin from `trimmed` 62.4 tt, 63.4 ss_hot, 63.5 ss_cold, 62.2 ff_cold, 62.3 ff_hot
deg; bandwidth at ss_cold 117.3 MHz; idd_awake at tt 891.5 uA; the core's phase margin at ff_hot 57.68 deg,
57.07 deg with the kit's ddnwpsub added by hand for M6's well on n1 (about 107 um2, 44 um, its drawn
size alone) and Mz's on vrz, the same as today's drawn wells (57.01 deg). The higher n1 unbalances stage1's
mirror (M4's VDS against M3's): the input-referred offset at the rz bench's point grows from 0.6 to 3 mV to
5 to 9 mV, and the dark output offset at ff_hot from 3.2 to 9.3 mV (5.6 to 13.8 mV over 24 mismatch
samples); wake_mismatch at ff_hot still 56.7 to 63.1 ns. M6's source junction is forward-biased by VSG6
into n1 (about 0.3 uA at 85 C over its 13 fingers, by the 2 um finger's 4 nA at 0.45 V).

Not kept: it does not meet the row at the slow corners. The replica now copies n1's level through a diode
whose VDS is VSG6 while M6's is vdd - out, and at L = 0.13 um that leaves n1r 9 mV above n1 at ss_cold and
13 mV below it at ff_hot, a factor of about 1.9 in Rz in weak inversion (rz_tracking_headroom.md).
