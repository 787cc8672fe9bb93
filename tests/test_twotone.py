"""lipsa.twotone: intercepts of a known polynomial, tones swapped, unequal tones, the worse IMD2
product, floor-limited bounds, and refusals (truncated, missing, short or non-finite input, tones
off their given levels)."""

import math

import numpy as np
import pytest

from conftest import figures, run_module, run_ngspice, write_raw
from lipsa import twotone

R, PIN = 50.0, -22.0
amp_at = lambda pin: math.sqrt(2 * R * 1e-3 * 10 ** (pin / 10))  # at a matched input node
A = amp_at(PIN)                                      # tone amplitude at -22 dBm
dbm = lambda amp: 10 * math.log10(amp ** 2 / (2 * R) / 1e-3)


def intercepts(a1, a2, a3):
    """Textbook IIP2, IIP3 (dBm, available power) and gain (dB) of i = a1 v + a2 v^2 + a3 v^3
    into R, driven from a matched source of R: P = A^2 / 2R at the input node."""
    dbm = lambda amp: 10 * math.log10(amp ** 2 / (2 * R) / 1e-3)
    return dbm(a1 / a2), dbm(math.sqrt(4 / 3 * abs(a1 / a3))), 20 * math.log10(R * a1)


def _grid(tstop, rng):
    """A non-uniform time grid (steps 3 to 10 ps), as ngspice gives."""
    t = np.concatenate([[0], np.cumsum(rng.uniform(3e-12, 10e-12, int(tstop / 3e-12)))])
    return np.append(t[t < tstop], tstop)


def synthetic(path, a1, a2, a3, noise=0.0, tstop=400e-9, seed=1, pin1=PIN, pin2=PIN,
              h1=1.0, h2=1.0):
    """v(out) of the polynomial, tones of pin1 (200 MHz) and pin2 (250 MHz) dBm available,
    each through an input gain h1, h2 (a frequency-dependent network before the polynomial)."""
    rng = np.random.default_rng(seed)
    t = _grid(tstop, rng)
    x = (h1 * amp_at(pin1) * np.sin(2 * np.pi * 200e6 * t)
         + h2 * amp_at(pin2) * np.sin(2 * np.pi * 250e6 * t + 1.0))
    v = R * (a1 * x + a2 * x ** 2 + a3 * x ** 3) + noise * rng.standard_normal(t.size)
    write_raw(path, ["time", "v(out)"], [t, v])
    return path


def lines(path, amps, tstop=400e-9, seed=1):
    """v(out) as a sum of sines, {frequency: peak amplitude}, on a non-uniform grid."""
    rng = np.random.default_rng(seed)
    t = _grid(tstop, rng)
    v = sum(a * np.sin(2 * np.pi * f * t + 0.3 * i) for i, (f, a) in enumerate(amps.items()))
    write_raw(path, ["time", "v(out)"], [t, v])
    return path


def formulas(pin, g, pim2, pim3, h, l):
    """IIP2 at each IMD2 product and IIP3 by the module's equations: pin and g {tone: dBm, dB},
    pim2 {product: dBm}, pim3 dBm at 2 fh - fl."""
    iip2 = {f: pin[200e6] + pin[250e6] - (p - (g[200e6] + g[250e6]) / 2) for f, p in pim2.items()}
    iip3 = (2 * pin[h] + pin[l] - (pim3 - (2 * g[h] + g[l]) / 3)) / 2
    return iip2, iip3


POLY = dict(a1=0.1, a2=0.01, a3=-0.2)                # IIP2 30 dBm, IIP3 8.2 dBm, gain 14 dB


@pytest.mark.parametrize("swap", [False, True])
def test_synthetic_polynomial_recovered(tmp_path, swap):
    synthetic(tmp_path / "twotone.raw", **POLY)
    tones = ["--f1", "250e6", "--f2", "200e6"] if swap else []
    r = run_module("twotone", *tones, signoff_dir=tmp_path)
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    iip2, iip3, gain = intercepts(**POLY)
    assert got["iip2_dbm"] == pytest.approx(iip2, abs=0.5)
    assert got["iip3_dbm"] == pytest.approx(iip3, abs=0.5)
    assert got["gain_db"] == pytest.approx(gain, abs=0.5)
    assert got["iip2_50mhz_dbm"] == pytest.approx(got["iip2_450mhz_dbm"], abs=0.05)
    assert got["floor_db"] < -150
    assert got["iip2_limited"] == 0 and got["iip3_limited"] == 0
    assert "note:" not in r.stdout


