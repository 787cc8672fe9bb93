"""The production IM2 screen of Lipsa (`make tester`): both branches read through TMON, pass/fail
on their ratio, scored against each sample's IIP2.

    python3 -m lipsa.tester run [-j CORES] [--out DIR]      every run of the plan, then the score
    python3 -m lipsa.tester score [--out DIR]               the score of runs already made in DIR

The screen. In test mode (entered through the controller as transistors, benches/tester.sp) the
tester reads channel N, V(TMON) = V(sn), and channel P, V(TMON) = V(sp), each into its 100 pF,
and refers the PMOS reading to its own VDD:

    vn = V(TMON | N)        vp = VDD - V(TMON | P)        ratio = vn / vp

sn and sp are the drains of the mirror output units under their cascodes: vn = V(vcn) - Vgs(Mn5)
and vp = VDD - V(vcp) - Vsg(Mp5) at each branch's own current, so the ratio moves with the
balance of the two mirrored branches. A part passes if its ratio lies within the limits

    median +- K_PAT x robust sigma (IQR / 1.349)        of the kit-mismatch population

the part-average rule of automotive production test (static PAT, K = 6), set from the 20
samples of the mismatch run (mm_scale = 1) before any set is scored, and never from IIP2. The
screen is scored against IIP2 from the two-tone run of the same sample: a part is good if its
IIP2 holds the mismatch row's limit (IIP2_BAR, at least 22 dBm: iip2_mismatch, tt); parts under
the every-corner limit (IIP2_CORNER_BAR, 20 dBm: iip2) are named too. A bad part accepted or a
good part rejected is a miss: listed, never a failure.

The plan (PLAN), one run folder each under --out, every run through `signoff sim
benches/tester.toml BENCH --corner tt --schematic`, both benches (tester and tester_twotone) for
every part:
  clean      the typical chip, no mismatch (--samples 0): the planted cases' reference
  mirror     tests/cases/tester/mirror_imbalance.patch on a copy: the NMOS mirror's output
             units 10% narrow (tb_mirror = 0.9: the NMOS mirror's ratio 10% low)
  inverter   tests/cases/tester/inverter_imbalance.patch on a copy: the inverter's Mn2 units 10%
             narrow (tb_inverter = 0.9); Mp2 sets the inverter's current, so only its balance moves
  mismatch   the 20-sample fixed-seed mismatch run (kit mismatch, seeds as signoff draws them)
  enlarged   10 samples of another draw (--seed 2) at 4 x the kit's MOS mismatch (mm_scale = 4)
  ladder_*   the planted N/P imbalance set, no mismatch (--at tb_mirror / tb_inverter on the
             patched copies): the mirror's alone at 0.7 and 1.3, the inverter's alone at 0.5 and
             0.3, and both together (tb_mirror 0.6 and 0.5 with tb_inverter 0.3), the parts
             that fall under 20 dBm
A planted case moves the screen if it leaves the limits; one that stays inside is a miss of the
screen, listed with the misses, with its shift in robust sigmas and how many of the mismatch
run's samples limits tight enough to reject it would reject. The report also gives, over the
mismatch run, the correlation with IIP2 of the ratio and of V(RFOUT) at the operating point
(printed by the tester deck; RFOUT is no mux channel): what the screen reads against what sets
the IM2 residue.

Why the schematic (--schematic): the specification holds the mismatch row on the schematic
("schematic, typical"), the tester's two decks must simulate one netlist (review S3), and the
planted cases patch the cells, which the drawn core's extraction would not see (a circuit fault
on the extraction needs its layout patched too). A tester run takes ~7 min on the schematic and
~20 min on the extraction (the controller as transistors at 27 MHz). Both decks run the
schematic here, so the score is against a schematic mismatch run, not against signoff/lipsa.toml's
extracted one (make mc); the extracted core is not scored by this run.

Same part in both decks (review S3): each deck expands the core first and prints the mismatch
drawn for 72 named core devices (benches/tester_draws.spice: threshold shift, mobility factor,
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
KIT_MM = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
MM_FILE = "benches/tester_mm.spice"
PATCHES = "tests/cases/tester"
# what a copy for a planted case needs (the decks' includes, the cells, the configurations)
COPY = ("cells", "benches", "lipsa", "signoff", "rtl", "layout", "Makefile",
        "build/ctrl/lipsa_ctrl.spice", "build/layout/lipsa_core.gds")

# name, patch (or None), signoff sim arguments after the bench, what the set is
PLAN = (
    ("clean", None, ["--samples", "0"], "typical chip, no mismatch"),
    ("mirror", "mirror_imbalance.patch", ["--samples", "0"],
     "planted mirror mismatch: NMOS mirror output units 10% narrow"),
    ("inverter", "inverter_imbalance.patch", ["--samples", "0"],
     "planted inverter mismatch: Mn2 units 10% narrow"),
    ("mismatch", None, ["--samples", "20"], "20-sample fixed-seed mismatch run, kit mismatch"),
    ("ladder_mirror", "mirror_imbalance.patch", ["--samples", "0", "--at", "tb_mirror=0.7,1.3"],
     "planted mirror imbalance, larger and reversed, no mismatch"),
    ("ladder_inverter", "inverter_imbalance.patch",
     ["--samples", "0", "--at", "tb_inverter=0.5,0.3"],
     "planted inverter imbalance, larger, no mismatch"),
    ("ladder_both", "mirror_imbalance.patch+inverter_imbalance.patch",
     ["--samples", "0", "--at", "tb_mirror=0.6,0.5", "--at", "tb_inverter=0.3"],
     "both planted imbalances together, no mismatch: parts under 20 dBm"),
    ("enlarged", None, ["--samples", "10", "--seed", "2", "--at", "mm_scale=4"],
     "10 samples, seed 2, 4 x the kit's MOS mismatch"),
)
PLANTED = ("mirror", "inverter")
SCORED = ("mismatch", "enlarged", "ladder_mirror", "ladder_inverter", "ladder_both")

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


def part_name(folder):
    """The part a run folder holds: 'tt' -> 'typ', 'tt_sample_3' -> 's3',
    'tt_mm_scale_4.0_sample_1' -> 's1', 'tt_tb_inverter_0.6_tb_mirror_0.7' ->
    'tb_inverter=0.6,tb_mirror=0.7' (a point of an --at sweep)."""
    name = os.path.basename(folder)
    if name == CORNER:
        return "typ"
    rest = name[len(CORNER) + 1:] if name.startswith(CORNER + "_") else name
    m = re.search(r"(?:^|_)sample_(\d+)$", rest)
    if m:
        return f"s{m.group(1)}"
    points = re.findall(r"([a-z][a-z_]*?)_([-+]?\d[\d.]*(?:e[-+]?\d+)?)(?:_|$)", rest)
    if points and "_".join(f"{k}_{v}" for k, v in points) == rest:
        return ",".join(f"{k}={float(v):g}" for k, v in points)
    return rest


def read_set(out):
    """{part: {'ratio', 'vn', 'vp', 'err_n_mv', 'err_p_mv', 'iip2', 'draws_t', 'draws_w'}} of
    one set's folder (OUT/BENCH/spec/BENCH/<run>/)."""
    parts = {}
    for bench in BENCHES:
        runs = sorted(glob.glob(os.path.join(out, bench, "spec", bench, "*")))
        if not runs:
            raise TesterError(f"{out}: no runs of {bench}")
        for run in runs:
            p = parts.setdefault(part_name(run), {})
            log = os.path.join(run, "run.log")
            if bench == "tester":
                f = read_figures(log)
                for k, name in (("vn", "vn_v"), ("vp", "vp_v"), ("ratio", "ratio"),
                                ("err_n_mv", "err_n_mv"), ("err_p_mv", "err_p_mv"),
                                ("rfout", "op_rfout_v")):
                    if name not in f:
                        raise TesterError(f"{log}: no {name}: the tester run did not finish")
                    p[k] = f[name]
                p["draws_t"] = read_draws(log)
            else:
                f = read_figures(os.path.join(run, "post.log"))
                if "iip2_dbm" not in f:
                    raise TesterError(f"{run}/post.log: no iip2_dbm: the two-tone run did not finish")
                p["iip2"] = f["iip2_dbm"]
                p["draws_w"] = read_draws(log)
    for name, p in parts.items():
        missing = {"ratio", "iip2"} - set(p)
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


