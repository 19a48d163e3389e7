"""Design table of the gain trim: Zt of spice/feedback.sp against code, at typical.

Zt(code) is the low-frequency resistance from in to fb with the trim switches included: the reciprocal of
the real part of the transfer admittance in <- fb at 1 MHz, small-signal, with in held at 0.65 V and fb at
0.75 V (20 uA through Rf), at tt, 1.2 V, 27 C. One ngspice run holds 32 copies of the network, one a code,
each with its pins driven to 0 or vdd through 1 kohm. Values are rounded to 5 significant digits, so a
rerun gives the same file.

A second column gives the part of Zt that the trim switches add, rsw = Zt(code) - Zt_ideal(code), where
Zt_ideal is the law with ideal switches: Zt(31) (every switch open) less the segments left out,
(31 - code) x R1, with R1 = Ru/8 (the LSB segment is 8 units in parallel) and Ru the unit rppd resistor of
spice/feedback.sp, simulated in the same run at the same DC level. The unit is read from feedback.sp, which
must use one rppd size throughout.

    python3 -m baltrim.trim_table [--out PATH]
"""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FEEDBACK = ROOT / "spice" / "feedback.sp"
DEFAULT_OUT = Path(__file__).resolve().parent / "trim_table.csv"

NCODES = 32
LSB_UNITS = 8  # the LSB segment of spice/feedback.sp: 8 units in parallel
SIG_DIGITS = 5
FREQ_HZ = 1e6
V_IN = 0.65
V_FB = 0.75

TYPICAL = {
    "mos": "mos_tt",
    "res": "res_typ",
    "cap": "cap_typ",
    "temp": 27.0,
    "vdd": 1.2,
}


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def bits(code: int) -> list[int]:
    """g4..g0 of a code (g4 first, as in the subcircuit's ports)."""
    return [(code >> b) & 1 for b in (4, 3, 2, 1, 0)]


def unit_size(feedback: Path = FEEDBACK) -> tuple[str, str]:
    """(w, l) of the one rppd unit that every resistor of feedback.sp uses; ValueError if there are more."""
    sizes = set(re.findall(r"\brppd\s+w=(\S+)\s+l=(\S+)", feedback.read_text()))
    if len(sizes) != 1:
        raise ValueError(f"{feedback} must use one rppd unit, found {sorted(sizes)}")
    return sizes.pop()


