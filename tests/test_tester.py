"""lipsa.tester: the readings from the channels, each reading's limits and verdict, the part's
verdict, the score and its misses, the draw comparison between the decks, the run folders as
signoff writes them (op, two-tone and transient), the
figures it must refuse, the plan's runs and the kit check.

Every input is synthetic, written here: run logs in the form the tester decks print ('name =
value' lines and 'draw PATH delvto factuo w l' lines), two-tone post logs, the transient's mon.raw
on benches/mon_body.spice's schedule, and a stand-in kit mismatch file."""

import os
import re

import numpy as np
import pytest

from conftest import ROOT, run_module, write_raw
from lipsa import mon, tester

DEVICES = ("xmir.xmn4a", "xmir.xmp4a", "xcs.xmn2a")
# a balanced part's levels on the six channels (V), about the typical chip's
BASE = {0: 0.5533, 1: 0.5463, 2: 2.3746, 3: 2.3811, 4: 1.1314, 5: 1.1286}


def _volts(n=0.0, p=0.0, d=0.0):
    """Channel levels that give the readings n_mv, p_mv and d_rfout_mv offset from BASE by n, p
    and d mV."""
    v = dict(BASE)
    v[0] += 1e-3 * n
    v[2] += 1e-3 * p
    v[4] += 1e-3 * d
    return v


def _draws(seed, zero=False):
    """Draw lines for DEVICES, different for each seed (all-zero shifts with zero)."""
    out = {}
    for i, d in enumerate(DEVICES):
        dvt = 0.0 if zero else 1e-3 * ((seed * 7 + i * 3) % 11 - 5)
        out[d] = (dvt, 1.0 + dvt / 10, 3e-5, 4.5e-7)
    return out


def _part(iip2, n=0.0, p=0.0, d=0.0, seed=1):
    draws = _draws(seed)
    v = _volts(n, p, d)
    return {"volts": v, "readings": tester.readings(v), "iip2": iip2, "rfout": v[4],
            "draws": {tester.OP: dict(draws), tester.TWOTONE: dict(draws)}}


# ---- the readings --------------------------------------------------------------------------

def test_readings_from_the_channels():
    r = tester.readings(_volts(n=-2.0, p=3.0, d=5.0))
    assert r["n_mv"] == pytest.approx(1e3 * (BASE[0] - BASE[1]) - 2.0)
    assert r["p_mv"] == pytest.approx(1e3 * (BASE[2] - BASE[3]) + 3.0)
    assert r["d_rfout_mv"] == pytest.approx(1e3 * (BASE[4] - BASE[5]) + 5.0)
    assert r["ratio_pct"] == pytest.approx(100 * (tester.G_P * r["p_mv"] + tester.G_N * r["n_mv"])
                                           * 1e-3)


def test_the_ratio_weights_are_the_transient_programs():
    # lipsa.mon forms the transient's ratio_pct with its own G_N, G_P: the same circuit constants
    assert (tester.G_N, tester.G_P) == (mon.G_N, mon.G_P)


def test_ratio_follows_the_branch_currents():
    # the NMOS branch 1% up reads n = -0.01/G_N V; the PMOS branch 1% up reads p = +0.01/G_P V:
    # the ratio I_p/I_n moves by -1% and +1%
    assert tester.ratio_pct(-10.0 / tester.G_N, 0.0) == pytest.approx(-1.0)
    assert tester.ratio_pct(0.0, 10.0 / tester.G_P) == pytest.approx(1.0)
    assert tester.ratio_pct(-10.0 / tester.G_N, 10.0 / tester.G_P) == pytest.approx(0.0)


# ---- limits and verdicts ------------------------------------------------------------------

def test_limits_are_median_and_robust_sigma():
    vals = [0.598 + 0.001 * k for k in range(-10, 11)]          # 21 parts, uniform
    lo, hi, med, rs = tester.limits(vals)
    q1, q3 = 0.598 - 0.005, 0.598 + 0.005
    assert med == pytest.approx(0.598)
    assert rs == pytest.approx((q3 - q1) / 1.349)
    assert lo == pytest.approx(med - 6 * rs) and hi == pytest.approx(med + 6 * rs)


