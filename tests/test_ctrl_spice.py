"""Tests of the controller's netlist generator (rtl/lipsa_ctrl_synth.tcl, rtl/ctrl_spice.py).

On a copy of rtl/ in a temporary folder:
- the generated subcircuit has the controller's fixed port order and instantiates only the
  kit's cells, each with as many nodes as the kit's subcircuit has ports;
- every output port comes straight from a flop pin;
- the converter refuses a netlist where an output goes through a gate after its flop.
"""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PORTS = "clk rst_n test_en test_sel seln selnb selp selpb vddd vss"


def _kit_ports():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set: the kit's cells cannot be read")
    text = Path(pdk, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^\.subckt (\S+) (.*)$", text, re.M)}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    for tool in ("yosys", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    work = tmp_path_factory.mktemp("ctrl")
    shutil.copytree(ROOT / "rtl", work / "rtl")
    r = subprocess.run(["make", "-s", "-f", "rtl/ctrl.mk", "build/ctrl/lipsa_ctrl.spice"], cwd=work,
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    return work


def test_subckt_ports_and_kit_cells(built):
    text = (built / "build/ctrl/lipsa_ctrl.spice").read_text()
    assert re.search(rf"^\.subckt lipsa_ctrl {PORTS}$", text, re.M)
    kit = _kit_ports()
    xlines = [l.split() for l in text.splitlines() if l.startswith("X")]
    assert xlines
    for words in xlines:
        cell = words[-1]
        assert cell in kit, cell
        assert len(words) - 2 == len(kit[cell]), words


def test_outputs_from_flop_pins(built):
    text = (built / "build/ctrl/lipsa_ctrl.spice").read_text()
    kit = _kit_ports()
    driven = {}
    for l in text.splitlines():
        if not l.startswith("X"):
            continue
        words = l.split()
        cell, nodes = words[-1], words[1:-1]
        for pin, node in zip(kit[cell], nodes):
            driven.setdefault(node, []).append((cell, pin))
    for out in ("seln", "selnb", "selp", "selpb"):
        flop_pins = [(c, p) for c, p in driven[out] if c.startswith("sg13g2_dfrbp") and p in ("Q", "Q_N")]
        assert len(flop_pins) == 1, (out, driven[out])


def test_refuses_output_through_a_gate(built, tmp_path):
    net = json.loads((built / "build/ctrl/lipsa_ctrl.json").read_text())
    mod = net["modules"]["lipsa_ctrl"]
    seln = mod["ports"]["seln"]["bits"][0]
    # Put a buffer between seln's flop and the port: a slip that lets a gate drive an output.
    new_bit = max(b for n in mod["netnames"].values() for b in n["bits"] if isinstance(b, int)) + 1
    for cell in mod["cells"].values():
        for pin, bits in cell["connections"].items():
            if bits == [seln] and cell.get("port_directions", {}).get(pin) == "output":
                cell["connections"][pin] = [new_bit]
    mod["cells"]["slip_buf"] = {"type": "sg13g2_buf_1", "port_directions": {"A": "input", "X": "output"},
                                "connections": {"A": [new_bit], "X": [seln]}}
    mod["netnames"]["slip_net"] = {"hide_name": 0, "bits": [new_bit]}
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(net))
    r = subprocess.run(["python3", str(ROOT / "rtl/ctrl_spice.py"), str(bad), str(tmp_path / "bad.spice")],
                       capture_output=True, text=True)
    assert r.returncode == 1
    assert "seln is not driven by a flop" in r.stderr
    assert not (tmp_path / "bad.spice").exists()