def deck(corner: dict = TYPICAL, v_in: float = V_IN, v_fb: float = V_FB, feedback: Path = FEEDBACK) -> str:
    """The ngspice deck: 32 copies of the network, one a code, and one AC point at FREQ_HZ."""
    models = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    vdd = corner["vdd"]
    lines = [
        "trim table: Zt of the feedback network against code",
        f".lib {models}/cornerMOSlv.lib {corner['mos']}",
        f".lib {models}/cornerRES.lib {corner['res']}",
        f".lib {models}/cornerCAP.lib {corner['cap']}",
        f".temp {corner['temp']}",
        f".include {feedback}",
        f"vdd vdd 0 {vdd}",
    ]
    for c in range(NCODES):
        pins = []
        for b, level in zip((4, 3, 2, 1, 0), bits(c)):
            lines.append(f"vp{c}_{b} p{c}_{b} 0 {vdd if level else 0}")
            lines.append(f"rp{c}_{b} p{c}_{b} g{c}_{b} 1k")
            pins.append(f"g{c}_{b}")
        lines.append(f"vin{c} in{c} 0 {v_in}")
        lines.append(f"vfb{c} fb{c} 0 {v_fb} ac 1")
        lines.append(f"x{c} in{c} fb{c} vdd 0 {' '.join(pins)} feedback")
    w, l = unit_size(feedback)
    lines.append(f"vua ua 0 {v_fb} ac 1")
    lines.append(f"vub ub 0 {v_fb}")
    lines.append(f"xru ua ub 0 rppd w={w} l={l} b=0")
    # print (with numdgt) gives 10 digits; echo would round to 6 before the table's own rounding
    lines += [".control", "set num_threads=1", "set numdgt=10", f"ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}"]
    lines.append("let ru = 1/real(i(vub))")
    lines.append("print ru")
    for c in range(NCODES):
        # i(vin) is the current into vin's + terminal, i.e. the current that reaches in from fb
        lines.append(f"let zt_{c} = 1/real(i(vin{c}))")
        lines.append(f"print zt_{c}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(text: str, workdir: Path) -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise RuntimeError("ngspice not found on PATH")
    env = dict(os.environ)
    # the kit's start-up file loads its OSDI models from $PDK_ROOT/$PDK: set both, whatever the shell had
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = "ihp-sg13g2"
    env["SPICE_USERINIT_DIR"] = str(pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice")
    path = workdir / "trim_table.sp"
    path.write_text(text)
    proc = subprocess.run([exe, "-b", path.name], cwd=workdir, env=env, capture_output=True, text=True,
                          timeout=600)
    if proc.returncode != 0:
        raise RuntimeError(f"ngspice failed ({proc.returncode}):\n{proc.stdout[-2000:]}\n{proc.stderr[-2000:]}")
    return proc.stdout


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(stdout: str) -> tuple[list[float], float]:
    """The 32 values of Zt and the unit resistance, checked: each printed once, finite and positive."""
    found: dict[int, float] = {}
    for m in re.finditer(rf"^zt_(\d+) = ({NUMBER})\s*$", stdout, re.M):
        code = int(m.group(1))
        if code in found:
            raise RuntimeError(f"zt_{code} printed twice")
        found[code] = float(m.group(2))
    missing = [c for c in range(NCODES) if c not in found]
    if missing:
        raise RuntimeError(f"ngspice printed no Zt for codes {missing}")
    values = [found[c] for c in range(NCODES)]
    for c, v in enumerate(values):
        if not math.isfinite(v) or v <= 0:
            raise RuntimeError(f"Zt at code {c} is {v}: the network is not alive")
    ru = re.findall(rf"^ru = ({NUMBER})\s*$", stdout, re.M)
    if len(ru) != 1 or not math.isfinite(float(ru[0])) or float(ru[0]) <= 0:
        raise RuntimeError(f"the unit resistor's value was not printed once and positive: {ru}")
    return values, float(ru[0])


def switch_part(values: list[float], ru: float) -> list[float]:
    """rsw(code) = Zt(code) - (Zt(31) - (31 - code) x Ru/8): what the switches add to Zt."""
    r1 = ru / LSB_UNITS
    return [v - (values[-1] - (NCODES - 1 - c) * r1) for c, v in enumerate(values)]


def simulate_full(corner: dict = TYPICAL, v_in: float = V_IN, v_fb: float = V_FB) -> tuple[list[float], float]:
    """Zt (ohm) of codes 0..31 at a corner, unrounded, and the unit resistance Ru (ohm)."""
    with tempfile.TemporaryDirectory(prefix="trim_table_") as tmp:
        return parse(run_ngspice(deck(corner, v_in, v_fb), Path(tmp)))


def simulate(corner: dict = TYPICAL, v_in: float = V_IN, v_fb: float = V_FB) -> list[float]:
    """Zt (ohm) of codes 0..31 at a corner, unrounded."""
    return simulate_full(corner, v_in, v_fb)[0]


def round_sig(x: float, digits: int = SIG_DIGITS) -> str:
    return f"{float(f'{x:.{digits}g}'):.{max(digits - 1 - math.floor(math.log10(abs(x))), 0)}f}"


def render(values: list[float], ru: float) -> str:
    head = [
        "# Generated by `python3 -m baltrim.trim_table` from spice/feedback.sp; do not edit by hand.",
        "# Zt: resistance in to fb with the trim switches, 1/Re(Y) at 1 MHz small-signal,",
        "# in at 0.65 V, fb at 0.75 V (20 uA); tt, 1.2 V, 27 C; 5 significant digits.",
        f"# rsw: the part of Zt that the switches add (Zt less the law with ideal switches; Ru = {round_sig(ru)} ohm).",
        "code,zt_ohm,rsw_ohm",
    ]
    rsw = switch_part(values, ru)
    return "\n".join(head + [f"{c},{round_sig(v)},{r:.1f}" for c, (v, r) in enumerate(zip(values, rsw))]) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m baltrim.trim_table", description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=DEFAULT_OUT, help="CSV to write (default: %(default)s)")
    args = ap.parse_args(argv)
    text = render(*simulate_full())
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
