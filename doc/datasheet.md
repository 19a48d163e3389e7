# Baltrim datasheet

Baltrim is a burst-mode transimpedance amplifier hard macro on IHP SG13G2 for the optical receiver of a
network chip. It turns a photodiode's current into a voltage with 74 dBOhm, trimmed in production to
+-0.7 dB by a 5-bit code, with at least 100 MHz of bandwidth on a 0.5 pF photodiode. It sleeps between
155 Mb/s bursts and is awake within 200 ns of its power-down pin falling. One 1.2 V supply, sg13_lv MOS,
the kit's rppd resistors and cap_cmim capacitors, no clocked logic.

Every figure below names the run that made it and its source: **model** (the Verilog-A model), **schematic**
(the hand-written SPICE netlist) or **extracted** (the drawn layout, capacitance extracted). Every bench of
the macro runs on the whole macro's extraction: bias, tia_core and the wires between them drawn as one cell
and extracted as one flat netlist, with the drawn n-wells' capacitance added (the kit's extraction leaves
it out). The sections marked as generated are rewritten by `make plots` from the sign-off run's folders;
the rest is written by hand.

## Operation

A shunt-feedback amplifier: a two-stage Miller op amp with its non-inverting input on vref, an rppd
feedback resistor Rf with binary trim segments, and a MIM capacitor Cf across it. The photocurrent is drawn
out of `in`, so `out` rises above vref by the photocurrent times Rf. A replica of the second stage biases
the triode nulling device in series with the Miller capacitor, so that its resistance follows 1/gm6 over
the corners.

When `pd` is high the constant-gm bias is off and every current of the core is zero; the input and the
output rest on vref. When `pd` falls, the bias starts and at once lets the core's sinks, the input pair's
tail and the replica run, while the holds keep in and out on vref, n1 on a preset diode of M6 fingers fed
by copies of M7's sink (so that M6 follows M7 while held) and the Miller capacitor's node on n1. The ready
detector releases the holds once the core's own bias has settled, and the loop closes from near its
operating point: out moves from vref to its signal with little overshoot (row wake_glitch).

