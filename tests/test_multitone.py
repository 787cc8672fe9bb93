"""lipsa.multitone: beat counts against an enumeration, CSO and CTB of a known polynomial driven
by the 137 carriers with zero phases (exact by hand), and refusals (short, coarse, decreasing or
non-finite records, tones off the bin grid, a missing or moved carrier, a failed run, a card
that ngspice misreads)."""

import math
import re

import numpy as np
import pytest

from conftest import ROOT, run_module
from lipsa import multitone as mt

N = 137
I, J, K = np.meshgrid(np.arange(N), np.arange(N), np.arange(N), indexing="ij", sparse=True)


# ---- the beat counts, enumerated here on the channel indices -------------------------------
# A carrier is f_i = 55.25 + 6 i MHz. By hand: f_i + f_j = f_n + 1.25 MHz <=> i + j = n - 9;
# f_j - f_i = f_n - 1.25 MHz <=> j - i = n + 9; f_i + f_j - f_k = f_n <=> i + j - k = n; nothing
# of order 2 falls at f_n +- 0.75 MHz (6 (i +- j) would differ from 6 n - 54 by 0.5 MHz).

def sums(n):
    """Unordered pairs i <= j with f_i + f_j = f_n + 1.25 MHz (i = j: 2 f_i)."""
    return sum(1 for i in range(N) for j in range(i, N) if i + j == n - 9)


def diffs(n):
    """Pairs i < j with f_j - f_i = f_n - 1.25 MHz."""
    return sum(1 for i in range(N) for j in range(i + 1, N) if j - i == n + 9)


def triples(n):
    """With carrier n off: distinct triples (i < j, k apart) with i + j - k = n, and the pairs
    i != k with 2 i - k = n, none of them n."""
    ok = (I != n) & (J != n) & (K != n)
    t = np.count_nonzero((I + J - K == n) & (I < J) & (K != I) & (K != J) & ok)
    d = np.count_nonzero((2 * I - K == n) & (I != K) & (I != n) & (K != n) & (J == 0))
    return int(t), int(d)


def test_beat_counts_match_the_enumeration():
    kc = np.round(mt.carriers() * mt.WINDOW).astype(int)
    step = int(round(0.25e6 * mt.WINDOW))                    # bins in 0.25 MHz
    for n in range(N):
        assert mt.cso_beats(kc, kc[n] + 5 * step) == sums(n), n
        assert mt.cso_beats(kc, kc[n] - 5 * step) == diffs(n), n
        assert mt.cso_beats(kc, kc[n] + 3 * step) == 0
        assert mt.cso_beats(kc, kc[n] - 3 * step) == 0
    for n in (0, 1, 30, 67, 68, 100, 136):
        assert mt.ctb_beats(kc, n) == triples(n), n
    # the triple-beat count peaks at the band's centre
    centre = sum(triples(68))
    assert centre > sum(triples(0)) and centre > sum(triples(136)) and centre > sum(triples(34))


def test_lowest_orders_of_the_clusters():
    kc = np.round(mt.carriers() * mt.WINDOW).astype(int)
    kf0, kr, q = int(kc[0]), int(round(6e6 * mt.WINDOW)), int(round(0.25e6 * mt.WINDOW))
    at = lambda d: mt.lowest_order(int(kc[40] + d * q), kf0, kr)
    assert (at(0), at(-5), at(5)) == (1, 2, 2)               # carrier, difference, sum
    # the +-0.75 MHz clusters: s = 10 (or -14), s = -8 (or 16); +1 MHz: s = -3, so five tones
    # (f_i - f_j - f_k - f_l - f_m); +2.5 MHz: s = 3, the triple sums
    assert (at(-3), at(3), at(4), at(10)) == (10, 10, 5, 3)


def test_deck_carriers():
    """The deck's sources: 137 carriers (136 with one off), -40 dBm available from 50 ohm
    (6.32 mV EMF peak, a Norton current of EMF / 50), on the raster, phases of default_rng(1)."""
    ph = np.random.default_rng(1).uniform(0, 360, N)
    for off in (None, 5):
        text = mt.deck({"rf": 1000.0}, 27.0, off=off)
        got = re.findall(r"(?m)^I(\d+) 0 port dc 0 sin\(0 (\S+) (\S+) 0 0 (\S+)\)$", text)
        assert len(got) == (N if off is None else N - 1)
        for k, ipk, f, p in got:
            k = int(k)
            assert k != off
            assert float(ipk) * 50 == pytest.approx(math.sqrt(8 * 50 * 1e-7), rel=1e-6)
            assert float(f) == pytest.approx(55.25e6 + 6e6 * k, abs=1e-3)
            assert float(p) == pytest.approx(ph[k], abs=1e-5)
        assert text.count(".model lna lipsa_lna rf=1000") == 1 and "@MODEL@" not in text


