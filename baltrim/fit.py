"""The model's fits: the amplifier's gain A(s), the feedback network, the trim law, the input capacitance,
the noise, and the model's bandwidth error. Each takes sampled data (frequency in Hz, strictly increasing)
and raises ValueError on input that it cannot fit: missing, too short, NaN, text, unsorted frequencies."""

import math

import numpy as np

from . import trim

K_BOLTZMANN = 1.380649e-23
NCODES = trim.NCODES
BITS = NCODES.bit_length() - 1
FAR = 1000


def _numbers(values, what, complex_ok=False, least=2):
    """values as a 1-D float (or complex) array of finite numbers, at least `least` of them."""
    if values is None:
        raise ValueError(f"{what} is missing")
    if isinstance(values, (str, bytes)):
        raise ValueError(f"{what} is text, not numbers")
    try:
        array = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError):
        raise ValueError(f"{what} holds something that is not a number") from None
    if array.ndim != 1 or len(array) < least:
        raise ValueError(f"{what} needs at least {least} values in one row, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} holds NaN or inf")
    return array


def _sweep(freq, least):
    freq = _numbers(freq, "the frequencies", least=least)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("the frequencies must be positive and strictly increasing")
    return freq


def _paired(freq, values, what, least=8):
    freq = _sweep(freq, least)
    values = _numbers(values, what, complex_ok=True, least=least)
    if len(values) != len(freq):
        raise ValueError(f"{what} has {len(values)} points and the frequencies {len(freq)}")
    return freq, values


# ---- amplifier gain ---------------------------------------------------------------------------------

def gain_model(freq, a0, fp1, fp2=None, fz=None):
    """A(s) = a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)); fp2 None: one pole; fz None: no zero."""
    s = 2j * math.pi * np.asarray(freq, float)
    a = a0 / (1 + s / (2 * math.pi * fp1))
    if fp2 is not None:
        a = a / (1 + s / (2 * math.pi * fp2))
    if fz is not None:
        a = a * (1 + s / (2 * math.pi * fz))
    return a


def _log_residual(model, data):
    r = np.log(model / data)
    return np.concatenate([r.real, np.angle(model / data)])


def _levenberg_marquardt(residual, x, iterations=200):
    """Least squares of residual(x) from the start x (central-difference Jacobian). A trial step whose
    residual overflows counts as a worse one."""
    def safe(point):
        try:
            with np.errstate(over="raise", invalid="raise", divide="raise"):
                return residual(point)
        except (OverflowError, FloatingPointError, ZeroDivisionError):
            return np.full(len(r), np.inf)

    x = np.asarray(x, float)
    r = residual(x)
    cost = r @ r
    damping = 1e-3
    for _ in range(iterations):
        jac = np.empty((len(r), len(x)))
        for k in range(len(x)):
            h = 1e-6 * max(1.0, abs(x[k]))
            up, down = x.copy(), x.copy()
            up[k] += h
            down[k] -= h
            column = (safe(up) - safe(down)) / (2 * h)
            if not np.all(np.isfinite(column)):
                column = (safe(up) - r) / h
            jac[:, k] = np.where(np.isfinite(column), column, 0.0)
        normal, grad = jac.T @ jac, jac.T @ r
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -grad)
            trial = x + step
            tr = safe(trial)
            trial_cost = tr @ tr if np.all(np.isfinite(tr)) else math.inf
            if trial_cost < cost:
                x, r, cost = trial, tr, trial_cost
                damping = max(damping / 10, 1e-12)
                break
            damping *= 10
            if damping > 1e12:
                return x, cost
        if np.max(np.abs(step)) < 1e-10:
            break
    return x, cost


