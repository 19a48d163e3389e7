"""The `trimmed` command bench: one sample's production trim and its small-signal figures.

Run by the sign-off tool once for each corner and mismatch sample, with $SIGNOFF_HEADER (the corner's model
lines, seed, temperature and parameters), $SIGNOFF_NETLIST (the blocks) and $SIGNOFF_DIR (the run folder).
The macro (xm: baltrim with its loop opened at the feedback network, baltrim/probe.py) is instantiated
with a Tian loop-gain probe between out and fb in every step, so that the ngspice runs below hold the same
netlist, header and seed: the same mismatch draw.

  run 0 (op): the operating points at 27 C and 1.2 V and at the corner (20 and 60 uA), each checked to be
    the awake state (check_state); every analysis of runs 1 and 2 starts from its condition's point
  run 1 (trim): 27 C, 1.2 V, code 16: Zt at 1 MHz -> baltrim.trim.pick_code -> the code
  run 2 (figures): first Zt16 again at 27 C and 1.2 V (it must equal run 1's, which shows that the two runs
    drew the same sample), then at the corner's own supply and temperature with the picked code: AC sweep
    (zt_db at 1 MHz, bw_mhz, peak_db), the two-injection loop probe (pm_deg, t0_db) and .noise (inoise_na,
    10 kHz to 100 MHz, per-device totals in the log), then the AC sweep and the loop probe again with 60 uA
    of light, the most that the pin list allows (zt60_db, bw60_mhz, peak60_db, pm60_deg: printed, no row).

Small-signal figures are taken with 20 uA of photocurrent flowing (a '1'; the trim table's point). Every
figure is printed as `name = number`; nothing is printed for a circuit that is not alive (Zt at 1 MHz not
within 50 to 150 % of 74 dBOhm). Any ngspice error, failed measure or check, missing output, or an
operating point that fell back to a transient op outside run 0 exits non-zero. Each ngspice run's time and
peak memory is printed last.
"""

import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from . import probe, trim, wells
from .frequency import ac_figures, phase_margin, tian

ZT_TARGET_OHM = 10 ** (74 / 20)
PHOTO_DC_A = 20e-6
PHOTO_MAX_A = 60e-6      # the most light the pin list allows: the loop again at the trimmed code
TRIM_TEMP_C, TRIM_VDD_V, MID_CODE = 27.0, 1.2, trim.MID_CODE

# The bench parts around the macro: supply, pd and the code through 1 kohm, vref, the photodiode
PARTS = """\
.param b4=1 b3=0 b2=0 b1=0 b0=0 pv=0 pi=0 pa=1 light={photo}
vdd vdd 0 {{vdd}}
* pd low (awake) and the code, through 1 kohm
vpd pdd 0 0
rpd pdd pd 1k
vg4 g4d 0 {{vdd*b4}}
rg4 g4d g4 1k
vg3 g3d 0 {{vdd*b3}}
rg3 g3d g3 1k
vg2 g2d 0 {{vdd*b2}}
rg2 g2d g2 1k
vg1 g1d 0 {{vdd*b1}}
rg1 g1d g1 1k
vg0 g0d 0 {{vdd*b0}}
rg0 g0d g0 1k
* vref through 50 ohm with 10 pF
vrs vrs 0 {{vref}}
rr vrs vref 50
cr vref 0 10p
* the photodiode: 20 uA drawn from the input (light), 0.4 pF and a 0.1 pF pad
iin in 0 dc {{light}} ac {{pa}}
cpd in 0 0.4p
cpad in 0 0.1p
"""
MACRO = """\
* the macro, with its loop opened at the feedback network (baltrim_probe, baltrim/probe.py) and the probe
* between out and fb: vprobe injects a voltage (run pv = 1), iprobe a current (run pi = 1); both are 0 V /
* 0 A at DC and in every other step, where they leave fb joined to out.
xm vdd 0 in vref out pd g4 g3 g2 g1 g0 fb baltrim_probe
vprobe out fb dc 0 ac {{pv}}
iprobe 0 out dc 0 ac {{pi}}
"""
LOAD = """\
* the post-amplifier
cl out 0 100f
"""
CIRCUIT = '.include "{netlist}"\n' + PARTS + MACRO + LOAD


def bits(code):
    return " ".join(f"alterparam b{k}={code >> k & 1}" for k in range(4, -1, -1)).replace(" alterparam", "\nalterparam")


def step(temp_c, vdd_v, code):
    """Control lines that set one step's conditions. reset re-reads the netlist, then the temperature."""
    return f"{bits(code)}\nalterparam vdd={vdd_v}\nreset\noption temp={temp_c}\n"


