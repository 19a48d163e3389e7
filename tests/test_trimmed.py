"""The `trimmed` bench's own readers: its header, the printed values, the noise breakdown, the loop readout."""

from pathlib import Path

import pytest

from baltrim import trimmed

CASES = Path(__file__).resolve().parent / "cases"


def test_header_without_temp():
    text = ".lib a b\n.option seed=3\n.temp 85\n.param vdd=1.08\n"
    out = trimmed.header_without_temp(text)
    assert ".temp" not in out.replace("* .temp", "")
    assert ".param vdd=1.08" in out and ".option seed=3" in out


@pytest.mark.parametrize("text", [".lib a b\n", ".temp 1\n.temp 2\n"])
def test_header_without_exactly_one_temp_fails(text):
    with pytest.raises(ValueError):
        trimmed.header_without_temp(text)


def test_noise_breakdown_orders_devices_and_skips_components():
    log = "\n".join([
        "inoise_total_a = 3e-08",
        "inoise_total_n.xc.x1.xm1.nsg13_lv_nmos = 2e-08",
        "inoise_total_n.xc.x1.xm1.nsg13_lv_nmos_flicker = 1e-08",
        "inoise_total_n.xc.x4.xrf1.nr1 = 1e-08",
        "inoise_total_n.xc.x4.xrf1.nr1_body thermal noise = 3e-05",
    ])
    shares = trimmed.noise_breakdown(log, 3e-8)
    assert [d for d, _ in shares] == ["xc.x1.xm1", "xc.x4.xrf1"]
    assert shares[0][1] == pytest.approx(4 / 9)
    assert shares[1][1] == pytest.approx(1 / 9)


def test_value_must_be_printed_once():
    with pytest.raises(RuntimeError):
        trimmed.value("x = 1\nx = 2\n", "x")
    with pytest.raises(RuntimeError):
        trimmed.value("y = 1\n", "x")
    with pytest.raises(RuntimeError):
        trimmed.value("x = nan\n", "x")
    assert trimmed.value("  x = 2.5\n", "x") == 2.5


def test_model_loop_reads_every_op_value_and_the_capacitors():
    from baltrim import sizing
    names = [name for name, _, _, _ in trimmed.OP_VALUES] + [name for name, _ in trimmed.CAP_VALUES]
    values = {name: (1e-3 if name.startswith("g") else 1e-15) for name in names}
    values.update(cc=0.15e-12, cf=0.30e-12)
    log = "\n".join(f"op_{name} = {number:g}" for name, number in values.items())
    loop = trimmed.model_loop(log, 5000.0)
    assert isinstance(loop, sizing.Loop)
    assert loop.cc == 0.15e-12 and loop.cf == 0.30e-12
    assert loop.cm == pytest.approx(8e-15)
    assert loop.gvrz == pytest.approx(1 / (1 / 2e-3 + 1 / 2e-3) + 1e-3)
    with pytest.raises(RuntimeError):
        trimmed.model_loop(log.replace("op_cgdol6 =", "op_other ="), 5000.0)


def test_failed_run_lines():
    from baltrim.trimmed import FAILED

    converged = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                 "Note: Starting true gmin stepping", "Note: True gmin stepping completed"]
    assert not any(FAILED.search(line) for line in converged)
    for line in ["Warning: source stepping failed", "Note: Transient op started",
                 "Error: Transient op failed, timestep too small", "Error: no such vector v(out)",
                 "meas tran x failed!", "Simulation interrupted due to error!"]:
        assert FAILED.search(line), line


# ---- the operating point's start and check ------------------------------------------------------------------

def test_the_awake_state_passes_and_each_wrong_state_fails():
    log = (CASES / "state_wrong.log").read_text()
    assert trimmed.check_state(trimmed.read_state(log, "good"), 1.32, 20e-6) == []
    for tag, word in (("hold_high", "hold"), ("ibn_zero", "ibn"), ("out_low", "out")):
        reasons = trimmed.check_state(trimmed.read_state(log, tag), 1.32, 20e-6)
        assert any(r.startswith(word) for r in reasons), (tag, reasons)
        with pytest.raises(RuntimeError, match="not the awake state"):
            trimmed.require_state(trimmed.read_state(log, tag), 1.32, 20e-6, "here")
    # hold high also leaves out at vref: both are named
    assert len(trimmed.check_state(trimmed.read_state(log, "hold_high"), 1.32, 20e-6)) == 2
    # the good state is wrong with 60 uA of light: out would be 0.3 V above vref
    assert trimmed.check_state(trimmed.read_state(log, "good"), 1.32, 60e-6)


def test_a_state_missing_or_garbled_fails():
    log = (CASES / "state_wrong.log").read_text()
    with pytest.raises(RuntimeError):
        trimmed.read_state(log, "garbled")
    with pytest.raises(RuntimeError):
        trimmed.read_state(log, "absent")
    assert trimmed.check_state({"hold": 0.0, "run": 1.2}, 1.2, 20e-6)