def test_limits_ignore_an_outlier():
    vals = [0.598 + 0.001 * k for k in range(-10, 11)] + [5.0]
    lo, hi, med, rs = tester.limits(vals)
    assert hi < 1.0 and not (lo <= 5.0 <= hi)


@pytest.mark.parametrize("vals", [[0.6] * 20, [0.6, 0.7, 0.8]])
def test_limits_refuse_a_population_they_cannot_stand_on(vals):
    with pytest.raises(tester.TesterError):
        tester.limits(vals)


def _pop():
    """20 parts with independent spreads on n, p and d: each reading has its own limits."""
    return {f"s{k}": _part(30.0, n=0.5 * ((k * 7) % 11 - 5), p=0.4 * ((k * 3) % 7 - 3),
                           d=1.0 * ((k * 5) % 9 - 4), seed=k) for k in range(1, 21)}


def test_each_reading_has_its_own_limits():
    lims = tester.all_limits(_pop())
    assert set(lims) == set(tester.READINGS)
    rs = {r: lims[r][3] for r in lims}
    assert len({round(v, 6) for v in rs.values()}) == 4


def test_all_limits_refuse_a_reading_without_spread():
    pop = {f"s{k}": _part(30.0, n=0.5 * k, p=0.4 * k, seed=k) for k in range(1, 21)}
    with pytest.raises(tester.TesterError, match="d_rfout_mv"):
        tester.all_limits(pop)


@pytest.mark.parametrize("shift, rejected_by", [
    ({}, set()),
    ({"n": 40.0}, {"n_mv", "ratio_pct"}),
    ({"p": 40.0}, {"p_mv", "ratio_pct"}),
    ({"d": 60.0}, {"d_rfout_mv"}),
    # both branches up by the same fraction: each branch leaves its limits, the ratio holds
    ({"n": -150.0 / tester.G_N, "p": 150.0 / tester.G_P}, {"n_mv", "p_mv"}),
])
def test_each_reading_judged_and_the_part_on_all(shift, rejected_by):
    lims = tester.all_limits(_pop())
    part = _part(30.0, **shift)
    each, accepted = tester.judge(part["readings"], lims)
    assert {r for r, (inside, _) in each.items() if not inside} == rejected_by
    assert accepted == (not rejected_by)


def test_judge_gives_the_distance_in_robust_sigmas():
    lims = {r: (-6.0, 6.0, 0.0, 1.0) for r in tester.READINGS}
    each, accepted = tester.judge({"n_mv": 6.0, "p_mv": -6.0, "ratio_pct": 2.5,
                                   "d_rfout_mv": 6.01}, lims)
    assert each["n_mv"] == (True, 6.0) and each["p_mv"] == (True, -6.0)   # on the edge: inside
    assert each["ratio_pct"] == (True, 2.5)
    assert each["d_rfout_mv"][0] is False and not accepted


@pytest.mark.parametrize("d, iip2, want", [
    (0.0, 30.0, (True, True, "")),
    (60.0, 18.0, (False, False, "")),
    (0.0, 21.9, (True, False, "bad accepted")),
    (60.0, 30.0, (False, True, "good rejected")),
    (0.0, 22.0, (True, True, "")),                   # on the bar: good
])
def test_verdict(d, iip2, want):
    assert tester.verdict(_part(iip2, d=d), tester.all_limits(_pop())) == want


def test_score_counts_and_lists_misses():
    lims = tester.all_limits(_pop())
    parts = {"s1": _part(30), "s2": _part(18, d=60), "s3": _part(19), "s4": _part(25, n=40),
             "s10": _part(21)}
    counts, misses = tester.score(parts, lims)
    assert counts == {"good accepted": 1, "bad rejected": 1, "bad accepted": 2,
                      "good rejected": 1, "below 20": 2}
    assert misses == [("s3", "bad accepted"), ("s4", "good rejected"), ("s10", "bad accepted")]