def test_swapped_tones_give_the_same_figures(tmp_path):
    synthetic(tmp_path / "twotone.raw", **POLY)
    a = twotone.analyse(*_tv(tmp_path), f1=200e6, f2=250e6)[0]
    b = twotone.analyse(*_tv(tmp_path), f1=250e6, f2=200e6)[0]
    assert a.keys() == b.keys()
    for k in a:
        assert a[k] == pytest.approx(b[k], abs=1e-9), k


def _tv(d):
    from lipsa import raw
    return raw.vectors(d / "twotone.raw", "time", "v(out)")


@pytest.fixture(scope="module")
def ngspice_poly(tmp_path_factory):
    d = tmp_path_factory.mktemp("poly")
    run_ngspice("poly_twotone.sp", d)
    return d


def ngspice_expected(a1, a2, a3, vs1, vs2):
    """IIP2 per product and IIP3 of tests/cases/poly_twotone.sp by the module's equations, with
    the deck's poles (1 pF at the input and output nodes) and the tones' compression by a3."""
    zin = lambda f: 1 / (1 / 25 + 2j * math.pi * f * 1e-12)   # Rs || Rin || Cin
    zl = lambda f: 1 / (1 / 50 + 2j * math.pi * f * 1e-12)
    x1 = vs1 / 2 * abs(zin(200e6)) / 25                        # input amplitude of each tone
    x2 = vs2 / 2 * abs(zin(250e6)) / 25
    tone = {200e6: a1 * x1 + a3 * (0.75 * x1 ** 3 + 1.5 * x1 * x2 ** 2),
            250e6: a1 * x2 + a3 * (0.75 * x2 ** 3 + 1.5 * x2 * x1 ** 2)}
    pin = {200e6: dbm(vs1 / 2), 250e6: dbm(vs2 / 2)}
    g = {f: dbm(abs(tone[f] * zl(f))) - pin[f] for f in tone}
    pim2 = {f: dbm(a2 * x1 * x2 * abs(zl(f))) for f in (50e6, 450e6)}
    pim3 = dbm(0.75 * abs(a3) * x2 ** 2 * x1 * abs(zl(300e6)))
    return formulas(pin, g, pim2, pim3, 250e6, 200e6)


def test_ngspice_polynomial_recovered(ngspice_poly):
    r = run_module("twotone", signoff_dir=ngspice_poly)
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    a1, a2, a3 = 0.1, 0.0178, -0.42                  # the deck's .param values
    iip2, iip3, gain = intercepts(a1, a2, a3)
    assert got["iip2_dbm"] == pytest.approx(iip2, abs=0.5)
    assert got["iip3_dbm"] == pytest.approx(iip3, abs=0.5)
    assert got["gain_db"] == pytest.approx(gain, abs=0.5)
    assert got["pin_dbm"] == PIN and "pin2_dbm" not in got
    # the deck's poles and the tones' compression move the figures a little; with them the
    # extractor agrees to 0.05 dB
    want2, want3 = ngspice_expected(a1, a2, a3, 50.24e-3, 50.24e-3)
    for f in (50e6, 450e6):
        assert got[f"iip2_{f / 1e6:g}mhz_dbm"] == pytest.approx(want2[f], abs=0.05)
    assert got["iip3_dbm"] == pytest.approx(want3, abs=0.05)
    assert got["floor_db"] < -100                    # far below the -80 dBc the bench needs


