# rz_tracking, attempt (f): M6's well on n1, the replica's M6r on vdd, Mzr at 1 uA/um

Row: rz_tracking, bench benches/rz.sp (ibn, hold and holdb from the bias block at the corner).

Change, on top of (d) (spice/stage2.sp, spice/replica.sp):
- M6's n-well from vdd to n1, its own gate; M6r keeps its well on vdd. n1 then sits above n1r by the step
  that M6's forward body bias takes off its VSG, 0.067 V at ff_hot to 0.082 V at ss_cold (the kit's curves,
  rz_tracking_headroom.md), and Mz's VSG is Mzr's plus that step. The step lifts Mz's drive without taking
  the replica's headroom, and it is largest at the slow corners, where Mz needs the most.
- Mzr at 1 uA/um instead of 10: 15 fingers of 2 um at Iz = 30 uA (Mb 3 units, Ma 2 units; M6r still
  50 uA). Weak to moderate inversion, where Mz's conductance follows Iz/UT as gm6 follows I6/(n UT).
- Mz at 212 um (106 fingers of 2 um), well on vrz as in (d).

Result (`signoff sim signoff/baltrim.toml rz --corner C --schematic`, each corner; the crossings from
`signoff sim benches/crossings.toml rz --corner C --schematic`):

| | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| (d) | 1.124 | 1.833 | 3.373 | 0.936 | 0.817 |
| (f) | 0.909 | 1.052 | 1.117 | 0.823 | 0.852 |

Crossings: 1.190 ss_cold_typ, 1.030 ff_hot_low, 0.945 ss_bcs, 0.894 ff_wcs, 0.903 sf, 0.918 fs. vrz sits
at 0.10 V at ss_cold and 0.18 V at ss_hot. gm6 includes M6's body term now: 11.6 mS at tt.

The first version had Iz = 10 uA (Mzr 10 um, Mz 200 um): 0.926, 1.067, 1.090, 0.848, 0.887 and 1.151 at
ss_cold_typ, but the wake took 2.6 to 12.8 ns longer (106.5 ns at ss_hot against the 100 ns stretch row).
At wake the sink alone slews vrz from vdd onto Mz's gate: with Iz = 20 uA at ss_hot, vrz stays above n1
(Mz off, Cc hanging from x) for the first 20 ns after hold falls and settles after about 40 ns (100.2 ns
wake). At 30 uA the wake is as fast as before; the price is a narrower margin at ff_cold and ss_cold_typ.

Cost (each `signoff sim ... --schematic`, against the same runs of the design before (d)):

| row | before | (f) |
|---|---|---|
| phase_margin (`trimmed`), deg | 62.5 tt, 65.5 ss_hot, 73.2 ss_cold, 62.0 ff_cold, 62.2 ff_hot | 62.4, 63.7, 63.6, 62.2, 62.4 |
| bandwidth, MHz | 135.0, 116.2, 110.4, 153.1, 151.3 | 133.4, 114.2, 116.0, 152.6, 149.9 |
| idd_awake at tt, uA | 887.4 | 890.1 |
| core_phase_margin (tia_core.toml core), deg | 62.3, 67.4, 83.0, 59.1, 57.5 | 62.2, 65.4, 67.5, 59.3, 57.7 |
| wake, ns | 63.1, 97.8, 92.4, 45.8, 58.6 | 62.7, 95.5, 86.7, 45.9, 58.5 |
| wake_vref_1k, ns | 74.2, 116.9, 112.4, 52.7, 59.1 | 66.7, 102.5, 100.6, 48.6, 60.9 |

All other rows of the benches run (supply, startup, wake with 24 mismatch samples at ss_hot, ss_cold and
ff_hot, wake_extra, linearity, model, burst and loopcheck at tt) are met, as before: wake_mismatch 91.0 to
104.6 ns at ss_hot, model_bw 113.3 MHz at ss_hot and above, model_bandwidth within 2.3 %, function 95.7 %
at tt, idd_asleep 0.85 uA at ff_hot (Mz's wider channel leaks from n1 to x asleep). With the kit's
ddnwpsub added by hand for M6's well on n1 (about 107 um2, 44 um) and Mz's on vrz (about 200 um2, 65 um),
the core's phase margin at ff_hot is 57.03 deg, against 57.01 deg for today's design with Mz's well on n1.
The amplifier alone at unity feedback keeps 62 deg at tt (benches/openloop.sp, by hand; 57 deg before).

Not free: n1 sits 0.07 to 0.09 V higher, which unbalances stage1's mirror (M4's VDS against M3's). The dark
output offset is 5.4 to 9.2 mV over the corners (-1.9 to +3.1 mV before; 5.5 to 13.7 mV over 24 samples
at ff_hot); the wake benches judge against it and pass. M6's source junction feeds 0.14 uA into n1 at ss_hot.

Kept (committed). The layout must be redrawn: M6 in a well of its own on n1, apart from the holds' vdd
well; Mz at 106 fingers with its well on vrz; Mzr at 15 fingers with its well on vrz; Ma at 2 units and Mb
at 3.
