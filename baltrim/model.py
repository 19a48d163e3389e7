"""The `model` command bench: the Verilog-A model's parameters from block simulations at the corner, and the
model against the transistors in the same bench.

Run by the sign-off tool once for each corner, with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR as
the `trimmed` bench (baltrim/trimmed.py): the macro with the loop probe between out and fb, the same
netlist, header and seed in every run (one mismatch draw).

  run 1 (trim): 27 C, 1.2 V, code 16: the operating point, checked, and Zt at 1 MHz ->
    baltrim.trim.pick_code -> the code
  run 2 (blocks): Zt16 again (it must equal run 1's: the same draw), then at the corner's supply and
    temperature with the picked code: the operating point, checked, the closed loop (Zt), the probe's voltage and current injections, one
    short step at each code 0..31, .noise, and a transient of the macro waking with 20 uA of light.
  run 3 (model): model/baltrim.va (build/model/baltrim.osdi) with the fitted parameters in the same bench
    parts: AC sweep, .noise and the same transient; wake_error_pct (row model_wake) is the model's wake
    against the transistors', in % of the latter.

The fits (baltrim/fit.py): A(s) = T(s) / beta(s), T Tian's loop gain, beta = v(in)/v(fb) of the voltage
injection, up to four times the loop's crossover; the network's admittance from fb to in from the closed
loop and the voltage injection together (the shunt on fb, the LSB switch's n-well, would swamp the small
v(fb) - v(in) of the voltage injection alone) -> Cf; Rf at each code from its own step, 1/Re(i/(v(fb) -
v(in))) at 1 MHz in the closed loop, and the trim law fitted to the 32 values; Cin from beta with Rf and Cf
known, less the bench's 0.5 pF; en and the flicker coefficient from the input-referred density with Rf's
own thermal noise taken off; the supply current awake (dark, 1.8 to 2.0 us) and asleep (0 to 0.1 us, the
operating point's state) from the transient; the wake-up's hold release, pd falling to hold falling at
vdd/2, from the same transient.

Files left in the run folder for the plots, each a plain numeric table whose first line names its columns:
  zt.txt          freq_hz transistor_zt_ohm transistor_phase_deg model_zt_ohm model_phase_deg
  noise.txt       freq_hz transistor_inoise_a model_inoise_a  (input-referred densities, A/sqrt(Hz))
  rf_codes.txt    code rf_ohm law_ohm transistor_zt_ohm  (Rf measured, the trim law, Zt at 1 MHz)
  wake_transistor.txt  time_s pd_v out_v vref_v hold_v
  wake_model.txt       time_s pd_v out_v vref_v

Every analysis starts from its condition's checked operating point (trimmed.bench_points). Every figure is printed as
`name = number`; the transistors' own figures as transistor_*. Nothing is
printed for a circuit that is not alive (Zt at 1 MHz not within 50 to 150 % of 74 dBOhm). Any ngspice
error, failed measure or fit, or a missing .osdi exits non-zero.

For other scripts: block_parameters() runs the block simulations of one sample at a list of conditions
and returns the parameters that set Zt; model_response() runs the model at one code, temperature and
supply and returns Zt at 1 MHz (and the AC figures).
"""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

from . import fit, measure
from .benchpost import DARK_S, END_S, STEP_S, wake_copy
from .frequency import ac_figures, phase_margin, tian
from .trimmed import (CIRCUIT, LOAD, MID_CODE, NOISE, PARTS, PHOTO_DC_A, SWEEP, TRIM_TEMP_C, TRIM_VDD_V,
                      alive, bench_points, environment, header_without_temp, loop_sweeps, op_nodeset, operating_points,
                      read_columns, read_state, require_same, require_state, run_bench, run_ngspice, runs_text, STATE_NETS, STATE_NODES,
                      state_lines,
                      step, tester_code, value, write_vectors)

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "baltrim.osdi"
PHOTODIODE_F = 0.5e-12
VREF_V = 0.65
FIT_CROSSOVERS = 4    # A(s), Cf and Cin are fitted up to this multiple of the loop's crossover
SAME_DRAW = 1e-5      # Zt16 of run 2 against run 1; a different draw moves it by about 1e-3
# The vectors that the block simulations read, and the state's nodes for the operating point's check
SAVE = ".save v(fb) i(vprobe) " + " ".join(f"v({STATE_NETS[n]})" for n in STATE_NODES) + "\n"
# The wake transient, as benches/wake.sp (baltrim/benchpost.py reads it with this timing): light on from
# the operating point, pd falls at 0.1 us, +10 % at STEP_S, dark from DARK_S; the asleep current from the
# operating point's state before pd falls, the awake one over the last 200 ns of the dark
PD_FALL_S, EDGE_S = 0.1e-6, 2e-9
LIGHT_PWL = (f"0 {PHOTO_DC_A:g} {STEP_S:g} {PHOTO_DC_A:g} {STEP_S + EDGE_S:g} {1.1 * PHOTO_DC_A:g} "
             f"{DARK_S:g} {1.1 * PHOTO_DC_A:g} {DARK_S + EDGE_S:g} 0")
