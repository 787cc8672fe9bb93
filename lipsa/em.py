"""Electromigration of the drawn core: the operating point's device currents in the drawn conductors.

    python3 -m lipsa.em        (the `em` command bench of signoff/lipsa.toml)

layout/lipsa_core.py records every conductor that carries DC as it draws it, beside the GDS
(build/layout/lipsa_core.em.json): its metal layers in parallel with their widths across the
current (um), or a cut layer and its number of cuts, and the devices whose drain currents flow
through it, each with its share (an inner source/drain column of an ng = 3 unit carries 2/3 of the
unit's current, a bar the whole, a rail the sum of its units; a negative share flows against the
others, as along the out bus between the inverter's P and N units).

The currents are the core's operating point, run as the op bench runs it (lipsa/op.py: the five
blocks' schematics and the corner's models; the extraction is capacitance only, so the drawn core's
DC point is the schematic's): the drain current of every MOS of the five blocks, in both of the
core's DC states: RF mode (test mode off, as in every RF bench) and test mode (tm high: the RFOUT
replica and the branches' references powered, ~1.4 mA more). Each conductor is judged in each
state, and the worse state's figures are printed. A conductor carries I = |sum(share x |Id|)|.
Parallel metal layers share it by their sheet conductance, so layer k carries I (w_k / R_k) / sum_j (w_j / R_j), held against its
width times the layer's DC current density; n cuts carry I / n each, held against the cut layer's
figure. The limits and sheet resistances are the kit's tech LEF's (DCCURRENTDENSITY AVERAGE,
RESISTANCE RPERSQ): mA/um of width for a metal and, as the kit's figures read (Via1 0.4 for a
0.19 um cut), mA a cut for a cut layer. Prints:

  em_ratio_max        the worst current / limit over every conductor
  em_<layer>          the worst on each layer that the record holds (em_metal1 ... em_topvia2)
  "em: worst ..."     a line naming the conductor, its current and layers (not a figure), and one
                      such line for each layer

A missing or unreadable record, a layer without a limit or sheet resistance in the LEF, a device in
the record that the operating point lacks, a device of the operating point that no conductor of the
record carries, or a failed operating point is an error (exit 1), never a figure.
"""

import json
import os
import re
import sys

from lipsa import op

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORD = os.path.join(ROOT, "build", "layout", "lipsa_core.em.json")
BLOCKS = ("cg_pair", "mirrors", "cs_inv", "bias", "tmux")
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


class EmError(RuntimeError):
    """The record, the limits or the operating point can't be read or don't match."""


def tech_lef():
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef",
                        "sg13g2_tech.lef")


