* stage1: NMOS-input differential pair with PMOS mirror load, the first stage of the Baltrim amplifier.
* Ports: vdd vss inp (non-inverting, on vref) inn (inverting: the TIA input, fed back from out through Rf)
* n1 (output, M6's gate) vbn (NMOS bias, 10 uA unit diode) hold holdb (hold high = asleep or not yet
* released; holdb its complement) run (high from pd's fall: the tail runs before the release).
* Polarity: inn drives M1 on the mirror's diode side, so n1 follows inn; stage2 inverts, so out rises when
* photocurrent is drawn from inn (shunt feedback is negative).
.subckt stage1 vdd vss inp inn n1 vbn hold holdb run
* M1/M2: about 52 uA each, near weak inversion, so gm1 stays above review R5's 0.7 mS; the 110 uA tail
* keeps the mirror's share of the noise down. L = 0.3 um: longer loads inn and n1m (phase margin, en x w x
* Cin noise), shorter raises the pair's flicker noise.
xm1 n1m inn tail vss sg13_lv_nmos w=40u l=0.3u ng=4
xm2 n1 inp tail vss sg13_lv_nmos w=40u l=0.3u ng=4
* M3/M4: mirror, 12.8 um x 0.16 um, near M6's current per square, so that VSG3 stays close to VSG6 at
* every corner: M4's VDS (vdd - n1 = VSG6) then nearly equals M3's, which keeps the output offset small.
xm3 n1m n1m vdd vdd sg13_lv_pmos w=12.8u l=0.16u ng=2
xm4 n1 n1m vdd vdd sg13_lv_pmos w=12.8u l=0.16u ng=2
* M5: tail, 11 units of the vbn diode (w = 11 x 2u, l = 1u, ng = 11): 110 uA (about 104 uA at tt with the
* footer and the diode's VDS).
xm5 tail vbn s5 vss sg13_lv_nmos w=22u l=1u ng=11
* M5f: footer, gate run: about 4 mV awake; off asleep, where M5's leakage (about 20 nA a unit at ff_hot)
* would flow through the pair; on from pd's fall, so that the tail has settled before the release.
xm5f s5 run vss vss sg13_lv_nmos w=32u l=0.13u ng=4
* Input hold: while hold is high, inn is joined to inp (the input node rests at vref and the photocurrent
* flows from the vref pin). Transmission gate at 0.65 V, sized for 60 uA; the PMOS carries most of it, its
* n-well on inp (no body effect; the well's capacitance on the vref pin, not on inn).
xmhn inn hold inp vss sg13_lv_nmos w=24u l=0.13u ng=4
xmhp inn holdb inp inp sg13_lv_pmos w=48u l=0.13u ng=8
.ends stage1
