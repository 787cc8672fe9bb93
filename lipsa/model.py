"""The Verilog-A model of the core: block runs, fit, and the model against the transistors.

    python3 -m lipsa.model        (the `model` command bench of signoff/lipsa.toml)

signoff gives this bench, at the corner it runs, the corner's models ($SIGNOFF_HEADER) and the
cells listed in its `cell` key ($SIGNOFF_NETLIST): the five blocks' schematics and the drawn
core's Magic extraction (lipsa_core). Every run characterises anew; nothing is cached.

Runs, in order, each an ngspice deck in benches/ (one thread, in $SIGNOFF_DIR):
  rf        RF alone (the kit rppd of cells/cs_inv.spice) at the corner: rf
  core      the extracted core, ports open then held at that DC point (benches/model_core.sp):
            vin_op, vout_op, and Y11, Y22 at 200 MHz, whence gin, cin, gout, cout (less 1/rf,
            and Y22 less the loop)
  cg        the CG pair and both mirrors, schematic (benches/model_cg.sp): g1_cg and fp_cg from
            Y21 over 50-880 MHz, g3_cg from a DC sweep, a_cg = Y21/Y11, and the noise densities
  cs        the inverter with RF removed, schematic (benches/model_cs.sp): g1_cs, fp_cs, g3_cs
            (the sweep of x referred to RFIN by v(x)/v(RFIN) at 200 MHz), its output noise, and
            g_lp, fp_lp: the output's drive of the inverter through RF (the self-bias loop)
  twotone   the extracted core's two-tone run (benches/twotone.sp, as the twotone bench): the IM2
            residue g2 is fitted so that the model's IIP2 matches it; the per-path v^2 terms of
            the block runs are printed, not summed, since their sum is a cancellation residue;
            both paths' g3 are scaled by one factor (g3_scale) to its IMD3 at 300 MHz, since the
            core's swinging output adds third order that the held block outputs cannot show
  model     the model in the fixture (benches/model_sp.sp, model_twotone.sp, model_noise.sp)
  sp, noise the extracted core in the fixture (benches/sp.sp and noise.sp, as those benches)

It prints `name = value`: gain_err_db = |model - transistors| of |S21|^2 at 200 MHz in dB (row
model_gain), both gains, the fitted parameters in scaled units, the IIP2 and IIP3 of both, and
one line `model: PARAM from RUN` for each parameter. A failed simulation, a missing vector or
file, a non-finite fit or a model file older than its source exits with 1.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

from lipsa import raw, twotone

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VA = os.path.join(ROOT, "model", "lipsa_lna.va")
OSDI = os.path.join(ROOT, "build", "model", "lipsa_lna.osdi")
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
F0 = 200e6                       # the comparison frequency
BAND = (50e6, 880e6)
# flicker coefficient (A^2) from the excess density at the band's low edge over that at F0:
# S(f) = S_white + kf / f through 50 and 200 MHz (below the band the bias network's bypass
# corners, not 1/f, set the density, so a lower point would overstate in-band noise)
FLICKER = 1 / (1 / 50e6 - 1 / F0)
G2_TRIAL = 5e-3                  # A/V^2: a residue well above the two-tone floor, then scaled


class ModelError(RuntimeError):
    """A run or a fit could not give the model's parameters."""


# ---- decks ----------------------------------------------------------------------------

def expand(name, drop=("cells/lipsa_core.spice",)):
    """Deck text of benches/NAME with its benches/*.spice includes inlined, other includes made
    absolute, and the core's schematic dropped (the netlist holds the extracted core)."""
    def read(rel):
        with open(os.path.join(ROOT, rel)) as f:
            lines = f.read().splitlines()
        out = []
        for line in lines:
            m = re.match(r"^\.include\s+(\S+)\s*$", line.strip(), re.I)
            if not m:
                out.append(line)
            elif m.group(1) in drop:
                out.append(f"* {m.group(1)}: the netlist given by signoff holds this cell")
            elif m.group(1).startswith("benches/") and m.group(1).endswith(".spice"):
                out.extend(read(m.group(1)))
            elif os.path.isabs(m.group(1)):
                out.append(line)
            else:
                out.append(f".include {os.path.join(ROOT, m.group(1))}")
        return out
    return "\n".join(read(os.path.join("benches", name))) + "\n"


