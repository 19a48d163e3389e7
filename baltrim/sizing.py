"""Sizing of Baltrim's amplifier: the two-stage Miller procedure, then the whole loop's nodal model.

The procedure is the textbook one for a two-stage Miller op amp (lecture notes "Simple CMOS op amps and
OTAs", section VIII.3, "Two-Stage Op Amp Design"): Cc > 0.22 CL; I5 from the slew rate; S3 from the
highest input common mode; gm1 = GB Cc; S5 from the lowest input common mode; gm6 = max(2.2 gm1 CL/Cc,
10 gm1) so that |p2| >= 2.2 GB and the zero is far; S6 and I6 by proper mirroring; S7 by balance; Rz = 1/gm6
removes the right-half-plane zero. One departure from the notes' worked example: S5 uses K'N (M5 is an
NMOS), where the example's step 7 divides by K'P.

For Baltrim the two-pole rule alone is not enough (design review R3): with C1 about Cc the output pole
falls near 1 GHz. So `Loop` is a small-signal nodal model of the whole closed loop (in, the mirror node
m, n1, the Mz-Cc node x, out, Mz's gate node vrz; Rf and Cf to fb) whose loop gain is taken by Tian's probe
between out and fb, as the `trimmed` bench takes it; `first_cut` picks Cf for a maximally flat response on
that model and reports the bandwidth and phase margin at typical, slow and fast. baltrim.trimmed fills the
model from the transistors' operating point at each corner and prints its figures beside theirs.

    python3 -m baltrim.sizing      prints the textbook example, the first cut and the loop figures
"""

import dataclasses
import math
import sys

import numpy as np

from .frequency import ac_figures, phase_margin, tian

TWO_PI = 2 * math.pi


def _need(name, value, positive=True):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return float(value)


@dataclasses.dataclass(frozen=True)
class Process:
    """Square-law parameters: K' in A/V2, threshold magnitudes and their +- spread in V, lambda in 1/V."""

    kn: float
    kp: float
    vtn: float
    vtp: float
    dvt: float
    lambda_n: float
    lambda_p: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            _need(field.name, getattr(self, field.name), positive=field.name != "dvt")
        if self.dvt < 0:
            raise ValueError("dvt must not be negative")


@dataclasses.dataclass(frozen=True)
class Requirement:
    """What the two-stage procedure is given: GB in Hz, CL and Cc in F, SR in V/s, the supplies and the
    input common-mode range in V."""

    gb: float
    cl: float
    cc: float
    sr: float
    vdd: float
    vss: float
    vin_max: float
    vin_min: float

    def __post_init__(self):
        for name in ("gb", "cl", "cc", "sr"):
            _need(name, getattr(self, name))
        for name in ("vdd", "vss", "vin_max", "vin_min"):
            _need(name, getattr(self, name), positive=False)
        if self.cc <= 0.22 * self.cl:
            raise ValueError(f"Cc = {self.cc:g} F is not above 0.22 CL = {0.22 * self.cl:g} F (phase margin)")
        if not self.vss < self.vin_min < self.vin_max < self.vdd:
            raise ValueError("the input range must lie inside the supplies, vin_min below vin_max")


def two_stage(req, proc):
    """The textbook procedure, step by step. Returns a dict of the first cut (SI units, W/L as ratios)."""
    if not isinstance(req, Requirement) or not isinstance(proc, Process):
        raise TypeError("two_stage takes a Requirement and a Process")
    i5 = req.sr * req.cc                                                       # step 3
    head3 = req.vdd - req.vin_max - (proc.vtp + proc.dvt) + (proc.vtn - proc.dvt)
    if head3 <= 0:
        raise ValueError("no headroom for the mirror at the highest input common mode (step 4)")
    s3 = i5 / (proc.kp * head3 ** 2)                                           # step 4
    gm3 = math.sqrt(2 * proc.kp * s3 * i5 / 2)
    gm1 = TWO_PI * req.gb * req.cc                                             # step 6
    s1 = gm1 ** 2 / (proc.kn * i5)
    vds5 = req.vin_min - req.vss - math.sqrt(i5 / (proc.kn * s1)) - (proc.vtn + proc.dvt)   # step 7
    if vds5 < 0.1:
        raise ValueError(f"VDS5(sat) = {vds5:.3f} V leaves the tail less than 100 mV (step 7)")
    s5 = 2 * i5 / (proc.kn * vds5 ** 2)
    gm6 = max(2.2 * gm1 * req.cl / req.cc, 10 * gm1)                           # step 8
    s6 = s3 * gm6 / gm3
    i6 = (s6 / s3) * (i5 / 2)                                                  # step 9
    s7 = (i6 / i5) * s5                                                        # step 10
    lam = proc.lambda_n + proc.lambda_p
    gain = 2 * gm1 * gm6 / (i5 * lam * i6 * lam)                               # step 11
    return {"cc": req.cc, "i5": i5, "s3": s3, "gm3": gm3, "gm1": gm1, "s1": s1, "vds5": vds5, "s5": s5,
            "gm6": gm6, "s6": s6, "i6": i6, "s7": s7, "gain": gain, "rz": 1 / gm6,
            "power": (i5 + i6) * (req.vdd - req.vss)}