def test_ngspice_unequal_tones(tmp_path):
    # tone 2 (250 MHz) 6 dB under tone 1: -28 dBm, 25.18 mV of EMF
    run_ngspice("poly_twotone.sp", tmp_path, params={"vs2": "25.18m"})
    r = run_module("twotone", "--pin", "-22", "--pin2", "-28", signoff_dir=tmp_path)
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    assert got["pin_dbm"] == -22 and got["pin2_dbm"] == -28
    want2, want3 = ngspice_expected(0.1, 0.0178, -0.42, 50.24e-3, 25.18e-3)
    for f in (50e6, 450e6):
        assert got[f"iip2_{f / 1e6:g}mhz_dbm"] == pytest.approx(want2[f], abs=0.05)
    assert got["iip3_dbm"] == pytest.approx(want3, abs=0.05)
    iip2, iip3, _ = intercepts(0.1, 0.0178, -0.42)   # and the polynomial's own intercepts
    assert got["iip2_dbm"] == pytest.approx(iip2, abs=0.5)
    assert got["iip3_dbm"] == pytest.approx(iip3, abs=0.5)


def test_ngspice_polynomial_tones_swapped(ngspice_poly):
    a = figures(run_module("twotone", signoff_dir=ngspice_poly).stdout)
    r = run_module("twotone", "--f1", "250e6", "--f2", "200e6", signoff_dir=ngspice_poly)
    assert r.returncode == 0, r.stderr
    b = figures(r.stdout)
    for k in a:
        assert b[k] == pytest.approx(a[k], abs=0.002), k


@pytest.mark.parametrize("worse", [50e6, 450e6])
def test_worse_imd2_product_is_printed(tmp_path, worse):
    # equal tones of 0.1 V peak at the output, one IMD2 product at -60 dBc and the other 6 dB
    # lower: iip2_dbm is the lower of the two intercepts
    b = 0.1
    dbc = {50e6: -66.0, 450e6: -66.0}
    dbc[worse] = -60.0
    amps = {200e6: b, 250e6: b, 300e6: b * 1e-3}
    amps.update({f: b * 10 ** (d / 20) for f, d in dbc.items()})
    lines(tmp_path / "twotone.raw", amps)
    r = run_module("twotone", signoff_dir=tmp_path)
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    for f, d in dbc.items():                         # equal tones: IIP2 = Pin - IMD2 (dBc)
        assert got[f"iip2_{f / 1e6:g}mhz_dbm"] == pytest.approx(PIN - d, abs=0.01)
    assert got["iip2_dbm"] == pytest.approx(PIN + 60.0, abs=0.01)
    assert got["iip2_dbm"] == min(got["iip2_50mhz_dbm"], got["iip2_450mhz_dbm"])
    assert got["pin_dbm"] == PIN


@pytest.mark.parametrize("swap", [False, True])
def test_unequal_tones_recover_the_polynomial(tmp_path, swap):
    # the doubled tone (250 MHz, for IMD3 at 300 MHz) 10 dB under the other: the intercepts of
    # a memoryless polynomial do not depend on the tone levels
    synthetic(tmp_path / "twotone.raw", pin1=-22.0, pin2=-32.0, **POLY)
    args = (["--f1", "250e6", "--f2", "200e6", "--pin", "-32", "--pin2", "-22"] if swap
            else ["--pin", "-22", "--pin2", "-32"])
    r = run_module("twotone", *args, signoff_dir=tmp_path)
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    iip2, iip3, gain = intercepts(**POLY)
    assert got["iip2_50mhz_dbm"] == pytest.approx(iip2, abs=0.02)
    assert got["iip2_450mhz_dbm"] == pytest.approx(iip2, abs=0.02)
    assert got["iip3_dbm"] == pytest.approx(iip3, abs=0.02)
    assert got["gain_db"] == pytest.approx(gain, abs=0.02)
    assert {got["pin_dbm"], got["pin2_dbm"]} == {-22.0, -32.0}


