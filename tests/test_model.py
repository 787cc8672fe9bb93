"""lipsa.model: the fits recover known parameters, the model reads like its equations, and a
block run that fails or lacks a vector makes the bench fail."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT, run_module
from lipsa import model


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    """The model compiled from model/lipsa_lna.va for these tests (OpenVAF must be there)."""
    exe = shutil.which("openvaf")
    assert exe, "openvaf is not on PATH: the test cannot run"
    out = tmp_path_factory.mktemp("osdi") / "lipsa_lna.osdi"
    r = subprocess.run([exe, str(ROOT / "model" / "lipsa_lna.va"), "-o", str(out)],
                       capture_output=True, text=True)
    assert r.returncode == 0 and out.exists(), r.stdout + r.stderr
    return out


def _run(case, workdir, osdi, edits=None):
    text = (CASES / case).read_text()
    for old, new in (edits or {}).items():
        assert old in text
        text = text.replace(old, new)
    model.OSDI = str(osdi)
    return model.ngspice(str(workdir), case[:-3], text, model=True)


def test_pole_fit_recovers_a_known_path():
    f = np.linspace(50e6, 880e6, 84)
    y = 0.0282 / (1 + 1j * f / 0.97e9)
    g1, fp, err = model.fit_pole(f, y)
    assert g1 == pytest.approx(0.0282, rel=1e-9)
    assert fp == pytest.approx(0.97e9, rel=1e-9)
    assert err < 1e-9


def test_pole_fit_refuses_a_path_with_phase_lead():
    f = np.linspace(50e6, 880e6, 84)
    with pytest.raises(model.ModelError):
        model.fit_pole(f, 0.03 * (1 + 1j * f / 1e9))


def test_polynomial_fit_recovers_the_taylor_terms():
    x = np.arange(-0.05, 0.05001, 0.0025)
    i = 1e-3 + 0.0282 * x - 0.006 * x ** 2 - 0.026 * x ** 3 + 0.4 * x ** 4 - 2 * x ** 5
    g1, g2, g3 = model.fit_poly(x, i)
    assert (g1, g2, g3) == pytest.approx((0.0282, -0.006, -0.026), rel=1e-6)


def test_synthetic_block_run_gives_back_its_parameters(tmp_path, osdi):
    # the model itself as a block with known g1, g2, g3 and pole, read and fitted as the bench
    # reads and fits the CG block run
    _run("model_block.sp", tmp_path, osdi)
    a = model.table(str(tmp_path), "blk_ac.txt", 4)
    g1, fp, err = model.fit_pole(a[:, 0], a[:, 3] + 1j * a[:, 4])
    assert g1 == pytest.approx(0.0282, rel=1e-4)
    assert fp == pytest.approx(0.97e9, rel=1e-4)
    d = model.table(str(tmp_path), "blk_dc.txt", 1)
    assert model.fit_poly(d[:, 0], d[:, 1]) == pytest.approx((0.0282, -0.006, -0.026), rel=1e-4)


def test_model_admittances_follow_its_equations(tmp_path, osdi):
    # Y11 = gin + j w cin + 1/rf and Y21 = sum of g1 / (1 + j f / fp) - 1/rf, at 200 MHz
    p = dict(rf=1100.0, gin=0.014, cin=2.1e-12, gout=0.0023, cout=0.22e-12, g1_cg=0.028,
             fp_cg=0.97e9, g1_cs=0.086, fp_cs=21e9)
    text = (f"Lipsa test: model admittances\n{model.model_card(p)}\nNlna in out 0 lna\n"
            "Vin in 0 dc 0 ac 1\nVout out 0 dc 0 ac 0\n.control\nset num_threads=1\n"
            "ac lin 1 200e6 200e6\nlet y11 = -i(vin)\nlet y21 = -i(vout)\n"
            "let a = real(y11)\nlet b = imag(y11)\nlet c = real(y21)\nlet d = imag(y21)\n"
            "echo \"y11r = $&a\"\necho \"y11i = $&b\"\necho \"y21r = $&c\"\necho \"y21i = $&d\"\n"
            "echo \"RUN_DONE\"\n.endc\n.end\n")
    model.OSDI = str(osdi)
    out = model.ngspice(str(tmp_path), "model_y", text, model=True)
    got = model.echoed(out, ["y11r", "y11i", "y21r", "y21i"], "test")
    f, w = 200e6, 2 * math.pi * 200e6
    y11 = p["gin"] + 1j * w * p["cin"] + 1 / p["rf"]
    y21 = (p["g1_cg"] / (1 + 1j * f / p["fp_cg"]) + p["g1_cs"] / (1 + 1j * f / p["fp_cs"])
           - 1 / p["rf"])
    assert got["y11r"] + 1j * got["y11i"] == pytest.approx(y11, rel=1e-5)
    assert got["y21r"] + 1j * got["y21i"] == pytest.approx(y21, rel=1e-5)


def test_failed_block_run_raises(tmp_path, osdi):
    with pytest.raises(model.ModelError, match="run failed"):
        _run("model_fail.sp", tmp_path, osdi)


def test_missing_vector_makes_the_fit_fail(tmp_path, osdi):
    with pytest.raises(model.ModelError):
        _run("model_novector.sp", tmp_path, osdi)       # ngspice prints the wrdata error
    with pytest.raises(model.ModelError, match="was not written"):
        model.table(str(tmp_path), "blk_ac.txt", 4)


def test_missing_figure_is_an_error():
    with pytest.raises(model.ModelError, match="printed no"):
        model.echoed("vin_op_v = 1.3\n", ["vin_op_v", "vout_op_v"], "core")


def test_bench_without_its_netlist_exits_1(tmp_path):
    r = run_module("model", signoff_dir=tmp_path)
    assert r.returncode == 1
    assert "model: error" in r.stderr
