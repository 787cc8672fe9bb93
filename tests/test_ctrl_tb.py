"""Tests of the controller's Icarus bench itself (rtl/lipsa_ctrl_tb.sv via `make ctrl-tb`).

Each test works on a copy of rtl/ in a temporary folder, so the product is never touched:
- the clean RTL passes (failures = 0, unknown_outputs = 0);
- the planted bug tests/cases/faults/ctrl_short_gap.patch (a one-cycle break-before-make gap)
  applies to the RTL as it stands, without fuzz, and makes the bench report failures > 0;
- an output left unknown after reset (tmb, or one selb bit) is counted in unknown_outputs;
- a bench that cannot run (RTL missing) exits non-zero and prints no figures.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "cases" / "faults" / "ctrl_short_gap.patch"


def _need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not installed: the controller bench cannot run")


def _copy(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    return tmp_path


def _run_bench(work):
    _need("iverilog")
    _need("vvp")
    _need("make")
    return subprocess.run(["make", "-s", "-f", "rtl/ctrl.mk", "ctrl-tb"], cwd=work,
                          capture_output=True, text=True, timeout=600)


def _figures(stdout):
    figs = {}
    for line in stdout.splitlines():
        m = re.fullmatch(r"(failures|unknown_outputs) = (\d+)", line.strip())
        if m:
            assert m.group(1) not in figs, f"{m.group(1)} printed twice"
            figs[m.group(1)] = int(m.group(2))
    return figs


def test_clean_rtl_passes(tmp_path):
    r = _run_bench(_copy(tmp_path))
    assert r.returncode == 0, r.stderr
    figs = _figures(r.stdout)
    assert figs == {"failures": 0, "unknown_outputs": 0}, r.stdout


def test_planted_short_gap_fails(tmp_path):
    text = FAULT.read_text()
    assert "deliberate test bug" in text.splitlines()[0]
    work = _copy(tmp_path)
    p = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(FAULT)], cwd=work,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    r = _run_bench(work)
    assert r.returncode == 0, r.stderr          # the bench ran ...
    figs = _figures(r.stdout)
    assert set(figs) == {"failures", "unknown_outputs"}, r.stdout
    assert figs["failures"] > 0, r.stdout       # ... and caught the short gap


@pytest.mark.parametrize("old, new", [
    ("tmb  <= 1'b1;", "tmb  <= 1'bx;"),             # the complement of tm
    ("selb <= '1;", "selb <= 6'bz11111;"),          # one complement of the six
])
def test_unknown_output_is_counted(tmp_path, old, new):
    work = _copy(tmp_path)
    rtl = work / "rtl" / "lipsa_ctrl.sv"
    text = rtl.read_text()
    assert text.count(old) == 1, old
    rtl.write_text(text.replace(old, new))          # that output unknown in reset
    r = _run_bench(work)
    assert r.returncode == 0, r.stderr
    figs = _figures(r.stdout)
    assert set(figs) == {"failures", "unknown_outputs"}, r.stdout
    assert figs["unknown_outputs"] > 0, r.stdout


def test_bench_that_cannot_run_exits_nonzero(tmp_path):
    work = _copy(tmp_path)
    (work / "rtl" / "lipsa_ctrl.sv").unlink()
    r = _run_bench(work)
    assert r.returncode != 0
    assert _figures(r.stdout) == {}