# ---- the draws of the decks -------------------------------------------------------------------

def test_same_draws_pass():
    assert tester.compare_draws({"s1": _part(30, seed=1), "s2": _part(30, seed=2)}, True) == []


def test_three_decks_compared():
    p = _part(30)
    p["draws"][tester.TRAN] = dict(p["draws"][tester.OP])
    assert tester.compare_draws({"typ": p}, True) == []
    dev = DEVICES[2]
    p["draws"][tester.TRAN][dev] = (0.0,) + p["draws"][tester.TRAN][dev][1:]
    bad = tester.compare_draws({"typ": p}, True)
    assert len(bad) == 2 and all(dev in b and f"in {tester.TRAN}," in b for b in bad)


def test_a_different_draw_fails():
    p = _part(30)
    dev = DEVICES[1]
    w = p["draws"][tester.TWOTONE]
    w[dev] = (w[dev][0] + 1e-4,) + w[dev][1:]
    bad = tester.compare_draws({"s1": p}, True)
    assert len(bad) == 1 and dev in bad[0]


def test_a_missing_device_fails():
    p = _part(30)
    del p["draws"][tester.OP][DEVICES[0]]
    assert tester.compare_draws({"s1": p}, True)


def test_a_mismatch_sample_without_mismatch_fails():
    p = _part(30)
    p["draws"] = {tester.OP: _draws(1, zero=True), tester.TWOTONE: _draws(1, zero=True)}
    assert tester.compare_draws({"s1": p}, True)
    assert tester.compare_draws({"typ": p}, False) == []


def test_no_draws_fail():
    p = _part(30)
    p["draws"][tester.OP] = {}
    assert tester.compare_draws({"s1": p}, True)
    p = _part(30)
    del p["draws"][tester.TWOTONE]                  # one deck alone is compared with nothing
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


def _mon_raw(path, volts, settle_mv=0.05):
    """A mon.raw of the transient program on mon_body's schedule: TMON steps to each slot's
    channel level (less settle_mv) after its selection and is discharged after the reading; the
    nodes and bias lines hold still."""
    s = mon.schedule()
    ten, tpre, tslot, tread = (s[k] for k in ("ten", "tpre", "tslot", "tread"))
    t = np.arange(0.0, ten + tpre + 5 * tslot + tread + 20e-9 + mon.DT / 2, mon.DT)
    tm = np.zeros_like(t)
    for slot, code in enumerate(mon.SLOTS):
        ts = ten + tpre + slot * tslot
        on = (t >= ts + 0.2e-6) & (t < ts + tread + 0.3e-6)
        tm = np.where(on, volts[code] - 1e-3 * settle_mv, tm)
    names = ["time", "v(tmon)"] + [f"v({n})" for n in mon.NODE.values()] + \
            [f"v({n})" for n in mon.LINES.values()]
    names = list(dict.fromkeys(names))
    level = {f"v({mon.NODE[mon.CHANNELS[k]]})": volts[k] for k in mon.CHANNELS}
    cols = [t, tm] + [np.full_like(t, level.get(n, 1.0)) for n in names[2:]]
    write_raw(path, names, cols)


