"""The production IM2 screen of Lipsa (`make tester`): every mux channel read through TMON, a
pass/fail on RFOUT's level against the on-die replica, scored against each part's IIP2.

    python3 -m lipsa.tester run [-j CORES] [--out DIR]      every run of the plan, then the score
    python3 -m lipsa.tester score [--out DIR]               the score of runs already made in DIR

The screen. In test mode (entered through the controller as transistors, benches/tester.sp: the
monitor row's sequence, benches/mon_body.spice, with CLK stopped between the bursts that carry
each pin change) the tester reads RFOUT's channel and the replica's into its 100 pF, each 10 us
after its selection, and lipsa.mon --post --slots 2 forms the screen's figure from the readings:

    d_rfout_mv = V(TMON | rfout) - V(TMON | rep)

RFOUT's DC level is V(x) = Vgs(Mn2) at the current Mn2 sinks, Mp2's current plus the PMOS branch's
less the NMOS branch's: it moves with the inverter's N/P balance, which sets most of the IM2
residue, and with the mirrors' balance. The replica (one Mp2 unit feeding one Mn2 unit, powered in
test mode only, cells/bias.spice) gives a balanced part's level at the die's own process and
temperature, so d_rfout needs no limit per corner. The branch channels (sn against vcn, sp against
vcp) are for diagnosis and are not read by this program: Vgs(Mn5) and Vsg(Mp5) follow process and
temperature (915-1081 mV and 1390-1590 mV over the five corners, `mon`, schematic), which static
limits cannot, and each reading costs 10 us a die.

A part passes if d_rfout lies within the limits

    median +- K_PAT x robust sigma (IQR / 1.349)        of the kit-mismatch population

the part-average rule of automotive production test (static PAT, K = 6), set from the 20
samples of the mismatch run (mm_scale = 1, tt) before any set is scored, and never from IIP2. The
screen is scored against IIP2 from the two-tone run of the same part: a part is good if its IIP2
holds the mismatch row's limit (IIP2_BAR, at least 22 dBm: iip2_mismatch, tt), or at another
corner the every-corner limit (IIP2_CORNER_BAR, 20 dBm: iip2); parts under 20 dBm are named. A bad
part accepted or a good part rejected is a miss: listed, never a failure.

The plan (PLAN), one run folder each under --out, every run through `signoff sim
benches/tester.toml BENCH --corner C --schematic`, both benches (tester and tester_twotone) for
every part:
  clean      the typical chip, no mismatch (--samples 0): the planted cases' reference
  corner_*   the nominal chip at each other locked corner (ss_hot, ff_cold, sf_cold, fs_hot):
             each must pass (a production lot comes from anywhere in the process window)
  mirror     tests/cases/tester/mirror_imbalance.patch on a copy: the NMOS mirror's output
             units 10% narrow (tb_mirror = 0.9: the NMOS mirror's ratio 10% low)
  inverter   tests/cases/tester/inverter_imbalance.patch on a copy: the inverter's Mn2 units 10%
             narrow (tb_inverter = 0.9); Mp2 sets the inverter's current, so only its balance moves
  mismatch   the 20-sample fixed-seed mismatch run (kit mismatch, seeds as signoff draws them)
  enlarged   10 samples of another draw (--seed 2) at 4 x the kit's MOS mismatch (mm_scale = 4)
  ladder_*   the planted N/P imbalance set, no mismatch (--at tb_mirror / tb_inverter on the
             patched copies): the mirror's alone at 0.7 and 1.3, the inverter's alone at 0.5 and
             0.3, and both together (tb_mirror 0.6 and 0.5 with tb_inverter 0.3)
  open_*     the defect set: one unit open (an open via on its drain) in each of Mn2, Mp2, Mn4,
             Mp4, Mn1 and Mp1 (tests/cases/tester/open_*.patch on a copy), no mismatch; a
             defect that the screen accepts is listed as a miss, with its IIP2
A planted case moves the screen if it leaves the limits; one that stays inside is a miss of the
screen, listed with the misses, with its shift in robust sigmas. The report also gives, over the
mismatch run, the correlation with IIP2 of d_rfout and of V(RFOUT) at the operating point.

Why the schematic (--schematic): the specification holds the mismatch row on the schematic
("schematic, typical"), the tester's two decks must simulate one netlist (review S3), and the
planted cases and defects patch the cells, which the drawn core's extraction would not see. Both
decks run the schematic here, so the score is against a schematic mismatch run, not against
signoff/lipsa.toml's extracted one; the extracted core is not scored by this run.

Same part in both decks (review S3): each deck expands the core first and prints the mismatch
drawn for the named core devices (benches/tester_draws.spice: threshold shift, mobility factor,
drawn width and length, by schematic path below the core); the score refuses any sample whose
two decks drew differently (exit 1), and any mismatch sample that drew none. Before running,
the kit's one-sigma MOS mismatch values are read from its file and held against
benches/tester_mm.spice (a difference is an error).

Exit status 1 if a run failed or a figure is missing, the draws differ, or the kit check fails;
misses do not change it.
"""