TRAN = f"option trtol=0.03\ntran 0.2n {END_S:g} 0 5n"
ASLEEP_S, AWAKE_S = (0.0, PD_FALL_S), (END_S - 0.2e-6, END_S)


@dataclasses.dataclass(frozen=True)
class Blocks:
    """The parameters that set Zt, from one condition's block simulations.

    a0 (V/V), fp1_hz, fp2_hz, fz_hz (signed: negative is a right-half-plane zero): the amplifier's gain
    A(s) = a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) from (vref - in) to out, loaded as in the loop;
    cin_f: the macro's own capacitance on in (the bench's 0.5 pF photodiode taken off); cf_f: Cf;
    rf_ohm: Rf at codes 0..31, each from its own step; r0_ohm, w_ohm (bits 0..4): the trim law fitted to
    them; law_residual_ohm: its worst residual; zt_ohm: the transistors' |Zt| at 1 MHz at codes 0..31, from
    the same steps."""
    temp_c: float
    vdd_v: float
    a0: float
    fp1_hz: float
    fp2_hz: float
    fz_hz: float
    cin_f: float
    cf_f: float
    rf_ohm: tuple
    r0_ohm: float
    w_ohm: tuple
    law_residual_ohm: float
    zt_ohm: tuple = ()

    def through(self, code):
        """These Blocks with the trim law moved by a constant so that it passes through the network's own
        run at this code: the model's Rf at the code is then rf_ohm[code], not the fitted law's value."""
        law = fit.trim_law(self.r0_ohm, self.w_ohm, code)
        return dataclasses.replace(self, r0_ohm=self.r0_ohm + self.rf_ohm[code] - law)

    def card(self):
        """The Verilog-A parameters that these set."""
        values = {"a0": self.a0, "fp1": self.fp1_hz, "fp2": self.fp2_hz,
                  "fz": self.fz_hz if math.isfinite(self.fz_hz) else 1e30,
                  "cin": self.cin_f, "cf": self.cf_f, "r0": self.r0_ohm}
        values.update({f"w{k}": w for k, w in enumerate(self.w_ohm)})
        return values


# ---- decks --------------------------------------------------------------------------------------------

def _control(lines):
    return f"\n.control\nset num_threads=1\n{lines}.endc\n.end\n"


def block_steps(index, temp_c, vdd_v, code):
    """Control lines of one condition's block simulations (files closed_N, probe1_N, probe2_N; lines
    net_N_C = the network's conductance, zt_N_C = |Zt| at 1 MHz, each code C). Each plot is destroyed once
    read: the model bench keeps every node (its .noise runs on no .save), and held 1.4 GB a run."""
    where = step(temp_c, vdd_v, code)
    lines = [loop_sweeps(where, (f"closed_{index}.txt", [("o", "v(out)"), ("f", "v(fb)"), ("n", "v(in)"),
                                                         ("p", "i(vprobe)")]),
                         (f"probe1_{index}.txt", [("o", "v(out)"), ("p", "i(vprobe)"), ("f", "v(fb)"), ("n", "v(in)")]),
                         (f"probe2_{index}.txt", [("o", "v(out)"), ("p", "i(vprobe)")])).rstrip(),
             "destroy all", where.rstrip()]
    # The code steps set the pins' sources with `alter` rather than alterparam and reset: no reset, so each
    # operating point starts from the last one (five times faster; the same figures, checked on one draw)
    for c in range(fit.NCODES):
        lines += [f"alter vg{k} dc={vdd_v * (c >> k & 1):g}" for k in range(4, -1, -1)]
        lines += ["ac lin 1 1meg 1meg",
                  "let g = real(i(vprobe) / (v(fb) - v(in)))", "let z = mag(v(out))",
                  f'echo "net_{index}_{c} = $&g"', f'echo "zt_{index}_{c} = $&z"', "destroy all"]
    return "\n".join(lines) + "\n"


