"""CSO and CTB of the Verilog-A model with 137 carriers at -40 dBm each.

    python3 -m lipsa.multitone      (the `multitone` command bench of signoff/lipsa.toml)
    python3 -m lipsa.multitone --plot doc/lipsa_multitone.png [--dir RUNDIR]

The bench fits the model anew at its corner (lipsa.model.characterise: the five blocks'
schematics and the drawn core's extraction, as the `model` bench; nothing is cached), then drives
it in the core's fixture (benches/multitone.sp) with the band's carriers: 55.25 + 6k MHz,
k = 0..136, each -40 dBm available from the 50 ohm source, equal powers, phases drawn uniform
in [0, 360) degrees by numpy's default_rng(SEED = 1). One seeded set of phases is one
realisation: the beats in a cluster add as phasors with these phases, so a cluster's power is one
draw about its power sum, not the sum itself. Seven more all-on runs (seeds 2 to 8) give each
cluster's power averaged over the eight realisations, an estimate of the power sum to about
-1.9/+1.3 dB, one standard deviation (cso_mean_dbc: the worst channel of that average, a figure
beside the row's cso_dbc).

Where the beats fall. Every carrier is F0 = 55.25 MHz plus a multiple of the 6 MHz raster, and
F0 is 1.25 MHz above a multiple of 6 MHz. A product whose tones' signs sum to s sits at s F0 plus
a multiple of 6 MHz, so relative to the nearest carrier:
    s = 0: f_i - f_j (and 4th-order terms)      -1.25 MHz     the lower CSO cluster
    s = 2: f_i + f_j, 2 f_i                     +1.25 MHz     the upper CSO cluster
    s = 1: f_i + f_j - f_k, 2 f_i - f_j         on the carrier (CTB)
The +-0.75 MHz clusters that the CSO definition also names hold no beat of order below 10 on this
uniform raster (the bench prints the lowest order for each); their levels are the floor. Every
tone and beat lies on the 0.25 MHz grid, so the 4 us window (0.25 MHz bins) resolves each
cluster in one bin with a rectangular window.

Figures, by channel n (carrier f_n, output power C_n from the run with every carrier on):
    CSO(n, d) = P(f_n + d) / C_n,  d = -1.25, -0.75, +0.75, +1.25 MHz, each offset on its own
    CTB(n)    = P(f_n) with carrier n switched off / C_n
cso_dbc is the worst channel's worst offset; ctb_dbc the worst of the channels given a CTB run
(one run each). CI runs every 4th channel (k = 0, 4, ..., 136: 35 runs, both band edges and the
band centre k = 68, where the triple-beat count peaks); MULTITONE_CTB=all runs all 137 and
MULTITONE_CTB=0,68,136 a list; MULTITONE_JOBS=2 runs two ngspice processes at once (at most 2).
The worst CTB of a subset is the worst of the channels run, no more.

The floor is the highest bin from 50 MHz to 1 GHz where no product of order below 6 falls; a
beat that stands less than `margin` dB above its record's floor is no figure: it is printed as a
bound (the level at floor + margin plus one floor) with `*_limited = 1` and a note. A record
whose carriers stand off their median level, an off-run whose other carriers moved, a record too
short for the window, a step longer than the grid's, a tone off the bin grid, a failed run or a
missing vector exits with 1.

It prints `name = value`: cso_dbc, ctb_dbc and their channels, offsets and beat counts, each
cluster's worst channel, the carriers' output levels, the floor, the fit's headline figures;
notes as `note: ...`. In $SIGNOFF_DIR it leaves the decks and logs, multitone.raw (all carriers
on), multitone_channels.txt (every channel's figures), multitone_spectra.npz (the spectra to
1 GHz, read by --plot) and model_card.spice; the CTB runs and the other seeds' runs are in
ctb_NNN/ and seed_N/, their raw files removed once read.
"""

import argparse
import concurrent.futures
import math
import os
import re
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from lipsa import model, raw

