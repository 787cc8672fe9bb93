"""Two-tone intercept extractor: gain, IIP2 and IIP3 from a transient of the output voltage.

The `post` script of the `twotone` bench (run from the project root with $SIGNOFF_DIR set):

    python3 -m lipsa.twotone [--raw FILE] [--f1 HZ] [--f2 HZ] [--pin DBM] [--pin2 DBM] ...

Method. The last `window` seconds of v(out) (across the load) are resampled by a cubic spline
onto a uniform grid, since ngspice steps are not uniform, and transformed with a rectangular
window: tones and products sit exactly on bins of 1/window. With Pin1, Pin2 the available input
power of each tone, P1, P2 their output powers and G1 = P1 - Pin1, G2 = P2 - Pin2 their gains
(dBm, dB), each product is referred to the input by the gain of the tones that make it:

    gain   = P(f_gain) - Pin(f_gain)
    IIP2   = Pin1 + Pin2 - (Pim2 - (G1 + G2)/2)           at f2 - f1 and f1 + f2; the worse is iip2
    IIP3   = (2 Pinh + Pinl - (Pim3 - (2 Gh + Gl)/3))/2    h the doubled tone: f_im3 = 2 fh - fl

With equal tones these are the textbook Pin + (P1 + P2)/2 - Pim2 and Pin + ((2 Ph + Pl)/3 -
Pim3)/2, and no figure depends on which tone is called f1. G1 and G2 must agree within
`tone_tol` dB: a larger difference means the run's tones are not at the levels given, and the
run is refused. Every product falls on a multiple of gcd(f1, f2); the bins between hold only
error, and the highest of them up to fmax is the floor. A product less than `margin` dB above
the floor is not a figure: its intercept is printed as a lower bound, taking the product at
floor + margin plus one floor of error, and a note says so.

It prints `name = value`: gain_db, pin_dbm (the level of tone 1, and pin2_dbm for tone 2 when it
differs: an IIP2 that is a cancellation residue, not an intercept, holds at this level only),
iip2_dbm, iip3_dbm, iip2_limited and iip3_limited (1 for a bound), floor_db (dBc) and
floor_mhz, then the products in dBc and IIP2 at each IMD2 product; notes follow as `note: ...`.
A floor in the lowest empty bin is the drift of a run that has not quite settled (a drift over
the window leaks most into the lowest bin), not the solver's error, and a note says so. A
missing or short file, a missing vector, a window longer than the run, tones off their given
levels or a non-finite figure exits with 1.

The deck writes twotone.raw (binary, `write twotone.raw v(out)`) in its run folder, which is
$SIGNOFF_DIR, with a fixed step (tran 10p TSTOP TSTART 10p: tmax = step) and TSTOP long enough
for the coupling and bias networks to settle; TSTART at most TSTOP - 120 ns keeps the file short.
"""

import argparse
import math
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from lipsa import raw


class TwoToneError(Exception):
    """The run cannot give a figure."""


