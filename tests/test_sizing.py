"""The two-stage Miller procedure against the textbook's worked example, and the loop model's sanity.

The example and its process are those of the lecture notes "Simple CMOS op amps and OTAs", section VIII.3
("Two-Stage Op Amp Design", example "Design of a Two-Stage Op Amp"): K'N 110 uA/V2, K'P 50 uA/V2,
VT 0.7 V +- 0.15 V, lambda N 0.04 and P 0.05 per volt, L 1 um; GB 5 MHz, CL 10 pF, SR 10 V/us, +-2.5 V,
ICMR -1 to 2 V. The notes print a gain of 19,240 from I6 = 38 uA; the example's own I6 = 94.25 uA gives
7,757, which is what is expected here.
"""

import dataclasses
import math

import pytest

from baltrim import sizing

PROCESS = sizing.Process(kn=110e-6, kp=50e-6, vtn=0.7, vtp=0.7, dvt=0.15, lambda_n=0.04, lambda_p=0.05)
EXAMPLE = sizing.Requirement(gb=5e6, cl=10e-12, cc=3e-12, sr=10e6, vdd=2.5, vss=-2.5, vin_max=2.0, vin_min=-1.0)
EXPECTED = {"cc": 3e-12, "i5": 30e-6, "s3": 15.0, "gm1": 94.25e-6, "gm6": 942.5e-6, "s6": 94.25, "i6": 94.25e-6,
            "gain": 7760.0}


def test_textbook_example_within_one_percent():
    cut = sizing.two_stage(EXAMPLE, PROCESS)
    for name, want in EXPECTED.items():
        assert cut[name] == pytest.approx(want, rel=0.01), name
    assert cut["rz"] == pytest.approx(1 / 942.5e-6, rel=0.01)


def test_typed_constants_are_the_example():
    assert sizing.TEXTBOOK_PROCESS == PROCESS
    assert sizing.TEXTBOOK_EXAMPLE == EXAMPLE


def test_swapped_n_and_p_transconductance_parameters_miss_the_example():
    swapped = dataclasses.replace(PROCESS, kn=PROCESS.kp, kp=PROCESS.kn)
    cut = sizing.two_stage(EXAMPLE, swapped)
    assert cut["s3"] != pytest.approx(EXPECTED["s3"], rel=0.01)
    assert cut["s6"] != pytest.approx(EXPECTED["s6"], rel=0.01)


@pytest.mark.parametrize("missing", ["kn", "kp", "vtn", "lambda_p"])
def test_a_missing_process_input_fails(missing):
    values = dataclasses.asdict(PROCESS)
    del values[missing]
    with pytest.raises(TypeError):
        sizing.Process(**values)


@pytest.mark.parametrize("missing", ["gb", "cl", "cc", "vin_min"])
def test_a_missing_requirement_input_fails(missing):
    values = dataclasses.asdict(EXAMPLE)
    del values[missing]
    with pytest.raises(TypeError):
        sizing.Requirement(**values)


@pytest.mark.parametrize("bad", [None, math.nan, "110u", -110e-6, 0.0])
def test_a_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        dataclasses.replace(PROCESS, kn=bad)


def test_cc_must_exceed_a_fifth_of_cl():
    with pytest.raises(ValueError):
        dataclasses.replace(EXAMPLE, cc=2.0e-12)


def _loop(**changes):
    base = dict(gm1=0.7e-3, gm3=0.35e-3, cm=40e-15, go1=15e-6, c1=0.22e-12, gm6=7e-3, go2=0.2e-3, cl=0.2e-12,
                cc=0.22e-12, rz=1 / 7e-3, cin=0.55e-12, rf=5012.0, cf=0.3e-12)
    base.update(changes)
    return sizing.Loop(**base)


def test_loop_model_gives_rf_at_low_frequency():
    zt, t = sizing.response(_loop(), [1e3])
    assert abs(zt[0]) == pytest.approx(5012, rel=0.01)
    assert zt[0].real > 0          # out rises when current is drawn from the input
    assert t[0].real > 100         # negative feedback: a positive return ratio


def _t0_db(loop):
    """The loop gain at 100 kHz (the first point of figures' sweep), for loops whose closed-loop response
    lies beyond that sweep (figures refuses a bandwidth that it can't find)."""
    return 20 * math.log10(abs(sizing.response(loop, [1e5])[1][0]))