def _complex(columns, k):
    return columns[2 * k] + 1j * columns[2 * k + 1]


def read_blocks(folder, log, index, temp_c, vdd_v, code):
    """One condition's Blocks from the files and lines of block_steps, and the data behind them (a dict:
    freq, zt, loop, beta, gain, rf_network_ohm, pm_deg, fc_mhz, zt_codes)."""
    folder = Path(folder)
    freq, closed = read_columns(folder / f"closed_{index}.txt", 8)
    f1, probe1 = read_columns(folder / f"probe1_{index}.txt", 8)
    f2, probe2 = read_columns(folder / f"probe2_{index}.txt", 4)
    if not (np.array_equal(freq, f1) and np.array_equal(freq, f2)):
        raise RuntimeError("the AC sweeps of the block runs differ in frequency")
    zt, fb0, in0, i0 = (_complex(closed, k) for k in range(4))
    out1, i1, fb1, in1 = (_complex(probe1, k) for k in range(4))
    out2, i2 = (_complex(probe2, k) for k in range(2))
    loop = tian(out1, i1, out2, i2)
    pm, _, fc = phase_margin(freq, loop)
    beta = in1 / fb1
    gain = loop / beta
    band = freq <= FIT_CROSSOVERS * fc * 1e6
    a = fit.fit_gain(freq[band], gain[band])
    upper = band & (freq >= 1e6)
    rf_network, cf = fit.fit_rc(freq[upper], fit.network_admittance([(fb0, in0, i0), (fb1, in1, i1)])[upper])
    net = [value(log, f"net_{index}_{c}") for c in range(fit.NCODES)]
    if min(net) <= 0:
        raise RuntimeError("the network's conductance at some code is not positive")
    rf = tuple(1 / g for g in net)
    r0, weights, residual = fit.fit_trim_law(rf)
    cin = fit.input_capacitance(freq[upper], beta[upper], rf[code], cf) - PHOTODIODE_F
    if cin <= 0:
        raise RuntimeError(f"the macro's input capacitance fitted is {cin * 1e15:.1f} fF")
    blocks = Blocks(temp_c=temp_c, vdd_v=vdd_v, a0=a["a0"], fp1_hz=a["fp1"], fp2_hz=a["fp2"], fz_hz=a["fz"],
                    cin_f=cin, cf_f=cf, rf_ohm=rf, r0_ohm=r0, w_ohm=tuple(weights), law_residual_ohm=residual,
                    zt_ohm=tuple(value(log, f"zt_{index}_{c}") for c in range(fit.NCODES)))
    details = {"freq": freq, "zt": zt, "loop": loop, "beta": beta, "gain": gain, "gain_rms_db": a["rms_db"],
               "rf_network_ohm": rf_network, "pm_deg": pm, "fc_mhz": fc, "zt_codes": list(blocks.zt_ohm)}
    return blocks, details