# ---- a known polynomial -----------------------------------------------------------------------

A = 0.01                                                     # each carrier's amplitude, V
A1, A2, A3 = 1.0, 0.01, -1e-3


def grid(seed=None, t0=1.99e-6, tstop=6e-6, step=mt.STEP):
    """The deck's grid (10 ps from t0 to tstop), or with seed a non-uniform one of 5-9 ps."""
    if seed is None:
        n = int(round((tstop - t0) / step))
        return tstop - step * np.arange(n, -1, -1)
    rng = np.random.default_rng(seed)
    t = t0 + np.cumsum(rng.uniform(0.5 * step, 0.9 * step, int((tstop - t0) / (0.5 * step))))
    return np.concatenate([[t0], t[t < tstop - 0.1 * step], [tstop]])


def record(t, off=None, amps=None):
    """y = A1 x + A2 x^2 + A3 x^3 of x = sum of A cos(2 pi f_k t), zero phases; `off` left out,
    amps {k: amplitude} overriding A."""
    x = np.zeros_like(t)
    for k, f in enumerate(mt.carriers()):
        if k != off:
            x += (amps or {}).get(k, A) * np.cos(2 * np.pi * f * t)
    return A1 * x + A2 * x ** 2 + A3 * x ** 3


def expected(n):
    """By hand, every phase zero so the terms in a bin add: the carrier (on) with its self and
    cross compression, the beats f_i + f_j - f_n with i + j = 2 n and the CTB beats; both CSO
    clusters and the CTB (off), as amplitudes."""
    t, d = triples(n)
    ctb = A3 * A ** 3 * (1.5 * t + 0.75 * d)
    mirror = sum(1 for i in range(n) if 2 * n - i < N)       # i < j = 2 n - i
    carrier = A1 * A + A3 * A ** 3 * (0.75 + 1.5 * (N - 1) + 1.5 * mirror) + ctb
    p = A2 * A ** 2 * (sums(n) - 0.5 * (n >= 9 and (n - 9) % 2 == 0))   # 2 f_i counts half
    m = A2 * A ** 2 * diffs(n)
    return carrier, m, p, ctb


db = lambda x: 20 * math.log10(abs(x))
CTB_RUN = (0, 68, 136)


@pytest.fixture(scope="module")
def uniform():
    t = grid()
    return mt.spectrum(t, record(t)), {n: mt.spectrum(t, record(t, off=n)) for n in CTB_RUN}


def test_polynomial_cso_and_ctb_recovered(uniform):
    on, offs = uniform
    out, rows, notes = mt.analyse(on, offs)
    worst = (-math.inf, None, None)
    for n in range(N):
        carrier, m, p, ctb = expected(n)
        for d, amp in ((-1.25, m), (1.25, p)):
            name = mt._name(d * 1e6)
            if amp:
                want = db(amp / carrier)
                assert rows[n][f"cso_{name}_dbc"] == pytest.approx(want, abs=1e-4), (n, d)
                worst = max(worst, (want, n, d))
            else:
                assert rows[n][f"cso_{name}_dbc"] < -200            # no beat: the FFT's floor
        assert rows[n]["cso_m0p75_dbc"] < -200 and rows[n]["cso_p0p75_dbc"] < -200
    assert out["cso_dbc"] == pytest.approx(worst[0], abs=1e-4)
    assert (out["cso_channel"], out["cso_offset_mhz"]) == (worst[1], worst[2])
    assert out["cso_beats"] == (sums if worst[2] > 0 else diffs)(worst[1])
    ctbs = {n: db(expected(n)[3] / expected(n)[0]) for n in CTB_RUN}
    for n, want in ctbs.items():
        assert rows[n]["ctb_dbc"] == pytest.approx(want, abs=1e-4), n
        assert rows[n]["ctb_beats"] == sum(triples(n))
    n = max(ctbs, key=ctbs.get)
    assert out["ctb_channel"] == n and out["ctb_dbc"] == pytest.approx(ctbs[n], abs=1e-4)
    assert out["ctb_runs"] == len(CTB_RUN)
    assert out["cso_limited"] == 0 and out["ctb_limited"] == 0
    assert out["gain_min_db"] == pytest.approx(out["gain_max_db"], abs=0.01)
    assert out["floor_dbc"] < -200
    assert sum("no beat of order below" in s for s in notes) == 2


def test_polynomial_on_a_nonuniform_grid():
    t = grid(seed=3)
    out, rows, _ = mt.analyse(mt.spectrum(t, record(t)), {68: mt.spectrum(t, record(t, off=68))})
    carrier, m, p, ctb = expected(68)
    assert rows[68]["cso_m1p25_dbc"] == pytest.approx(db(m / carrier), abs=1e-3)
    assert rows[68]["ctb_dbc"] == pytest.approx(db(ctb / carrier), abs=1e-3)
    assert out["floor_dbc"] < -100