SWEEP = "ac dec 40 100k 10g"
NOISE = "noise v(out) iin dec 20 10k 100meg 1"


def write_vectors(name, vectors):
    """Control lines: wrdata of the real and imaginary parts of each AC vector of [(tag, vector)], in that
    order (read back by read_columns)."""
    lets = [f"let {tag}_{part[0]} = {part}({vector})" for tag, vector in vectors for part in ("real", "imag")]
    return "\n".join(lets) + f"\nwrdata {name} " + " ".join(f"{tag}_r {tag}_i" for tag, _ in vectors) + "\n"


def loop_sweeps(where, closed, voltage, current):
    """Control lines of the loop's three AC sweeps at one step (where: its step() lines): the closed loop
    driven by the light's AC source (pa = 1), the probe's voltage injection (pv = 1) and its current
    injection (pi = 1), leaving pa = 1. closed, voltage, current: (file, [(tag, vector)]) that each sweep
    writes by write_vectors; Tian's loop gain reads v(out) and i(vprobe) of both injections."""
    lines = ["alterparam pa=1", "alterparam pv=0", "alterparam pi=0", where + SWEEP, write_vectors(*closed),
             "alterparam pa=0", "alterparam pv=1", where + SWEEP, write_vectors(*voltage),
             "alterparam pv=0", "alterparam pi=1", where + SWEEP, write_vectors(*current),
             "alterparam pi=0", "alterparam pa=1"]
    return "\n".join(lines) + "\n"


def header_without_temp(text):
    """The corner's header with its .temp taken out: every step sets its own temperature by `option temp`,
    which a .temp line would override on reset."""
    if len(re.findall(r"(?im)^\.temp\b", text)) != 1:
        raise ValueError("the header must hold exactly one .temp line")
    return re.sub(r"(?im)^\.temp\b.*$", "* .temp set by each step", text)


# A run fails on an error, a failed measure or vector, and an operating point that never converged: after
# source stepping failed ngspice falls back to a transient op, which leaves latches wherever the ramp put
# them. "Dynamic gmin stepping failed" alone is not such a failure: ngspice then goes on to true gmin
# stepping and source stepping, and a point that one of them reaches is converged.
FAILED = re.compile(r"(?i)^\s*error|simulation interrupted|timestep too small|transient op|no such vector|"
                    r"failed!|source stepping failed")
TRANSIENT_OP = re.compile(r"(?i)^\s*(note|warning): (transient op (started|finished successfully)|"
                          r"source stepping failed)")
SAFETY_STOP_S = 1800     # a run still going after this is killed and fails

# (run name, seconds, peak memory in kB) of each ngspice run of this process, in order
RUNS = []


