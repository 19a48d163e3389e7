"""The macro's xschem symbol (xschem/baltrim.sym): xschem netlists a small schematic that places it with a wire
from each pin to a pin label of the same name (tests/cases/symbol_use.sch), and the instance's nodes come out
in the order of spice/baltrim.sp's ports. Everything is written in a temporary folder, HOME included."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "symbol_use.sch"


def subckt_ports(path, name):
    """The ports of `.subckt name` in a SPICE file, continuation lines joined."""
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [w for w in words[2:] if "=" not in w]
    raise AssertionError(f"{path} holds no subcircuit {name}")


def test_symbol_pins_in_subcircuit_order(tmp_path):
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not installed: the symbol can't be checked")
    home = tmp_path / "home"
    home.mkdir()
    out = tmp_path / "netlist"
    rc = tmp_path / "xschemrc"
    # only xschem's own devices (the pin labels) and the project's symbols
    rc.write_text("set XSCHEM_LIBRARY_PATH {}\n"
                  "append XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library/devices\n"
                  f"append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}\n")
    env = dict(os.environ, HOME=str(home))
    log = tmp_path / "xschem.log"
    run = subprocess.run([xschem, "--rcfile", str(rc), "-n", "-s", "-q", "-x", "-o", str(out),
                          "--netlist_filename", "symbol_use.spice", "--log", str(log), str(CASE)],
                         cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120)
    messages = log.read_text() if log.exists() else ""
    assert run.returncode == 0, f"xschem exited {run.returncode}:\n{run.stdout}{run.stderr}{messages}"
    assert "error" not in messages.lower(), messages
    netlist = (out / "symbol_use.spice").read_text()
    instances = [line.split() for line in netlist.splitlines() if line.lower().startswith("x1 ")]
    assert len(instances) == 1, f"no single instance x1 in the netlist:\n{netlist}"
    words = instances[0]
    assert words[-1] == "baltrim", words
    ports = subckt_ports(ROOT / "spice" / "baltrim.sp", "baltrim")
    assert words[1:-1] == ports, f"the symbol's pins {words[1:-1]} are not baltrim.sp's ports {ports}"