def block_parameters(header, netlist, folder, conditions, code=MID_CODE):
    """Block simulations of one sample at each (temp_c, vdd_v) in conditions, in one ngspice run.

    header: the text of the model lines, `.option seed` and one .temp (the .temp is taken out: each step
    sets its own); netlist: the file that holds the macro (trimmed.bench_netlist); folder: where the decks, logs and data
    files go; code: the code at which the loop probe runs (Rf is stepped through every code).
    A first run finds each condition's operating point and checks it (trimmed.operating_points); every
    analysis of the block run starts from its condition's point. Only the vectors read are kept (.save):
    with every node kept, the run held 4.3 to 5.0 GB at five conditions.
    Returns one Blocks for each condition, in order. Raises RuntimeError or ValueError when a run, a
    measure, a check or a fit fails."""
    folder = Path(folder)
    conditions = [(float(t), float(v)) for t, v in conditions]
    if not conditions:
        raise ValueError("no condition given")
    body = header_without_temp(header) + CIRCUIT.format(netlist=netlist, photo=PHOTO_DC_A)
    where = [f"at {t:g} C and {v:g} V, code {code}" for t, v in conditions]
    ops = operating_points(folder, "blocks_op", body, Path(netlist).read_text(),
                           [(step(t, v, code), v, PHOTO_DC_A, w) for (t, v), w in zip(conditions, where)])
    body += op_nodeset(ops) + SAVE
    control = "".join(f"alterparam opk={k}\n" + step(t, v, code) + "op\n" + state_lines(f"blocks_{k}")
                      + block_steps(k, t, v, code) for k, (t, v) in enumerate(conditions))
    log = run_ngspice(folder, "blocks", "* model: block simulations\n" + body + _control(control))
    for k, (t, v) in enumerate(conditions):
        require_same(read_state(log, f"blocks_{k}"), ops[k], v, PHOTO_DC_A, where[k])
    return [read_blocks(folder, log, k, t, v, code)[0] for k, (t, v) in enumerate(conditions)]


# ---- the model in ngspice ------------------------------------------------------------------------------

def _model_deck(card, osdi, lines):
    if not Path(osdi).is_file():
        raise RuntimeError(f"{osdi} is missing: the model is compiled by `make model`")
    params = " ".join(f"{name}={number:.8g}" for name, number in card.items())
    return (f"* model: model/baltrim.va in the bench\n.param vdd=1.2 vref={VREF_V}\n" + PARTS.format(photo=PHOTO_DC_A)
            + "nmacro vdd 0 in vref out pd g4 g3 g2 g1 g0 baltrim_model\n"
            + f".model baltrim_model baltrim {params}\n" + LOAD
            + f"\n.control\npre_osdi {osdi}\nset num_threads=1\n{lines}.endc\n.end\n")


def model_response(blocks, code, temp_c, vdd_v, folder, osdi=OSDI, sweep=False, name="model_ac"):
    """The Verilog-A model at one code, temperature and supply, with the bench parts of trimmed.CIRCUIT.

    blocks: a Blocks (its r0_ohm and w_ohm set Rf through the trim law). Returns a dict with zt1m_ohm (|Zt|
    at 1 MHz) and, with sweep, zt_db, bw_mhz and peak_db (frequency.ac_figures) and the sweep itself
    (freq, zt). Raises RuntimeError when the .osdi is missing or the run fails."""
    folder = Path(folder)
    lines = step(temp_c, vdd_v, code) + "ac lin 1 1meg 1meg\nlet z = mag(v(out))\necho \"zt1m_ohm = $&z\"\n"
    if sweep:
        lines += SWEEP + "\n" + write_vectors(f"{name}.txt", [("o", "v(out)")])
    log = run_ngspice(folder, name, _model_deck(blocks.card(), osdi, lines))
    result = {"zt1m_ohm": value(log, "zt1m_ohm")}
    if sweep:
        freq, columns = read_columns(folder / f"{name}.txt", 2)
        zt = _complex(columns, 0)
        result.update(zip(("zt_db", "bw_mhz", "peak_db"), ac_figures(freq, zt)), freq=freq, zt=zt)
    return result


# ---- the bench -----------------------------------------------------------------------------------------

def _noise_lines(name):
    """.noise, its input-referred density written to name, its integral echoed as inoise_total_a."""
    return (f"{NOISE}\nsetplot previous\nwrdata {name} inoise_spectrum\nsetplot next\n"
            "let inz = inoise_total\necho \"inoise_total_a = $&inz\"\ndestroy all\n")


def _tran_lines(vdd_v, name, vectors):
    return (f"alter @vpd[dc] = {vdd_v}\nalter @vpd[pwl] = [ 0 {vdd_v} {PD_FALL_S} {vdd_v} {PD_FALL_S + 1e-10} 0 ]\n"
            f"alter @iin[dc] = 0\nalter @iin[pwl] = [ {LIGHT_PWL} ]\n{TRAN}\nwrdata {name} {' '.join(vectors)}\n")


def _read_noise(folder, name, log):
    data = np.loadtxt(Path(folder) / name, ndmin=2)
    if data.shape[1] != 2 or len(data) < 10:
        raise RuntimeError(f"{name}: {data.shape} where one vector was written")
    return data[:, 0], data[:, 1], value(log, "inoise_total_a")


