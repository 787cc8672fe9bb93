"""Power-up settling and idle power of the whole Lipsa macro, from the `pwrup` bench's transient.

The `post` script of the `pwrup` bench (run from the project root with $SIGNOFF_DIR set):

    python3 -m lipsa.pwrup [--raw FILE] [--tramp S] [--tclk S] [--window S]

The deck (benches/pwrup.sp) ramps VDD, VDDD and the reference current from 0 over `tramp`, holds
RST_N low through the ramp, runs CLK in one burst that ends 1 us after RST_N's release and holds it
low after, and writes pwrup.raw (time, v(vdd), i(vdd), v(vddd), i(vddd), v(rfout), v(tmon), v(clk),
v(rst_n), and the controller's outputs v(xdut.tm), v(xdut.sel0) .. v(xdut.sel5)) in its run
folder. Supply currents are -i(source). With Q(t) the running integral of the VDD current
(trapezoids on ngspice's own steps, exact for its piecewise-linear waveform):

    idd_avg(t)  = (Q(t) - Q(t - tclk)) / tclk                 VDD current over one CLK period
                                                              (tclk also where CLK stands still)
    settled     = means over [tend - window, tend]           of the VDD current and v(rfout)
    drift       = the same means over [tend - 2 window, tend - window], against the settled ones
    settle_us   = (last t >= tramp + tclk with |idd_avg - I_set| > 1% I_set
                   or |v(rfout) - V_set| > 10 mV)  - tramp,  0 if none
    clocked     = [r_a, r_b]: r_a CLK's IDLE_EDGE-th rising edge after RST_N's release (the
                  controller idle: its synchronisers have passed TEST_EN and TEST_SEL), r_b its last
                  rising edge; whole CLK periods, at least MIN_PERIODS of them
    p_mw        = mean of v(vdd) i(vdd) over [tend - window, tend]
                  + mean of v(vddd) i(vddd) over the clocked stretch:
                  the idle power with CLK running. No part of the macro on VDD is clocked (in RF
                  mode the controller's outputs stand still), so VDD's part is the same with CLK
                  running or held; the controller's, on VDDD, is taken while CLK runs.
    iddd_ua     = mean of the VDDD current over the clocked stretch (CLK running)
    iddd_held_ua = mean of the VDDD current over [tend - window, tend] (CLK held low)

Rising edges and RST_N's release are where the pin crosses half of the settled VDDD, interpolated
between steps. Every mean is over time (the running integral), not over ngspice's uneven steps.

The reference current's source hangs from the VDD net, so its power is in the VDD term.
A run that drifts (settled means move by more than a tenth of a tolerance, 0.1% or 1 mV, over
the window before) has no settled values: it prints no figure, says why and exits with 1, as do
a missing or short file, a missing vector, a non-finite value, a CLK with fewer than MIN_PERIODS
whole periods after its IDLE_EDGE-th edge past the release, and a controller output (tm or a sel)
that rises above half of VDDD after the ramp (the controller left its idle state in RF mode).

It prints `name = value`: settle_us, p_mw, and beside them settle_idd_us, settle_rfout_us,
idd_ma, iddd_ua, iddd_held_ua, p_vdd_mw, p_vddd_uw, rfout_v, drift_idd_pct, drift_rfout_mv,
tmon_max_v (the highest TMON after the ramp: every mux gate stays open in RF mode), ctrl_out_max_v
(the highest of tm and sel0-5 after the ramp), clk_edges (CLK's rising edges in the run),
clk_edges_after_release, clk_last_us (its last rising edge) and clk_periods (the clocked stretch).
"""

import argparse
import sys

import numpy as np

from lipsa import raw

IDD_TOL = 0.01        # VDD current within 1% of settled
RFOUT_TOL = 10e-3     # RFOUT within 10 mV of settled
DRIFT_SHARE = 0.1     # drift allowed between the last two windows: a tenth of each tolerance
IDLE_EDGE = 4         # CLK's 4th rising edge after RST_N's release: the synchronisers' two, the
                      # state and output flops' one, and one more; the controller is idle from it
MIN_PERIODS = 8       # whole CLK periods that VDDD's clocked mean needs at least
CTRL_OUTS = ("v(xdut.tm)",) + tuple(f"v(xdut.sel{k})" for k in range(6))