def _write_run(root, set_name, folder, volts, iip2, seed, zero=False, skip=None, wdraws=None,
               benches=tester.SCREEN_BENCHES, tran=None, stop=None, gmid=None):
    """One part of a set: the op run (log with the draws, the nodes, the readings, gm/Id), the
    two-tone run (log with the draws, post with IIP2) and, where benches hold it, the transient
    (log with the draws and MON_DONE, mon.raw; tran: its channel levels, BASE's by default;
    stop: the run stopped with 'timestep too small').
    skip: a figure left out of the op's log."""
    draws = _draws(seed, zero)
    lines = [f"draw {d} {v[0]:g} {v[1]:g} {v[2]:g} {v[3]:g}" for d, v in draws.items()]

    def folder_of(bench, tag=None):
        path = os.path.join(root, set_name, tag or bench, "spec", bench, folder)
        os.makedirs(path)
        return path

    o = folder_of(tester.OP)
    figs = {"op_rfout_v": volts[4], "gmid_mn5": (gmid or (tester.G_N, tester.G_P))[0],
            "gmid_mp5": (gmid or (tester.G_N, tester.G_P))[1]}
    figs.update({f"node_{k}_v": v for k, v in volts.items()})
    figs.update({f"read_{k}_v": v for k, v in volts.items()})
    with open(os.path.join(o, "run.log"), "w") as f:
        f.write("\n".join(lines) + "\n")
        f.write("".join(f"{k} = {v:.10e}\n" for k, v in figs.items() if k != skip))
        f.write("TESTER_OP_DONE\n")
    w = folder_of(tester.TWOTONE)
    with open(os.path.join(w, "run.log"), "w") as f:
        f.write("\n".join(wdraws if wdraws is not None else lines) + "\n")
    with open(os.path.join(w, "post.log"), "w") as f:
        f.write(f"gain_db = 13.6\niip2_dbm = {iip2:g}\n")
    if tester.TRAN in benches:
        t = folder_of(tester.TRAN)
        with open(os.path.join(t, "run.log"), "w") as f:
            f.write("\n".join(lines) + "\n")
            if stop:
                f.write("doAnalyses: TRAN:  Timestep too small; time = 1.35846e-05, timestep = "
                        "6.25e-21: trouble with node \"xdut.xcore.tmhb\"\n")
            else:
                f.write("MON_DONE\n")
                _mon_raw(os.path.join(t, "mon.raw"), tran or volts)


def _plan_spec():
    """set -> [(folder, volts, iip2, nominal)] of a whole synthetic plan."""
    nom = "tt"
    spec = {"clean": [(nom, _volts(), 34.9, True)],
            "corner_ss_hot": [("ss_hot", _volts(n=0.5), 33.0, True)],
            "corner_ff_cold": [("ff_cold", _volts(p=-0.4), 36.0, True)],
            "corner_sf_cold": [("sf_cold", _volts(d=-1.0), 31.0, True)],
            "corner_fs_hot": [("fs_hot", _volts(p=30.0), 29.0, True)],    # rejected: listed
            "mirror": [(nom, _volts(n=40.0), 33.3, True)],                 # leaves the limits
            "inverter": [(nom, _volts(d=2.0), 31.5, True)],                # stays inside: a miss
            "mismatch": [(f"tt_sample_{k}", _volts(n=0.5 * ((k * 7) % 11 - 5),
                                                   p=0.4 * ((k * 3) % 7 - 3),
                                                   d=1.0 * ((k * 5) % 9 - 4)),
                          34.5 + 0.1 * (k % 5), False) for k in range(1, 21)],
            "enlarged": [(f"tt_mm_scale_4.0_sample_{k}", _volts(d=6.0 * (k - 5)), 33.0, False)
                         for k in range(1, 11)],
            "ladder_mirror": [("tt_tb_mirror_0.7", _volts(n=80.0), 30.6, True),
                              ("tt_tb_mirror_1.3", _volts(n=-80.0), 38.0, True)],
            "ladder_inverter": [("tt_tb_inverter_0.6", _volts(d=3.0), 25.0, True),
                                ("tt_tb_inverter_0.4", _volts(d=4.0), 21.0, True),
                                ("tt_tb_inverter_0.25", _volts(d=5.0), 19.0, True)],
            "ladder_both": [("tt_tb_inverter_0.3_tb_mirror_0.5", _volts(n=60, d=40), 19.5,
                             True)]}
    for d, _ in tester.OPENS:
        spec[f"open_{d}"] = [(nom, _volts(d=60.0) if d == "mn2" else _volts(d=0.5), 30.0, True)]
    return spec


