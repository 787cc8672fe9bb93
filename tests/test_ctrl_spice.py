"""Tests of the controller's netlist generator (rtl/lipsa_ctrl_synth.tcl, rtl/ctrl_spice.py).

On a copy of rtl/ in a temporary folder:
- the generated subcircuit has the controller's fixed port order (bus bits flattened, each
  sel[k] beside its selb[k]) and instantiates only the kit's cells, each with as many nodes as
  the kit's subcircuit has ports;
- every output comes straight from a flop pin, each true and complement pair (tm/tmb,
  selk/selbk) from one flop's Q and Q_N;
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
PORTS = ("clk rst_n test_en test_sel0 test_sel1 test_sel2 tm tmb "
         "sel0 selb0 sel1 selb1 sel2 selb2 sel3 selb3 sel4 selb4 sel5 selb5 vddd vss")
PAIRS = [("tm", "tmb")] + [(f"sel{k}", f"selb{k}") for k in range(6)]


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
        inst, cell, nodes = words[0], words[-1], words[1:-1]
        for pin, node in zip(kit[cell], nodes):
            driven.setdefault(node, []).append((inst, cell, pin))
    for true, comp in PAIRS:
        flops = {}
        for out, want_pin in ((true, "Q"), (comp, "Q_N")):
            flop_pins = [(i, c, p) for i, c, p in driven[out]
                         if c.startswith("sg13g2_dfrbp") and p in ("Q", "Q_N")]
            assert len(flop_pins) == 1, (out, driven[out])
            assert flop_pins[0][2] == want_pin, (out, flop_pins)
            flops[out] = flop_pins[0][0]
        assert flops[true] == flops[comp], (true, comp, flops)


def test_refuses_output_through_a_gate(built, tmp_path):
    net = json.loads((built / "build/ctrl/lipsa_ctrl.json").read_text())
    mod = net["modules"]["lipsa_ctrl"]
    sel0 = mod["ports"]["sel"]["bits"][0]
    # Put a buffer between sel[0]'s flop and the port: a slip that lets a gate drive an output.
    new_bit = max(b for n in mod["netnames"].values() for b in n["bits"] if isinstance(b, int)) + 1
    for cell in mod["cells"].values():
        for pin, bits in cell["connections"].items():
            if bits == [sel0] and cell.get("port_directions", {}).get(pin) == "output":
                cell["connections"][pin] = [new_bit]
    mod["cells"]["slip_buf"] = {"type": "sg13g2_buf_1", "port_directions": {"A": "input", "X": "output"},
                                "connections": {"A": [new_bit], "X": [sel0]}}
    mod["netnames"]["slip_net"] = {"hide_name": 0, "bits": [new_bit]}
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(net))
    r = subprocess.run(["python3", str(ROOT / "rtl/ctrl_spice.py"), str(bad), str(tmp_path / "bad.spice")],
                       capture_output=True, text=True)
    assert r.returncode == 1
    assert "output sel0 is not driven by a flop" in r.stderr
    assert not (tmp_path / "bad.spice").exists()