class PwrupError(Exception):
    """The run cannot give a figure."""


def _cumulative(t, y):
    """Running trapezoid integral of y over t, starting at 0."""
    return np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))


def _integral_at(t, y, q, x):
    """Running integral of the piecewise-linear y at times x (exact within a step)."""
    x = np.asarray(x, dtype=float)
    k = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
    h = t[k + 1] - t[k]
    d = x - t[k]
    slope = np.divide(y[k + 1] - y[k], h, out=np.zeros_like(d), where=h > 0)
    return q[k] + y[k] * d + 0.5 * slope * d * d


def _window_mean(t, y, q, a, b):
    """Mean of y over [a, b] from its running integral q."""
    return (_integral_at(t, y, q, b) - _integral_at(t, y, q, a)) / (b - a)


def settle(t, idd, vout, tramp, tclk, window):
    """Settled values, drift and settling times of a power-up run (see the module's text)."""
    t = np.asarray(t, dtype=float)
    idd = np.asarray(idd, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if t.size < 4 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(idd))
                          and np.all(np.isfinite(vout))):
        raise PwrupError("time, VDD current or RFOUT has fewer than 4 points or non-finite values")
    if np.any(np.diff(t) < 0):
        raise PwrupError("time does not increase")
    tend = t[-1]
    if tend - 2 * window < tramp + tclk:
        raise PwrupError(f"the run ({tend * 1e6:g} us) is shorter than the ramp, one clock period"
                         f" and two {window * 1e6:g} us windows")
    q = _cumulative(t, idd)
    qv = _cumulative(t, vout)
    i_set = _window_mean(t, idd, q, tend - window, tend)
    v_set = _window_mean(t, vout, qv, tend - window, tend)
    i_prev = _window_mean(t, idd, q, tend - 2 * window, tend - window)
    v_prev = _window_mean(t, vout, qv, tend - 2 * window, tend - window)
    if not i_set > 0:
        raise PwrupError(f"settled VDD current {i_set:g} A: the core draws nothing")
    drift_i = abs(i_set - i_prev) / i_set
    drift_v = abs(v_set - v_prev)
    # every step of the run past one period after the ramp, plus a 1 ns grid between them
    grid = np.union1d(t[t >= tramp + tclk], np.arange(tramp + tclk, tend, 1e-9))
    i_avg = (_integral_at(t, idd, q, grid) - _integral_at(t, idd, q, grid - tclk)) / tclk
    v_at = np.interp(grid, t, vout)
    out_i = np.abs(i_avg - i_set) > IDD_TOL * i_set
    out_v = np.abs(v_at - v_set) > RFOUT_TOL

    def last_out(out):
        return (grid[np.nonzero(out)[0][-1]] - tramp) if out.any() else 0.0

    return {
        "i_set": i_set, "v_set": v_set, "drift_i": drift_i, "drift_v": drift_v,
        "settle_i": last_out(out_i), "settle_v": last_out(out_v),
        "settle": last_out(out_i | out_v),
    }