def test_products_referred_by_their_own_tones_gains(tmp_path):
    # unequal tones through an input network 0.8 dB down at 250 MHz: each product is referred
    # by the gains of the tones that make it (IMD3 at 2 x 250 - 200 MHz weighs 250 MHz twice)
    pin = {200e6: -22.0, 250e6: -27.0}
    h = {200e6: 1.0, 250e6: 10 ** (-0.8 / 20)}
    a1, a2, a3 = POLY["a1"], POLY["a2"], POLY["a3"]
    synthetic(tmp_path / "twotone.raw", pin1=pin[200e6], pin2=pin[250e6], h1=h[200e6],
              h2=h[250e6], **POLY)
    r = run_module("twotone", "--pin", "-22", "--pin2", "-27", signoff_dir=tmp_path)
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    x = {f: h[f] * amp_at(pin[f]) for f in pin}      # at the polynomial's input
    y = {200e6: a1 * x[200e6] + a3 * (0.75 * x[200e6] ** 3 + 1.5 * x[200e6] * x[250e6] ** 2),
         250e6: a1 * x[250e6] + a3 * (0.75 * x[250e6] ** 3 + 1.5 * x[250e6] * x[200e6] ** 2)}
    g = {f: dbm(R * abs(y[f])) - pin[f] for f in pin}
    pim2 = {f: dbm(R * a2 * x[200e6] * x[250e6]) for f in (50e6, 450e6)}
    pim3 = dbm(R * 0.75 * abs(a3) * x[250e6] ** 2 * x[200e6])
    want2, want3 = formulas(pin, g, pim2, pim3, 250e6, 200e6)
    assert g[200e6] - g[250e6] == pytest.approx(0.8, abs=0.01)
    for f in (50e6, 450e6):
        assert got[f"iip2_{f / 1e6:g}mhz_dbm"] == pytest.approx(want2[f], abs=0.01)
    assert got["iip3_dbm"] == pytest.approx(want3, abs=0.01)
    assert got["gain_db"] == pytest.approx(g[200e6], abs=0.01)


def test_tones_off_their_given_levels_are_refused(tmp_path):
    # the run's tones 6 dB apart, the extractor told they are equal: no figure
    synthetic(tmp_path / "twotone.raw", pin1=-22.0, pin2=-28.0, **POLY)
    r = run_module("twotone", "--pin", "-22", signoff_dir=tmp_path)
    assert r.returncode != 0
    assert "not at the levels given" in r.stderr and "iip2_dbm" not in r.stdout
    r = run_module("twotone", "--pin", "-22", "--pin2", "-28", signoff_dir=tmp_path)
    assert r.returncode == 0, r.stderr


def test_floor_in_the_lowest_bin_is_explained(tmp_path):
    # a drift over the window (a slow exponential, as a coupling network still settling)
    b = 0.1
    lines(tmp_path / "twotone.raw", {200e6: b, 250e6: b, 50e6: 1e-4, 450e6: 1e-4, 300e6: 1e-4})
    from lipsa import raw
    t, v = raw.vectors(tmp_path / "twotone.raw", "time", "v(out)")
    write_raw(tmp_path / "twotone.raw", ["time", "v(out)"], [t, v + 1e-3 * np.exp(-t / 100e-9)])
    r = run_module("twotone", signoff_dir=tmp_path)
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    assert got["floor_mhz"] == 10
    assert "note: the floor lies in the lowest empty bin (10 MHz)" in r.stdout


def test_ngspice_imd2_below_floor_prints_a_bound(tmp_path):
    run_ngspice("poly_twotone.sp", tmp_path, params={"a2": 0})
    r = run_module("twotone", signoff_dir=tmp_path)
    assert r.returncode == 0, r.stderr
    assert "note: iip2 floor-limited, lower bound" in r.stdout
    assert "iip3 floor-limited" not in r.stdout       # IMD3 stands well above the floor
    got = figures(r.stdout)
    assert got["iip2_limited"] == 1 and got["iip3_limited"] == 0
    got = figures(r.stdout)
    # the bound is the floor's: Pin - floor - (20 dB margin + one floor of error)
    assert got["iip2_dbm"] == pytest.approx(PIN - got["floor_db"] - 20 * math.log10(11), abs=0.05)


