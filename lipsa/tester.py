"""The production IM2 screen of Lipsa (`make tester`): every mux channel read through TMON, both
branches, their current ratio and RFOUT's balance judged against static limits, scored against
each part's IIP2.

    python3 -m lipsa.tester run [-j CORES] [--out DIR]      every run of the plan, then the score
    python3 -m lipsa.tester score [--out DIR]               the score of runs already made in DIR

The channels (TEST_SEL code: what it reads; CHANNELS below, the one table of them):

    0 sn     the NMOS branch: the drain of the NMOS mirror's output units, under the cascode Mn5
    1 rn     the NMOS branch's reference: the source of a copy of Mn5 at its density, gate on vcn
    2 sp     the PMOS branch: the drain of the PMOS mirror's output units, under the cascode Mp5
    3 rp     the PMOS branch's reference: the source of a copy of Mp5 at its density, gate on vcp
    4 rfout  RFOUT's DC level, V(x) = Vgs(Mn2) at the current that Mn2 sinks
    5 rep    the on-die replica of a balanced part's RFOUT level (one Mp2 unit into one Mn2 unit)

The readings (mV and %; V(k) is what the tester reads on channel k; DIFFS and ratio_pct()):

    n_mv       = V(sn) - V(rn)     the NMOS branch against its reference: -(dI_n/I_n) / G_N
    p_mv       = V(sp) - V(rp)     the PMOS branch against its reference: +(dI_p/I_p) / G_P
    ratio_pct  = 100 (G_P p + G_N n)   (p, n in V) the change of the branches' current ratio
                                   I_p/I_n, in %
    d_rfout_mv = V(rfout) - V(rep) RFOUT against the replica: the inverter's N/P balance

G_N and G_P are gm/Id of the cascodes Mn5 and Mp5 at the typical operating point (the op deck
prints them for every part; the nominal part at tt must agree with the constants within
GMID_TOL). A branch and its reference share the gate line and the density, so a reading moves
with the branch's current against the bias's own, not with the line's process and temperature.

A part passes if every reading lies within its limits

    median +- K_PAT x robust sigma (IQR / 1.349)        of the kit-mismatch population

the part-average rule of automotive production test (static PAT, K = 6), per reading, set from
the 20 samples of the mismatch run (mm_scale = 1, tt) before any set is scored, and never from
IIP2. The report gives each reading's verdict and the part's. A part is good if its IIP2 holds the
mismatch row's limit (IIP2_BAR, at least 22 dBm: iip2_mismatch, tt), or at another corner the
every-corner limit (IIP2_CORNER_BAR, 20 dBm: iip2); parts under 20 dBm are counted. A bad part
accepted, a good part rejected, a nominal part rejected at its corner, a planted case or a defect
accepted, or a transient verdict that differs from the op's, is a miss: listed, never a failure.

Three benches of benches/tester.toml, each through `signoff sim benches/tester.toml BENCH
--corner C --schematic`:
  tester_op       benches/tester_op.sp: the core with the test-mode and select lines held by
                  voltage sources, TMON loaded as at a reading (100 pF, relay open), an `op` a
                  channel: what the screen is scored from (about a second a part)
  tester_twotone  benches/tester_twotone.sp: IIP2 of the same part, -22 dBm a tone (about 2 min)
  tester          benches/tester.sp: the tester's program as a transient through the controller
                  as transistors (the monitor row's sequence, benches/mon_body.spice, CLK in
                  bursts), every channel read 10 us after its selection into 100 pF; its
                  readings are taken from the run's mon.raw by lipsa.mon (every slot). Run for
                  the nominal parts at the five locked corners only (minutes each): the report
                  prints, per channel and per reading, its difference from the op (uV) and its
                  own verdict. It integrates with the sign-off's gear, as mon does; a transient
                  that ngspice stops ('timestep too small') is a failed run, named with its stop
                  (notes/failures.md 34: with every test-only node held, none is expected).

The plan (PLAN), one run folder per set under --out:
  clean      the typical chip, no mismatch (--samples 0): the planted cases' reference; op,
             two-tone and transient
  corner_*   the nominal chip at each other locked corner (ss_hot, ff_cold, sf_cold, fs_hot):
             op, two-tone and transient; each must pass
  mismatch   the 20-sample fixed-seed mismatch run (kit mismatch, seeds as signoff draws them)
  enlarged   ENLARGED samples of another draw (--seed 2) at 4 x the kit's MOS mismatch
             (mm_scale = 4)
  mirror, inverter  the planted N/P imbalances (tests/cases/tester/*_imbalance.patch on a copy):
             the NMOS mirror's output units, or the inverter's Mn2 units, 10% narrow
  ladder_*   the planted imbalances larger, no mismatch (--at tb_mirror / tb_inverter on the
             patched copies), out to parts under 20 dBm of IIP2, which the screen must reject
  open_*     the defect set: one unit open (an open via on its drain) in each of Mn2, Mp2, Mn4,
             Mp4, Mn1 and Mp1 (tests/cases/tester/open_*.patch on a copy), no mismatch
Every set but the corners' runs tester_op and tester_twotone.

Time (wall, one ngspice process each, schematic, at tt on this 8-core machine beside other work):
a tester_op part 2.7 s through signoff sim (its 20-sample mismatch run 11 s on 2 cores); a
tester_twotone part 2.2 min; the transient 12.6 min with gear. The plan
holds 5 transients (~60 core-minutes) and 49 two-tone runs (~110), so `make tester` needs about
175 core-minutes: ~22 min on 8 cores at best, and never less than one transient. run_plan starts
the transients first, then the two-tone sets largest first, each on the cores left.

Why the schematic (--schematic): the specification holds the mismatch row on the schematic
("schematic, typical"), the decks must simulate one netlist, and the planted cases and defects
patch the cells, which the drawn core's extraction would not see. The extracted core is not scored
by this run.

Same part in every deck: each deck expands the core first and prints the mismatch drawn for the
named core devices (benches/tester_draws.spice: threshold shift, mobility factor, drawn width and
length, by schematic path below the core); the score refuses any part whose decks drew differently
(exit 1), and any mismatch sample that drew none. Before running, the kit's one-sigma MOS
mismatch values are read from its file and held against benches/tester_mm.spice (a difference is
an error).

Exit status 1 if a run failed or a figure is missing or unreadable, the draws differ, the
transient program's channel names differ from CHANNELS, the nominal part's gm/Id differs from
G_N or G_P, or the kit check fails; misses do not change it.
"""