# ---- The whole loop ------------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Loop:
    """Small-signal values of the closed loop (S, F, ohm).

    gm1 is one input device's transconductance; gm3 and cm the mirror diode's transconductance and the
    capacitance of its node m; gdm the rest of m's conductance (the diode's own gds and M1's, which take a
    share of M1's current from the mirror); go1, go2 the stages' output conductances; c1 the capacitance
    from n1 to ground (M6's gate, M2's drain, wiring); cl from out to ground (post-amplifier, drains,
    wiring); cin from the input to ground (photodiode, pad, input device, hold, wiring); cmil a capacitance
    straight from n1 to out (M6's gate-drain overlap). cim (in to m: M1's gate-drain) and cmn (m to n1:
    M4's gate-drain) bridge the mirror; cx is the Mz-Cc node's own capacitance to ground. czn and czx are
    the nulling device's gate capacitances from n1 and from x to its gate node vrz, which the replica holds
    through gvrz with cvrz on it; czn = czx = 0 leaves the gate node out (an AC ground)."""

    gm1: float
    gm3: float
    cm: float
    go1: float
    c1: float
    gm6: float
    go2: float
    cl: float
    cc: float
    rz: float
    cin: float
    rf: float
    cf: float
    cmil: float = 0.0
    gdm: float = 0.0
    cim: float = 0.0
    cmn: float = 0.0
    cx: float = 0.0
    czn: float = 0.0
    czx: float = 0.0
    gvrz: float = 0.0
    cvrz: float = 0.0

    def __post_init__(self):
        for field in dataclasses.fields(self):
            # a field with a default (0) is optional and may be zero; the others must be positive
            optional = field.default is not dataclasses.MISSING
            _need(field.name, getattr(self, field.name), positive=not optional)
            if getattr(self, field.name) < 0:
                raise ValueError(f"{field.name} must not be negative")
        if (self.czn or self.czx) and not self.gvrz:
            raise ValueError("the nulling device's gate node needs its conductance gvrz")

    def scaled(self, gm=1.0, cap=1.0, res=1.0, **changes):
        """A corner: transconductances, capacitances and resistances scaled."""
        new = {f.name: getattr(self, f.name) for f in dataclasses.fields(self)}
        for name in ("gm1", "gm3", "gm6", "go1", "go2", "gdm", "gvrz"):
            new[name] *= gm
        for name in ("cc", "cf"):
            new[name] *= cap
        new["rf"] *= res
        new["rz"] /= gm
        new.update(changes)
        return Loop(**new)


NODES = ("in", "m", "n1", "x", "out", "vrz", "fb", "probe")