def _write_plan(root, edit=None):
    """A whole synthetic plan. edit(set, folder) may return overrides of _write_run's keywords."""
    edit = edit or (lambda s, p: {})
    for set_name, parts in _plan_spec().items():
        for seed, (folder, volts, iip2, zero) in enumerate(parts, 1):
            kw = {"benches": tester.SET_BENCHES[set_name]}
            kw.update(edit(set_name, folder))
            _write_run(root, set_name, folder, kw.pop("volts", volts), kw.pop("iip2", iip2),
                       seed, zero, **kw)


def test_score_of_a_whole_plan(tmp_path):
    _write_plan(tmp_path)
    r = run_module("tester", "score", "--out", str(tmp_path))
    assert r.returncode == 0, r.stdout + r.stderr
    out = r.stdout
    assert "from the 20 samples of the mismatch run" in out
    for reading in tester.READINGS:
        assert f"  {reading:11} " in out                       # its own limits and correlation
    # every corner's nominal part is judged: fs_hot's p leaves its limits and is a listed miss
    assert "  ss_hot  op: n  +" in out and "pass; IIP2 33.00 dBm" in out
    assert "  fs_hot  op:" in out and "REJECTED; IIP2 29.00 dBm" in out
    assert "corner_fs_hot typ: nominal part rejected at its corner" in out
    # the transient against the op: the synthetic transient reads 50 uV low on every channel,
    # so every reading agrees within 0.0 uV and the verdicts are the op's
    assert "  tt        -50.0   -50.0   -50.0   -50.0   -50.0   -50.0 |" in out
    assert "the transient's verdict differs" not in out
    # planted cases and the defect set, each reading in robust sigmas and the verdict
    assert "  mirror    IIP2  33.30 dBm; n " in out and "rejected" in out
    assert "inverter typ: planted case inside the limits" in out
    assert "open_mn2 typ: defect accepted" not in out
    assert "open_mp1 typ: defect accepted" in out
    # the ladders: tb_mirror=0.7 and 1.3 are good parts rejected; tb_inverter=0.4 and 0.25 are bad
    # parts accepted (listed, exit 0); the part under 20 dBm of both ladders is rejected
    assert "ladder_inverter tb_inverter=0.25: bad accepted" in out
    assert "ladder_mirror tb_mirror=0.7: good rejected" in out
    assert "ladder_inverter: 3 parts: good accepted 1, bad rejected 0, bad accepted 2, " \
           "good rejected 0; under 20 dBm 1" in out
    assert "ladder_both: 1 parts: good accepted 0, bad rejected 1" in out


def test_a_transient_verdict_that_differs_is_a_miss(tmp_path):
    _write_plan(tmp_path, lambda s, p: {"tran": _volts(d=200.0)} if s == "corner_ss_hot" else {})
    r = run_module("tester", "score", "--out", str(tmp_path))
    assert r.returncode == 0, r.stdout + r.stderr
    assert "corner_ss_hot typ: the transient's verdict differs from the op's" in r.stdout


def test_a_transient_that_stopped_fails_and_names_its_stop(tmp_path):
    _write_plan(tmp_path, lambda s, p: {"stop": True} if s == "clean" else {})
    r = run_module("tester", "score", "--out", str(tmp_path))
    assert r.returncode == 1
    assert "the transient did not finish: stopped at 13.585 us ('timestep too small', node " \
           "xdut.xcore.tmhb)" in r.stdout


def test_transient_channels_that_differ_from_the_screens_fail(tmp_path, monkeypatch):
    _write_run(str(tmp_path), "clean", "tt", _volts(), 34.9, 1, zero=True,
               benches=tester.CORNER_BENCHES)
    monkeypatch.setattr(tester, "CHANNELS", {**tester.CHANNELS, 1: "vcn"})
    with pytest.raises(tester.TesterError, match="channels"):
        tester.read_set(os.path.join(tmp_path, "clean"), "tt", tester.CORNER_BENCHES)


