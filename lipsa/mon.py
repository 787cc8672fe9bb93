"""The test mux read channel by channel through TMON: the monitor row and the screen's readings.

    python3 -m lipsa.mon            the `mon` command bench of signoff/lipsa.toml
    python3 -m lipsa.mon --post [--slots N]
                                    the post script of the tester deck (benches/tester.toml):
                                    figures from $SIGNOFF_DIR/mon.raw, of its first N slots

The command bench wires the core from its five blocks' schematics ($SIGNOFF_NETLIST, the cells
listed in its `cell` key, with the corner's models in $SIGNOFF_HEADER), the top lipsa around it
(cells/lipsa.spice) and the controller's gate netlist as kit standard cells
(build/ctrl/lipsa_ctrl.spice, `make ctrl-netlist`), then runs benches/mon.sp, whose sequence is
benches/mon_body.spice: so the monitor row stands on the schematic, as the specification holds
it, even where the other benches simulate the drawn core's extraction.

From mon.raw (linearized on a 5 ns grid by the deck) at each slot's selection ts and reading
ts + tread, by index:

    err_<ch>_mv     |V(TMON) - V(node)| at the reading                      (row monitor: err_mv,
    err_mv          the worst channel's                                       at most 2 mV)
    move_<ch>_mv    |V(TMON)| moved in the 1 us after selection (> 100 mV, else the channel never
                    closed: an error)
    read_<ch>_v     V(TMON) at the reading: what the tester reads
    shift_<ch>_mv   the largest |V(line, reading) - V(line, ts - 10 ns)| over the LNA's bias lines
                    (vbn, vbp, vbp2, vcn, vcp, pb, iref) and RFOUT: the bias moved by the reading
    shift_mv        the worst of them
    tm_shift_mv     the largest move of the same lines (and pb, iref) from before test mode
                    (ten - 10 ns) to before the first selection: what test mode leaves on the bias
    tm_kick_mv      the largest move of any of them at any instant in that interval: the charge
                    that entering test mode throws onto the lines
    tmon_before_sel_mv  the largest |V(TMON)| before the first selection (> 100 mV: not high
                    impedance outside a channel, an error)

and the production screen's figure, and the branch readings where the run read them, from the
readings alone (as a tester has them):

    d_rfout_mv = read_rfout - read_rep      RFOUT against the replica of a balanced part
    n_mv       = read_sn - read_rn          the NMOS branch against its reference (Mn5's copy)
    p_mv       = read_sp - read_rp          the PMOS branch against its reference (Mp5's copy)
    ratio_pct  = 0.1 x (G_P x p_mv + G_N x n_mv)
                                            the branches' current ratio I_p / I_n against the
                                            references', in %: each reading times its cascode's
                                            gm/Id (G_N, G_P below)

The slots run in the order of SLOTS (the screen's two channels first); the tester's program reads
its first two (--slots 2), the monitor row all six.

A missing or short raw file, a missing vector, a run that failed, a channel that never closed or
a TMON that left 0 V before any selection is an error (exit 1), never a figure.
"""

import argparse
import os
import re
import sys

import numpy as np

from lipsa import op, raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BODY = os.path.join(ROOT, "benches", "mon_body.spice")
DT = 5e-9
# slot order of the sequence (benches/mon_body.spice): TEST_SEL code and the node it reads
CHANNELS = {0: "sn", 1: "rn", 2: "sp", 3: "rp", 4: "rfout", 5: "rep"}
SLOTS = (4, 5, 2, 0, 1, 3)
NODE = {"sn": "xdut.xcore.sn", "rn": "xdut.xcore.rn", "sp": "xdut.xcore.sp",
        "rp": "xdut.xcore.rp", "rfout": "rfout", "rep": "xdut.xcore.rep"}
LINES = {"vbn": "xdut.xcore.vbn", "vbp": "xdut.xcore.vbp", "vbp2": "xdut.xcore.vbp2",
         "vcn": "xdut.xcore.vcn", "vcp": "xdut.xcore.vcp", "pb": "xdut.xcore.xbias.pb",
         "iref": "iref", "rfout": "rfout"}
# gm/Id of the cascodes at the typical operating point (an op of the schematic at tt, 3.3 V, 27 C:
# Mn5 17.2 mS at 2.36 mA, Mp5 8.58 mS at 2.51 mA): a reading's mV to its branch current's %
G_N, G_P = 7.27, 3.42
MOVE_MIN_MV = 100.0
OFF_MAX_MV = 100.0
TMOVE = 1e-6