import argparse
import glob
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
BENCHES = ("tester", "tester_twotone")
IIP2_BAR = 22.0            # iip2_mismatch: at least 22 dBm, every sample of the mismatch run, tt
IIP2_CORNER_BAR = 20.0     # iip2: at least 20 dBm at every corner
K_PAT = 6.0                # static part-average limits: median +- 6 robust sigma
LIMITS_FROM = "mismatch"   # the population the limits are set from
SCREEN = "d_rfout"         # the screen's figure (mV)
KIT_MM = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
MM_FILE = "benches/tester_mm.spice"
PATCHES = "tests/cases/tester"
# what a copy for a planted case needs (the decks' includes, the cells, the configurations)
COPY = ("cells", "benches", "lipsa", "signoff", "rtl", "layout", "Makefile",
        "build/ctrl/lipsa_ctrl.spice", "build/layout/lipsa_core.gds")
NOMINAL = ["--samples", "0"]
OTHER_CORNERS = ("ss_hot", "ff_cold", "sf_cold", "fs_hot")
OPENS = (("mn2", "Mn2, one of 12 units"), ("mp2", "Mp2, one of 12 units"),
         ("mn4", "Mn4, one of 8 units"), ("mp4", "Mp4, one of 8 units"),
         ("mn1", "Mn1, one of 3 units"), ("mp1", "Mp1, one of 4 units"))

# name, patch (or None), corner, signoff sim arguments after the bench, what the set is
PLAN = (
    ("clean", None, CORNER, NOMINAL, "typical chip, no mismatch"),
    *((f"corner_{c}", None, c, NOMINAL, f"nominal chip at {c}") for c in OTHER_CORNERS),
    ("mirror", "mirror_imbalance.patch", CORNER, NOMINAL,
     "planted mirror mismatch: NMOS mirror output units 10% narrow"),
    ("inverter", "inverter_imbalance.patch", CORNER, NOMINAL,
     "planted inverter mismatch: Mn2 units 10% narrow"),
    ("mismatch", None, CORNER, ["--samples", "20"],
     "20-sample fixed-seed mismatch run, kit mismatch"),
    ("ladder_mirror", "mirror_imbalance.patch", CORNER,
     ["--samples", "0", "--at", "tb_mirror=0.7,1.3"],
     "planted mirror imbalance, larger and reversed, no mismatch"),
    ("ladder_inverter", "inverter_imbalance.patch", CORNER,
     ["--samples", "0", "--at", "tb_inverter=0.5,0.3"],
     "planted inverter imbalance, larger, no mismatch"),
    ("ladder_both", "mirror_imbalance.patch+inverter_imbalance.patch", CORNER,
     ["--samples", "0", "--at", "tb_mirror=0.6,0.5", "--at", "tb_inverter=0.3"],
     "both planted imbalances together, no mismatch: parts under 20 dBm"),
    ("enlarged", None, CORNER, ["--samples", "10", "--seed", "2", "--at", "mm_scale=4"],
     "10 samples, seed 2, 4 x the kit's MOS mismatch"),
    *((f"open_{d}", f"open_{d}.patch", CORNER, NOMINAL, f"defect: an open via in {what}")
      for d, what in OPENS),
)
PLANTED = ("mirror", "inverter")
SCORED = ("mismatch", "enlarged", "ladder_mirror", "ladder_inverter", "ladder_both")
CORNER_SETS = ("clean",) + tuple(f"corner_{c}" for c in OTHER_CORNERS)
DEFECTS = tuple(f"open_{d}" for d, _ in OPENS)
SET_CORNER = {name: corner for name, _, corner, _, _ in PLAN}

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
        return tuple(float(w) for w in words)
    except ValueError:
        raise TesterError(f"{path}: cannot read '{line}'") from None