import argparse
import glob
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "benches/tester.toml"
CORNER = "tt"
OP, TWOTONE, TRAN = "tester_op", "tester_twotone", "tester"

# ---- the channels and the readings ---------------------------------------------------------
# TEST_SEL code -> the channel's name (cells/tmux.spice's order; lipsa.mon names the transient's
# readings by the same names, and the score refuses a transient whose names differ)
CHANNELS = {0: "sn", 1: "rn", 2: "sp", 3: "rp", 4: "rfout", 5: "rep"}
# reading -> (channel, reference channel): V(a) - V(b) in mV
DIFFS = {"n_mv": (0, 1), "p_mv": (2, 3), "d_rfout_mv": (4, 5)}
READINGS = ("n_mv", "p_mv", "ratio_pct", "d_rfout_mv")
UNIT = {"n_mv": "mV", "p_mv": "mV", "ratio_pct": "%", "d_rfout_mv": "mV"}
# gm/Id of the cascodes at the typical operating point, 1/V: tester_op's gmid_mn5 = 7.2736 and
# gmid_mp5 = 3.4173 (signoff sim benches/tester.toml tester_op --corner tt --schematic
# --samples 0: the nominal part, test mode, no channel selected; PSP's gm over |ids|); lipsa.mon
# forms the transient's ratio_pct with the same two (a test holds them equal)
G_N = 7.27
G_P = 3.42
GMID_TOL = 0.02            # the nominal part's own gm/Id may differ from G_N, G_P by 2% at most
CLOSED_MV = 2.0            # a reading more than this from its channel's node: it did not close

IIP2_BAR = 22.0            # iip2_mismatch: at least 22 dBm, every sample of the mismatch run, tt
IIP2_CORNER_BAR = 20.0     # iip2: at least 20 dBm at every corner
K_PAT = 6.0                # static part-average limits: median +- 6 robust sigma
LIMITS_FROM = "mismatch"   # the population the limits are set from
KIT_MM = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
MM_FILE = "benches/tester_mm.spice"
PATCHES = "tests/cases/tester"
# what a copy for a planted case needs (the decks' includes, the cells, the configurations)
COPY = ("cells", "benches", "lipsa", "signoff", "rtl", "layout", "Makefile",
        "build/ctrl/lipsa_ctrl.spice", "build/layout/lipsa_core.gds")
NOMINAL = ["--samples", "0"]
OTHER_CORNERS = ("ss_hot", "ff_cold", "sf_cold", "fs_hot")
ENLARGED = 10
OPENS = (("mn2", "Mn2, one of 12 units"), ("mp2", "Mp2, one of 12 units"),
         ("mn4", "Mn4, one of 8 units"), ("mp4", "Mp4, one of 8 units"),
         ("mn1", "Mn1, one of 3 units"), ("mp1", "Mp1, one of 4 units"))
SCREEN_BENCHES = (OP, TWOTONE)
CORNER_BENCHES = (TRAN, OP, TWOTONE)   # the transient first: the longest runs start first
TIMESTEP = re.compile(r"Timestep too small; time = (\S+),.*?trouble with node \"?([\w.#]+)")