def read_limits(path):
    """{layer: (type, DC current density, sheet resistance or None)} from a tech LEF's LAYER blocks;
    layers without DCCURRENTDENSITY AVERAGE are left out."""
    try:
        text = open(path).read()
    except OSError as e:
        raise EmError(f"no tech LEF: {e}")
    limits = {}
    for m in re.finditer(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1\b", text, re.M | re.S):
        name, body = m.group(1), re.sub(r"#.*", "", m.group(2))
        kind = re.search(r"\bTYPE\s+(\w+)\s*;", body)
        dens = re.search(r"\bDCCURRENTDENSITY\s+AVERAGE\s+([\d.eE+-]+)\s*;", body)
        rsq = re.search(r"\bRESISTANCE\s+RPERSQ\s+([\d.eE+-]+)\s*;", body)
        if kind and dens:
            limits[name] = (kind.group(1).upper(), float(dens.group(1)), float(rsq.group(1)) if rsq else None)
    if not limits:
        raise EmError(f"{path}: no layer with a DC current density")
    return limits


def load_record(path):
    """The conductors of a record written by the layout script, checked for form."""
    if not os.path.exists(path):
        raise EmError(f"no electromigration record {path}: draw the core first (make gds)")
    try:
        with open(path) as f:
            rec = json.load(f)
        items = rec["conductors"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise EmError(f"{path}: not a record ({e})")
    if not items:
        raise EmError(f"{path}: the record holds no conductor")
    for it in items:
        ok = isinstance(it, dict) and isinstance(it.get("where"), str) and it.get("currents")
        ok = ok and all(isinstance(d, str) and isinstance(s, (int, float)) and s != 0
                        for d, s in it["currents"])
        if ok and "layers" in it:
            ok = bool(it["layers"]) and all(isinstance(l, str) and w > 0 for l, w in it["layers"])
        elif ok:
            ok = isinstance(it.get("cut"), str) and isinstance(it.get("cuts"), int) and it["cuts"] >= 1
        if not ok:
            raise EmError(f"{path}: unreadable conductor {it}")
    return items


def evaluate(items, currents, limits):
    """Every conductor's ratio of current to its limit, per layer: a list of (ratio, layer, where,
    text), one for each layer of each conductor. currents: {device: drain current in A}."""
    recorded = {d for it in items for d, _ in it["currents"]}
    unknown = sorted(recorded - set(currents))
    if unknown:
        raise EmError(f"the record names devices that the operating point lacks: {', '.join(unknown[:8])}")
    missing = sorted(set(currents) - recorded)
    if missing:
        more = f" and {len(missing) - 8} more" if len(missing) > 8 else ""
        raise EmError(f"devices of the operating point that no recorded conductor carries: "
                      f"{', '.join(missing[:8])}{more}")
    out = []
    for it in items:
        i_ma = abs(sum(s * abs(currents[d]) for d, s in it["currents"])) * 1e3
        if "layers" in it:
            g = 0.0
            for layer, w in it["layers"]:
                kind, _, rsq = limits.get(layer, (None, None, None))
                if kind != "ROUTING" or not rsq:
                    raise EmError(f"{it['where']}: {layer} has no DC current density or sheet resistance "
                                  f"in the tech LEF")
                g += w / rsq
            desc = " + ".join(f"{l} {w:g} um" for l, w in it["layers"])
            for layer, w in it["layers"]:
                _, dens, rsq = limits[layer]
                share = i_ma * (w / rsq) / g
                out.append((share / (w * dens), layer, it["where"],
                            f"{share:.3f} of {i_ma:.3f} mA in {desc}"))
        else:
            layer, n = it["cut"], it["cuts"]
            kind, dens, _ = limits.get(layer, (None, None, None))
            if kind != "CUT":
                raise EmError(f"{it['where']}: {layer} is no cut layer with a DC current limit in the "
                              f"tech LEF")
            out.append((i_ma / n / dens, layer, it["where"], f"{i_ma:.3f} mA over {n} cuts"))
    return out


def figures(results):
    """{figure: value} and the worst entry of each layer."""
    worst = {}
    for r in results:
        if r[1] not in worst or r[0] > worst[r[1]][0]:
            worst[r[1]] = r
    res = {"em_ratio_max": max(r[0] for r in results)}
    for layer in sorted(worst, key=lambda l: (not l.startswith(("Metal", "TopMetal")), l)):
        res["em_" + layer.lower()] = worst[layer][0]
    return res, worst


def spice_lines(path):
    """The logical lines of a SPICE file as token lists: "+" continuation lines joined to the line
    they continue, comment lines ("*") dropped."""
    out = []
    for line in open(path):
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0] == "+" and out:
            out[-1] += t[1:]
        elif t[0].startswith("+") and out:
            out[-1] += [t[0][1:]] + t[1:]
        else:
            out.append(t)
    return out


def instances():
    """{device name: (probe path, model)} of every MOS in the five blocks, through subcircuits of a
    block's own file (tmux's channels and their level shifters): "tmux.Xc0.Xls.XMnx" ->
    xmux.xc0.xls.xmnx."""
    top = {}
    for t in spice_lines(os.path.join(ROOT, "cells", "lipsa_core.spice")):
        if t and t[0].upper().startswith("X") and t[-1] in BLOCKS:
            top[t[-1]] = t[0].lower()
    if set(top) != set(BLOCKS):
        raise EmError(f"cells/lipsa_core.spice instantiates {sorted(top)}, not the five blocks")
    out = {}
    for block in BLOCKS:
        subckts, cur = {}, None
        for t in spice_lines(os.path.join(ROOT, "cells", block + ".spice")):
            if t[0].lower() == ".subckt":
                cur = subckts.setdefault(t[1], [])
            elif t[0].lower() == ".ends":
                cur = None
            elif cur is not None and t[0].upper().startswith("X"):
                model = [x for x in t[1:] if "=" not in x][-1]
                cur.append((t[0], model))

        def walk(sub, names, path):
            if sub not in subckts:
                raise EmError(f"cells/{block}.spice has no subcircuit {sub}")
            for inst, model in subckts[sub]:
                if model in MOS_MODELS:
                    out[".".join([block] + names + [inst])] = (".".join([path] + [n.lower() for n in names]
                                                                        + [inst.lower()]), model)
                elif model in subckts:
                    walk(model, names + [inst], path)
        walk(block, [], top[block])
    return out


def read_currents(out, devs):
    """{device: drain current (A)} from the run's "EM name ids" lines; every device must answer."""
    cur = {}
    for line in out.splitlines():
        t = line.split()
        if t[:1] == ["EM"] and len(t) == 3:
            try:
                cur[t[1]] = float(t[2])
            except ValueError:
                raise EmError(f"unreadable current: {line}")
    if set(cur) != set(devs):
        lost = sorted(set(devs) - set(cur))
        raise EmError(f"read {len(cur)} of {len(devs)} drain currents (missing {', '.join(lost[:5])})")
    return cur


TIES_RF = ("Xlo_tm tm vddd 0 sg13g2_tielo", "Xhi_tmb tmb vddd 0 sg13g2_tiehi")
TIES_TEST = ("Xhi_tm tm vddd 0 sg13g2_tiehi", "Xlo_tmb tmb vddd 0 sg13g2_tielo")


def test_mode(text):
    """The op deck with test mode on: tm tied high and tmb low (every channel stays open)."""
    for rf, test in zip(TIES_RF, TIES_TEST):
        if text.count(rf) != 1:
            raise EmError(f"benches/op.sp: no line '{rf}' to turn test mode on")
        text = text.replace(rf, test)
    return text


def main():
    dirname = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        items = load_record(RECORD)
        limits = read_limits(tech_lef())
        devs = instances()
        probes = [f"echo \"EM {name} $&{op.probe(path, model, 'ids')}\""
                  for name, (path, model) in devs.items()]
        text = op.deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], probes,
                       by="lipsa/em.py")
        results = []
        for state, deck in (("RF mode", text), ("test mode", test_mode(text))):
            out = op.run(dirname, deck, name="em_run" if state == "RF mode" else "em_run_test")
            results += [(r[0], r[1], f"{r[2]} ({state})", r[3])
                        for r in evaluate(items, read_currents(out, devs), limits)]
        res, worst = figures(results)
    except (EmError, op.OpError, KeyError, ValueError, OSError) as e:
        print(f"em: error: {e}", file=sys.stderr)
        return 1
    top = max(worst.values())
    print(f"em: worst {top[0]:.3f} on {top[1]} at {top[2]}: {top[3]}")
    for layer, (ratio, _, where, text) in worst.items():
        print(f"em: {layer} worst {ratio:.3f} at {where}: {text}")
    for k, v in res.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
