Design review
=============

The design review's findings (R1 to R9 on the plan before any circuit; R10 to R18 on the first circuit and
on the plan for the drawn core and the model; R19 to R25 on the drawn core, the model and the trim yield; R26 to R31 on the quiet wake's landing: R27 and R30 still open) and both cases of the second review of the plan. Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it
with its result. "signoff run" is ``signoff run signoff/baltrim.toml`` (whole, 2026-12-25, on the extracted
core unless a row says schematic); "signoff sim BENCH" is ``signoff sim signoff/baltrim.toml BENCH --corner
C``. Severity: high (a row fails or the macro does not work), medium (a row at risk or a check that can pass
wrongly), low (a record or a cost).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 28 33

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R1
     - The replica left the nulling device off; its stack has little headroom at 1.08 V
     - high
     - The stack as planned (M6r, then a diode of Mz's type), each PMOS in a well on its own source. At the slow corners the stack still lacks headroom: not fixed, the row stays pending (R18)
     - Bench ``rz`` through nets of tia_core, project row rz_tracking (0.8 to 1.2): 1.18 tt, 0.96 ff_cold, 0.81 ff_hot; 3.06 ss_hot, 15.1 ss_cold (signoff run). The loop stays stable at ss_cold: phase margin 72.3 deg, peaking 0.07 dB (signoff run).
   * - R2
     - A probe in the Rf branch alone left Cf closing the loop
     - high
     - Separate out and fb pins on tia_core, joined in baltrim.sp; Tian's probe between them
     - Bench ``loopcheck``, row probe_agreement (at most 1 dB at tt): 0.0003 dB (signoff run); tests/test_trimmed.py checks the probe formula on a loop known by hand.
   * - R3
     - The phase-margin budget failed at typical (two-pole formula)
     - high
     - Sizing on the whole loop's nodal model (baltrim/sizing.py)
     - ``signoff sim signoff/baltrim.toml trimmed --corner tt --schematic`` prints the model's figures beside the transistors': 63.6 against 62.5 deg and 132.1 against 135.0 MHz at tt, 63.3 against 62.0 deg and 147.9 against 153.1 MHz at ff_cold (schematic, 2026-12-25). On the extracted core the readout is not run (device names are the schematic's).
   * - R4
     - The trim switches' resistance broke the linear trim law; their capacitance adds peaking
     - high
     - Trim law from a generated design table with the switches in; wells on their segments, gates through rhigh
     - Row zt at every corner, 73.96 to 74.04 dBOhm; zt_mismatch 73.96 to 74.04 over 8 samples at tt, and over 8 samples at the two corners farthest from 74 dBOhm 73.965 to 74.011 (ss_cold) and 74.044 to 74.090 (ff_hot) (``signoff sim trimmed --samples 8``, extracted core); peaking at most 0.07 dB (signoff run); tests/test_trim.py reruns the table's generator.
   * - R5
     - The noise budget left out the en/Rf term
     - high
     - gm1 above 0.7 mS (the tail now 110 uA), a small mirror gm, vref through 50 ohm in benches
     - Row noise: 34.2 nA tt, 41.5 nA ss_hot, the worst (signoff run); per-device breakdown in ``trimmed``'s log.
   * - R6
     - The start-up rows did not test the start-up circuit
     - high
     - Row startup_off from the state power-down leaves; figures only within +-20 % of the design ibn
     - startup_off 21 to 98 ns over the corners; faults no_startup_off and no_startup_wake caught (signoff run, faults 3 of 3).
   * - R7
     - Waking with light let the input run away
     - high
     - Input and both plates of Cc held at vref asleep; holds released on the bias's ready signal
     - Rows wake (46.6 to 99.0 ns) and wake_vref_1k (51.9 to 116.5 ns); wake60_ns 47.3 to 102.1 ns, printed (signoff run).
   * - R8
     - The trim clamped silently off its range
     - medium
     - trim.py raises when the needed code lies more than half a step outside 0 to 31
     - tests/test_trim.py: needed codes -3 and 35 raise, 0 and 31 are returned (make test).
   * - R9
     - Benches that judge a signal against its own final value passed a dead circuit
     - medium
     - An absolute check before every figure; every measure checked
     - tests/test_benchpost.py (a dead macro, an off final signal, a stuck macro with an offset print no wake figure); the fault no_startup_wake fails the wake row (signoff run, faults).
   * - R10
     - Under mismatch the ready detector held the macro asleep for ever (ss_hot and ss_cold, samples 18 and 21)
     - high
     - Full copies in the detector (4 times the area) and Rd = 1.6 Rs: a margin of about 30 % of the current instead of 8 % (spice/bias.sp)
     - Row wake_mismatch, 24 samples at every corner: 45.3 to 105.8 ns, every sample awake; row ready_margin (y at most 30 % of vdd over 24 samples at every corner): 10.0 to 19.5 % (signoff run); at ss_hot, the closest corner for both, 48 samples give wake 92.6 to 105.8 ns and ready_margin 16.4 to 19.5 % (``signoff sim wake`` and ``ready --corner ss_hot --samples 48``, extracted core); hold falls at 75 to 106 % of the settled ibn over those samples (``ready``). The other two cases, which draw their own mismatch and once stayed asleep in samples 5, 7, 8 and 24 at ss_hot: ``signoff sim signoff/baltrim.toml wake_extra --corner ss_hot --samples 24`` (a review run, not a row) prints every sample, wake60_ns 97.7 to 109.5 ns and wake_hiz_ns 112.5 to 124.5 ns.
   * - R11
     - The wake guard refused a live macro with an output offset (ff_hot, 9 of 24 samples)
     - medium
     - The systematic offset cut in the circuit (mirror near M6's current per square: 7.4 to 3.1 mV at ff_hot, dark, schematic); the guard compares the settled signal with the dark offset plus Zt x I, measured in the same run
     - Dark output offset over the 24 samples: -5.8 to 8.8 mV over the corners, every sample judged (signoff run, wake_offset_mv); tests/test_benchpost.py holds both signs of offset and a stuck macro with an offset.
   * - R12
     - Benches that named the core's children would break, or simulate the schematic, on the extraction
     - high
     - tia_core only from the tool's netlist (``trimmed``, decks through macro.inc); the loop model's readout only in a --schematic run; ``rz`` measures through nets (xc.n1, xc.x2.x)
     - Every bench ran on the extraction (each run's cells.spice reads "tia_core, extracted by Magic"; 362 devices, 389 capacitors), signoff run; rz on the extraction reads 1.18 at tt, as on the schematic. Since the macro is drawn whole, every bench of signoff/baltrim.toml holds the whole macro's flat extraction (cells.spice reads "baltrim, extracted by Magic"; 616 devices, 606 capacitors), decks reach inner nets by their schematic paths, which the tool maps to the flat names (x1.xc.n1 to x1.xc_n1), the startup and ready benches hold the whole macro instead of the bias alone, and the benches that break the loop open it at the feedback network's devices (baltrim/probe.py); signoff run of 2026-12-26 from 06:00 in the development tree.
   * - R13
     - CI time on the extracted core would pass 30 minutes
     - medium
     - wake holds one copy (the others in ``wake_extra``); the wake decks simulate 2.4 us instead of 4; the ready detector has a 1.1 us bench of the bias alone
     - An extracted wake run takes 20 s (31 s at 4 us); the whole signoff run took 10.7 min on 8 cores, 68 CPU-min (signoff run, README).
   * - R14
     - The phase margin had no room for parasitics (58.4 deg at ff_cold)
     - high
     - Wiring budgets per net checked on the schematic before drawing (no remedy needed there); on the extraction the core's own margin fell to 54.2 deg at ff_hot, mended by M6 at 13 fingers and Cf at 14.3 um (doc/design-notes.md)
     - Row core_phase_margin (code 16): 55.6 deg at ff_hot, 57.4 ff_cold (signoff run signoff/tia_core.toml); over 24 mismatch samples at ff_hot 55.21 to 56.27 deg (sigma 0.26 deg; ``signoff sim signoff/tia_core.toml core --corner ff_hot --samples 24``, extracted), met in every sample but by under 1.3 deg, and the row itself draws no mismatch; the macro's phase_margin 60.3 to 72.3 deg and bandwidth 110.8 to 156.6 MHz (signoff run).
   * - R15
     - The new lock and LVS of the drawn core: no configuration included tia_core.limits.toml, and tia_core.sp called blocks LVS could not find
     - medium
     - signoff/tia_core.toml includes the lock; its schematic lists tia_core.sp with its four blocks
     - signoff run signoff/tia_core.toml: lock 2 of 2, DRC zero errors, LVS matched, extraction.
   * - R16
     - A one-pole model misses 10 % of the bandwidth (A0 and the unity-gain frequency alone give about 125 against 142 MHz; an amplifier fitted on 100 fF puts the second pole 1.6 times too high), and a bench that prints the transistors' bandwidth as bw_mhz would let the model row judge the transistors; an amplifier fed from an ideal 10 uA hides a bias slip
     - high
     - The ``model`` bench (baltrim/model.py): A(s) with two poles and a zero fitted from the extracted core's loop probe divided by the feedback factor v(in)/v(fb) of the same run, so the second pole carries the loop's own load; the core fed from the bias cell (bias + tia_core, as the tool hands them); the transistors' figures printed as transistor_*; the project row model_bw holds the model's own bandwidth to 100 MHz
     - Row model_bandwidth: 2.02 to 3.15 % (at most 10; ss_hot 2.02, ss_cold 2.66, tt 2.86, ff_hot 2.93, ff_cold 3.15), row model_bw 113.8 to 151.7 MHz against the transistors' 110.8 to 156.6 (signoff run); over 3 mismatch samples at ff_cold, the corner of the largest error, 3.10 to 3.17 % (``signoff sim model --corner ff_cold --samples 3``, 2026-12-25); over 3 mismatch samples at ss_cold, model_bw's closest corner, model_bw 113.1 to 113.5 MHz and model_bandwidth 1.53 to 3.07 % (``signoff sim model --corner ss_cold --samples 3``, 2026-12-25). The blocks of ``signoff sim model --corner tt`` (2026-12-25) with the second pole and the zero taken out give 120.3 MHz, the two-pole model 133.7 and the transistors 137.6 (12.6 % low; a one-off run of baltrim.model's read_blocks and model_response on the run's tt folder, 2026-12-25, not committed). tests/test_fit.py and tests/test_model.py: each fit on a response with a known answer, both signs of the error, garbled input. Fault bias_rs_long (the bias's Rs at twice its length) fails model_bw at every corner, but by leaving the macro asleep, so that no figure is printed, not by a lower bandwidth (doc/design-notes.md)
   * - R17
     - A trim yield that passes by construction: with each sample's Rf at every code scaled from its Zt at code 16 by the trim law, the trim picks exactly and the yield after trim is 100 %
     - medium
     - Each sample's Rf at every code from its own network run (32 steps in the sample's block simulations, one draw); the model's Rf at the picked code is that run's value, not the trim law's (baltrim/trim_yield.py)
     - ``make trim-yield`` (200 samples, ending 2026-12-25 13:22, 69.4 min on 5 workers; model, parameters from the bias schematic and extracted tia_core): within 74 +- 0.7 dBOhm at 27 C and 1.2 V 200 of 200 before and after trim, at all five conditions together 199 of 200 before and 200 of 200 after; the spread at 27 C falls from 0.247 to 0.025 dB (standard deviation) and the worst after-trim error is +0.140 dB, not zero, since each sample's Rf at the picked code comes from its own run; 0 rejected, 0 failed (doc/datasheet.md, Trim yield). tests/test_trim_yield.py: a sample whose network is 10 % off the law at the picked code falls outside the window after trim.
   * - R18
     - rz_tracking was declared out of reach too early
     - medium
     - The out-of-reach claim was withdrawn, and the replica reworked with the stack's headroom from the kit's curves at every corner (doc/attempts/rz_tracking_headroom.md) and three new attempts (rz_tracking_d.md to _f.md): kept (f), Mz's and Mzr's wells on vrz, M6's on n1 (its forward body bias lifts Mz's VSG without taking the replica's headroom), Mzr at 1 uA/um, Mz at 106 fingers; a fourth (rz_tracking_g.md) measured the spread over mismatch and doubled the replica, which does not fit the samples in the window, and was not kept
     - rz_tracking: 0.877 tt, 1.009 ss_hot, 1.076 ss_cold (15.1 before), 0.794 ff_cold, 0.819 ff_hot (``signoff sim rz`` at each corner, extracted, 2026-12-26, with the bench's operating point started from the awake bias's levels: doc/design-notes.md, Amplifier stages 16); 0.864 to 1.142 at the six crossings (``signoff sim benches/crossings.toml rz``, extracted, 2026-12-26). Over 24 mismatch samples (a scratch copy of the configuration with ``samples = 24`` on the row): 0.749 to 0.849 at ff_cold and 0.991 to 1.227 at ss_cold (extracted), 0.708 to 1.189 over the five corners (schematic, 25 of 120 outside); the replica at twice its area with Mz at 100 fingers still left 9 of 120 outside (schematic). The greatest sample is 1.62 to 1.68 times the least against the window's 1.5: out of reach (doc/attempts/rz_tracking_g.md), pending with its best figure, 0.794 at ff_cold.
   * - R19
     - The drawn wells' capacitance was in no simulation: Magic's capacitance-only extraction carries no n-well-to-substrate capacitance and PSP has no well junction; with the wells added by hand the core's phase margin fell to 53.7 deg at ff_hot
     - high
     - make gds writes each drawn n-well off vdd with its net, area and perimeter (layout/wells.py); every bench on the extracted core adds the kit's ddnwpsub for each (plain decks at the instance's inner nets, trimmed and model inside tia_core of the netlist they write); the item stays open as a 'tool:' row under tia_core:pex. The margin was restored by the core's own current (R23) and kept through the redraws (n1's and x's wiring unchanged)
     - tests/test_wells.py (the table against the GDS's own connectivity, every deck's copies against the table; a missing, empty or garbled file fails the bench). With the wells, before any change: trimmed phase_margin 60.31 to 58.41 deg at ff_cold, 60.49 to 58.54 at ff_hot; bandwidth at ss_cold 110.8 to 113.1 MHz (``signoff sim`` on the extracted core). Row core_phase_margin now: 57.7 deg at tt, 59.5 ss_hot, 59.3 ss_cold, 56.2 ff_cold (the closest to its 55 deg limit) and 56.4 ff_hot (signoff run signoff/tia_core.toml in CI's clean-clone run of 2026-12-25 from 19:12, extracted core). Over 24 mismatch samples at ff_cold, its thinnest corner, 55.07 to 57.27 deg (sd 0.67), and at ff_hot 55.42 to 57.17 deg (sd 0.52): met in every sample, by 0.07 deg in the worst (``signoff sim signoff/tia_core.toml core --corner C --samples 24``, extracted, 2026-12-26; the row itself draws no mismatch).
   * - R20
     - wake_vref_1k judged out against the vref pin, which cancels what the row exists for; against the source it read 326 to 347 ns
     - high
     - The row now judges out against the reference's source (benches/wake_extra.sp copy c). Not met: keeping the sleeping light out of vref (a loop from vdd within the asleep budget) is not built; the analysis stands in signoff/pending
     - Row wake_vref_1k: 104.1 ns tt, 279.7 ss_hot, 268.6 ss_cold, 334.7 ff_cold, 422.6 ff_hot against 200 (signoff run in CI's clean-clone run, 2026-12-25 from 18:47, extracted core); pending.
   * - R21
     - The loop was released with its bias collapsed (M7's gate shared with vbn) and its Miller branch open; out swung -370 to +490 mV about vref at the start of every burst
     - high
     - The wake sequence: run from pd's fall starts M7 (footed at its source, gate always on vbn), the tail and the replica; while hold is high n1 is preset on M6d (16 fingers of M6, well on its gate as M6's) fed by M7d (80 units of M7's sink), x on n1, in and out on vref; the ready detector watches the core's own vbn; vbn pulled to vss asleep so that a short sleep cannot release early (doc/design-notes.md, Bias; Amplifier stages 10 to 15)
     - Rows wake_glitch (at most 20 %): 5.67 % tt, 6.55 ss_hot, 13.67 ss_cold, 5.79 ff_cold, 4.87 ff_hot; wake_glitch_mismatch over 24 samples at every corner: 3.92 to 15.96 % (ss_cold 12.23 to 15.96); wake 81.9 to 143.4 ns; wake_mismatch 78.7 to 151.3 ns (signoff run in CI's clean-clone run, 2026-12-25 from 18:47, extracted core). Printed by wake_extra: glitch60_pct 3.9 to 6.7 %, glitch_dark_mv 28 to 63 mV. Cost: the release waits for vbn with 145 sink units on it, so wake_fast is missed at three corners (pending). Open: up to 130 to 180 uA flows into vref while held (R20).
   * - R22
     - At 60 uA on 1.08 V M6 sits at the edge of triode; the small-signal rows hold only at 20 uA
     - medium
     - Not mended in the circuit (a second gain mode comes later); trimmed prints the loop with 60 uA at the trimmed code, and the datasheet says where the small-signal rows hold
     - trimmed's bw60_mhz 102.4 to 160.7 MHz and pm60_deg 58.5 to 64.3 deg at the trimmed code (signoff run in CI's clean-clone run, 2026-12-25 from 18:47, extracted core).
   * - R23
     - The core's own row and the rz bench fed ibn from an ideal 10 uA; the bias gives 14.3 uA at ff_hot
     - medium
     - benches/core.sp and benches/rz.sp take ibn (and rz the holds) from the bias block at the corner
     - core_phase_margin at ff_hot 53.63 deg on a fixed 10 uA against 57.06 on the bias's own (one-off run, before the redraws); rz_tracking 0.877 tt, 1.009 ss_hot, 1.076 ss_cold, 0.794 ff_cold, 0.819 ff_hot: pending (``signoff sim rz``, extracted core, 2026-12-26; R18); the replica reworked (R18: Mz's and Mzr's wells on vrz, M6's on n1, Mzr at 1 uA/um; doc/attempts/rz_tracking_d.md to _f.md and the headroom table)
   * - R24
     - The second circuit fault stopped the macro instead of moving the model's figure
     - medium
     - Fault cf_double (Cf typed at twice its area, drawn so by make gds) fails model_bw with a value; bias_rs_long, whose slow macro stops the loop at ff_hot where ``trimmed`` then exits with an error, is judged on the supply bench's idd_awake (the awake current a third of its design, so the bench prints no figure)
     - signoff run faults, 5 of 5 caught: no_startup (startup_off and wake), no_stage1_ties, cf_double (model_bw 51.8 to 63.2 MHz at every corner) and bias_rs_long (idd_awake: no value at tt) (CI's clean-clone run, 2026-12-26 from 04:00, extracted core). Before, on phase_margin: 48.7 to 50.2 deg at four corners but no value at ff_hot, not counted (CI's clean-clone run, 2026-12-25 from 18:47). With the macro drawn whole, the bias's faults patch its drawing too (make gds) and the layout fault moved to no_bias_ties, since stage1's ties are no longer needed for LU.b; each was checked on a patched copy (Review runs outside the project, the drawn macro's round), and CI's whole run judges all five.
   * - R25
     - CI's first step failed on a fresh machine whose python3 is externally managed (PEP 668)
     - medium
     - .ci/run makes its own virtual environment (build/venv), installing python3-venv where it is missing
     - .ci/run on a clean clone with the system's python3 first on PATH and an empty HOME: green, exit 0, 25.3 min on 8 cores (126 CPU-min), 2026-12-25 from 19:12; SIGNOFF OPEN baltrim with every failure in signoff/pending, SIGNOFF PASS tia_core.
   * - R26
     - CI failed at random when two KLayout runs started together: the kit's PCell library wrote and deleted its preprocessed modules under fixed names in the system's temporary folder, and one run deleted the other's (FileNotFoundError, then SG13_dev has no PCell rppd)
     - high
     - Every KLayout call gets a temporary folder of its own (``make gds``: TMPDIR from mktemp -d, removed afterwards; tests/test_rules.py's KLayout run likewise)
     - One-off run (2026-12-26): eight copies of the tree, each running ``make gds`` side by side in rounds beside eight busy loops on the 8 cores. Without the fix 3 of 40 starts failed (FileNotFoundError on the kit's via_stack module, then no PCell rppd); with it 0 of 64, each drawing its GDS. CI's time (part of the same finding): ``.ci/run`` on a clean clone, empty HOME, the system's python3 first on PATH, 8 cores, 2026-12-26 from 04:00: green in 12.0 min (65 CPU-min), ``signoff run signoff/baltrim.toml`` 10.7 min (spec 429 s, faults 213 s), where it took 23.2 min before; the wake decks, the start-up ramp and the command benches' operating points were shortened without changing a window, sample, seed or limit (doc/design-notes.md), and the faults aimed at short benches. With the macro drawn whole (three more configurations, every bench on the whole extraction, the printed benches): green in 21.3 min (111 CPU-min), 2026-12-26 from 07:42, ``signoff run signoff/baltrim.toml`` spec 670 s and faults 340 s (5 of 5), within the 25 min kept for 8 cores. With bias_startup_mismatch's 24 samples added: 22.1 min (119 CPU-min), from 08:46, spec 630 s and faults 347 s (5 of 5).
   * - R27
     - While held the macro pushes up to 176 uA into vref (ff_hot, about 89 ns), which moves anything else on the same reference: an awake second copy follows the pin by 10.1 mV, 10.2 % of its signal
     - high
     - Not mended yet: the held imbalance (M6's VDS against M6d's) is to go to vss in a later round; meanwhile the datasheet's pin table and its section on the reference pin give the pin's current asleep and while held (peak and duration)
     - Open. Bench ``vref_share`` (benches/vref_share.sp, printed, no row; ``make printed`` runs it in CI): two copies on the specification's bench reference (0.65 V through 50 ohm with 10 pF), a awake with 20 uA, b waking with 20 uA. While b is held (b_held_ns) the current from b's pin into vref peaks at vref_held_peak_ua and the awake copy moves by a_disturb_mv (a_disturb_pct of its signal): tt 110.9 ns, 67.3 uA, 4.53 mV, 4.25 %; ss_hot 158.2 ns, 47.6 uA, 3.62 mV, 3.07 %; ss_cold 141.5 ns, 167.3 uA, 11.72 mV, 10.21 %; ff_cold 84.2 ns, 153.5 uA, 8.94 mV, 9.28 %; ff_hot 102.2 ns, 179.5 uA, 10.23 mV, 10.29 % (``signoff sim signoff/baltrim.toml vref_share --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5``, 2026-12-26, whole macro extracted). The largest disturbance is at ss_cold, the largest current at ff_hot.
   * - R28
     - The wells tied to gates (M6's on n1, Mz's and Mzr's on vrz, M6d's on nd) forward-bias their source junctions by up to 0.5 V at ss_hot; with the kit's vertical PNP, 33 to 164 nA at 85 C, about 50 uA into the substrate in an overload
     - medium
     - A p+ ring on vss (ptap1 under a closed Metal1 band) around each of those wells, drawn in stage2's and the replica's regions (layout/stage2.py); the forward bias itself stays (it is the circuit's), and the datasheet gives it with the rings. The rings cost the core 0.02 deg of phase margin over 24 samples at ff_cold (doc/design-notes.md, Layout of tia_core)
     - Mended: rings drawn, DRC and LVS clean (``signoff run signoff/tia_core.toml`` and ``signoff/macro.toml``, 2026-12-26). Bench ``junctions`` (benches/junctions.sp, printed, no row; ``make printed``): 60 uA of light, asleep, through the wake and settled, the greatest v(p+) - v(well) of each well on a signal net. At ss_hot: n1 (M6) 501.3 mV, nd (M6d, Mpn) 436.8 mV, vrz 416.2 mV (Mz's well; Mzr's 372.4 mV); over the five corners n1 369.7 to 530.6 mV, nd 346.2 to 474.4 mV, vrz 340.5 to 456.2 mV, the most at ss_cold; the trim switches' wells (fb, c0 to c3) and the bias's (s2, sd) under 1 mV, the input hold's on vref 4.4 to 12.3 mV (``signoff sim signoff/baltrim.toml junctions --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5``, 2026-12-26, whole macro extracted).
   * - R29
     - The wake waits on ibn's capacitance: the bias's 10 uA charges about 2 pF of sink gates, and each 200 fF of wire on ibn adds about 8 ns to the release
     - low
     - The bias drawn north of the core by its west channel, ibn on a short line into the core's own vbn column at the diode (layout/baltrim.py); ibn's and in's wire capacitance printed by the ``wirecap`` bench of signoff/macro.toml
     - Mended as planned: ibn carries 102.45 fF in the whole extraction, 80.76 of it the core's own and 16.42 the bias's, so the wire between the blocks is 5.3 fF and the drawn bias adds 21.7 fF, about 0.9 ns of wake; in 22.63 fF (``signoff sim signoff/macro.toml wirecap --corner tt``, 2026-12-26; ``make printed``). The wake still grew with the drawn bias, from its own inner nodes rather than ibn (the start-up node x, y, vbp: doc/design-notes.md, Layout of the bias): wake 120.4 ns at tt and 170.1 at ss_hot against 104.6 and 143.4 with the bias's schematic; stretch row wake_fast 92.1 to 170.1 ns, missed at four corners (signoff run of 2026-12-26 from 06:00 in the development tree, whole macro extracted; pending).
   * - R30
     - The quiet wake is quiet only against a 20 uA signal: the dark glitch is a step of 28 to 63 mV that does not shrink with the light
     - medium
     - Not mended yet: the same cause as R27 (M6 against M6d); wake_extra prints the glitch of a 5 uA copy (e, its own 50 ohm and 10 pF reference) beside the dark one
     - Open. wake_extra's glitch_dark_mv, then glitch5_mv and glitch5_pct (of the 5 uA copy's own signal, glitch5_signal_mv): tt 38.31 mV, 14.20 mV, 43.7 % of 32.5 mV; ss_hot 29.08 mV, 6.38 mV, 17.7 % of 36.1 mV; ss_cold 48.60 mV, 30.12 mV, 89.9 % of 33.5 mV; ff_cold 60.00 mV, 37.61 mV, 127.3 % of 29.6 mV; ff_hot 63.26 mV, 40.73 mV, 126.5 % of 32.2 mV (signoff run of 2026-12-26 from 06:00 in the development tree, whole macro extracted). At 5 uA the false pulse exceeds the signal at ff_cold and ff_hot and nearly equals it at ss_cold.
   * - R31
     - The trim yield no longer runs whole: 109 of 200 samples ok, about 80 failed on ngspice's operating point, 11 killed for memory; the rz bench's missing value at ss_hot was the same operating-point failure
     - medium
     - Mended. Each bench run first finds every condition's operating point (from the point before, else from the awake levels, else by ngspice's transient op alone) and checks its state (hold low, run high, ibn, in and out in their windows; a transient op is accepted only there, and only so checked); every later analysis starts from its condition's point and refuses any fallback. The yield's block runs keep only the vectors they read (.save), the model bench's drop each plot once read; each ngspice run's peak memory is printed. The yield now runs on tia_core with its drawn n-wells, as the model bench. The rz bench's later analyses start from its first operating point. (doc/design-notes.md: the model's notes, the macro's benches, Amplifier stages 16)
     - ``make trim-yield JOBS=8`` (NETLIST: the model bench's cells at tt, bias schematic, tia_core extracted, with its drawn n-wells; 2026-12-26, ending 04:00): 200 of 200 samples ok, none rejected or failed; 200 of 200 in the window after trim at all five conditions, 199 of 200 before; 22.0 min on 8 workers, 46 to 72 s a sample, the largest ngspice run 55 MB (the machine's memory in use peaked at 0.9 GB). Its first run on the same tree (ending 03:34) failed seed 177, whose first operating point stayed half-held from the awake levels; the transient op alone then reached the awake state, checked (doc/design-notes.md). Found on the way: CI's 2-sample run had measured seed 2 on a half-held operating point (hold 0.61 V), which the check now refuses. On the whole drawn macro: ``make trim-yield JOBS=7`` (NETLIST: the model bench's cells at tt, the whole macro extracted, with its drawn n-wells; 2026-12-26, ending 07:12, beside a sign-off run): 200 of 200 ok, none rejected or failed; 200 of 200 in the window after trim at all five conditions, 198 of 200 before (seeds 43 and 181 at 85 C); 26.2 min on 7 workers, 49 to 66 s a sample, the largest ngspice run 57 MB. Rerun on the cells of CI's clean-clone run of 07:42 (``make trim-yield JOBS=8``, ending 08:45): the same fractions and ranges, 23.4 min on 8 workers, 50 to 75 s a sample, 57 MB.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Case
     - Severity
     - Fix
     - Test or run, and result
   * - During wake-up M7 pulled up to about 0.44 mA out of the vref pin while hold kept M6 off; a 1 kohm,
       100 pF reference sags
     - high
     - M7's gate switched from vbn to vss while hold is high (Mg7, Mg7p in spice/stage2.sp)
     - Bench ``wake_extra`` (benches/wake_extra.sp), row wake_vref_1k, and the vref pin's peak current
       (vref60_peak_ua) and sag (vref_hiz_sag_mv): wake_vref_1k 51.9 to 116.5 ns (worst ss_hot); the vref pin sources 89 to 110 uA at its peak with 60 uA of light, and the 1 kohm reference sags 20.2 to 20.9 mV (signoff run, extracted core)
   * - The start-up guard of +-20 % of "design" was undefined over corners
     - medium
     - The design ibn per corner from its K', rppd corner and temperature (baltrim/bias_design.py), never
       from the settled value
     - Bench ``startup``, rows startup_low, startup_high, startup_off: startup_low 58 to 92 ns, startup_high 27 to 71 ns, startup_off 21 to 98 ns (signoff run)

Crossings of the ranges
-----------------------

Each block's shortest bench at the corners that the five sign-off corners do not cross
(benches/crossings.toml, ``make crossings``, run once outside CI on 2026-12-26 from 07:17 on the whole
macro's extraction, 641 s): slow and cold with typical passives (ss_cold_typ: ss, 1.08 V, 0 C), fast and
hot at low supply (ff_hot_low: ff, 1.08 V, 85 C, bcs passives), passives against transistors (ss_bcs: ss
with bcs resistors and capacitors; ff_wcs), and skewed N and P (sf, fs; 1.2 V, 27 C). The configuration
includes the locked limits, so the mismatch rows ran their samples at each crossing too.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold_typ
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - sf
     - fs
   * - ready_margin (%, at most 30)
     - 5.651
     - 8.99
     - 6.265
     - 5.308
     - 5.697
     - 5.792
   * - rz_tracking (0.8 to 1.2)
     - 1.122
     - 0.9762
     - 0.9041
     - 0.8593
     - 0.8666
     - 0.8814
   * - zt (dBOhm, 73.3 to 74.7)
     - 73.95
     - 74.04
     - 73.96
     - 73.96
     - 74
     - 73.96
   * - bandwidth (MHz, at least 100)
     - 138.3
     - 155
     - 159.9
     - 129.2
     - 142.2
     - 142.2
   * - peaking (dB, at most 1)
     - 0.1366
     - 0.0457
     - 0.0649
     - 0.0283
     - 0.0383
     - 0.0579
   * - phase_margin (deg, at least 55)
     - 56.96
     - 57.19
     - 55.81
     - 58.68
     - 57.26
     - 57.57
   * - noise (nA, at most 45)
     - 33.93
     - 36.64
     - 33.45
     - 35.6
     - 34.58
     - 34.54
   * - wake (ns, at most 200)
     - 147.1
     - 128.9
     - 129.1
     - 112.9
     - 122.2
     - 119.3
   * - zt_mismatch (dBOhm, 8 samples)
     - 73.97 to 74
     - 74.05 to 74.08
     - 73.91 to 73.99
     - 73.95 to 74.01
     - 73.96 to 74.04
     - 73.96 to 74
   * - wake_mismatch (ns, 24 samples)
     - 140.1 to 156.9
     - 124.7 to 135.2
     - 124.1 to 136
     - 108.5 to 119.1
     - 117.4 to 129
     - 114.8 to 125.8
   * - model_bandwidth (%, at most 10; model against transistors)
     - 1.341
     - 1.529
     - 1.39
     - 2.758
     - 2.287
     - 2.288

No block stopped working at a crossing, and every binding row holds there; the stretch row wake_fast
misses at all six (112.9 to 147.1 ns), as at the sign-off corners. The closest binding figure is the
loop's phase margin with passives against transistors (ss_bcs), 55.81 deg: closer to the limit than at any
sign-off corner (57.23 deg at ff_cold), met with 0.81 deg; the specification names its five corners, so the
crossing stays a review case and is recorded here. rz_tracking (pending, R1 and R18) holds at every crossing
on the whole macro (0.859 to 1.122); the run of 2026-12-25 (tia_core extracted, the bias's schematic, an
earlier circuit) read 15.10, 2.121 and 1.473 at ss_cold_typ, ss_bcs and fs. The core's own bench is not in this configuration, which lists the macro
alone. The earlier run's figures (2026-12-25) are in git's history of this file.

Review runs outside the project
-------------------------------

Cases that no bench of the project holds, run once on 2026-12-25 on the extracted core (scratch decks,
not committed):

- Trim range at the five corners (DC transimpedance, 20 to 22 uA): code 0 gives 71.5 to 73.2 dBOhm and
  code 31 74.3 to 75.9 dBOhm, so 74 dBOhm lies inside the range at every corner, 0.3 dB from its top end
  at ff_cold.
- Long runs (16 ones, 16 zeros, then alternating bits at 155.52 Mb/s): the zeros' level equals the dark
  level within 2 uV at every corner (DC coupled, no baseline wander), and alternating bits swing 93 to
  106 mV for 100 mV of steady signal.
- A short sleep (pd high for 100 ns, then low again) with 20 uA of light: the macro wakes again in 64 ns
  at tt, as from a long sleep.
- Observed, no row and not fixed (low): while the holds let go, out swings from about 0.28 V to 1.14 V for
  about 20 ns before it settles (tt; the first circuit did the same, 0.28 to 1.11 V). M7's gate shares
  its charge with vbn at release (design notes, amplifier stages 9), so M6 briefly outruns M7. The wake
  row counts this inside its settling time; a post-amplifier that must not see it would need out held
  a little longer than the input.
- The Verilog-A model through mode changes (model/baltrim.va with its tt defaults, 20 uA of light, 100 fF
  load; asleep 0.5 us, awake 1 us, asleep 0.5 us, awake again, and the code from 16 to 31 while awake):
  out rests on vref asleep (649.0 mV, the reference 1 mV down by the light through its 50 ohm) with
  6.6 nA from vdd, and reads 749.2 mV awake at code 16 both times (99.2 mV above 0.65 V: 4.96 kohm,
  73.91 dBOhm) with 887.4 uA, and 764.3 mV at code 31 (114.3 mV: the trim law's 5.76 kohm times the
  loop's a0/(1 + a0)). Run on 2026-12-25, model.

Cases outside the project's benches in the round of the quiet wake (R19 to R25), run once on 2026-12-25
with scratch decks that are not committed, on the schematic unless named:

- Sleeps of other lengths with 20 uA of light: after a 50 ns sleep the glitch is 4.3 to 13.5 % at the five
  corners (the core's vbn is pulled to vss asleep since a 50 ns sleep left it at 0.27 V and released the
  core early), after 2.5 us 5.8 % at tt and 13.9 % at ss_cold (the last before the preset was doubled).
- The forward-biased wells (R18's rework): operating points of the rz bench with ammeters in the bulk
  ties, before the wake's preset: M6's junction feeds 0.14 uA into n1 at ss_hot and 24 nA at ff_hot,
  Mz's 0.27 uA and 73 nA into vrz, Mzr's 6 and 1 nA. The vertical PNP that M6's source forms with its
  well and the substrate is not in the models.
- The bias's Rs at twice its length (the bias_rs_long slip) on the present circuit: the macro wakes on
  about a quarter of its current (the detector watches the core's own vbn), model_bw reads 121 MHz at tt
  and trimmed's phase margin 52.1 deg at tt, 53.0 at ss_hot (schematic).
- Not run in this round: ``make crossings`` on the final circuit (rz alone ran at the crossings, on the
  schematic, before the wake's preset: 0.89 to 1.19). The trim yield's 200 samples were rerun after the
  operating points were mended (R31).


Cases outside the project's benches in the round of the drawn macro (R27 to R30), run on 2026-12-26 on the
whole macro's extraction (scratch decks and configurations in build/, not committed, unless named):

- A power-down pulse during the wake: pd falls at 0.1 us, rises again 60 ns later (before the release)
  and falls for good at 0.3 us, 20 uA of light, the wake bench's reference. hold stays high through the
  pulse and falls 109 ns (tt), 157 ns (ss_hot) and 102 ns (ff_hot) after the second fall; out settles
  within 1 mV of its signal 119, 169 and 110 ns after it, as from a long sleep (wake 120.4, 170.1 and
  110.1 ns), and leaves the band from vref to its signal by 5.8, 7.0 and 3.5 mV.
- Mismatch draws of the loop's phase margin on the whole macro: ``trimmed`` over 24 samples at ff_cold,
  55.93 to 58.16 deg (``signoff sim signoff/baltrim.toml trimmed --corner ff_cold --samples 24``), and the
  core bench on tia_core alone, 55.05 to 57.25 deg (``signoff sim signoff/tia_core.toml core --corner
  ff_cold --samples 24``), with the rings and the drawn macro's wiring on ibn, hold and run.
- ``make crossings`` on the whole macro (above), and trimmed over 24 samples at its closest crossing,
  ss_bcs: 54.49 to 56.63 deg, two of the 24 samples under the phase_margin row's 55 deg (54.49 and 54.97;
  ``signoff sim benches/crossings.toml trimmed --corner ss_bcs --samples 24``). The row holds at the
  specification's five corners, nominal as it asks, and over 24 samples at ff_cold; at this crossing of
  slow transistors with fast passives the margin rests on matching by about 0.8 deg. Recorded as open, not
  mended this round (datasheet, Known limits); the loop's compensation is unchanged since the core was
  drawn.
- The planted faults on patched copies, one bench each (before CI's whole run of them): no_startup leaves
  no from_off_ns and no wake_ns at tt; bias_rs_long gives 347 uA awake at tt and 322 at ss_hot (supply
  bench: no idd_awake_ua); no_bias_ties reads tie_distance_um 35.77 (rules); cf_double reads model_bw
  56.9 MHz at tt (model). The earlier layout fault, no_stage1_ties, read 15.57 um on the whole macro and
  was caught no longer (doc/design-notes.md).
- The start-up over mismatch at its slowest corner, ss_hot, 24 samples: the bias alone into the core's
  schematic (bias_start) 177.4 to 201.1 ns, sample 9 over the 200 ns of bias_startup by 1.1 ns; a new
  project row, bias_startup_mismatch in signoff/bias.toml, holds it and stands unmet in signoff/pending
  (in sample 9 the start-up node takes about 40 ns to turn mst1 on, and ibn's current overshoots by 11 %
  before the release). On the whole macro (startup, three copies a sample): from_low 177.4 to 199.5 ns,
  from_off 169.8 to 183.9 ns, from_high 84.9 to 98.8 ns over 23 samples; in the 24th (sample 16) the
  copy started from vdd settles in 96.6 ns (the bench's own settle_time on its file), but its current, 7.91
  uA, lies 20.6 % under the corner's nominal design current, so the bench prints no figure there (its
  window is the nominal design +-20 %). (``signoff sim signoff/bias.toml bias_start`` and ``signoff sim
  signoff/baltrim.toml startup``, ``--corner ss_hot --samples 24``, 2026-12-26.)