# name, patch (or None), corner, signoff sim arguments after the bench, benches, what the set is
PLAN = (
    ("clean", None, CORNER, NOMINAL, CORNER_BENCHES, "typical chip, no mismatch"),
    *((f"corner_{c}", None, c, NOMINAL, CORNER_BENCHES, f"nominal chip at {c}")
      for c in OTHER_CORNERS),
    ("mismatch", None, CORNER, ["--samples", "20"], SCREEN_BENCHES,
     "20-sample fixed-seed mismatch run, kit mismatch"),
    ("enlarged", None, CORNER, ["--samples", str(ENLARGED), "--seed", "2", "--at", "mm_scale=4"],
     SCREEN_BENCHES, f"{ENLARGED} samples, seed 2, 4 x the kit's MOS mismatch"),
    ("mirror", "mirror_imbalance.patch", CORNER, NOMINAL, SCREEN_BENCHES,
     "planted mirror mismatch: NMOS mirror output units 10% narrow"),
    ("inverter", "inverter_imbalance.patch", CORNER, NOMINAL, SCREEN_BENCHES,
     "planted inverter mismatch: Mn2 units 10% narrow"),
    ("ladder_mirror", "mirror_imbalance.patch", CORNER,
     ["--samples", "0", "--at", "tb_mirror=0.7,1.3"], SCREEN_BENCHES,
     "planted mirror imbalance, larger and reversed, no mismatch"),
    ("ladder_inverter", "inverter_imbalance.patch", CORNER,
     ["--samples", "0", "--at", "tb_inverter=0.5,0.3"], SCREEN_BENCHES,
     "planted inverter imbalance, larger, no mismatch"),
    ("ladder_both", "mirror_imbalance.patch+inverter_imbalance.patch", CORNER,
     ["--samples", "0", "--at", "tb_mirror=0.5,0.3", "--at", "tb_inverter=0.3"], SCREEN_BENCHES,
     "both planted imbalances together, no mismatch: parts under 20 dBm"),
    *((f"open_{d}", f"open_{d}.patch", CORNER, NOMINAL, SCREEN_BENCHES,
       f"defect: an open via in {what}") for d, what in OPENS),
)
PLANTED = ("mirror", "inverter")
LADDERS = ("ladder_mirror", "ladder_inverter", "ladder_both")
SCORED = ("mismatch", "enlarged") + LADDERS
CORNER_SETS = ("clean",) + tuple(f"corner_{c}" for c in OTHER_CORNERS)
DEFECTS = tuple(f"open_{d}" for d, _ in OPENS)
SET_CORNER = {name: corner for name, _, corner, *_ in PLAN}
SET_BENCHES = {name: benches for name, _, _, _, benches, _ in PLAN}
PLAN_ARGS = {name: args for name, _, _, args, _, _ in PLAN}

FIG = re.compile(r"^(\w+) = (\S+)\s*$")
DRAW = re.compile(r"^draw (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")


class TesterError(Exception):
    """A run, a figure or a check that the score cannot stand on."""


# ---- reading runs -------------------------------------------------------------------------

def _lines(path, must=False):
    """The stripped lines of a log; [] for a missing file, or an error if must."""
    try:
        with open(path) as f:
            return [line.strip() for line in f]
    except OSError:
        if must:
            raise TesterError(f"{path}: missing") from None
        return []


def _floats(path, line, words):
    try:
        vals = tuple(float(w) for w in words)
    except ValueError:
        raise TesterError(f"{path}: cannot read '{line}'") from None
    if not all(math.isfinite(v) for v in vals):
        raise TesterError(f"{path}: not a finite number: '{line}'")
    return vals


def read_figures(path):
    """name -> float from the 'name = value' lines of a log; {} if the file is missing. A value
    that is not a finite number, or a name printed twice with two values, is an error."""
    out = {}
    for line in _lines(path):
        m = FIG.match(line)
        if m:
            val = _floats(path, line, [m.group(2)])[0]
            if out.get(m.group(1), val) != val:
                raise TesterError(f"{path}: {m.group(1)} printed twice, {out[m.group(1)]} and {val}")
            out[m.group(1)] = val
    return out


def need(figs, names, where, what):
    """figs[name] for each name; an error naming the first missing one."""
    for name in names:
        if name not in figs:
            raise TesterError(f"{where}: no {name}: {what}")
    return [figs[n] for n in names]


def read_draws(path):
    """device path -> (delvto, factuo, w, l) from the 'draw ...' lines of a run log."""
    out = {}
    for line in _lines(path, must=True):
        if line.startswith("draw "):
            m = DRAW.match(line)
            if not m:
                raise TesterError(f"{path}: cannot read '{line}'")
            if m.group(1) in out:
                raise TesterError(f"{path}: device {m.group(1)} drawn twice")
            out[m.group(1)] = _floats(path, line, m.groups()[1:])
    return out


def part_name(folder, corner=CORNER):
    """The part a run folder holds: 'tt' -> 'typ', 'tt_sample_3' -> 's3',
    'tt_mm_scale_4.0_sample_1' -> 's1', 'tt_tb_inverter_0.6_tb_mirror_0.7' ->
    'tb_inverter=0.6,tb_mirror=0.7' (a point of an --at sweep); at another corner the same with
    that corner's name ('ss_hot' -> 'typ')."""
    name = os.path.basename(folder)
    if name == corner:
        return "typ"
    rest = name[len(corner) + 1:] if name.startswith(corner + "_") else name
    m = re.search(r"(?:^|_)sample_(\d+)$", rest)
    if m:
        return f"s{m.group(1)}"
    points = re.findall(r"([a-z][a-z_]*?)_([-+]?\d[\d.]*(?:e[-+]?\d+)?)(?:_|$)", rest)
    if points and "_".join(f"{k}_{v}" for k, v in points) == rest:
        return ",".join(f"{k}={float(v):g}" for k, v in points)
    return rest


