* stage1: NMOS-input differential pair with PMOS mirror load, the first stage of the Baltrim amplifier.
* Ports: vdd vss inp (non-inverting, on vref) inn (inverting: the TIA input, fed back from out through Rf)
* n1 (output, M6's gate) vbn (NMOS bias, 10 uA unit diode) hold holdb (hold high = asleep or not yet
* released; holdb its complement) run (high from pd's fall: the tail runs before the release).
* Polarity: inn drives M1 on the mirror's diode side, so n1 follows inn; stage2 inverts, so out rises when
* photocurrent is drawn from inn (shunt feedback is negative).
.subckt stage1 vdd vss inp inn n1 vbn hold holdb run
* M1/M2: about 52 uA each, near weak inversion, so gm1 stays above review R5's 0.7 mS. The 110 uA tail
* keeps the mirror's share of the noise down (M3/M4 give 43 % of the input-referred noise power at
* ss_hot, M1/M2 29 %): 41.0 nA at ss_hot on the schematic, 41.5 nA on the extracted core (`trimmed`).
* L = 0.3 um: at 0.5 um the pair's gate and gate-drain capacitance on inn and n1m cost 2.6 degrees of
* loop phase margin and added to the input capacitance that sets the en x w x Cin noise; below 0.3 um the
* pair's own flicker noise rises.
xm1 n1m inn tail vss sg13_lv_nmos w=40u l=0.3u ng=4
xm2 n1 inp tail vss sg13_lv_nmos w=40u l=0.3u ng=4
* M3/M4: mirror, 12.8 um x 0.16 um, near M6's current per square, so that VSG3 stays close to VSG6 at
* every corner: M4's VDS (vdd - n1 = VSG6) then nearly equals M3's, and the macro's output offset in the
* dark is 3.1 mV at ff_hot and under 2 mV at the other extremes (7.4 mV at ff_hot with 8 um x 0.22 um,
* which ran 2.2 times M6's current per square). 10.4 um x 0.13 um cut the offset to 1.7 mV but raised the
* mirror's noise to 44.8 nA at ss_hot.
xm3 n1m n1m vdd vdd sg13_lv_pmos w=12.8u l=0.16u ng=2
xm4 n1 n1m vdd vdd sg13_lv_pmos w=12.8u l=0.16u ng=2
* M5: tail, 11 units of the vbn diode (w = 11 x 2u, l = 1u, ng = 11): 110 uA (about 104 uA at tt with the
* footer and the diode's VDS).
xm5 tail vbn s5 vss sg13_lv_nmos w=22u l=1u ng=11
* M5f: footer, gate run: about 4 mV at 110 uA awake (tail current about 2 % low); off asleep, where the
* pair is on (both gates on vref) and M5's own off-state leakage (about 20 nA a unit at ff_hot) would flow.
* On from pd's fall, so that the tail and the mirror have settled before the release.
xm5f s5 run vss vss sg13_lv_nmos w=32u l=0.13u ng=4
* Input hold: while hold is high, inn is joined to inp (the input node rests at vref and the photocurrent
* flows from the vref pin). Transmission gate at 0.65 V, sized for 60 uA: about 7 mV drop at tt and 16 mV
* at ss_cold (1.08 V leaves the NMOS only 0.43 V of gate drive). The PMOS carries most of it: its n-well is
* tied to inp, so it has no body effect (inn and inp stay within millivolts of each other, the junctions
* never forward-bias); the well's capacitance lands on the vref pin, not on inn.
xmhn inn hold inp vss sg13_lv_nmos w=24u l=0.13u ng=4
xmhp inn holdb inp inp sg13_lv_pmos w=48u l=0.13u ng=8
.ends stage1
