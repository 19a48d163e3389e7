"""The `trimmed` bench's own readers: its header, the printed values, the noise breakdown, the loop readout."""

import pytest

from baltrim import trimmed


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