def test_awake_nodeset_names_the_netlists_own_nets():
    extracted = ".subckt baltrim vdd vss in\nX1 xc_x1_n1m xc_x1_tail xc_n1 vss sg13_lv_nmos\n.ends\n"
    text = trimmed.awake_nodeset(extracted)
    assert "v(xm.xc_x1_n1m)=0.75" in text and "v(xm.xc_x1_tail)=0.4" in text and "v(xm.xc_n1)=0.8" in text
    assert "x2_nd" not in text and "xc.x1.n1m" not in text and "v(in)=" in text
    schematic = ".subckt stage2 vdd vss n1\n.ends\n.subckt stage1 vdd vss inp inn n1\nxm1 n1m inn tail vss sg13_lv_nmos\n.ends\n"
    text = trimmed.awake_nodeset(schematic)
    assert "v(xm.xc.x1.n1m)=0.75" in text and "v(xm.xc.x1.tail)=0.4" in text and "x1_n1m" not in text
    assert "v(xm.hold)=0" in text and "v(xm.xb.pdb)=" in text
    assert all(line.startswith(".nodeset ") for line in text.splitlines())


def test_op_nodeset_picks_each_point_by_opk():
    ops = [{f"xc.net_{k}": 0.1 * k + p for k in range(12)} for p in (0.0, 0.01, 0.02)]
    for op in ops:
        op.update({"n.xb.xmd1.nsg13_lv_pmos#gp": 0.6, "vdd#branch": -8.8e-4, "@n.x[gm]": 1e-3})
    text = trimmed.op_nodeset(ops)
    assert text.startswith(".param opk=0\n")
    assert "v(xc.net_11)={opk==0 ? 1.1 : opk==1 ? 1.11 : 1.12}" in text
    assert "#" not in text and "n.xb" not in text and "@" not in text
    one = trimmed.op_nodeset(ops[:1])
    assert "v(xc.net_11)=1.1\n" in one and "?" not in one
    with pytest.raises(RuntimeError):
        trimmed.op_nodeset([{k: v for k, v in list(ops[0].items())[:5]}])
    with pytest.raises(RuntimeError):
        trimmed.op_nodeset([ops[0], dict(ops[1], extra=0.3)])


def test_a_transient_op_passes_only_where_its_state_is_checked():
    from baltrim.trimmed import FAILED, TRANSIENT_OP

    fallback = ["Warning: source stepping failed", "Note: Transient op started",
                "Note: Transient op finished successfully"]
    assert all(FAILED.search(line) and TRANSIENT_OP.search(line) for line in fallback)
    for line in ["Error: Transient op failed, timestep too small", "Error: no such vector v(out)"]:
        assert FAILED.search(line) and not TRANSIENT_OP.search(line), line


def test_a_state_off_the_checked_point_fails():
    log = (CASES / "state_wrong.log").read_text()
    good = trimmed.read_state(log, "good")
    op = {trimmed.STATE_NETS[n]: v for n, v in good.items()}     # the bench's node names: xm.hold
    assert "xm.hold" in op and "out" in op
    trimmed.require_same(dict(good), op, 1.32, 20e-6, "here")
    with pytest.raises(RuntimeError, match="not the one checked: out"):
        trimmed.require_same(dict(good, out=good["out"] + 0.002), op, 1.32, 20e-6, "here")


def test_operating_points_fall_back_to_the_awake_start_then_the_transient_op_and_fail_with_every_reason(tmp_path, monkeypatch):
    log = (CASES / "state_wrong.log").read_text()
    good, wrong = trimmed.read_state(log, "good"), trimmed.read_state(log, "hold_high")
    nodes = {f"xc.net_{k}": 0.1 * k for k in range(12)}
    results = {}   # run name -> state that the stand-in run "reaches"
    runs = []

    def stand_in(folder, name, deck, transient_op=False):
        runs.append((name, "v(xc.net_11)=1.1" in deck, "v(xm.hold)=0" in deck))
        assert ("optran 0 0 0" in deck) == name.endswith("_optran") and transient_op
        state = {trimmed.STATE_NETS[n]: v for n, v in results[name].items()}
        lines = [f"{n} = {v:.6e}" for n, v in dict(nodes, **state).items()]
        (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")
        return ""
    monkeypatch.setattr(trimmed, "run_ngspice", stand_in)
    text = "* hold run ibn xc_x1_tail\n"
    points = [("a\n", 1.32, 20e-6, "at a"), ("b\n", 1.32, 20e-6, "at b")]
    # the second point from the first's: half-held; again from the awake levels: awake
    results.update({"op_0": good, "op_1": wrong, "op_1_awake": good})
    ops = trimmed.operating_points(tmp_path, "op", "", text, points)
    assert len(ops) == 2 and ops[1]["xm.hold"] == good["hold"]
    # op_0 from the awake levels, op_1 from op_0's point, op_1_awake from the awake levels
    assert runs == [("op_0", False, True), ("op_1", True, False), ("op_1_awake", False, True)]
    # wrong from both starts: the transient op alone, from no guess, reaches the awake state
    results.update({"op_1_awake": wrong, "op_1_optran": good})
    runs.clear()
    ops = trimmed.operating_points(tmp_path, "op", "", text, points)
    assert ops[1]["xm.hold"] == good["hold"]
    assert runs[-2:] == [("op_1_awake", False, True), ("op_1_optran", False, False)]
    # wrong from all three: fails, naming every run
    results["op_1_optran"] = wrong
    with pytest.raises(RuntimeError, match="op_1: hold.*op_1_awake: hold.*op_1_optran: hold"):
        trimmed.operating_points(tmp_path, "op", "", text, points)
    # the first point has no point before it: from the awake levels, then the transient op alone
    results.update({"op_0": wrong, "op_0_optran": good, "op_1": good})
    runs.clear()
    trimmed.operating_points(tmp_path, "op", "", text, points)
    assert [r[0] for r in runs] == ["op_0", "op_0_optran", "op_1"]
