"""lipsa.mon: the readings of every mux channel from a mon.raw written here (a synthetic run with
known settling, errors and shifts), the errors it must refuse, and the schedule it reads from the
deck's body.

The synthetic run follows benches/mon_body.spice's schedule: TMON rises exponentially toward the
node of the channel selected in each slot, then is discharged; bias lines hold still except where
a test moves one."""

import numpy as np
import pytest

from conftest import figures, run_module, write_raw
from lipsa import mon

SCHED = mon.schedule()
LEVEL = {"sn": 0.55, "rn": 0.543, "sp": 2.37, "rp": 2.376, "rfout": 1.131, "rep": 1.128}
LINES = {"vbn": 2.2, "vbp": 0.9, "vbp2": 2.2, "vcn": 1.55, "vcp": 0.88, "pb": 2.53, "iref": 0.9}


def _names():
    names = ["time", "v(tmon)"] + [f"v({n})" for n in mon.NODE.values()] + \
            [f"v({n})" for n in mon.LINES.values()]
    return list(dict.fromkeys(names))


def _run(path, tau=0.8e-6, skip=None, never=None, off_leak=0.0, move_line=None, short=False,
         kick=None):
    ten, tpre, tslot, tread = (SCHED[k] for k in ("ten", "tpre", "tslot", "tread"))
    tend = ten + tpre + 6 * tslot - tslot + tread + 20e-9
    if short:
        tend -= 5e-6
    t = np.arange(0.0, tend + mon.DT / 2, mon.DT)
    tm = np.full_like(t, off_leak)
    for slot, code in enumerate(mon.SLOTS):
        ch = mon.CHANNELS[code]
        ts = ten + tpre + slot * tslot
        on = (t >= ts + 0.2e-6) & (t < ts + tread + 0.3e-6)
        target = 0.0 if ch == never else LEVEL[ch]
        tm = np.where(on, target * (1 - np.exp(-(t - ts - 0.2e-6) / tau)), tm)
        tm = np.where((t >= ts + tread + 0.3e-6) & (t < ts + tslot), 0.0, tm)
    cols = {"time": t, "v(tmon)": tm}
    for ch, node in mon.NODE.items():
        cols[f"v({node})"] = np.full_like(t, LEVEL[ch])
    for n, node in mon.LINES.items():
        if f"v({node})" not in cols:
            cols[f"v({node})"] = np.full_like(t, LINES[n])
    if move_line:
        node, dv, slot = move_line
        ts = ten + tpre + slot * tslot
        cols[f"v({node})"] = cols[f"v({node})"] + np.where(t >= ts + 5e-6, dv, 0.0)
    if kick:                        # a pulse on a line 0.1-0.3 us after test mode is entered
        node, dv = kick
        cols[f"v({node})"] = cols[f"v({node})"] + np.where((t >= ten + 0.1e-6) & (t < ten + 0.3e-6),
                                                           dv, 0.0)
    names = [n for n in _names() if n != skip]
    write_raw(path, names, [cols[n] for n in names])


def test_a_settled_run_reads_every_channel(tmp_path):
    _run(tmp_path / "mon.raw")
    res, notes = mon.figures(str(tmp_path / "mon.raw"), SCHED)
    # each channel settled 9.8 us with a 0.8 us time constant: the error is level x exp(-12.25)
    for ch, level in LEVEL.items():
        assert res[f"err_{ch}_mv"] == pytest.approx(1e3 * level * np.exp(-9.8 / 0.8), rel=0.02)
    assert res["err_mv"] == pytest.approx(res["err_rp_mv"])
    assert res["d_rfout_mv"] == pytest.approx(3.0, abs=0.01)
    assert res["n_mv"] == pytest.approx(7.0, abs=0.01)
    assert res["p_mv"] == pytest.approx(-6.0, abs=0.01)
    # 0.1 x (3.42 x -6.0 + 7.27 x 7.0) %
    assert res["ratio_pct"] == pytest.approx(0.1 * (mon.G_P * -6.0 + mon.G_N * 7.0), abs=0.01)
    assert res["shift_mv"] == 0.0 and res["tm_shift_mv"] == 0.0 and res["tm_kick_mv"] == 0.0
    assert "worst error on channel rp" in notes[0]


def test_a_slow_channel_shows_its_error(tmp_path):
    _run(tmp_path / "mon.raw", tau=2.5e-6)
    res, _ = mon.figures(str(tmp_path / "mon.raw"), SCHED)
    assert res["err_mv"] > 2.0                      # what the monitor row would catch


def test_a_bias_line_moved_by_a_reading_is_named(tmp_path):
    _run(tmp_path / "mon.raw", move_line=("xdut.xcore.vcn", 4e-3, 4))
    res, notes = mon.figures(str(tmp_path / "mon.raw"), SCHED)
    assert res["shift_mv"] == pytest.approx(4.0, rel=1e-6)
    assert res["shift_rn_mv"] == pytest.approx(4.0, rel=1e-6)     # slot 4 reads rn
    assert "vcn while rn is read" in notes[1]


