"""lipsa.tester: the screen's limits, each part's verdict, the score and its misses, the draw
comparison between the two decks, the run folders as signoff writes them, and the kit check.

Every input is synthetic, written here: run logs in the form the tester decks print
('name = value' lines and 'draw PATH delvto factuo w l' lines), two-tone post logs, and a
stand-in kit mismatch file."""

import os

import pytest

from conftest import ROOT, run_module
from lipsa import tester

DEVICES = ("xmir.xmn4a", "xmir.xmp4a", "xcs.xmn2a")


def _draws(seed, zero=False):
    """Draw lines for DEVICES, different for each seed (all-zero shifts with zero)."""
    out = {}
    for i, d in enumerate(DEVICES):
        dvt = 0.0 if zero else 1e-3 * ((seed * 7 + i * 3) % 11 - 5)
        out[d] = (dvt, 1.0 + dvt / 10, 3e-5, 4.5e-7)
    return out


def _part(fig, iip2, seed=1):
    d = _draws(seed)
    return {"d_rfout": fig, "err_mv": 0.07, "shift_mv": 0.06, "rfout": 1.13, "iip2": iip2,
            "draws_t": dict(d), "draws_w": dict(d)}


# ---- limits and verdicts ------------------------------------------------------------------

def test_limits_are_median_and_robust_sigma():
    ratios = [0.598 + 0.001 * k for k in range(-10, 11)]          # 21 parts, uniform
    lo, hi, med, rs = tester.limits(ratios)
    q1, q3 = 0.598 - 0.005, 0.598 + 0.005
    assert med == pytest.approx(0.598)
    assert rs == pytest.approx((q3 - q1) / 1.349)
    assert lo == pytest.approx(med - 6 * rs) and hi == pytest.approx(med + 6 * rs)


def test_limits_ignore_an_outlier():
    ratios = [0.598 + 0.001 * k for k in range(-10, 11)] + [5.0]
    lo, hi, med, rs = tester.limits(ratios)
    assert hi < 1.0 and not (lo <= 5.0 <= hi)


@pytest.mark.parametrize("ratios", [[0.6] * 20, [0.6, 0.7, 0.8]])
def test_limits_refuse_a_population_they_cannot_stand_on(ratios):
    with pytest.raises(tester.TesterError):
        tester.limits(ratios)


@pytest.mark.parametrize("ratio, iip2, want", [
    (0.60, 30.0, (True, True, "")),
    (0.70, 18.0, (False, False, "")),
    (0.60, 21.9, (True, False, "bad accepted")),
    (0.70, 30.0, (False, True, "good rejected")),
    (0.65, 22.0, (True, True, "")),                   # on both edges: limit and bar are held
])
def test_verdict(ratio, iip2, want):
    assert tester.verdict({"d_rfout": ratio, "iip2": iip2}, 0.55, 0.65) == want


def test_score_counts_and_lists_misses():
    parts = {"s1": _part(0.60, 30), "s2": _part(0.70, 18), "s3": _part(0.60, 19),
             "s4": _part(0.70, 25), "s10": _part(0.61, 21)}
    counts, misses = tester.score(parts, 0.55, 0.65)
    assert counts == {"good accepted": 1, "bad rejected": 1, "bad accepted": 2,
                      "good rejected": 1, "below 20": 2}
    assert [(m[0], m[1]) for m in misses] == [("s3", "bad accepted"), ("s4", "good rejected"),
                                              ("s10", "bad accepted")]


def test_planted_effect():
    clean = {"d_rfout": 0.598}
    shift, accepted, moves = tester.planted_effect(clean, {"d_rfout": 0.610}, 0.59, 0.606, 0.001)
    assert shift == pytest.approx(12.0) and not accepted and moves
    shift, accepted, moves = tester.planted_effect(clean, {"d_rfout": 0.5985}, 0.59, 0.606,
                                                   0.001)
    assert shift == pytest.approx(0.5) and accepted and not moves


# ---- the draws of the two decks -------------------------------------------------------------