def fit_gain(freq, gain, poles=2):
    """Fit A(s) to a measured complex gain. poles=1: (a0, fp1); poles=2: (a0, fp1, fp2, fz), fz signed
    (negative: a right-half-plane zero), fp1 <= fp2, fp2 and |fz| at most FAR times the highest frequency.
    The fit is least squares on log|A| and the phase, equally weighted over the points given. Returns a
    dict with the parameters and rms_db, the residual."""
    freq, gain = _paired(freq, gain, "the gain")
    if poles not in (1, 2):
        raise ValueError("poles must be 1 or 2")
    if abs(np.angle(gain[0])) > math.pi / 4:
        raise ValueError(f"the gain's phase at {freq[0]:g} Hz is {math.degrees(np.angle(gain[0])):.0f} degrees: "
                         "not a positive DC gain")
    a0 = abs(gain[0])
    mag = np.abs(gain)
    below = np.nonzero(mag < a0 / math.sqrt(2))[0]
    fp1 = freq[below[0]] if len(below) else freq[-1]
    fmax = freq[-1]
    if poles == 1:
        def residual(x):
            return _log_residual(gain_model(freq, math.exp(x[0]), math.exp(x[1])), gain)
        x, cost = _levenberg_marquardt(residual, [math.log(a0), math.log(fp1)])
        result = {"a0": math.exp(x[0]), "fp1": math.exp(x[1])}
    else:
        phase = np.unwrap(np.angle(gain))

        def model(x):
            tz = x[3] / (2 * math.pi * fmax)
            fz = math.inf if tz == 0 else 1 / (2 * math.pi * tz)
            return gain_model(freq, math.exp(x[0]), math.exp(x[1]), math.exp(x[2]), fz)

        def residual(x):
            return _log_residual(model(x), gain)

        late = np.nonzero(phase < -3 * math.pi / 4)[0]
        fp2 = freq[late[0]] if len(late) else fmax
        best = None
        for zero in (0.0, -0.5, 0.5):
            x, cost = _levenberg_marquardt(residual, [math.log(a0), math.log(fp1), math.log(max(fp2, 2 * fp1)), zero])
            if best is None or cost < best[1]:
                best = (x, cost)
        x, cost = best
        f1, f2 = sorted((math.exp(x[1]), math.exp(x[2])))
        tz = x[3] / (2 * math.pi * fmax)
        fz = math.inf if tz == 0 else 1 / (2 * math.pi * tz)
        # a pole or zero pushed beyond FAR x the band's top no longer acts within it: it is put there
        result = {"a0": math.exp(x[0]), "fp1": f1, "fp2": min(f2, FAR * fmax),
                  "fz": math.copysign(min(abs(fz), FAR * fmax), fz)}
    if not all(math.isfinite(v) and v != 0 for v in result.values()):
        raise ValueError(f"the gain fit did not converge: {result}")
    fitted = gain_model(freq, **result)
    result["rms_db"] = float(np.sqrt(np.mean((20 * np.log10(np.abs(fitted / gain))) ** 2)))
    return result


# ---- feedback network, input capacitance ------------------------------------------------------------

def network_admittance(runs):
    """The feedback network's transfer admittance from fb to in (Y = 1/Rf + jw Cf for a plain Rf || Cf),
    free of the shunt on fb, from two runs with different excitations. runs: two tuples (v_fb, v_in,
    i_fb) of complex arrays, i_fb the current into fb. Solves i_fb = Y22 v_fb + Y21 v_in at each point
    and returns -Y21."""
    if len(runs) != 2:
        raise ValueError("two runs are needed")
    (f1, n1, i1), (f2, n2, i2) = [[_numbers(v, "a probe vector", complex_ok=True, least=1) for v in run] for run in runs]
    if not len(f1) == len(n1) == len(i1) == len(f2) == len(n2) == len(i2):
        raise ValueError("the probe vectors differ in length")
    det = f1 * n2 - n1 * f2
    if np.any(np.abs(det) <= 1e-9 * np.abs(f1 * n2)):
        raise ValueError("the two runs do not separate the network from the shunt on fb")
    y21 = (f1 * i2 - f2 * i1) / det
    return -y21


def fit_rc(freq, admittance):
    """(R, C) of a parallel RC from its admittance: G the mean of Re(Y), C the least-squares slope of
    Im(Y) against w."""
    freq, y = _paired(freq, admittance, "the admittance", least=2)
    w = 2 * math.pi * freq
    g = float(np.mean(y.real))
    c = float(np.sum(w * y.imag) / np.sum(w * w))
    if g <= 0 or c < 0:
        raise ValueError(f"not a parallel RC: G = {g:.3g} S, C = {c:.3g} F")
    return 1 / g, c


