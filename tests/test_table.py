"""lipsa.table: the corner tables with the two-tone slopes and the extension corners, the
crossings table, and the mismatch table of make mc.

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


EXT_CONFIG = """
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddd = 1.08}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.0
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddd = 1.08}
"""


def _corner_results(d, corner, gain=12.6):
    """Every bench of make corners at one corner, as signoff sim prints it (figures made up)."""
    (d / f"sp.{corner}.txt").write_text(f"sp {corner}: gain_min_db={gain}, s11_max_db=-9.4\n")
    (d / f"noise.{corner}.txt").write_text(f"noise {corner}: nf_max_db=3.1\n")
    for b, p in (("twotone_low", -28), ("twotone", -22), ("twotone_high", -16)):
        (d / f"{b}.{corner}.txt").write_text(
            f"{b} {corner}: gain_db=13.5, pin_dbm={p}, iip2_dbm=35.0, imd2_50mhz_dbc={p - 57},"
            f" imd2_450mhz_dbc={p - 58}, imd3_300mhz_dbc={2 * p - 10}\n")
    (d / f"stab.{corner}.txt").write_text(f"stab {corner}: mu_min=1.06\n")
    (d / f"poles.{corner}.txt").write_text(f"poles {corner}: pole_ratio=0.85\n")


def test_extension_corners_follow_the_locked_ones(tmp_path):
    cfg = tmp_path / "ext.toml"
    cfg.write_text(EXT_CONFIG)
    for c in ("tt", "ss_hot", "ss_cold"):
        _corner_results(tmp_path, c, gain={"ss_cold": 11.9}.get(c, 12.6))
    r = run_module("table", str(tmp_path), "tt", "ss_hot", "--ext", str(cfg), "ss_cold")
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert lines[0].split() == ["figure", "(extracted", "core)", "tt", "ss_hot", "ss_cold*"]
    gain = next(line.split() for line in lines if line.startswith("sp.gain_min_db"))
    assert gain == ["sp.gain_min_db", "12.6", "12.6", "11.9"]
    slope = next(line for line in lines if line.startswith("twotone.imd2_50mhz_slope"))
    assert slope.split()[-3:] == ["2.00", "2.00", "2.00"]     # every corner, the extension's too
    assert lines[-1] == (f"* outside the locked set ({cfg}): ss_cold ss, res/cap/hbt wcs/wcs/wcs,"
                         " 3.0 V, -40 C, VDDD 1.08 V")


def test_extension_corner_missing_or_unknown_fails(tmp_path):
    cfg = tmp_path / "ext.toml"
    cfg.write_text(EXT_CONFIG)
    for c in ("tt", "ss_cold"):
        _corner_results(tmp_path, c)
    (tmp_path / "stab.ss_cold.txt").unlink()
    r = run_module("table", str(tmp_path), "tt", "--ext", str(cfg), "ss_cold")
    assert r.returncode == 1 and "stab at ss_cold" in r.stderr
    r = run_module("table", str(tmp_path), "tt", "--ext", str(cfg), "sf_hot")
    assert r.returncode == 1 and "no [[corner]] sf_hot" in r.stderr


def _op_lines(corner, margins):
    """op's four points at one corner, as signoff prints a bench with an `at` sweep."""
    points = ((-40, 3.0), (-40, 3.6), (105, 3.0), (105, 3.6))
    return "".join(f"op {corner} temp={t} vdd={v}: sat_margin_min_mv={m}, bias_err_max_pct=2.5\n"
                   for (t, v), m in zip(points, margins))