def test_a_kick_on_entering_test_mode_is_caught_though_it_settles(tmp_path):
    _run(tmp_path / "mon.raw", kick=("xdut.xcore.xbias.pb", -16e-3))
    res, notes = mon.figures(str(tmp_path / "mon.raw"), SCHED)
    assert res["tm_shift_mv"] == 0.0                 # gone before the first selection
    assert res["tm_kick_mv"] == pytest.approx(16.0, rel=1e-6)
    assert "entering test mode: pb" in notes[2]


def test_the_testers_two_slots_give_the_screen_alone(tmp_path):
    _run(tmp_path / "mon.raw", short=True)          # ends long after slot 1's reading
    res, _ = mon.figures(str(tmp_path / "mon.raw"), SCHED, 2)
    assert res["d_rfout_mv"] == pytest.approx(3.0, abs=0.01)
    assert "n_mv" not in res and "ratio_pct" not in res and "read_sp_v" not in res
    assert res["err_mv"] == pytest.approx(max(res["err_rfout_mv"], res["err_rep_mv"]))
    r = run_module("mon", "--post", "--slots", "2", signoff_dir=tmp_path)
    assert r.returncode == 0 and "d_rfout_mv" in figures(r.stdout)


def test_a_channel_that_never_closes_fails(tmp_path):
    _run(tmp_path / "mon.raw", never="rep")
    with pytest.raises(mon.MonError, match="channel 5 .rep. never closed"):
        mon.figures(str(tmp_path / "mon.raw"), SCHED)


def test_tmon_off_the_ground_before_selection_fails(tmp_path):
    _run(tmp_path / "mon.raw", off_leak=0.2)
    with pytest.raises(mon.MonError, match="not high impedance"):
        mon.figures(str(tmp_path / "mon.raw"), SCHED)


def test_a_short_run_fails(tmp_path):
    _run(tmp_path / "mon.raw", short=True)
    with pytest.raises(mon.MonError, match="no point at"):
        mon.figures(str(tmp_path / "mon.raw"), SCHED)


def test_post_prints_figures_and_refuses_a_missing_vector_or_file(tmp_path):
    _run(tmp_path / "mon.raw")
    r = run_module("mon", "--post", signoff_dir=tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    f = figures(r.stdout)
    assert f["d_rfout_mv"] == pytest.approx(3.0, abs=0.01) and "err_mv" in f
    _run(tmp_path / "mon.raw", skip="v(xdut.xcore.rep)")
    r = run_module("mon", "--post", signoff_dir=tmp_path)
    assert r.returncode == 1 and "err_mv" not in r.stdout
    (tmp_path / "mon.raw").unlink()
    r = run_module("mon", "--post", signoff_dir=tmp_path)
    assert r.returncode == 1 and "mon: error" in r.stderr


def test_the_schedule_is_the_decks():
    text = open(mon.BODY).read()
    assert "ten=0.5u tpre=3u tslot=10.5u tread=10u" in text
    assert SCHED == pytest.approx({"ten": 0.5e-6, "tpre": 3e-6, "tslot": 10.5e-6, "tread": 10e-6})


def _fake_runs(monkeypatch, tmp_path, outcomes):
    """op.run replaced: each call takes the next outcome, 'stop' (ngspice's timestep stop in its
    log), 'fail' (another failure) or 'ok'; returns the decks it was given."""
    seen = []

    def fake(dirname, text, name, done):
        seen.append((name, text))
        what = outcomes[len(seen) - 1]
        log = {"stop": "doAnalyses: TRAN:  Timestep too small; time = 1.35846e-05, timestep = "
                       "6.25e-21: trouble with node \"xdut.xcore.tmhb\"\n",
               "fail": "Error: no such vector\n", "ok": "MON_DONE\n"}[what]
        (tmp_path / f"{name}.log").write_text(log)
        if what != "ok":
            raise mon.op.OpError("ngspice failed (exit 1)")
        return "op_rfout_v = 1.13\nMON_DONE\n"
    monkeypatch.setattr(mon.op, "run", fake)
    return seen


def test_a_timestep_stop_is_run_again_with_gear(monkeypatch, tmp_path, capsys):
    seen = _fake_runs(monkeypatch, tmp_path, ["stop", "ok"])
    mon.run(str(tmp_path), "deck\n.options method=trap\n")
    assert [n for n, _ in seen] == ["mon_run", "mon_run_gear"]
    assert ".options method=gear" in seen[1][1] and ".options method=trap" not in seen[1][1]
    assert "stopped at 13.585 us" in capsys.readouterr().out


def test_a_second_stop_or_another_failure_is_an_error(monkeypatch, tmp_path):
    _fake_runs(monkeypatch, tmp_path, ["stop", "stop"])
    with pytest.raises(mon.MonError):
        mon.run(str(tmp_path), "deck\n.options method=trap\n")
    _fake_runs(monkeypatch, tmp_path, ["fail", "ok"])
    with pytest.raises(mon.MonError):
        mon.run(str(tmp_path), "deck\n.options method=trap\n")