def test_a_draw_that_differs_fails_the_score(tmp_path):
    def edit(s, p):
        if s == "mismatch" and p == "tt_sample_7":
            return {"wdraws": [f"draw {d} 0.001 1.0001 3e-05 4.5e-07" for d in DEVICES]}
        return {}
    _write_plan(tmp_path, edit)
    r = run_module("tester", "score", "--out", str(tmp_path))
    assert r.returncode == 1
    assert "error: mismatch: draws differ between the decks: s7:" in r.stdout


@pytest.mark.parametrize("skip", ["read_3_v", "node_5_v", "gmid_mp5"])
def test_a_missing_figure_fails_the_score(tmp_path, skip):
    _write_plan(tmp_path, lambda s, p: {"skip": skip} if p == "tt_sample_3" else {})
    r = run_module("tester", "score", "--out", str(tmp_path))
    assert r.returncode == 1
    assert f"no {skip}: the op run did not print it" in r.stdout


def test_a_missing_set_fails_the_score(tmp_path):
    _write_plan(tmp_path)
    import shutil
    shutil.rmtree(tmp_path / "enlarged" / "tester_twotone")
    r = run_module("tester", "score", "--out", str(tmp_path))
    assert r.returncode == 1
    assert "enlarged: not run" in r.stdout and "error: enlarged:" in r.stdout


def test_a_nominal_gmid_off_the_constants_fails(tmp_path):
    _write_plan(tmp_path, lambda s, p: {"gmid": (7.9, 3.42)} if s == "clean" else {})
    r = run_module("tester", "score", "--out", str(tmp_path))
    assert r.returncode == 1
    assert "error: G_N = 7.27 /V, but the nominal part's is 7.9000 /V" in r.stdout


def _op_log(tmp_path, text):
    run = tmp_path / "tt"
    run.mkdir()
    (run / "run.log").write_text(text)
    return str(run)


def _op_text(**over):
    figs = {"op_rfout_v": "1.13", "gmid_mn5": "7.27", "gmid_mp5": "3.42"}
    figs.update({f"node_{k}_v": f"{v:.10e}" for k, v in BASE.items()})
    figs.update({f"read_{k}_v": f"{v:.10e}" for k, v in BASE.items()})
    figs.update(over)
    return "".join(f"{k} = {v}\n" for k, v in figs.items()) + "TESTER_OP_DONE\n"


def test_read_op(tmp_path):
    r = tester.read_op(_op_log(tmp_path, _op_text()))
    assert r["volts"] == pytest.approx(BASE) and r["gmid"] == (7.27, 3.42)


@pytest.mark.parametrize("text, what", [
    (_op_text(read_2_v="2.37e+00x"), "cannot read 'read_2_v = 2.37e+00x'"),
    (_op_text(read_2_v="nan"), "not a finite number"),
    (_op_text(read_2_v="inf"), "not a finite number"),
    (_op_text() + "read_2_v = 2.0\n", "printed twice"),
    (_op_text().replace("TESTER_OP_DONE\n", "error: no operating point\n"),
     "did not finish: error: no operating point"),
    (_op_text(read_4_v="1.1354"), "channel 4 (rfout) read 1.135400 V against its node's"),
])
def test_an_op_run_that_cannot_stand_fails(tmp_path, text, what):
    with pytest.raises(tester.TesterError, match=re.escape(what)):
        tester.read_op(_op_log(tmp_path, text))


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(tester.TesterError, match="missing"):
        tester.read_op(str(tmp_path / "tt"))
    with pytest.raises(tester.TesterError, match="no iip2_dbm"):
        tester.read_twotone(str(tmp_path / "tt"))