def limits(ratios, k=K_PAT):
    """(low, high, median, robust sigma) of the static part-average rule on ratios."""
    if len(ratios) < 8:
        raise TesterError(f"limits need at least 8 parts, got {len(ratios)}")
    q = statistics.quantiles(ratios, n=4, method="inclusive")
    med = statistics.median(ratios)
    rs = (q[2] - q[0]) / 1.349
    if not rs > 0:
        raise TesterError("the population's ratios have no spread: limits cannot be set")
    return med - k * rs, med + k * rs, med, rs


def verdict(p, lo, hi, bar=IIP2_BAR):
    """(accepted, good, miss) of one part: miss is '', 'bad accepted' or 'good rejected'."""
    accepted = lo <= p["ratio"] <= hi
    good = p["iip2"] >= bar
    miss = "" if accepted == good else ("bad accepted" if accepted else "good rejected")
    return accepted, good, miss


def score(parts, lo, hi):
    """Counts and misses of a set: {'good accepted', 'bad rejected', 'bad accepted',
    'good rejected', 'below 20'}, [(part, miss, ratio, iip2)]."""
    counts = dict.fromkeys(("good accepted", "bad rejected", "bad accepted", "good rejected"), 0)
    misses, below = [], 0
    for name in sorted(parts, key=_order):
        p = parts[name]
        accepted, good, miss = verdict(p, lo, hi)
        counts[("good " if good else "bad ") + ("accepted" if accepted else "rejected")] += 1
        below += p["iip2"] < IIP2_CORNER_BAR
        if miss:
            misses.append((name, miss, p["ratio"], p["iip2"]))
    counts["below 20"] = below
    return counts, misses