def readings(volts):
    """The screen's readings from the level read on each channel ({code: V})."""
    out = {name: 1e3 * (volts[a] - volts[b]) for name, (a, b) in DIFFS.items()}
    out["ratio_pct"] = ratio_pct(out["n_mv"], out["p_mv"])
    return out


def ratio_pct(n_mv, p_mv):
    """The change of the branches' current ratio I_p/I_n in %: dI_p/I_p - dI_n/I_n."""
    return 100.0 * (G_P * p_mv + G_N * n_mv) * 1e-3


def read_op(run):
    """{'volts', 'node', 'gmid', 'rfout', 'draws'} of one tester_op run folder."""
    log = os.path.join(run, "run.log")
    lines = _lines(log, must=True)
    if "TESTER_OP_DONE" not in lines:
        err = next((l for l in lines if l.startswith("error")), "no TESTER_OP_DONE line")
        raise TesterError(f"{log}: the op run did not finish: {err}")
    f = read_figures(log)
    what = "the op run did not print it"
    volts = dict(zip(CHANNELS, need(f, [f"read_{k}_v" for k in CHANNELS], log, what)))
    node = dict(zip(CHANNELS, need(f, [f"node_{k}_v" for k in CHANNELS], log, what)))
    for k in CHANNELS:
        if abs(volts[k] - node[k]) * 1e3 > CLOSED_MV:
            raise TesterError(f"{log}: channel {k} ({CHANNELS[k]}) read {volts[k]:.6f} V against "
                              f"its node's {node[k]:.6f} V: it did not close")
    gn, gp, rfout = need(f, ["gmid_mn5", "gmid_mp5", "op_rfout_v"], log, what)
    return {"volts": volts, "node": node, "gmid": (gn, gp), "rfout": rfout,
            "draws": read_draws(log)}


def read_twotone(run):
    """{'iip2', 'draws'} of one tester_twotone run folder."""
    post = os.path.join(run, "post.log")
    iip2, = need(read_figures(post), ["iip2_dbm"], post, "the two-tone run did not finish")
    return {"iip2": iip2, "draws": read_draws(os.path.join(run, "run.log"))}


def read_tran(run):
    """{'volts', 'err', 'draws'} of one transient (tester) run folder: the readings taken by
    lipsa.mon from its mon.raw, every slot, at full precision."""
    from lipsa import mon
    log = os.path.join(run, "run.log")
    lines = _lines(log, must=True)
    if "MON_DONE" not in lines:
        stop = TIMESTEP.search("\n".join(lines))
        why = (f"stopped at {float(stop.group(1)) * 1e6:.3f} us ('timestep too small', node "
               f"{stop.group(2)})" if stop else
               next((l for l in lines if l.startswith("error")), "no MON_DONE line"))
        raise TesterError(f"{log}: the transient did not finish: {why}")
    names = {k: mon.CHANNELS.get(k) for k in CHANNELS}
    if names != CHANNELS or len(mon.SLOTS) != len(CHANNELS):
        raise TesterError(f"the transient program's channels (lipsa.mon: {mon.CHANNELS}) are "
                          f"not the screen's ({CHANNELS})")
    try:
        res, _ = mon.figures(os.path.join(run, "mon.raw"), mon.schedule(), len(mon.SLOTS))
    except mon.MonError as e:
        raise TesterError(f"{run}: {e}") from None
    return {"volts": {k: res[f"read_{CHANNELS[k]}_v"] for k in CHANNELS},
            "err": {k: res[f"err_{CHANNELS[k]}_mv"] for k in CHANNELS},
            "draws": read_draws(log)}


def _runs(out, bench, tag=None):
    return sorted(glob.glob(os.path.join(out, tag or bench, "spec", bench, "*")))


def read_set(out, corner=CORNER, benches=SCREEN_BENCHES):
    """{part: {'volts', 'readings', 'node', 'gmid', 'rfout', 'iip2', 'draws': {bench: draws},
    and for a set with the transient 'tran', 'tran_readings', 'tran_err'}} of one set's folder
    (OUT/BENCH/spec/BENCH/<run>/)."""
    parts = {}
    for bench in benches:
        runs = _runs(out, bench)
        if not runs:
            raise TesterError(f"{out}: no runs of {bench}")
        for run in runs:
            p = parts.setdefault(part_name(run, corner), {"draws": {}})
            if bench == OP:
                r = read_op(run)
                p.update(volts=r["volts"], readings=readings(r["volts"]), node=r["node"],
                         gmid=r["gmid"], rfout=r["rfout"])
            elif bench == TWOTONE:
                r = read_twotone(run)
                p["iip2"] = r["iip2"]
            else:
                r = read_tran(run)
                p.update(tran=r["volts"], tran_readings=readings(r["volts"]), tran_err=r["err"])
            p["draws"][bench] = r["draws"]
    for name, p in parts.items():
        missing = {"readings", "iip2"} - set(p)
        if TRAN in benches and "tran" not in p:
            missing.add("transient readings")
        if missing:
            raise TesterError(f"{out}: part {name} has no {', '.join(sorted(missing))}: "
                              "one of its decks did not run")
    return parts