def test_same_draws_pass():
    assert tester.compare_draws({"s1": _part(0.6, 30, 1), "s2": _part(0.6, 30, 2)}, True) == []


def test_a_different_draw_fails():
    p = _part(0.6, 30)
    dev = DEVICES[1]
    p["draws_w"][dev] = (p["draws_w"][dev][0] + 1e-4,) + p["draws_w"][dev][1:]
    bad = tester.compare_draws({"s1": p}, True)
    assert len(bad) == 1 and dev in bad[0]


def test_a_missing_device_fails():
    p = _part(0.6, 30)
    del p["draws_t"][DEVICES[0]]
    assert tester.compare_draws({"s1": p}, True)


def test_a_mismatch_sample_without_mismatch_fails():
    p = _part(0.6, 30)
    p["draws_t"] = p["draws_w"] = _draws(1, zero=True)
    assert tester.compare_draws({"s1": p}, True)
    assert tester.compare_draws({"typ": p}, False) == []


def test_no_draws_fail():
    p = _part(0.6, 30)
    p["draws_t"] = {}
    assert tester.compare_draws({"s1": p}, True)


# ---- run folders as signoff writes them -------------------------------------------------------

@pytest.mark.parametrize("folder, part", [("tt", "typ"), ("tt_sample_3", "s3"),
                                          ("tt_mm_scale_4.0_sample_12", "s12"),
                                          ("tt_tb_inverter_0.3", "tb_inverter=0.3"),
                                          ("tt_tb_mirror_1.30", "tb_mirror=1.3"),
                                          ("tt_tb_inverter_0.25_tb_mirror_0.6",
                                           "tb_inverter=0.25,tb_mirror=0.6")])
def test_part_names(folder, part):
    assert tester.part_name(f"/x/{folder}") == part


def test_part_names_at_another_corner():
    assert tester.part_name("/x/ss_hot", "ss_hot") == "typ"
    assert tester.part_name("/x/fs_hot_sample_2", "fs_hot") == "s2"


def _write_run(root, set_name, folder, fig, iip2, seed, zero=False, skip=None, wdraws=None):
    """One part of a set: the tester run (log with the draws, post with the figures) and the
    tester_twotone run (log and post). fig is the screen's figure, d_rfout in mV."""
    draws = _draws(seed, zero)
    lines = [f"draw {d} {v[0]:g} {v[1]:g} {v[2]:g} {v[3]:g}" for d, v in draws.items()]
    t = os.path.join(root, set_name, "tester", "spec", "tester", folder)
    w = os.path.join(root, set_name, "tester_twotone", "spec", "tester_twotone", folder)
    os.makedirs(t)
    os.makedirs(w)
    figs = {"d_rfout_mv": fig, "err_mv": 0.07, "shift_mv": 0.06}
    with open(os.path.join(t, "run.log"), "w") as f:
        f.write("\n".join(lines) + "\n")
        f.write(f"op_rfout_v = {1.13 - 0.001 * iip2:g}\n")
    with open(os.path.join(t, "post.log"), "w") as f:
        f.write("".join(f"{k} = {v:g}\n" for k, v in figs.items() if k != skip))
    with open(os.path.join(w, "run.log"), "w") as f:
        f.write("\n".join(wdraws if wdraws is not None else lines) + "\n")
    with open(os.path.join(w, "post.log"), "w") as f:
        f.write(f"gain_db = 13.6\niip2_dbm = {iip2:g}\n")


