# Review table

Each finding of the design review (R1 to R9, architecture review before any circuit) and each case of the
second review of the plan, with the test or run that covers it and its result. Figures are from the
schematic (transistors with the kit's junction areas and estimated wire loads; no layout is drawn yet),
from the run named beside them. "signoff run" is `signoff run signoff/baltrim.toml`; "signoff sim BENCH" is
`signoff sim signoff/baltrim.toml BENCH --corner C`.

## Design review

| Finding | Test or run | Result |
|---|---|---|
| R1 nulling device off; replica headroom at 1.08 V | `rz` bench (benches/rz.sp): Mz's channel resistance x gm6 at every corner, project row rz_tracking (0.8 to 1.2) in signoff run | Open. 1.18 tt, 0.96 ff_cold, 0.81 ff_hot; 3.06 ss_hot, 15.1 ss_cold (signoff run). The replica stack needs about 1.25 V at ss_cold; three attempts are recorded in docs/design-notes.md (amplifier stages, 1) and the row stands in signoff/pending. The replica does turn Mz on at every corner (no cut-off Cc): the loop keeps 70.9 deg and 0.13 dB of peaking at ss_cold (signoff sim trimmed). |
| R2 the probe must break Rf and Cf together | tia_core has separate out and fb pins (spice/tia_core.sp), joined in spice/baltrim.sp; Tian's probe sits between them (baltrim/trimmed.py). Bench `loopcheck` (benches/loopcheck.sp), project row probe_agreement (at most 1 dB, tt): the probe's loop gain at 100 kHz against the loop opened by a 1 kH inductor with the open-loop gain x feedback factor read from a separate AC run; tests/test_trimmed.py checks the probe formula on a circuit whose return ratio is known by hand | Met: 44.328 dB against 44.329 dB, difference 0.0004 dB at tt (signoff run). |
| R3 phase margin on the whole loop, model against transistors | baltrim/sizing.py's nodal loop model (`Loop`), fed with the operating point's small-signal values, printed beside the transistors' figures by the `trimmed` bench (model_pm_deg, model_bw_mhz next to pm_deg, bw_mhz) | Printed at every corner; within 1.8 deg and 3.2 % at all five (signoff sim trimmed at each corner). Transistors against model: tt 59.0/60.5 deg, 142.6/140.0 MHz; ss_hot 62.2/62.8, 120.0/121.5; ss_cold 70.9/72.2, 112.5/112.0; ff_cold 58.4/60.2, 163.7/158.5; ff_hot 58.6/60.1, 160.9/158.1. The model had been 11.6 deg optimistic at tt until the operating-point readout took the overlap and junction capacitances (docs/design-notes.md); the rest is M7's gate network, left out of the model. The first cut's own figures (`make sizing`, generic capacitance estimates): maximally flat Cf 0.26 pF, 56.2 deg at tt; the netlist keeps 0.30 pF for 3 deg more (spice/feedback.sp). |
| R4 switch resistance in the trim law; chain-node capacitance | trim law from a design table of Zt against code with the switches in (baltrim/trim_table.py, committed baltrim/trim_table.csv); switch wells on their segments and gates through rhigh (spice/feedback.sp); `trimmed` at every corner and 8 zt_mismatch samples at tt; tests/test_trim.py::test_generator_rerun_equals_committed_table reruns the generator in CI; benches/feedback_tb.sp (one-off run, not in CI) measures each chain node's capacitance | Met: zt 73.97 to 74.05 dBOhm over five corners, 73.96 to 74.04 over 8 samples at tt (signoff run); largest chain-node capacitance 34 fF at 100 MHz against 50 fF (feedback_tb.sp, tt); peaking at most 0.13 dB (ss_cold). |
| R5 the en/Rf noise term | noise row at every corner (`trimmed`, .noise 10 kHz to 100 MHz); the per-device breakdown printed in the bench's log (command.log) | Met: 33.8 nA tt, 41.1 nA ss_hot (the worst) against 45 (signoff run). Breakdown at tt (signoff sim trimmed, tt): mirror M4 21.1 %, M3 13.9 %; pair M1 16.1 %, M2 15.7 %; each of the eight fixed Rf units 2.7 %. gm1 is about 0.97 mS at tt (above the 0.7 mS that the finding asks; the stage's Gm through the mirror is 0.89 mS, from the operating point that `trimmed` reads). |
| R6 start-up rows that test the start-up | row startup_off (benches/startup.sp, the state power-down leaves); every start-up figure printed only within +-20 % of the corner's design ibn (baltrim/benchpost.py, baltrim/bias_design.py); faults no_startup_off and no_startup_wake (tests/faults/no_startup.patch removes the start-up device) | Met: startup_off 35 to 89 ns over the corners. Both faults caught: the faults check passes 2 of 2 (signoff run). |
| R7 waking with light | holds on in, x and out released on the bias's ready signal; `wake` with 20 uA flowing before pd falls (row wake), 60 uA (wake60_ns, printed) and 20 uA with vref through 1 kohm, 100 pF (row wake_vref_1k) | Met: wake 50 to 121 ns; wake60_ns 77.6 tt, 124.9 ss_hot, 104.9 ss_cold, 51.6 ff_cold, 69.2 ff_hot; wake_vref_1k 51 to 124 ns (signoff sim wake at each corner). |
| R8 the trim clamped silently | tests/test_trim.py: test_needed_code_exactly_0_and_31_returned, test_untrimmable_parts_are_rejected_not_clamped (needed codes -3 and 35), test_untrimmable_parts_rejected_with_committed_table, the garbled-input tests | Pass (`make test`). |
| R9 benches that passed a dead circuit | absolute checks before printing: wake, final signal within +-10 % of 20 uA x Zt; supply, awake current 50 to 150 % of design; start-up, +-20 % of design; burst, swing +-15 %; every .meas checked; tests/test_benchpost.py (a dead macro and an off final signal print no wake figure; half the swing prints no eye) | Pass; the fault no_startup_wake fails the wake row instead of passing it with 0 ns (signoff run, faults). |

## Second review of the plan

Both cases held for the plan.

| Case | Test or run | Result |
|---|---|---|
| 1. During wake-up M7 pulled current out of the vref pin: hold keeps M6 off and out on vref, but vbn is already up, so M7 sinks up to about 0.44 mA from vref; the bench's 50 ohm reference hides it, a 1 kohm, 100 pF one does not | M7's gate is switched from vbn to vss while hold is high (Mg7, Mg7p in spice/stage2.sp); `wake` has a third copy with vref through 1 kohm and 100 pF, project row wake_vref_1k (at most 200 ns); the bench prints the vref pin's peak current at 60 uA (vref60_peak_ua) and the 1 kohm reference's sag (vref_hiz_sag_mv) for the pin list in README.md | Fixed. wake_vref_1k 74.7 ns tt, 123.7 ns ss_cold (the worst); vref's peak current 73 to 91 uA with 60 uA of light, sag 20 to 21 mV of which 20 mV is the light through 1 kohm (signoff sim wake at each corner). |
| 2. The start-up guard of +-20 % of "design" was undefined over the corners: a constant-gm current moves with temperature and resistance | design ibn computed per corner from the corner's K' (fitted on the bias core's own pair, benches/bias_char.sp), rppd corner and temperature (baltrim/bias_design.py), never from the macro's settled value; the startup bench's post script judges +-20 % around it | Fixed. Settled ibn lies at -6 to +12 % of each corner's design value; startup rows met at every corner (signoff run). |