def _table(path, names, columns):
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="", fmt="%.9g")


def main():
    folder, header, netlist, temp_c, vdd_v = environment()
    if not OSDI.is_file():
        raise RuntimeError(f"{OSDI} is missing: the model is compiled by `make model`")
    body = bench_points(folder, header + CIRCUIT.format(netlist=netlist, photo=PHOTO_DC_A), netlist.read_text(),
                        temp_c, vdd_v)

    # run 1: the tester's measurement at 27 C and 1.2 V with the mid code; its operating point
    picked = tester_code(folder, body, "model")
    if picked is None:
        return 0
    zt16, code = picked
    mid = step(TRIM_TEMP_C, TRIM_VDD_V, MID_CODE)

    # run 2: the blocks at the corner with the picked code, the noise and the wake transient
    lines = ("alterparam opk=0\n" + mid + "ac lin 1 1meg 1meg\nlet z = mag(v(out))\necho \"zt16_again_ohm = $&z\"\n"
             + "alterparam opk=1\n" + step(temp_c, vdd_v, code) + "op\n" + state_lines("corner")
             + block_steps(0, temp_c, vdd_v, code) + step(temp_c, vdd_v, code) + _noise_lines("noise_transistor.txt")
             + step(temp_c, vdd_v, code)
             + _tran_lines(vdd_v, "wake_transistor.raw", ["v(pd)", "v(out)", "v(vref)", f"v({STATE_NETS['hold']})",
                                                       "i(vdd)"]))
    log2 = run_ngspice(folder, "blocks", "* model: block simulations\n" + body + _control(lines))
    require_state(read_state(log2, "corner"), vdd_v, PHOTO_DC_A, f"at the corner, code {code}")
    again = value(log2, "zt16_again_ohm")
    if abs(again / zt16 - 1) > SAME_DRAW:
        raise RuntimeError(f"Zt16 is {again:.6g} ohm in run 2 and {zt16:.6g} ohm in run 1: not the same sample")
    print(f"run_temp_c = {temp_c:g}\nrun_vdd_v = {vdd_v:g}")
    if not alive(value(log2, f"zt_0_{code}"), "model", "the transistors at the corner"):
        return 0
    blocks, details = read_blocks(folder, log2, 0, temp_c, vdd_v, code)
    freq, zt = details["freq"], details["zt"]
    t_zt_db, t_bw, t_peak = ac_figures(freq, zt)
    nfreq, t_density, t_inoise = _read_noise(folder, "noise_transistor.txt", log2)
    t, (pd, out, vref, hold, idd) = measure.read_wrdata(folder / "wake_transistor.raw", 5)
    t_pd = measure.crossing(t, pd, vdd_v / 2, rising=False)
    t_ready = measure.crossing(t, hold, vdd_v / 2, rising=False, after=t_pd) - t_pd
    i_asleep = -measure.mean_between(t, idd, *ASLEEP_S)
    i_awake = -measure.mean_between(t, idd, *AWAKE_S)
    en, kf = fit.fit_noise(nfreq, t_density, blocks.rf_ohm[code], blocks.cf_f, blocks.cin_f + PHOTODIODE_F, temp_c)

    # the fitted parameters
    print(f"a0_db = {20 * math.log10(blocks.a0):.3f}\nfp1_mhz = {blocks.fp1_hz / 1e6:.4f}\n"
          f"fp2_mhz = {blocks.fp2_hz / 1e6:.2f}\nfz_mhz = {blocks.fz_hz / 1e6:.1f}\n"
          f"gain_fit_rms_db = {details['gain_rms_db']:.4f}")
    print(f"cin_ff = {blocks.cin_f * 1e15:.2f}\ncf_ff = {blocks.cf_f * 1e15:.2f}\nrf_ohm = {blocks.rf_ohm[code]:.2f}\n"
          f"rf_network_ohm = {details['rf_network_ohm']:.2f}\nr0_ohm = {blocks.r0_ohm:.2f}")
    print("".join(f"w{k}_ohm = {w:.3f}\n" for k, w in enumerate(blocks.w_ohm)), end="")
    print(f"law_residual_ohm = {blocks.law_residual_ohm:.3f}")
    print(f"en_nv = {en * 1e9:.4f}\nflicker_corner_mhz = {kf / en ** 2 / 1e6:.4f}\ntready_ns = {t_ready * 1e9:.3f}\n"
          f"idd_awake_ua = {i_awake * 1e6:.2f}\nidd_asleep_ua = {i_asleep * 1e6:.5f}")
    card = dict(blocks.card(), en=en, kf=kf, tready=t_ready, iawake=i_awake, iasleep=max(i_asleep, 0.0))

    # run 3: the model in the same bench parts at the same code and corner
    lines = (step(temp_c, vdd_v, code) + SWEEP + "\n" + write_vectors("model_zt.raw", [("o", "v(out)")])
             + step(temp_c, vdd_v, code) + _noise_lines("noise_model.txt")
             + step(temp_c, vdd_v, code) + _tran_lines(vdd_v, "wake_model.raw", ["v(pd)", "v(out)", "v(vref)"]))
    log3 = run_ngspice(folder, "model", _model_deck(card, OSDI, lines))
    mfreq, columns = read_columns(folder / "model_zt.raw", 2)
    mzt = _complex(columns, 0)
    if not np.array_equal(mfreq, freq):
        raise RuntimeError("the model's AC sweep differs in frequency from the transistors'")
    m_zt_db, m_bw, m_peak = ac_figures(mfreq, mzt)
    mnfreq, m_density, m_inoise = _read_noise(folder, "noise_model.txt", log3)
    if not np.array_equal(mnfreq, nfreq):
        raise RuntimeError("the model's noise sweep differs in frequency from the transistors'")
    mt, (mpd, mout, mvref) = measure.read_wrdata(folder / "wake_model.raw", 3)

    # the files for the plots
    _table(folder / "zt.txt", ["freq_hz", "transistor_zt_ohm", "transistor_phase_deg", "model_zt_ohm",
                               "model_phase_deg"],
           [freq, np.abs(zt), np.degrees(np.angle(zt)), np.abs(mzt), np.degrees(np.angle(mzt))])
    _table(folder / "noise.txt", ["freq_hz", "transistor_inoise_a", "model_inoise_a"], [nfreq, t_density, m_density])
    _table(folder / "rf_codes.txt", ["code", "rf_ohm", "law_ohm", "transistor_zt_ohm"],
           [np.arange(fit.NCODES), blocks.rf_ohm,
            [fit.trim_law(blocks.r0_ohm, blocks.w_ohm, c) for c in range(fit.NCODES)], details["zt_codes"]])
    _table(folder / "wake_transistor.txt", ["time_s", "pd_v", "out_v", "vref_v", "hold_v"], [t, pd, out, vref, hold])
    _table(folder / "wake_model.txt", ["time_s", "pd_v", "out_v", "vref_v"], [mt, mpd, mout, mvref])

    # the transistors' figures, then the model's
    print(f"transistor_zt_db = {t_zt_db:.4f}\ntransistor_bw_mhz = {t_bw:.3f}\ntransistor_peak_db = {t_peak:.4f}\n"
          f"transistor_pm_deg = {details['pm_deg']:.3f}\ntransistor_inoise_na = {t_inoise * 1e9:.4f}")
    t_wake = wake_copy("transistor_wake_ns", t, t_pd, out, vref, 20e-6, large_signal=False)
    if not alive(10 ** (m_zt_db / 20), "model", "the model"):
        return 0
    print(f"zt_db = {m_zt_db:.4f}\nbw_mhz = {m_bw:.3f}\npeak_db = {m_peak:.4f}\ninoise_na = {m_inoise * 1e9:.4f}")
    m_wake = wake_copy("wake_ns", mt, measure.crossing(mt, mpd, vdd_v / 2, rising=False), mout, mvref, 20e-6,
                       large_signal=False)
    print(f"bw_error_pct = {fit.bw_error_pct(m_bw, t_bw):.3f}")
    # the model's wake against the transistors' (row model_wake), both from pd falling to 1 % settling
    if t_wake is not None and m_wake is not None and t_wake > 0:
        print(f"wake_error_pct = {100 * abs(m_wake - t_wake) / t_wake:.3f}")
    print(runs_text())
    return 0


if __name__ == "__main__":
    sys.exit(run_bench("model", main))