def read_figures(path):
    """name -> float from the 'name = value' lines of a log; {} if the file is missing."""
    out = {}
    for line in _lines(path):
        m = FIG.match(line)
        if m:
            out[m.group(1)] = _floats(path, line, [m.group(2)])[0]
    return out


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


# the tester run's figures (its post script, lipsa.mon --post) and the deck's own line
TESTER_FIGS = (("d_rfout", "d_rfout_mv"), ("err_mv", "err_mv"), ("shift_mv", "shift_mv"))


def read_set(out, corner=CORNER):
    """{part: {'d_rfout', 'err_mv', 'shift_mv', 'rfout', 'iip2', 'draws_t', 'draws_w'}} of one
    set's folder (OUT/BENCH/spec/BENCH/<run>/)."""
    parts = {}
    for bench in BENCHES:
        runs = sorted(glob.glob(os.path.join(out, bench, "spec", bench, "*")))
        if not runs:
            raise TesterError(f"{out}: no runs of {bench}")
        for run in runs:
            p = parts.setdefault(part_name(run, corner), {})
            log = os.path.join(run, "run.log")
            if bench == "tester":
                f = read_figures(os.path.join(run, "post.log"))
                for k, name in TESTER_FIGS:
                    if name not in f:
                        raise TesterError(f"{run}/post.log: no {name}: the tester run did not "
                                          "finish")
                    p[k] = f[name]
                f = read_figures(log)
                if "op_rfout_v" not in f:
                    raise TesterError(f"{log}: no op_rfout_v: the tester run did not finish")
                p["rfout"] = f["op_rfout_v"]
                p["draws_t"] = read_draws(log)
            else:
                f = read_figures(os.path.join(run, "post.log"))
                if "iip2_dbm" not in f:
                    raise TesterError(f"{run}/post.log: no iip2_dbm: the two-tone run did not finish")
                p["iip2"] = f["iip2_dbm"]
                p["draws_w"] = read_draws(log)
    for name, p in parts.items():
        missing = {SCREEN, "iip2"} - set(p)
        if missing:
            raise TesterError(f"{out}: part {name} has no {', '.join(sorted(missing))}: "
                              "one of its decks did not run")
    return parts


# ---- the checks and the screen -------------------------------------------------------------

def compare_draws(parts, mismatch):
    """The differences between the two decks' draws, part by part (empty: the same chips).

    mismatch: the set draws mismatch, so a part whose devices all drew none is an error too."""
    bad = []
    for name, p in sorted(parts.items()):
        t, w = p["draws_t"], p["draws_w"]
        if not t or not w:
            bad.append(f"{name}: no draws printed ({len(t)} in tester, {len(w)} in tester_twotone)")
            continue
        if set(t) != set(w):
            bad.append(f"{name}: devices differ: {sorted(set(t) ^ set(w))[:5]}")
            continue
        for dev in sorted(t):
            if t[dev] != w[dev]:
                bad.append(f"{name}: {dev} drew {t[dev]} in tester, {w[dev]} in tester_twotone")
        if mismatch and all(v[0] == 0.0 for v in t.values()):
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


def verdict(p, lo, hi, bar=IIP2_BAR):
    """(accepted, good, miss) of one part: miss is '', 'bad accepted' or 'good rejected'."""
    accepted = lo <= p[SCREEN] <= hi
    good = p["iip2"] >= bar
    miss = "" if accepted == good else ("bad accepted" if accepted else "good rejected")
    return accepted, good, miss


def score(parts, lo, hi, bar=IIP2_BAR):
    """Counts and misses of a set: {'good accepted', 'bad rejected', 'bad accepted',
    'good rejected', 'below 20'}, [(part, miss, figure, iip2)]."""
    counts = dict.fromkeys(("good accepted", "bad rejected", "bad accepted", "good rejected"), 0)
    misses, below = [], 0
    for name in sorted(parts, key=_order):
        p = parts[name]
        accepted, good, miss = verdict(p, lo, hi, bar)
        counts[("good " if good else "bad ") + ("accepted" if accepted else "rejected")] += 1
        below += p["iip2"] < IIP2_CORNER_BAR
        if miss:
            misses.append((name, miss, p[SCREEN], p["iip2"]))
    counts["below 20"] = below
    return counts, misses