def _write_plan(root, edit=None):
    """A whole synthetic plan: the clean chip and the other corners' nominal chips, the planted
    cases, the mismatch run of 20 samples, the enlarged set, the ladders and the defect set.
    edit(set, part) may return overrides."""
    edit = edit or (lambda s, p: {})
    spec = {"clean": [("tt", 2.75, 34.9, True)],
            "corner_ss_hot": [("ss_hot", 2.80, 33.0, True)],
            "corner_ff_cold": [("ff_cold", 2.47, 36.0, True)],
            "corner_sf_cold": [("sf_cold", 2.41, 31.0, True)],
            "corner_fs_hot": [("fs_hot", 9.00, 29.0, True)],         # rejected: listed
            "mirror": [("tt", 12.0, 33.3, True)],                     # leaves the limits
            "inverter": [("tt", 2.80, 31.5, True)],                   # stays inside: a miss
            "mismatch": [(f"tt_sample_{k}", 2.75 + 0.1 * ((k * 7) % 11 - 5),
                          34.5 + 0.1 * (k % 5), False) for k in range(1, 21)],
            "enlarged": [(f"tt_mm_scale_4.0_sample_{k}", 2.75 + 3.0 * (k - 5), 33.0, False)
                         for k in range(1, 11)],
            "ladder_mirror": [("tt_tb_mirror_0.7", 50.0, 30.6, True),
                              ("tt_tb_mirror_1.3", -40.0, 38.0, True)],
            "ladder_inverter": [("tt_tb_inverter_0.6", 2.9, 25.0, True),
                                ("tt_tb_inverter_0.4", 3.0, 21.0, True),
                                ("tt_tb_inverter_0.25", 3.1, 19.0, True)],
            "ladder_both": [("tt_tb_inverter_0.3_tb_mirror_0.6", 40.0, 19.5, True)]}
    for d, _ in tester.OPENS:
        spec[f"open_{d}"] = [("tt", 30.0 if d == "mn2" else 3.0, 30.0, True)]
    for set_name, parts in spec.items():
        for seed, (folder, fig, iip2, zero) in enumerate(parts, 1):
            kw = edit(set_name, folder)
            _write_run(root, set_name, folder, kw.pop("fig", fig), kw.pop("iip2", iip2),
                       seed, zero, **kw)


def test_score_of_a_whole_plan(tmp_path):
    _write_plan(tmp_path)
    r = run_module("tester", "score", "--out", str(tmp_path))
    assert r.returncode == 0, r.stdout + r.stderr
    out = r.stdout
    assert "from the 20 samples of the mismatch run" in out
    assert "V(RFOUT) at the operating point -1.00" in out
    assert "planted cases against the clean chip (d_rfout 2.750 mV, IIP2 34.90 dBm)" in out
    assert "mirror: d_rfout 12.000 mV" in out and "rejected: the screen sees it" in out
    assert "inverter: d_rfout 2.800 mV" in out and "MISS: inside the limits" in out
    assert "inverter typ: planted case inside the limits" in out       # listed with the misses
    assert "mirror typ:" not in out
    # every corner's nominal part is judged: fs_hot's leaves the limits and is a listed miss
    assert "  ss_hot: d_rfout 2.800 mV" in out and "pass; IIP2 33.00 dBm" in out
    assert "  fs_hot: d_rfout 9.000 mV" in out and "REJECTED" in out
    assert "corner_fs_hot typ: nominal part rejected at its corner" in out
    # the defect set: the Mn2 open is rejected, the others accepted and listed
    assert "open_mn2: d_rfout 30.000 mV" in out and "open_mn2 typ: defect accepted" not in out
    assert "open_mp1 typ: defect accepted" in out
    # the ladders: tb_mirror=0.7 and 1.3 are good parts rejected; tb_inverter=0.4 and 0.25 are bad
    # parts accepted (listed, exit 0)
    assert "ladder_inverter tb_inverter=0.25: bad accepted" in out
    assert "ladder_mirror tb_mirror=0.7: good rejected" in out
    assert "ladder_inverter: 3 parts: good accepted 1, bad rejected 0, bad accepted 2, " \
           "good rejected 0; under 20 dBm 1" in out


def test_a_draw_that_differs_fails_the_score(tmp_path):
    def edit(s, p):
        if s == "mismatch" and p == "tt_sample_7":
            return {"wdraws": [f"draw {d} 0.001 1.0001 3e-05 4.5e-07" for d in DEVICES]}
        return {}
    _write_plan(tmp_path, edit)
    r = run_module("tester", "score", "--out", str(tmp_path))
    assert r.returncode == 1
    assert "error: mismatch: draws differ between the decks: s7:" in r.stdout