def run_ngspice(folder, name, deck, transient_op=False):
    """Run one deck in folder; returns its log. Raises RuntimeError on a failure (FAILED). With transient_op
    (operating_points only, which checks every state) ngspice's fallback to a transient op that finished is
    let through. The run's time and peak memory (the child's ru_maxrss) go to RUNS and the log's end."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    start = time.monotonic()
    # stdout and stderr apart: ngspice's notes on stderr would break the echoed lines
    with open(folder / f"{name}.out", "w+") as output, open(folder / f"{name}.err", "w+") as errors:
        child = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=errors, text=True)
        stop = threading.Timer(SAFETY_STOP_S, child.kill)
        stop.start()
        try:
            _, status, usage = os.wait4(child.pid, 0)
        finally:
            stop.cancel()
        child.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        errors.seek(0)
        log = output.read() + errors.read()
    seconds = time.monotonic() - start
    RUNS.append((name, seconds, usage.ru_maxrss))
    log += f"* ngspice run {name}: {seconds:.1f} s, peak memory {usage.ru_maxrss / 1024:.0f} MB\n"
    (folder / f"{name}.log").write_text(log)
    (folder / f"{name}.out").unlink()
    (folder / f"{name}.err").unlink()
    if seconds >= SAFETY_STOP_S:
        raise RuntimeError(f"ngspice run {name} failed: killed by the safety stop after {SAFETY_STOP_S} s")
    bad = [line for line in log.splitlines()
           if FAILED.search(line) and not (transient_op and TRANSIENT_OP.search(line))]
    if child.returncode != 0 or bad:
        raise RuntimeError(f"ngspice run {name} failed: {(bad or ['exit code %d' % child.returncode])[0].strip()}")
    return log


def runs_text(runs=None):
    """One line a run: its name, seconds and peak memory."""
    return "\n".join(f"ngspice run {name}: {seconds:.1f} s, peak memory {kb / 1024:.0f} MB"
                      for name, seconds, kb in (RUNS if runs is None else runs))


# ---- the operating point ---------------------------------------------------------------------------------

# The awake state as the first guess (.nodeset) of the operating-point run: the bias running and released
# (hold low, run high, vbn at its level), the loop closed with in at vref and out above it by the light's
# drop in Rf. Nets inside the macro by their schematic paths in baltrim (xc.x1.n1m); the whole extraction
# is flat and names them x1/n as x1_n (xc_x1_n1m), a name absent from it is left out (inner).
AWAKE_MACRO = [("hold", "0"), ("run", "{vdd}"), ("ibn", "0.42"), ("xb.yb", "{vdd}"), ("xb.nh", "0"),
               ("xb.pdb", "{vdd}"), ("xb.pdi", "0"), ("xb.vbp", "{vdd-0.6}"), ("xb.vbnc", "0.6"),
               ("xb.s2", "{vdd-0.15}"), ("xb.sd", "{vdd-0.17}"), ("xb.x", "0"), ("xb.y", "0.1"),
               ("xc.holdb", "{vdd}"), ("xc.n1", "0.8"), ("xc.vrz", "0.5"), ("xc.x1.tail", "0.4"),
               ("xc.x1.n1m", "0.75"), ("xc.x1.s5", "0"), ("xc.x2.x", "0.8"), ("xc.x2.nd", "{vdd-0.07}"),
               ("xc.x2.s7", "0"), ("xc.x2.gd", "0"), ("xc.x2.sd", "0"), ("xc.x3.n1r", "0.77"), ("xc.x3.sf", "0")]
AWAKE_BENCH = [("in", "{vref}"), ("fb", "{vref+0.1}"), ("out", "{vref+0.1}")]
MACRO_NAME = "xm"


def inner(path, schematic=True):
    """The bench's node of a net inside the macro (its path in baltrim's schematic: hold, xc.x1.n1m)."""
    return f"{MACRO_NAME}.{path if schematic else path.replace('.', '_')}"


def awake_nodeset(netlist_text):
    """.nodeset lines of the awake state for the bench's macro xm on this netlist."""
    schematic = wells.is_schematic(netlist_text)
    words = set(re.findall(r"[\w.]+", netlist_text.lower()))
    pairs = [f"v({node})={level}" for node, level in AWAKE_BENCH]
    for path, level in AWAKE_MACRO:
        if schematic or path.replace(".", "_") in words:
            pairs.append(f"v({inner(path, schematic)})={level}")
    return "".join(f".nodeset {' '.join(pairs[k:k + 6])}\n" for k in range(0, len(pairs), 6))


# The awake state's windows, from the design: hold released and run high (the ready detector, bias.sp);
# ibn is the core's vbn, its NMOS diode (w=2u l=1u) at 5 to 20 uA (10 uA at typical, 0.42 V); the loop
# closed, in within 50 mV of vref and out above vref by the light times 50 to 150 % of 74 dBOhm.
IBN_WINDOW_V = (0.3, 0.6)
STATE_NODES = ("hold", "run", "ibn", "in", "out", "vref")
STATE_NETS = {n: inner(n) if n in ("hold", "run", "ibn") else n for n in STATE_NODES}   # the bench's nodes


def check_state(state, vdd_v, light_a):
    """Why an operating point (state: hold, run, ibn, in, out, vref in volts) is not the macro awake with
    light_a of photocurrent; [] when it is."""
    missing = [n for n in STATE_NODES if not math.isfinite(state.get(n, math.nan))]
    if missing:
        return [f"no {', '.join(missing)} in the operating point"]
    reasons = []
    if state["hold"] > 0.1 * vdd_v:
        reasons.append(f"hold at {state['hold']:.3f} V, not released")
    if state["run"] < 0.9 * vdd_v:
        reasons.append(f"run at {state['run']:.3f} V, not high")
    if not IBN_WINDOW_V[0] <= state["ibn"] <= IBN_WINDOW_V[1]:
        reasons.append(f"ibn at {state['ibn']:.3f} V, outside {IBN_WINDOW_V[0]:g} to {IBN_WINDOW_V[1]:g} V")
    if abs(state["in"] - state["vref"]) > 0.05:
        reasons.append(f"in at {state['in']:.3f} V, {state['in'] - state['vref']:+.3f} V from vref")
    drop = light_a * ZT_TARGET_OHM
    if not 0.5 * drop <= state["out"] - state["vref"] <= 1.5 * drop:
        reasons.append(f"out at {state['out']:.3f} V, {state['out'] - state['vref']:+.3f} V from vref where "
                       f"{drop:.3f} V +- 50 % is the design")
    return reasons


