"""lipsa.em: electromigration arithmetic on a hand-made record, and the bench's refusals."""

import json
import subprocess

import pytest

from conftest import CASES, ROOT
from lipsa import em

RECORD = CASES / "em_record.json"
LEF = CASES / "em_tech.lef"
CURRENTS = {"blk.XMa": 1.0e-3, "blk.XMb": -0.5e-3}      # PMOS drain currents read negative


def _worst(results, where, layer):
    return max(r[0] for r in results if r[2] == where and r[1] == layer)


def test_limits_read_from_a_tech_lef():
    lim = em.read_limits(LEF)
    assert lim["Metal1"] == ("ROUTING", 1.0, 0.135)
    assert lim["Metal3"] == ("ROUTING", 2.0, 0.103)       # a comment after the figure
    assert lim["Via1"] == ("CUT", 0.4, None)
    assert "Cont" not in lim                              # no DC limit given: not a judged layer


def test_the_kits_own_figures():
    lim = em.read_limits(em.tech_lef())
    assert lim["Metal1"][1:] == (1.0, 0.135)
    assert [lim[m][1] for m in ("Metal2", "Metal3", "Metal4", "Metal5")] == [2.0] * 4
    assert (lim["TopMetal1"][1], lim["TopMetal2"][1]) == (15.0, 16.0)
    assert [lim[v][1] for v in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")] == \
        [0.4, 0.4, 0.4, 0.4, 1.4, 10.0]


def test_arithmetic_of_each_kind_of_conductor():
    res = em.evaluate(em.load_record(RECORD), CURRENTS, em.read_limits(LEF))
    # 1 mA in 0.5 um of Metal1 (1 mA/um): twice its limit
    assert _worst(res, "XMa column on Metal1 alone", "Metal1") == pytest.approx(2.0)
    # 2/3 mA shared by sheet conductance: Metal1 0.36/0.135, Metal2 0.5/0.103
    g1, g2 = 0.36 / 0.135, 0.5 / 0.103
    i = 2 / 3
    assert _worst(res, "XMa inner column, strapped", "Metal1") == pytest.approx(i * g1 / (g1 + g2) / 0.36)
    assert _worst(res, "XMa inner column, strapped", "Metal2") == pytest.approx(i * g2 / (g1 + g2) / 0.5 / 2)
    # four Via1 cuts share 1 mA: 0.25 mA a cut against 0.4 mA
    assert _worst(res, "XMa column, Via1 along it", "Via1") == pytest.approx(0.625)
    # the bus carries the difference of the magnitudes: 0.5 mA in 1 um of Metal3 (2 mA/um)
    assert _worst(res, "bus between XMa and XMb", "Metal3") == pytest.approx(0.25)


def test_figures_name_the_worst_of_each_layer():
    res, worst = em.figures(em.evaluate(em.load_record(RECORD), CURRENTS, em.read_limits(LEF)))
    assert res["em_ratio_max"] == pytest.approx(2.0)
    assert res["em_metal1"] == pytest.approx(2.0)
    assert res["em_via1"] == pytest.approx(0.625)
    assert set(res) == {"em_ratio_max", "em_metal1", "em_metal2", "em_metal3", "em_via1"}
    assert worst["Metal1"][2] == "XMa column on Metal1 alone"


def test_missing_record_is_an_error(tmp_path):
    with pytest.raises(em.EmError, match="no electromigration record"):
        em.load_record(tmp_path / "none.em.json")


def test_bench_fails_without_its_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(em, "RECORD", str(tmp_path / "none.em.json"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert em.main() == 1
    out = capsys.readouterr()
    assert "em: error: no electromigration record" in out.err
    assert "em_ratio_max" not in out.out


def test_unreadable_record_is_an_error(tmp_path):
    bad = tmp_path / "bad.em.json"
    bad.write_text(json.dumps({"conductors": [{"where": "a via", "cut": "Via1", "cuts": 0,
                                               "currents": [["blk.XMa", 1]]}]}))
    with pytest.raises(em.EmError, match="unreadable conductor"):
        em.load_record(bad)


def test_device_the_operating_point_lacks_is_an_error():
    items = em.load_record(RECORD)
    with pytest.raises(em.EmError, match="operating point lacks: blk.XMb"):
        em.evaluate(items, {"blk.XMa": 1e-3}, em.read_limits(LEF))


def test_device_that_no_conductor_carries_is_an_error():
    items = em.load_record(RECORD)
    with pytest.raises(em.EmError, match="no recorded conductor carries: blk.XMc"):
        em.evaluate(items, dict(CURRENTS, **{"blk.XMc": 1e-4}), em.read_limits(LEF))


def test_layer_without_a_limit_is_an_error():
    items = [{"where": "a wire on Metal4", "layers": [["Metal4", 1.0]], "currents": [["blk.XMa", 1]]},
             {"where": "the rest", "layers": [["Metal1", 1.0]], "currents": [["blk.XMb", 1]]}]
    with pytest.raises(em.EmError, match="Metal4 has no DC current density"):
        em.evaluate(items, CURRENTS, em.read_limits(LEF))


def test_every_mos_of_the_five_blocks_is_a_device():
    devs = em.instances()
    assert devs["cs_inv.XMn2a"] == ("xcs.xmn2a", "sg13_hv_nmos")
    assert devs["tmux.Xc2.Xls.XMpx"] == ("xmux.xc2.xls.xmpx", "sg13_hv_pmos")
    assert devs["tmux.Xc4.XMTn"] == ("xmux.xc4.xmtn", "sg13_hv_nmos")
    assert devs["tmux.Xlst.XMnb1"] == ("xmux.xlst.xmnb1", "sg13_hv_nmos")
    assert devs["bias.XMp2s"] == ("xbias.xmp2s", "sg13_hv_pmos")
    assert {d for d in devs if d.startswith("tmux.Xc") and d.endswith(".XMTp")} == \
        {f"tmux.Xc{k}.XMTp" for k in range(6)}
    assert {d.split(".")[0] for d in devs} == set(em.BLOCKS)


def test_continued_spice_lines_are_joined(tmp_path):
    deck = tmp_path / "blk.spice"
    deck.write_text("* a comment\nXa n1 n2\n+ n3 sub w=1u\n+m=2\nXb n4 sub\n")
    assert em.spice_lines(deck) == [["Xa", "n1", "n2", "n3", "sub", "w=1u", "m=2"], ["Xb", "n4", "sub"]]


def test_planted_strap_fault_applies():
    patch = CASES / "faults" / "em_mn2_strap.patch"
    assert patch.read_text().startswith("deliberate test bug")
    r = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