def test_a_run_that_did_not_finish_fails_the_score(tmp_path):
    _write_plan(tmp_path, lambda s, p: {"skip": "d_rfout_mv"} if p == "tt_sample_3" else {})
    r = run_module("tester", "score", "--out", str(tmp_path))
    assert r.returncode == 1
    assert "no d_rfout_mv: the tester run did not finish" in r.stdout


def test_a_missing_set_fails_the_score(tmp_path):
    _write_plan(tmp_path)
    import shutil
    shutil.rmtree(tmp_path / "enlarged" / "tester_twotone")
    r = run_module("tester", "score", "--out", str(tmp_path))
    assert r.returncode == 1
    assert "enlarged: not run" in r.stdout


# ---- the kit's mismatch values against benches/tester_mm.spice -----------------------------

KIT_LINES = """* stand-in kit file
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_nmos_dw_mm      = 3e-9
.param sg13g2_hv_nmos_dl_mm      = 3e-9
.param sg13g2_hv_pmos_delvto_mm  = 0.0045
.param sg13g2_hv_pmos_factuo_mm  = 0.004
.param sg13g2_hv_pmos_dw_mm      = 3e-9
.param sg13g2_hv_pmos_dl_mm      = 3e-9
.param sg13g2_hv_svaricap_dw_mm  = 3e-9
"""


def _kit(tmp_path, text):
    path = tmp_path / tester.KIT_MM
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return str(tmp_path)


def test_kit_check_agrees(tmp_path):
    assert tester.kit_check(_kit(tmp_path, KIT_LINES), ROOT / tester.MM_FILE) == []


def test_kit_check_finds_a_changed_value(tmp_path):
    root = _kit(tmp_path, KIT_LINES.replace("0.0045", "0.005"))
    bad = tester.kit_check(root, ROOT / tester.MM_FILE)
    assert len(bad) == 1 and "sg13g2_hv_pmos_delvto_mm" in bad[0]


def test_kit_check_finds_no_kit(tmp_path):
    assert tester.kit_check(str(tmp_path / "nokit"), ROOT / tester.MM_FILE)


def test_the_installed_kit_agrees():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set: the kit check cannot run"
    assert tester.kit_check(pdk, ROOT / tester.MM_FILE) == []


# ---- the plan's runs: every set, both benches, never more cores than given ------------------

def test_run_plan_runs_every_set_within_its_cores(tmp_path, monkeypatch):
    import threading
    import time
    lock, now, peak, calls = threading.Lock(), [0], [0], []

    def fake_sim(cwd, bench, corner, args, out, cores):
        with lock:
            now[0] += cores
            peak[0] = max(peak[0], now[0])
            calls.append((os.path.basename(out), bench, cores, tuple(args), corner))
        time.sleep(0.02)
        with lock:
            now[0] -= cores
        return "signoff sim ...", 1 if (os.path.basename(out), bench) == ("mirror", "tester") else 0

    monkeypatch.setattr(tester, "sim", fake_sim)
    monkeypatch.setattr(tester, "make_copy", lambda dest, patch: None)
    monkeypatch.setattr(tester, "apply_patch", lambda dest, patch: None)
    failed = tester.run_plan(str(tmp_path), 3)
    assert failed == ["mirror/tester"]                       # a failed run is reported
    assert peak[0] <= 3
    assert sorted((c[0], c[1]) for c in calls) == sorted(
        (name, bench) for name, *_ in tester.PLAN for bench in tester.BENCHES)
    cores = {(c[0], c[1]): c[2] for c in calls}
    assert cores[("mismatch", "tester")] == 3 and cores[("clean", "tester")] == 1
    assert cores[("ladder_both", "tester")] == 2             # two sweep points, two cores
    corners = {(c[0], c[1]): c[4] for c in calls}
    assert corners[("corner_fs_hot", "tester")] == "fs_hot" and corners[("open_mn2", "tester")] == "tt"