def require_state(state, vdd_v, light_a, where):
    reasons = check_state(state, vdd_v, light_a)
    if reasons:
        raise RuntimeError(f"the operating point {where} is not the awake state: {'; '.join(reasons)}")


def state_lines(tag):
    """Control lines after an `op`: the state's nodes echoed on one line (read by read_state)."""
    lets = [f"let st_{n} = v({STATE_NETS[n]})" for n in STATE_NODES]
    return "\n".join(lets) + f'\necho "state {tag}: ' + " ".join(f"{n} $&st_{n}" for n in STATE_NODES) + '"\n'


def read_state(log, tag):
    found = re.findall(rf"(?m)^state {re.escape(tag)}: (.*)$", log)
    if len(found) != 1:
        raise RuntimeError(f"the state {tag} printed {len(found)} times, once expected")
    words = found[0].split()
    try:
        return {words[k]: float(words[k + 1]) for k in range(0, len(words) - 1, 2)}
    except ValueError:
        raise RuntimeError(f"the state {tag} is garbled: {found[0]}") from None


# Operating points. From ngspice's default guess every analysis's operating point went through gmin
# stepping, and on some mismatch samples at 1.08 and 1.32 V gmin and source stepping failed; from the
# awake state alone some still did (seed 4 at 0 C). So each bench first runs operating_points: each
# condition's point from the one before (gmin stepping from there reached hold half-way on 2 of 12 seeds
# at 85 C and 1.08 V: then again from the awake state), where a transient op is accepted since the state
# it reaches is checked. The bench's other runs start every analysis from the
# checked point of its condition (op_nodeset, chosen by the parameter opk), from which Newton's method
# converges directly; a fallback there fails.

def read_op(path):
    """{name: value} of an operating point printed by `print all`."""
    values = {}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"^(\S+) = (\S+)$", line.strip())
        if found:
            values[found[1]] = float(found[2])
    return values


def operating_points(folder, name, body, netlist_text, points):
    """points: [(control lines that set a condition, vdd_v, light_a, where)]. Returns each point's node
    voltages ({node: V}), each state checked (RuntimeError with the reasons where it is not awake). One
    short run a point (NAME_K), from the point before it, and where that does not reach the awake state,
    again from the awake levels (NAME_K_awake); the first point from the awake levels. Where neither does,
    ngspice's transient op alone (NAME_K_optran: 10 us of the circuit's own start-up from every node at
    zero, pd low), whose end state is checked as the others."""
    awake = awake_nodeset(netlist_text)
    ops = []
    for k, (lines, vdd_v, light_a, where) in enumerate(points):
        starts = [(f"{name}_{k}", op_nodeset(ops[-1:]), "")] if ops else []
        starts += [(f"{name}_{k}_awake" if ops else f"{name}_{k}", awake, ""),
                   (f"{name}_{k}_optran", "", "optran 0 0 0 100n 10u 0\n")]
        reasons = []
        for run, guess, method in starts:
            run_ngspice(folder, run, f"* operating point\n{body}{guess}.control\nset num_threads=1\n"
                        f"{lines}{method}op\nprint all > {run}.txt\n.endc\n.end\n", transient_op=True)
            op = read_op(Path(folder) / f"{run}.txt")
            reasons += [f"{run}: {r}" for r in check_state(op_state(op), vdd_v, light_a)]
            if not check_state(op_state(op), vdd_v, light_a):
                ops.append(op)
                break
        else:
            raise RuntimeError(f"the operating point {where} is not the awake state: {'; '.join(reasons)}")
    return ops


def op_state(op):
    """The state's nets of an operating point read by read_op (its nodes by the bench's names)."""
    return {n: op.get(STATE_NETS[n], math.nan) for n in STATE_NODES}


def _is_node(name):
    return bool(re.fullmatch(r"[\w.]+", name)) and not name.startswith("n.")


def op_nodeset(ops):
    """.param opk=0 and a .nodeset of every node (device-internal nodes and branch currents left out) at
    operating point opk of ops; `alterparam opk=K` before a reset picks point K."""
    nodes = [n for n in ops[0] if _is_node(n)]
    if len(nodes) < 10:
        raise RuntimeError(f"{len(nodes)} node voltages, too few for an operating point")
    if any(set(filter(_is_node, op)) != set(nodes) for op in ops):
        raise RuntimeError("the operating points name different nodes")
    pairs = []
    for n in nodes:
        levels = [f"{op[n]:.9g}" for op in ops]
        choice = levels[-1]
        for k in range(len(ops) - 2, -1, -1):
            choice = f"opk=={k} ? {levels[k]} : {choice}"
        pairs.append(f"v({n})={{{choice}}}" if len(ops) > 1 else f"v({n})={levels[0]}")
    return ".param opk=0\n" + "".join(f".nodeset {' '.join(pairs[k:k + 4])}\n" for k in range(0, len(pairs), 4))