N = 137                        # carriers
F0 = 55.25e6                   # the lowest carrier
RASTER = 6e6                   # the channel raster
PIN = -40.0                    # dBm available, each carrier
RS = 50.0                      # source and load
SEED = 1                       # numpy default_rng seed of the phases (the row's realisation)
MEAN_SEEDS = tuple(range(1, 9))  # the realisations of the power-averaged CSO
WINDOW = 4e-6                  # FFT window: 0.25 MHz bins
STEP = 10e-12                  # the deck's fixed step and the resampling grid
CLUSTERS = (-1.25e6, -0.75e6, 0.75e6, 1.25e6)
FLOOR_BAND = (50e6, 1e9)
EMPTY_ORDER = 6                # floor bins hold no product of order below this
MARGIN = 20.0                  # dB a beat needs above its record's floor
LEVEL_TOL = 3.0                # dB a carrier may stand from the median carrier (the gain's ripple)
OFF_TOL = 0.5                  # dB the other carriers may move when one is switched off
CI_CHANNELS = tuple(range(0, N, 4))
CSO_LIMIT = -45.0              # dBc, row cso_stretch (signoff/lipsa.limits.toml): drawn on the plot
DECK = "multitone.sp"
DEFAULT_DIR = os.path.join("build", "signoff", "lipsa.sim.multitone", "spec", "multitone", "tt")


class MultitoneError(RuntimeError):
    """A run or a record cannot give CSO or CTB."""


# ---- the carriers -----------------------------------------------------------------------

def carriers(n=N, f0=F0, raster=RASTER):
    return f0 + raster * np.arange(n)


def phases(seed=SEED, n=N):
    """Each carrier's phase in degrees, uniform in [0, 360)."""
    return np.random.default_rng(seed).uniform(0.0, 360.0, n)


def emf_peak(pin=PIN, rs=RS):
    """Peak EMF of a source of rs that makes pin dBm available: P = E^2 / (8 rs)."""
    return math.sqrt(8 * rs * 1e-3 * 10 ** (pin / 10))


def sources(freqs, phase_deg, off=None, pin=PIN, rs=RS, seed=SEED):
    """The carriers as Norton sources into node port (across Rs): one line each; `off` left out."""
    ipk = emf_peak(pin, rs) / rs
    lines = [f"* {len(freqs) - (off is not None)} carriers, {pin:g} dBm available each,"
             f" phases from default_rng({seed})" + (f"; channel {off} off" if off is not None
                                                     else "")]
    for k, (f, p) in enumerate(zip(freqs, phase_deg)):
        if k != off:
            lines.append(f"I{k} 0 port dc 0 sin(0 {ipk:.9g} {f:.10g} 0 0 {p:.6f})")
    return "\n".join(lines)


def deck(params, temp, off=None, seed=SEED):
    for marker in ("* @MODEL@", "* @CARRIERS@"):
        if model.expand(DECK).count(marker) != 1:
            raise MultitoneError(f"benches/{DECK} holds `{marker}` other than once")
    text = model.model_deck(DECK, params, temp)
    return text.replace("* @CARRIERS@", sources(carriers(), phases(seed), off, seed=seed))


# ---- beats: where they fall and how many ---------------------------------------------------

def _bins(freqs, window, what):
    k = np.asarray(freqs, dtype=float) * window
    if np.any(np.abs(k - np.round(k)) > 1e-6):
        raise MultitoneError(f"{what} are not on the {1e-6 / window:g} MHz grid of the"
                             f" {window * 1e6:g} us window")
    return np.round(k).astype(int)


def lowest_order(k, kf0, kr):
    """Lowest order of a product of carriers kf0 + m kr (bin units) that can fall on bin k > 0:
    a product whose signs sum to s lies at s kf0 + m kr. At a positive frequency it needs s
    tones for s > 0, two for s = 0 and |s| + 2 for s < 0 (one tone of each sign at least)."""
    best = None
    for s in range(-2 * kr, 2 * kr + 1):
        if (k - s * kf0) % kr == 0:
            order = s if s > 0 else 2 - s
            best = order if best is None else min(best, order)
    return best


def cso_beats(kc, k):
    """Second-order beats at bin k: sums f_i + f_j (i <= j, 2 f_i among them) and differences
    f_j - f_i (i < j) of the carriers at bins kc."""
    on = set(int(x) for x in kc)
    sums = sum(1 for a in on if k - a in on and k - a >= a)
    diffs = sum(1 for a in on if a + k in on) if k > 0 else 0
    return sums + diffs


