// Baltrim: behavioural model of the transimpedance macro, continuous time (compiled by openvaf)
`include "constants.vams"
`include "disciplines.vams"

module baltrim(vdd, vss, in, vref, out, pd, g4, g3, g2, g1, g0);
    inout vdd, vss, in, vref, out, pd, g4, g3, g2, g1, g0;
    electrical vdd, vss, in, vref, out, pd, g4, g3, g2, g1, g0;
    electrical p1, p2, noise_in, bias;

    // Defaults: tt, 1.2 V, 27 C, the trimmed code 17 with 20 uA of light, from `signoff sim
    // signoff/baltrim.toml model --corner tt` (bias schematic, tia_core extracted); the bench sets every
    // one from the block simulations at its own corner.
    parameter real a0 = 144.07 from (0:inf);         // DC gain, V/V: loop probe over beta, tt run
    parameter real fp1 = 4.2236e6 from (0:inf);      // first pole, Hz: same fit
    parameter real fp2 = 1.1051e9 from (0:inf);      // second pole with the loop's load at out, Hz: same fit
    parameter real fz = -5.5051e9 exclude 0;         // zero, Hz (negative: right half plane): same fit
    parameter real cin = 136.45e-15 from [0:inf);    // the macro's own capacitance on in, F: beta, tt run
    parameter real cf = 306.68e-15 from [0:inf);     // Cf, F: the network's admittance, tt run
    parameter real r0 = 4194.6 from (0:inf);         // Rf at code 0 (fixed part and switches), ohm: law, tt run
    parameter real w0 = 55.109 from [0:inf);         // weight of g0 in Rf, ohm: law fitted on 32 codes, tt run
    parameter real w1 = 101.73 from [0:inf);         // g1, same fit
    parameter real w2 = 201.50 from [0:inf);         // g2, same fit
    parameter real w3 = 402.12 from [0:inf);         // g3, same fit
    parameter real w4 = 800.34 from [0:inf);         // g4, same fit
    parameter real en = 6.7271e-9 from [0:inf);      // input-referred white noise, V/sqrt(Hz): .noise, tt run
    parameter real kf = 2.1517e-10 from [0:inf);     // input-referred flicker, en^2 = kf / f, V^2: same fit
    parameter real tready = 31.677e-9 from (0:inf);  // pd falling to hold falling, s: transient, tt run
    parameter real iawake = 887.37e-6 from [0:inf);  // supply current awake, dark, A: same transient
    parameter real iasleep = 6.6e-9 from [0:inf);    // supply current asleep, A: same transient
    parameter real rhold = 117 from (0:inf);         // the input hold to vref, ohm (stage1.sp: 7 mV at 60 uA)
    // The bias's current rises as a first-order lag; the ready detector lets go at this share of it.
    // Its time is tready, the transistors' own; the release itself is an edge (bias.sp: the hold logic),
    // so run turns over within a thousandth of the lag's range (about 1 ns): over a hundredth the
    // model's loop closed over 12 ns and woke 11 to 14 ns after the transistors.
    parameter real ready = 0.9 from (0:1);

    real half, asleep, run, rf, vin, clamp;
    real wp1, wp2, wz, tau;

    analog function real softplus;
        input x;
        real x;
        begin
            softplus = max(x, 0) + 0.01 * ln(1 + exp(-abs(x) / 0.01));
        end
    endfunction

    analog function real bit;
        input pin, threshold;
        real pin, threshold;
        begin
            bit = 0.5 * (1 + tanh((pin - threshold) / 0.02));
        end
    endfunction

    analog begin
        wp1 = `M_TWO_PI * fp1;
        wp2 = `M_TWO_PI * fp2;
        wz = `M_TWO_PI * fz;
        tau = tready / ln(1 / (1 - ready));
        half = V(vdd, vss) / 2;

        // wake-up: pd's level, the bias's current (0 to 1) and the hold's release
        asleep = 0.5 * (1 + tanh((V(pd, vss) - half) / 0.02));
        I(bias) <+ V(bias) - (1 - asleep);
        I(bias) <+ ddt(tau * V(bias));
        run = 0.5 * (1 + tanh((V(bias) - ready) / 0.001));

        // input-referred noise voltage, white and flicker, across one ohm
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise(en * en, "en");
        I(noise_in) <+ flicker_noise(kf, 1, "flicker");
        vin = V(vref) - V(in) + V(noise_in);

        // A(s) = a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)); asleep both states rest at zero
        I(p1) <+ V(p1) - run * a0 * vin + 1e3 * (1 - run) * V(p1);
        I(p1) <+ ddt(V(p1) / wp1);
        I(p2) <+ V(p2) - V(p1) + 1e3 * (1 - run) * V(p2);
        I(p2) <+ ddt(V(p2) / wp2 - V(p1) / wz);

        // output: vref plus the amplifier's signal, within the rails; asleep it rests at vref
        clamp = V(vref) + run * V(p2);
        clamp = clamp - softplus(clamp - V(vdd)) + softplus(V(vss) - clamp);
        V(out, vss) <+ clamp - V(vss);

        // Rf against the code, its thermal noise, and Cf
        rf = r0 + w0 * bit(V(g0, vss), half) + w1 * bit(V(g1, vss), half) + w2 * bit(V(g2, vss), half)
             + w3 * bit(V(g3, vss), half) + w4 * bit(V(g4, vss), half);
        I(in, out) <+ V(in, out) / rf;
        I(in, out) <+ white_noise(4 * `P_K * $temperature / rf, "rf");
        I(in, out) <+ ddt(cf * V(in, out));

        // the macro's own input capacitance; asleep the input hold joins in to vref
        I(in, vss) <+ ddt(cin * V(in, vss));
        I(in, vref) <+ (1 - run) * V(in, vref) / rhold;

        // supply current
        I(vdd, vss) <+ iasleep + (iawake - iasleep) * run;
    end
endmodule