def require_same(state, op, vdd_v, light_a, where):
    """A run's state: awake, and within 1 mV of the checked operating point of its condition."""
    require_state(state, vdd_v, light_a, where)
    op = op_state(op)
    off = [n for n in state if abs(state[n] - op[n]) > 1e-3]
    if off:
        raise RuntimeError(f"the operating point {where} is not the one checked: {', '.join(off)} moved by "
                           + ", ".join(f"{(state[n] - op[n]) * 1e3:+.1f} mV" for n in off))


def value(log, name):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise RuntimeError(f"{name} printed {len(found)} times, once expected")
    number = float(found[0])
    if not math.isfinite(number):
        raise RuntimeError(f"{name} is not a finite number")
    return number


def read_columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or len(data) < 10:
        raise RuntimeError(f"{path.name}: {data.shape} where {count} vectors were written")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def noise_breakdown(log, total):
    """Each device's share of the input-referred noise power, largest first, from ngspice's per-device
    totals (lines inoise_total_<device> = amperes rms, without a noise-source suffix)."""
    shares = {}
    for name, number in re.findall(r"(?m)^inoise_total_(\S+?)\s*=\s*(\S+)$", log):
        parts = name.rsplit(".", 1)
        if len(parts) == 1:
            continue  # not a device (the total echoed above)
        if "_" in parts[1].removeprefix("nsg13_lv_nmos").removeprefix("nsg13_lv_pmos"):
            continue  # a component (flicker, idid, ...) of a MOS's total
        device = parts[0].removeprefix("n.")
        shares[device] = shares.get(device, 0.0) + float(number) ** 2 / total ** 2
    return sorted(shares.items(), key=lambda item: -item[1])


# The small-signal values that the loop's nodal model (baltrim.sizing.Loop) takes from the operating point
# of the transistors at the run's corner and code: (name, device, PSP output). PSP's cgg, cgs, cgd, cgb,
# cdd and cdb are the intrinsic charges only: the overlaps (cgsol, cgdol) and the junctions (cjs, cjd) are
# separate outputs and are added here. Mz in triode at VDS = 0: its gds is its channel conductance, 1/Rz.
# Cc and Cf are read from their cap_cmim elements, so that they follow the corner's cap library.
_MOS_OP = {   # key: (device, its PSP model, the outputs read)
    "1": ("xc.x1.xm1", "nmos", "gm gds cgs cgd cgb cgsol cgdol cjd"), "2": ("xc.x1.xm2", "nmos", "gm gds cgdol cjd"),
    "3": ("xc.x1.xm3", "pmos", "gm gds cgs cgb cgsol cjd"), "4": ("xc.x1.xm4", "pmos", "gds cgs cgd cgb cgsol cgdol cjd"),
    "6": ("xc.x2.xm6", "pmos", "gm gds cgs cgd cgb cgsol cgdol cjd cdb"),
    "7": ("xc.x2.xm7", "nmos", "gds cgd cgdol cjd cdb"),
    "z": ("xc.x2.xmz", "pmos", "gds cgs cgd cgb cgsol cgdol"), "h1": ("xc.x2.xmh1", "pmos", "cgdol cjd"),
    "hn": ("xc.x1.xmhn", "nmos", "cgdol cjd"), "hp": ("xc.x1.xmhp", "pmos", "cgdol cjd"),
    "h2n": ("xc.x2.xmh2n", "nmos", "cgdol cjd"), "h2p": ("xc.x2.xmh2p", "pmos", "cgdol cjd"),
    "h3n": ("xc.x2.xmh3n", "nmos", "cgdol cjd"), "h3p": ("xc.x2.xmh3p", "pmos", "cgdol cjd"),
    "zr": ("xc.x3.xmzr", "pmos", "gm gds cgs cgb cgsol"), "6r": ("xc.x3.xm6r", "pmos", "gm gds"),
    "b": ("xc.x3.xmb", "nmos", "gds cgdol cjd"),
}
OP_VALUES = [(out + key, inner(device), kind, out) for key, (device, kind, outs) in _MOS_OP.items()
             for out in outs.split()]
CAP_VALUES = [("cc", inner("xc.x2.xcc")), ("cf", inner("xc.x4.xcf"))]