# ---- the checks and the screen -------------------------------------------------------------

def compare_draws(parts, mismatch):
    """The differences between the decks' draws, part by part (empty: the same chips).

    mismatch: the set draws mismatch, so a part whose devices all drew none is an error too."""
    bad = []
    for name, p in sorted(parts.items()):
        draws = p["draws"]
        empty = [b for b in sorted(draws) if not draws[b]]
        if empty or len(draws) < 2:
            bad.append(f"{name}: no draws printed by " + (", ".join(empty) or
                       f"a second deck (only {', '.join(draws)})"))
            continue
        ref, *others = sorted(draws)
        for b in others:
            t, w = draws[ref], draws[b]
            if set(t) != set(w):
                bad.append(f"{name}: devices differ between {ref} and {b}: "
                           f"{sorted(set(t) ^ set(w))[:5]}")
                continue
            for dev in sorted(t):
                if t[dev] != w[dev]:
                    bad.append(f"{name}: {dev} drew {t[dev]} in {ref}, {w[dev]} in {b}")
        if mismatch and all(v[0] == 0.0 for v in draws[ref].values()):
            bad.append(f"{name}: no device drew a threshold shift: the sample has no mismatch")
    return bad


def limits(values, k=K_PAT):
    """(low, high, median, robust sigma) of the static part-average rule on a population."""
    if len(values) < 8:
        raise TesterError(f"limits need at least 8 parts, got {len(values)}")
    q = statistics.quantiles(values, n=4, method="inclusive")
    med = statistics.median(values)
    rs = (q[2] - q[0]) / 1.349
    if not rs > 0:
        raise TesterError("the population's figures have no spread: limits cannot be set")
    return med - k * rs, med + k * rs, med, rs


def all_limits(pop):
    """{reading: (low, high, median, robust sigma)} from a population's parts."""
    out = {}
    for r in READINGS:
        try:
            out[r] = limits([p["readings"][r] for p in pop.values()])
        except TesterError as e:
            raise TesterError(f"{r}: {e}") from None
    return out


def judge(values, lims):
    """{reading: (inside, distance from the median in robust sigmas)} and whether all are
    inside: the part's verdict."""
    each = {}
    for r in READINGS:
        lo, hi, med, rs = lims[r]
        each[r] = (lo <= values[r] <= hi, (values[r] - med) / rs)
    return each, all(v[0] for v in each.values())


def verdict(p, lims, bar=IIP2_BAR):
    """(accepted, good, miss) of one part: miss is '', 'bad accepted' or 'good rejected'."""
    accepted = judge(p["readings"], lims)[1]
    good = p["iip2"] >= bar
    miss = "" if accepted == good else ("bad accepted" if accepted else "good rejected")
    return accepted, good, miss


def score(parts, lims, bar=IIP2_BAR):
    """Counts and misses of a set: {'good accepted', 'bad rejected', 'bad accepted',
    'good rejected', 'below 20'}, [(part, miss)]."""
    counts = dict.fromkeys(("good accepted", "bad rejected", "bad accepted", "good rejected"), 0)
    misses, below = [], 0
    for name in sorted(parts, key=_order):
        p = parts[name]
        accepted, good, miss = verdict(p, lims, bar)
        counts[("good " if good else "bad ") + ("accepted" if accepted else "rejected")] += 1
        below += p["iip2"] < IIP2_CORNER_BAR
        if miss:
            misses.append((name, miss))
    counts["below 20"] = below
    return counts, misses


def _order(name):
    m = re.match(r"^s(\d+)$", name)
    return (0, int(m.group(1)), "") if m else (1, 0, name)


def _corr(xs, ys):
    """Pearson correlation, or None where either has no spread."""
    try:
        return statistics.correlation(xs, ys)
    except statistics.StatisticsError:
        return None


# ---- the kit check and the runs ------------------------------------------------------------