def planted_effect(clean, case, lo, hi, rs):
    """(shift in robust sigmas, accepted, moves) of a planted case against the clean chip."""
    shift = (case[SCREEN] - clean[SCREEN]) / rs
    accepted = lo <= case[SCREEN] <= hi
    return shift, accepted, not accepted


def _order(name):
    m = re.match(r"^s(\d+)$", name)
    return (0, int(m.group(1)), "") if m else (1, 0, name)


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


def sim(cwd, bench, corner, args, out, cores):
    """One signoff sim of a bench; (command, exit status), its lines kept in out/BENCH.txt."""
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic",
           "-j", str(cores), "--out", os.path.join(out, bench), *args]
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, f"{bench}.txt"), "w") as log:
        rc = subprocess.run(cmd, cwd=cwd, stdout=log, stderr=subprocess.STDOUT).returncode
    return " ".join(cmd), rc


def run_plan(out, cores):
    """Every run of PLAN, in its order; returns the failed ones. A bench of a set takes
    min(its runs, cores) cores, and a job starts only while the cores in use leave it room, so
    no more than `cores` ngspice processes run at once."""
    jobs = []
    for name, patch, corner, args, _ in PLAN:
        set_out = os.path.abspath(os.path.join(out, name))
        cwd = ROOT
        if patch:
            cwd = os.path.join(set_out, "copy")
            first, *more = patch.split("+")           # "a.patch+b.patch": both, in order
            make_copy(cwd, first)
            for one in more:
                apply_patch(cwd, one)
        for bench in BENCHES:
            jobs.append((name, cwd, bench, corner, args, set_out, min(_runs_of(args), cores)))
    failed, running = [], {}
    with ThreadPoolExecutor(max_workers=cores) as pool:
        while jobs or running:
            used = sum(j[6] for j in running.values())
            for j in [j for j in jobs]:               # in the plan's order, each that fits
                if used + j[6] <= cores:
                    jobs.remove(j)
                    running[pool.submit(sim, *j[1:])] = j
                    used += j[6]
            done = next(as_completed(list(running)))
            name, _, bench, *_ = running.pop(done)
            cmd, rc = done.result()
            print(f"ran {name}/{bench}: exit {rc}: {cmd}", flush=True)
            if rc:
                failed.append(f"{name}/{bench}")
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

def _corr(pop, key):
    """Correlation over a population of one figure with IIP2."""
    return statistics.correlation([p[key] for p in pop.values()],
                                  [p["iip2"] for p in pop.values()])


