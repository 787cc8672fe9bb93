"""lipsa.pwrup: settling and idle power from power-up transients with closed-form answers."""

import math

import numpy as np
import pytest

from conftest import figures, run_module, run_ngspice, write_raw
from lipsa import pwrup

TRAMP, TCLK = 1e-6, 1 / 27e6
CTRL = ["v(xdut.tm)"] + [f"v(xdut.sel{k})" for k in range(6)]
NAMES = ["time", "v(vdd)", "i(vdd)", "v(vddd)", "i(vddd)", "v(rfout)", "v(tmon)", "v(clk)",
         "v(rst_n)"] + CTRL
TREL = TRAMP + 0.5e-6


def _pins(t, cycles=41, start=TRAMP + 10e-9):
    """CLK (a burst of `cycles` whole 27 MHz cycles, 1 ns edges, from `start`), RST_N (released at
    TREL) and the controller's seven outputs held low, as columns on the time grid t."""
    ph = t - start
    k = np.floor(ph / TCLK)
    x = ph - k * TCLK
    up = np.clip(x / 1e-9, 0, 1) - np.clip((x - 18.5185e-9) / 1e-9, 0, 1)
    clk = np.where((ph >= 0) & (k < cycles), 1.2 * up, 0.0)
    rst = 1.2 * np.clip((t - TREL) / 1e-9, 0, 1)
    return [clk, rst] + [0 * t] * len(CTRL)