```
                 +------------- Cf (cap_cmim, 0.31 pF) --------------+
                 +--- Rf (rppd units) --- trim segments <- g4..g0 ---+ fb
  photo-    in   |                                                   |   (fb joined to out in baltrim.sp)
  diode  --------+--(-) stage1 --- n1 --- stage2 --------------------+--- out
  0.4 pF + 0.1 pF     NMOS pair        PMOS common source M6, sink M7 (footed on run)
        vref -----(+) PMOS mirror      Cc in series with Mz (triode, gate vrz)
                          ^ vbn        preset: M6d diode on nd, M7d copies of M7, nd -> n1 while held
        pd -> bias -- ibn -> diode        replica (one finger of M6, a diode of Mz's type)
              constant-gm, static start-up, run; ready detector on vbn -> hold
              (asleep: in and out on vref, n1, x, vrz at vdd, every current zero)
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.2 V +-10 % | supply of every block |
| vss | supply | 0 V | ground and substrate |
| in | input (current) | DC at vref; 0 to 60 uA drawn out of the pin | the photodiode's node, the amplifier's inverting input |
| vref | input | 0.65 V; the wake rows hold with 0.65 V through 50 ohm with 10 pF; through 1 kohm with 100 pF the wake takes up to 453 ns (row wake_vref_1k, pending) | the non-inverting input and the level that the holds rest on while asleep. Asleep the photocurrent flows out of the pin (up to 60 uA). While held at wake the macro pushes current into the pin: 48 to 180 uA at its peak, for 84 to 158 ns from pd's fall (The reference pin, below) |
| out | output | vref + Iin x Zt: 0.65 V dark, about 0.75 V at 20 uA | drives the post-amplifier (100 fF) |
| pd | input | CMOS, 0 / vdd | high: asleep, every current off; falling: wakes the macro |
| g4..g0 | input | CMOS, 0 / vdd, static | unsigned trim code; a larger code is a larger Rf; code 16 gives about 74 dBOhm at typical |

### The reference pin

vref carries current in two states besides the awake one, where it carries almost none:

- asleep, the input hold joins in to vref, so the sleeping photocurrent flows out of the pin: up to 60 uA
  (the pin list's light), 1 mV of sag at 20 uA through the bench's 50 ohm, 20.5 to 23.1 mV through
  1 kohm (vref_hiz_sag_mv, `wake_extra` in the whole `signoff run` of 2026-12-26 from 06:00 in the
  development tree, whole macro extracted);
- while held, from pd's fall until the release, out is held on vref while M6 leads the preset's sinks
  (M6's VDS, vdd - vref, against its preset diode's VSG), and the difference flows from the macro into the
  pin. Anything else on the same reference moves with it.

The `vref_share` bench (benches/vref_share.sp, printed, no row) puts two copies on one reference, the
bench's 0.65 V through 50 ohm with 10 pF: copy a awake with 20 uA of light, copy b waking with 20 uA as in
the wake bench. It prints b_held_ns (b's pd fall to its hold's fall), vref_held_peak_ua (the greatest
current from b's vref pin into the reference while b is held), vref_rise_mv (the reference's greatest
rise over its level before b's pd fall), a_disturb_mv and a_disturb_pct (the awake copy's greatest
|out - its level before b's pd fall| until b has settled, in mV and in % of a's signal, out less the
source's level), and no figure when a copy's signal is off 20 uA x 74 dBOhm by more than half or b is never
released. Run: `signoff sim signoff/baltrim.toml vref_share --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5`
(`make printed`, 2026-12-26; the whole macro extracted with its drawn n-wells):

| Corner | Held (ns) | Peak into vref (uA) | vref rise (mV) | Copy a moved (mV) | Copy a moved (% of its signal) | Copy a's signal (mV) |
|---|---|---|---|---|---|---|
| tt | 110.9 | 67.3 | 4.35 | 4.53 | 4.25 | 106.6 |
| ss_hot | 158.2 | 47.6 | 3.36 | 3.62 | 3.07 | 117.8 |
| ss_cold | 141.5 | 167.3 | 9.34 | 11.72 | 10.21 | 114.8 |
| ff_cold | 84.2 | 153.5 | 8.64 | 8.94 | 9.28 | 96.4 |
| ff_hot | 102.2 | 179.5 | 9.94 | 10.23 | 10.29 | 99.5 |

Until the held imbalance is sent to vss (design review R27), a reference shared by several macros should
be stiffer than the bench's, or a macro should wake only while its neighbours can take a step of this size.

## Layout and views

The macro is one cell, baltrim (build/gds/baltrim.gds, `make gds`): 116.75 x 137.50 um, 16053 um2, DRC
clean in the kit's deck, LVS matched against spice/baltrim.sp and its blocks, and its abstract checked
(`signoff run signoff/macro.toml`, 2026-12-26). Every pin is a labelled shape at the cell's edge: in and
vref on Metal4 at the west edge, pd and g4..g0 on Metal2 at the west edge, out on Metal4 at the south
edge, vdd on a 2 um Metal5 strap at the north edge and vss on a 2 um Metal4 strap at the south edge. Views
for an integrator:

- build/lef/baltrim.lef (`make lef`): Magic's `lef write -hide` from the GDS, every pin on its own metal
  and all other metal under one obstruction the size of the cell; the tool's lef check holds it to the
  layout (size, each pin on its own net's metal, all metal under a PIN or OBS).
- xschem/baltrim.sym: a symbol with the kit's conventions (type subcircuit, inputs left, out right,
  supplies top and bottom), its pins in spice/baltrim.sp's order; tests/test_symbol.py netlists a small
  schematic that uses it and finds the ports in that order.

The wells off vdd and their rings: M6's n-well (on n1), Mz's and Mzr's (on vrz) and M6d's (on nd) are tied
to signal nets, not to vdd, and their p+ source junctions are forward-biased while the macro works (bench
`junctions`, below). With the kit's vertical PNP on the drawn emitter areas that puts nanoamperes into the
substrate at 85 C, and in an overload, where n1 falls until M6's junction carries the 110 uA tail, about
50 uA. Each of those wells has a p+ ring on vss around it (ptap1 under a closed Metal1 band), which
collects what the junction injects before it reaches the neighbouring devices (review R28).

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd | 1.08 to 1.32 V |
| Temperature | 0 to 85 C |
| Photodiode | 0.4 pF with a 0.1 pF pad; 2 ns edges |
| Photocurrent | 20 uA for the small-signal rows and the wake-up; up to 60 uA (linearity, 60 uA wake-up) |
| Load on out | 100 fF (the post-amplifier) |
| vref | 0.65 V through 50 ohm with 10 pF; through 1 kohm with 100 pF at most (row wake_vref_1k) |
| pd, g4..g0 | driven through 1 kohm with 100 ps edges |

The corners of the sign-off: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, 0 C), ff_cold
(1.32 V, 0 C) and ff_hot (1.32 V, 85 C), the resistors and capacitors at their worst (ss) and best (ff) with
the process. Mismatch rows draw fixed-seed samples.

## Electrical characteristics

Each row of the specification and of the project's own configuration: the least, typical (tt) and
greatest value over the corners and mismatch samples of the run named in the last column. Rows whose figure
comes from the `model` bench are model figures; every other is from the extracted tia_core with the bias
schematic (the two layout rules are measured on the drawn GDS). A stretch row gates nothing.

<!-- begin generated characteristics -->
<!-- generated by `python3 -m baltrim.plots --runs CLONE/build/signoff/baltrim --yield build/trim_yield/samples.csv --run 'signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42)'` (baltrim/table.py) from CLONE/build/signoff/baltrim/spec/values.csv and the netlists of signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42); do not edit by hand -->
| Row | Min | Typ (tt) | Max | Unit | Limit | Over | From | Run |
|---|---|---|---|---|---|---|---|---|
| zt | 73.98 | 74.02 | 74.06 | dBOhm | 73.3 to 74.7 | 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| zt_mismatch | 73.96 | - | 74.04 | dBOhm | 73.3 to 74.7 | 8 samples at tt | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| bandwidth | 122.4 | 141.6 | 163.3 | MHz | >= 100 | 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| peaking | 0.0126 | 0.0459 | 0.1581 | dB | <= 1 | 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| phase_margin | 57.23 | 57.46 | 58.01 | deg | >= 55 | 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| noise | 29.97 | 34.57 | 42.16 | nA | <= 45 | 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| wake | 92.06 | 120.4 | 170.1 | ns | <= 200 | 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| wake_mismatch | 88.65 | - | 178.6 | ns | <= 200 | 24 samples at each of 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| idd_awake | 844 | 844 | 844 | uA | <= 1000 | tt | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| idd_asleep | 0.005381 | 0.01146 | 0.5009 | uA | <= 2 | 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| wake_fast | 92.06 | 120.4 | 170.1 | ns | <= 100 (stretch) | 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| linearity | 1.601 | 2.554 | 4.277 | % | <= 1 (stretch) | 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| function_typical | 98.07 | 98.07 | 98.07 | % | >= 80 | tt | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| function | 91.46 | 98.07 | 98.55 | % | >= 80 | 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| startup_low | 110.5 | 136.2 | 185 | ns | <= 200 | 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| startup_high | 59.38 | 73.14 | 95.01 | ns | <= 200 | 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| startup_off | 117.5 | 127.5 | 178.5 | ns | <= 200 | 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| model_bandwidth | 1.839 | 2.336 | 2.595 | % | <= 10 | 5 corners | model (blocks: baltrim extracted) | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| latchup_tie | 10.7 | 10.7 | 10.7 | um | <= 20 | 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| wide_metal_space | 0 | 0 | 0 | um | >= 0 | 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| probe_agreement | 0.000436 | 0.000436 | 0.000436 | dB | <= 1 | tt | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| wake_glitch | 3.5 | 5.449 | 13.2 | % | <= 20 | 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| wake_glitch_mismatch | 2.831 | - | 14.61 | % | <= 20 | 24 samples at each of 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| wake_vref_1k | 168.3 | 210.1 | 452.9 | ns | <= 200 | 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| ready_margin | 4.584 | - | 8.801 | % | <= 30 | 24 samples at each of 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| rz_tracking | 0.7896 | 0.8725 | 1.062 |  | 0.8 to 1.2 | 5 corners | baltrim extracted | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| model_bw | 120.1 | 138.3 | 159.1 | MHz | >= 100 | 5 corners | model (blocks: baltrim extracted) | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
| model_wake | 2.393 | 4.872 | 4.918 | % | <= 10 | 5 corners | model (blocks: baltrim extracted) | signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42) |
<!-- end generated characteristics -->

## Trim

Each part is measured once on the tester, at code 16, 27 C and 1.2 V: its transimpedance Zt16 at 1 MHz.
Its transimpedance at every other code is predicted as Zt16 x T(code) / T(16), where T is the design
table of the feedback network (baltrim/trim_table.csv, the trim switches' resistance included, generated
by `make trim-table` from the schematic of the feedback network at tt, 27 C and 1.2 V), and the code whose
prediction lies nearest 74 dBOhm in dB is picked. For example, a part that
measures 73.05 dBOhm at code 16 (the ff process at 27 C and 1.2 V) gets code 27 and then gives 74.04 dBOhm
at 1.32 V and 85 C (bench `trimmed` at ff_hot, the whole macro extracted, in the whole `signoff run` of 2026-12-26 from 06:00 in the development tree, whole macro extracted).

A part whose needed code lies more than half a step outside 0 to 31 is rejected, not clamped; a missing,
non-numeric or non-positive measurement is refused. The procedure is `python3 -m baltrim.trim ZT16_OHM`
(baltrim/trim.py). The code is set at 27 C and the nominal supply; the part then works over the whole
supply and temperature range with that code, which the rows zt and zt_mismatch judge.

## Behavioural model

model/baltrim.va is the macro's Verilog-A model, compiled by OpenVAF (`make model`, to
build/model/baltrim.osdi; ngspice loads it with `pre_osdi`, and it is instantiated as an N-element of a
`.model NAME baltrim` card) with the macro's ports in the macro's order: vdd vss in vref out pd g4 g3 g2 g1
g0. It is continuous-time (no events) and reads as its equations:

- the amplifier A(s) = a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) from vref - in to out, fitted from the
  core's own loop probe over its measured feedback factor, so that the second pole carries the loop's own
  load at out (the 100 fF post-amplifier and Cf in series with the input's capacitance): the model holds
  for the specified load;
- the macro's own input capacitance cin, Rf = r0 + sum of g_k x w_k (each pin read at vdd/2; r0 holds the
  fixed part and the switches' on-resistance) with Cf across it;
- the input-referred noise voltage en (white) and its flicker term kf, and Rf's thermal noise, which
  ngspice's .noise sees;
- the supply current awake and asleep;
- the wake-up: the bias's current as a first-order lag from pd's level, the holds released as an edge at
  90 % of it, timed by tready (pd falling to hold falling in the transistors); the settling after the
  release is the model's own loop's (row model_wake).

Every parameter comes from block simulations of the whole extracted macro at the same corner, in the
`model` bench (baltrim/model.py, which prints each one); the defaults in the file are from its tt run.
The model's figures against the transistors' at each corner are in the electrical characteristics (rows
model_bandwidth and model_bw), in the table below and in the noise plot. What it leaves out: the
preset's small glitch while the holds let go (see Known limits); its output is an ideal voltage, so a
load other than 100 fF is not modelled. The tt defaults in the file are from `signoff sim
signoff/baltrim.toml model --corner tt` of 2026-12-25 (the extracted core with the bias's schematic); the
`model` bench sets every parameter from its own fit.

The model against the transistors at each corner, at the code that the production trim picks for the
corner (bench `model` in the whole `signoff run` of 2026-12-26 from 06:00 in the development tree; model:
its parameters from the blocks; transistors: the whole macro extracted, the same code in the same bench):

| Corner | Code | Zt model / transistors (dBOhm) | Bandwidth model / transistors (MHz) | Error (%) | Input noise model / transistors (nA) | Wake model / transistors (ns) | Supply awake, transistors (uA) |
|---|---|---|---|---|---|---|---|
| tt | 17 | 74.02 / 74.02 | 138.3 / 141.6 | 2.34 | 34.79 / 34.57 | 114.5 / 120.4 | 844.0 |
| ss_hot | 8 | 74.04 / 74.05 | 120.1 / 122.4 | 1.90 | 42.29 / 42.16 | 165.5 / 169.6 | 772.4 |
| ss_cold | 8 | 73.97 / 73.98 | 122.8 / 125.1 | 1.84 | 35.95 / 35.84 | 148.5 / 153.3 | 612.0 |
| ff_cold | 27 | 73.99 / 74.00 | 159.1 / 163.3 | 2.60 | 30.24 / 29.97 | 88.0 / 92.3 | 994.8 |
| ff_hot | 27 | 74.06 / 74.06 | 156.3 / 159.9 | 2.25 | 36.06 / 35.76 | 105.0 / 110.5 | 1196.1 |

## Trim yield

`make trim-yield JOBS=8 NETLIST=build/ci-cells/cells.spice` ran once on the present tree, ending
2026-12-26 08:45: 200 samples (seeds 1 to 200 of the kit's statistical libraries, process and mismatch
drawn together), none failed and none rejected, in 23.4 min of wall time on 8 workers (50 to 75 s a
sample); the largest ngspice run held 57 MB. The cells are the `model` bench's at tt in CI's clean-clone
run of 2026-12-26 from 07:42 (build/signoff/baltrim/spec/model/tt/cells.spice there, copied): the whole
macro extracted, to which the run adds the macro's drawn n-wells off vdd as the `model` bench does. An
earlier run on the cells of `signoff sim signoff/baltrim.toml model` of the same extraction (ending 07:12,
7 workers beside a sign-off run, 26.2 min) gave the same fractions and ranges.
For each sample, its own block runs at each condition set the model's parameters and its Rf at every code
(32 steps of its own network), each from an operating point checked to be the awake state; the production
trim (baltrim/trim.py) picks the code from the model's Zt at code 16 at 27 C and 1.2 V, and Zt at 1 MHz is
read from the model before (code 16) and after (the picked code) trim. Source: **model**, each sample's
parameters from the whole macro's extraction.

| Condition | In window before trim | After trim | Zt before (dBOhm) | Zt after (dBOhm) |
|---|---|---|---|---|
| 27 C, 1.2 V (the trim's) | 200 of 200 | 200 of 200 | 73.43 to 74.68 | 73.96 to 74.06 |
| 85 C, 1.08 V | 199 of 200 | 200 of 200 | 73.46 to 74.72 | 73.99 to 74.10 |
| 0 C, 1.08 V | 200 of 200 | 200 of 200 | 73.40 to 74.65 | 73.93 to 74.03 |
| 0 C, 1.32 V | 200 of 200 | 200 of 200 | 73.41 to 74.66 | 73.94 to 74.05 |
| 85 C, 1.32 V | 198 of 200 | 200 of 200 | 73.48 to 74.74 | 74.01 to 74.12 |
| all five together | 198 of 200 | 200 of 200 | | |

The codes picked lie from 9 to 23; the worst after-trim error is +0.120 dB (seed 175, 85 C and 1.32 V). At
27 C and 1.2 V the standard deviation of Zt falls from 0.245 dB before trim to 0.026 dB after. The model's
Zt at code 16 lies 0.008 to 0.020 dB below the transistors' of the same sample (both printed in the run's
samples.csv).

The kit's statistical samples spread Zt less than its corners: at code 16, 27 C and 1.2 V the ff corner
reads 73.07 dBOhm and the ss corner 74.72 dBOhm (zt16_db of the `model` bench at ff_hot and ss_hot in the
whole `signoff run` of 2026-12-26 from 06:00 in the development tree, whole macro extracted), against 73.43
to 74.68 over the 200 samples. So the untrimmed part falls outside the window only at 85 C in two samples of
200 (seed 43 at 1.32 V, 74.71 dBOhm; seed 181 at 1.32 V, 74.74, and at 1.08 V, 74.72), and at the process
corners; the trim narrows the spread ninefold and brings the corners back (row zt, after trim, in the
table above).

## Known limits

Every open item of the sign-off (signoff/pending), with the run's figure where the item is a row, and
its reason.

<!-- begin generated open -->
<!-- generated by `python3 -m baltrim.plots --runs CLONE/build/signoff/baltrim --yield build/trim_yield/samples.csv --run 'signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42)'` from signoff/pending and signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42); do not edit by hand -->
| Open item | Figure in this run | Reason |
|---|---|---|
| tia_core:pex | - | tool: the kit's extraction (Magic, capacitance only) carries no n-well-to-substrate capacitance: PSP has no well junction and the kit's Magic rules leave the n-well's capacitance unset, so no nwell-psub device is extracted. The benches stand in: make gds writes each drawn n-well off vdd with its net, area and perimeter (layout/wells.py: build/gds/tia_core.wells and tia_core_wells.sp), and the core's bench (benches/core.sp) adds the kit's ddnwpsub diode for each at the core's inner nets, by the schematic's names, which the tool maps to the extraction's (xc.x4.c0 to xc.x4_c0); tests/test_wells.py holds the table against the GDS and the deck's copy against the table |
| baltrim:spec:rz_tracking | 0.7896 to 1.062 | out of reach over mismatch (doc/attempts/rz_tracking_d.md to _g.md, the stack's headroom in rz_tracking_headroom.md): without mismatch 0.873 tt, 1.002 ss_hot, 1.062 ss_cold, 0.790 ff_cold (the best figure, unmet by 1.3 %) and 0.815 ff_hot against 0.8 to 1.2 (signoff run of 2026-12-26 from 06:00 in the development tree, whole macro extracted; 0.794 at ff_cold on the extracted core with the bias's schematic), 0.864 to 1.142 at the six crossings (extracted core); over 24 mismatch samples 0.749 to 0.849 at ff_cold and 0.991 to 1.227 at ss_cold (extracted; 0.708 to 1.189 over the five corners on the schematic), whose greatest is 1.62 to 1.68 times their least against the window's 1.5, so no width of Mz fits every sample; the replica at twice its area (50 uA more) still left 9 of 120 samples outside with Mz centred. The design keeps Mz at 106 fingers, the middle of the corners and crossings |
| baltrim:spec:wake_vref_1k | 168.3 to 452.9 ns | unmet at four corners: 210 ns tt, 396 ss_cold, 377 ff_cold, 453 ff_hot against 200, met at ss_hot with 168 (signoff run of 2026-12-26 from 06:00 in the development tree, whole macro extracted), judged at the reference's source. Asleep the input hold joins in to vref, so the sleeping light (20 uA) sags the 1 kohm reference by about 21 mV, which recovers with its 100 ns after the release: within 1 mV of the 100 mV signal only after tau x ln 20, about 300 ns, whatever the release does; while held, M6 also leads the preset's sinks by up to 130 to 180 uA into the pin through out's hold (largest at ff). Meeting it means keeping the sleeping light and the held imbalance out of vref (the light sourced from vdd under a loop whose own current stays within the 2 uA asleep budget): not built yet |
| stretch:wake_fast | 92.06 to 170.1 ns | stretch row, printed and gating nothing: 92.1 to 170.1 ns against 100, missed at tt, ss_hot, ss_cold and ff_hot (signoff run of 2026-12-26 from 06:00 in the development tree, whole macro extracted); the release waits for the core's own vbn, which carries M7's and the preset's 145 sink units, and the drawn bias's own wiring (its start-up node, y and vbp) added about 16 ns at tt against its schematic (doc/design-notes.md, Bias, Layout of tia_core and Layout of the bias) |
| stretch:linearity | 1.601 to 4.277 % | stretch row, printed and gating nothing: 1.6 to 4.3 % against 1 % (signoff run of 2026-12-26 from 06:00 in the development tree, whole macro extracted); the trim switches' resistance moves Zt with the output's DC level (doc/design-notes.md, feedback F2), no attempt made yet |
| macro:pex | - | tool: as tia_core:pex, the kit's extraction carries no n-well-to-substrate capacitance; the same holds of the whole macro's extraction in signoff/baltrim.toml. The benches stand in the same way: make gds writes the wells off vdd of both blocks (layout/baltrim.py: build/gds/baltrim.wells and baltrim_wells.sp), every plain deck on the macro adds the kit's ddnwpsub diode for each at the copy's inner nets by the schematic's paths, which the tool maps to the whole extraction's flat names (x1.xc.n1 to x1.xc_n1), and trimmed, model, loopcheck and the trim yield add them inside baltrim of the netlist they write (baltrim/wells.py); tests/test_wells.py holds the table against the GDS and every deck's copies against the table |
| bias:pex | - | tool: as tia_core:pex, the kit's extraction carries no n-well-to-substrate capacitance. make gds writes the bias's two wells off vdd (layout/wells.py: build/gds/bias.wells and bias_wells.sp; mp2's on s2 and md2's on sd, 34.0 um2 and 30.44 um each), and bias_start adds the kit's ddnwpsub diode for each at the extracted bias's nets |
| bias:spec:bias_startup_mismatch | no figure in this run | unmet in 1 of 24 mismatch samples at ss_hot: 177.4 to 201.1 ns against 200 (sample 9, 1.1 ns over; `signoff sim signoff/bias.toml bias_start --corner ss_hot --samples 24`, 2026-12-26, the drawn bias extracted into the core's schematic). The row bias_startup holds at the five corners nominally (185.8 ns at ss_hot). In sample 9 the start-up node x takes about 40 ns to turn mst1 on (pulled up by 0.3 uA), ibn's current then overshoots its final value by 11 % before the release and settles within 1 % 201 ns after pd's fall. No attempt made yet: a stronger pull-up of x (mst3) or less wiring on x and vbp would shorten the first part |
<!-- end generated open -->

Beyond the open items, what the rows do not hold (written by hand, from the whole `signoff run` of 2026-12-26 from 06:00 in the development tree, whole macro extracted, unless named otherwise):

- **The output's glitch at wake-up.** From pd falling until the light's step, out stays within 3.5 to
  13.2 % of its signal outside the band from vref to its final level with 20 uA of light (rows wake_glitch
  and wake_glitch_mismatch, 2.8 to 14.6 % over 24 samples at every corner), 3.5 to 5.6 % with 60 uA, and
  29 to 63 mV about vref in the dark (glitch60_pct and glitch_dark_mv, `wake_extra`). The dark step does
  not shrink with the light: with 5 uA the glitch is 6.4 to 40.7 mV, 18 to 127 % of its 30 to 36 mV
  signal, over the signal at ff_cold and ff_hot and 90 % of it at ss_cold (glitch5_mv, glitch5_pct; design
  review R30). While the holds keep out on vref, M6 leads the preset's sinks, and the vref pin takes that
  current: its peak with 60 uA of light is 64 to 89 uA (vref60_peak_ua), and a 1 kohm reference sags 20.5
  to 23.1 mV (vref_hiz_sag_mv), which is why wake_vref_1k is open.
- **The small-signal rows hold at 20 uA of light.** At 60 uA on the trimmed code the loop keeps 102 to
  161 MHz and 58.1 to 64.0 deg (bw60_mhz, pm60_deg, `trimmed`), but at 1.08 V M6 nears triode there, and
  at code 31 on the slow corners the bandwidth falls to 56 to 59 MHz (design review R22, on the extracted
  core with the bias's schematic); a second gain mode for strong light comes later.
- **The bias's start-up over mismatch.** From the power-down state the drawn bias brings ibn within 1 %
  of its value in 113 to 186 ns over the corners (row bias_startup), but over 24 mismatch samples at
  ss_hot it takes 177.4 to 201.1 ns, one sample 1.1 ns over 200 (row bias_startup_mismatch, open:
  `signoff sim signoff/bias.toml bias_start --corner ss_hot --samples 24`, 2026-12-26, the drawn bias
  extracted into the core's schematic). The macro's own rows hold there: startup_low up to 199.5 ns and
  startup_off up to 183.9 ns over the same 24 samples, and the wake rows over theirs.
- **The phase margin rests on matching at one crossing of the ranges.** With slow transistors and fast
  passives (ss_bcs, 1.2 V, 27 C), a corner that the specification does not name, the loop keeps 55.81 deg
  nominally and 54.49 to 56.63 deg over 24 mismatch samples, two of them under 55 (`signoff sim
  benches/crossings.toml trimmed --corner ss_bcs --samples 24`, 2026-12-26, whole macro extracted). At the
  five specified corners it holds, and over 24 samples at ff_cold (55.93 to 58.16 deg).
- **The awake supply current exceeds 1 mA at ff_hot.** The specification bounds it at tt only (844 uA, row
  idd_awake); the `model` bench prints it at every corner: 994.8 uA at ff_cold and 1196.1 uA at ff_hot
  (772.4 uA at ss_hot, 612.0 uA at ss_cold). While held, from pd's fall until the holds let go, the
  preset's 80 sink units draw about 800 uA more at tt (the extracted core with the bias's schematic).
- **M6, its preset diode and the nulling device run with forward-biased wells.** M6's n-well is on its
  gate n1, M6d's (with Mpn) on nd and Mz's and Mzr's on vrz, so their p+ junctions are forward-biased by up
  to a VSG. With 60 uA of light, asleep, through the wake and settled, the greatest forward bias is 370 to
  531 mV on n1, 346 to 474 mV on nd and 340 to 456 mV on vrz over the corners, the most at ss_cold; at
  ss_hot 501, 437 and 416 mV (bench `junctions`, printed, no row: `signoff sim signoff/baltrim.toml
  junctions --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5` in `make printed`, 2026-12-26, whole macro
  extracted). The trim switches' wells and the bias's stay within 1 mV of forward bias and the input
  hold's on vref within 13 mV. 0.14 uA flows from M6's source into n1 at ss_hot and 24 nA at ff_hot
  (one-off operating points of the rz bench on the schematic). PSP models the junction; the vertical PNP
  that it forms with the substrate is not modelled. Each of these wells has a p+ ring on vss around it in
  the drawn macro (Layout and views, above; design review R28), which collects what the junctions inject.
- **The model has no large-signal output.** It leaves out the glitch above; its output is an ideal voltage
  source (Behavioural model, above).

## Plots

<!-- begin generated figures -->
<!-- generated by `python3 -m baltrim.plots --runs CLONE/build/signoff/baltrim --yield build/trim_yield/samples.csv --run 'signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42)'` from signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42); do not edit by hand -->

![Transimpedance against frequency](plots/zt.png)

*Transimpedance against frequency.* |Zt| from in to out at the code picked at 27 C and 1.2 V, at each corner's own supply and temperature, 20 uA flowing, 0.5 pF photodiode, 100 fF load; dotted: 100 MHz. Bench `trimmed` (zt.txt), baltrim extracted. Run: signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42).

![Input noise density](plots/noise.png)

*Input noise density.* Input-referred noise current density of the transistors (.noise on the macro at the trimmed code) and of the Verilog-A model with the parameters fitted to it, at tt and ss_hot (the noisiest corner). Bench `model` (noise.txt): transistors baltrim extracted; model. Run: signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42).

![Wake-up](plots/wake.png)

*Wake-up.* out - vref with 20 uA (bench `wake`, wake.txt) and 60 uA (bench `wake_extra`, copy b, wake.txt) of light flowing since before pd falls, code 16, at tt and ss_hot (the slowest corner); dotted: the 200 ns limit. baltrim extracted. Run: signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42).

![Eye of a burst](plots/eye.png)

*Eye of a burst.* The 32-bit PRBS7 burst (0 / 20 uA, 2 ns edges) from 200 ns after pd falls, code 16, folded at the bit period 6.430 ns about the bit centres shifted by the delay on the first edge (1.87 ns): vertical eye 98.1 %, swing 99.9 mV. Bench `burst` (burst.txt) at tt, baltrim extracted. Run: signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42).

![Trim law](plots/trim.png)

*Trim law.* The design table that the production trim reads (baltrim/trim_table.csv: the feedback network's resistance at 1 MHz with the trim switches, tt, 1.2 V, 27 C, 20 uA; schematic of spice/feedback.sp, from `make trim-table`), against Rf at each code from its own step in the `model` bench at tt (rf_codes.txt; baltrim extracted) and the trim law that the model fits to them. Run: signoff run signoff/baltrim.toml, whole, in CI clean-clone run (2026-12-26, from 07:42).

![Trim yield](plots/yield.png)

*Trim yield.* Zt of each sample at 27 C and 1.2 V at code 16 and at its picked code; dotted: 74 +- 0.7 dBOhm; a value outside 72 to 76 dBOhm is counted at the axis's end. Within the window: 200 of 200 before, 200 of 200 after trim, and at all five supply and temperature conditions together 198 before and 200 after; 0 rejected (outside after trim), 0 failed (not counted). build/trim_yield/samples.csv, model. Run: `make trim-yield` of 2026-12-26 08:45 (23.4 min wall time, 8 worker(s); build/ci-cells/cells.spice (baltrim extracted), with the macro's drawn n-wells (baltrim/wells.py)).

![baltrim](baltrim.png)

*Layout.* The whole macro as drawn by layout/baltrim.py (`make gds`): tia_core (layout/core.py) south, the bias (layout/bias.py) north-west; 116.75 x 137.50 um.
<!-- end generated figures -->
