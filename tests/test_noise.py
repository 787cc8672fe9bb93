"""The noise bench's NF formula against a known answer: a matched 6 dB pad at 290 K, 6.02 dB."""

import math
import re

import pytest

from conftest import ROOT, CASES, figures, run_ngspice

PAD_DB = 10 * math.log10(4)                         # a matched pad at T0: F = its loss, 4
FORMULA = re.compile(r"^let nf = .*$", re.M)


def _pad(tmp_path, **kw):
    out = run_ngspice("nf_pad.sp", tmp_path, **kw)
    got = figures("\n".join(l for l in out.splitlines() if l.startswith("nf_")))
    for name in ("nf_min_db", "nf_max_db"):
        assert name in got, f"nf_pad.sp printed no {name}"
    return got


def test_matched_pad_reads_its_loss(tmp_path):
    got = _pad(tmp_path)
    assert got["nf_min_db"] == pytest.approx(PAD_DB, abs=0.01)
    assert got["nf_max_db"] == pytest.approx(PAD_DB, abs=0.01)


def test_bench_uses_the_formula_and_source_the_pad_holds():
    bench = (ROOT / "benches" / "noise.sp").read_text()
    case = (CASES / "nf_pad.sp").read_text()
    assert FORMULA.findall(bench) == FORMULA.findall(case) != []
    src = re.findall(r"^Rs\s+src\s+port\s+50\b(.*)$", bench, re.M)
    assert src == [" noisy=0"], f"the bench's source resistor: {src}"


def test_source_at_instance_temp_reads_high(tmp_path):
    # the earlier bench: a noisy source given temp=16.85 (ngspice-45: 317 K in .noise) and
    # F = inoise^2 / (4 k T0 Rs); the pad shows its error, which the 0.01 dB bar rejects
    got = _pad(tmp_path, edits={"Rs src port 50 noisy=0": "Rs src port 50 temp=16.85",
                                "log10(1 + inoise": "log10(inoise"})
    assert got["nf_max_db"] - PAD_DB > 0.05