def rising_edges(t, v, level):
    """Times at which v crosses level upwards, interpolated between steps."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def clocked_stretch(t, clk, rst_n, level):
    """CLK's rising edges, RST_N's release and the clocked stretch [r_a, r_b] (module's text)."""
    edges = rising_edges(t, clk, level)
    rel = rising_edges(t, rst_n, level)
    if rel.size == 0:
        raise PwrupError("RST_N is never released")
    after = edges[edges > rel[0]]
    periods = after.size - IDLE_EDGE
    if periods < MIN_PERIODS:
        raise PwrupError(f"CLK has {after.size} rising edges after RST_N's release: fewer than the"
                         f" {IDLE_EDGE + MIN_PERIODS} that {MIN_PERIODS} whole periods of the idle"
                         " controller need; VDDD's clocked power cannot be taken")
    return {"edges": edges, "release": rel[0], "after": after.size,
            "a": after[IDLE_EDGE - 1], "b": after[-1], "periods": periods}


def power(t, vdd, idd, vddd, iddd, window, clocked):
    """Idle power in W with CLK running: VDD's over the last `window`, VDDD's over `clocked`.

    Returns (total, VDD's part, VDDD's part)."""
    t = np.asarray(t, dtype=float)
    pa = np.asarray(vdd) * np.asarray(idd)
    pd = np.asarray(vddd) * np.asarray(iddd)
    if not (np.all(np.isfinite(pa)) and np.all(np.isfinite(pd))):
        raise PwrupError("non-finite supply power")
    p_vdd = _window_mean(t, pa, _cumulative(t, pa), t[-1] - window, t[-1])
    p_vddd = _window_mean(t, pd, _cumulative(t, pd), *clocked)
    return p_vdd + p_vddd, p_vdd, p_vddd


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/pwrup.raw)")
    ap.add_argument("--tramp", type=float, default=1e-6, help="supply ramp, s (deck: tramp)")
    ap.add_argument("--tclk", type=float, default=1 / 27e6, help="CLK period, s")
    ap.add_argument("--window", type=float, default=5e-6, help="settled-value window, s")
    a = ap.parse_args(argv)
    try:
        path = raw.run_file(a.raw, "pwrup.raw")
        t, vdd, i_vdd, vddd, i_vddd, vout, tmon, clk, rst_n, *outs = raw.vectors(
            path, "time", "v(vdd)", "i(vdd)", "v(vddd)", "i(vddd)", "v(rfout)", "v(tmon)",
            "v(clk)", "v(rst_n)", *CTRL_OUTS)
        tt = np.asarray(t, dtype=float)
        idd, iddd = -np.asarray(i_vdd), -np.asarray(i_vddd)
        s = settle(t, idd, vout, a.tramp, a.tclk, a.window)
        level = 0.5 * _window_mean(tt, np.asarray(vddd), _cumulative(tt, np.asarray(vddd)),
                                   tt[-1] - a.window, tt[-1])
        c = clocked_stretch(tt, clk, rst_n, level)
        p, p_vdd, p_vddd = power(t, vdd, idd, vddd, iddd, a.window, (c["a"], c["b"]))
        after = tt >= a.tramp
        tmon_max = float(np.max(np.asarray(tmon)[after]))
        ctrl_max = float(max(np.max(np.asarray(o)[after]) for o in outs))
        qd = _cumulative(tt, iddd)
        iddd_clk = _window_mean(tt, iddd, qd, c["a"], c["b"])
        iddd_held = _window_mean(tt, iddd, qd, tt[-1] - a.window, tt[-1])
        if ctrl_max > level:
            raise PwrupError(f"a controller output rose to {ctrl_max:.3f} V after the ramp: the"
                             " controller left its idle state (RF mode, every gate open)")
    except (raw.RawError, OSError, KeyError, PwrupError) as e:
        print(f"error: pwrup: {e}")
        return 1
    print(f"idd_ma = {s['i_set'] * 1e3:.4f}")
    print(f"iddd_ua = {iddd_clk * 1e6:.3f}")
    print(f"iddd_held_ua = {iddd_held * 1e6:.3f}")
    print(f"rfout_v = {s['v_set']:.5f}")
    print(f"drift_idd_pct = {s['drift_i'] * 100:.4f}")
    print(f"drift_rfout_mv = {s['drift_v'] * 1e3:.4f}")
    print(f"tmon_max_v = {tmon_max:.4f}")
    print(f"ctrl_out_max_v = {ctrl_max:.4f}")
    print(f"clk_edges = {c['edges'].size}")
    print(f"clk_edges_after_release = {c['after']}")
    print(f"clk_last_us = {c['b'] * 1e6:.4f}")
    print(f"clk_periods = {c['periods']}")
    if s["drift_i"] > DRIFT_SHARE * IDD_TOL or s["drift_v"] > DRIFT_SHARE * RFOUT_TOL:
        print(f"error: pwrup: the run still drifts over its last {2 * a.window * 1e6:g} us"
              f" (VDD current {s['drift_i'] * 100:.3f}%, RFOUT {s['drift_v'] * 1e3:.3f} mV):"
              " no settled values, no settle_us or p_mw; run longer")
        return 1
    print(f"settle_idd_us = {s['settle_i'] * 1e6:.4f}")
    print(f"settle_rfout_us = {s['settle_v'] * 1e6:.4f}")
    print(f"settle_us = {s['settle'] * 1e6:.4f}")
    print(f"p_vdd_mw = {p_vdd * 1e3:.4f}")
    print(f"p_vddd_uw = {p_vddd * 1e6:.3f}")
    print(f"p_mw = {p * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
