* stage1: NMOS-input differential pair with PMOS mirror load, the first stage of the Baltrim amplifier.
* Ports: vdd vss inp (non-inverting, on vref) inn (inverting: the TIA input, fed back from out through Rf)
* n1 (output, M6's gate) vbn (NMOS bias, 10 uA unit diode) hold holdb (hold high = asleep or bias not ready).
* Polarity: inn drives M1 on the mirror's diode side, so n1 follows inn; stage2 inverts, so out rises when
* photocurrent is drawn from inn (shunt feedback is negative).
.subckt stage1 vdd vss inp inn n1 vbn hold holdb
* M1/M2: 43 uA each at about 1.1 uA/um (gm/Id about 23): gm1 about 0.97 mS at tt (0.79 mS at ss_hot),
* above review R5's 0.7 mS: the 90 uA tail is what takes the noise at ss_hot from 45.4 to about 41.5 nA.
* L = 0.3 um: at 0.5 um the pair's gate and gate-drain capacitance on inn and n1m cost 2.6 degrees of
* loop phase margin and added to the input capacitance that sets the en x w x Cin noise; below 0.3 um the
* pair's own flicker noise rises. VGS about 0.33 V at tt leaves the tail node at 0.32 V (0.26 V at
* ss_cold, 1.08 V, 0 C).
xm1 n1m inn tail vss sg13_lv_nmos w=40u l=0.3u ng=4
xm2 n1 inp tail vss sg13_lv_nmos w=40u l=0.3u ng=4
* M3/M4: mirror at about 2.7 uA/um, 8 um x 0.22 um: gm3 0.43 mS at tt, gm3/gm1 = 0.44.
* - pole: the mirror's pole-zero pair (gm3 over both gates and M1's drain) was the loop's largest lag.
*   At 10 um x 0.5 um it sat near 400 MHz and took the loop's phase margin to 51 degrees at tt; a third
*   of that gate area (1.8 um2 a device) gives +4 to +5 degrees with everything else unchanged;
* - VSG 0.55 V at tt, 0.57 V at ss_hot, close to VSG6, so that M1 and M2, M3 and M4 see nearly equal
*   VDS: the input offset with 20 uA flowing stays 2.7 mV at tt and 6.7 mV at ff_hot, as at 10 um x
*   0.5 um. 6 um x 0.3 um had the same area but VSG 0.05 V higher: 12 mV at ff_hot, and the wake bench's
*   final signal left its 10 % window there. M1's VDS is 0.20 V at ss_hot against a VDS,sat of 0.14 V;
* - noise: the shorter, wider mirror raises gm3/gm1 from 0.35 to 0.44 and the input flicker corner to
*   2.2 MHz (benches/openloop.sp; 0.9 MHz at 10 um x 0.5 um); the integral from 10 kHz is set by the white
*   noise above 10 MHz: 41.5 nA at ss_hot.
xm3 n1m n1m vdd vdd sg13_lv_pmos w=8u l=0.22u ng=2
xm4 n1 n1m vdd vdd sg13_lv_pmos w=8u l=0.22u ng=2
* M5: tail, 9 units of the vbn diode (w = 9 x 2u, l = 1u, ng = 9): 90 uA (85 uA at tt with the footer and
* the diode's VDS); VDS 0.32 V against a VDS,sat of 0.18 V at tt (0.26 V against 0.16 V at ss_cold).
xm5 tail vbn s5 vss sg13_lv_nmos w=18u l=1u ng=9
* M5f: footer, gate holdb: about 3 mV at 90 uA awake (tail current about 2 % low); off asleep, where the
* pair is on (both gates on vref) and M5's own off-state leakage (about 20 nA a unit at ff_hot) would flow.
xm5f s5 holdb vss vss sg13_lv_nmos w=32u l=0.13u ng=4
* Input hold: while hold is high, inn is joined to inp (the input node rests at vref and the photocurrent
* flows from the vref pin). Transmission gate at 0.65 V, sized for 60 uA: about 7 mV drop at tt and 16 mV
* at ss_cold (1.08 V leaves the NMOS only 0.43 V of gate drive). The PMOS carries most of it: its n-well is
* tied to inp, so it has no body effect (inn and inp stay within millivolts of each other, the junctions
* never forward-bias); the well's capacitance lands on the vref pin, not on inn.
xmhn inn hold inp vss sg13_lv_nmos w=24u l=0.13u ng=4
xmhp inn holdb inp inp sg13_lv_pmos w=48u l=0.13u ng=8
.ends stage1
