# rz_tracking, attempt (g): the spread over mismatch, and the replica doubled

Row: rz_tracking, bench benches/rz.sp (ibn, hold and run from the bias block at the corner). The design is
(f) as drawn: Mz 106 fingers, Mzr 15 fingers at 1 uA/um, M6r one finger of M6 at 50 uA.

## Where the row stands

The bench now starts its operating point from the awake bias's levels (.nodeset), so the extracted core
gives a value at ss_hot too (doc/design-notes.md, Amplifier stages 16). Extracted core, `signoff sim
signoff/baltrim.toml rz --corner C` and, for the crossings, `signoff sim benches/crossings.toml rz
--corner C` (2026-12-26):

| tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|
| 0.877 | 1.009 | 1.076 | 0.794 | 0.819 |

| ss_cold_typ | ff_hot_low | ss_bcs | ff_wcs | sf | fs |
|---|---|---|---|---|---|
| 1.142 | 0.981 | 0.910 | 0.864 | 0.871 | 0.886 |

Over the corners and the crossings the figure runs from 0.794 to 1.142, a ratio of 1.44 against the
window's 1.5 (0.8 to 1.2). Mz at 106 fingers puts the geometric middle of that spread at 0.95, 3 % under
the window's; Mz's width scales every figure alike and cannot narrow it.

## Mismatch

The row rests on matching (Mz against Mzr, M6 against M6r, the sinks against vbn's diode), so it was run
over the kit's mismatch draws with 24 fixed-seed samples at each corner (a scratch copy of
signoff/baltrim.toml with the row given `samples = 24`, `signoff sim ... rz --samples 24`):

| build and run | tt | ss_hot | ss_cold | ff_cold | ff_hot | outside 0.8 to 1.2 |
|---|---|---|---|---|---|---|
| (f), extracted | - | - | 0.991 to 1.227 (sd 0.046) | 0.749 to 0.849 (sd 0.024) | - | 15 of 48 |
| (f), schematic | 0.806 to 0.946 (sd 0.031) | 0.909 to 1.110 (0.041) | 0.901 to 1.189 (0.058) | 0.708 to 0.842 (0.035) | 0.732 to 0.896 (0.040) | 25 of 120 |

The schematic and the extraction draw different samples (their devices are named apart), with the same
spread. Which devices carry it, from the same schematic runs with the kit's mismatch switched off
(`mm_ok=0`) on the named devices only, sd at ss_cold and ff_cold:

| matched | ss_cold | ff_cold |
|---|---|---|
| none | 0.058 | 0.035 |
| M6r | 0.052 | 0.025 |
| Mzr | 0.053 | 0.028 |
| Ma, Mb | 0.061 | 0.026 |
| M6, Mz, M7 | 0.040 | 0.027 |
| all seven | 0.027 | 0.004 |

No one device dominates. With all seven matched, 0.027 remains at ss_cold: the bias's current (ibn 6.7 to
8.0 uA over the samples) and stage1, at the corner where the replica's sink runs at 0.10 V of VDS and the
figure follows its current.

## Change tried

The replica at twice its area at the same densities: M6r two fingers at 100 uA (Ma 4 units, Mzr 30
fingers at 60 uA, Mb 6 units, Mft 4 fingers), 50 uA more supply current at tt; then Mz at 100 fingers to
centre the five corners. Schematic, 24 samples at each corner (2026-12-26):

| build | tt | ss_hot | ss_cold | ff_cold | ff_hot | outside |
|---|---|---|---|---|---|---|
| replica doubled, Mz 106 | 0.812 to 0.908 (sd 0.023) | 0.954 to 1.047 (0.027) | 0.975 to 1.155 (0.047) | 0.712 to 0.835 (0.030) | 0.726 to 0.877 (0.035) | 26 of 120 |
| replica doubled, Mz 100 | 0.861 to 0.963 | 1.012 to 1.110 | 1.034 to 1.224 | 0.755 to 0.885 | 0.769 to 0.930 | 9 of 120 |

Mz at 100 fingers meets the five corners without mismatch (0.930, 1.064, 1.140, 0.842, 0.868) but would move
ss_cold_typ to about 1.21 by the same factor (not run), and 9 samples still fall outside.

## Why the row is out of reach

Over the samples the greatest figure is 1.62 to 1.68 times the least (ss_cold's highest against ff_cold's
lowest), against the window's 1.5, for any width of Mz. For the samples to fit, the spread at the two
extremes would have to fall to about 2 % (sd) from 3.5 to 5.8 %: doubling the replica bought 0.035 to
0.030 at ff_cold and 0.058 to 0.047 at ss_cold for 50 uA, and matching all seven devices perfectly would
still leave 0.027 at ss_cold. The area it would take (several times M6r and Mzr, and M6 and Mz themselves,
whose gates load n1 and x in the loop) does not fit the 1 mA budget (868 uA used at tt) or the loop's
phase margin (56.2 deg at ff_cold against 55 on the core's own row).

The row stays pending with its best figure, 0.794 at ff_cold (extracted, without mismatch), and the design
keeps (f). What the row stands for holds over the same draws: the loop's phase margin, which the nulling
device exists to protect, is met over 24 samples at its thinnest corner (doc/design_review.rst, R19).

Not kept: the replica doubled and Mz at 100 fingers (the netlists of (f) are unchanged).