def _solve(loop, s, drive):
    """Node voltages (NODES) at complex frequency s. The loop is closed as the `trimmed` bench closes it:
    out and fb are joined by a probe source (its branch current is the last unknown), so that the model's
    loop gain is taken where the bench's is. drive: "photo" a 1 A photocurrent drawn from in (the closed
    loop), "voltage" 1 V in the probe source, "current" 1 A into out (Tian's two injections)."""
    p = loop
    IN, M, N1, X, OUT, VRZ, FB, PROBE = range(len(NODES))
    a = np.zeros((len(NODES), len(NODES)), complex)   # each node row: the currents that leave it = b
    b = np.zeros(len(NODES), complex)

    def branch(i, j, y):
        """An admittance y between nodes i and j (j None: ground)."""
        a[i, i] += y
        if j is not None:
            a[j, j] += y
            a[i, j] -= y
            a[j, i] -= y

    branch(IN, None, s * p.cin)                 # photodiode, pad, input pair's gate, input hold, wiring
    branch(IN, FB, 1 / p.rf + s * p.cf)         # Rf || Cf, its far end at fb
    branch(IN, M, s * p.cim)                    # M1's gate-drain capacitance
    branch(M, None, p.gm3 + p.gdm + s * p.cm)   # the mirror diode M3 (with M1's and M3's gds) and its node
    a[N1, M] += p.gm3                           # M4 copies the diode's current into n1: it draws gm3 v(m)
    branch(M, N1, s * p.cmn)                    # M4's gate-drain capacitance
    branch(N1, None, p.go1 + s * p.c1)          # stage 1's output conductance and n1's capacitance
    branch(N1, X, 1 / p.rz)                     # the nulling device Mz's channel
    branch(X, OUT, s * p.cc)                    # Cc
    branch(X, None, s * p.cx)                   # x's own capacitance (the x hold)
    branch(N1, OUT, s * p.cmil)                 # M6's gate-drain capacitance
    a[OUT, N1] += p.gm6                         # M6 draws gm6 v(n1) from out (a PMOS: out rises as n1 falls)
    branch(OUT, None, p.go2 + s * p.cl)         # stage 2's output conductance and out's capacitance
    if p.czn or p.czx:
        branch(N1, VRZ, s * p.czn)              # Mz's gate to its n1 side (channel half, overlap, well)
        branch(X, VRZ, s * p.czx)               # Mz's gate to its x side
        branch(VRZ, None, p.gvrz + s * p.cvrz)  # the replica holding the gate
    else:
        a[VRZ, VRZ] = 1.0                       # no gate node: v(vrz) = 0
    # the input pair, ideal tail: M1 draws gm1 v(in)/2 from m, M2 draws -gm1 v(in)/2 from n1
    half = p.gm1 / 2
    a[M, IN] += half
    a[N1, IN] -= half
    # the probe source from out (+) to fb: its current leaves out and enters fb; v(out) - v(fb) = its voltage
    a[OUT, PROBE] += 1
    a[FB, PROBE] -= 1
    a[PROBE, OUT], a[PROBE, FB] = 1, -1
    if drive == "photo":
        b[IN] = -1.0
    elif drive == "voltage":
        b[PROBE] = 1.0
    elif drive == "current":
        b[OUT] = 1.0
    else:
        raise ValueError(f"unknown drive {drive!r}")
    return np.linalg.solve(a, b)


def response(loop, freq):
    """Closed-loop transimpedance v(out)/Iin (ohm, complex) and the loop gain T at each frequency, T taken
    by Tian's probe between out and fb as the `trimmed` bench takes it."""
    out, probe = NODES.index("out"), NODES.index("probe")
    zt, t = [], []
    for f in np.asarray(freq, float):
        s = 1j * TWO_PI * f
        zt.append(_solve(loop, s, "photo")[out])
        v1, v2 = _solve(loop, s, "voltage"), _solve(loop, s, "current")
        t.append(tian(v1[out], v1[probe], v2[out], v2[probe]))
    return np.array(zt), np.array(t)


def figures(loop, freq=None):
    """(bw_mhz, peak_db, pm_deg, t0_db) of the model, measured as the `trimmed` bench measures its own
    (baltrim.frequency): bw the first fall 3 dB below the 1 MHz value, pm 180 degrees plus the phase of T
    where |T| first falls through 1."""
    freq = np.logspace(5, 10, 801) if freq is None else np.asarray(freq, float)
    zt, t = response(loop, freq)
    _, bw, peak = ac_figures(freq, zt)
    pm, t0, _ = phase_margin(freq, t)
    return bw, peak, pm, t0