def test_rc_stand_in_settles_when_its_time_constants_say(tmp_path):
    run_ngspice("pwrup_rc.sp", tmp_path)
    r = run_module("pwrup", signoff_dir=tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    got = figures(r.stdout)
    tau = 1e-6
    amp_v = 3.3 * (1 - math.exp(-1))                   # RFOUT behind VDD at the ramp's end
    amp_i = amp_v / 1e3 + amp_v / 10e3                 # R2 and R4 branch currents then
    # the one-period average of an exponential lags it by about half a period
    t_i = tau * math.log(amp_i / (0.01 * 3.3 / 330)) + TCLK / 2
    t_v = tau * math.log(amp_v / 10e-3)
    assert got["idd_ma"] == pytest.approx(10.0, rel=1e-3)
    assert got["settle_idd_us"] == pytest.approx(t_i * 1e6, abs=0.01)
    assert got["settle_rfout_us"] == pytest.approx(t_v * 1e6, abs=0.01)
    assert got["settle_us"] == pytest.approx(t_v * 1e6, abs=0.01)
    # VDDD: 100 uA held, 160 uA while CLK runs (G1 draws 100 uA/V of CLK, whose mean is 0.6 V)
    assert got["iddd_held_ua"] == pytest.approx(100.0, rel=1e-3)
    assert got["iddd_ua"] == pytest.approx(160.0, rel=1e-3)
    assert got["clk_edges"] == 41 and got["clk_edges_after_release"] == 27
    assert got["clk_periods"] == 27 - pwrup.IDLE_EDGE
    # the idle power counts the running clock's: VDD's held mean plus VDDD's clocked mean
    assert got["p_mw"] == pytest.approx((3.3 ** 2 / 330 + 1.2 * 160e-6) * 1e3, rel=1e-3)


def _synthetic(path, tau_i, tend=21e-6, step=5e-9, ripple=0.0):
    t = np.arange(0, tend + step / 2, step)
    after = np.clip(t - TRAMP, 0, None)
    ramp = np.clip(t / TRAMP, 0, 1)
    idd = 15e-3 * ramp * (1 + 2 * np.exp(-after / tau_i)) * (1 + ripple * np.sin(2 * np.pi * t / TCLK))
    vout = 1.0 * ramp
    write_raw(path, NAMES, [t, 3.3 * ramp, -idd, 1.2 * ramp, -80e-6 * ramp, vout, 0 * t]
              + _pins(t))


def test_clock_ripple_is_averaged_out(tmp_path):
    # 20% ripple at the CLK frequency on the VDD current: its one-period mean is flat
    _synthetic(tmp_path / "pwrup.raw", tau_i=0.5e-6, ripple=0.2)
    r = run_module("pwrup", signoff_dir=tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    got = figures(r.stdout)
    assert got["settle_idd_us"] == pytest.approx(0.5 * math.log(200) + TCLK / 2e-6, abs=0.02)


def test_run_that_still_drifts_prints_no_figure(tmp_path):
    _synthetic(tmp_path / "pwrup.raw", tau_i=6e-6)
    r = run_module("pwrup", signoff_dir=tmp_path)
    assert r.returncode == 1
    assert "still drifts" in r.stdout
    got = figures(r.stdout)
    assert "settle_us" not in got and "p_mw" not in got


def test_settled_from_the_start_reads_zero():
    t = np.linspace(0, 21e-6, 4201)
    s = pwrup.settle(t, np.full_like(t, 10e-3), np.full_like(t, 1.0), TRAMP, TCLK, 5e-6)
    assert s["settle"] == 0.0 and s["drift_i"] == pytest.approx(0.0, abs=1e-9)


def test_run_too_short_for_its_windows_fails():
    t = np.linspace(0, 9e-6, 1801)
    with pytest.raises(pwrup.PwrupError, match="shorter than"):
        pwrup.settle(t, np.full_like(t, 10e-3), np.full_like(t, 1.0), TRAMP, TCLK, 5e-6)


def test_missing_vector_and_missing_file_fail(tmp_path):
    write_raw(tmp_path / "pwrup.raw", NAMES[:-1],
              [np.linspace(0, 21e-6, 100)] + [np.zeros(100)] * (len(NAMES) - 2))
    r = run_module("pwrup", signoff_dir=tmp_path)
    assert r.returncode == 1 and "error: pwrup" in r.stdout
    r = run_module("pwrup", signoff_dir=tmp_path / "nowhere")
    assert r.returncode == 1 and "cannot read" in r.stdout


def test_truncated_raw_fails(tmp_path):
    _synthetic(tmp_path / "pwrup.raw", tau_i=0.5e-6)
    data = (tmp_path / "pwrup.raw").read_bytes()
    (tmp_path / "pwrup.raw").write_bytes(data[: len(data) // 2])
    r = run_module("pwrup", signoff_dir=tmp_path)
    assert r.returncode == 1 and "truncated" in r.stdout


def test_vddd_current_is_a_mean_over_time(tmp_path):
    # over the last 5 us the VDDD current is 100 uA for 1 us on 1 ns steps, then 50 uA for 4 us
    # on 100 ns steps: over time 60 uA, while a mean of the samples would read 98 uA
    tend, win = 21e-6, 5e-6
    t = np.unique(np.concatenate([np.arange(0, tend - win, 5e-9),
                                  np.arange(tend - win, tend - 4e-6, 1e-9),
                                  np.arange(tend - 4e-6, tend + 1e-12, 100e-9)]))
    ramp = np.clip(t / TRAMP, 0, 1)
    iddd = np.where(t < tend - 4e-6, 100e-6, 50e-6) * ramp
    write_raw(tmp_path / "pwrup.raw", NAMES,
              [t, 3.3 * ramp, -15e-3 * ramp, 1.2 * ramp, -iddd, 1.0 * ramp, 0 * t] + _pins(t))
    r = run_module("pwrup", signoff_dir=tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    got = figures(r.stdout)
    # the one 1 ns step from 100 to 50 uA at tend - 4 us adds 0.5 x 50 uA x 1 ns / 5 us: 5 nA
    assert got["iddd_held_ua"] == pytest.approx(60.0, abs=0.02)
    # VDDD's part of p_mw is its mean while CLK runs (100 uA), not the held mean
    assert got["iddd_ua"] == pytest.approx(100.0, abs=0.02)
    assert got["p_mw"] == pytest.approx((3.3 * 15e-3 + 1.2 * 100e-6) * 1e3, abs=0.001)


def _steady(path, pins):
    """A settled run (15 mA, RFOUT 1 V) with the given pin columns."""
    t = np.arange(0, 21e-6 + 1e-12, 1e-9)
    ramp = np.clip(t / TRAMP, 0, 1)
    write_raw(path, NAMES, [t, 3.3 * ramp, -15e-3 * ramp, 1.2 * ramp, -10e-6 * ramp, 1.0 * ramp,
                            0 * t] + pins(t))


def test_clock_too_short_after_release_fails(tmp_path):
    # 20 cycles from 1.01 us: 6 rising edges after the release at 1.5 us, 2 whole idle periods
    _steady(tmp_path / "pwrup.raw", lambda t: _pins(t, cycles=20))
    r = run_module("pwrup", signoff_dir=tmp_path)
    assert r.returncode == 1 and "rising edges after RST_N's release" in r.stdout
    assert "p_mw" not in figures(r.stdout)


def test_clock_through_the_whole_run_reads_the_same_power(tmp_path):
    # CLK running to the end (the bench before its burst): the same figures
    _steady(tmp_path / "pwrup.raw", lambda t: _pins(t, cycles=10 ** 6))
    r = run_module("pwrup", signoff_dir=tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    got = figures(r.stdout)
    assert got["clk_edges"] == 540
    assert got["p_mw"] == pytest.approx((3.3 * 15e-3 + 1.2 * 10e-6) * 1e3, abs=1e-4)


def test_reset_never_released_fails(tmp_path):
    _steady(tmp_path / "pwrup.raw", lambda t: [_pins(t)[0], 0 * t] + _pins(t)[2:])
    r = run_module("pwrup", signoff_dir=tmp_path)
    assert r.returncode == 1 and "never released" in r.stdout


def test_controller_leaving_idle_fails(tmp_path):
    # sel4 (RFOUT's gate) closes at 3 us in RF mode
    def pins(t):
        cols = _pins(t)
        cols[2 + 5] = 1.2 * (t > 3e-6)
        return cols
    _steady(tmp_path / "pwrup.raw", pins)
    r = run_module("pwrup", signoff_dir=tmp_path)
    assert r.returncode == 1 and "left its idle state" in r.stdout
    assert "p_mw" not in figures(r.stdout)


def test_rising_edges_are_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.4, 1.2, 0.0, 0.9])
    assert pwrup.rising_edges(t, v, 0.6) == pytest.approx([1.25, 3 + 2 / 3])
