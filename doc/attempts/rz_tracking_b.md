# rz_tracking, attempt (b): Mz and its replica diode twice as wide

Row: rz_tracking, bench benches/rz.sp.

Change (tried on a copy, not kept): Mz w=176u ng=88 (from 88u, 44) in spice/stage2.sp and Mzr w=4u ng=2
(from 2u, 1) in spice/replica.sp.

Result (`signoff sim signoff/baltrim.toml rz --corner C` at each corner, schematic): 0.92 tt, 1.99 ss_hot,
8.72 ss_cold, 0.75 ff_cold, 0.63 ff_hot. A wider device only rescales Rz: the slow corners improve but the
fast ones fall below 0.8, four corners missed instead of two. Phase margin moved less than 1 deg (59.5 tt,
59.0 ff_cold, 66.9 ss_cold). Not kept.
