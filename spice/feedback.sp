* feedback: Rf with its 5-bit gain trim and the shunt capacitor Cf (hand-written).
* Ports: in fb vdd vss g4 g3 g2 g1 g0
*   in     the amplifier's inverting input (DC at vref, 0.65 V)
*   fb     the far end, joined to out in baltrim.sp (0.65 V + Iin x Rf, up to 0.95 V at 60 uA)
*   vdd    not used: the pins need no decoding (see the switches below)
*   vss    substrate under the resistors
*   g4..g0 the trim code, 0/vdd static pins; bit = 1 puts its segment IN the path (larger code, larger Rf)
*
* Rf, from in to fb: a fixed part of 8 units, then the binary segments 16, 8, 4, 2, 1 (the LSB at fb).
*   Every resistor is one rppd unit, w = 2u, l = 3.49u, Ru = 486 ohm at typical (2.2 squares and two
*   heads of about 17 ohm), so every ratio of Rf holds over process and temperature.
*   Segment k (k = 1, 2, 4, 8, 16) is R_k = k x R1, R1 = Ru/8 = 61 ohm (the LSB: 8 units in parallel).
*   Switch k, a PMOS across segment k, on when its bit is 0, is scaled so that Ron_k = rho x R_k, the
*   widest at the LSB: rho is about 0.3 at typical (channel at 0.75 V, gate at 0 V: 4.5 kohm x um at
*   L = 0.13u; the LSB's switch is 18 ohm, the MSB's 265 ohm), about 0.2 small-signal, since Ron falls
*   as the level rises. A shorted segment is then R_k rho/(1 + rho) and an inserted one R_k, so bit k
*   weighs R_k/(1 + rho) and the steps stay binary whatever rho does over corners: Ron's spread moves the
*   whole law together instead of breaking its monotonicity. The three smaller switches are 15, 7 and
*   3 % wider than the binary ratio, because their channels sit up to 10 mV lower (the drop along the
*   chain at 20 uA) and lower means less overdrive; this zeroes the DNL at the design table's level.
*   Zt(code) = 8 Ru + 31 R1 rho/(1 + rho) + code x R1/(1 + rho): 4.19 k, 5.01 k (code 16), 5.77 k at
*   20 uA (baltrim/trim_table.csv), a step of 51 ohm and -16 % / +15 % about mid code, which covers rppd
*   +-10 %, its 170 ppm/K and Ron's drift with process, level and temperature.
*   The switches add 300 ohm small-signal at code 0 and 150 ohm at code 16 (the table's rsw column). Ron
*   rises steeply as the channel falls towards 0.65 V (0.2 V of overdrive, less at ss), so Zt moves with
*   the light (doc/design-notes.md, F2).
* Switches: with the channel at 0.65 to 0.95 V a PMOS with its gate at 0 V has 0.2 to 0.5 V of overdrive
*   at any supply; an NMOS with its gate at vdd (body at vss) would have almost none at 1.08 V. Bit = 1
*   must open the switch, so each gate simply follows its pin (0 = on, vdd = off): no inverter.
*   Each n-well is tied to the fb-side node of its segment, the higher one (the photocurrent flows from
*   fb to in), so the p+/n-well junctions stay reverse-biased, there is no body effect, and the junction
*   capacitance lies across its segment (tens of ohms), not to ground. The widest switch, the LSB's, puts
*   its n-well on fb itself, the amplifier's low-impedance output.
*   Each gate is fed from its pin through rhigh, w = 0.5u, l = 50u (about 160 kohm): above about 3 MHz
*   (0.37 pF on the LSB's gate) the gate floats and follows the channel, so the gates do not load the
*   chain nodes where the loop crosses over (100 MHz to 1 GHz). benches/feedback_tb.sp measures at most
*   34 fF from a chain node to ground at 100 MHz (budget 50 fF).
* Cf: cap_cmim 14.3u x 14.3u, 0.31 pF; top plate on in, bottom plate on fb, the driven end. Above the
*   maximally flat first cut (baltrim/sizing.py), for the phase margin on the extracted core
*   (doc/design-notes.md, F6).
.subckt feedback in fb vdd vss g4 g3 g2 g1 g0
* fixed part: 8 units in series
xrf1 in f1 vss rppd w=2u l=3.49u b=0
xrf2 f1 f2 vss rppd w=2u l=3.49u b=0
xrf3 f2 f3 vss rppd w=2u l=3.49u b=0
xrf4 f3 f4 vss rppd w=2u l=3.49u b=0
xrf5 f4 f5 vss rppd w=2u l=3.49u b=0
xrf6 f5 f6 vss rppd w=2u l=3.49u b=0
xrf7 f6 f7 vss rppd w=2u l=3.49u b=0
xrf8 f7 c4 vss rppd w=2u l=3.49u b=0
* segment 16 (g4), c4-c3: 2 units in series; switch 18.4u in 4 fingers (Ron about 190 ohm)
xr4a c4 s4 vss rppd w=2u l=3.49u b=0
xr4b s4 c3 vss rppd w=2u l=3.49u b=0
xm4 c4 gg4 c3 c3 sg13_lv_pmos w=18.4u l=0.13u ng=4
xrg4 g4 gg4 vss rhigh w=0.5u l=50u b=0
* segment 8 (g3), c3-c2: 1 unit; switch 34.4u in 8 fingers
xr3a c3 c2 vss rppd w=2u l=3.49u b=0
xm3 c3 gg3 c2 c2 sg13_lv_pmos w=34.4u l=0.13u ng=8
xrg3 g3 gg3 vss rhigh w=0.5u l=50u b=0
* segment 4 (g2), c2-c1: 2 units in parallel; switch 66u in 16 fingers
xr2a c2 c1 vss rppd w=2u l=3.49u b=0
xr2b c2 c1 vss rppd w=2u l=3.49u b=0
xm2 c2 gg2 c1 c1 sg13_lv_pmos w=66u l=0.13u ng=16
xrg2 g2 gg2 vss rhigh w=0.5u l=50u b=0
* segment 2 (g1), c1-c0: 4 units in parallel; switch 128u in 32 fingers
xr1a c1 c0 vss rppd w=2u l=3.49u b=0
xr1b c1 c0 vss rppd w=2u l=3.49u b=0
xr1c c1 c0 vss rppd w=2u l=3.49u b=0
xr1d c1 c0 vss rppd w=2u l=3.49u b=0
xm1 c1 gg1 c0 c0 sg13_lv_pmos w=128u l=0.13u ng=32
xrg1 g1 gg1 vss rhigh w=0.5u l=50u b=0
* segment 1 (g0), c0-fb: 8 units in parallel; switch 256u in 64 fingers (Ron about 12 ohm), its n-well on fb
xr0a c0 fb vss rppd w=2u l=3.49u b=0
xr0b c0 fb vss rppd w=2u l=3.49u b=0
xr0c c0 fb vss rppd w=2u l=3.49u b=0
xr0d c0 fb vss rppd w=2u l=3.49u b=0
xr0e c0 fb vss rppd w=2u l=3.49u b=0
xr0f c0 fb vss rppd w=2u l=3.49u b=0
xr0g c0 fb vss rppd w=2u l=3.49u b=0
xr0h c0 fb vss rppd w=2u l=3.49u b=0
xm0 c0 gg0 fb fb sg13_lv_pmos w=256u l=0.13u ng=64
xrg0 g0 gg0 vss rhigh w=0.5u l=50u b=0
* Cf
xcf in fb cap_cmim w=14.3u l=14.3u
.ends feedback