def spectrum(t, v, window):
    """Peak amplitudes of v over its last `window` seconds, bin k at k/window."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 4 or not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise TwoToneError("time or voltage has fewer than 4 points or non-finite values")
    if np.any(np.diff(t) < 0):
        raise TwoToneError("time does not increase")
    keep = np.append(np.diff(t) > 0, True)          # a repeated time point: keep its last value
    t, v = t[keep], v[keep]
    t0 = t[-1] - window
    if t0 < t[0] - 1e-6 * window:
        raise TwoToneError(f"the {window * 1e9:g} ns window is longer than the run"
                           f" ({(t[-1] - t[0]) * 1e9:g} ns)")
    first = max(np.searchsorted(t, t0) - 3, 0)      # a few points before t0 anchor the spline
    inside = t.size - np.searchsorted(t, t0)
    n = 10 * math.ceil(max(2000, inside) / 10)      # n bins of 1/window: with n a multiple of 10
    #                                                 and 10 MHz bins, aliases of 50 MHz products
    #                                                 land on 50 MHz products, never in empty bins
    grid = t0 + window * np.arange(n) / n
    x = CubicSpline(t[first:], v[first:])(grid)
    amp = 2 * np.abs(np.fft.rfft(x)) / n
    amp[0] /= 2
    return amp


def _bin(f, window, what):
    k = f * window
    if abs(k - round(k)) > 1e-6 or round(k) < 1:
        raise TwoToneError(f"{what} {f / 1e6:g} MHz is not on the {1e-6 / window:g} MHz grid")
    return int(round(k))


def _dbm(amp, rload):
    return 10 * math.log10(amp ** 2 / (2 * rload) / 1e-3)


def _db(ratio):
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(ratio))          # -inf for a zero, caught as non-finite


def analyse(t, v, f1=200e6, f2=250e6, pin=-22.0, rload=50.0, window=100e-9, fmax=1e9,
            fgain=200e6, fim3=300e6, margin=20.0, pin2=None, tone_tol=1.0):
    """Figures (name -> value, in print order) and notes from a two-tone transient.

    pin: available power of tone f1 (dBm); pin2: of tone f2 (None: the same as f1)."""
    amp = spectrum(t, v, window)
    k1, k2 = _bin(f1, window, "f1"), _bin(f2, window, "f2")
    kg, k3 = _bin(fgain, window, "gain tone"), _bin(fim3, window, "IMD3 product")
    kmax = _bin(fmax, window, "fmax")
    if kmax >= amp.size or max(k1, k2) * 2 >= amp.size:
        raise TwoToneError("fmax or the tones lie above the resampled band")
    if k1 == k2:
        raise TwoToneError("f1 and f2 are the same tone")
    if kg not in (k1, k2):
        raise TwoToneError(f"gain tone {fgain / 1e6:g} MHz is neither f1 nor f2")
    if 2 * k2 - k1 == k3:
        kh, kl = k2, k1
    elif 2 * k1 - k2 == k3:
        kh, kl = k1, k2
    else:
        raise TwoToneError(f"{fim3 / 1e6:g} MHz is neither 2 f1 - f2 nor 2 f2 - f1")
    grid = math.gcd(k1, k2)
    empty = [k for k in range(1, kmax + 1) if k % grid]
    if not empty:
        raise TwoToneError("no empty bin: every bin up to fmax carries a product")
    kfloor = max(empty, key=lambda k: amp[k])
    floor = amp[kfloor]

    fund = amp[kg]
    for k in (kg, k1 + k2 - kg):
        if not floor > 0 or amp[k] < floor * 10 ** (margin / 20):
            raise TwoToneError(f"the {k / window / 1e6:g} MHz output tone stands less than"
                               f" {margin:g} dB above the floor: no usable signal")
    p = lambda k: _dbm(amp[k], rload)
    dbc = lambda k: _db(amp[k] / fund)
    clear = floor * 10 ** (margin / 20)            # a product under this is no figure
    bound = clear + floor                           # ...and is at most this, error included
    mhz = lambda k: f"{k / window / 1e6:g}".replace(".", "p")

    pin2 = pin if pin2 is None else pin2
    level = {k1: pin, k2: pin2}                     # available power of each tone, dBm
    g = {k: p(k) - level[k] for k in (k1, k2)}      # gain at each tone, dB
    if abs(g[k1] - g[k2]) > tone_tol:
        raise TwoToneError(f"the tones' gains differ by {abs(g[k1] - g[k2]):.2f} dB (f1"
                           f" {g[k1]:.2f} dB, f2 {g[k2]:.2f} dB), more than {tone_tol:g} dB: the"
                           f" run's tones are not at the levels given ({pin:g} and {pin2:g} dBm)")

    out, notes = {}, []
    out["gain_db"] = g[kg]
    out["pin_dbm"] = pin
    if pin2 != pin:
        out["pin2_dbm"] = pin2
    iip2, limited2 = {}, {}
    for k in sorted((abs(k2 - k1), k1 + k2)):
        limited2[k] = amp[k] < clear
        pim = _dbm(bound, rload) if limited2[k] else p(k)
        iip2[k] = level[k1] + level[k2] - (pim - (g[k1] + g[k2]) / 2)
        if limited2[k]:
            notes.append(f"imd2 at {mhz(k)} MHz stands {_db(amp[k] / floor):+.1f} dB from the"
                         f" floor, not {margin:g}: iip2_{mhz(k)}mhz_dbm is a lower bound")
    worst = min(iip2, key=iip2.get)
    out["iip2_dbm"] = iip2[worst]
    if limited2[worst]:
        notes.append("iip2 floor-limited, lower bound")

    limited3 = amp[k3] < clear
    pim3 = _dbm(bound, rload) if limited3 else p(k3)
    out["iip3_dbm"] = (2 * level[kh] + level[kl] - (pim3 - (2 * g[kh] + g[kl]) / 3)) / 2
    if limited3:
        notes.append("iip3 floor-limited, lower bound")

    out["iip2_limited"] = float(limited2[worst])       # 1: iip2_dbm is a floor-limited bound
    out["iip3_limited"] = float(limited3)
    out["floor_db"] = _db(floor / fund)
    out["floor_mhz"] = kfloor / window / 1e6
    if kfloor == empty[0]:
        notes.append(f"the floor lies in the lowest empty bin ({mhz(kfloor)} MHz), where a drift"
                     f" over the window leaks most: it is what the run has not settled, not the"
                     f" solver's error")
    for k in iip2:
        out[f"imd2_{mhz(k)}mhz_dbc"] = dbc(k)
    for k in iip2:
        out[f"iip2_{mhz(k)}mhz_dbm"] = iip2[k]
    out[f"imd3_{mhz(k3)}mhz_dbc"] = dbc(k3)
    bad = [n for n, x in out.items() if not math.isfinite(x)]
    if bad:
        raise TwoToneError(f"non-finite result: {', '.join(bad)}")
    return out, notes


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m lipsa.twotone",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/twotone.raw)")
    ap.add_argument("--vector", default="v(out)", help="output voltage across the load")
    ap.add_argument("--f1", type=float, default=200e6, help="tone 1, Hz")
    ap.add_argument("--f2", type=float, default=250e6, help="tone 2, Hz")
    ap.add_argument("--pin", type=float, default=-22.0,
                    help="available power of each tone (of f1 if --pin2 is given), dBm")
    ap.add_argument("--pin2", type=float, help="available power of tone f2, dBm (default: --pin)")
    ap.add_argument("--tone-tol", type=float, default=1.0,
                    help="dB by which the two tones' gains may differ")
    ap.add_argument("--rload", type=float, default=50.0, help="load, ohm")
    ap.add_argument("--window", type=float, default=100e-9, help="FFT window at the run's end, s")
    ap.add_argument("--fmax", type=float, default=1e9, help="highest bin of the floor, Hz")
    ap.add_argument("--fgain", type=float, default=200e6, help="tone for gain and dBc, Hz")
    ap.add_argument("--fim3", type=float, default=300e6, help="IMD3 product read, Hz")
    ap.add_argument("--margin", type=float, default=20.0, help="dB a product needs above the floor")
    a = ap.parse_args(argv)

    try:
        path = raw.run_file(a.raw, "twotone.raw")
        t, v = raw.vectors(path, "time", a.vector)
        if np.iscomplexobj(t) or np.iscomplexobj(v):
            raise TwoToneError(f"the plot holding time and {a.vector} is not a transient")
        out, notes = analyse(t, v, a.f1, a.f2, a.pin, a.rload, a.window, a.fmax,
                             a.fgain, a.fim3, a.margin, a.pin2, a.tone_tol)
    except (raw.RawError, TwoToneError) as e:
        return _fail(f"{path}: {e}" if isinstance(e, TwoToneError) else str(e))
    for name, x in out.items():
        print(f"{name} = {x:.0f}" if name.endswith("_limited") else f"{name} = {x:.3f}")
    for n in notes:
        print(f"note: {n}")
    return 0


def _fail(msg):
    print(f"twotone: error: {msg}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
