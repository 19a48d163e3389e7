"""Design current of the Baltrim bias (spice/bias.sp) at a corner.

The bias core is a PMOS beta multiplier: a unit device mp1 (W/L = 2, w=2u l=1u) and mp2, K = 4 units with
the source resistor Rs (rppd w=0.5u l=53u, 106 squares) and its n-well on its source, held at equal
currents by an NMOS mirror. Its loop settles where

    I = 2 (1 - 1/sqrt(K))^2 / (K' (W/L) Rs^2) = 0.25 / (K' Rs^2)      (K = 4, W/L = 2)

and ibn, two units of mp1, is 2 I.

K' is not the device's strong-inversion K': at 3 to 8 uA the core's PMOS sit in moderate inversion, where
the plain square law (K' from the slope of sqrt(I) at 20 to 40 uA: 74.5 uA/V^2 at tt, 27 C) puts ibn
about 9 % low at tt and does not follow the corners. K' is therefore fitted at the core's own current
density and length: for the pair itself (a unit and a K = 4 diode, wells on sources, at one current I),
K'fit = 2 I (1 - 1/sqrt(K))^2 / ((W/L) dV^2), with dV = VSG(unit) - VSG(K), the K' for which the equation
gives the pair's own voltage difference. K'fit rises with I, so the design current is the fixed point
I = 0.25 / (K'fit(I) Rs^2), solved over the characterised currents (3 to 8 uA).

The figures below are typed in from benches/bias_char.sp, run with ngspice at tt, ss and ff x 0, 27 and
85 C (mos_tt with res_typ, mos_ss with res_wcs, mos_ff with res_bcs, one run for each pair and
temperature). Rs is the core's own resistor (heads included) with 0.14 V across it, quoted as an
effective sheet resistance Rs / 106.
"""

import math

# Core geometry (spice/bias.sp).
K = 4.0                 # mp2 : mp1
W_OVER_L = 2.0          # mp1, w=2u l=1u
RS_SQUARES = 53.0 / 0.5  # xrs rppd w=0.5u l=53u
OUT_RATIO = 2.0         # ibn = 2 x the branch current (mp3 = two units of mp1)

# Branch currents at which the pair was characterised, amperes.
I_CHAR = (3e-6, 4e-6, 5e-6, 6.5e-6, 8e-6)

TEMPS_C = (0.0, 27.0, 85.0)

# K'fit of the core's PMOS pair, A/V^2, at the currents of I_CHAR, for each process and temperature.
# benches/bias_char.sp at tt/ss/ff x 0/27/85 C.
KP_FIT = {
    "tt": {
        0.0: (71.6174e-6, 75.8851e-6, 78.8405e-6, 81.8707e-6, 83.8929e-6),
        27.0: (63.7366e-6, 67.7991e-6, 70.6243e-6, 73.5320e-6, 75.4801e-6),
        85.0: (50.6819e-6, 54.3222e-6, 56.8753e-6, 59.5219e-6, 61.3079e-6),
    },
    "ss": {
        0.0: (70.6088e-6, 74.8147e-6, 77.7558e-6, 80.8143e-6, 82.8985e-6),
        27.0: (62.6330e-6, 66.6068e-6, 69.3935e-6, 72.2971e-6, 74.2786e-6),
        85.0: (49.5397e-6, 53.0551e-6, 55.5349e-6, 58.2433e-6, 59.9047e-6),
    },
    "ff": {
        0.0: (73.0948e-6, 77.5206e-6, 80.5715e-6, 83.6762e-6, 85.7231e-6),
        27.0: (65.1988e-6, 69.4323e-6, 72.3664e-6, 75.3675e-6, 77.3580e-6),
        85.0: (52.0251e-6, 55.8496e-6, 58.5280e-6, 61.2944e-6, 63.1488e-6),
    },
}

# Effective sheet resistance of Rs (its resistance / 106 squares), ohms, for each rppd corner and
# temperature. benches/bias_char.sp, same runs.
RSH_EFF = {
    "typ": {0.0: 254.170, 27.0: 255.227, 85.0: 257.999},
    "wcs": {0.0: 279.451, 27.0: 280.618, 85.0: 283.675},
    "bcs": {0.0: 228.888, 27.0: 229.836, 85.0: 232.324},
}

