"""Figures of the benches that a deck's own .meas can't give, read from the files that the deck wrote.

    python3 -m baltrim.benchpost startup|burst|wake [FOLDER]

FOLDER defaults to $SIGNOFF_DIR (the run folder). Each figure is printed as `name = number`. A figure whose
circuit is not alive in absolute terms is not printed, and a line says why (so its row fails). A missing or
garbled file is an error: the command exits non-zero.
"""

import os
import sys
from pathlib import Path

from . import measure, prbs

ZT_DESIGN_OHM = 10 ** (74 / 20)   # the specification's 74 dBOhm


def startup(folder, environ):
    """from_low_ns, from_high_ns, from_off_ns and ramp_ok (benches/startup.sp)."""
    from .bias_design import design_ibn

    design = design_ibn(environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_TEMP"]), environ["SIGNOFF_RES"])
    print(f"ibn_design_ua = {design * 1e6:.4f}")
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
    t, (ibn,) = measure.read_wrdata(folder / "startup_ramp.txt", 1)
    final = ibn[-1]
    print(f"ibn_ramp_ua = {final * 1e6:.4f}")
    print(f"ramp_ok = {int(abs(final / design - 1) <= 0.2)}")


def wake(folder, environ):
    """wake_ns, wake60_ns, wake_hiz_ns (benches/wake.sp): three copies a, b, c."""
    t, (pd, *rest) = measure.read_wrdata(folder / "wake.txt", 7)
    t_pd = measure.crossing(t, pd, pd[0] / 2, rising=False)
    cases = {"wake_ns": (rest[0], rest[1], 20e-6), "wake60_ns": (rest[2], rest[3], 60e-6),
             "wake_hiz_ns": (rest[4], rest[5], 20e-6)}
    for name, (out, vref, current) in cases.items():
        signal = out - vref
        final = measure.value_at(t, signal, 3.0e-6)
        zt = (measure.mean_between(t, signal, 3.55e-6, 3.6e-6) - measure.mean_between(t, signal, 3.15e-6, 3.2e-6)) / (0.1 * current)
        print(f"{name[:-3]}_zt_ohm = {zt:.1f}")
        if not 0.5 * ZT_DESIGN_OHM <= zt <= 1.5 * ZT_DESIGN_OHM:
            print(f"wake: {name}: transimpedance {zt:.0f} ohm is not within 50 to 150 % of 74 dBOhm; no figure")
            continue
        if abs(final - current * zt) > 0.1 * current * zt:
            print(f"wake: {name}: final signal {final * 1e3:.2f} mV is not within 10 % of "
                  f"{current * zt * 1e3:.2f} mV (input x transimpedance); no figure")
            continue
        settle = measure.settle_time(t, signal, final, 0.01 * abs(final), start=t_pd, stop=3.0e-6)
        print(f"{name} = {settle * 1e9:.3f}")


def burst(folder, environ):
    """eye_pct (benches/burst.sp): the vertical eye of the PRBS7 burst at the bit centres."""
    t, (out, vref) = measure.read_wrdata(folder / "burst.txt", 2)
    signal = out - vref
    bits = prbs.prbs7(prbs.BITS)
    if bits[:3] != [1, 1, 1]:
        raise ValueError("the delay is measured on the pattern's first rising edge, which must open a run of ones")
    zero = measure.value_at(t, signal, prbs.START_S - 5e-9)
    run = next(k for k, bit in enumerate(bits) if bit == 0)
    one = measure.value_at(t, signal, prbs.START_S + run * prbs.BIT_S - 1e-9)
    edge = measure.crossing(t, signal, (zero + one) / 2, rising=True, after=prbs.START_S)
    delay = edge - (prbs.START_S + prbs.EDGE_S / 2)
    print(f"burst_delay_ns = {delay * 1e9:.3f}")
    eye_pct, mean_one, mean_zero = measure.eye(t, signal, bits, prbs.START_S + prbs.BIT_S / 2 + delay, prbs.BIT_S)
    swing = mean_one - mean_zero
    print(f"burst_swing_mv = {swing * 1e3:.3f}")
    expected = prbs.HIGH_A * 5e3
    if abs(swing - expected) > 0.15 * expected:
        print(f"burst: swing {swing * 1e3:.2f} mV is not within 15 % of {expected * 1e3:.0f} mV; no figure")
        return
    print(f"eye_pct = {eye_pct:.3f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    jobs = {"startup": startup, "wake": wake, "burst": burst}
    if not argv or argv[0] not in jobs or len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("benchpost: no run folder (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        jobs[argv[0]](folder, os.environ)
    except (OSError, ValueError, KeyError) as error:
        print(f"benchpost {argv[0]}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