def report(out):
    """Print the score of the runs in out; returns the errors (empty: the score stands)."""
    errors = []
    sets = {}
    for name, *_ in PLAN:
        try:
            sets[name] = read_set(os.path.join(out, name), SET_CORNER[name])
        except TesterError as e:
            errors.append(f"{name}: {e}")
    for name, parts in sets.items():
        args = PLAN_ARGS[name]
        mism = "--samples" in args and args[args.index("--samples") + 1] != "0"
        for d in compare_draws(parts, mism):
            errors.append(f"{name}: draws differ between the decks: {d}")
    if LIMITS_FROM not in sets:
        print("no limits: the mismatch run is missing")
        return errors
    pop = sets[LIMITS_FROM]
    lo, hi, med, rs = limits([p[SCREEN] for p in pop.values()])
    print("screen: d_rfout = V(TMON | rfout) - V(TMON | rep), each read 10 us after its "
          "selection into 100 pF; schematic")
    print(f"limits: {lo:.3f} .. {hi:.3f} mV (median {med:.3f} +- {K_PAT:g} x robust sigma "
          f"{rs:.3f} mV, from the {len(pop)} samples of the mismatch run, {CORNER})")
    print(f"good: IIP2 >= {IIP2_BAR:g} dBm (iip2_mismatch) at {CORNER}, >= {IIP2_CORNER_BAR:g} "
          "dBm (iip2) at the other corners; under 20 dBm counted apart")
    print(f"over the mismatch run, correlation with IIP2: d_rfout {_corr(pop, SCREEN):+.2f}, "
          f"V(RFOUT) at the operating point {_corr(pop, 'rfout'):+.2f}")
    for name in sets:
        errs = [p["err_mv"] for p in sets[name].values()]
        shifts = [p["shift_mv"] for p in sets[name].values()]
        print(f"settling error left at the readings, {name}: worst {max(errs):.4f} mV "
              f"({max(errs) / rs:.3f} robust sigma of d_rfout); bias moved by a reading: "
              f"worst {max(shifts):.4f} mV")
    print()
    wp = max([len(part) for parts in sets.values() for part in parts] + [4])
    print(f"{'set':16} {'part':{wp}} {'corner':7} {'d_rfout':>8} {'dev/rs':>7} "
          f"{'IIP2':>7} {'screen':>7} {'part is':>7} miss")
    for name in sets:
        bar = IIP2_BAR if SET_CORNER[name] == CORNER else IIP2_CORNER_BAR
        for part in sorted(sets[name], key=_order):
            p = sets[name][part]
            accepted, good, miss = verdict(p, lo, hi, bar)
            if name in DEFECTS:
                miss = "defect accepted" if accepted else ""
            print(f"{name:16} {part:{wp}} {SET_CORNER[name]:7} {p[SCREEN]:8.3f} "
                  f"{(p[SCREEN] - med) / rs:7.2f} {p['iip2']:7.2f} {'pass' if accepted else 'reject':>7} "
                  f"{'good' if good else 'bad':>7} {miss}")
    print()
    all_misses = []
    print("the nominal part at each locked corner (each must pass):")
    for name in CORNER_SETS:
        if name not in sets or "typ" not in sets[name]:
            print(f"  {name}: not run")
            continue
        p = sets[name]["typ"]
        accepted = lo <= p[SCREEN] <= hi
        print(f"  {SET_CORNER[name]}: d_rfout {p[SCREEN]:.3f} mV, {(p[SCREEN] - med) / rs:+.2f} "
              f"robust sigma: {'pass' if accepted else 'REJECTED'}; IIP2 {p['iip2']:.2f} dBm")
        if not accepted:
            all_misses.append((name, "typ", "nominal part rejected at its corner", p[SCREEN],
                               p["iip2"]))
    print()
    if "clean" in sets and "typ" in sets["clean"]:
        clean = sets["clean"]["typ"]
        for title, names in (("planted cases", PLANTED), ("defect set (one unit open)", DEFECTS)):
            print(f"{title} against the clean chip (d_rfout {clean[SCREEN]:.3f} mV, IIP2 "
                  f"{clean['iip2']:.2f} dBm):")
            for name in names:
                if name not in sets or "typ" not in sets[name]:
                    print(f"  {name}: not run")
                    continue
                c = sets[name]["typ"]
                shift, accepted, moves = planted_effect(clean, c, lo, hi, rs)
                print(f"  {name}: d_rfout {c[SCREEN]:.3f} mV, {shift:+.2f} robust sigma; IIP2 "
                      f"{c['iip2']:.2f} dBm; " + ("rejected: the screen sees it" if moves else
                                                  "MISS: inside the limits"))
                if not moves:
                    miss = ("defect accepted" if name in DEFECTS else
                            f"planted case inside the limits, shift {shift:+.2f} robust sigma "
                            "from the clean chip")
                    all_misses.append((name, "typ", miss, c[SCREEN], c["iip2"]))
            print()
    else:
        errors.append("the clean chip is missing: the planted cases cannot be measured")
    print("score (good: IIP2 >= 22 dBm):")
    for name in SCORED:
        if name not in sets:
            print(f"  {name}: not run")
            continue
        counts, misses = score(sets[name], lo, hi)
        print(f"  {name}: {len(sets[name])} parts: " +
              ", ".join(f"{k} {v}" for k, v in counts.items() if k != "below 20") +
              f"; under 20 dBm {counts['below 20']}")
        all_misses += [(name, *m) for m in misses]
    print()
    print(f"misses ({len(all_misses)}):" if all_misses else "misses: none")
    for name, part, miss, fig, iip2 in all_misses:
        print(f"  {name} {part}: {miss} (d_rfout {fig:.3f} mV, {(fig - med) / rs:+.2f} robust "
              f"sigma from the median; IIP2 {iip2:.2f} dBm)")
    return errors


PLAN_ARGS = {name: args for name, _, _, args, _ in PLAN}


def main(argv):
    ap = argparse.ArgumentParser(prog="python3 -m lipsa.tester")
    ap.add_argument("what", choices=("run", "score"))
    ap.add_argument("-j", type=int, default=3, help="ngspice processes at once")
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
        print(f"error: run failed: {f} (its lines: {a.out}/{f.split('/')[0]}/"
              f"{f.split('/')[1]}.txt)")
    for e in errors:
        print(f"error: {e}")
    return 1 if failed or errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