def test_synthetic_imd2_below_floor_prints_a_bound(tmp_path):
    poly = dict(a1=0.1, a2=1e-6, a3=-0.2)            # IMD2 at -132 dBc, under a -110 dBc floor
    synthetic(tmp_path / "twotone.raw", noise=1e-5, **poly)
    r = run_module("twotone", signoff_dir=tmp_path)
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    assert -125 < got["floor_db"] < -95
    assert "note: iip2 floor-limited, lower bound" in r.stdout
    assert r.stdout.count("is a lower bound") == 2    # both IMD2 products
    iip2, iip3, _ = intercepts(**poly)
    assert got["iip2_dbm"] < iip2                     # a bound, and below the truth
    assert got["iip2_dbm"] == pytest.approx(PIN - got["floor_db"] - 20 * math.log10(11), abs=0.05)
    assert got["iip3_dbm"] == pytest.approx(iip3, abs=0.5)     # IMD3 still a figure
    assert "iip3 floor-limited" not in r.stdout


def test_product_just_above_floor_is_still_a_bound(tmp_path):
    # IMD2 near -100 dBc over a floor near -110 dBc: less than 20 dB clear, so a bound
    poly = dict(a1=0.1, a2=4e-5, a3=-0.2)
    synthetic(tmp_path / "twotone.raw", noise=1e-5, **poly)
    got, notes = twotone.analyse(*_tv(tmp_path))
    margin = got["imd2_450mhz_dbc"] - got["floor_db"]
    assert 0 < margin < 20
    assert "iip2 floor-limited, lower bound" in notes
    assert got["iip2_dbm"] < intercepts(**poly)[0]


def test_truncated_raw_fails(ngspice_poly, tmp_path):
    buf = (ngspice_poly / "twotone.raw").read_bytes()
    (tmp_path / "twotone.raw").write_bytes(buf[: len(buf) * 3 // 4])
    r = run_module("twotone", signoff_dir=tmp_path)
    assert r.returncode != 0
    assert "twotone.raw" in r.stderr and "truncated" in r.stderr
    assert "iip2_dbm" not in r.stdout


def test_missing_file_vector_and_env_fail(tmp_path):
    r = run_module("twotone", signoff_dir=tmp_path)
    assert r.returncode != 0 and "twotone.raw: cannot read" in r.stderr
    write_raw(tmp_path / "twotone.raw", ["time", "v(in)"], [np.arange(4.0), np.zeros(4)])
    r = run_module("twotone", signoff_dir=tmp_path)
    assert r.returncode != 0 and "no plot holds time, v(out)" in r.stderr
    r = run_module("twotone")
    assert r.returncode != 0 and "SIGNOFF_DIR" in r.stderr


def test_window_longer_than_run_fails(tmp_path):
    synthetic(tmp_path / "twotone.raw", tstop=90e-9, **POLY)
    r = run_module("twotone", signoff_dir=tmp_path)
    assert r.returncode != 0 and "window is longer than the run" in r.stderr


def test_ngspice_run_shorter_than_window_fails(tmp_path):
    run_ngspice("poly_twotone.sp", tmp_path,
                edits={"tran 10p 400n 250n 10p": "tran 10p 400n 320n 10p"})
    r = run_module("twotone", signoff_dir=tmp_path)
    assert r.returncode != 0 and "window is longer than the run" in r.stderr


def test_non_finite_input_fails(tmp_path):
    synthetic(tmp_path / "twotone.raw", **POLY)
    t, v = _tv(tmp_path)
    v[-10] = np.nan
    write_raw(tmp_path / "twotone.raw", ["time", "v(out)"], [t, v])
    r = run_module("twotone", signoff_dir=tmp_path)
    assert r.returncode != 0 and "non-finite" in r.stderr


def test_dead_output_fails(tmp_path):
    t = np.linspace(0, 400e-9, 40001)
    write_raw(tmp_path / "twotone.raw", ["time", "v(out)"], [t, np.zeros_like(t)])
    r = run_module("twotone", signoff_dir=tmp_path)
    assert r.returncode != 0 and "no usable signal" in r.stderr


def test_tone_off_the_grid_fails(tmp_path):
    synthetic(tmp_path / "twotone.raw", **POLY)
    r = run_module("twotone", "--f1", "205e6", "--fgain", "205e6", signoff_dir=tmp_path)
    assert r.returncode != 0 and "not on the 10 MHz grid" in r.stderr