def op_lines():
    lines = []
    for name, device, kind, out in OP_VALUES:
        lines += [f"let {name} = @n.{device}.nsg13_lv_{kind}[{out}]", f'echo "op_{name} = $&{name}"']
    for name, device in CAP_VALUES:
        lines += [f"let {name} = @c.{device}.c1[capacitance]", f'echo "op_{name} = $&{name}"']
    return "\n".join(lines)


def model_loop(log, rf_ohm):
    """The nodal model of the loop from the operating point: each element of sizing.Loop from the devices
    that make it, with the bench's photodiode (0.5 pF) and post-amplifier (100 fF).
    Left out: M7's gate is taken as an AC ground (it is vbn itself, which out moves through M7's
    gate-drain capacitance and which moves the tail through M5), and PSP's non-reciprocal transcapacitances."""
    from .sizing import Loop
    v = {name: value(log, f"op_{name}") for name, _, _, _ in OP_VALUES}
    v.update({name: value(log, f"op_{name}") for name, _ in CAP_VALUES})
    gm1, gm3 = (v["gm1"] + v["gm2"]) / 2, v["gm3"]
    # m: M3's gate (intrinsic, gate-source overlap, to its n-well) and drain junction; M4's gate; M1's drain
    cm = (v["cgs3"] + v["cgsol3"] + v["cgb3"] + v["cjd3"] + v["cgs4"] + v["cgsol4"] + v["cgb4"] + v["cjd1"])
    gdm = v["gds3"] + v["gds1"]
    # M2's gds current returns half through the ideal tail, M1 and the mirror (ratio gm3 / (gm3 + gdm))
    go1 = v["gds4"] + v["gds2"] * (1 + gm3 / (gm3 + gdm)) / 2
    # n1: M6's gate to vdd, M2's drain (gate-drain overlap to vref, junction), M4's and Mh1's drains
    c1 = (v["cgs6"] + v["cgsol6"] + v["cgb6"] + v["cgdol2"] + v["cjd2"] + v["cjd4"] + v["cgdolh1"]
          + v["cjdh1"])
    # out: post-amplifier; M6's and M7's drains (M7's gate-drain to its gate, see above);
    # the output hold
    cl = (100e-15 + v["cjd6"] + v["cdb6"] + v["cjd7"] + v["cdb7"] + v["cgd7"] + v["cgdol7"]
          + v["cgdolh3n"] + v["cjdh3n"] + v["cgdolh3p"] + v["cjdh3p"])
    # in: photodiode and pad; M1's gate to the tail (which moves by half the input) and to the
    # substrate; the input hold's drains
    cin = (0.5e-12 + (v["cgs1"] + v["cgsol1"]) / 2 + v["cgb1"] + v["cgdolhn"] + v["cjdhn"]
           + v["cgdolhp"] + v["cjdhp"])
    # vrz: held by the replica's diodes Mzr and M6r in series, and the sink Mb's gds
    gvrz = 1 / (1 / (v["gmzr"] + v["gdszr"]) + 1 / (v["gm6r"] + v["gds6r"])) + v["gdsb"]
    return Loop(gm1=gm1, gm3=gm3, cm=cm, go1=go1, c1=c1, gm6=v["gm6"], go2=v["gds6"] + v["gds7"], cl=cl,
                cc=v["cc"], rz=1 / v["gdsz"], cin=cin, rf=rf_ohm, cf=v["cf"],
                cmil=v["cgd6"] + v["cgdol6"], gdm=gdm, cim=v["cgd1"] + v["cgdol1"],
                cmn=v["cgd4"] + v["cgdol4"], cx=v["cgdolh2n"] + v["cjdh2n"] + v["cgdolh2p"] + v["cjdh2p"],
                czn=v["cgdz"] + v["cgdolz"] + v["cgbz"], czx=v["cgsz"] + v["cgsolz"], gvrz=gvrz,
                cvrz=v["cgszr"] + v["cgsolzr"] + v["cgbzr"] + v["cgdolb"] + v["cjdb"])


def alive(zt_ohm, bench, what):
    """Zt at 1 MHz within 50 to 150 % of 74 dBOhm: the circuit is alive; else says so (no figure)."""
    if not 0.5 * ZT_TARGET_OHM <= zt_ohm <= 1.5 * ZT_TARGET_OHM:
        print(f"{bench}: {what}: Zt at 1 MHz is {zt_ohm:.0f} ohm, not within 50 to 150 % of 74 dBOhm; no figure")
        return False
    return True