def test_floor_limited_beats_are_bounds(uniform):
    on, offs = uniform
    rng = np.random.default_rng(5)
    level = np.median(on[np.round(mt.carriers() * mt.WINDOW).astype(int)])
    noisy = on + level * 10 ** (-40 / 20) * rng.uniform(0.5, 1.0, on.size)  # a -40 dBc floor
    out, _, notes = mt.analyse(noisy, {n: offs[n] + level * 1e-2 for n in CTB_RUN})
    assert out["cso_limited"] == 1 and out["ctb_limited"] == 1
    assert out["cso_dbc"] > out["floor_dbc"] + 19 and out["ctb_dbc"] > -41
    assert any("cso_dbc is an upper bound" in s for s in notes)
    assert any("ctb_dbc is an upper bound" in s for s in notes)


# ---- refusals -------------------------------------------------------------------------------

def test_refuses_a_record_shorter_than_the_window():
    t = grid(t0=2.5e-6)
    with pytest.raises(mt.MultitoneError, match="longer than the record"):
        mt.spectrum(t, record(t))


def test_refuses_a_coarse_step_in_the_window():
    t = grid()
    keep = np.ones(t.size, bool)
    keep[200000:200003] = False                              # a 40 ps step in the window
    with pytest.raises(mt.MultitoneError, match="longer than the 10 ps grid"):
        mt.spectrum(t[keep], record(t[keep]))


def test_refuses_decreasing_time_and_non_finite_values():
    t = grid()
    y = record(t)
    with pytest.raises(mt.MultitoneError, match="does not increase"):
        mt.spectrum(t[::-1], y)
    y[1000] = np.nan
    with pytest.raises(mt.MultitoneError, match="non-finite"):
        mt.spectrum(t, y)
    with pytest.raises(mt.MultitoneError, match="whole number"):
        mt.spectrum(t, record(t), window=4e-6 + 5e-12)


def test_refuses_tones_off_the_bin_grid(uniform):
    on, _ = uniform
    with pytest.raises(mt.MultitoneError, match="not on the"):
        mt.analyse(on, window=3.9e-6)
    with pytest.raises(mt.MultitoneError, match="not on the"):
        mt.analyse(on, freqs=mt.carriers() + 0.1e6)


def test_refuses_a_missing_or_moved_carrier(uniform):
    _, offs = uniform
    t = grid()
    with pytest.raises(mt.MultitoneError, match="carrier 40 .* from the median"):
        mt.analyse(mt.spectrum(t, record(t, off=40)))
    with pytest.raises(mt.MultitoneError, match="carrier 41 moved"):
        mt.analyse(uniform[0], {40: mt.spectrum(t, record(t, off=40, amps={41: 0.9 * A}))})


# ---- the command ------------------------------------------------------------------------------

def test_command_without_a_corner_fails(tmp_path):
    r = run_module("multitone", signoff_dir=tmp_path)
    assert r.returncode == 1 and "multitone: error:" in r.stderr


def test_command_refuses_a_bad_channel_list(tmp_path, monkeypatch):
    monkeypatch.setenv("MULTITONE_CTB", "0,137")
    r = run_module("multitone", signoff_dir=tmp_path)
    assert r.returncode == 1 and "channels run from 0 to 136" in r.stderr


def run_card(tmp_path, line):
    """The bench on a card of one .model line (the compiled model must exist)."""
    osdi = ROOT / "build" / "model" / "lipsa_lna.osdi"
    assert osdi.exists(), "build/model/lipsa_lna.osdi is missing: run `make model`"
    card = tmp_path / "card.spice"
    card.write_text(line + "\n")
    return run_module("multitone", "--card", str(card), signoff_dir=tmp_path)


def test_a_failed_run_exits_1(tmp_path):
    """A card the model refuses (rf outside its range): ngspice fails, the bench exits 1."""
    r = run_card(tmp_path, ".model lna lipsa_lna rf=-1 gin=0.01 g1_cg=0.03 g1_cs=0.09")
    assert r.returncode == 1 and "the multitone run failed" in r.stderr
    assert "cso_dbc" not in r.stdout


def test_a_card_ngspice_misreads_exits_1(tmp_path):
    """A parameter the model does not have: ngspice ignores it with a warning; the bench fails."""
    r = run_card(tmp_path, ".model lna lipsa_lna rf=1000 gin=0.01 g1_cg=0.03 g1_cs=0.09 g3_cz=-0.02")
    assert r.returncode == 1 and "unrecognized parameter" in r.stderr, r.stderr
    assert "cso_dbc" not in r.stdout


def test_plot_without_a_run_fails(tmp_path):
    r = run_module("multitone", "--plot", str(tmp_path / "x.png"), "--dir", str(tmp_path))
    assert r.returncode == 1 and "run `make multitone` first" in r.stderr