def _crossings(d, mon_missed=False):
    d.joinpath("ext.toml").write_text(EXT_CONFIG)
    for c in ("ss_cold", "ff_hot"):
        d.joinpath(f"sp.{c}.txt").write_text(
            f"sp {c}: gain_min_db=11.1, s11_max_db=-9.3\n"
            f"row gain, met on the schematic: 11.1 dB (at least 10) at {c}\n")
        d.joinpath(f"ctrl_gates.{c}.txt").write_text(f"ctrl_gates {c}: mismatches=0, midrail=0\n")
    d.joinpath("op.ss_cold.txt").write_text(
        _op_lines("ss_cold", (198.7, 224.1, 107.9, 211.5))
        + "row headroom, met on the schematic: 107.9 mV (at least 50) at ss_cold temp=105 vdd=3.0;"
          " 4 values from 107.9 to 224.1\n")
    d.joinpath("op.ff_hot.txt").write_text(_op_lines("ff_hot", (137.3, 156.4, 121.8, 141.4)))
    d.joinpath("mon.ss_cold.txt").write_text(
        "mon ss_cold: err_mv=2.5\n" if mon_missed else "mon ss_cold: err_mv=0.015\n")
    if mon_missed:
        d.joinpath("mon.ss_cold.txt").write_text(
            "mon ss_cold: err_mv=2.5\n"
            "row monitor, missed on the schematic: 2.5 mV (at most 2) at ss_cold\n")
    return ["sp=ss_cold,ff_hot", "op=ss_cold,ff_hot", "ctrl_gates=ss_cold,ff_hot", "mon=ss_cold"]


def _columns(stdout):
    """row name -> cells, from a crossings table (row names hold no spaces but the last)."""
    out = {}
    for line in stdout.splitlines():
        if line.startswith("locked rows (signoff)"):
            out["locked rows (signoff)"] = line.split()[3:]
        elif line.startswith("res/cap/hbt"):
            out["res/cap/hbt"] = line.split()[1:]
        else:
            head, *cells = line.split()
            out[head] = cells
    return out


def test_crossings_take_each_crossings_own_op_point(tmp_path):
    plan = _crossings(tmp_path)
    r = run_module("table", "--crossings", str(tmp_path), str(tmp_path / "ext.toml"), *plan)
    assert r.returncode == 0, r.stderr
    cols = _columns(r.stdout.replace("not run", "not_run"))
    assert cols["crossing"] == ["ss_cold", "ff_hot"]
    assert cols["res/cap/hbt"] == ["wcs/wcs/wcs", "bcs/bcs/bcs"]
    assert cols["vdd"][1:] == ["3.0", "3.0"] and cols["temp"][1:] == ["-40", "105"]
    assert cols["op.sat_margin_min_mv"] == ["198.7", "121.8"]       # -40 C 3.0 V; 105 C 3.0 V
    assert cols["mon.err_mv"] == ["0.015", "not_run"]
    assert cols["ctrl_gates.mismatches"] == ["0", "0"]
    assert cols["locked rows (signoff)"] == ["met", "met"]


def test_crossing_with_a_missed_row_names_it(tmp_path):
    plan = _crossings(tmp_path, mon_missed=True)
    r = run_module("table", "--crossings", str(tmp_path), str(tmp_path / "ext.toml"), *plan)
    assert r.returncode == 0, r.stderr
    assert _columns(r.stdout.replace("not run", "not_run"))["locked rows (signoff)"] == \
        ["monitor", "met"]


@pytest.mark.parametrize("damage", ["no op point", "no mon file", "unknown corner", "no rows"])
def test_crossings_missing_run_fails(tmp_path, damage):
    plan = _crossings(tmp_path)
    if damage == "no op point":
        text = (tmp_path / "op.ff_hot.txt").read_text()
        (tmp_path / "op.ff_hot.txt").write_text(
            "".join(x for x in text.splitlines(True) if "temp=105 vdd=3.0" not in x))
    elif damage == "no mon file":
        (tmp_path / "mon.ss_cold.txt").unlink()
    elif damage == "unknown corner":
        plan.append("sp=sf_hot")
    else:
        (tmp_path / "sp.ff_hot.txt").write_text("sp ff_hot: gain_min_db=11.1, s11_max_db=-9.3\n")
    r = run_module("table", "--crossings", str(tmp_path), str(tmp_path / "ext.toml"), *plan)
    assert r.returncode == 1
    assert {"no op point": "op at ff_hot (its own point)", "no mon file": "mon at ss_cold",
            "unknown corner": "no [[corner]] sf_hot",
            "no rows": "row verdicts at ff_hot"}[damage] in r.stderr
