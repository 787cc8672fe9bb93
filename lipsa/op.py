"""Operating point of the core: headroom of the signal path, mirror ratios, bias currents.

    python3 -m lipsa.op        (the `op` command bench of signoff/lipsa.toml)

The core is wired here from its five blocks' schematics (cells/lipsa_core.spice, the subcircuit
renamed lipsa_core_op), so that every device keeps its schematic name even where a drawn and
extracted lipsa_core stands in the other benches: signoff gives this bench the blocks listed in
its `cell` key ($SIGNOFF_NETLIST) and the corner's models ($SIGNOFF_HEADER). Capacitance-only
extraction leaves the DC point unchanged, so the schematic's operating point is the drawn core's.
The deck (benches/op.sp) holds the supplies, reference and fixture; this script adds the probes
of every MOS unit of the signal path and of the bias sources, runs ngspice once, and prints:

  sat_margin_min_mv   lowest Vds - Vdsat over the signal-path devices (PSP's vsat), in mV
                      (a line "op: worst saturation margin at <device>" names it; not a figure)
  ratio_p, ratio_n    DC current of the output units over the reference units, each mirror
  i1_ma               the stack current I1 (Mn1's units), which follows the replica's Vgs; it is
                      printed, not held to a ratio (the narrow replica runs at another density)
  bias_err_max_pct    largest |I / I_design - 1| over the bias block's current sources, in %
  err_<source>_pct    each source's own error; I_design is the source's width ratio times the
                      current of the reference diode that it mirrors, measured in the same run

A failed or missing operating point, a probe that ngspice cannot read, or a device that the cells
no longer hold is an error (exit 1), never a figure.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Signal-path blocks and the MOS instance prefixes of the signal path in them.
SIGNAL = {"cg_pair": ("xcg", ("XMn1", "XMp1", "XMp3", "XMn3")),
          "mirrors": ("xmir", ("XMp4", "XMn4", "XMp5", "XMn5")),
          "cs_inv": ("xcs", ("XMn2", "XMp2"))}
# Current sources of cells/bias.spice: (source, its reference diode); the design current is the
# width ratio times the reference's measured current.
BIAS = (("XMnba", "XMnr"), ("XMnbc", "XMnr"), ("XMnbe", "XMnr"), ("XMnbp", "XMnr"),
        ("XMpbr", "XMpbd"), ("XMpbc", "XMpbd"))
MOS = re.compile(r"^(X\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_hv_[np]mos)\s+(.*)$", re.I)


class OpError(RuntimeError):
    """The operating point could not be found or read."""


def devices(cell):
    """{instance: (model, width in um)} of the MOS in cells/<cell>.spice."""
    out = {}
    with open(os.path.join(ROOT, "cells", cell + ".spice")) as f:
        for line in f:
            m = MOS.match(line.strip())
            if m:
                w = re.search(r"\bw=([\d.]+)u", m.group(3))
                out[m.group(1)] = (m.group(2).lower(), float(w.group(1)))
    if not out:
        raise OpError(f"cells/{cell}.spice holds no MOS")
    return out


def probe(path, model, param):
    inner = "nsg13_hv_nmos" if model.endswith("nmos") else "nsg13_hv_pmos"
    return f"@n.xcore.{path}.{inner}[{param}]"


def op_probes():
    """The op bench's probe lines: Vdsat and current of the signal path, current of the bias block."""
    probes = []
    for cell, (inst, prefixes) in SIGNAL.items():
        for name, (model, _) in devices(cell).items():
            if name.startswith(prefixes):
                path = f"{inst}.{name.lower()}"
                probes.append(f"echo \"SIG {cell}.{name} $&{probe(path, model, 'vsat')} "
                              f"$&{probe(path, model, 'ids')}\"")
    for name, (model, _) in devices("bias").items():
        path = f"xbias.{name.lower()}"
        probes.append(f"echo \"BIAS {name} $&{probe(path, model, 'ids')}\"")
    return probes


def deck(header, netlist, probes=None, by="lipsa/op.py"):
    """The deck text: models, the five blocks, the core renamed, the bench body, the probes (the
    op bench's own unless others are given; `by` names the script for the deck's title)."""
    core = open(os.path.join(ROOT, "cells", "lipsa_core.spice")).read()
    core = re.sub(r"(?im)^(\.(subckt|ends)\s+)lipsa_core\b", r"\1lipsa_core_op", core)
    body = open(os.path.join(ROOT, "benches", "op.sp")).read()
    stdcell = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                           "spice", "sg13g2_stdcell.spice")
    control = "\n".join(op_probes() if probes is None else probes)
    return (f"Lipsa op (written by {by} from benches/op.sp)\n"
            f".include {header}\n.include {netlist}\n.include {stdcell}\n{core}\n"
            + body.replace("* @PROBES@", control))


def run(dirname, text, name="op_run", done="OP_DONE"):
    """Run the deck in dirname as NAME.sp (log NAME.log); returns ngspice's output. A run that
    exits non-zero or never prints `done` is an error."""
    with open(os.path.join(dirname, name + ".sp"), "w") as f:
        f.write(text)
    pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(dirname, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        for osdi in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            f.write(f"osdi {os.path.join(pdk, osdi)}\n")
    r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=dirname, capture_output=True, text=True)
    with open(os.path.join(dirname, name + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or done not in r.stdout:
        raise OpError(f"ngspice failed (exit {r.returncode}); see {name}.log:\n"
                      f"{r.stdout[-800:]}{r.stderr[-800:]}")
    return r.stdout


def figures(out):
    sig, bias = {}, {}
    for line in out.splitlines():
        parts = line.split()
        if parts[:1] == ["SIG"] and len(parts) == 4:
            sig[parts[1]] = (float(parts[2]), float(parts[3]))
        elif parts[:1] == ["BIAS"] and len(parts) == 3:
            bias[parts[1]] = float(parts[2])
    want_sig = sum(1 for c, (_, p) in SIGNAL.items() for n in devices(c) if n.startswith(p))
    if len(sig) != want_sig or len(bias) != len(devices("bias")):
        raise OpError(f"read {len(sig)} of {want_sig} signal-path and {len(bias)} of "
                      f"{len(devices('bias'))} bias probes")
    worst = min(sig, key=lambda k: sig[k][0])
    res = {"sat_margin_min_mv": sig[worst][0] * 1e3}
    cur = {k.split(".")[1]: v[1] for k, v in sig.items()}
    units = lambda p: sum(abs(v) for k, v in cur.items() if k.startswith(p))
    res["ratio_p"] = units("XMp4") / units("XMp3")
    res["ratio_n"] = units("XMn4") / units("XMn3")
    res["i1_ma"] = units("XMn1") * 1e3
    wb = devices("bias")
    errs = {}
    for src, ref in BIAS:
        design = abs(bias[ref]) * wb[src][1] / wb[ref][1]
        errs[src] = 100 * (abs(bias[src]) / design - 1)
    res["bias_err_max_pct"] = max(abs(e) for e in errs.values())
    for k, e in errs.items():
        res[f"err_{k.lower()}_pct"] = e
    return res, worst


def main():
    dirname = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        out = run(dirname, deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
        res, worst = figures(out)
    except (OpError, KeyError, ValueError, OSError) as e:
        print(f"op: error: {e}", file=sys.stderr)
        return 1
    print(f"op: worst saturation margin at {worst}")
    for k, v in res.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