def planted_effect(clean, case, lo, hi, rs):
    """(shift in robust sigmas, accepted, moves) of a planted case against the clean chip."""
    shift = (case["ratio"] - clean["ratio"]) / rs
    accepted = lo <= case["ratio"] <= hi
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


def sim(cwd, bench, args, out, cores):
    """One signoff sim of a bench; (command, exit status), its lines kept in out/BENCH.txt."""
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--schematic",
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
    for name, patch, args, _ in PLAN:
        set_out = os.path.abspath(os.path.join(out, name))
        cwd = ROOT
        if patch:
            cwd = os.path.join(set_out, "copy")
            first, *more = patch.split("+")           # "a.patch+b.patch": both, in order
            make_copy(cwd, first)
            for one in more:
                apply_patch(cwd, one)
        for bench in BENCHES:
            jobs.append((name, cwd, bench, args, set_out, min(_runs_of(args), cores)))
    failed, running = [], {}
    with ThreadPoolExecutor(max_workers=cores) as pool:
        while jobs or running:
            used = sum(j[5] for j in running.values())
            for j in [j for j in jobs]:               # in the plan's order, each that fits
                if used + j[5] <= cores:
                    jobs.remove(j)
                    running[pool.submit(sim, j[1], j[2], j[3], j[4], j[5])] = j
                    used += j[5]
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

