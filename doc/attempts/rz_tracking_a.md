# rz_tracking, attempt (a): wells tied to their own sources

Row: rz_tracking (Mz's channel resistance x gm6, 0.8 to 1.2; design review R1), bench benches/rz.sp.

Change: every PMOS of the replica stack (M6r, Mzr) and Mz itself in an n-well tied to its own source, so
that no body effect adds to the stack's VSG (spice/replica.sp, spice/stage2.sp as committed).

Result (signoff run, schematic): 1.18 tt, 0.96 ff_cold, 0.81 ff_hot; 3.06 ss_hot, 15.1 ss_cold. The well
ties save about 60 mV; at ss_cold the stack VSG6 + VSG(Mzr) = 0.59 + 0.47 V leaves vrz at about 0.01 V,
the sink Mb leaves saturation and Mz's VSG is capped at n1 = 0.48 V. Kept: the best figures of the three.