def test_loop_model_single_pole_known_answer():
    # With a huge gm6 and tiny capacitances but Cin, the loop is one pole: T = A0 / (1 + s Rf Cin), and the
    # closed-loop bandwidth is about T0 / (2 pi Rf Cin) for T0 >> 1 (unity-gain of the loop).
    loop = _loop(gm6=10.0, go2=1e-3, cl=1e-18, cc=1e-18, c1=1e-18, cm=1e-18, rz=1e-3, cf=1e-18, go1=1e-3)
    t0 = _t0_db(loop)
    a0 = (0.7e-3 / 1e-3) * (10.0 / 1e-3)
    assert t0 == pytest.approx(20 * math.log10(a0), abs=0.2)


def test_more_cf_lowers_peaking_and_bandwidth():
    lo = sizing.figures(_loop(cf=0.1e-12))
    hi = sizing.figures(_loop(cf=0.5e-12))
    assert hi[1] < lo[1]
    assert hi[0] < lo[0]
    assert hi[2] > lo[2]


def test_first_cut_runs_and_is_flat_at_typical():
    cut, cf, table = sizing.first_cut()
    assert 0.05e-12 < cf < 1e-12
    assert table["tt"][1] <= 0.06
    assert cut["gm6"] >= 10 * cut["gm1"] * 0.999


@pytest.mark.parametrize("name", ["gdm", "cim", "cmn", "cx", "czn", "czx", "gvrz", "cvrz"])
def test_the_parasitic_fields_default_to_zero_and_refuse_negative(name):
    assert getattr(_loop(), name) == 0.0
    with pytest.raises(ValueError):
        _loop(**{name: -1e-15})


def test_a_nulling_gate_node_needs_its_conductance():
    with pytest.raises(ValueError):
        _loop(czn=50e-15, czx=50e-15)


def test_mirror_node_conductance_known_answer():
    # One pole as above, with the diode's node also loaded by gdm = gm3: the mirror then passes gm3/(gm3 +
    # gdm) = 1/2 of M1's half-current, so the low-frequency loop gain is gm1 (1 + 1/2)/2 / go1 x gm6/go2.
    loop = _loop(gm6=10.0, go2=1e-3, cl=1e-18, cc=1e-18, c1=1e-18, cm=1e-18, rz=1e-3, cf=1e-18, go1=1e-3,
                 gdm=0.35e-3)
    t0 = _t0_db(loop)
    assert t0 == pytest.approx(20 * math.log10(0.7e-3 * 0.75 / 1e-3 * 10.0 / 1e-3), abs=0.2)


def test_a_firmly_held_nulling_gate_is_two_capacitances_to_ground():
    # With the gate node held by a huge conductance, Mz's gate capacitances are plain loads on n1 and x.
    freq = [1e6, 1e8, 1e9]
    held = _loop(czn=60e-15, czx=60e-15, gvrz=1e3)
    lumped = _loop(c1=0.22e-12 + 60e-15, cx=60e-15)
    for a, b in zip(sizing.response(held, freq), sizing.response(lumped, freq)):
        assert a == pytest.approx(b, rel=1e-6)


def test_a_floating_nulling_gate_costs_less_than_a_held_one():
    # The replica holds vrz weakly: Mz's gate capacitance then rides on n1 and x and loads them less.
    held = sizing.figures(_loop(czn=60e-15, czx=60e-15, gvrz=1e3))
    weak = sizing.figures(_loop(czn=60e-15, czx=60e-15, gvrz=0.2e-3))
    assert weak[2] > held[2]


def test_the_probe_loop_gain_of_a_unilateral_loop_is_its_return_ratio():
    # No capacitance bridges the amplifier and Rf is tiny against the input: T = gm1/go1 gm6/go2 Zin/(Zin+Rf)
    # with Zin the input capacitance alone: the probe sees the same as the controlled source.
    loop = _loop(gm6=10.0, go2=1e-3, cl=1e-18, cc=1e-18, c1=1e-18, cm=1e-18, rz=1e-3, cf=1e-18, go1=1e-3,
                 rf=1.0)
    f = 1e6
    zt, t = sizing.response(loop, [f])
    zin = 1 / (2j * math.pi * f * 0.55e-12)
    want = 0.7e-3 / 1e-3 * 10.0 / 1e-3 * zin / (zin + 1.0)
    assert t[0] == pytest.approx(want, rel=0.01)
