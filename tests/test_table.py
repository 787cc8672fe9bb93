"""lipsa.table: the corner tables with the two-tone slopes, and the mismatch table of make mc.

tests/fixtures/twotone.tt.mc.txt is what `signoff sim signoff/lipsa.toml twotone --corner tt
--samples 2` printed (schematic, the extractor before pin_dbm): the lines make mc tees."""

import shutil

import pytest

from conftest import ROOT, run_module

FIXTURE = ROOT / "tests" / "fixtures" / "twotone.tt.mc.txt"


def _table(stdout):
    """row name -> cells, from the printed mismatch table."""
    return {name: cells for name, *cells in (line.split() for line in stdout.splitlines()[1:])}


def test_mismatch_lines_are_read(tmp_path):
    shutil.copy(FIXTURE, tmp_path)
    r = run_module("table", "--mc", str(tmp_path), "tt")
    assert r.returncode == 0, r.stderr
    rows = _table(r.stdout)
    assert rows["iip2_dbm"] == ["39.529", "39.421", "45.662", "4.41"]
    assert rows["floor_mhz"] == ["10", "10", "10", "-"]
    assert rows["imd2_450mhz_dbc"] == ["-61.571", "-70.017", "-61.462", "6.05"]


@pytest.mark.parametrize("edit", [("(sigma 4.41)", "(sigma four)"),
                                  ("iip2_dbm=39.421..45.662", "iip2_dbm=39.421...45.662"),
                                  ("twotone tt mismatch:", "twotone tt spread:"),
                                  ("twotone tt: ", "twotone ss: ")])
def test_unread_mismatch_file_fails(tmp_path, edit):
    text = FIXTURE.read_text()
    assert edit[0] in text
    (tmp_path / FIXTURE.name).write_text(text.replace(*edit))
    r = run_module("table", "--mc", str(tmp_path), "tt")
    assert r.returncode == 1
    assert "cannot read" in r.stderr or "line missing" in r.stderr


def _results(d, levels=((-28, -80.0, -90.0), (-22, -68.0, -72.0), (-16, -56.5, -54.0)),
             gain=(13.8, 13.8, 13.6), pin=True):
    (d / "sp.tt.txt").write_text("sp tt: gain_min_db=11.4, s11_max_db=-8.9\n")
    (d / "noise.tt.txt").write_text("noise tt: nf_max_db=3.9\n")
    for b, (p, i2, i3), g in zip(("twotone_low", "twotone", "twotone_high"), levels, gain):
        figs = [f"gain_db={g}"] + ([f"pin_dbm={p}"] if pin else [])
        figs += [f"iip2_dbm={p - i2:.3f}", f"imd2_50mhz_dbc={i2}", f"imd2_450mhz_dbc={i2 - 3}",
                 f"imd3_300mhz_dbc={i3}"]
        (d / f"{b}.tt.txt").write_text(f"{b} tt: {', '.join(figs)}\nrow x, met\n")


def test_slopes_follow_each_iip2_row(tmp_path):
    _results(tmp_path)
    r = run_module("table", str(tmp_path), "tt")
    assert r.returncode == 0, r.stderr
    names = [line.rsplit(None, 1)[0].strip() for line in r.stdout.splitlines()[1:]]
    rows = dict(line.rsplit(None, 1) for line in r.stdout.splitlines()[1:])
    rows = {k.strip(): v for k, v in rows.items()}
    k = names.index("twotone.iip2_dbm")
    assert names[k + 1].startswith("twotone.imd2_450mhz_slope (from twotone_low")
    k = names.index("twotone_high.iip2_dbm")
    assert names[k + 1].startswith("twotone_high.imd2_450mhz_slope (from twotone")
    # P = pin + gain + dBc; slope = dP / dpin
    assert rows["twotone.imd2_50mhz_slope (from twotone_low, ideal 2)"] == "3.00"
    assert rows["twotone.imd3_300mhz_slope (from twotone_low, ideal 3)"] == "4.00"
    assert rows["twotone_high.imd2_50mhz_slope (from twotone, ideal 2)"] == \
        f"{(6 + (-0.2) + 11.5) / 6:.2f}"
    assert rows["twotone.pin_dbm"] == "-22"


def test_slope_without_tone_level_fails(tmp_path):
    _results(tmp_path, pin=False)
    r = run_module("table", str(tmp_path), "tt")
    assert r.returncode == 1 and "slope" in r.stderr


def test_missing_bench_fails(tmp_path):
    _results(tmp_path)
    (tmp_path / "twotone_high.tt.txt").unlink()
    r = run_module("table", str(tmp_path), "tt")
    assert r.returncode == 1 and "twotone_high at tt" in r.stderr