def kit_check(pdk_root, mm_file):
    """Differences between the kit's one-sigma MOS mismatch values and the copies in mm_file."""
    kit_path = os.path.join(pdk_root, KIT_MM)
    try:
        kit_text = open(kit_path).read()
    except OSError:
        return [f"cannot read the kit's mismatch file {kit_path}"]
    kit = dict(re.findall(r"^\.param\s+(sg13g2_hv_[np]mos_\w+_mm)\s*=\s*(\S+)", kit_text, re.M))
    ours = dict(re.findall(r"^\.param\s+(sg13g2_hv_\w+_mm)\s*=\s*\{(\S+)\*mm_scale\}",
                           open(mm_file).read(), re.M))
    bad = []
    for name in sorted(set(kit) | set(ours)):
        if name not in kit or name not in ours:
            bad.append(f"{name}: in {'the kit' if name in kit else mm_file} only")
        elif float(kit[name]) != float(ours[name]):
            bad.append(f"{name}: kit {kit[name]}, {mm_file} {ours[name]}")
    if not kit:
        bad.append(f"no hv mismatch parameter read from {kit_path}")
    return bad


def make_copy(dest, patch):
    """A copy of what the tester's decks need, with the planted patch applied."""
    if os.path.exists(dest):
        shutil.rmtree(dest)
    os.makedirs(dest)
    for item in COPY:
        src = os.path.join(ROOT, item)
        if not os.path.exists(src):
            raise TesterError(f"{item} is missing (make build makes build/ctrl)")
        os.makedirs(os.path.dirname(os.path.join(dest, item)), exist_ok=True)
        (shutil.copytree if os.path.isdir(src) else shutil.copy2)(src, os.path.join(dest, item))
    apply_patch(dest, patch)


def apply_patch(dest, patch):
    """patch -p1 of tests/cases/tester/PATCH in dest; an error if it does not apply."""
    r = subprocess.run(["patch", "-p1", "-s", "-i", os.path.join(ROOT, PATCHES, patch)],
                       cwd=dest, capture_output=True, text=True)
    if r.returncode != 0:
        raise TesterError(f"{patch} does not apply: {r.stdout}{r.stderr}")


def sim(cwd, bench, corner, args, out, cores, tag=None):
    """One signoff sim of a bench; (command, exit status), its lines kept in out/TAG.txt and its
    runs in out/TAG (TAG: the bench's name unless given)."""
    tag = tag or bench
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic",
           "-j", str(cores), "--out", os.path.join(out, tag), *args]
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, f"{tag}.txt"), "w") as log:
        rc = subprocess.run(cmd, cwd=cwd, stdout=log, stderr=subprocess.STDOUT).returncode
    return " ".join(cmd), rc


def run_plan(out, cores):
    """Every run of PLAN, the transients first, then each set's benches in the plan's order;
    returns the failed ones. A bench of a set takes min(its runs, cores) cores, and a job starts
    only while the cores in use leave it room, so no more than `cores` ngspice processes run at
    once."""
    jobs = []
    for name, patch, corner, args, benches, _ in PLAN:
        set_out = os.path.abspath(os.path.join(out, name))
        cwd = ROOT
        if patch:
            cwd = os.path.join(set_out, "copy")
            first, *more = patch.split("+")           # "a.patch+b.patch": both, in order
            make_copy(cwd, first)
            for one in more:
                apply_patch(cwd, one)
        for bench in benches:
            jobs.append((name, cwd, bench, corner, args, set_out, _runs_of(args), None))
    # the transients first (the longest single runs), then the two-tone sets, largest first, then
    # the operating points (seconds)
    jobs.sort(key=lambda j: (j[2] != TRAN, j[2] != TWOTONE, -j[6]))
    failed, running = [], {}
    with ThreadPoolExecutor(max_workers=cores) as pool:
        while jobs or running:
            free = cores - sum(j[6] for j in running.values())
            while jobs and free > 0:                  # in order, on the cores left
                j = jobs.pop(0)
                j = j[:6] + (min(j[6], free),) + j[7:]
                running[pool.submit(sim, *j[1:])] = j
                free -= j[6]
            done = next(as_completed(list(running)))
            j = running.pop(done)
            name, cwd, bench, corner, args, set_out, n, tag = j
            cmd, rc = done.result()
            print(f"ran {name}/{tag or bench}: exit {rc}: {cmd}", flush=True)
            if rc:
                failed.append(f"{name}/{tag or bench}")
    return failed


def _runs_of(args):
    """How many ngspice runs one bench of a set makes (samples times sweep points)."""
    n = int(args[args.index("--samples") + 1]) if "--samples" in args else 0
    points = 1
    for i, a in enumerate(args):
        if a == "--at":
            points *= len(args[i + 1].partition("=")[2].split(","))
    return max(n, 1) * points


# ---- the report ----------------------------------------------------------------------------

def _each(values, lims):
    """'n -0.12 p +0.30 ...': each reading's distance from its median in robust sigmas, with a
    '!' where it leaves its limits."""
    each, _ = judge(values, lims)
    return " ".join(f"{r.split('_')[0] if r != 'd_rfout_mv' else 'd_rfout'} "
                    f"{each[r][1]:+6.2f}{'' if each[r][0] else '!'}" for r in READINGS)