def report(out):
    """Print the score of the runs in out; returns the errors (empty: the score stands)."""
    errors = []
    sets = {}
    for name, patch, args, what in PLAN:
        try:
            sets[name] = read_set(os.path.join(out, name))
        except TesterError as e:
            errors.append(f"{name}: {e}")
    for name, parts in sets.items():
        mism = "--samples" in PLAN_ARGS[name] and PLAN_ARGS[name][
            PLAN_ARGS[name].index("--samples") + 1] != "0"
        for d in compare_draws(parts, mism):
            errors.append(f"{name}: draws differ between the decks: {d}")
    if LIMITS_FROM not in sets:
        print("no limits: the mismatch run is missing")
        return errors
    pop = sets[LIMITS_FROM]
    lo, hi, med, rs = limits([p["ratio"] for p in pop.values()])
    print(f"screen: ratio = V(TMON|N) / (VDD - V(TMON|P)), readings 8 us after each selection, "
          f"100 pF; schematic, {CORNER}")
    print(f"limits: {lo:.6f} .. {hi:.6f} (median {med:.6f} +- {K_PAT:g} x robust sigma "
          f"{rs:.6f}, from the {len(pop)} samples of the mismatch run)")
    print(f"good: IIP2 >= {IIP2_BAR:g} dBm (iip2_mismatch); under {IIP2_CORNER_BAR:g} dBm "
          "(iip2) counted apart")
    iip2 = [p["iip2"] for p in pop.values()]
    print(f"over the mismatch run, correlation with IIP2: ratio "
          f"{statistics.correlation([p['ratio'] for p in pop.values()], iip2):+.2f}, "
          f"V(RFOUT) at the operating point (not a mux channel) "
          f"{statistics.correlation([p['rfout'] for p in pop.values()], iip2):+.2f}")
    for name in sets:
        errs = [max(p["err_n_mv"], p["err_p_mv"]) for p in sets[name].values()]
        dr = [p["ratio"] * 1e-3 * (p["err_n_mv"] / p["vn"] + p["err_p_mv"] / p["vp"]) / rs
              for p in sets[name].values()]
        print(f"settling error left at the reading, {name}: worst {max(errs):.4f} mV, at most "
              f"{max(dr):.4f} robust sigma of the ratio")
    print()
    wp = max([len(part) for parts in sets.values() for part in parts] + [4])
    print(f"{'set':16} {'part':{wp}} {'vn (V)':>9} {'vp (V)':>9} {'ratio':>9} {'dev/rs':>7} "
          f"{'IIP2':>7} {'screen':>7} {'part is':>7} miss")
    for name in sets:
        for part in sorted(sets[name], key=_order):
            p = sets[name][part]
            accepted, good, miss = verdict(p, lo, hi)
            print(f"{name:16} {part:{wp}} {p['vn']:9.6f} {p['vp']:9.6f} {p['ratio']:9.6f} "
                  f"{(p['ratio'] - med) / rs:7.2f} {p['iip2']:7.2f} "
                  f"{'pass' if accepted else 'reject':>7} {'good' if good else 'bad':>7} {miss}")
    print()
    print("planted cases against the clean chip:")
    planted_misses = []
    if "clean" in sets and "typ" in sets["clean"]:
        clean = sets["clean"]["typ"]
        for name in PLANTED:
            if name not in sets or "typ" not in sets[name]:
                print(f"  {name}: not run")
                continue
            c = sets[name]["typ"]
            shift, accepted, moves = planted_effect(clean, c, lo, hi, rs)
            cost = sum(abs(p["ratio"] - med) >= abs(c["ratio"] - clean["ratio"])
                       for p in pop.values())
            print(f"  {name}: vn {1e3 * (c['vn'] - clean['vn']):+.2f} mV, vp "
                  f"{1e3 * (c['vp'] - clean['vp']):+.2f} mV, ratio {c['ratio']:.6f} against "
                  f"{clean['ratio']:.6f}: {shift:+.2f} robust sigma; IIP2 {c['iip2']:.2f} "
                  f"against {clean['iip2']:.2f} dBm; " +
                  ("rejected: the screen sees it" if moves else
                   f"MISS: inside the limits (limits that reject a shift this size would "
                   f"reject {cost} of the {len(pop)} mismatch samples)"))
            if not moves:
                planted_misses.append((name, f"planted case inside the limits, shift {shift:+.2f} "
                                             "robust sigma from the clean chip", c["ratio"],
                                       c["iip2"]))
    else:
        errors.append("the clean chip is missing: the planted cases cannot be measured")
    print()
    print("score (good: IIP2 >= 22 dBm):")
    all_misses = [(name, "typ", *m) for name, *m in planted_misses]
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
    for name, part, miss, ratio, iip2 in all_misses:
        print(f"  {name} {part}: {miss} (ratio {ratio:.6f}, {(ratio - med) / rs:+.2f} robust "
              f"sigma from the median; IIP2 {iip2:.2f} dBm)")
    return errors


PLAN_ARGS = {name: args for name, _, args, _ in PLAN}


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