def ctb_beats(kc, n):
    """Third-order beats on carrier n with it switched off: (distinct triples f_i + f_j - f_k,
    two-tone terms 2 f_i - f_j), of the other carriers."""
    target = int(kc[n])
    others = sorted(int(x) for i, x in enumerate(kc) if i != n)
    on = set(others)
    two = sum(1 for a in others if 2 * a - target in on)        # 2a - target = a means a = target
    triple = 0
    for i, a in enumerate(others):
        for b in others[i + 1:]:
            c = a + b - target
            if c in on and c != a and c != b:
                triple += 1
    return triple, two


# ---- the record ----------------------------------------------------------------------------

def spectrum(t, v, window=WINDOW, step=STEP):
    """Peak amplitudes of v over its last `window` seconds, bin k at k/window: the record
    resampled by a cubic spline onto the uniform grid of `step`, which ends one step before the
    record's end (the deck's own points, so the spline returns them), rectangular window."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise MultitoneError("time and voltage are not two vectors of 4 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MultitoneError("the record holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise MultitoneError("time does not increase")
    keep = np.append(np.diff(t) > 0, True)          # a repeated time point: keep its last value
    t, v = t[keep], v[keep]
    n = window / step
    if abs(n - round(n)) > 1e-9 * n:
        raise MultitoneError(f"the {window * 1e6:g} us window is not a whole number of"
                             f" {step * 1e12:g} ps steps")
    n = int(round(n))
    t0 = t[-1] - window
    if t0 < t[0] - 1e-6 * step:
        raise MultitoneError(f"the {window * 1e6:g} us window is longer than the record"
                             f" ({(t[-1] - t[0]) * 1e6:g} us)")
    first = max(int(np.searchsorted(t, t0, side="right")) - 1, 0)
    gaps = np.diff(t[first:])
    if gaps.size == 0 or gaps.max() > step * (1 + 1e-6):
        worst = gaps.max() if gaps.size else t[-1] - t0
        raise MultitoneError(f"the record's step reaches {worst * 1e12:.4g} ps inside the"
                             f" window, longer than the {step * 1e12:g} ps grid: the spline"
                             f" would not hold the highest products")
    lo = max(first - 3, 0)                           # a few points before t0 anchor the spline
    grid = t0 + step * np.arange(n)
    x = CubicSpline(t[lo:], v[lo:])(grid)
    amp = 2 * np.abs(np.fft.rfft(x)) / n
    amp[0] /= 2
    return amp


# ---- the figures ---------------------------------------------------------------------------

def _db(x):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(x)


def _dbm(amp, rload):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(amp) ** 2 / (2 * rload) / 1e-3)


def _name(d):
    return ("m" if d < 0 else "p") + f"{abs(d) / 1e6:g}".replace(".", "p")


def analyse(on, offs=None, freqs=None, window=WINDOW, pin=PIN, rload=RS, margin=MARGIN,
            clusters=CLUSTERS, floor_band=FLOOR_BAND, level_tol=LEVEL_TOL, off_tol=OFF_TOL,
            raster=RASTER):
    """CSO and CTB from spectra (peak amplitudes, bins of 1/window): `on` with every carrier on,
    offs {channel: spectrum} with that channel's carrier off. Returns (figures in print order,
    rows by channel, notes)."""
    freqs = carriers() if freqs is None else np.asarray(freqs, dtype=float)
    offs = offs or {}
    on = np.asarray(on, dtype=float)
    kc = _bins(freqs, window, "the carriers")
    kd = _bins(clusters, window, "the cluster offsets")
    kf0, kr = int(kc[0]), int(_bins([raster], window, "the raster")[0])
    if np.any(np.diff(kc) % kr) or kc[0] <= 0:
        raise MultitoneError("the carriers are not on one raster")
    klo, khi = _bins(floor_band, window, "the floor band")
    if khi >= on.size or kc[-1] + kd.max() >= on.size:
        raise MultitoneError("the spectrum does not reach the floor band or the top cluster")
    if not np.all(np.isfinite(on)):
        raise MultitoneError("the spectrum holds non-finite values")

    band = np.arange(klo, khi + 1)
    empty = band[[lowest_order(k, kf0, kr) >= EMPTY_ORDER for k in band]]
    if empty.size == 0:
        raise MultitoneError("no floor bin: every bin of the band can hold a low-order product")

    def floor(amp):
        k = int(empty[np.argmax(amp[empty])])
        return amp[k], k

    notes = []
    c = on[kc]
    cdbm = _dbm(c, rload)
    med = float(np.median(cdbm))
    far = np.flatnonzero(np.abs(cdbm - med) > level_tol)
    if far.size:
        k = int(far[np.argmax(np.abs(cdbm[far] - med))])
        raise MultitoneError(f"carrier {k} ({freqs[k] / 1e6:g} MHz) stands {cdbm[k] - med:+.2f} dB"
                             f" from the median carrier ({med:.2f} dBm), more than {level_tol:g}"
                             f" dB: the run's carriers are not as given")
    fl_on, kfl_on = floor(on)
    clear_on = fl_on * 10 ** (margin / 20)

    out = {"carriers": len(freqs), "pin_dbm": pin,
           "carrier_min_dbm": float(cdbm.min()), "carrier_max_dbm": float(cdbm.max()),
           "gain_min_db": float(cdbm.min() - pin), "gain_max_db": float(cdbm.max() - pin)}

    rows = [{"channel": n, "mhz": freqs[n] / 1e6, "carrier_dbm": float(cdbm[n])}
            for n in range(len(freqs))]
    cso = np.empty((len(freqs), len(kd)))
    for j, (d, dk) in enumerate(zip(clusters, kd)):
        cso[:, j] = _db(on[kc + dk] / c)
        for n, row in enumerate(rows):
            row[f"cso_{_name(d)}_dbc"] = float(cso[n, j])
            row[f"cso_{_name(d)}_beats"] = cso_beats(kc, int(kc[n] + dk))

    n, j = np.unravel_index(int(np.argmax(cso)), cso.shape)
    d = clusters[j]
    limited = on[kc[n] + kd[j]] < clear_on
    out["cso_dbc"] = float(_db((clear_on + fl_on) / c[n]) if limited else cso[n, j])
    out["cso_channel"] = int(n)
    out["cso_mhz"] = freqs[n] / 1e6
    out["cso_offset_mhz"] = d / 1e6
    out["cso_beats"] = rows[n][f"cso_{_name(d)}_beats"]
    out["cso_limited"] = int(limited)
    if limited:
        notes.append(f"the worst CSO cluster stands {float(_db(on[kc[n] + kd[j]] / fl_on)):+.1f}"
                     f" dB from the floor, not {margin:g}: cso_dbc is an upper bound")
    for j, d in enumerate(clusters):
        m = int(np.argmax(cso[:, j]))
        out[f"cso_{_name(d)}_dbc"] = float(cso[m, j])
        out[f"cso_{_name(d)}_channel"] = m
        out[f"cso_{_name(d)}_beats"] = rows[m][f"cso_{_name(d)}_beats"]
        order = lowest_order(int(kc[m] + kd[j]), kf0, kr)
        if order > 3:
            notes.append(f"the {d / 1e6:+g} MHz clusters hold no beat of order below {order} on"
                         f" this raster: cso_{_name(d)}_dbc is the floor there")

    worst = None
    floors = [(fl_on / np.median(c), kfl_on)]
    for n in sorted(offs):
        off = np.asarray(offs[n], dtype=float)
        if off.shape != on.shape or not np.all(np.isfinite(off)):
            raise MultitoneError(f"the channel {n} CTB spectrum is not on the all-on run's bins")
        if not 0 <= n < len(freqs):
            raise MultitoneError(f"there is no channel {n}")
        others = np.delete(np.arange(len(freqs)), n)
        moved = np.abs(_db(off[kc[others]] / c[others]))
        if np.any(~np.isfinite(moved)) or moved.max() > off_tol:
            k = int(others[np.argmax(np.nan_to_num(moved, nan=np.inf, posinf=np.inf))])
            raise MultitoneError(f"with channel {n} off, carrier {k} moved by"
                                 f" {float(_db(off[kc[k]] / c[k])):+.2f} dB, more than"
                                 f" {off_tol:g} dB: the CTB run's carriers are not as given")
        fl, kfl = floor(off)
        floors.append((fl / np.median(c), kfl))
        level = off[kc[n]]
        lim = level < fl * 10 ** (margin / 20)
        ctb = float(_db((fl * 10 ** (margin / 20) + fl) / c[n]) if lim else _db(level / c[n]))
        triple, two = ctb_beats(kc, n)
        rows[n].update(ctb_dbc=ctb, ctb_beats=triple + two, ctb_limited=int(lim))
        if worst is None or ctb > rows[worst]["ctb_dbc"]:
            worst = n
    if worst is not None:
        r = rows[worst]
        out["ctb_dbc"] = r["ctb_dbc"]
        out["ctb_channel"] = worst
        out["ctb_mhz"] = r["mhz"]
        out["ctb_beats"] = r["ctb_beats"]
        out["ctb_limited"] = r["ctb_limited"]
        out["ctb_runs"] = len(offs)
        if r["ctb_limited"]:
            notes.append(f"the worst CTB stands less than {margin:g} dB above its record's floor:"
                         f" ctb_dbc is an upper bound")
    fl, kfl = max(floors)
    out["floor_dbc"] = float(_db(fl))
    out["floor_mhz"] = kfl / window / 1e6
    if kfl == empty[0]:
        notes.append(f"the floor ({out['floor_dbc']:.1f} dBc) lies in the lowest floor bin"
                     f" ({kfl / window / 1e6:g} MHz), where a drift over the window leaks most: it"
                     f" is what the run has not settled, not the solver's error")
    bad = [k for k, x in out.items() if not math.isfinite(x)]
    if bad:
        raise MultitoneError(f"non-finite result: {', '.join(bad)}")
    return out, rows, notes


# ---- the runs ------------------------------------------------------------------------------

def read_card(path):
    """Parameters of a `.model lna lipsa_lna k=v ...` line (a model run's model_card.spice)."""
    with open(path) as f:
        for line in f:
            if re.match(r"^\s*\.model\s+\S+\s+lipsa_lna\s", line, re.I):
                pairs = re.findall(r"(\w+)\s*=\s*(\S+)", line)
                return {k: float(v) for k, v in pairs}
    raise MultitoneError(f"{path} holds no lipsa_lna .model line")


def record(dirname, text, kmax):
    """Run one deck in dirname and return its spectrum up to bin kmax."""
    os.makedirs(dirname, exist_ok=True)
    model.ngspice(dirname, "multitone", text, model=True)
    with open(os.path.join(dirname, "multitone.log")) as f:
        issues = re.findall(r"(?im)^.*(?:model issue|unrecognized parameter).*$", f.read())
    if issues:                                      # a card ngspice read otherwise than written
        raise MultitoneError(f"{dirname}/multitone.log: " + "; ".join(i.strip() for i in issues))
    path = os.path.join(dirname, "multitone.raw")
    try:
        t, v = raw.vectors(path, "time", "v(load)")
    except raw.RawError as e:
        raise MultitoneError(str(e))
    if np.iscomplexobj(t) or np.iscomplexobj(v):
        raise MultitoneError(f"{path}: the plot holding time and v(load) is not a transient")
    try:
        amp = spectrum(t, v)
    except MultitoneError as e:
        raise MultitoneError(f"{path}: {e}")
    if amp.size <= kmax:
        raise MultitoneError(f"{path}: the spectrum stops below {kmax / WINDOW / 1e6:g} MHz")
    return amp[:kmax + 1]


def ctb_channels(spec):
    if spec in (None, "", "ci"):
        return CI_CHANNELS
    if spec == "all":
        return tuple(range(N))
    try:
        chans = tuple(sorted(set(int(x) for x in spec.split(","))))
    except ValueError:
        raise MultitoneError(f"MULTITONE_CTB={spec!r} is not ci, all or a list of channels")
    if not chans or chans[0] < 0 or chans[-1] >= N:
        raise MultitoneError(f"MULTITONE_CTB={spec!r}: channels run from 0 to {N - 1}")
    return chans


def run(dirname, params, temp, chans, jobs=1):
    """The all-on run (seed SEED, in dirname), one all-on run for each other seed of MEAN_SEEDS
    and one run per CTB channel: (on spectrum, {seed: on spectrum}, {channel: spectrum})."""
    kmax = int(round(FLOOR_BAND[1] * WINDOW))
    on = record(dirname, deck(params, temp), kmax)

    def one(job):
        kind, x = job
        sub = os.path.join(dirname, f"ctb_{x:03d}" if kind == "ctb" else f"seed_{x}")
        text = deck(params, temp, off=x) if kind == "ctb" else deck(params, temp, seed=x)
        amp = record(sub, text, kmax)
        os.remove(os.path.join(sub, "multitone.raw"))
        return job, amp

    jobs_ = [("seed", x) for x in MEAN_SEEDS if x != SEED] + [("ctb", n) for n in chans]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        got = dict(pool.map(one, jobs_))
    seeds = {SEED: on, **{x: a for (kind, x), a in got.items() if kind == "seed"}}
    return on, seeds, {x: a for (kind, x), a in got.items() if kind == "ctb"}


def power_mean(spectra):
    """The rms over realisations, bin by bin: each beat cluster's power averaged."""
    return np.sqrt(np.mean([np.asarray(a) ** 2 for a in spectra], axis=0))


def fitted(dirname):
    """Fit the model at the corner signoff gives: (params, headline figures, source words)."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    params, fig, _ = model.characterise(dirname, header, netlist, float(os.environ["SIGNOFF_TEMP"]))
    with open(netlist) as f:
        core = "extracted core" if "lipsa_core, extracted by" in f.read() else "schematic core"
    keep = ("gain_err_db", "model_gain_200mhz_db", "model_iip2_dbm", "core_iip2_dbm",
            "model_iip3_dbm", "core_iip3_dbm")
    return params, {f"fit_{k}": fig[k] for k in keep}, f"the blocks' schematics and the {core}"


def write_channels(path, rows):
    cols = ["channel", "mhz", "carrier_dbm"] + [f"cso_{_name(d)}_{w}" for d in CLUSTERS
                                                for w in ("dbc", "beats")] + ["ctb_dbc",
                                                                              "ctb_beats"]
    with open(path, "w") as f:
        f.write("# lipsa.multitone: each channel's figures (dBc, beats counted to order 3);"
                " ctb only where a CTB run was made\n")
        f.write(" ".join(cols) + "\n")
        for r in rows:
            f.write(" ".join(f"{r[c]:.4f}" if isinstance(r.get(c), float) else str(r.get(c, "-"))
                             for c in cols) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m lipsa.multitone",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("--card", help="for work on this bench only: take the parameters from a"
                    " model run's model_card.spice instead of fitting (signoff never passes it)")
    ap.add_argument("--plot", metavar="PNG", help="draw the spectrum of a finished run and stop")
    ap.add_argument("--dir", default=DEFAULT_DIR, help="the run folder that --plot reads")
    a = ap.parse_args(argv)
    if a.plot:
        try:
            plot(a.dir, a.plot)
        except (MultitoneError, OSError, KeyError) as e:
            return _fail(str(e))
        return 0

    dirname = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        chans = ctb_channels(os.environ.get("MULTITONE_CTB"))
        jobs = int(os.environ.get("MULTITONE_JOBS", "1"))
        if not 1 <= jobs <= 2:
            raise MultitoneError("MULTITONE_JOBS is 1 or 2")
        model.check_osdi()
        if a.card:
            params, fit, source = read_card(a.card), {}, f"the card {a.card}"
        else:
            params, fit, source = fitted(dirname)
        with open(os.path.join(dirname, "model_card.spice"), "w") as f:
            f.write(f"* lipsa_lna fitted at {corner} by lipsa/model.py, for lipsa/multitone.py\n")
            f.write(model.model_card(params) + "\n")
        temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        on, seeds, offs = run(dirname, params, temp, chans, jobs)
        out, rows, notes = analyse(on, offs)
        mean, _, _ = analyse(power_mean(seeds.values()))
    except (model.ModelError, MultitoneError, KeyError, ValueError, OSError) as e:
        return _fail(str(e))
    write_channels(os.path.join(dirname, "multitone_channels.txt"), rows)
    np.savez_compressed(os.path.join(dirname, "multitone_spectra.npz"), on=on,
                        channels=np.array(sorted(offs), dtype=int),
                        offs=np.array([offs[n] for n in sorted(offs)]).reshape(len(offs), -1),
                        window=WINDOW, corner=corner, source=source, seed=SEED)
    print(f"seed = {SEED}")
    for k, x in out.items():
        print(f"{k} = {x}" if isinstance(x, int) else f"{k} = {x:.3f}")
    print(f"cso_mean_dbc = {mean['cso_dbc']:.3f}")
    for k in ("channel", "mhz", "offset_mhz"):
        print(f"cso_mean_{k} = {mean['cso_' + k]:g}")
    print(f"cso_mean_seeds = {len(seeds)}")
    for k, x in fit.items():
        print(f"{k} = {x:.3f}")
    notes.append(f"model fitted at {corner} from {source}; cso_dbc and ctb_dbc are one"
                 f" realisation (seed {SEED}); cso_mean_dbc averages the power of seeds"
                 f" {MEAN_SEEDS[0]} to {MEAN_SEEDS[-1]}")
    notes.append("ctb channels run: " + ",".join(str(n) for n in sorted(offs)))
    for note in notes:
        print(f"note: {note}")
    return 0


# ---- the datasheet plot --------------------------------------------------------------------

def plot(dirname, png):
    """The spectrum around the worst CSO channel (all carriers on) and around the worst CTB
    channel (its carrier off), in dBc of that channel's carrier."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = os.path.join(dirname, "multitone_spectra.npz")
    if not os.path.exists(path):
        raise MultitoneError(f"{path} is missing: run `make multitone` first")
    d = np.load(path)
    on, offs = d["on"], dict(zip(d["channels"].tolist(), d["offs"]))
    out, _, _ = analyse(on, offs)
    kc = _bins(carriers(), WINDOW, "the carriers")
    bw = 1 / WINDOW / 1e6
    span = 16                                        # bins each side: +-4 MHz

    fig, axes = plt.subplots(1, 2 if offs else 1, figsize=(7.5, 3.0), squeeze=False)
    panels = [(axes[0, 0], out["cso_channel"], on, "all carriers on")]
    if offs:
        panels.append((axes[0, 1], out["ctb_channel"], offs[out["ctb_channel"]],
                       "its carrier off"))
    for ax, n, amp, what in panels:
        k = np.arange(kc[n] - span, kc[n] + span + 1)
        level = _db(np.maximum(amp[k], 1e-30) / on[kc[n]])
        base = max(-160.0, float(out["floor_dbc"]) - 10)
        ax.vlines((k - kc[n]) * bw, base, np.maximum(level, base), lw=1.6)
        ax.set_ylim(base, 5)
        ax.set_xlabel(f"offset from {kc[n] * bw:g} MHz (channel {n}) / MHz")
        ax.set_title(f"channel {n}, {what}", fontsize=9)
        ax.grid(alpha=0.3)
    axes[0, 0].axhline(CSO_LIMIT, color="k", lw=0.8, ls="--")
    axes[0, 0].text(-4, CSO_LIMIT + 2, f"cso_stretch {CSO_LIMIT:g} dBc", fontsize=7)
    axes[0, 0].set_ylabel("dBc (the channel's carrier, on)")
    axes[0, 0].annotate(f"CSO {out['cso_dbc']:.1f} dBc", (out["cso_offset_mhz"],
                                                          out["cso_dbc"]),
                        textcoords="offset points", xytext=(6, -12), fontsize=8)
    if offs:
        axes[0, 1].annotate(f"CTB {out['ctb_dbc']:.1f} dBc", (0, out["ctb_dbc"]),
                            textcoords="offset points", xytext=(6, 4), fontsize=8)
    fig.suptitle(f"137 carriers at -40 dBm, model fitted at {d['corner']} from {d['source']}"
                 f" (seed {int(d['seed'])})", fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=90)


def _fail(msg):
    print(f"multitone: error: {msg}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