class MonError(Exception):
    """The run cannot give a figure."""


def schedule(path=BODY):
    """ten, tpre, tslot, tread (s) from the body's .param lines."""
    text = open(path).read()
    out = {}
    for key in ("ten", "tpre", "tslot", "tread"):
        m = re.search(rf"(?im)^\.param\b.*\b{key}=([\d.]+)(u|n)\b", text)
        if not m:
            raise MonError(f"{os.path.relpath(path, ROOT)}: no .param {key}")
        out[key] = float(m.group(1)) * {"u": 1e-6, "n": 1e-9}[m.group(2)]
    return out


def figures(path, sched, nslots=len(SLOTS)):
    """The figures of one run from its mon.raw, its first nslots slots."""
    names = ["time", "v(tmon)"] + [f"v({n})" for n in NODE.values()] + \
            [f"v({n})" for n in LINES.values()]
    names = list(dict.fromkeys(names))
    try:
        vec = dict(zip(names, raw.vectors(path, *names)))
    except (raw.RawError, OSError, KeyError, ValueError) as e:
        raise MonError(f"{path}: {e}")
    t = np.real(vec["time"])
    tm = np.real(vec["v(tmon)"])

    def at(x):
        k = int(round(x / DT))
        if k < 0 or k >= len(t) or abs(t[k] - x) > DT / 2:
            raise MonError(f"{path}: no point at {x * 1e6:.3f} us (the run ends at {t[-1] * 1e6:.3f} us)")
        return k

    def v(name, k):
        val = float(np.real(vec[f"v({name})"][k]))
        if not np.isfinite(val):
            raise MonError(f"{path}: v({name}) is not finite at {t[k] * 1e6:.3f} us")
        return val

    ten, tpre, tslot, tread = (sched[k] for k in ("ten", "tpre", "tslot", "tread"))
    res = {}
    k_first = at(ten + tpre)
    res["tmon_before_sel_mv"] = 1e3 * float(np.max(np.abs(tm[:k_first])))
    if res["tmon_before_sel_mv"] > OFF_MAX_MV:
        raise MonError(f"TMON is not high impedance outside a channel: it reached "
                       f"{res['tmon_before_sel_mv']:.1f} mV before the first selection")
    k_pre, k_tm = at(ten - 10e-9), at(ten + tpre - 10e-9)
    res["tm_shift_mv"] = max(1e3 * abs(v(n, k_tm) - v(n, k_pre)) for n in LINES.values())
    kicks = {n: 1e3 * float(np.max(np.abs(np.real(vec[f"v({p})"][k_pre:k_tm + 1]) - v(p, k_pre))))
             for n, p in LINES.items()}
    kick_at = max(kicks, key=kicks.get)
    res["tm_kick_mv"] = kicks[kick_at]
    where = {}
    for slot, code in enumerate(SLOTS[:nslots]):
        ch = CHANNELS[code]
        ts = ten + tpre + slot * tslot
        k0, k1, kr, kb = at(ts), at(ts + TMOVE), at(ts + tread), at(ts - 10e-9)
        move = 1e3 * abs(tm[k1] - tm[k0])
        if move <= MOVE_MIN_MV:
            raise MonError(f"channel {code} ({ch}) never closed: TMON moved {move:.1f} mV in the "
                           f"1 us after its selection")
        res[f"move_{ch}_mv"] = move
        res[f"read_{ch}_v"] = float(tm[kr])
        res[f"node_{ch}_v"] = v(NODE[ch], kr)
        res[f"err_{ch}_mv"] = 1e3 * abs(tm[kr] - res[f"node_{ch}_v"])
        shifts = {n: 1e3 * abs(v(p, kr) - v(p, kb)) for n, p in LINES.items()}
        worst = max(shifts, key=shifts.get)
        res[f"shift_{ch}_mv"] = shifts[worst]
        where[ch] = worst
    chs = [CHANNELS[c] for c in SLOTS[:nslots]]
    res["err_mv"] = max(res[f"err_{c}_mv"] for c in chs)
    res["shift_mv"] = max(res[f"shift_{c}_mv"] for c in chs)
    for name, a, b in (("d_rfout_mv", "rfout", "rep"), ("n_mv", "sn", "rn"), ("p_mv", "sp", "rp")):
        if a in chs and b in chs:
            res[name] = 1e3 * (res[f"read_{a}_v"] - res[f"read_{b}_v"])
    if "n_mv" in res and "p_mv" in res:
        res["ratio_pct"] = 0.1 * (G_P * res["p_mv"] + G_N * res["n_mv"])
    worst_ch = max(chs, key=lambda c: res[f"shift_{c}_mv"])
    notes = [f"mon: worst error on channel {max(chs, key=lambda c: res[f'err_{c}_mv'])}",
             f"mon: the largest bias shift while a line is read: {where[worst_ch]} while "
             f"{worst_ch} is read",
             f"mon: the largest move on entering test mode: {kick_at}"]
    return res, notes


