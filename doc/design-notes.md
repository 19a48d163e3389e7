# Design notes

Each design failure met on the way, with its cause and its fix. Figures come from the schematic
(transistors with the kit's junction areas; estimated wire loads where a section says so), from the bench
named beside them or from a one-off ngspice run of the block at the corner named; figures from the
extracted layout say so.

## Bias (spice/bias.sp; benches/startup.sp, benches/bias_tb.sp, benches/bias_char.sp)

- **First core ran 9 to 44 % above its equation.** With the NMOS mirror at w=2u l=1u (moderate inversion)
  the branches differed by 7.8 % (mn1 at VDS 0.56 V, mn2 at 0.38 V) and ibn was 14.3 uA at tt. Cause:
  channel-length modulation and DIBL of a short mirror with unequal drain voltages, which the beta
  multiplier amplifies. Fix: mn1/mn2 at w=1u l=4u (0.1 % at tt); l=2u still left ff_cold at +21.7 % of
  design (ibn 12.76 against 10.48 uA), l=4u brings it to +12.3 %. The rest at ff is the output mirror
  (mp3 at VSD 0.92 V against mp1's 0.57 V, L = 1 um).
- **The plain square law missed the design current.** At 3 to 8 uA the core PMOS (W/L = 2, L = 1 um) are
  in moderate inversion: K' from the strong-inversion slope (74.5 uA/V^2) puts ibn about 9 % low at tt, and
  the K' that reproduces the pair's own VSG difference rises from 63.7 to 75.5 uA/V^2 over 3 to 8 uA.
  Fix: K' fitted on the core's own pair (unit and K = 4 diodes) at five currents, and the design current
  solved as the fixed point I = 0.25 / (K'(I) Rs^2) (benches/bias_char.sp, baltrim/bias_design.py).
  Result: settled ibn lies at -6 to +12 % of design at the five corners.
- **A strong start-up device overshot.** mst1 at w=0.3u l=1u pulled vbp 0.1 V past its settled value:
  ibn peaked at 2.0x and settled to 1 % only after 42 ns at tt. Fix: w=0.15u l=2u; ibn rises from the
  power-down state with no overshoot at tt.
- **The ready detector loaded vbp and slowed the core.** Full copies of mp1 and mp2 added 10 of 24 um^2 of
  gate on vbp. Fix: half copies (md1 w=1u, md2 4 x 1u, Rd doubled).
- **The long NMOS mirror slowed the start-up.** l=4u (against l=2u) moved from_off_ns at tt from 30 to
  53 ns and at ss_hot from 61 to 89 ns (budget 60 typical, 120 worst corner, limit 200): kept for the
  design current's accuracy at ff.
- **uic did not hold the .ic states.** With `tran ... uic` the bias nets did not start at their .ic values
  (vbp at 0.67 V where .ic gave 1.2 V). Fix: .ic without uic; ngspice then holds the .ic nets in the
  initial operating point and releases them at t = 0.
- **A failed .meas voids a sign-off run.** `meas ... cross=last` on a band edge that is never crossed
  prints an error. Fix: each settle or hold measure runs only when its crossing must exist (signal outside
  the band at t = 0; hold high at some time and low at the end).
- **The macro stayed asleep in 2 of 24 mismatch samples at ss_hot and ss_cold.** With the new mismatch
  row (wake over 24 samples at every corner), samples 18 and 21 never woke: the bias was up, but the ready
  detector's y settled at 0.6 to 0.8 V, above yb's threshold, so hold never fell (y reached 0.50 V at tt in
  sample 18). Cause: with Rd = 1.12 Rs on half copies, md2 carried about 92 % of md1's current at the
  settled vbp (square law: sqrt(r) + 1.12 r = 2), a margin of 8 %, which a few millivolts of mismatch in
  the 1 um^2 detector devices and Rd against Rs use up. Fix: full copies (md1 2 um^2, md3 and md4 4 um^2)
  and Rd = 1.6 Rs, a margin of about 30 % of the current: y settles at 15 to 21 % of vdd over the same
  120 draws (a one-off run of the bias alone), hold falls 31 ns after pd at 89 % of the settled ibn (tt),
  and wake_mismatch is met at every corner (`signoff sim ... wake --samples 24`). The detector now costs
  10 uA instead of 5. The bias bench (benches/bias_tb.sp) prints y's level and the row ready_margin holds
  it at 30 % of vdd or less over 24 samples at every corner.
- **Open: hold from the all-vdd and all-vss states.** From every net at vdd, the detector's mirror node
  (vbd) starts charged, so y is pulled low and hold falls within 0.6 ns, while ibn is at 43 to 186 % of its
  final value; from every net at vss hold falls once during the first current spike and rises again
  during the following dip. From the state that power-down leaves (the only one a wake sees), hold falls
  once, at 92 to 99 % of the settled ibn.
- **The release came before the core's vbn had settled (design review R21).** With M7's gate always on
  vbn (stage2.sp), the core's vbn node carries about 2 pF and ibn charges it in tens of ns; the detector,
  a copy of mp1 against the copy of mp2, watched only the bias's own core, so hold fell 31 ns after pd
  with vbn at 0.27 of its 0.42 V (tt) and the loop closed on starved sinks: out swung from 0.36 to
  0.91 V (glitch 288 % of the 100 mV signal, a one-off wake run of the schematic). Fix: md4, the sink of
  the detector, sits on the ibn pin itself (the core's vbn) as half of the vbn unit (w=2u l=2u), so that
  it carries mp1's current only once vbn has settled; md1, md3 and their power-down switch go (5 uA
  less). hold now falls 62 ns after pd at tt with vbn at 96 % of its level; the wake rows stay met
  (100.9 ns at ss_hot, the worst, `signoff sim signoff/baltrim.toml wake --schematic --samples 0`).
  The bias also drives a second line, run (high from pd's fall), for the core's footers and pull-ups.
- **A false release after a short sleep.** After 50 ns asleep the core's vbn still held 0.26 to 0.27 V
  (M7's gate charge, through the one diode), and once pd fell md4 pulled y down from that charge before the
  restarted core drove md2: hold fell to 0.74 V for a few ns at ss_hot (a one-off wake run of the schematic,
  light 20 uA, awake 0.85 us, asleep 50 ns); with the larger preset sink of stage2 (Amplifier stages, 14)
  it fell to 0 V, gd rejoined vbn as hold rose again, vbn dropped to 0.09 V, and the glitch was 26.6 %
  against 5.8 % after a long sleep. Fix: mpd6, the ibn pin to vss while pd is high (w=1u l=0.13u), so
  that every wake starts from vbn at 0 V as from a long sleep: 4.3 to 13.5 % after 50 ns asleep at the
  five corners, hold stays at vdd until the release (same one-off runs).
- **The start-up bench's supply ramp stepped at 10 ns.** Its 110 us transient took every copy of the bias
  through 11000 steps at most 10 ns apart for one figure, ibn at 110 us. Fix: steps of at most 100 ns there;
  every figure of the bench is the same at every corner, to the last digit, and a run takes 46 to 49 s
  instead of 56 to 57 s (`signoff sim signoff/baltrim.toml startup --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
  --samples 0 -j 4`, 2026-12-26, against CI's clean-clone run of 2026-12-26 from 00:21). The 2 us transient
  keeps its 0.05 ns step: against a 0.025 ns run, 0.1 ns moves the settling times by up to 0.06 ns and
  hold_o_pct by 0.19 points (ff_cold), where 0.05 ns is off by at most 0.025 ns and 0.03 points (hand runs
  of CI's run.sp at the five corners).
- **Fault bias_rs_long was not counted.** Aimed at row phase_margin (bench `trimmed`, 54 to 85 s a corner),
  the slip takes the margin under 55 deg at four corners but stops the loop at ff_hot, where `trimmed` exits
  with an error, and the tool counts no catch (CI's clean-clone run of 2026-12-26 from 00:21). Fix: the
  fault is aimed at row idd_awake (supply bench, tt only, about 17 s): the awake current falls to 357 uA at
  tt (329 uA at ss_hot) against 860 uA by design, outside the bench's 50 to 150 %, and the bench prints no
  idd_awake_ua (`signoff sim signoff/baltrim.toml supply --corner tt,ss_hot --samples 0` on a patched copy,
  2026-12-26), as the bench's own check of a dead bias does; no_startup_wake is counted in the same way, by
  its row's missing value. In CI's clean-clone run of 2026-12-26 from 04:00 the fault is caught: "caught by
  spec:idd_awake: 1 of 1 runs gave no value" (signoff run, faults 5 of 5).

## Amplifier stages (spice/stage1.sp, stage2.sp, replica.sp; benches/rz.sp, benches/openloop.sp)

1. Nulling device off at the slow corners (design review R1, not fixed; the rz_tracking row is pending).
   rz_gm6 = 3.06 at ss_hot and 15.1 at ss_cold, where the target is 1 +- 0.2. Cause: headroom. The
   replica puts vrz at vdd - VSG6 - VSG(Mzr) = 1.08 - 0.59 - 0.47 V, about 0.01 V at ss_cold, so the sink
   Mb leaves saturation, Iz falls from 54 to 32 uA, and Mz's VSG can be no more than n1 = 0.48 V. With
   its gate at vss, a PMOS whose source sits at n1 would need about 600 um to reach 1/gm6 at ss_cold.
   Tracking holds where vrz stays above about 0.12 V: 0.81 to 1.18 over tt, ff_cold and ff_hot. The
   textbook stack needs about 1.25 V at ss_cold. Three attempts (benches/rz.sp unless stated):
   (a) each PMOS of the stack and Mz in a well tied to its own source: saves about 60 mV; 3.06 and 15.1
   (kept). (b) Mz and Mzr doubled in width: 1.99 at ss_hot and 8.72 at ss_cold, but 0.75 at ff_cold and
   0.63 at ff_hot (0.92 at tt): a wider Mz only rescales Rz, so four corners missed instead of two; not
   kept (phase margin moved less than 1 deg at tt, ff_cold). (c) an NMOS Mz (gate above n1) with an NMOS diode
   in the replica: benches/rz_nmos.sp, an op run of one 2 um finger at 10 to 20 uA with its source at n1's 0.49 V
   (ss, 0 C, body on vss) gave VGS 0.61 to 0.65 V, so vrz would have to sit at 1.10 to 1.14 V, above the
   1.08 V supply: ruled out before it was drawn. Effect of the miss: at ss_cold Rz = 1.8 kohm moves the
   zero into the left half-plane near 400 MHz; the loop stays stable with margin (phase margin 70.9 deg,
   peaking 0.13 dB, bandwidth 112.5 MHz at ss_cold, `trimmed`).
2. Mz's n-well on x forward-biased asleep. 16 uA at ff_hot asleep. Cause: asleep x is on vref
   (0.65 V) while n1 is at vdd, so n1's p+ faced an n-well 0.67 V lower. Fix: the well goes on n1.
   Mzr's well in the replica is on n1r to match. n1r is pulled to vdd asleep along with vrz, so that
   Mzr's junctions never forward-bias either (that had been 48 nA).
3. Unit NMOS sinks leak asleep. The l = 1 um unit has a low threshold and leaks about 20 to 25 nA per
   unit at ff_hot with its gate at vss. The replica's 5 units and the tail's 7 units leaked about
   0.25 uA. Fix: a footer switch (gate holdb, now run) under the replica's sinks and under M5, about 2 mV awake.
   (An earlier header on M6r cost 10 mV of vrz headroom and did not stop the path through Mb; it was
   dropped.)
4. Asleep current floor at ff_hot: 0.49 uA for the three blocks, against 0.3 uA (not fixed). Cause:
   subthreshold drain leakage of the minimum-L PMOS devices that span vdd to vref asleep. M6 (132 um)
   leaks 0.25 uA into out. Mz (88 um, n1 at vdd to x at vref) leaks 0.19 uA. At ff_hot L = 0.13 um
   leaks 1.9 nA/um, L = 0.18 um 0.74 nA/um and L = 0.25 um 0.44 nA/um, but a longer L on M6 or Mz
   costs C1 roughly as L squared. M7's own off-state leakage (about 1 uA at ff_hot) is drawn from out,
   that is from the vref pin and M6, not from vdd.
5. Mirror pole. With M3/M4 at 12 um x 0.5 um and the pair at 28 um, the open-loop phase fell to -135 deg
   at 470 MHz against 630 MHz with a small mirror. The mirror pole (gm3 over about 0.15 pF) sat near
   280 MHz. At 10 um x 0.5 um with the 40 um pair it took the loop's phase margin to 51 deg at tt (limit
   55). Fix: a third of the gate area (pair L 0.3 um, mirror 6 um x 0.3 um): 58.8 deg at tt
   (`signoff sim ... trimmed --corner tt`). The cost is the input flicker corner, 0.9 to 2.2 MHz; the
   integral from 10 kHz is set by the white noise above 10 MHz.
6. M1 out of saturation at ss_hot. With M3/M4 at 6 um, VSG3 left M1 0.09 V of VDS against a VDS,sat of
   0.14 V. gm1 seen through the mirror fell, the open-loop GB dropped to 193 MHz and en rose to 10.8 nV/rtHz.
   Fix: M3/M4 at 10 um (lower VSG). Result at ss_hot: 231 MHz, 9.8 nV/rtHz.
6a. Wake at ff_hot printed nothing. With the mirror at 6 um x 0.3 um its VSG was 0.05 V above M6's, so M1
   and M2 saw unequal VDS: 12 mV of input offset at ff_hot with 20 uA flowing, and the wake bench's
   final signal fell outside its +-10 % window of 20 uA x Zt (R9's sanity check), so no wake_ns was
   printed. Fix: mirror 8 um x 0.22 um, the same gate area, VSG 0.55 V near VSG6: 2.7 mV at tt, 6.7 mV
   at ff_hot; wake at ff_hot 71.7 ns, phase margin 59.0 deg at tt, 58.4 at ff_cold (Cf back at the
   maximally flat 0.30 pF).
6b. The wake guard refused a live macro at ff_hot (9 of 24 mismatch samples). The final signal was
   100.0 mV against 20 uA x Zt = 90.8 mV: the macro's output offset (7.4 mV systematic at ff_hot, plus
   mismatch) took most of the +-10 % window. Fixes: (1) the mirror at 12.8 um x 0.16 um, near M6's
   current per square, so that M4's VDS equals M3's: the dark output offset falls from 7.4 to 3.1 mV at
   ff_hot and is under 2 mV at ss_hot, ss_cold and ff_cold (a one-off dark run). That raised the mirror's
   gm and its noise (43.5 nA at ss_hot with the wire budgets, 10.4 um x 0.13 um gave 44.8 nA), so the
   tail went from 9 to 11 units (110 uA): 41.4 nA at ss_hot, the same as before the change. (2) The wake
   benches turn the light off at the end and judge the settled signal against the dark offset plus the
   light times the transimpedance (tests/test_benchpost.py covers both signs of offset and a macro stuck
   asleep with an offset); the 60 uA copy is judged against its own large-signal transimpedance.
7. Input hold too weak at 1.08 V. A 20 um + 20 um transmission gate dropped 103 mV at 60 uA at ss_cold,
   because the NMOS has 0.43 V of drive and the PMOS body effect (well at vdd, source at 0.65 V) is
   large. Fix: the PMOS's well goes on inp (inn and inp stay within millivolts of each other); 24 um NMOS
   + 48 um PMOS: 7 mV at tt, 16 mV at ss_cold. The out and x holds keep their wells on vdd, because awake
   those nodes rise above vref.
8. Bench servo found a false operating point. The rz bench's first DC servo, a linear CCVS of gain 1e5,
   converged with n1 at 22 V. Fix: a tanh-limited servo, clamped within the rails.

9. M7 pulled current out of the vref pin while the bias started (review case: M7 on while hold is high).
   Until hold falls, M6 is off and out is tied to vref, but vbn is already up, so M7 sank up to about
   0.44 mA from vref; a 1 kohm, 100 pF source would sag and miss the wake. Fix: M7's gate is switched
   from vbn to vss while hold is high (Mg7, Mg7p). Cost: at release M7's gate (about 1.5 pF) shares its
   charge with vbn, which falls from 0.41 to 0.18 V and recovers in about 30 ns. The wake bench now also
   wakes a copy fed through 1 kohm and 100 pF (row wake_vref_1k): 74.7 ns at tt, 123.7 ns at ss_cold.
10. The release shared vbn with M7's gate (design review R21; supersedes the gate switch of note 9).
   At hold's fall M7's gate (about 1.5 pF) joined vbn, which fell from 0.41 to 0.13 V for about 30 ns;
   n1 was released from vdd, so out fell with M7 alone until stage1 pulled n1 down: out swung from 0.26
   to 1.13 V at tt (glitch 388 % of the 100 mV signal, one-off wake run of the schematic). Fix: M7's gate
   always on vbn and a footer M7f under its source; the footers of M7, the tail and the replica and the
   pull-ups of n1, vrz and n1r switch on a new line, run, from pd's fall, so that every sink starts from
   vbn with the bias while hold keeps in and out on vref; x is held on n1 (Mh2, not on vref), and n1 on
   stage1's mirror diode n1m (Mh4), so that M6 starts with M7. Holding n1 at vdd until the release
   instead (no preset) left the glitch at 485 % (tt) and 492 % (ss_cold): n1 has to move about 0.5 V
   before M6 conducts, and out falls meanwhile.
11. Open: out's hold carries M6 and M7's difference while the sinks start (glitch_pct not met). While
   vbn rises, n1's gate charge (about 0.34 pF with x and Cc, 0.5 V) comes out of the current that sets
   n1's level, so M6 lags M7: up to 150 uA flows from the vref pin through out's hold at tt, and out sags
   30 mV below vref (glitch 30 % at tt, 40 % ss_hot, 102 % ss_cold, 19 % ff_cold, 17 % ff_hot, one-off
   wake runs of the schematic). Presetting n1 from the replica's n1r (M6 = 13 x M6r) gave the same: 30 %
   at tt, 98 % at ss_cold, where the replica's lack of headroom (note 1) also puts n1r 45 mV above n1's
   settled level; on n1m (the tail's 110 uA) the preset is 16 mV high at tt and 38 mV at ss_cold, so
   37 to 77 uA still flows through the hold before the release, and out kicks by +-32 mV at the release
   in the dark. A wider preset switch (4 and 10 um against 1 um) changed nothing: the lag is the gate charge,
   not the switch; 4 um cost 0.3 deg of phase margin at ff_hot (`trimmed`), so Mh4 stays at 1 um. M7's
   footer and Mh4 together cost 0.3 deg there (61.8 against 62.2 deg, schematic). Next: n1's charge from a path that does not set M6's current, or the loop closed as a
   follower (out joined to in) before the final release, so that M6 follows M7 by feedback.
12. n1 preset on its own diode (supersedes Mh4 of note 10; note 11's lag mostly closed). Stage1's diode
   gave n1 only M2's 55 uA against M7's 650 uA while the sinks ramp. Fix: M6d, 8 fingers of M6 as a
   diode, fed by M7d, 40 units of M7 (400 uA while held, none awake), joined to n1 by Mh5 while hold is
   high; x moves to n1m (Mh2), so that Cc's charge is drawn by the tail. glitch_pct at 20 uA: 6.6 % tt,
   11.2 % ss_hot, 17.5 % ss_cold, 4.6 % ff_cold, 4.3 % ff_hot; 60 uA 3.6 to 6.9 %; dark 33 mV tt, 43 mV
   ss_hot, 86 mV ss_cold, 69 mV ff_cold, 83 mV ff_hot (33, 48, 107, 75 and 99 mV before)
   (`signoff sim signoff/baltrim.toml wake` and `wake_extra --schematic --samples 0`, glitch from their
   wake.txt; the dark from one-off runs of the same deck). On the way: 20 units left 30 % at ss_cold;
   x on n1 with 40 units 24 %; a footer on hold under M7d turned it off by its source and dumped its
   channel charge into vbn at the release (+30 mV on vbn at ss_hot, a 40 mV kick of out in the dark at
   tt); M7d's gate is now passed from vbn (Mgd) and pulled to vss (Mgd0) after the pass has opened.
   Mgd at 2 um let gd lag vbn's ramp (M7d 12 % short of M7 a unit at ss_cold): 8 um.
   Cost: 80 um^2 more gate on vbn, so vbn and the release are later: wake 82.5 ns at tt, 119.2 ns at
   ss_hot, 104.3 ns at ss_cold (68.0, 100.4 and 94.1 before; wake_fast missed at both slow corners,
   `signoff sim ... wake --schematic`). Phase margin (`trimmed`, schematic): 61.59 against 61.63 deg at
   ff_cold, 61.78 against 61.83 at ff_hot. Twice out's hold (Mh3) would halve what every uA of
   difference costs, but took 0.45 deg at both ff corners: not taken.
13. Open: over 24 mismatch samples the preset is not close enough at the slow corners (glitch 16 to 52 %
   at ss_cold, median 18.1 %, 6 of 24 over 20 %; 7 to 37 % at ss_hot, 4 over; tt 6 to 7 %, ff_cold 4 to
   5 %, ff_hot 4 to 17 %; `signoff sim ... wake --schematic --samples 24`, glitch from each sample's
   wake.txt; before this change ss_cold gave 92 to 106 %). In the worst sample (ss_cold, 3) n1 is preset
   13 mV above the nominal run's at the same vbn and out drifts 50 mV below vref before the release.
   Cause: M6 against its preset diode. 3 ns before the release M6 carries 0.87 of M6d's current a finger
   in that sample against 1.11 in the nominal run, while stage1 puts less than 2 uA into n1 (M4 - M2) in
   both (one-off reruns of the sample's deck with the devices' currents saved). The kit's mismatch draws
   each instance's L with 2 nm sigma whatever its width, and at ss_cold, 3 ns before the release, M6 runs
   at half its final current near threshold, where the threshold's roll-off with L makes a few mV a
   large share of the current; no copy can follow M6's own draw, only feedback through M6 can. (Drawing
   M1 to M4 without mismatch, mm_ok=0, seemed to cure the sample, but it changes the other instances'
   draws too: M6 against M6d went back to 1.12.) Out's hold is about 430 ohm at ss_cold, so every 10 uA
   of difference costs 4 mV. The VDS difference adds a systematic part: M6d runs at its VSG (0.56 V at
   ss, 0.42 V at ff_hot), M6 at vdd - vref (0.43 and 0.67 V), so M6 leads by about 11 % at ss_cold 3 ns
   before the release and by about 200 uA at ff_hot, where the dark kicks 80 mV. Tried: in joined to out
   instead of vref while held (stage1 then senses out's difference through out's hold): 30 % at ss_cold,
   worse, since the light then crosses both holds and the preset diode leaves that loop a gain near 1;
   n1 also joined to n1m (Mh4 back, 1 um): 25 % nominal and 23 to 52 % over the samples at ss_cold;
   stage1's tail held off until the release: 44 % at ss_cold (the tail starts at the release). Next: the
   loop closed through M6 itself in a phase after the ramp (out joined to in, the preset diode cut), which
   needs a second edge after run and before hold's fall.
14. The ramp's sag at the slow corners (supersedes the proposal at the end of note 13). With the replica's
   rework (M6's well on n1, x on n1) the mismatch spread that note 13 measured is gone: at ss_cold the
   glitch was 22.3 % nominal and 20.8 to 23.8 % over 24 samples, at ss_hot 9.9 and 9.1 to 10.4 %
   (`signoff sim signoff/baltrim.toml wake --schematic --samples 24`). The excursion is a sag of out under
   vref 56 ns after pd at ss_cold, 30 ns before the release, while vbn crosses M7's threshold: nd and n1
   fall at 50 mV/ns, n1 within 15 mV of nd, and the current that moves n1's charge (M6's gate and well,
   Cc) is M7d's, which M6d then lacks, so M6 lags M7 by about 45 uA through out's hold (430 ohm). The
   lead later in the ramp (up to 175 uA into the vref pin, out at 0.71 V) lies inside the band from vref
   to the final level. A follower phase after the ramp (out joined to in, the preset cut) comes after
   the sag, so it was not built. Fix: M6d and M7d doubled at the same ratio (16 fingers, 80 units):
   the charge is a smaller share of M7d's current. glitch_pct 5.7 % tt, 6.4 % ss_hot, 14.1 % ss_cold,
   5.6 % ff_cold, 4.7 % ff_hot; over 24 samples 12.7 to 15.5 % at ss_cold and 6.0 to 6.9 % at ss_hot
   (wake 115.6 to 128.0 and 130.5 to 140.8 ns). Tried (scratch runs of the same deck): M6d at 7
   fingers against 40 units (M6 leading by 14 %) changed nothing (21.4 %), since the sag is dynamic;
   12 fingers and 60 units 16.8 % (15.6 to 17.8 % over 24 samples at ss_cold); M7d at L = 0.5 um (the
   same W/L, a quarter of the gate) 35.5 % at ss_cold and 33 % at tt, as M7d no longer tracks M7; out's
   hold twice as wide 12.4 %, but it costs 0.45 deg of phase margin at the fast corners (note 12).
   Cost: 80 um^2 more gate on vbn, the release about 16 ns later at the slow corners (wake 134.5 ns at
   ss_hot, 119.8 ns at ss_cold, against 117.6 and 99.8), so wake_fast is missed at ss_cold too. M6d and
   M7d carry no current awake; the phase margin is unchanged (`trimmed --schematic`: 60.29 deg at ff_hot,
   60.13 at ff_cold, as before; 121.9 MHz at ss_cold). glitch60_pct 3.8 to 6.1 %, dark 30 to 63 mV (33 to
   66 before; `wake_extra --schematic --samples 0`).
15. Open: M6's lead after the ramp into the vref pin (review R21), and wake_vref_1k with it. Once vbn has
   crossed M7's threshold, M6 leads M7 until the release: n1 sits about 30 mV under nd at ss_cold, and at
   ff M6's VDS (vdd - vref) exceeds M6d's (note 13). With 20 uA of light up to 132 uA flows from out's hold
   into the vref pin at ss_cold, 149 at ff_cold and 177 at ff_hot (180, 157 and 185 before note 14;
   one-off wake runs of the schematic without the wells). Out stays inside the band, so glitch_pct does
   not see it, but a 1 kohm, 100 pF reference takes it as charge and recovers with its own 100 ns. The
   row wake_vref_1k is missed on the schematic at four corners, 96 to 413 ns, worst at ff_hot, where the
   lead is largest, which points to this charge besides the light's own 20 mV through 1 kohm (164 to
   382 ns before note 14; `signoff sim signoff/baltrim.toml wake_extra --schematic --samples 0`). A follower phase after the ready edge does not reach it: a trial with out joined to in
   by a transmission gate (8 um + 16 um) from hold's fall until a second edge about 20 ns later (a
   starved inverter on vbn inside tia_core, no new port) left the vref pin's current before hold's fall as
   it was (92, 143 and 170 uA at ss_cold, ff_cold and ff_hot), because M6's lead builds up before the ready
   edge; it did soften the release (glitch 2.5 to 12.3 %, dark 22 to 46 mV; one-off wake runs of the
   schematic without the wells) at about 20 ns of wake, and was not kept. Next: a preset that follows
   M6's VDS (M6d's drain at vref's level rather than on its gate), or the follower phase begun before the
   end of the ramp.
16. The rz bench's operating point failed at ss_hot on the extraction. From ngspice's default guess
   dynamic and true gmin stepping, source stepping and the transient op all failed, so rz_tracking had no
   value there while the schematic gave 1.009. Cause: the start, not the circuit. The bench closes a DC
   servo of very high gain around the amplifier (in set by a tanh of out's current through a 1 kH choke),
   and from all nodes at zero the solver did not find the awake state of the extracted core; from the
   awake bias's levels the same netlist converges at once. Fix: a .nodeset of those levels (hold at 0, run
   and the inverters' outputs at vdd, ibn, vbp, vbnc and the detector's sources near their values), the
   bench's own check still refusing any state but the awake one: 1.009 at ss_hot, the other four corners
   as before to the three digits printed (0.877, 1.076, 0.794, 0.819) (`signoff sim signoff/baltrim.toml
   rz --corner C`, extracted, 2026-12-26).
   The three later analyses (two AC, one transient) still went through gmin stepping from the same guess,
   26 s a run at tt and ff_hot. Since then the first operating point's own levels (19 nets, set with
   alterparam after it) are each later analysis's guess, and they converge by Newton's method directly:
   every printed line equal, 5 to 11 s a run (`signoff sim signoff/baltrim.toml rz --corner
   tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2`, extracted, 2026-12-26 02:45).
17. rz_tracking over mismatch (not fixed, out of reach: doc/attempts/rz_tracking_g.md). Over 24 samples a
   corner the figure runs from 0.708 (ff_cold) to 1.189 (ss_cold) on the schematic and 0.749 to 1.227 on
   the extraction at those two corners, a ratio of 1.62 to 1.68 against the window's 1.5, so no width of
   Mz fits every sample. The spread comes from every device of the stack and from the bias's current; the
   replica at twice its area (50 uA more) cut it by a fifth only. The design keeps Mz at 106 fingers, about
   the geometric middle of the corners and the crossings (0.794 to 1.142, extracted).

Notes 18 to 24 hold the sizing history that stood beside the devices in spice/stage1.sp, stage2.sp and
replica.sp; the netlists now give each device's reason alone. Figures are the schematic's, from the bench
named, at the time of the change (dates were not recorded in the comments).

18. x held on n1m kicked Cc out at the release (Mh2). Cause: with M6's well on n1 (forward body bias),
   n1 sits about 80 mV under stage1's mirror diode n1m, so x on n1m was that far from n1: glitch 62 to
   126 % over the corners, 4 to 62 % with x on n1. Fix: Mh2n/Mh2p join x to n1 while held (x held on vref
   had needed Mz to join it to n1 once vrz was set). Run: wake bench, schematic.
19. n1 sat under nd through a narrow preset switch (Mh5). Cause: at 2 um n1 sat 55 mV under nd at ss_cold
   (the junctions on n1 and stage1's error through the switch's few kohm): glitch 62 %. Fix: 8 um, 22 %;
   16 um no better. Run: wake bench, schematic. The preset's own size (20, 40, 60, 80 units of M7d: 30,
   22.3, 16.8 and 13.6 % at ss_cold, 12.6 to 14.5 % over 24 samples with 80) is notes 12 and 14.
   M6d's well went on nd, as M6's on n1, because on vdd M6d's VSG exceeded M6's by the body step.
20. M7d's gate lagged vbn's ramp (Mgd). Cause: with 40 units (80 um^2) on a 2 um pass (0.4 V of drive at
   ss_cold) M7d ran about 12 % short of M7 a unit 3 ns before the release, and M6 lagged. Fix: 8 um, glitch
   18.9 -> 17.5 % at ss_cold; 20 um gave 16.9 % but a larger kick at the release at ff; with 60 units 12 um
   gave no better than 8 um (16.1 against 16.4 %). Run: scratch runs of the wake deck, schematic. The footer
   on hold that Mgd/Mgd0 replaced is note 12.
21. nd floated awake (Mpn). Cause: awake nothing drives nd (M7d off, Mh5 open), and a node left to the
   leakages stopped the rz bench's operating point at ss_hot. Fix: Mpn, nd to vdd while awake, weak
   (about 2 uA) so that it does not pull n1 through Mh5 in the fraction of a ns both conduct at the
   release. Run: rz bench, ss_hot.
22. Out's hold (Mh3) drops 10 mV at 60 uA at tt and 32 mV at ss_cold; asleep it carries only the Rf current
   set by stage1's input hold drop, about 1 uA. Not a failure: the figures that sized it (wake_extra's 60 uA
   copy, schematic).
23. Cc and the loop's crossover. Sized with the 90 uA tail: the loop's phase margin stayed within 0.5 deg
   from 10 x 10 to 12 x 12 um (the feedback network's lag falls as the crossover rises, as fast as the
   amplifier's own grows), while the bandwidth at ss_cold rose about 6 MHz with the earlier replica; so
   the smallest, 10 x 10 um (0.150 pF at cap_typ, 0.165 at cap_wcs). The amplifier alone at unity feedback
   keeps 62 deg at tt (benches/openloop.sp; 57 before the replica's rework). M6 at 13 fingers: gm6 11.6 mS
   at tt with the body term (benches/rz.sp); 13 rather than 11 fingers is the Layout section's phase
   margin fix. Mz at 106 fingers: rz_gm6 0.91 tt, 1.05 ss_hot, 1.12 ss_cold, 0.82 ff_cold, 0.85 ff_hot and
   0.89 to 1.19 at the six crossings (benches/rz.sp, schematic, before the wake's preset; the extracted
   figures are note 16).
24. The replica's figures (replica.sp's sizes). M6's body step dVB is 0.067 V at ff_hot to 0.082 V at
   ss_cold at M6's density; with Mzr at 1 uA/um and its well on vrz, vrz sits at 0.10 V at ss_cold and
   0.18 V at ss_hot, and Rz x gm6 ran 0.82 to 1.12 over the five corners (benches/rz.sp, schematic, before
   the preset). Mzr's forward body bias takes 0.09 V off its VSG at ss, 0 C. Iz = 30 uA also slews vrz from
   vdd at wake: at 10 uA the wake took 9 to 13 ns longer (wake bench, schematic). Stage1: M3/M4 give 43 %
   of the input-referred noise power at ss_hot and M1/M2 29 % (41.0 nA on the schematic, 41.5 nA extracted,
   `trimmed`); the pair at L = 0.5 um cost 2.6 deg of phase margin through its capacitance on inn and n1m,
   and below 0.3 um its flicker noise rises; M5f leaves the tail about 2 % low; the input hold drops 7 mV
   at tt and 16 mV at ss_cold at 60 uA (note 7). M6's source junction, forward-biased by VSG6, feeds
   0.14 uA into n1 at ss_hot and 1 nA at tt (rz bench, schematic).

## Feedback network and trim (spice/feedback.sp, baltrim/trim.py, baltrim/trim_table.py)

**F1. Code 15 to 16 stepped only 0.4 LSB (DNL -0.58).** First cut: switches scaled exactly with their
segments (Ron_k = rho R_k, rho about 0.4), segment 16 nearest in. Cause: at 20 uA the chain drops about
10 to 20 mV from fb to segment 16, so its PMOS has less overdrive and more Ron than the ratio assumes, and
the MSB weighs 3.6 % less. Fix: segments 16, 8 and 4 switches 15, 7 and 3 % wider than binary; worst DNL
at the table's level now -0.06 LSB (tt), -0.22 LSB at the worst crossing (ss, res bcs, 0 C).

**F2. The trim law moved with the DC level: range only +-11 % and +0.45 dB after trim at ss with no
photocurrent.** Cause: with the gate at 0 V a PMOS on a 0.65 V channel has about 0.2 V of overdrive (less
at ss): Ron at 0.65 V is 1.5 to 2 times Ron at 0.75 V, the table's level, so both the step and the offset
of the law change, and a part trimmed at 0 uA with the 20 uA table lands off target. Fix: every switch
doubled (rho from about 0.6 to 0.3, LSB switch 256 um); the error fell to +0.30 dB (ss, 0 C, trim and use
at 0 uA) and stays within 0.12 dB when trim and use are at the table's 20 uA. The residue is the PMOS's
overdrive at 0.65 V; a trim measured at the table's DC level removes it.

**F3. The table generator failed to load the kit's models.** Cause: the shell's PDK variable named another
kit, and the kit's ngspice start-up file loads its OSDI models from $PDK_ROOT/$PDK. Fix: the generator
sets PDK=ihp-sg13g2 and SPICE_USERINIT_DIR for its own ngspice run.

**F4. Copies of the network in one bench disturbed each other (Rf at code 16 read 5005.5 instead of
4999.5 ohm).** Cause: the copies shared one 1 kohm pin resistor, so their gates coupled through it. Fix:
each copy has its own pin resistors from an ideal 0 V or vdd node.

**F5. The bench printed nothing or garbage.** Cause: in ngspice's control language > and < are
redirections, a vector named c is the speed of light, and an echo whose text holds "gnd" lost its spaces.
Fix: gt, lt and "and" in conditions; no one-letter vector names; the figure is named cground_*.

**F6. Cf at the maximally flat first cut left too little phase margin.** baltrim/sizing.py's first cut, on its
generic capacitance estimates, gives 0.26 pF; on the transistors 13.2u x 13.2u (0.26 pF) left 56.1 deg at tt
and 55.6 at ff_cold against the 55 deg limit (bandwidth 160 and 187 MHz). Fix: 0.30 pF buys about 3 deg for
11 to 13 % of bandwidth: 59.0 deg and 143 MHz at tt, 58.4 deg at ff_cold, 112.5 MHz at ss_cold (`trimmed`,
schematic). On the extracted core the core's own margin at code 16 fell 1.9 deg to 54.2 at ff_hot; 14.3u
(+3 % Cf) with two more fingers of M6 brought it to 55.6 (`signoff run signoff/tia_core.toml`; the Layout
section's item). With the switches at rho 0.6 Zt at code 16 moved 5.13 k to 4.94 k from 0 to 60 uA;
doubling every switch cut the trim error that this drift brings at ss by a third (F2).

Not a failure, a consequence to watch: Zt at code 16 is 5.13 k at 0 uA and 4.94 k at 60 uA (small-signal),
a 3.8 % change from the switches' Ron, so the stretch linearity row (1 %) is expected to miss.

## The macro and its benches (spice/tia_core.sp, baltrim.sp; benches/; baltrim/trimmed.py)

- **The core had no bias.** The first tia_core.sp drew the vbn diode on an internal node and left the ibn
  pin unconnected: ibn sat at 1.2 V, vbn at 7 mV, and the linearity bench read a transimpedance of
  -8 kohm (the loop unbiased). Fix: the diode's gate and drain are the ibn pin itself (ibn is vbn); the
  same bench then read 5.09 kohm at tt.
- **The trim step ran at the corner's temperature.** In one ngspice run, `option temp=27` before `reset`
  was overridden by the header's `.temp` on reset (a resistor read its 85 C value). Fix: the `trimmed`
  bench takes the `.temp` line out of its copy of the corner's header and sets every step's temperature
  with `option temp` after `reset`; each step prints the temperature, supply and code it used.
- **The noise totals were read from a plot name that ngspice does not give.** `setplot noise2` failed after
  four AC runs; the integrated totals are the current plot right after `.noise`. Fix: read them there.
- **Tian's probe formula, orientation checked.** On an ideal inverting amplifier with Rf and Cin (one pole
  known by hand), the two-injection formula with vprobe from out to fb and iprobe into out gave the
  return ratio exactly (tests/test_trimmed.py); at tt on the transistors it agrees with the loop opened
  by a 1 kH inductor within 0.001 dB at 100 kHz (benches/loopcheck.sp).
- **The nodal loop model (baltrim/sizing.py) was 11.6 degrees optimistic on phase margin at tt** (70.6 against the
  schematic's 59.0) and 21.7 at ss_cold. Cause: the op readout in baltrim/trimmed.py took PSP's cgg, cdd and
  cgd, which are the intrinsic charges only; the overlaps (cgsol, cgdol) and junctions (cjs, cjd) are separate
  outputs and were missed, so M6's gate-drain came in at -1.3 fF instead of 51 fF and the mirror node at 19 fF
  instead of 31 fF plus an 18 fF bridge from in (M1's gate-drain). Cc was a stale 0.22 pF (the cap_cmim is 0.152
  pF) and Cf a fixed 0.30 pF over cap corners; the mirror diode's node also carries M1's and M3's gds (stage 1's
  Gm is 0.89, not 0.97 mS), and Mz's gate rides on the replica's diodes (vrz follows n1 at -8.5 dB).
  Fix: all overlaps and junctions read, Cc and Cf read from their elements, nodes m (with cim, cmn, gdm), x and
  vrz added, and the loop gain taken by Tian's probe at out/fb as the bench does: within 1.8 degrees and 3.2 %
  of the schematic at all five corners (trimmed bench, tt 60.5 against 59.0 degrees).

- **No bench saw the drawn n-wells.** Magic's capacitance-only extraction carries no n-well-to-substrate
  capacitance and PSP has no well junction, so the wells that move with a signal loaded nothing: Mz's on
  n1 (98 um2), the trim switches' on fb and c0 to c3 (171, 96, 61, 43, 35 um2), the input hold's on vref
  (44 um2) and Mzr's on n1r (7 um2). Fix: `make gds` writes each well off vdd beside the GDS
  (layout/wells.py, held against the GDS's own connectivity by tests/test_wells.py), and every bench on
  the core adds the kit's ddnwpsub for each (the decks through build/gds/tia_core_wells.sp, the command
  benches inside tia_core of the netlist they write). What moved (extracted core, wells against none,
  `signoff sim ... --samples 0` of both trees): the trimmed phase margin 60.31 to 58.41 deg at ff_cold and
  60.49 to 58.54 at ff_hot, the bandwidth 110.8 to 113.1 MHz at ss_cold, the peaking 0.0028 to
  0.0042 dB at ff_cold,
  model_bw 113.8 to 116.0 MHz at ss_cold. The core alone at ff_hot with 10 uA into ibn fell from 55.6 to
  53.6 deg (one-off run of the core bench's deck).
- **core_phase_margin with the bias's own current.** Its bench took a fixed 10 uA; it now takes ibn from
  the bias schematic at the corner (10.06, 9.33, 7.38, 11.77 and 14.29 uA at tt, ss_hot, ss_cold, ff_cold,
  ff_hot), with the wells: 59.0, 63.6, 71.3, 57.0 and 57.1 deg (`signoff sim signoff/tia_core.toml core`,
  extracted). At ff_hot the bias's 14.3 uA gives back the 2 deg that the wells take: the row is met at
  every corner, closest at ff_cold.
- **The output glitches by 3 to 5 times its signal at the release.** Row wake_glitch (benches/wake.sp,
  glitch_pct: out's greatest distance outside the band from the vref source's level to its final level,
  pd falling to the light's step): 387, 355, 478, 442 and 292 % at tt, ss_hot, ss_cold, ff_cold, ff_hot
  against 20 % (`signoff sim signoff/baltrim.toml wake --samples 0`, extracted). At tt out sits on vref
  until 45 ns after pd falls, where it reaches 0.27 V, and 6 ns later stands at 1.14 V before it settles
  on 0.751 V. In the dark the same swing is 186 to 341 mV (glitch_dark_mv, wake_extra), with 60 uA 129 to
  224 %. It comes with the release of the holds; not analysed further here. Open: the holds and their
  release are being reworked.
- **wake_vref_1k reads 326 to 347 ns once out is judged from the reference's source.** The pin sags with
  the light while asleep (20.2 to 20.9 mV through 1 kohm, vref_hiz_sag_mv) and recovers after the
  release; out less the pin hid the recovery, and the row read 52 to 117 ns. From the source's 0.65 V (`signoff sim
  signoff/baltrim.toml wake_extra --samples 0`, extracted): 326.8, 346.6, 326.1, 325.7 and 341.3 ns
  against 200 ns. Cause: after the release the pin recovers the sag through 1 kohm and 100 pF
  (100 ns), and out follows it; 1 % of the 100 mV signal is 1 mV of a 20 mV sag, ln(20) x 100 ns = 300 ns
  after the release. Open: the sag comes from the input hold, which carries the light into vref while
  asleep.

- **The wake benches' time step.** The wake decks stepped at 0.5 ns at most over 2.4 us (30 s a run, 125
  runs of wake alone in a sign-off), and the glitch was not converged at that step: against a reference at
  0.25 ns it read 0.7 to 0.9 points high at ff_cold and ff_hot. The decks (wake, wake_extra and the
  model bench's transient) now start with the light flowing at the operating point, let pd fall at 0.1 us
  (every later event 0.4 us earlier, end at 2.0 us; the windows after pd's fall, the step and the dark are
  unchanged), and step at most 5 ns with `option trtol=0.03`, which resolves the release where it happens.
  With the old 0.5 ns step the new timing gives the old figures within 0.001 at every corner.
  Check (hand runs of wake's run.sp from CI's clean-clone run of 2026-12-26 from 00:21, new timing, bias
  schematic and tia_core extracted, 2026-12-26; "fine" is 0.125 ns with trtol=1, "ref" 0.25 ns):

  | run | wake_ns fine | ref | 0.5 ns | new | glitch_pct fine | ref | 0.5 ns | new |
  |---|---|---|---|---|---|---|---|---|
  | tt | 104.531 | 104.504 | 104.751 | 104.561 | 5.689 | 5.684 | 5.674 | 5.683 |
  | ss_hot | 143.357 | 143.324 | 143.418 | 143.420 | 6.569 | 6.566 | 6.553 | 6.557 |
  | ss_cold | 130.350 | 130.341 | 130.541 | 130.404 | 13.718 | 13.713 | 13.670 | 13.709 |
  | ff_cold | 81.351 | 81.404 | 81.902 | 81.365 | 4.565 | 4.910 | 5.791 | 4.509 |
  | ff_hot | - | 97.068 | 97.472 | 97.070 | - | 4.203 | 4.865 | 3.885 |
  | tt sample 3 | - | 101.956 | 102.230 | 102.003 | - | 5.829 | 5.798 | 5.826 |
  | ss_hot sample 10 (slowest) | 151.252 | 151.211 | 151.303 | 151.314 | 6.234 | 6.231 | 6.221 | 6.225 |
  | ff_cold sample 7 (fastest) | - | 78.224 | 78.706 | 78.200 | - | 4.506 | 5.383 | 4.099 |
  | ss_cold sample 17 (largest glitch) | 125.377 | 125.404 | 125.683 | 125.433 | 15.240 | 15.571 | 15.959 | 15.096 |

  The rule was that each figure stays as close to the 0.25 ns reference as the 0.5 ns step was. It holds
  for 15 of the 18 pairs of runs and figures with the new step; it misses wake_ns at ss_hot (0.096 ns off
  against 0.094) and ss_hot sample 10 (0.103 against 0.092), and glitch_pct at ss_cold sample 17, where
  the 0.25 ns reference is itself 0.33 points above the fine one (the new step is 0.14 below that). The
  glitch falls as the step control tightens (ff_cold: 5.79 at 0.5 ns, 4.91 at 0.25 ns, 4.57 fine, 4.51
  new), so the old step overstated it: over the 24 samples at every corner (`signoff sim
  signoff/baltrim.toml wake --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 24 -j 4`, 2026-12-26) the
  new step reads the glitch up to 1.49 points lower than CI's run did, and on tt sample 12 and ff_cold
  sample 12 (0.86 and 1.49 points lower) it is within 0.07 points of the fine run (6.252 against 6.277, 5.858
  against 5.929; 7.112 and 7.343 at 0.5 ns). wake_ns moves by -0.61 to +0.05 ns over those samples.
  wake_zt_ohm and wake_offset_mv are the same at every step.
  Looser controls tried on the same runs: 2 ns with trtol=1 misses wake_ns at 6 of the 9 runs (up to
  0.57 ns off), trtol=0.1 at 5 ns misses it by 0.15 ns at ss_hot and ss_hot sample 10. The model's own
  wake (model bench's model.sp at tt, by hand) reads 100.82 ns at 0.5 ns, 99.26 fine and 99.17 new. A
  run takes 13 to 15 s instead of 34 to 37 s (`signoff sim signoff/baltrim.toml wake --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 4`, 2026-12-26), wake_extra 63 to 122 s instead of
  119 to 214 s. With the light flowing since the operating point, wake_extra's
  1 kohm, 100 pF reference (tau 100 ns) is settled when pd falls; before, 0.5 us after the light came on,
  it was 5 tau in, and vref_hiz_sag_mv now reads 0.07 to 0.11 mV more (21.83 against 21.74 at tt).
- **Every analysis of the `trimmed` bench went through gmin stepping.** CI's clean-clone run of
  2026-12-26 from 00:21 shows 24 to 32 gmin-stepping lines in each figures.log: from ngspice's default
  guess no analysis's operating point converged by Newton's method alone, and each `reset` starts again.
  At ff_cold and ff_hot the first iteration also warned "singular matrix: check node
  xc.net_13_8_n0_43" (and other nets of Rf's string in the model bench). That net is not floating: it is
  the Metal1 bar that joins the bottom heads of two rppd units of Rf's series string (columns 5 and 6 of
  the array at x = 11.5 and 13.8 um, y = -0.43 um; X7 and X3 in the extraction), and in the converged
  point it lies between its neighbours (0.6597830, 0.6597812, 0.6597793 V at ff_hot in the rz bench). It
  is a start-up state of the solver far from the solution. Fix: the operating-point run
  (trimmed.operating_points; the Verilog-A model's notes below): trim_step and figures now show no gmin
  stepping and no singular matrix in any of the 45 runs at the five corners and their mismatch samples;
  only the operating-point runs step gmin at ss_hot and ss_cold, where they converge so. Every printed
  figure equals CI's run, and a run takes 20 to 40 s at -j 3 instead of 34 to 61 s at -j 2 (`signoff sim
  signoff/baltrim.toml trimmed --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 3`, extracted core,
  2026-12-26 03:02).
- **gmin stepping's answer can be a wrong state.** In CI's run of `make trim-yield-short`, seed 2's
  operating point converged by gmin stepping with hold at 0.61 V, holdb at 0.48 V and ibn at 0.34 V
  (the ready detector caught half-way), and the block run started from it: Zt16 read 73.9313 dBOhm,
  where the awake state gives 73.9276 (seed 1, awake in both, agrees to every digit). A converged point is
  not a checked one: the state check above now refuses it.

- **vref_share's operating point fell back to the transient op at ss_cold.** The bench (two copies on one
  reference, review R27) starts copy a awake at the operating point. From ngspice's default guess it went
  through gmin and source stepping at tt and to the transient op at ss_cold, which the benches refuse; a
  .nodeset of the awake bias's and core's levels as benches/rz.sp has them (n1 at vdd - 0.45 V, vrz at
  vdd - 0.8 V) mended tt, ss_hot and ff_cold but not ss_cold. Cause: the start, far from the slow corner's
  awake core (ss_cold: n1 0.578 V, vrz 0.101 V, n1r 0.522 V, the tail 0.262 V). Fix: the guess at the slow
  corners' levels where they differ (n1 and x at vdd - 0.5 V, vrz 0.1 V, n1r and n1m at vdd - 0.56 V,
  the tail 0.26 V, nd at vdd), which hand runs of the ss_cold deck's operating point found to converge by
  Newton's method directly; every copy's state is checked by the post script as well (a's signal, b
  asleep at the start and released). Now four corners converge by Newton's method from the guess and
  ff_hot by dynamic gmin stepping, as the wake decks do there. The transient op had left copy b's asleep
  state a little off: at ss_cold b was held 116.9 ns against 118.1 ns from the converged point (its wake
  129.2 against 130.4 ns, the wake bench's own 130.4 ns), the pin's peak 179.4 against 179.7 uA; the other
  corners' figures are the same to the digits printed. Runs: `signoff sim signoff/baltrim.toml vref_share
  --corner tt,ss_hot,ss_cold,ff_cold,ff_hot` with -j 1 (both first guesses) and -j 2 (the last),
  2026-12-26, bias schematic, tia_core extracted.
- **A fifth copy in wake_extra moved the other copies' figures in their last digits.** Copy e (5 uA, review
  R30) has its own reference, and after the first trial its own pd and code pin resistors as well (F4's
  lesson), yet against CI's clean-clone run of 2026-12-26 from 04:00 the other figures move by a few
  thousandths: at tt wake60_ns 104.698 -> 104.704, glitch60_pct 5.942 -> 5.943, glitch_dark_mv 39.497 ->
  39.494, vref60_peak_ua 84.669 -> 84.671; at ff_hot glitch60_pct 5.215 -> 5.216, glitch_dark_mv 62.856 ->
  62.859, vref60_peak_ua 64.985 -> 64.988. wake_hiz_ns (row wake_vref_1k) is unchanged at both, 103.841 and
  422.049 ns, as are the transimpedances, offsets and vref_hiz_sag_mv; at the other three corners it moves
  by at most 0.006 ns (280.101 -> 280.107 at ss_hot, 268.038 -> 268.044 at ss_cold, 333.644 -> 333.643 at
  ff_cold), and the other figures there by as little. Cause: one
  transient's time steps serve every copy, and the fifth copy's release takes part in the step control.
  With copy e on the shared pin resistors the moves were larger at ff_hot (wake_hiz_ns 422.051,
  glitch_dark_mv 62.864). Not mended: within the step control's own resolution (the wake benches' time
  step, above); a copy in a deck of its own would keep them to the digit at the cost of a second run.
  Runs: `signoff sim signoff/baltrim.toml wake_extra --corner tt,ff_hot -j 1` and `--corner
  ss_hot,ss_cold,ff_cold -j 2`, 2026-12-26, bias schematic, tia_core extracted.

- **The whole extraction has no fb to break the loop at.** Once signoff/baltrim.toml listed the drawn
  macro alone, fb is out inside one flat netlist, so trimmed, model and loopcheck (which probe between out
  and fb) had no pin for the probe. Fix: baltrim/probe.py adds baltrim_probe to the benches' copy of the
  netlist, the macro with a port fb and the feedback network's terminals on out moved to it (the trim
  switches and their wells, the Rf units at the fb end, Cf and the LSB switch's well diode); loopcheck
  runs as a command bench through baltrim/probedeck.py. rz, which needs no break, holds out on a source and
  reads gm6 from a current into n1 with in at AC ground, so the network, joined to out, carries no AC
  current. Run: `signoff sim signoff/baltrim.toml loopcheck --corner tt`, whole extraction, 2026-12-26:
  t_diff_db 0.0007.
- **The first split left the feedback wire's coupling to in on the amplifier's side.** Magic's 1.39 fF
  between the wire and in, fb's in the core's own extraction, is one net with out in the whole one; kept
  on out it sat across the amplifier as a Miller capacitance, and the model bench fitted Cin at 181 fF
  (137.5 before) and missed the transistors' bandwidth by 8.7 % at tt (2.4 % before). Cause: the split
  moved devices only. Fix: Magic's coupling capacitors from out to in and to the network's own nets move
  to fb as well. Cin 139.2 fF, model_bandwidth 1.8 to 2.6 % at tt, ff_cold, ss_hot and ss_cold (`signoff
  sim signoff/baltrim.toml model --corner tt,ff_cold,ss_hot,ss_cold -j 4`, whole extraction, 2026-12-26).
- **The startup bench took minutes a corner on the whole macro.** Its ramp copy made the one deck
  simulate four macros for 110 us. Fix: the ramp in a deck of its own (benches/ramp.sp, 11 s at tt), and
  the three start-up copies with the wake decks' step control (trtol=0.03, at most 5 ns): 74 s at ss_hot.
- **The ready bench took 80 s a run on the whole macro** (0.1 ns asked, no step limit: ngspice's own step
  control, trtol 7). Its 24 samples at five corners would have taken about 20 minutes of CI on 8 cores.
  Fix: the wake decks' step control; 14 s, ready_y_pct 5.7516 % both ways and ready_hold_ns 110.86
  against 110.90 ns at tt (`signoff sim signoff/baltrim.toml ready --corner tt --samples 0`, 2026-12-26).
- **The startup and ready benches held the bias alone.** With the bias drawn into the macro, a deck that
  included spice/bias.sp simulated its schematic. Fix: both instantiate the whole macro, as
  architecture.md's startup bench does, and read ibn's current through a copy of the core's diode outside,
  held at ibn's voltage by an ideal buffer (the macro has no ibn pin). On the whole macro the start-up is
  slower (ibn charges the core's sinks too): startup_low 136 ns at tt, 185 ns at ss_hot (`signoff sim
  signoff/baltrim.toml startup`, 2026-12-26), against 79.6 and 101.9 ns for the schematic bias alone.
- **The bias's faults patched only its schematic.** With the bias extracted from its drawing, a patch of
  spice/bias.sp alone would have left the simulated circuit as drawn. Fix: no_startup ties the start-up
  device's gate to vss (layout/bias.py routes every device's nets from the netlist, so the drawing
  follows: LVS matched on a patched copy) and bias_rs_long draws Rs as 10 rppd units for 5; both rebuild
  with `make gds`. Runs on patched copies (2026-12-26, whole extraction): no_startup leaves no from_off_ns
  and no wake_ns at tt; bias_rs_long gives 347 uA awake at tt and 322 at ss_hot, outside the supply
  bench's window.

- **The layout fault stopped failing its row.** no_stage1_ties (stage1's ptap1 ties removed) had pushed
  the core's tie distance past LU.b's 20 um; on the whole macro the rings drawn around the wells off vdd
  (review R28) and the bias's ties now lie within 15.6 um of stage1's N+, so the rules bench read 15.57 um
  on a patched copy and the fault went uncaught (`signoff run signoff/baltrim.toml`, faults, 2026-12-26
  from 06:00 in the development tree). The drawing now holds LU.b without stage1's own ties. Fix: the
  layout fault moved to the new drawing, no_bias_ties (the bias's ptap1 ties left out), which reads
  35.8 um on the whole macro.

## Layout of tia_core (layout/; build/gds/tia_core.gds by `make gds`)

Before drawing, each of the loop's nets got a wiring budget beyond the devices' own junctions: in 30 fF,
n1 25 fF, x 10 fF, out 40 fF, fb 15 fF. The schematic rerun with those loads (`trimmed`, a one-off copy of
tia_core.sp with them as capacitors) kept every row: phase margin 57.1 deg at ff_cold (58.4 without),
bandwidth 113.0 MHz at ss_cold, noise 41.5 nA at ss_hot; so no remedy was chosen before drawing. The
extraction then gave in 22 fF, n1 38 fF (13 fF of it across Mz, from n1 to x), out 46 fF and fb 51 fF
(most of it between the switch strips of the trim chain, across segments of tens of ohms), which the
last item below answers.

- **A via stack's middle metal failed its minimum area.** On a 0.29 um box (a 0.19 um cut with 0.05 um
  around) the Metal2 to Metal4 pads of a stack are 0.084 um^2 against Mn.d's 0.144 um^2, and a lone
  Metal1 pad fails M1.d. Fix: middle metals of a stack get 0.40 um pads (kit.py's vias() and each
  region's own via helper).
- **A port was left open with no error.** kit.py's vias() drew the metals but no cut on a box under
  0.29 um (a ptap1 of l = 0.6 um has only 0.26 um of Metal1), and LVS found stage1's vss port open.
  Fix: vias() raises where no cut fits.
- **Implant and buried-layer rules between ties.** Separate ptap1 instances closer than 0.37 um (Activ
  to Activ) leave a pSD gap that fails pSD.b; a ptap1's pSD needs 0.30 um to an NMOS gate (pSD.j), so
  ptap rows sit 0.35 um below the NMOS Activ; the deck derives nBuLay from every NWell wider than about
  3 um, and an ntap1 whose own nBuLay pokes out of it fails NBL.a or NBL.b, so each well is drawn as one
  rectangle with its ntap1 inside.
- **The wide-metal script missed pairs of two wide lines.** With KLayout's default shielded space check a
  wide line's own edges hide a facing wide line: on tia_core the margin read 0.315 um where a Metal5 pair
  at 0.300 um against 0.240 um gives 0.060 um. Fix: layout/rules.py turns shielding off, and its tests
  hold pairs of two wide lines.
- **The core's phase margin fell under its limit on the extraction.** The `core` bench (code 16, 10 uA
  into ibn) read 54.2 deg at ff_hot and 55.95 at ff_cold on the first extraction, 1.9 deg under the
  schematic (56.1 and 57.8). Cause: about 40 fF of wiring and strip-to-strip capacitance on n1 (13 fF of
  it across Mz) and 46 fF on out (16 fF of M6's drain strips to its source strips), above the budgets of
  25 fF on n1 and 40 fF on out that the schematic had been rerun with. Remedies tried on the schematic
  (core bench at ff_hot, trimmed bandwidth at ss_cold): Cf 14.6 um +1.4 deg but 105.5 MHz; M6 13 fingers
  +0.8 deg, bandwidth unchanged; Cc 11 or 12 um -0.1 to -0.4 deg; Mz 40 fingers none. Fix: M6 and M7 from
  11 to 13 fingers and 55 to 65 units (650 uA, 100 uA more of the 1 mA at tt) and Cf from 14.1 to
  14.3 um: 55.6 deg at ff_hot and 57.4 at ff_cold on the extraction (`signoff run signoff/tia_core.toml`).
  Mz went from 44 to 52 fingers with M6, since Rz x gm6 at tt had risen to 1.40 (1.18 again).
- **The drawing stopped on the reworked circuit (KeyError 'mg7p').** The regions read their sizes from
  spice/, and the wake rework had removed Mg7/Mg7p and added M7f, Mh4n/Mh4p, holdb's inverter and the run
  port, with M6's well on n1 and Mz's and Mzr's on vrz. Redrawn (104.0 x 99.7 um, from 99 x 94): M7f
  beside M7's lowest rows, its sources up to the tap row above it and its gate down to the south channel;
  M6 in its own well on n1, tied on top to its gate bar (106.8 um^2, the device and one ntap row); Mz's
  106 fingers in 8 rows and Mzr's 15 in one row, each in its own well on vrz (209.4 and 35.6 um^2); Mh4p
  in the mirror's vdd well and Mh4n beyond it, both across the mirror's n1 and n1m tracks; holdb's
  inverter in the top cell north of stage1. n1 now enters stage2 on its west edge at the height of M6's
  gate bar, where the holds' n1 strips rise to it, and stage1 is placed so that its n1 port faces it: one
  straight Metal2 line of 12 um between the two. The first pass failed the kit's rules at six places and
  LVS at three nets; each cause and fix:
  - M7's sources, now on s7, had Via1 landings east of the s7 trunk that no track reached (M2.d) and were
    open (LVS): each row's s7 track spans all its sources and the trunk.
  - stage1 moved down with its n1 port, and stage2's vbn port and xmbn's drain were left above the end
    of the vbn column: their Metal3 landings were islands (M3.d) and both open (LVS). The column runs up
    to the higher of the two.
  - Mz's well had one ntap, above the top row: the bottom row's P+ was more than 20 um from it (LU.a).
    Fix: an ntap row below the rows as well.
  - M6's ntap 0.55 um inside its well's edge left the nBuLay that the deck derives under 1 um wide
    (NBL.a): 1.24 um inside, as Mz's.
  - Mh1's gate, alone on run, was a one-finger bar with a via landing, under M1.d's 0.09 um^2: each gate
    line's landing is 0.4 um tall.
  - The replica's vbn strap was 0.155 um from the landings of Mb's last strip once Mb (3 units) became
    the wider sink (M1.b): 0.1 um further out.
  Extraction (`signoff run signoff/tia_core.toml`): n1 59.3 fF, 30.9 fF of it to x across Mz; x 47.3 fF;
  out 58.6 fF (17.7 fF to vdd, mostly M6's drain strips beside its sources; 12.2 fF to s7, M7's drain
  strips and tracks beside its sources, which were on vss before the footer). The
  core's phase margin with each drawn well's diode on its own net (the tool's run folders of the `core`
  bench with the wells line naming vrz where benches/core.sp still names x3.n1r, rerun by hand): 57.7 deg
  at tt, 59.6 ss_hot, 59.3 ss_cold, 56.2 ff_cold, 56.4 ff_hot, against 59.7, 61.4, 61.1, 58.2 and 58.4 on
  the schematic with the same wells (`signoff sim signoff/tia_core.toml core --schematic`, rerun the
  same way): the drawing costs 2.0 deg at ff_cold, the closest corner to the 55 deg limit. The run as
  configured, with the vrz wells on n1r, reads 56.6 at ff_cold and 56.8 at ff_hot.
- **The drawing stopped again on stage2's preset (KeyError 'mh4n', then 'm6d').** stage1 lost Mh4n/Mh4p
  and stage2 gained n1's own preset: M6d (8 fingers of M6 as a diode on nd, its n-well on nd), M7d (40
  units of M7's sink), its footer M7df, M7d's gate pass Mgd and pull-down Mgd0, and Mh5n/Mh5p from nd to
  n1. Redrawn (108.1 x 96.2 um, from 104.0 x 99.7): Mh5n and Mh5p are the first devices of the two hold
  rows, so that their n1 strips rise to the gate-bar line where n1 enters stage2, and nd leaves them on a
  fifth Metal2 bus on top of the four under the holds; M6d, M7d (4 rows of 10 units), M7df, Mgd and Mgd0
  are drawn in stage2's cell but under stage1, west of the west channel, where nd's wiring (a Metal3
  column in the channel down from that bus) does not run beside n1, and they take hold, holdb, run, vbn
  and vdd off the channel's columns on their east edge and vss from stage1's vss column where it crosses
  their lowest tap row. M6d's n-well on nd is a new well off vdd (70.8 um^2, listed by layout/wells.py
  as x2_nd) and each bench's wells line names it (x2.nd after vrz). The two Mh5 widen the hold rows by
  4.0 um, so M6, Mz and the replica moved east and M7's rows hold more units (5 rows from 6); stage1
  follows n1's port 3.45 um lower. The first pass failed DRC at one place, the second at two (LVS matched
  from the first):
  - The nd bus, first the lowest of the five, ran 0.07 um from xmbn's tap line in the west channel
    (M2.b): nd is now the top bus.
  - xmbn stood at a fixed place for stage2's earlier height, and with stage2's west ports 3.45 um lower
    its drain and tap lines met the vref and vdd lines (M2.b): xmbn is placed from stage2's vbn port
    (3.86 um under it, as before), and the replica's east columns from the replica's edge.
  Extraction (`signoff run signoff/tia_core.toml`): n1 62.5 fF (59.3 before), 30.9 fF of it to x
  across Mz as before and 1.9 fF to nd; x 47.9 fF, out 59.9 fF, nd 36.3 fF. The core's phase margin
  (same run, the `core` bench with nd's well in its wells line): 57.7 deg at tt, 59.5 ss_hot, 59.3
  ss_cold, 56.2 ff_cold, 56.4 ff_hot, as before the preset. The wake with the extraction (`signoff sim
  signoff/baltrim.toml wake --corner tt,ss_cold --samples 0`, bias schematic): wake_ns 87.2 at tt and
  106.8 at ss_cold, glitch_pct 8.4 and 22.2 %; the same run with `--schematic`: 82.1 and 99.5 ns, 8.8
  and 23.8 %. The drawing costs 5 to 7 ns of the wake, which puts ss_cold over the 100 ns stretch goal
  (wake_fast). Cause: the release is later. In one-off reruns of the ss_cold deck (hold and ibn saved)
  hold falls 94.3 ns after pd on the extraction against 86.3 on the schematic, and vbn is 0.165 V
  against 0.193 V 40 ns after pd; with every wiring capacitor of the extraction taken out the release is
  at 88.2 ns (the devices' junctions), with only ibn's taken out at 90.5 ns: vbn's 80 fF of wiring (49
  fF of it to vss; its south trunk and its east and west columns were drawn so in the first pass as
  well) costs about 4 ns of the release, the other nets' wiring about 2. Not yet remedied. The glitch
  over 20 % at ss_cold is the schematic's (stage2's Mh5 comment, Amplifier stages 13). Open: in the
  extracted wake deck the wells line's xa.xc.x2.nd and xa.xc.x4.c0 to c3 are nodes of their own (0 V
  at the operating point, against 1.2 and 0.65 V on xa.xc.x2_nd and xa.xc.x4_c0; a one-off op of the
  tt deck). The tool mapped xc.x2.nd to xc.x2_nd in the core bench's deck but left the wake bench's
  names, two instances down, as written, so the extracted wake figures above carry no well on nd or
  on the trim switches' nets. Mended: the decks with the macro name a block's inner nets by the
  extraction's names (xa.xc.x2_nd; layout/wells.py, tests/test_wells.py), and the tool's mapping is a
  'tool:' item in signoff/pending. More wake switches on n1 would go into the hold rows beside Mh5 as it
  did (each widens the rows and moves M6, Mz and the replica east; the nd bus and n1's line end at the
  cell's west edge, where the west channel has x = 41.65 to 42.7 um free of Metal3 beside nd's
  column); stage1 has room over its mirror, where Mh4 was.
- **The drawing stopped on the preset at its final sizes ("the preset's devices reach nd's column").**
  stage2's preset doubled after the drawing above (M6d 16 fingers, M7d 80 units, M7df 8 fingers), and
  the preset's block under stage1 grew to 48 um wide, over the west channel. The room under stage1, west
  of the channel, is about 28 x 17 um, short of the devices' 600 um^2. Redrawn in two groups, at the
  same 108.1 x 96.2 um: the diode group (M6d in its n-well on nd, Mgd and Mgd0 east of it over their
  ptap row) under stage1 at the west channel, M6d's centre 47.5 um from M6's (44 um before; their Activ
  36.1 um apart across the channel and 6.3 um in height); the sink (M7d in 10 rows of 8 units, M7df
  under them) in the empty strip west of the `in` column, with the south run and vss trunks carried west
  to it. nd and gd cross from the sink to the diode group on two straight Metal2 lines (nd over M6d's
  drains and on to its column), away from n1; vbn's branch to Mgd is now 8.3 um from the west column
  (about 14 before). DRC clean and LVS matched from the first pass; two figures were fixed on the way:
  - With 9 units a row the sink's east columns ran 0.6 um from `in`: in rose from 20.8 to 23.4 fF (3.3
    fF to nd), and with sd on the outer column to 24.1 fF (4.2 fF to sd). 8 units a row keep them 1.7 um
    off: 20.8 fF, 0.7 fF of it to sd where the lines cross.
  - M7df's foot was 11.9 um from the tap row over it (latchup_tie 8.35 -> 11.88 um): a ptap row under
    its gate bar gives 8.35 um again (the replica's, as before).
  Extraction (`signoff run signoff/tia_core.toml`, SIGNOFF PASS): n1 62.5 fF, x 47.8 fF and out 59.9 fF
  as before; vbn 79.4 fF (80.1 before); nd 63.8 fF (36.3: M6d's and M7d's strips at twice the size), gd
  70.7 fF (35.2; 47.7 fF of it to vss, mostly the gate bars of the 80 units); nd's well 128.5 um^2.
  The core's phase margin (same run): 57.7 deg at tt, 59.5 ss_hot, 59.3 ss_cold, 56.2 ff_cold, 56.4
  ff_hot, as before. The wake (`signoff sim signoff/baltrim.toml wake --corner tt,ss_cold --samples 0`,
  bias schematic): extracted wake_ns 104.9 at tt and 130.6 at ss_cold, glitch_pct 5.6 and 13.4 %; with
  `--schematic` 97.3 and 119.4 ns, 6.0 and 14.9 %. The circuit's own release is 16 ns later than before
  (stage2's preset comment), and the drawing now costs 7.5 ns at tt and 11.2 at ss_cold (5 to 7 ns
  before). In one-off reruns of the ss_cold deck (hold saved, its fall through 0.54 V) hold falls 118.2
  ns after pd on the extraction and 106.4 on the schematic; with gd's extracted capacitors taken out
  113.3 ns, with vbn's 114.2 ns: gd's 70.7 fF, charged from vbn through Mgd while held, cost about 5 ns
  of the release, and vbn's own wiring about 4 as before. gd's capacitance to vss doubled with the units
  (23.1 to 47.7 fF), so most of it is likely M7d's drawn gate bars rather than its line across; a
  shorter gd would not remove it. vbn's wiring is still mostly the south trunk and east column to the
  replica that the item above traces (48.6 fF to vss), which this redraw did not move; the extracted
  wake deck still carries no well on nd or on the trim switches' nets (the item above).
- Mpn (nd to vdd, gate hold) drawn in M6d's n-well over its gate bar, west of the ntap: drain onto the bar, source on Metal3 down to M6d's vdd track, gate on hold from Mgd's via; well and latchup_tie (8.35 um) unchanged.
  `signoff run signoff/tia_core.toml -j 2`: SIGNOFF PASS (DRC clean after one M1.d fix at Mpn's source via, LVS matched); extracted nd 64.6 fF (63.8), gd 70.8 fF, hold 17.7 fF.

- **The p+ rings around the wells off vdd first cost 0.09 deg of the core's phase margin.** Review R28: the
  wells on n1 (M6), vrz (Mz, Mzr) and nd (M6d) forward-bias their source junctions by up to 0.5 V, so
  each now has a p+ ring on vss (ptap1 pieces under one closed Metal1 band: M6's and Mz's wells in one
  ring, Mzr's and nd's in their own, nd's taking in Mgd and Mgd0 and tied to their tap row; the two in
  stage2 joined on Metal2 and taken to the replica's vss line on a Metal3 column). Metal1 can't cross a
  closed band, so M6's sources reach a vdd bar under the ring through Metal2 jumpers, and n1's entry
  crosses the west side on Metal2. First cut: pm_deg fell from 56.185 to 56.094 deg at ff_cold and
  57.715 to 57.631 at tt (`signoff sim signoff/tia_core.toml core --corner ff_cold,tt -j 2`, extracted,
  2026-12-26), where the 24 mismatch samples at ff_cold had only 0.07 deg over the limit. Causes, from
  the two extractions net by net: the replica ring's vss column ran 0.24 um beside vrz's Metal3 trunk
  for about 50 um (vrz +8.7 fF, 9.1 fF of it to vss), and n1's entry, on Metal2 all the way, ran 0.27 um
  beside run's gate line over the holds (n1 +1.1 fF, 1.6 fF to run). Fix, the ring moved and not the
  loop: the column halfway between the vrz and run trunks, n1 on Metal1 as before up to the ring and on
  Metal2 only across it, the bands 0.30 um wide and the west side midway between the out and x trunks,
  the east side 1.2 um off n1's trunk. Extracted against the core without rings: n1 +0.27 fF (62.7),
  out +0.36 (60.2), x +0.20 (48.0), vrz +1.2 (30.8). pm_deg 56.167 deg at ff_cold and 57.698 at tt
  (same command), and over the 24 samples at ff_cold 55.05 to 57.248 deg against 55.07 to 57.27 without
  the rings (`signoff sim signoff/tia_core.toml core --corner ff_cold --samples 24 -j 3`, extracted,
  2026-12-26): the rings still cost about 0.02 deg, with 0.05 deg left over the limit. One-off variants
  (`signoff sim signoff/tia_core.toml core --corner ff_cold,tt -j 2`, extracted, 2026-12-26, not kept) put
  0.009 deg of the 0.018 at ff_cold on the west side of M6's and Mz's ring, which must pass between the
  out and x trunks (0.3 um from each), 0.005 on Mzr's ring and its column, about 0.005 on the rewiring
  (M6's jumpers, n1's crossing) and none on nd's ring.

## Layout of the macro (layout/baltrim.py; build/gds/baltrim.gds and build/lef/baltrim.lef by `make gds lef`)

tia_core as drawn with the bias (layout/bias.py) north of it, over stage1's north tracks, its east edge
facing the west channel: hold and run continue the core's own Metal3 columns up from their north tracks,
ibn has a column of its own down to xmbn's drain line; vdd on a Metal5 strap, vss on Metal4, both 2 um
wide; in and vref on Metal4 to the west edge, out joined to fb on Metal4 and out at the south edge, pd and
the trim bits on Metal2 to the west edge. 112.03 x 141.66 um, 15871 um^2 (`signoff run signoff/macro.toml
--only drc,lvs,pex,lef`, 2026-12-26: DRC clean, LVS matched, the LEF check passed; the bounding box holds a
notch of about 60 x 45 um east of the bias). Extracted (`signoff sim signoff/macro.toml wirecap --corner tt`,
2026-12-26): ibn 119.3 fF in the whole macro against 80.8 fF in tia_core's own extraction and 33.6 fF in
the bias's, so the wire between the blocks is about 4.9 fF (the schematic's estimate was 20 fF); with the
bias's own wiring the drawn bias adds 38.6 fF to the core's, about 1.5 ns of wake at R29's 8 ns for 200 fF.
in 22.3 fF (20.8 in the core alone). The whole macro's burst, on the extraction with
both blocks' wells: eye_pct 98.2 % at tt (`signoff sim signoff/macro.toml burst --corner tt`, 2026-12-26).

- **ibn stayed open between the blocks (LVS: ibn unmatched, two layout nets).** ibn's column ended on
  Metal3 over xmbn's Metal2 drain line with no Via2. Cause: the route's end was declared Metal3, which is
  a Via2 bend on the core's hold and run columns but not on the drain line. Fix: each of the three lines
  ends on Metal2, with its via.
- **benches/burst.sp can't serve the drawn macro as it is.** Run once with baltrim as the listed cell
  (`signoff sim` of a trial configuration, run.sp read): the tool drops the deck's copy of baltrim (from
  macro.inc) and supplies the extraction; it keeps bias.sp and tia_core.sp from macro.inc as unused
  subcircuits, and it maps the wells line's x1.xc.n1 to the extraction's x1.xc_n1. But the deck includes
  tia_core_wells.sp, so the bias's wells (on s2 and sd) are left out. Fix: benches/macro_burst.sp, the same
  burst with the macro alone, including baltrim_wells.sp (both blocks' wells under the whole extraction's
  names) and no block of its own; burst.sp stayed as signoff/baltrim.toml's. Once signoff/baltrim.toml
  listed the macro alone too, every deck on the macro lost macro.inc and took baltrim_wells.sp, and
  burst.sp served both configurations: macro_burst.sp went.
- **xschem exited 10 on the symbol's test schematic.** With plain labels (lab_pin) on the inputs, xschem
  reports each as an undriven node and exits non-zero, though it writes the netlist. Fix: the test
  schematic uses pin labels (ipin, opin, iopin), which drive their nets; the test requires exit 0 and no
  error in xschem's log.

## Layout of the bias (layout/bias.py; build/gds/bias.gds by `make gds`; signoff/bias.toml)

Drawn flat in rows (analog NMOS, logic NMOS, logic PMOS, the PMOS on vbp, the rppd array), each terminal
dropped on Metal3 into the channel beside its row, a Metal2 track a net in each channel and a Metal3 spine
east of the rows for a net in two channels. Rs and Rd are 5 and 8 units of 10.6 um in series (LVS merges
them into the schematic's single devices); each unit's heads add 2 x 70 ohm, so the drawn Rs is about 2 %
above the schematic's and the settled ibn 3 % below it (9.758 against 10.058 uA at tt, benches/bias_start.sp
extracted and --schematic, 2026-12-26).

- **Two gates floated and a contact sat on the Activ.** mst1 (w=0.15u) and mst3 have a finger under
  0.3 um, which the kit's PCell draws with 0.3 um of Activ at its contacts; Drawing.mos put the gate
  contact 0.20 um beyond the finger, 0.05 um from that Activ (Cnt.e), and once moved out its poly strap
  ended 0.025 um short of the gate's poly (Gat.b; LVS found x and pdi split). Fix: Drawing.mos places the
  contact beyond the Activ's own edge (tia_core's GDS is unchanged, layer by layer), and bias.py bridges
  the poly between gate and strap.
- **NBL.a on the logic PMOS well.** The kit's ntap1 draws its own nBuLay, 0.24 um beyond its Activ; the
  deck derives nBuLay 1 um inside any well over 3 um wide, and a 1 x 1 um tie's square jutted 0.88 um out
  of it. Fix: that row's ties as tall as its tallest device (the vbp row's wells are under 3 um tall and
  derive none).
- **Drops of one net a fraction of a pitch apart.** A strip's drop and a gate's drop of the same net from
  opposite sides of a channel landed 0.2 um apart: two Via2 closer than V2.b and a Metal3 notch. Fix: such
  drops share one Via2 under a Metal3 bar; a gate's drop slides along its strap either onto another drop of
  its net or a pitch away from every other.
- **Cyclic drops in the logic channel.** The logic NMOS and PMOS gates face each other across one channel;
  in schematic order, drops of pdi, y and yb had to lie above one another both ways. Fix: both rows in the
  same order of gate nets (pd, pdb, y, yb, pdi), so that facing drops meet their own net.
- **The wiring slowed the start-up past its row at the slow corners.** The first drawing (every net's
  tracks joined on spines 0.6 um apart; the analog devices' terminals spread over four channels) gave
  bias_start 187 ns at tt, 281 at ss_hot and 239 at ss_cold extracted, against 122, 158 and 144 ns on the
  schematic (`signoff sim signoff/bias.toml bias_start`, 2026-12-26). Cause: x, pulled up by mst3's
  0.3 uA, carried 39 fF (31 fF of it to the spines beside it) and started the core 20 ns late; y carried
  66 fF, 23 fF of it to yb, which its inverter doubles; vbp carried 72 fF, 20 fF of it to vbnc and 9.6 fF to
  hold, whose fall at the release moved vbp by about 55 mV and kicked ibn 16 % above its final value.
  Fix: the analog NMOS row against the PMOS row on vbp with their gates and drains in the one channel
  between them, y's inverter and the pull-ups of y and vbp beside them, x's devices on the channel under
  the analog row with mst3's drain, spines 1.2 um apart, and x, y, vbp and vbnc 2 um clear of other spines
  and never on neighbouring tracks: x 11 fF, y 10 fF, vbp 43 fF (2 fF to vbnc, none to hold). Result:
  140.6 ns tt, 186.5 ss_hot, 169.6 ss_cold, 113.2 ff_cold, 131.0 ff_hot (`signoff sim signoff/bias.toml
  bias_start --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5`, 2026-12-26 05:33, extracted bias): met, 13.5
  ns to spare at ss_hot.

## The Verilog-A model and its bench (model/baltrim.va; baltrim/model.py, baltrim/fit.py)

Figures below come from `signoff sim signoff/baltrim.toml model` (bias schematic, tia_core extracted)
unless a one-off run is named.

- **Rf from the probe's voltage injection read nonsense.** With the voltage injected between out and fb,
  the loop holds v(fb) and v(in) near 1/(1 + T) of the injection, and their difference is only about 2 %
  of v(fb) at 1 MHz. The LSB switch's n-well sits on fb, and its capacitance to the substrate draws a
  current of the same order as the network's: (v(fb) - v(in))/i(vprobe) read 2121 + j3300 ohm at code 0
  where the network is about 4.2 kohm (one-off run, tt). Fix: Rf at each code from the closed loop, where
  in is a virtual ground and the shunt on fb adds only to the imaginary part of i/(v(fb) - v(in)):
  Rf = 1/Re(i/(v(fb) - v(in))) at 1 MHz. Cf comes from the network's transfer admittance, solved from the
  closed loop and the voltage injection together, which separates the shunt on fb from the network.
- **The 32 code steps took 45 s.** Every step's operating point fell back to dynamic gmin stepping, about
  550 Newton iterations and 1.4 s on the extracted core. Fix: the first run prints its operating point,
  and the next run starts from it as a .nodeset of every node: 6 iterations a step. Zt16 of the two runs
  agrees within 1e-5 (the bench's check that they drew the same sample). At the other supplies and
  temperatures of the trim yield the steps still fell back to gmin stepping (30 to 60 s a condition), since
  each step's reset starts again from the .nodeset; the code steps now set the pins' sources with `alter`
  and no reset, so each operating point starts from the last code's: 94 s a sample of five conditions
  instead of 218 s, every net_ and zt_ figure identical (seed 1, `make trim-yield` with one sample).
- **The gain fit diverged at ss_cold.** The nulling device is too resistive there (rz_tracking 15.1), the
  amplifier's phase stays near -90 degrees up to 200 MHz and then falls fast, and the best two-pole fit
  within four times the crossover has its second pole at infinity: a trial step overflowed. Fix: a trial
  step that overflows counts as a worse one, and a pole or zero beyond 1000 times the band's top is put
  there (it acts on nothing in the band). At ss_cold the fit is one pole and a right-half-plane zero at
  1.49 GHz, 0.43 dB rms, and the model reads 113.8 MHz against the transistors' 110.8 MHz (2.7 %).
- **The model's bandwidth is 2 to 3 % below the transistors'.** A two-pole amplifier with an ideal
  output leaves out the feedthrough of the input current through Cf into the amplifier's output
  resistance: at tt the loop's own equation Zf T/(1 + T) with the measured T gives 135.1 MHz against the
  closed loop's 137.6 MHz, and the fitted A(s) takes another 1 % off (133.7 MHz). Not fixed: within the
  model_bandwidth row's 10 % at every corner (2.0 to 3.2 %).
- **The model wakes 11 to 36 ns early.** It holds the bias's start-up and the hold release (tready, read
  from the transistors' hold pin) and the linear loop's settling, but not the slewing of n1 and the
  output sink's gate after the release: at tt the model reads 45.1 ns against the transistors' 64.3 ns,
  at ss_cold 55.8 against 91.2 ns.
  Row model_wake (wake_error_pct, at most 10 %) now holds it, and fails: 30.0, 18.5, 38.6, 34.4 and
  18.6 % at tt, ss_hot, ss_cold, ff_cold, ff_hot (`signoff sim signoff/baltrim.toml model`, extracted core
  with its wells). Most of the transistors' extra
  time is the glitch at the release (see wake_glitch above), which a linear loop after the release does
  not make; open until the holds' rework settles what the model has to follow.
- **With the quiet release the model woke 11 to 14 ns late.** Once the core was preset while held, the
  transistors' out moved from vref to its final level within about 10 ns of hold's fall, while the model's
  release (run, a tanh of the bias state over a hundredth of its range) turned over in about 12 ns, and
  its loop closed as slowly. The release is an edge in the circuit (the hold logic), so the model's turns
  over within a thousandth (about 1 ns): model_wake 4.0 tt, 3.0 ss_hot, 4.6 ss_cold, 7.4 ff_cold and
  3.7 % ff_hot (`signoff sim signoff/baltrim.toml model --schematic`, before the preset's redraw).
- **The planted slip of the bias's Rs leaves the macro asleep instead of slow.** At twice its length
  (tests/faults/bias_rs_long.patch) ibn falls from 10.1 to 3.8 uA at tt, but the ready detector's Rd
  stays at 1.6 times the intended Rs, so the detector's copy of mp2 outruns its copy of mp1: y rests at
  0.75 V, hold never falls, and Zt at code 16 is 54 ohm. The `model` bench prints no figure, and model_bw
  fails for want of a value at all five corners. With Rs at 1.4 times its length (l = 74u, one-off run
  at tt) the macro wakes on 568 uA instead of 887 uA, and the bandwidth does not move (transistors
  137.6 MHz, model 134.4 MHz): the phase margin falls from 61.0 to 56.4 degrees and the noise rises from
  34.2 to 38.2 nA. The closed loop's bandwidth is held by Rf and Cf, so model_bw sees a bias slip only
  when it stops the macro. Open: a row on the model's gain-bandwidth (a0 x fp1) would see a slower bias.
  Since the ready detector watches the core's own vbn (Bias, above), the same slip no longer stops the
  macro: it wakes and runs on about a quarter of the current, model_bw reads 121 MHz at tt and the
  transistors' phase margin 52.1 deg at tt, 53.0 at ss_hot (`trimmed`, schematic, one-off patched copy).
  The fault now names phase_margin; cf_double is the slip that moves a figure of the model.
- **A Cf at twice its area is caught through the model with a value.** tests/faults/cf_double.patch types
  Cf at 22u x 18.6u; the model bench fits 0.55 to 0.67 pF and reads 51 to 62 MHz, under model_bw at every
  corner (one-off `signoff sim` on a patched copy after `make gds`). The first choice, 20.2u x 20.2u, failed
  LVS instead: layout/feedback.py places the gate resistors from Cf's left edge, and at some widths a gate
  stub's Metal3 line lands on a switch gate's (gg4 to gg2 joined; also at 28.6u x 14.3u and 20.8u x
  19.65u).
- **The trim yield's operating points failed on about 80 of 200 samples.** In `make trim-yield JOBS=8`
  (2026-12-25, 100.7 min, 109 ok, 91 failed) ngspice's operating point failed by gmin and by source
  stepping on some samples at 27 C and 1.2 V and on most at 1.32 V and 85 C; the transient op that ngspice
  then runs reached the awake state (seed 4: hold low, ibn 0.42 V, out 0.755 V), but the run refuses an
  unchecked transient op. Cause: every analysis computes its own operating point, after `reset` from
  the start again, and from ngspice's default guess (all nodes at zero) Newton's method never reached
  the awake state: each analysis went through gmin stepping (24 to 32 times a `trimmed` run), and on
  some draws it failed. A .nodeset of the awake levels alone (bias, core nets by Magic's names) was not
  enough: seed 4 still failed gmin and source stepping at 0 C and 1.08 V. Fix
  (trimmed.operating_points, op_nodeset): each run first finds every condition's operating point in a
  short run of its own, from the point before it (the first from the awake levels), a transient op
  accepted there only once its state is checked (hold below 10 % of vdd, run above 90 %, ibn 0.3 to
  0.6 V, in within 50 mV of vref, out above vref by the light times 50 to 150 % of 74 dBOhm); the runs
  that measure then start every analysis from their condition's point, as a .nodeset of every node
  chosen by the parameter opk, check the state again (within 1 mV of the checked point in the yield's
  block run) and still refuse any fallback. Seeds 1 to 12: 12 ok, no gmin stepping and no transient op
  in any block run; one condition (seed 7 at 27 C) reached its point by the checked transient op
  (`python3 -m baltrim.trim_yield --samples 12 -j 3`, model, extracted core, 2026-12-26 02:56): 42 to
  72 s a sample (mean 52 s; operating points 10 to 34 s, block run 32 to 39 s), against about 240 s a
  sample at -j 8 in the failed run. The `model` bench has the same runs (operating points, trim step,
  blocks): 43 to 54 s a corner at -j 3 instead of 104 to 206 s at -j 1, with no gmin stepping after the
  operating-point runs; every printed figure equals CI's run but for the fitted parameters' last digit
  at ss_cold, ff_cold and ff_hot, and model_bw at ff_hot, 155.931 against 155.930 MHz. Newton's method
  stops, within ngspice's tolerance, at a point reached from another start: Rf at each code moves by at
  most 5e-6 of itself (`signoff sim signoff/baltrim.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
  -j 3`, 2026-12-26 03:05).
- **From the point before, gmin stepping found hold half-way.** With each condition's operating point
  started from the previous condition's, seeds 9 and 12 at 85 C and 1.08 V converged by gmin stepping
  with hold at 0.59 V, and the check refused them (one-off run of seeds 1 to 12). Fix: a point that is
  not the awake state is sought again from the awake levels (run NAME_K_awake), which reached it for both.
- **The block runs held 4.3 to 5.0 GB each.** Eight workers exceeded the machine's 23 GB and the kernel
  killed 11 samples. Cause: every analysis keeps every node's vector. A `save` command in the control
  block changed nothing (the `model` bench's block run at tt, one condition and seven resets: 1.44 GB
  either way), and each `reset` adds about 25 MB besides. Fix: a `.save` card of the eight vectors read (out, fb, in, the probe's
  current and the state's nodes), which `reset` re-reads: 73 to 74 MB for the five conditions, and each
  ngspice run's peak memory (the child's ru_maxrss) is printed, its largest a sample in samples.csv and
  the run's largest in summary.txt.
- **The operating point's state line came out garbled.** With ngspice's stdout and stderr in one file, a
  note on stderr landed inside an echoed line ("in 0.65Note: Starting dynamic gmin stepping") and
  the check could not read it (one-off trimmed run). Fix: run_ngspice reads the two apart, as before.
- **The `model` bench's block run held 1.4 GB, and a `.save` stopped its .noise.** With the yield's
  `.save` card of the vectors read, the bench's run 2 at tt ended on "no data saved for Noise analysis;
  analysis not run": .noise writes only its own spectra, which a `.save` of node voltages filters out,
  and naming them (inoise_spectrum, onoise_spectrum) did not help. Fix: the run keeps every node and
  destroys each plot once read (after the three sweeps, each code's step and the noise's totals): 292 MB
  instead of 1377 MB, every printed figure the same (`signoff sim signoff/baltrim.toml model --corner tt`,
  extracted core, 2026-12-26).
- **The trim yield left out the drawn n-wells.** The yield simulated the model bench's cells.spice as the
  tool writes it, while the `model` bench itself adds tia_core's drawn n-wells off vdd (baltrim/wells.py),
  so the yield's samples were of a core with less capacitance on n1, fb and the trim switches than the one
  drawn. Fix: the yield writes the wells into its own copy of the netlist (DIR/cells_wells.spice) once, and
  every sample runs on it; the summary names it.
- **One sample's first operating point stayed half-held from the awake levels.** In the whole trim yield
  (`make trim-yield JOBS=8`, 2026-12-26 03:34, 199 of 200 ok) seed 177's point at 27 C and 1.2 V, the first
  condition, converged by gmin stepping with hold at 0.592 V, and the check refused it: there was no point
  before it to start from. The macro itself wakes: a transient of the same sample from asleep, pd falling at
  0.1 us, drops hold 94 ns after pd and settles with y at 0.075 V, ibn 0.396 V and out 0.753 V (one-off
  run). Fix: where neither start reaches the awake state, ngspice's transient op alone (`optran 0 0 0 100n
  10u 0`: 10 us of the circuit's own start-up from every node at zero, pd low), checked like the others; for
  seed 177 it lands on the transient's end state to every printed digit, and the sample is ok (code 22).