def report(out):
    """Print the score of the runs in out; returns the errors (empty: the score stands)."""
    errors = []
    sets = {}
    for name, *_ in PLAN:
        try:
            sets[name] = read_set(os.path.join(out, name), SET_CORNER[name], SET_BENCHES[name])
        except TesterError as e:
            errors.append(f"{name}: {e}")
    for name, parts in sets.items():
        args = PLAN_ARGS[name]
        mism = "--samples" in args and args[args.index("--samples") + 1] != "0"
        for d in compare_draws(parts, mism):
            errors.append(f"{name}: draws differ between the decks: {d}")
    print("channels: " + ", ".join(f"{k} {v}" for k, v in CHANNELS.items()))
    print("readings: " + ", ".join(f"{r} = V({CHANNELS[a]}) - V({CHANNELS[b]})"
                                   for r, (a, b) in DIFFS.items()) +
          f", ratio_pct = 100 x ({G_P:g} p + {G_N:g} n); each read into 100 pF; schematic")
    if "clean" in sets and "typ" in sets["clean"]:
        gn, gp = sets["clean"]["typ"]["gmid"]
        print(f"gm/Id of the nominal part at {CORNER} (tester_op): Mn5 {gn:.4f} /V (G_N {G_N:g}), "
              f"Mp5 {gp:.4f} /V (G_P {G_P:g})")
        for what, got, const in (("G_N", gn, G_N), ("G_P", gp, G_P)):
            if abs(got / const - 1) > GMID_TOL:
                errors.append(f"{what} = {const:g} /V, but the nominal part's is {got:.4f} /V: "
                              f"the ratio's weights no longer match the circuit")
    if LIMITS_FROM not in sets:
        print("no limits: the mismatch run is missing")
        return errors
    pop = sets[LIMITS_FROM]
    try:
        lims = all_limits(pop)
    except TesterError as e:
        errors.append(f"{LIMITS_FROM}: {e}")
        return errors
    print(f"limits: median +- {K_PAT:g} x robust sigma, from the {len(pop)} samples of the "
          f"mismatch run ({CORNER}, tester_op):")
    for r in READINGS:
        lo, hi, med, rs = lims[r]
        print(f"  {r:11} {lo:9.3f} .. {hi:9.3f} {UNIT[r]:2} (median {med:9.3f}, robust sigma "
              f"{rs:.4f})")
    print(f"good: IIP2 >= {IIP2_BAR:g} dBm (iip2_mismatch) at {CORNER}, >= {IIP2_CORNER_BAR:g} "
          "dBm (iip2) at the other corners; under 20 dBm counted apart")
    iip2 = [p["iip2"] for p in pop.values()]
    print(f"over the mismatch run ({len(pop)} samples, IIP2 {min(iip2):.2f} .. {max(iip2):.2f} "
          "dBm), correlation with IIP2 of the reading / of its distance from the median:")
    for r in READINGS + ("rfout",):
        xs = [p["readings"][r] if r != "rfout" else p["rfout"] for p in pop.values()]
        med = statistics.median(xs)
        c1, c2 = _corr(xs, iip2), _corr([abs(x - med) for x in xs], iip2)
        name = r if r != "rfout" else "V(RFOUT)"
        print(f"  {name:11} " + " / ".join("n/a" if c is None else f"{c:+.2f}" for c in (c1, c2)))
    print()

    all_misses = []
    print(f"the nominal part at each locked corner (each must pass); reading: distance from the "
          "median in robust sigmas, ! outside its limits:")
    for name in CORNER_SETS:
        if name not in sets or "typ" not in sets[name]:
            print(f"  {SET_CORNER[name]}: not run")
            continue
        p = sets[name]["typ"]
        accepted = judge(p["readings"], lims)[1]
        print(f"  {SET_CORNER[name]:7} op: {_each(p['readings'], lims)}: "
              f"{'pass' if accepted else 'REJECTED'}; IIP2 {p['iip2']:.2f} dBm")
        if not accepted:
            all_misses.append((name, "typ", "nominal part rejected at its corner", p))
    print()
    print("the transient program (benches/tester.sp, controller as transistors, each channel 10 us "
          "after its selection) against the op, nominal parts: transient less op, uV")
    print(f"  {'corner':7} " + " ".join(f"{CHANNELS[k]:>7}" for k in CHANNELS) + " | " +
          " ".join(f"{r:>10}" for r in READINGS) + " | worst settling error | verdict")
    for name in CORNER_SETS:
        if name not in sets or "typ" not in sets[name]:
            continue
        p = sets[name]["typ"]
        dv = {k: 1e6 * (p["tran"][k] - p["volts"][k]) for k in CHANNELS}
        dr = {r: (p["tran_readings"][r] - p["readings"][r]) * (1e4 if r == "ratio_pct" else 1e3)
              for r in READINGS}
        worst = max(p["tran_err"], key=p["tran_err"].get)
        acc_t = judge(p["tran_readings"], lims)[1]
        acc_o = judge(p["readings"], lims)[1]
        print(f"  {SET_CORNER[name]:7} " + " ".join(f"{dv[k]:7.1f}" for k in CHANNELS) + " | " +
              " ".join(f"{dr[r]:10.1f}" for r in READINGS) +
              f" | {p['tran_err'][worst]:.4f} mV ({CHANNELS[worst]}) | "
              f"{'pass' if acc_t else 'REJECTED'}{'' if acc_t == acc_o else ' (op differs)'}")
        if acc_t != acc_o:
            all_misses.append((name, "typ", "the transient's verdict differs from the op's", p))
    print("  (ratio_pct's difference in ppm of the ratio, 1e-4 %)")
    print()

    if "clean" in sets and "typ" in sets["clean"]:
        clean = sets["clean"]["typ"]
        for title, names in (("planted cases", PLANTED), ("defect set (one unit open)", DEFECTS)):
            print(f"{title} (clean chip: IIP2 {clean['iip2']:.2f} dBm):")
            for name in names:
                if name not in sets or "typ" not in sets[name]:
                    print(f"  {name}: not run")
                    continue
                c = sets[name]["typ"]
                accepted = judge(c["readings"], lims)[1]
                print(f"  {name:9} IIP2 {c['iip2']:6.2f} dBm; {_each(c['readings'], lims)}: " +
                      ("accepted: MISS" if accepted else "rejected"))
                if accepted:
                    all_misses.append((name, "typ", "defect accepted" if name in DEFECTS else
                                       "planted case inside the limits", c))
            print()
    else:
        errors.append("the clean chip is missing: the planted cases cannot be measured")

    wp = max([len(part) for parts in sets.values() for part in parts] + [4])
    print(f"every part: each reading ({', '.join(UNIT[r] for r in READINGS)}), IIP2 (dBm), the "
          "screen's verdict and the part's")
    print(f"{'set':16} {'part':{wp}} {'corner':7} " + " ".join(f"{r:>10}" for r in READINGS) +
          f" {'IIP2':>7} {'screen':>7} {'part is':>7} miss")
    for name in sets:
        bar = IIP2_BAR if SET_CORNER[name] == CORNER else IIP2_CORNER_BAR
        for part in sorted(sets[name], key=_order):
            p = sets[name][part]
            accepted, good, miss = verdict(p, lims, bar)
            if name in DEFECTS:
                miss = "defect accepted" if accepted else ""
            each, _ = judge(p["readings"], lims)
            print(f"{name:16} {part:{wp}} {SET_CORNER[name]:7} " +
                  " ".join(f"{p['readings'][r]:9.3f}{'' if each[r][0] else '!'}"
                           f"{' ' if each[r][0] else ''}" for r in READINGS) +
                  f" {p['iip2']:7.2f} {'pass' if accepted else 'reject':>7} "
                  f"{'good' if good else 'bad':>7} {miss}")
    print()
    print("ladders (no mismatch), IIP2 against the screen:")
    for name in LADDERS:
        if name not in sets:
            print(f"  {name}: not run")
            continue
        for part in sorted(sets[name], key=_order):
            p = sets[name][part]
            accepted = judge(p["readings"], lims)[1]
            print(f"  {name:16} {part:28} IIP2 {p['iip2']:6.2f} dBm"
                  f"{' (under 20)' if p['iip2'] < IIP2_CORNER_BAR else '           '}: "
                  f"{_each(p['readings'], lims)}: {'pass' if accepted else 'reject'}")
    print()
    print(f"score (good: IIP2 >= {IIP2_BAR:g} dBm):")
    for name in SCORED:
        if name not in sets:
            print(f"  {name}: not run")
            continue
        counts, misses = score(sets[name], lims)
        print(f"  {name}: {len(sets[name])} parts: " +
              ", ".join(f"{k} {v}" for k, v in counts.items() if k != "below 20") +
              f"; under 20 dBm {counts['below 20']}")
        all_misses += [(name, part, miss, sets[name][part]) for part, miss in misses]
    print()
    print(f"misses ({len(all_misses)}):" if all_misses else "misses: none")
    for name, part, miss, p in all_misses:
        print(f"  {name} {part}: {miss} ({_each(p['readings'], lims)}; IIP2 {p['iip2']:.2f} dBm)")
    return errors


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m lipsa.tester")
    ap.add_argument("what", choices=("run", "score"))
    ap.add_argument("-j", type=int, default=8, help="ngspice processes at once (cores)")
    ap.add_argument("--out", default="build/tester")
    a = ap.parse_args(argv)
    os.chdir(ROOT)
    failed = []
    if a.what == "run":
        bad = kit_check(os.environ.get("PDK_ROOT", ""), MM_FILE)
        if bad:
            for b in bad:
                print(f"error: kit mismatch check: {b}")
            return 1
        print(f"kit check: {MM_FILE} holds the kit's one-sigma MOS mismatch values")
        if os.path.exists(a.out):
            shutil.rmtree(a.out)
        try:
            failed = run_plan(a.out, a.j)
        except TesterError as e:
            print(f"error: {e}")
            return 1
    errors = report(a.out)
    for f in failed:
        set_name, tag = f.split("/")
        print(f"error: run failed: {f} (its lines: {a.out}/{set_name}/{tag}.txt)")
    for e in errors:
        print(f"error: {e}")
    return 1 if failed or errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