def test_a_transient_is_read_from_its_raw(tmp_path):
    run = tmp_path / "tt"
    run.mkdir()
    (run / "run.log").write_text("MON_DONE\n")
    _mon_raw(str(run / "mon.raw"), _volts(d=3.0), settle_mv=0.2)
    r = tester.read_tran(str(run))
    for k, v in _volts(d=3.0).items():
        assert r["volts"][k] == pytest.approx(v - 0.2e-3, abs=1e-9)
        assert r["err"][k] == pytest.approx(0.2, abs=1e-6)


def test_a_short_transient_raw_fails(tmp_path):
    run = tmp_path / "tt"
    run.mkdir()
    (run / "run.log").write_text("MON_DONE\n")
    (run / "mon.raw").write_text("Title: cut\n")
    with pytest.raises(tester.TesterError):
        tester.read_tran(str(run))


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


# ---- the plan's runs: every set, its benches, never more cores than given ---------------------

def _fake_sims(monkeypatch, fail=(), stop=()):
    """sim replaced by a recorder; runs named in fail exit 1, transients named in stop exit 1
    with a 'timestep too small' stop in their log."""
    import threading
    import time
    lock, now, peak, calls = threading.Lock(), [0], [0], []

    def fake_sim(cwd, bench, corner, args, out, cores, tag=None):
        name = os.path.basename(out)
        with lock:
            now[0] += cores
            peak[0] = max(peak[0], now[0])
            calls.append((name, tag or bench, cores, tuple(args), corner))
        time.sleep(0.02)
        rc = 1 if (name, tag or bench) in fail else 0
        if (name, bench) in stop and tag is None:
            run = os.path.join(out, bench, "spec", bench, corner)
            os.makedirs(run)
            with open(os.path.join(run, "run.log"), "w") as f:
                f.write("doAnalyses: TRAN:  Timestep too small; time = 4.5566e-05, timestep = "
                        "1e-20: trouble with node \"xdut.xcore.tmhb\"\n")
            rc = 1
        with lock:
            now[0] -= cores
        return "signoff sim ...", rc

    monkeypatch.setattr(tester, "sim", fake_sim)
    monkeypatch.setattr(tester, "make_copy", lambda dest, patch: None)
    monkeypatch.setattr(tester, "apply_patch", lambda dest, patch: None)
    return peak, calls


def test_run_plan_runs_every_set_within_its_cores(tmp_path, monkeypatch):
    peak, calls = _fake_sims(monkeypatch, fail={("mirror", tester.OP)})
    failed = tester.run_plan(str(tmp_path), 3)
    assert failed == ["mirror/tester_op"]                    # a failed run is reported
    assert peak[0] <= 3
    assert sorted((c[0], c[1]) for c in calls) == sorted(
        (name, bench) for name, *_, benches, _ in tester.PLAN for bench in benches)
    cores = {(c[0], c[1]): c[2] for c in calls}
    assert cores[("clean", tester.TRAN)] == 1
    assert 1 <= cores[("mismatch", tester.OP)] <= 3
    assert 1 <= cores[("ladder_both", tester.TWOTONE)] <= 2   # two sweep points: two at most
    corners = {(c[0], c[1]): c[4] for c in calls}
    assert corners[("corner_fs_hot", tester.TRAN)] == "fs_hot"
    assert corners[("open_mn2", tester.OP)] == "tt"
    # the transients run only for the five corners' nominal parts, and start first
    assert sorted(c[0] for c in calls if c[1] == tester.TRAN) == sorted(tester.CORNER_SETS)
    assert {c[1] for c in calls[:3]} == {tester.TRAN}


def test_a_transient_that_stopped_is_a_failed_run_not_run_again(tmp_path, monkeypatch):
    peak, calls = _fake_sims(monkeypatch, stop={("corner_sf_cold", tester.TRAN)})
    assert tester.run_plan(str(tmp_path), 8) == ["corner_sf_cold/tester"]
    assert len([c for c in calls if c[:2] == ("corner_sf_cold", tester.TRAN)]) == 1