def deck(header, netlist):
    """The command bench's deck: models, the blocks, the core and the top, the controller's
    gates, then benches/mon.sp with its includes resolved here."""
    pdk = os.environ["PDK_ROOT"]
    stdcell = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                           "sg13g2_stdcell.spice")
    ctrl = os.path.join(ROOT, "build", "ctrl", "lipsa_ctrl.spice")
    if not os.path.exists(ctrl):
        raise MonError("build/ctrl/lipsa_ctrl.spice is missing: run make ctrl-netlist")

    def inline(path):
        out = []
        for line in open(os.path.join(ROOT, path)):
            m = re.match(r"(?i)^\.include\s+(\S+)", line)
            if m and m.group(1).startswith(("cells/", "benches/")):
                out.append(inline(m.group(1)))
            elif m and m.group(1).endswith("build/ctrl/lipsa_ctrl.spice"):
                out.append(f".include {ctrl}\n")
            elif line.strip().lower() == ".end":
                continue
            else:
                out.append(line)
        return "".join(out)

    mon = open(os.path.join(ROOT, "benches", "mon.sp")).read().split("\n", 1)
    body = inline("benches/mon.sp").split("\n", 1)[1]
    gated = os.environ.get("SIGNOFF_CLK_GATED")     # --at clk_gated=0: CLK running throughout
    if gated is not None:
        if gated not in ("0", "1", "0.0", "1.0"):
            raise MonError(f"clk_gated = {gated}: 0 (CLK running) or 1 (the tester's bursts)")
        body, n = re.subn(r"(?m)^(\.param clk_gated=)1\b", rf"\g<1>{int(float(gated))}", body)
        if n != 1:
            raise MonError("benches/mon.sp: no '.param clk_gated=1' line to set")
        mode = "CLK in the tester program's bursts" if float(gated) else "CLK running throughout"
        print(f"mon: clk_gated = {int(float(gated))} ({mode})")
    return (f"{mon[0]} (written by lipsa/mon.py)\n.include {header}\n.include {netlist}\n"
            f".include {stdcell}\n{body}\n.end\n")


TRAP = ".options method=trap"
GEAR = ".options method=gear"


def run(dirname, text):
    """The deck run as op runs its own (lipsa/op.py); the operating-point lines and errors that
    the deck echoes are passed on. A run that ngspice stops with 'Timestep too small' (a Newton
    failure at a clock edge, notes/failures.md 31) is run once more with the other integration
    method, gear in place of the body's trapezoidal rule, and says so; a second stop, or any other
    failure, is an error."""
    decks = [("mon_run", text)]
    if TRAP in text:
        decks.append(("mon_run_gear", text.replace(TRAP, GEAR)))
    for k, (name, deck) in enumerate(decks):
        try:
            out = op.run(dirname, deck, name=name, done="MON_DONE")
            break
        except op.OpError as e:
            log = open(os.path.join(dirname, name + ".log")).read()
            stop = re.search(r"Timestep too small; time = (\S+),[^\n]*?trouble with node (\S+)", log)
            if stop is None or k == len(decks) - 1:
                raise MonError(str(e)) from None
            print(f"mon: note: the {name} run stopped at {float(stop.group(1)) * 1e6:.3f} us "
                  f"('timestep too small', node {stop.group(2)}); run again with {GEAR}")
    for line in out.splitlines():
        if line.startswith(("op_", "error")):
            print(line)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--post", action="store_true", help="only read $SIGNOFF_DIR/mon.raw")
    ap.add_argument("--slots", type=int, default=len(SLOTS), choices=range(1, len(SLOTS) + 1),
                    help="slots the deck ran (its nslots)")
    args = ap.parse_args(argv)
    dirname = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        if not args.post:
            run(dirname, deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
        res, notes = figures(os.path.join(dirname, "mon.raw"), schedule(), args.slots)
    except (MonError, KeyError, OSError) as e:
        print(f"mon: error: {e}", file=sys.stderr)
        return 1
    for n in notes:
        print(n)
    for k, val in res.items():
        print(f"{k} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