def flat_cf(loop, low=0.05e-12, high=1.0e-12):
    """The least Cf whose response has no peaking above 0.05 dB (maximally flat on the model)."""
    if figures(loop.scaled(cf=high))[1] > 0.05:
        raise ValueError("even the largest Cf leaves peaking")
    for _ in range(40):
        mid = (low + high) / 2
        if figures(loop.scaled(cf=mid))[1] > 0.05:
            low = mid
        else:
            high = mid
    return high


# ---- Baltrim's first cut ---------------------------------------------------------------------------

# sg13_lv square-law parameters at L = 0.5 um, 27 C, typical: from benches/char.sp (make char), run at tt.
# K' and VT come from the sqrt(Id) line between |VGS| = 0.55 and 0.75 V; lambda at |VGS| = 0.65 V.
SG13_LV = Process(kn=287e-6, kp=69.8e-6, vtn=0.254, vtp=0.342, dvt=0.1, lambda_n=0.29, lambda_p=0.15)

# What Baltrim asks of the amplifier (architecture.md, "Sizing"): GB about 500 MHz with Cc = 0.22 pF; CL
# about 0.35 pF (100 fF post-amplifier, Cf, drains, wiring); 1.08 V worst supply; input common mode 0.65 V.
BALTRIM = Requirement(gb=500e6, cl=0.35e-12, cc=0.22e-12, sr=320e6, vdd=1.08, vss=0.0, vin_max=0.7, vin_min=0.6)

RF_OHM = 10 ** (74 / 20)


def baltrim_loop(cut=None, cf=0.30e-12):
    """The nodal model at typical from the first cut, with capacitances estimated for sg13_lv:
    C1 = Cgs6 + Cdb2 + Cdb4 + Mz + wiring ~ Cc; Cm ~ 2 Cgs3; CL = 100 fF + drains + wiring."""
    cut = two_stage(BALTRIM, SG13_LV) if cut is None else cut
    gm1 = 0.70e-3
    gm6 = max(cut["gm6"], 7.0e-3)
    return Loop(gm1=gm1, gm3=0.35e-3, cm=40e-15, go1=70e-6 / 2 * (SG13_LV.lambda_n + SG13_LV.lambda_p),
                c1=0.22e-12, gm6=gm6, go2=550e-6 * (SG13_LV.lambda_n + SG13_LV.lambda_p),
                cl=0.20e-12, cc=0.22e-12, rz=1 / gm6, cin=0.55e-12, rf=RF_OHM, cf=cf)


# Corners of the model (architecture.md): slow GB -30 %, gm6 -25 %, MIM +10 %; fast the opposite.
CORNERS = {"tt": dict(gm=1.0, cap=1.0, res=1.0), "ss": dict(gm=0.72, cap=1.1, res=1.1),
           "ff": dict(gm=1.28, cap=0.9, res=0.9)}


def first_cut():
    cut = two_stage(BALTRIM, SG13_LV)
    loop = baltrim_loop(cut)
    cf = flat_cf(loop)
    table = {name: figures(baltrim_loop(cut, cf).scaled(**k)) for name, k in CORNERS.items()}
    return cut, cf, table


TEXTBOOK_PROCESS = Process(kn=110e-6, kp=50e-6, vtn=0.7, vtp=0.7, dvt=0.15, lambda_n=0.04, lambda_p=0.05)
TEXTBOOK_EXAMPLE = Requirement(gb=5e6, cl=10e-12, cc=3e-12, sr=10e6, vdd=2.5, vss=-2.5, vin_max=2.0, vin_min=-1.0)


def main():
    ex = two_stage(TEXTBOOK_EXAMPLE, TEXTBOOK_PROCESS)
    print("textbook example (section VIII.3): " + ", ".join(
        f"{k} = {v:.4g}" for k, v in ex.items() if k in ("cc", "i5", "s3", "gm1", "gm6", "s6", "i6", "gain")))
    cut, cf, table = first_cut()
    print("baltrim first cut (sg13_lv, tt): " + ", ".join(f"{k} = {v:.4g}" for k, v in cut.items()))
    print(f"maximally flat cf_pf = {cf * 1e12:.4f}")
    for name, (bw, peak, pm, t0) in table.items():
        print(f"model {name}: bw_mhz = {bw:.1f}, peak_db = {peak:.2f}, pm_deg = {pm:.1f}, t0_db = {t0:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