def bench_points(folder, body, netlist_text, corner_temp, corner_vdd, light60=False):
    """A bench's operating-point run (operating_points) at code 16: opk 0 at 27 C and 1.2 V (the trim
    step), 1 at the corner, and with light60 2 at the corner with 60 uA of light. Returns body with
    op_nodeset of them."""
    points = [(step(TRIM_TEMP_C, TRIM_VDD_V, MID_CODE), TRIM_VDD_V, PHOTO_DC_A, "at 27 C and 1.2 V, code 16"),
              (step(corner_temp, corner_vdd, MID_CODE), corner_vdd, PHOTO_DC_A, "at the corner, code 16")]
    if light60:
        points.append((f"alterparam light={PHOTO_MAX_A}\n" + step(corner_temp, corner_vdd, MID_CODE), corner_vdd,
                       PHOTO_MAX_A, "at the corner, code 16, 60 uA"))
    return body + op_nodeset(operating_points(folder, "op", body, netlist_text, points))


def tester_code(folder, body, bench, extra=""):
    """Run 1 of a bench: the tester's one measurement, Zt at 1 MHz at 27 C and 1.2 V with the mid code
    (after the control lines extra), and the code that the production trim picks from it. Returns (Zt16,
    code), or None, said, for a part that is not alive or that the trim rejects."""
    control = ("\n.control\nset num_threads=1\nalterparam opk=0\n" + step(TRIM_TEMP_C, TRIM_VDD_V, MID_CODE)
               + "op\n" + extra + state_lines("trim") +
               "ac lin 1 1meg 1meg\nlet z = mag(v(out))\necho \"zt16_ohm = $&z\"\n.endc\n.end\n")
    log = run_ngspice(folder, "trim_step", f"* {bench}: trim step\n" + body + control)
    require_state(read_state(log, "trim"), TRIM_VDD_V, PHOTO_DC_A, "at 27 C and 1.2 V, code 16")
    zt16 = value(log, "zt16_ohm")
    print(f"trim_temp_c = {TRIM_TEMP_C:g}\ntrim_vdd_v = {TRIM_VDD_V:g}\ntrim_code_in = {MID_CODE}")
    print(f"zt16_db = {20 * math.log10(zt16):.4f}")
    if not alive(zt16, bench, "code 16 at 27 C and 1.2 V"):
        return None
    try:
        code = trim.pick_code(zt16)
    except ValueError as error:
        print(f"{bench}: the part is rejected by the trim ({error}); no figure")
        return None
    print(f"code = {code}")
    return zt16, code