def input_capacitance(freq, beta, rf, cf):
    """The total capacitance on in from the feedback factor beta = v(in)/v(fb) of the voltage-injection
    run, with the network Rf || Cf known: Y_in = (1/beta - 1)(1/Rf + jw Cf), C = slope of Im(Y_in)."""
    freq, beta = _paired(freq, beta, "beta")
    if not (rf > 0 and cf >= 0 and math.isfinite(rf) and math.isfinite(cf)):
        raise ValueError("Rf must be positive and Cf non-negative")
    if np.any(beta == 0):
        raise ValueError("beta is zero")
    w = 2 * math.pi * freq
    y_in = (1 / beta - 1) * (1 / rf + 1j * w * cf)
    c = float(np.sum(w * y_in.imag) / np.sum(w * w))
    if c <= 0:
        raise ValueError(f"the input capacitance fitted is {c:.3g} F")
    return c


# ---- trim law ---------------------------------------------------------------------------------------

def code_bits(code):
    return [code >> k & 1 for k in range(BITS)]


def fit_trim_law(rf_ohm):
    """R0 and the bit weights w_0..w_4 of Rf = R0 + sum(bit_k w_k), least squares over codes 0..31, and
    the worst residual (ohm)."""
    rf = _numbers(rf_ohm, "Rf against code", least=NCODES)
    if len(rf) != NCODES:
        raise ValueError(f"Rf is given at {len(rf)} codes, not {NCODES}")
    if np.any(rf <= 0):
        raise ValueError("Rf must be positive at every code")
    design = np.array([[1.0] + code_bits(c) for c in range(NCODES)])
    coef, *_ = np.linalg.lstsq(design, rf, rcond=None)
    residual = float(np.max(np.abs(design @ coef - rf)))
    return float(coef[0]), [float(w) for w in coef[1:]], residual


def trim_law(r0, weights, code):
    if len(weights) != BITS or not 0 <= code < NCODES or int(code) != code:
        raise ValueError("five weights and a code 0..31 are needed")
    return r0 + sum(w * b for w, b in zip(weights, code_bits(int(code))))


# ---- noise ------------------------------------------------------------------------------------------

def fit_noise(freq, density, rf, cf, cin_total, temp_c):
    """(en, kf) of an input-referred noise voltage en^2 + kf/f at the amplifier's input, from the
    input-referred current density (A/sqrt(Hz)) of a shunt-feedback stage: i^2 = 4kT/Rf + e^2 |1/Rf +
    jw (Cf + Cin)|^2, where Cin is all the capacitance on in. Least squares on e^2 relative to itself;
    kf is not negative (a fit that asks for one is refitted white)."""
    freq, density = _paired(freq, density, "the noise density")
    if np.any(density.imag != 0) or np.any(density.real <= 0):
        raise ValueError("the noise density must be real and positive")
    if not (rf > 0 and cf >= 0 and cin_total > 0 and -273.15 < temp_c < 1000):
        raise ValueError("Rf, Cf, Cin or the temperature is out of range")
    w = 2 * math.pi * freq
    thermal = 4 * K_BOLTZMANN * (temp_c + 273.15) / rf
    e2 = (density.real ** 2 - thermal) / np.abs(1 / rf + 1j * w * (cf + cin_total)) ** 2
    if np.any(e2 <= 0):
        raise ValueError("the noise density is below the feedback resistor's own thermal noise")
    design = np.column_stack([np.ones_like(freq), 1 / freq]) / e2[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(freq), rcond=None)
    if flicker < 0:
        flicker = 0.0
        white = float(np.sum(1 / e2) / np.sum(1 / e2 ** 2))
    if white <= 0:
        raise ValueError("the white noise fitted is not positive")
    return math.sqrt(white), float(flicker)


# ---- agreement --------------------------------------------------------------------------------------

def bw_error_pct(bw_model, bw_transistors):
    """|bw_model - bw_transistors| / bw_transistors x 100."""
    for value, what in ((bw_model, "the model's bandwidth"), (bw_transistors, "the transistors' bandwidth")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{what} is not a positive number: {value!r}")
    return abs(bw_model - bw_transistors) / bw_transistors * 100
