"""Figures of the benches that a deck's own .meas can't give, read from the files that the deck wrote.

    python3 -m baltrim.benchpost startup|ramp|bias_start|burst|wake|wake_extra|vref_share|junctions|core [FOLDER]

FOLDER defaults to $SIGNOFF_DIR (the run folder). Each figure is printed as `name = number`. A figure whose
circuit is not alive in absolute terms is not printed, and a line says why (so its row fails). A missing or
garbled file is an error: the command exits non-zero.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, prbs

ZT_DESIGN_OHM = 10 ** (74 / 20)   # the specification's 74 dBOhm


def _design_ibn(environ):
    from .bias_design import design_ibn

    design = design_ibn(environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_TEMP"]), environ["SIGNOFF_RES"])
    print(f"ibn_design_ua = {design * 1e6:.4f}")
    return design


def startup(folder, environ):
    """from_low_ns, from_high_ns and from_off_ns (benches/startup.sp)."""
    design = _design_ibn(environ)
    for case in ("low", "high", "off"):
        t, (ibn,) = measure.read_wrdata(folder / f"startup_{case}.txt", 1)
        final = measure.value_at(t, ibn, 2e-6)
        print(f"ibn_{case}_ua = {final * 1e6:.4f}")
        if abs(final / design - 1) > 0.2:
            print(f"startup: from {case}, ibn at 2 us is {final * 1e6:.3f} uA, not within 20 % of the design "
                  f"{design * 1e6:.3f} uA; no figure")
            continue
        settle = measure.settle_time(t, ibn, final, 0.01 * final, start=0.0, stop=2e-6)
        print(f"from_{case}_ns = {settle * 1e9:.3f}")


def ramp(folder, environ):
    """ibn_ramp_ua and ramp_ok (benches/ramp.sp)."""
    design = _design_ibn(environ)
    t, (ibn,) = measure.read_wrdata(folder / "startup_ramp.txt", 1)
    final = ibn[-1]
    print(f"ibn_ramp_ua = {final * 1e6:.4f}")
    print(f"ramp_ok = {int(abs(final / design - 1) <= 0.2)}")


# ngspice's notes when an operating point failed and a transient op stood in for it ("dynamic gmin stepping
# failed" alone is not one: true gmin and source stepping follow, and a point that they reach is converged)
TRANSIENT_OP = re.compile(r"(?i)transient op|source stepping failed|timestep too small")
BIAS_START_END_S = 2.02e-6


def bias_start(folder, environ):
    """startup_ns (benches/bias_start.sp): the bias alone into the core, from the power-down state, pd
    falling; no figure when ibn's final value is not within 20 % of design or the run's operating point
    fell back to a transient one (ngspice's log, run.log)."""
    from .bias_design import design_ibn

    log = (folder / "run.log").read_text(errors="replace")
    design = design_ibn(environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_TEMP"]), environ["SIGNOFF_RES"])
    print(f"ibn_design_ua = {design * 1e6:.4f}")
    t, (pd, ibn) = measure.read_wrdata(folder / "bias_start.txt", 2)
    t_pd = measure.crossing(t, pd, pd[0] / 2, rising=False)
    final = measure.value_at(t, ibn, BIAS_START_END_S)
    print(f"ibn_final_ua = {final * 1e6:.4f}")
    failed = [line.strip() for line in log.splitlines() if TRANSIENT_OP.search(line)]
    if failed:
        print(f"bias_start: the operating point failed ({failed[0]}); no figure")
        return
    if abs(final / design - 1) > 0.2:
        print(f"bias_start: ibn at {BIAS_START_END_S * 1e6:g} us is {final * 1e6:.3f} uA, not within 20 % of the "
              f"design {design * 1e6:.3f} uA; no figure")
        return
    settle = measure.settle_time(t, ibn, final, 0.01 * abs(final), start=t_pd, stop=BIAS_START_END_S)
    print(f"startup_ns = {settle * 1e9:.3f}")


# The wake decks' timing: light on from the operating point, pd falls at 0.1 us, +10 % of the light at 1.2 us,
# dark from 1.6 us
FINAL_S, STEP_S, DARK_S, END_S = 1.1e-6, 1.2e-6, 1.6e-6, 2.0e-6


def wake_copy(name, t, t_pd, out, vref, current, large_signal):
    """One copy's settling time, printed only when the macro is alive and its settled signal is the offset
    plus the light times its own transimpedance, within 10 % of the latter (review R9, R11). The
    transimpedance is the 10 % step's (small signal) or, for large_signal, the light's own, from the
    signal before the step and the dark offset. Returns the settling time, or None where no figure."""
    signal = out - vref
    final = measure.value_at(t, signal, FINAL_S)
    before = measure.mean_between(t, signal, STEP_S - 0.05e-6, STEP_S)
    after = measure.mean_between(t, signal, DARK_S - 0.05e-6, DARK_S)
    offset = measure.mean_between(t, signal, END_S - 0.05e-6, END_S)
    step_zt = (after - before) / (0.1 * current)
    zt = (before - offset) / current if large_signal else step_zt
    stem = name[:-3]
    print(f"{stem}_zt_ohm = {step_zt:.1f}")
    print(f"{stem}_offset_mv = {offset * 1e3:.3f}")
    if large_signal:
        print(f"{stem}_zt_large_ohm = {zt:.1f}")
    if not 0.5 * ZT_DESIGN_OHM <= zt <= 1.5 * ZT_DESIGN_OHM:
        print(f"wake: {name}: transimpedance {zt:.0f} ohm is not within 50 to 150 % of 74 dBOhm; no figure")
        return
    expected = offset + current * zt
    if abs(final - expected) > 0.1 * current * zt:
        print(f"wake: {name}: final signal {final * 1e3:.2f} mV is not within 10 % of {current * zt * 1e3:.2f} mV "
              f"(input x transimpedance) from the offset {offset * 1e3:.2f} mV; no figure")
        return
    settle = measure.settle_time(t, signal, final, 0.01 * abs(final), start=t_pd, stop=FINAL_S)
    print(f"{name} = {settle * 1e9:.3f}")
    return settle


def glitch(t, t_pd, out, source):
    """The wake's glitch: the greatest distance of out outside the band from the vref source's level to
    out's final level (its mean over the 100 ns before the light's step), from pd's fall to that step.
    Returns (distance, final signal), both in V; the final signal is the final level less the source's."""
    level = measure.mean_between(t, source, STEP_S - 0.1e-6, STEP_S)
    final = measure.mean_between(t, out, STEP_S - 0.1e-6, STEP_S)
    return measure.excursion(t, out, level, final, t_pd, STEP_S), final - level


def glitch_pct(name, t, t_pd, out, source, current, mv_name=None):
    """The glitch in % of the final signal (and in mV under mv_name, if given), printed only when that
    signal is at least half the light times 74 dBOhm (a dead macro's would be a ratio of two small
    numbers)."""
    distance, signal = glitch(t, t_pd, out, source)
    if abs(signal) < 0.5 * current * ZT_DESIGN_OHM:
        print(f"wake: {name}: final signal {signal * 1e3:.2f} mV is under half of {current * ZT_DESIGN_OHM * 1e3:.1f} mV "
              f"(input x 74 dBOhm); no figure")
        return
    if mv_name:
        print(f"{mv_name} = {distance * 1e3:.3f}")
    print(f"{name} = {100 * distance / abs(signal):.3f}")


def wake(folder, environ):
    """wake_ns and glitch_pct (benches/wake.sp): one copy, 20 uA; the glitch from the vref source's level."""
    t, (pd, out, vref, source) = measure.read_wrdata(folder / "wake.txt", 4)
    t_pd = measure.crossing(t, pd, pd[0] / 2, rising=False)
    wake_copy("wake_ns", t, t_pd, out, vref, 20e-6, large_signal=False)
    glitch_pct("glitch_pct", t, t_pd, out, source, 20e-6)


def wake_extra(folder, environ):
    """benches/wake_extra.sp: copy b (60 uA) wake60_ns and glitch60_pct; copy c (20 uA, vref through 1 kohm)
    wake_hiz_ns, judged from the vref source's level (the pin's sags with the light); copy d (dark) the
    glitch in mV, glitch_dark_mv; copy e (5 uA) its glitch in mV and in % of its signal, glitch5_mv and
    glitch5_pct (review R30)."""
    t, (pd, out_b, vref_b, vrs_b, out_c, vrs_c, out_d, vrs_d, out_e, vrs_e) = \
        measure.read_wrdata(folder / "wake.txt", 10)
    t_pd = measure.crossing(t, pd, pd[0] / 2, rising=False)
    wake_copy("wake60_ns", t, t_pd, out_b, vref_b, 60e-6, large_signal=True)
    glitch_pct("glitch60_pct", t, t_pd, out_b, vrs_b, 60e-6)
    wake_copy("wake_hiz_ns", t, t_pd, out_c, vrs_c, 20e-6, large_signal=False)
    distance, signal = glitch(t, t_pd, out_d, vrs_d)
    print(f"dark_offset_mv = {signal * 1e3:.3f}")
    print(f"glitch_dark_mv = {distance * 1e3:.3f}")
    _, signal = glitch(t, t_pd, out_e, vrs_e)
    print(f"glitch5_signal_mv = {signal * 1e3:.3f}")
    glitch_pct("glitch5_pct", t, t_pd, out_e, vrs_e, 5e-6, mv_name="glitch5_mv")


# vref_share's timing: pd of copy b falls at 0.1 us as in the wake decks; the run ends at 1.2 us, and the
# settled levels are means over 50 ns before b's pd fall (a) and over the last 100 ns (both)
SHARE_END_S = 1.2e-6


def _alive(name, signal, current):
    """True when a copy's signal lies within 50 to 150 % of its light times 74 dBOhm; else says so."""
    expected = current * ZT_DESIGN_OHM
    if 0.5 * expected <= signal <= 1.5 * expected:
        return True
    print(f"vref_share: {name}'s signal {signal * 1e3:.2f} mV is not within 50 to 150 % of {expected * 1e3:.1f} mV "
          f"(input x 74 dBOhm); no figure")
    return False


def vref_share(folder, environ):
    """benches/vref_share.sp: two copies on one reference, a awake, b waking (review R27). a_disturb_mv and
    a_disturb_pct: the greatest |out_a - its level before b's pd falls| from that fall until b has settled
    (out_b within 1 % of its final signal, as wake_ns), in mV and in % of a's signal (its level less the
    source's); vref_held_peak_ua: the greatest current from b's vref pin into the reference while b is held;
    b_held_ns: b's pd fall to its hold's fall. No figure when either copy's signal is off 20 uA x 74 dBOhm
    or b is never released."""
    t, (pd, hold, out_a, out_b, vref, source, i_pin) = measure.read_wrdata(folder / "vref_share.txt", 7)
    t_pd = measure.crossing(t, pd, pd[0] / 2, rising=False)
    level = measure.mean_between(t, source, 0.0, SHARE_END_S)
    a_level = measure.mean_between(t, out_a, t_pd - 50e-9, t_pd)
    a_end = measure.mean_between(t, out_a, SHARE_END_S - 0.1e-6, SHARE_END_S)
    b_end = measure.mean_between(t, out_b, SHARE_END_S - 0.1e-6, SHARE_END_S)
    a_signal, b_signal = a_level - level, b_end - level
    print(f"a_signal_mv = {a_signal * 1e3:.3f}")
    print(f"a_end_signal_mv = {(a_end - level) * 1e3:.3f}")
    print(f"b_signal_mv = {b_signal * 1e3:.3f}")
    alive = [_alive(name, signal, 20e-6) for name, signal in
             (("copy a before b wakes", a_signal), ("copy a at the end", a_end - level), ("copy b at the end", b_signal))]
    if not all(alive):
        return
    if not (hold[0] > 0.9 * pd[0] and abs(out_b[0] - vref[0]) < 0.01):
        print(f"vref_share: copy b is not asleep at the start (hold {hold[0]:.3f} V, out_b - vref "
              f"{(out_b[0] - vref[0]) * 1e3:.1f} mV); no figure")
        return
    if not np.any(hold[t > t_pd] < hold[0] / 2):
        print("vref_share: copy b's hold never falls after its pd: b is not released; no figure")
        return
    t_hold = measure.crossing(t, hold, hold[0] / 2, rising=False, after=t_pd)
    settle = measure.settle_time(t, out_b - level, b_signal, 0.01 * abs(b_signal), start=t_pd, stop=SHARE_END_S)
    print(f"b_wake_ns = {settle * 1e9:.3f}")
    print(f"b_held_ns = {(t_hold - t_pd) * 1e9:.3f}")
    print(f"vref_held_peak_ua = {measure.greatest(t, i_pin, t_pd, t_hold) * 1e6:.3f}")
    print(f"vref_rise_mv = {measure.greatest(t, vref - measure.mean_between(t, vref, t_pd - 50e-9, t_pd), t_pd, t_pd + settle) * 1e3:.3f}")
    disturbance = measure.excursion(t, out_a, a_level, a_level, t_pd, t_pd + settle)
    print(f"a_disturb_mv = {disturbance * 1e3:.3f}")
    print(f"a_disturb_pct = {100 * disturbance / a_signal:.3f}")


# junctions: each n-well on a signal net and the p+ nets in it, as drawn (benches/junctions.sp's header)
WELLS = {"n1": ("n1", ["vdd", "out"]), "nd": ("nd", ["vdd"]),
         "vrz_mz": ("vrz", ["n1", "x"]), "vrz_mzr": ("vrz", ["n1r"]),
         "fb": ("out", ["c0"]), "c0": ("c0", ["c1"]), "c1": ("c1", ["c2"]), "c2": ("c2", ["c3"]),
         "c3": ("c3", ["c4"]), "vref": ("vref", ["in"]), "s2": ("s2", ["vbnc"]), "sd": ("sd", ["y"])}
JUNCTION_NETS = ["pd", "vdd", "out", "source", "in", "vref", "hold", "n1", "x", "vrz", "n1r", "nd",
                 "c0", "c1", "c2", "c3", "c4", "s2", "vbnc", "sd", "y"]


def junctions(folder, environ):
    """benches/junctions.sp: fwd_WELL_mv, the greatest forward bias v(p+) - v(well) over the run of any p+
    junction in each n-well tied to a signal net (60 uA of light, asleep, the wake and settled), and its
    settled value at the end (fwd_WELL_end_mv); fwd_vrz_mv is the greater of the two wells on vrz. No figure
    unless the macro was released and its settled signal is within 50 to 150 % of 60 uA x 74 dBOhm."""
    t, columns = measure.read_wrdata(folder / "junctions.txt", len(JUNCTION_NETS))
    v = dict(zip(JUNCTION_NETS, columns))
    t_pd = measure.crossing(t, v["pd"], v["pd"][0] / 2, rising=False)
    signal = measure.mean_between(t, v["out"] - v["source"], t[-1] - 0.1e-6, t[-1])
    print(f"signal_mv = {signal * 1e3:.3f}")
    expected = 60e-6 * ZT_DESIGN_OHM
    if not 0.5 * expected <= signal <= 1.5 * expected:
        print(f"junctions: signal {signal * 1e3:.2f} mV is not within 50 to 150 % of {expected * 1e3:.1f} mV "
              f"(60 uA x 74 dBOhm); no figure")
        return
    if not np.all(v["hold"][t > t[-1] - 0.1e-6] < v["vdd"][-1] / 2):
        print("junctions: hold is not low at the end: the macro was not released; no figure")
        return
    print(f"held_ns = {(measure.crossing(t, v['hold'], v['vdd'][0] / 2, rising=False, after=t_pd) - t_pd) * 1e9:.3f}")
    worst = {}
    for name, (well, nets) in WELLS.items():
        bias = np.max([v[net] - v[well] for net in nets], axis=0)
        worst[name] = measure.greatest(t, bias, t[0], t[-1])
        print(f"fwd_{name}_mv = {worst[name] * 1e3:.3f}")
        print(f"fwd_{name}_end_mv = {bias[-1] * 1e3:.3f}")
    print(f"fwd_vrz_mv = {max(worst['vrz_mz'], worst['vrz_mzr']) * 1e3:.3f}")


def burst_delay(t, signal):
    """The burst's delay: the first rising edge's crossing of the level halfway between the '0' before the
    burst and the first run of ones, less the middle of the stimulus's edge."""
    bits = prbs.prbs7(prbs.BITS)
    if bits[:3] != [1, 1, 1]:
        raise ValueError("the delay is measured on the pattern's first rising edge, which must open a run of ones")
    zero = measure.value_at(t, signal, prbs.START_S - 5e-9)
    run = next(k for k, bit in enumerate(bits) if bit == 0)
    one = measure.value_at(t, signal, prbs.START_S + run * prbs.BIT_S - 1e-9)
    if not one > zero:
        raise ValueError("the burst's first run of ones is not above the '0' before it")
    edge = measure.crossing(t, signal, (zero + one) / 2, rising=True, after=prbs.START_S)
    return edge - (prbs.START_S + prbs.EDGE_S / 2)


def burst_figures(t, signal):
    """(delay, eye_pct, swing) of the burst's output less vref: the eye at the bit centres shifted by the
    delay, and the swing between the mean '1' and the mean '0' there."""
    delay = burst_delay(t, signal)
    eye_pct, mean_one, mean_zero = measure.eye(t, signal, prbs.prbs7(prbs.BITS),
                                               prbs.START_S + prbs.BIT_S / 2 + delay, prbs.BIT_S)
    return delay, eye_pct, mean_one - mean_zero


def burst(folder, environ):
    """eye_pct (benches/burst.sp): the vertical eye of the PRBS7 burst at the bit centres."""
    t, (out, vref) = measure.read_wrdata(folder / "burst.txt", 2)
    delay, eye_pct, swing = burst_figures(t, out - vref)
    print(f"burst_delay_ns = {delay * 1e9:.3f}")
    print(f"burst_swing_mv = {swing * 1e3:.3f}")
    expected = prbs.HIGH_A * 5e3
    if abs(swing - expected) > 0.15 * expected:
        print(f"burst: swing {swing * 1e3:.2f} mV is not within 15 % of {expected * 1e3:.0f} mV; no figure")
        return
    print(f"eye_pct = {eye_pct:.3f}")


def core(folder, environ):
    """pm_deg, t0_db and fc_mhz (benches/core.sp): Tian's loop gain from the two injections."""
    from .frequency import phase_margin, tian
    from .trimmed import read_columns

    f1, (v1r, v1i, i1r, i1i) = read_columns(folder / "probe1.txt", 4)
    f2, (v2r, v2i, i2r, i2i) = read_columns(folder / "probe2.txt", 4)
    if not np.array_equal(f1, f2):
        raise ValueError("the two probe sweeps differ in frequency")
    pm, t0, fc = phase_margin(f1, tian(v1r + 1j * v1i, i1r + 1j * i1i, v2r + 1j * v2i, i2r + 1j * i2i))
    print(f"t0_db = {t0:.3f}\nfc_mhz = {fc:.3f}")
    if t0 < 20:
        print(f"core: loop gain {t0:.1f} dB at {f1[0]:g} Hz: the amplifier is not alive; no figure")
        return
    print(f"pm_deg = {pm:.3f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    jobs = {"startup": startup, "ramp": ramp, "bias_start": bias_start, "wake": wake, "wake_extra": wake_extra,
            "vref_share": vref_share, "junctions": junctions, "burst": burst, "core": core}
    if not argv or argv[0] not in jobs or len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("benchpost: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        jobs[argv[0]](folder, os.environ)
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"benchpost {argv[0]}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
