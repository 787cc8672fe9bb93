"""Datasheet plots of Lipsa at the five locked corners.

    python3 -m lipsa.plots [OUTDIR] [band|iip2|model ...]   (from the project root; default doc/, all)

  band   the `sp` and `noise` benches: doc/lipsa_sp.png (gain, S11) and doc/lipsa_nf.png (NF)
  iip2   the two-tone benches at -28, -22 and -16 dBm a tone: doc/lipsa_iip2.png (IIP2, the
         worse product, against the tone level)
  model  the `model` bench: doc/lipsa_model.png (|S21|^2 of the Verilog-A model against the
         transistors it was fitted to, across the band)

Each bench runs at the five corners through `signoff sim` (no mismatch; $PLOTS_JOBS processes,
default 3), into its own folder under build/plots/. The PNGs it writes are generated files: this module is their generator, and each
plot's title names its source, read from the netlist each run simulated (the drawn core's
extraction once lipsa_core is listed with its layout, else the schematic), and its run. A bench
that fails, a raw or figure that is missing, or runs of mixed sources, stop it with exit 1.
"""

import os
import subprocess
import sys

import numpy as np

from lipsa import raw

CORNERS = ("tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot")
CONFIG = "signoff/lipsa.toml"


SOURCES = set()
FOLDERS = {}
JOBS = int(os.environ.get("PLOTS_JOBS", "3"))       # ngspice processes at once, one thread each
LEVELS = (("twotone_low", -28), ("twotone", -22), ("twotone_high", -16))


def run(bench, corner):
    """The run folder of BENCH at CORNER, all five corners simulated on its first call."""
    if bench not in FOLDERS:
        out = f"build/plots/{bench}"
        cmd = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "--samples", "0",
               "-j", str(JOBS), "--out", out]
        res = subprocess.run(cmd, capture_output=True, text=True)
        if res.returncode != 0:
            sys.exit(f"plots: {' '.join(cmd)} failed:\n{res.stdout}{res.stderr}")
        FOLDERS[bench] = os.path.join(out, "spec", bench)
    folder = os.path.join(FOLDERS[bench], corner)
    with open(os.path.join(folder, "cells.spice")) as f:
        SOURCES.add("extracted layout" if "lipsa_core, extracted by" in f.read() else "schematic")
    return folder


def printed(folder, logname):
    """name -> value of the `name = value` lines a run printed (post.log or command.log)."""
    out = {}
    with open(os.path.join(folder, logname)) as f:
        for line in f:
            name, sep, value = line.partition(" = ")
            if sep:
                try:
                    out[name.strip()] = float(value.split()[0])
                except (ValueError, IndexError):
                    pass
    return out


def source():
    if len(SOURCES) != 1:
        sys.exit(f"plots: the runs simulated different netlists: {sorted(SOURCES)}")
    return next(iter(SOURCES))


def main(argv):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    outdir = argv[0] if argv else "doc"
    which = set(argv[1:]) or {"band", "iip2", "model"}
    bad = which - {"band", "iip2", "model"}
    if bad:
        sys.exit(f"plots: no plot {sorted(bad)}")
    os.makedirs(outdir, exist_ok=True)
    if "band" in which:
        band(plt, outdir)
    if "iip2" in which:
        iip2(plt, outdir)
    if "model" in which:
        model(plt, outdir)
    return 0


def iip2(plt, outdir):
    fig, ax = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        pts = []
        for bench, pin in LEVELS:
            got = printed(run(bench, corner), "post.log")
            if "iip2_dbm" not in got or got.get("pin_dbm") != pin:
                sys.exit(f"plots: {bench} at {corner} printed no iip2_dbm at {pin} dBm")
            pts.append((pin, got["iip2_dbm"]))
        ax.plot(*zip(*pts), marker="o", label=corner)
    ax.axhline(20, color="k", lw=0.8, ls="--")
    finish(fig, ax, os.path.join(outdir, "lipsa_iip2.png"), "tone level, each of two (dBm)",
           "IIP2, worse product (dBm)",
           f"Lipsa IIP2 against tone level, {source()} (twotone benches, signoff sim)")


def finish(fig, ax, path, xlabel, ylabel, title):
    """Labels, grid and legend of a one-axes plot, then the PNG."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=5)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    print(f"plots: wrote {path}")


def model(plt, outdir):
    fig, ax = plt.subplots(figsize=(6, 3.4))
    for k, corner in enumerate(CORNERS):
        folder = run("model", corner)
        if "gain_err_db" not in printed(folder, "command.log"):
            sys.exit(f"plots: the model bench at {corner} printed no gain_err_db")
        f, s21 = raw.vectors(os.path.join(folder, "sp.raw"), "frequency", "s_2_1")
        m = np.loadtxt(os.path.join(folder, "model_sp.txt"), skiprows=1)
        if m.ndim != 2 or m.shape[0] != len(f):
            sys.exit(f"plots: model_sp.txt at {corner} is not on the core's sweep")
        color = f"C{k}"
        ax.plot(np.real(f) / 1e6, 20 * np.log10(np.abs(s21)), color=color, label=corner)
        ax.plot(m[:, 0] / 1e6, m[:, 1], color=color, ls="--")
    ax.axvline(200, color="k", lw=0.6, ls=":")
    finish(fig, ax, os.path.join(outdir, "lipsa_model.png"), "frequency (MHz)", "|S21|^2 (dB)",
           f"Lipsa model (dashed) against the transistors ({source()}), model bench")


def band(plt, outdir):
    fig1, (ax_g, ax_s) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    fig2, ax_n = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        f, s11, s21 = raw.vectors(os.path.join(run("sp", corner), "sp.raw"),
                                  "frequency", "s_1_1", "s_2_1")
        fn, nf = raw.vectors(os.path.join(run("noise", corner), "noise.raw"), "frequency", "nf")
        mhz = np.real(f) / 1e6
        ax_g.plot(mhz, 20 * np.log10(np.abs(s21)), label=corner)
        ax_s.plot(mhz, 20 * np.log10(np.abs(s11)), label=corner)
        ax_n.plot(np.real(fn) / 1e6, np.real(nf), label=corner)
    ax_g.axhline(10, color="k", lw=0.8, ls="--")
    ax_s.axhline(-7, color="k", lw=0.8, ls="--")
    ax_n.axhline(5, color="k", lw=0.8, ls="--")
    ax_g.set_ylabel("|S21|^2 (dB)")
    ax_s.set_ylabel("|S11| (dB)")
    ax_s.set_xlabel("frequency (MHz)")
    ax_n.set_ylabel("NF (dB)")
    ax_n.set_xlabel("frequency (MHz)")
    ax_g.set_title(f"Lipsa gain and match, {source()} (sp bench, signoff sim)", fontsize=9)
    ax_n.set_title(f"Lipsa noise figure, {source()} (noise bench, signoff sim), referred to 290 K",
                   fontsize=9)
    for ax in (ax_g, ax_s, ax_n):
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7, ncol=5)
    fig1.tight_layout()
    fig2.tight_layout()
    fig1.savefig(os.path.join(outdir, "lipsa_sp.png"), dpi=90)
    fig2.savefig(os.path.join(outdir, "lipsa_nf.png"), dpi=90)
    print(f"plots: wrote {outdir}/lipsa_sp.png and {outdir}/lipsa_nf.png")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