def environment():
    """What the sign-off tool hands a command bench: (run folder, the corner's header without its .temp,
    the netlist's path, the corner's temperature and supply). The netlist is the run folder's copy of
    $SIGNOFF_NETLIST with the macro's drawn n-wells added (baltrim/wells.py) and baltrim_probe after it."""
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    return (folder, header_without_temp(Path(env["SIGNOFF_HEADER"]).read_text()),
            bench_netlist(env["SIGNOFF_NETLIST"], folder), float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"]))


def bench_netlist(netlist, folder, table=None):
    """The benches' copy of the macro's netlist in folder: the drawn wells inside baltrim, then baltrim_probe
    (baltrim/probe.py). Returns its path."""
    out = Path(folder) / "cells_wells.spice"
    text = wells.with_wells(Path(netlist).read_text(), wells.read(*([table] if table else [])))
    out.write_text(probe.with_probe(text))
    return out


def main():
    folder, header, netlist, corner_temp, corner_vdd = environment()
    schematic = wells.is_schematic(netlist.read_text())
    body = bench_points(folder, header + CIRCUIT.format(netlist=netlist, photo=PHOTO_DC_A), netlist.read_text(),
                        corner_temp, corner_vdd, light60=True)

    # run 1: the tester's one measurement, at 27 C and 1.2 V with the mid code
    picked = tester_code(folder, body, "trimmed")
    if picked is None:
        return 0
    zt16, code = picked

    # run 2: the same sample again at the trim's conditions, then the figures at the corner's own
    where = step(corner_temp, corner_vdd, code)
    injection = [("v", "v(out)"), ("i", "i(vprobe)")]
    sweeps = loop_sweeps(where, ("zt.txt", [("z", "v(out)")]), ("probe1.txt", injection), ("probe2.txt", injection))
    sweeps60 = (f"alterparam light={PHOTO_MAX_A}\nalterparam opk=2\n"
                + loop_sweeps(where, ("zt60.txt", [("z", "v(out)")]), ("probe60_1.txt", injection),
                              ("probe60_2.txt", injection))
                + f"alterparam light={PHOTO_DC_A}\nalterparam opk=1\n{where}")
    # the operating point of each DC condition at the picked code, checked
    states = ("alterparam opk=1\n" + where + "op\n" + state_lines("corner")
              + f"alterparam light={PHOTO_MAX_A}\nalterparam opk=2\n" + where + "op\n" + state_lines("corner60")
              + f"alterparam light={PHOTO_DC_A}\nalterparam opk=1\n")
    control = f"""
.control
set num_threads=1
alterparam opk=0
{step(TRIM_TEMP_C, TRIM_VDD_V, MID_CODE)}ac lin 1 1meg 1meg
let z = mag(v(out))
echo "zt16_again_ohm = $&z"
{states}{sweeps}{where}{NOISE}
* the current plot after .noise holds the integrated totals
let inz = inoise_total
echo "inoise_total_a = $&inz"
print all
{sweeps60}{"op" + chr(10) + op_lines() if schematic else ""}
.endc
.end
"""
    log2 = run_ngspice(folder, "figures", "* trimmed: figures\n" + body + control)
    require_state(read_state(log2, "corner"), corner_vdd, PHOTO_DC_A, f"at the corner, code {code}")
    require_state(read_state(log2, "corner60"), corner_vdd, PHOTO_MAX_A, f"at the corner, code {code}, 60 uA")
    again = value(log2, "zt16_again_ohm")
    if abs(again / zt16 - 1) > 1e-6:
        raise RuntimeError(f"Zt16 is {again:.6g} ohm in run 2 and {zt16:.6g} ohm in run 1: not the same sample")
    print(f"run_temp_c = {corner_temp:g}\nrun_vdd_v = {corner_vdd:g}")
    freq, (zr, zi) = read_columns(folder / "zt.txt", 2)
    zt_db, bw, peak = ac_figures(freq, zr + 1j * zi)
    f1, (v1r, v1i, i1r, i1i) = read_columns(folder / "probe1.txt", 4)
    f2, (v2r, v2i, i2r, i2i) = read_columns(folder / "probe2.txt", 4)
    if not (np.array_equal(freq, f1) and np.array_equal(freq, f2)):
        raise RuntimeError("the AC sweeps of the probe runs differ in frequency")
    pm, t0, fc = phase_margin(freq, tian(v1r + 1j * v1i, i1r + 1j * i1i, v2r + 1j * v2i, i2r + 1j * i2i))
    inoise = value(log2, "inoise_total_a")
    if not alive(10 ** (zt_db / 20), "trimmed", "at the corner with the picked code"):
        return 0
    print(f"zt_db = {zt_db:.4f}\nbw_mhz = {bw:.3f}\npeak_db = {peak:.4f}")
    print(f"pm_deg = {pm:.3f}\nt0_db = {t0:.3f}\nfc_mhz = {fc:.3f}\ninoise_na = {inoise * 1e9:.4f}")
    # the same loop with 60 uA of light (printed, no row)
    f60, (zr, zi) = read_columns(folder / "zt60.txt", 2)
    f1, (v1r, v1i, i1r, i1i) = read_columns(folder / "probe60_1.txt", 4)
    f2, (v2r, v2i, i2r, i2i) = read_columns(folder / "probe60_2.txt", 4)
    if not (np.array_equal(f60, f1) and np.array_equal(f60, f2)):
        raise RuntimeError("the AC sweeps of the 60 uA probe runs differ in frequency")
    zt60_db, bw60, peak60 = ac_figures(f60, zr + 1j * zi)
    pm60, t060, _ = phase_margin(f60, tian(v1r + 1j * v1i, i1r + 1j * i1i, v2r + 1j * v2i, i2r + 1j * i2i))
    if alive(10 ** (zt60_db / 20), "trimmed", "with 60 uA of light"):
        print(f"zt60_db = {zt60_db:.4f}\nbw60_mhz = {bw60:.3f}\npeak60_db = {peak60:.4f}\npm60_deg = {pm60:.3f}")
    if schematic:
        from .sizing import figures
        table = trim.load_table()
        model = model_loop(log2, table[code] * zt16 / table[MID_CODE])
        mbw, mpeak, mpm, mt0 = figures(model)
        print(f"model_bw_mhz = {mbw:.3f}\nmodel_peak_db = {mpeak:.4f}\nmodel_pm_deg = {mpm:.3f}\nmodel_t0_db = {mt0:.3f}")
    else:
        print("trimmed: the loop model's readout needs the schematic's device names (signoff sim --schematic); "
              "not run on this netlist")
    top = noise_breakdown(log2, inoise)[:10]
    print("noise breakdown, share of the input-referred noise power: " +
          ", ".join(f"{device} {share * 100:.1f} %" for device, share in top))
    print(runs_text())
    return 0


def run_bench(name, bench_main):
    """A command bench's exit: its main's status, or 1 with the error's text when a run, a measure or a
    fit fails (the tool then has no figure from it)."""
    try:
        return bench_main()
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(run_bench("trimmed", main))