# The characterisation covers the specification's range, 0 to 85 C; no extrapolation beyond a few kelvin.
TEMP_MIN_C = -5.0
TEMP_MAX_C = 90.0


def _quad(values_by_temp, temp_c):
    """Lagrange quadratic through the three characterised temperatures."""
    t0, t1, t2 = TEMPS_C
    y0, y1, y2 = (values_by_temp[t] for t in TEMPS_C)
    x = temp_c
    return (y0 * (x - t1) * (x - t2) / ((t0 - t1) * (t0 - t2))
            + y1 * (x - t0) * (x - t2) / ((t1 - t0) * (t1 - t2))
            + y2 * (x - t0) * (x - t1) / ((t2 - t0) * (t2 - t1)))


def _check(process, temp_c, res):
    if not isinstance(process, str) or process not in KP_FIT:
        raise ValueError(f"unknown process corner {process!r}; expected one of {sorted(KP_FIT)}")
    if not isinstance(res, str) or res not in RSH_EFF:
        raise ValueError(f"unknown rppd corner {res!r}; expected one of {sorted(RSH_EFF)}")
    if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)):
        raise TypeError(f"temperature must be a number of degrees C, not {temp_c!r}")
    if not math.isfinite(temp_c):
        raise ValueError(f"temperature must be finite, not {temp_c!r}")
    if not TEMP_MIN_C <= temp_c <= TEMP_MAX_C:
        raise ValueError(f"temperature {temp_c} C lies outside the characterised 0 to 85 C")


def rs_ohm(res, temp_c):
    """Resistance of the core's Rs at an rppd corner and temperature, ohms."""
    _check("tt", temp_c, res)
    return _quad(RSH_EFF[res], float(temp_c)) * RS_SQUARES


def kp_fit(process, temp_c):
    """K'fit of the core's PMOS pair at each current of I_CHAR, A/V^2."""
    _check(process, temp_c, "typ")
    table = KP_FIT[process]
    return tuple(_quad({t: table[t][j] for t in TEMPS_C}, float(temp_c)) for j in range(len(I_CHAR)))


def design_branch_current(process, temp_c, res):
    """The core's branch current I from the constant-gm equation, amperes."""
    _check(process, temp_c, res)
    rs = rs_ohm(res, temp_c)
    kps = kp_fit(process, temp_c)
    coef = 2.0 * (1.0 - 1.0 / math.sqrt(K)) ** 2 / W_OVER_L
    # g(I) = I_pred(K'fit(I)) - I, decreasing in I; the design current is its zero.
    g = [coef / (kp * rs * rs) - i for kp, i in zip(kps, I_CHAR)]
    for j in range(len(I_CHAR) - 1):
        if g[j] >= 0.0 > g[j + 1]:
            i0, i1 = I_CHAR[j], I_CHAR[j + 1]
            return i0 + (i1 - i0) * g[j] / (g[j] - g[j + 1])
    raise ValueError(f"design current at {process}/{res}/{temp_c} C lies outside the characterised "
                     f"{I_CHAR[0] * 1e6:g} to {I_CHAR[-1] * 1e6:g} uA")


def design_ibn(process, temp_c, res):
    """Design value of ibn (two units of the core's branch current) at a corner, amperes.

    process: 'tt', 'ss' or 'ff' (the kit's MOS corner); temp_c: degrees C, 0 to 85;
    res: 'typ', 'wcs' or 'bcs' (the kit's rppd corner).
    """
    return OUT_RATIO * design_branch_current(process, temp_c, res)


if __name__ == "__main__":
    for name, p, t, r in (("tt", "tt", 27, "typ"), ("ss_hot", "ss", 85, "wcs"), ("ss_cold", "ss", 0, "wcs"),
                          ("ff_cold", "ff", 0, "bcs"), ("ff_hot", "ff", 85, "bcs")):
        print(f"{name} = {design_ibn(p, t, r) * 1e6:.3f} uA")
