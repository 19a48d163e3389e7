* Baltrim bias: constant-gm (beta-multiplier) current reference with static start-up, power-down and a
* ready detector. Hand-written. sg13_lv MOS and kit rppd only.
*
* Pins: vdd vss; pd (high = asleep, a 0/vdd pin); ibn: 10 uA at typical sourced into the core's NMOS diode
* (tia_core: xmbn vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1); hold: vdd while pd is high or until the
* ready detector sees the core's vbn near its settled value (the release); run: low while pd is high, high
* from pd's fall (the core's sinks start before the release: architecture.md, "Wake sequence"). Both full
* swing; tia_core makes hold's complement itself.
*
* Core: PMOS beta multiplier. mp1 (W/L = 2, diode) and mp2 (K = 4 times mp1, source resistor rs, own n-well
* tied to its source so that it has no body effect) carry equal currents forced by the NMOS mirror
* mn1/mn2. The loop settles where  I = 2 (1 - 1/sqrt(K))^2 / (K'p (W/L)1 Rs^2) = 1/(2 K'p (W/L)1 Rs^2),
* i.e. gm(mp1) = 1/Rs: about 5 uA a branch at typical with Rs = 27 kOhm. The PMOS sit in moderate
* inversion, so K'p is fitted on the pair at its own density (baltrim/bias_design.py, benches/bias_char.sp).
* ibn is a two-finger copy of mp1: about 10 uA.
* Current at typical: core 2 x 5 uA, ibn 10 uA, ready detector about 3.5 uA, start-up sense under 1 uA.
*
* Zero-current state: vbp at vdd, vbnc at vss. The start-up (mst1) pulls vbp down only while vbnc is
* low (mst2 off, x held high by the weak mst3); once the core conducts, mst2 pulls x to vss and mst1 is off.
*
.subckt bias vdd vss pd ibn hold run

* ---- power-down decode: pd -> pdb -> pdi (buffered pd) -------------------------------------------------
xmi1n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; small inverters: they drive only switch gates
xmi1p pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi2n pdi pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi2p pdi pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* ---- core --------------------------------------------------------------------------------------------
* L = 1 um on the PMOS: channel-length modulation a few % between mirror sides, while the gate area on vbp
* (mp1 2, mp2 8, mp3 4, md2 4: 18 um^2) lets the core settle within tens of ns at 5 uA.
xmp1 vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1        ; unit, W/L = 2: Vov ~0.27 V (2 I/gm) at 5 uA
xmp2 vbnc vbp s2 s2 sg13_lv_pmos w=8u l=1u ng=4         ; K = 4 units; well on its source: no body effect
xrs vdd s2 vss rppd w=0.5u l=53u b=0                    ; Rs: gm(mp1) = 1/Rs; ~105 squares, ~27 kOhm typical
xmn1 vbp vbnc vss vss sg13_lv_nmos w=1u l=4u ng=1       ; 1:1 mirror; W/L = 0.25, L = 4u: strong inversion,
xmn2 vbnc vbnc vss vss sg13_lv_nmos w=1u l=4u ng=1      ; ~0.1 % error from unequal VDS at tt (l=1u: 8 %)

* ---- output: ibn = 2 x the branch current -------------------------------------------------------------
xmp3 ibn vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2        ; two units of mp1: 10 uA at typical

* ---- static start-up ----------------------------------------------------------------------------------
xmst3 x pdi vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1    ; weak pull-up of x, ~0.3 uA; off asleep (gate = pdi)
xmst2 x vbnc vss vss sg13_lv_nmos w=1u l=1u ng=1        ; senses the core: 4x mn2's W/L, outruns mst3 at once
xmst1 vbp x vss vss sg13_lv_nmos w=0.15u l=2u ng=1      ; the start-up device: pulls vbp down while x is high;
*                                                         weak (~10 uA) so the core does not overshoot 2x

* ---- power-down switches: zero-current state (vbp at vdd, vbnc, x and ibn at vss, y at vdd) -------------
xmpd1 vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; pmos gates to vdd: core, ibn and detector off
xmpd2 vbnc pdi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; nmos mirror gates to vss
xmpd3 x pdi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; start-up gate to vss (mst3 is off too)
xmpd5 y pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    ; detector output high asleep: not ready
xmpd6 ibn pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1    ; the core's vbn to vss asleep: every wake starts
*                                                         from 0 V, as after a long sleep

* ---- ready detector -----------------------------------------------------------------------------------
* md2, a full copy of mp2 (with Rd = 1.6 Rs), against md4, half of the core's vbn unit on the ibn pin
* itself (the core's vbn). At the settled vbp md2 carries only about 0.7 of mp1's current (square law:
* sqrt(r) + 1.6 r = 2), and md4 carries mp1's current (half of ibn) once vbn has settled, so md4 pulls y
* low with a margin of about 30 % of the current (row ready_margin). Both follow the core's own equation,
* so the crossing moves with the corner. md4 sits on vbn itself, which carries M7's gate and settles after
* the bias core, so that the release waits for the core's own bias. History: doc/design-notes.md, Bias.
xmd4 y ibn vss vss sg13_lv_nmos w=2u l=2u ng=1          ; half of the core's vbn unit: mp1's current
xmd2 y vbp sd sd sg13_lv_pmos w=8u l=1u ng=4            ; full copy of mp2 (4 units of mp1), well on its source
xrd vdd sd vss rppd w=0.5u l=84.8u b=0                  ; Rd = 1.6 Rs

* ---- hold logic: hold = not(ready and awake) ---------------------------------------------------------
xmy1n yb y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; restores y's slow current-mode edge
xmy1p yb y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmh1n hold yb nh vss sg13_lv_nmos w=2u l=0.13u ng=1     ; NAND(yb, pdb): drives hold's ~100 fF in < 1 ns
xmh2n nh pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmh1p hold yb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmh2p hold pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* ---- run: high from pd's fall, the core's footers and pull-ups (about 0.5 pF of gates) -----------------
xmrn run pdi vss vss sg13_lv_nmos w=2u l=0.13u ng=1       ; ~0.5 pF in about 1 ns
xmrp run pdi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

.ends bias