def kit_deck(name, header, netlist, extra="", params=None):
    """A bench deck with the corner's models, the listed cells and the kit's standard cells."""
    text = expand(name)
    title, body = text.split("\n", 1)
    stdcell = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                           "spice", "sg13g2_stdcell.spice")
    lines = [title, f".include {header}", f".include {netlist}", f".include {stdcell}", extra]
    for k, v in (params or {}).items():
        lines.append(f".param {k}={v:.9g}")
    return "\n".join(lines) + "\n" + body


def model_deck(name, params, temp):
    text = expand(name)
    if "* @MODEL@" not in text:
        raise ModelError(f"benches/{name} has no model marker")
    return text.replace("* @MODEL@", f".temp {temp:g}\n{model_card(params)}")


def model_card(params, name="lna"):
    """The .model line of the compiled Verilog-A module with these parameters."""
    return f".model {name} lipsa_lna " + " ".join(f"{k}={v:.9g}" for k, v in params.items())


def ngspice(dirname, name, text, model=False, marker=True):
    """Run one deck in dirname; its stdout. A non-zero exit, an error line or (for the model's
    own decks, marker) a run that did not echo RUN_DONE is an error. The benches shared with
    signoff/lipsa.toml (sp, twotone) have no marker: their figures or raw file are checked."""
    with open(os.path.join(dirname, name + ".sp"), "w") as f:
        f.write(text)
    with open(os.path.join(dirname, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        for o in KIT_OSDI:
            f.write(f"osdi {os.path.join(pdk, o)}\n")
        if model:
            f.write(f"osdi {OSDI}\n")
    r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=dirname, capture_output=True,
                       text=True)
    with open(os.path.join(dirname, name + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    errors = [l for l in (r.stdout + r.stderr).splitlines() if re.match(r"^\s*error", l, re.I)]
    if r.returncode != 0 or (marker and "RUN_DONE" not in r.stdout) or errors:
        tail = (r.stdout + r.stderr)[-1200:]
        raise ModelError(f"the {name} run failed (exit {r.returncode}); see {name}.log:\n{tail}")
    return r.stdout


def echoed(out, names, run):
    """The figures `name = value` that a run printed; a missing one is an error."""
    got = {}
    for line in out.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)(\s+at=.*)?\s*$", line)
        if m:
            try:
                got[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    missing = [n for n in names if n not in got or not math.isfinite(got[n])]
    if missing:
        raise ModelError(f"the {run} run printed no {', '.join(missing)}")
    return {n: got[n] for n in names}


def table(dirname, fname, ncols):
    """Columns of a wrdata file (the shared scale first): an array of shape (rows, ncols + 1)."""
    path = os.path.join(dirname, fname)
    if not os.path.exists(path):
        raise ModelError(f"{fname} was not written")
    rows = []
    with open(path) as f:
        for i, line in enumerate(f):
            parts = line.split()
            if i == 0 and parts and not re.match(r"^[-+\d.]", parts[0]):
                continue                                    # the vector names
            if len(parts) != ncols + 1:
                raise ModelError(f"{fname} line {i + 1}: {len(parts)} columns, not {ncols + 1}")
            rows.append([float(p) for p in parts])
    a = np.array(rows)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise ModelError(f"{fname} holds no rows or non-finite values")
    return a


# ---- fits -----------------------------------------------------------------------------

def fit_pole(f, y, g1=None):
    """g1, fp of y = g1 / (1 + j f / fp), least squares on 1/y = 1/g1 + j f / (g1 fp); with g1
    given (a pole far below the band, where only g1 fp shows), fp alone."""
    inv = 1 / np.asarray(y, dtype=complex)
    a = float(np.mean(inv.real)) if g1 is None else 1 / g1
    b = float(np.dot(inv.imag, f) / np.dot(f, f))
    if not (math.isfinite(a) and math.isfinite(b)) or a == 0 or b * a <= 0:
        raise ModelError(f"no single pole fits the path (1/g1 = {a:g}, f/(g1 fp) slope {b:g})")
    g1, fp = 1 / a, a / b
    err = np.abs(g1 / (1 + 1j * f / fp) / y - 1)
    return g1, fp, float(np.max(err))


def fit_poly(x, i, degree=5):
    """g1, g2, g3: the Taylor terms of i(x) about x = 0 from a least-squares polynomial."""
    c = np.polynomial.polynomial.polyfit(np.asarray(x), np.asarray(i), degree)
    if not np.all(np.isfinite(c)):
        raise ModelError("the DC sweep's polynomial fit is not finite")
    return float(c[1]), float(c[2]), float(c[3])


def at(f, y, f0=F0):
    k = int(np.argmin(np.abs(f - f0)))
    if abs(f[k] - f0) > 1:
        raise ModelError(f"the sweep has no point at {f0 / 1e6:g} MHz")
    return y[k]


# ---- runs -----------------------------------------------------------------------------

def rf_alone(dirname, header):
    """RF's resistance at the corner: the XRF line of cells/cs_inv.spice alone, 10 mV across."""
    m = re.search(r"(?im)^XRF\s+\S+\s+\S+\s+\S+\s+(\w+\s+.*)$", cs_text())
    if not m:
        raise ModelError("cells/cs_inv.spice has no XRF")
    deck = (f"Lipsa model: RF alone\n.include {header}\nXRF a 0 0 {m.group(1)}\nVa a 0 dc 0.01\n"
            ".control\nset num_threads=1\nop\nlet r = -0.01/i(va)\necho \"rf_ohm = $&r\"\n"
            "echo \"RUN_DONE\"\n.endc\n.end\n")
    return echoed(ngspice(dirname, "model_rf", deck), ["rf_ohm"], "rf")["rf_ohm"]


def cs_text():
    with open(os.path.join(ROOT, "cells", "cs_inv.spice")) as f:
        return f.read()


def cs_norf():
    """cells/cs_inv.spice as cs_inv_norf: RF's output end on its own port rfq, Rb's bias end
    (vbp2) on its own port rbq."""
    text = cs_text()
    new, n = re.subn(r"(?im)^(\.subckt\s+)cs_inv(\s+.*)$", r"\1cs_inv_norf\2 rfq rbq", text)
    new, k = re.subn(r"(?im)^(XRF\s+)out(\s)", r"\1rfq\2", new)
    new, b = re.subn(r"(?im)^(XRb\s+)vbp2(\s)", r"\1rbq\2", new)
    new, e = re.subn(r"(?im)^(\.ends)\s+cs_inv\s*$", r"\1 cs_inv_norf", new)
    if (n, k, b, e) != (1, 1, 1, 1):
        raise ModelError("cells/cs_inv.spice: cannot move RF's output end or Rb's bias end"
                         " (subckt, XRF out, XRb vbp2, ends)")
    return new


def characterise(dirname, header, netlist, temp):
    """Block runs and the core's runs at one corner: (model parameters, figures, sources)."""
    src, fig = {}, {}
    rf = rf_alone(dirname, header)
    src["rf"] = "rf (cells/cs_inv.spice XRF alone, schematic)"

    out = ngspice(dirname, "model_core", kit_deck("model_core.sp", header, netlist))
    op = echoed(out, ["vin_op_v", "vout_op_v"], "core")
    y, z = table(dirname, "core_y1.txt", 4), table(dirname, "core_y2.txt", 4)
    f = y[:, 0]
    if z.shape != y.shape or np.any(z[:, 0] != f):
        raise ModelError("core_y1.txt and core_y2.txt are not on one frequency grid")
    y11, y21 = y[:, 1] + 1j * y[:, 2], y[:, 3] + 1j * y[:, 4]
    y12, y22 = z[:, 1] + 1j * z[:, 2], z[:, 3] + 1j * z[:, 4]
    w0 = 2 * math.pi * F0
    yi, y22_0 = at(f, y11) - 1 / rf, at(f, y22)
    src["gin"] = src["cin"] = "core (extracted lipsa_core, Y11 at 200 MHz less 1/rf)"
    src["gout"] = src["cout"] = "core (extracted lipsa_core, Y22 at 200 MHz less 1/rf and the loop)"
    fig["core_y12_ms"] = 1e3 * abs(at(f, y12))
    fig["core_y21_ms"] = 1e3 * abs(at(f, y21))

    levels = {"vin_op": op["vin_op_v"], "vout_op": op["vout_op_v"]}
    out = ngspice(dirname, "model_cg", kit_deck("model_cg.sp", header, netlist, params=levels))
    ncg = echoed(out, ["cg_sout_50mhz", "cg_sout_200mhz", "cg_sin_50mhz", "cg_sin_200mhz"], "cg")
    a = table(dirname, "cg_ac.txt", 4)
    fc, y11c, y21c = a[:, 0], a[:, 1] + 1j * a[:, 2], a[:, 3] + 1j * a[:, 4]
    g1_cg, fp_cg, err_cg = fit_pole(fc, y21c)
    d = table(dirname, "cg_dc.txt", 1)
    _, g2_cg_blk, g3_cg = fit_poly(d[:, 0] - op["vin_op_v"], d[:, 1])
    a_cg = at(fc, y21c) / at(fc, y11c)
    for k in ("g1_cg", "fp_cg"):
        src[k] = "cg (schematic block run, Y21 over 50-880 MHz, one pole)"
    src["g3_cg"] = "cg (schematic block run, DC sweep of RFIN)"
    src["a_cg"] = src["sin_cg"] = src["sout_cg"] = "cg (schematic block run, Y21/Y11; .noise)"

    out = ngspice(dirname, "model_cs", kit_deck("model_cs.sp", header, netlist, cs_norf(),
                                                params=levels))
    ncs = echoed(out, ["cs_sout_50mhz", "cs_sout_200mhz"], "cs")
    a = table(dirname, "cs_ac.txt", 6)
    fs, y21s, kx = a[:, 0], a[:, 3] + 1j * a[:, 4], a[:, 5] + 1j * a[:, 6]
    g1_cs, fp_cs, err_cs = fit_pole(fs, y21s)
    d = table(dirname, "cs_dc.txt", 1)
    g1x, g2x, g3x = fit_poly(d[:, 0] - op["vout_op_v"], d[:, 1])
    k0 = abs(at(fs, kx))
    # the loop's pole (~3 MHz) lies far below the band, where only g_lp fp_lp shows: g_lp is the
    # inverter's transconductance from x (the DC sweep), fp_lp is fitted over the band
    a = table(dirname, "cs_loop.txt", 2)
    g_lp, fp_lp, err_lp = fit_pole(a[:, 0], a[:, 1] + 1j * a[:, 2], g1=g1x)
    y_lp = g_lp / (1 + 1j * F0 / fp_lp)
    src["g_lp"] = "cs (schematic block run, DC sweep of x: the inverter's gm as RF sees it)"
    src["fp_lp"] = "cs (schematic block run, RF's far end driven, over 50-880 MHz)"
    g2_cs_blk, g3_cs = g2x * k0 ** 2, g3x * k0 ** 3
    for k in ("g1_cs", "fp_cs"):
        src[k] = "cs (schematic block run, Y21 over 50-880 MHz, one pole)"
    src["g3_cs"] = ("cs (schematic block run, DC sweep of x with Mp2's gate at C2's ratio, times"
                    " |v(x)/v(RFIN)|^3 at 200 MHz)")
    src["sout_cs"] = "cs (schematic block run, .noise)"

    yo = y22_0 - 1 / rf - y_lp
    a2 = abs(a_cg) ** 2
    params = {
        "rf": rf, "gin": yi.real, "cin": yi.imag / w0, "gout": yo.real, "cout": yo.imag / w0,
        "g1_cg": g1_cg, "g2_cg": 0.0, "g3_cg": g3_cg, "fp_cg": fp_cg,
        "g1_cs": g1_cs, "g2_cs": G2_TRIAL, "g3_cs": g3_cs, "fp_cs": fp_cs,
        "g_lp": g_lp, "fp_lp": fp_lp,
        "sin_cg": ncg["cg_sin_200mhz"],
        "kf_cg": FLICKER * max(0.0, ncg["cg_sin_50mhz"] - ncg["cg_sin_200mhz"]),
        "a_cg": a_cg.real,
        "sout_cg": max(0.0, ncg["cg_sout_200mhz"] - a2 * ncg["cg_sin_200mhz"]),
        "sout_cs": ncs["cs_sout_200mhz"],
        "kfout": FLICKER * max(0.0, (ncg["cg_sout_50mhz"] - ncg["cg_sout_200mhz"])
                           - a2 * (ncg["cg_sin_50mhz"] - ncg["cg_sin_200mhz"])
                           + (ncs["cs_sout_50mhz"] - ncs["cs_sout_200mhz"])),
    }
    src["kf_cg"] = src["kfout"] = "cg, cs (schematic block runs, .noise at 50 and 200 MHz)"
    bad = [k for k, v in params.items() if not math.isfinite(v)]
    neg = [k for k in ("gin", "cin", "gout", "cout") if params[k] < 0]
    if bad or neg:
        raise ModelError(f"unphysical parameters: {bad or neg} (gin {params['gin']:g}, cin"
                         f" {params['cin']:g}, gout {params['gout']:g}, cout {params['cout']:g})")
    fig.update(g1_cg_fit_err_pct=100 * err_cg, g1_cs_fit_err_pct=100 * err_cs,
               g_lp_fit_err_pct=100 * err_lp,
               g2_cg_blk_ma_v2=1e3 * g2_cg_blk, g2_cs_blk_ma_v2=1e3 * g2_cs_blk,
               kx_200mhz=k0)

    # the IM2 residue from the core's own two-tone run, by scaling a trial residue
    ngspice(dirname, "model_core_twotone", kit_deck("twotone.sp", header, netlist), marker=False)
    core2, _ = twotone_figures(dirname, "twotone.raw")
    if core2["iip2_limited"] or core2["iip3_limited"]:
        raise ModelError("the core's two-tone products stand too near its floor: no residue or"
                         " third order to fit")
    ngspice(dirname, "model_twotone_trial", model_deck("model_twotone.sp", params, temp),
            model=True)
    os.replace(os.path.join(dirname, "model_twotone.raw"),
               os.path.join(dirname, "model_twotone_trial.raw"))
    trial, _ = twotone_figures(dirname, "model_twotone_trial.raw")
    if trial["iip2_limited"] or trial["iip3_limited"]:
        raise ModelError("the model's trial two-tone products stand too near its floor to scale")
    params["g2_cs"] = G2_TRIAL * 10 ** ((trial["iip2_dbm"] - core2["iip2_dbm"]) / 20)
    # the core's IMD3 holds more than the block runs' g3: their outputs are held, while the core's
    # output swings (~0.25 V peak) across the cascodes and the inverter; both paths' g3 are scaled
    # by one factor to the core's IMD3 at 300 MHz, their ratio kept from the block runs
    k3 = 10 ** ((core2["imd3_300mhz_dbc"] - trial["imd3_300mhz_dbc"]) / 20)
    params["g3_cg"] *= k3
    params["g3_cs"] *= k3
    fig["g3_scale"] = k3
    for k in ("g3_cg", "g3_cs"):
        src[k] += ", scaled to the extracted core's IMD3 at 300 MHz (twotone)"
    src["g2_cs"] = ("twotone (extracted core's IIP2, the worse IMD2 product; the model's whole v^2"
                    " residue, on the CS path)")
    src["g2_cg"] = "none (0: the residue is one term)"
    ngspice(dirname, "model_twotone", model_deck("model_twotone.sp", params, temp), model=True)
    mod2, _ = twotone_figures(dirname, "model_twotone.raw")

    # the comparison: the same fixture, sweep and ports for both
    out = ngspice(dirname, "model_core_sp", kit_deck("sp.sp", header, netlist), marker=False)
    core_sp = echoed(out, ["gain_200mhz_db", "gain_min_db", "s11_max_db"], "core sp")
    out = ngspice(dirname, "model_sp", model_deck("model_sp.sp", params, temp), model=True)
    mod_sp = echoed(out, ["gain_200mhz_db", "s11_200mhz_db", "gain_min_db"], "model sp")
    nf = ["nf_max_db", "nf_50mhz_db", "nf_500mhz_db", "nf_880mhz_db"]
    out = ngspice(dirname, "model_core_noise", kit_deck("noise.sp", header, netlist), marker=False)
    core_nf = echoed(out, nf, "core noise")
    out = ngspice(dirname, "model_noise", model_deck("model_noise.sp", params, temp), model=True)
    mod_nf = echoed(out, nf, "model noise")
    fig = {"gain_err_db": abs(mod_sp["gain_200mhz_db"] - core_sp["gain_200mhz_db"]),
           "model_gain_200mhz_db": mod_sp["gain_200mhz_db"],
           "core_gain_200mhz_db": core_sp["gain_200mhz_db"],
           "model_gain_min_db": mod_sp["gain_min_db"], "core_gain_min_db": core_sp["gain_min_db"],
           "model_iip2_dbm": mod2["iip2_dbm"], "core_iip2_dbm": core2["iip2_dbm"],
           "model_iip3_dbm": mod2["iip3_dbm"], "core_iip3_dbm": core2["iip3_dbm"],
           "pin_dbm": core2["pin_dbm"],
           **{f"model_{k}": mod_nf[k] for k in nf}, **{f"core_{k}": core_nf[k] for k in nf},
           **fig}
    return params, fig, src


def twotone_figures(dirname, fname):
    path = os.path.join(dirname, fname)
    try:
        t, v = raw.vectors(path, "time", "v(load)")
        return twotone.analyse(t, v)
    except (raw.RawError, twotone.TwoToneError) as e:
        raise ModelError(f"{fname}: {e}")


# scaled units of the printed parameters (flicker coefficients as their density at 1 MHz)
UNITS = {"rf": ("rf_ohm", 1), "gin": ("gin_ms", 1e3), "cin": ("cin_pf", 1e12),
         "gout": ("gout_ms", 1e3), "cout": ("cout_pf", 1e12), "g1_cg": ("g1_cg_ms", 1e3),
         "g2_cg": ("g2_cg_ma_v2", 1e3), "g3_cg": ("g3_cg_ma_v3", 1e3),
         "fp_cg": ("fp_cg_ghz", 1e-9), "g1_cs": ("g1_cs_ms", 1e3), "g2_cs": ("g2_cs_ma_v2", 1e3),
         "g3_cs": ("g3_cs_ma_v3", 1e3), "fp_cs": ("fp_cs_ghz", 1e-9),
         "g_lp": ("g_lp_ms", 1e3), "fp_lp": ("fp_lp_mhz", 1e-6),
         "sin_cg": ("sin_cg_pa2_hz", 1e24), "kf_cg": ("kf_cg_1mhz_pa2_hz", 1e18), "a_cg": ("a_cg", 1),
         "sout_cg": ("sout_cg_pa2_hz", 1e24), "sout_cs": ("sout_cs_pa2_hz", 1e24),
         "kfout": ("kfout_1mhz_pa2_hz", 1e18)}


def check_osdi():
    if not os.path.exists(OSDI):
        raise ModelError(f"{os.path.relpath(OSDI, ROOT)} is missing: run `make model`")
    if os.path.getmtime(OSDI) < os.path.getmtime(VA):
        raise ModelError(f"{os.path.relpath(OSDI, ROOT)} is older than model/lipsa_lna.va:"
                         " run `make model`")


def main():
    dirname = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        check_osdi()
        params, fig, src = characterise(dirname, os.environ["SIGNOFF_HEADER"],
                                        os.environ["SIGNOFF_NETLIST"],
                                        float(os.environ["SIGNOFF_TEMP"]))
    except (ModelError, KeyError, ValueError, OSError) as e:
        print(f"model: error: {e}", file=sys.stderr)
        return 1
    with open(os.path.join(dirname, "model_card.spice"), "w") as f:
        f.write(f"* lipsa_lna fitted at {os.environ.get('SIGNOFF_CORNER', '?')} by lipsa/model.py\n")
        f.write(model_card(params) + "\n")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    for k, v in params.items():
        name, scale = UNITS[k]
        print(f"{name} = {v * scale:.6g}")
    for k in params:
        print(f"model: {k} from {src[k]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
