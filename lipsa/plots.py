"""Datasheet plots of Lipsa: gain, S11 and NF across the band at the five locked corners.

    python3 -m lipsa.plots [OUTDIR]       (from the project root; default doc/)

Runs the `sp` and `noise` benches at each corner through `signoff sim` (no mismatch), each into
its own folder under build/plots/, reads the sp.raw and noise.raw they write, and draws
doc/lipsa_sp.png and doc/lipsa_nf.png. The PNGs it writes are generated files: this module is
their generator, and each plot's title names its source, read from the netlist each run
simulated (the drawn core's extraction once lipsa_core is listed with its layout, else the
schematic), and its run. A bench that fails, or a raw file that is missing or short, or runs of
mixed sources, stop it with exit 1.
"""

import os
import subprocess
import sys

import numpy as np

from lipsa import raw

CORNERS = ("tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot")
CONFIG = "signoff/lipsa.toml"


SOURCES = set()


def run(bench, corner):
    out = f"build/plots/{bench}_{corner}"
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", out]
    res = subprocess.run(cmd, capture_output=True, text=True)
    if res.returncode != 0:
        sys.exit(f"plots: {' '.join(cmd)} failed:\n{res.stdout}{res.stderr}")
    folder = os.path.join(out, "spec", bench, corner)
    with open(os.path.join(folder, "cells.spice")) as f:
        SOURCES.add("extracted layout" if "lipsa_core, extracted by" in f.read() else "schematic")
    return folder


def main(argv):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    outdir = argv[0] if argv else "doc"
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
    if len(SOURCES) != 1:
        sys.exit(f"plots: the runs simulated different netlists: {sorted(SOURCES)}")
    source = SOURCES.pop()
    ax_g.set_title(f"Lipsa gain and match, {source} (sp bench, signoff sim)", fontsize=9)
    ax_n.set_title(f"Lipsa noise figure, {source} (noise bench, signoff sim), referred to 290 K",
                   fontsize=9)
    for ax in (ax_g, ax_s, ax_n):
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7, ncol=5)
    fig1.tight_layout()
    fig2.tight_layout()
    os.makedirs(outdir, exist_ok=True)
    fig1.savefig(os.path.join(outdir, "lipsa_sp.png"), dpi=90)
    fig2.savefig(os.path.join(outdir, "lipsa_nf.png"), dpi=90)
    print(f"plots: wrote {outdir}/lipsa_sp.png and {outdir}/lipsa_nf.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
