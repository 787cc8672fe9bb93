"""Results tables of `make typ`, `make corners`, `make crossings` and `make mc`, from the lines
that `signoff sim` printed.

    python3 -m lipsa.table RESULTS_DIR CORNER [CORNER ...] [--ext CONFIG CORNER [CORNER ...]]
    python3 -m lipsa.table --crossings RESULTS_DIR CONFIG BENCH=CORNER[,CORNER ...] ...
    python3 -m lipsa.table --mc RESULTS_DIR CORNER

Each file RESULTS_DIR/BENCH.CORNER.txt holds a line `BENCH CORNER: name=value, name=value ...`.
The table lists every figure by bench and corner; a bench or corner with no file, or a file with
no such line, is an error (exit 1): a figure that was not made is never left blank. Every bench
here but op holds the core, which signoff/lipsa.toml lists with its drawn layout, so their
figures are from the extracted core; op's are the schematic operating point (lipsa/op.py).

The two-tone benches twotone_low, twotone and twotone_high run at -28, -22 and -16 dBm a tone and
each prints its level, pin_dbm. IIP2 here is a cancellation residue, not an intercept, so each
IIP2 row is followed by the slopes of the products from the level below: with a product's output
power P = pin + gain + dBc (the gain and dBc of the 200 MHz tone),

    slope = (P_high - P_low) / (pin_high - pin_low)          an intercept needs 2 (IMD2), 3 (IMD3)

--ext: corners of another configuration (benches/lipsa_ext.toml, make corners' extension set),
run with the same benches. Their columns follow the others', each name marked `*`, outside the
locked set, and a line under the table gives each one's process, passives, supplies and
temperature from CONFIG's [[corner]] tables.

--crossings: corners of CONFIG where the specification's ranges cross (make crossings), each with
the benches named (sp=ss_cold,ff_hot: sp at those two). One column a crossing, headed by its
corner's definition; one row a figure, "not run" where the bench was not named for the crossing.
The op bench prints four points at every corner (-40 and 105 C, 3.0 and 3.6 V: its rows' `at`)
as `op CORNER temp=T vdd=V: ...`; the column takes the point at the crossing's own temperature
and supply. The last row is signoff's verdict on the locked rows that the crossing's runs judged
(`row NAME, met ...`, `missed`, `not measured`): "met" when all were met, else the others by
name. op's verdict covers its four points.

With --mc, RESULTS_DIR/twotone.CORNER.mc.txt holds the nominal line `twotone CORNER: ...` and
`twotone CORNER mismatch: name=low..high(sigma s), ...` (one value where all samples agree); the
table gives each figure's nominal, lowest and highest value and sigma. A missing line or a value
in neither form is an error.
"""

import os
import re
import sys
import tomllib

BENCHES = ("sp", "noise", "twotone_low", "twotone", "twotone_high", "stab", "poles")
TYP = ("sp", "noise", "twotone_low", "twotone", "twotone_high")   # what make typ runs
LEVELS = ("twotone_low", "twotone", "twotone_high")               # rising tone level
PRODUCTS = (("imd2_50mhz_dbc", 2), ("imd2_450mhz_dbc", 2), ("imd3_300mhz_dbc", 3))
CROSS_BENCHES = ("sp", "noise", "op", "ctrl_gates", "mon")        # the crossings' row order
LINE = re.compile(r"^(\w+) (\w+)((?: \w+=[-+.\w]+)*)( mismatch)?: (.*)$")
ROW = re.compile(r"^row (\w+), ([a-z ]+?)(?: on the [a-z ]+)?: ")
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPREAD = re.compile(rf"^({NUM})\.\.({NUM})\(sigma ({NUM})\)$")
ONE = re.compile(rf"^{NUM}$")
EXT = "*"                                                         # outside the locked set


class TableError(Exception):
    """A results file that cannot be read as signoff prints it."""


def _point(suffix, path):
    """{name: float} of a sweep's point from a line's ' temp=-40.0 vdd=3.0' ({} for none)."""
    out = {}
    for kv in suffix.split():
        name, _, value = kv.partition("=")
        try:
            out[name] = float(value)
        except ValueError:
            raise TableError(f"{path}: cannot read the point '{kv}'") from None
    return out


def figures(path, bench, corner, mismatch=False, at=None):
    """name -> value string from the bench's line in path; None if the file or line is missing.

    at: None takes the line without a point; {name: value} the line at that point of a sweep."""
    try:
        text = open(path).read()
    except OSError:
        return None
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if not m or m.group(1) != bench or m.group(2) != corner or bool(m.group(4)) != mismatch:
            continue
        point = _point(m.group(3), path)
        if at is None and point:
            continue
        if at is not None and (set(point) != set(at)
                               or any(abs(point[k] - v) > 1e-9 for k, v in at.items())):
            continue
        out = {}
        for kv in m.group(5).split(", "):
            name, sep, value = kv.partition("=")
            if not sep:
                raise TableError(f"{path}: cannot read '{kv}' in the {bench} {corner} line")
            out[name.strip()] = value.strip()
        return out
    return None


def verdicts(path):
    """{row: verdict} from signoff's `row NAME, VERDICT ...` lines in path."""
    out = {}
    with open(path) as f:
        for line in f:
            m = ROW.match(line.strip())
            if m:
                out[m.group(1)] = m.group(2)
    return out


def corner_defs(config):
    """{name: [[corner]] table} of config and the files it includes (paths from the root)."""
    try:
        with open(config, "rb") as f:
            data = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise TableError(f"cannot read {config}: {e}") from None
    out = {}
    include = data.get("include", [])
    for inc in [include] if isinstance(include, str) else include:
        out.update(corner_defs(inc))
    for c in data.get("corner", []):
        out[c["name"]] = c
    return out


def _g(x):
    return "-" if x is None else f"{x:g}"


def describe(c):
    """One corner's definition in words: process, passives, supplies, temperature."""
    passives = "/".join(c.get(k, "typ") for k in ("res", "cap", "hbt"))
    vddd = c.get("params", {}).get("vddd")
    return (f"{c['process']}, res/cap/hbt {passives}, {c['vdd']:.1f} V, {c['temp']:g} C"
            + (f", VDDD {vddd:g} V" if vddd is not None else ""))


def _float(rows, name, corner):
    try:
        return float(rows[name][corner])
    except (KeyError, ValueError):
        return None


def slopes(rows, corners):
    """Slope rows {label: {corner: value}} for each two-tone level from the one below it."""
    out, missing = {}, []
    for lo, hi in zip(LEVELS, LEVELS[1:]):
        for prod, order in PRODUCTS:
            label = f"{hi}.{prod[:-4]}_slope (from {lo}, ideal {order})"
            for c in corners:
                got = {}
                for b in (lo, hi):
                    pin = _float(rows, f"{b}.pin_dbm", c)
                    gain = _float(rows, f"{b}.gain_db", c)
                    dbc = _float(rows, f"{b}.{prod}", c)
                    if None not in (pin, gain, dbc):
                        got[b] = (pin, pin + gain + dbc)
                if len(got) < 2:
                    if f"{lo}.gain_db" in rows or f"{hi}.gain_db" in rows:
                        missing.append(f"{label} at {c}")
                    continue
                (pin_lo, p_lo), (pin_hi, p_hi) = got[lo], got[hi]
                if pin_hi == pin_lo:
                    missing.append(f"{label} at {c} (both benches at {pin_lo} dBm)")
                    continue
                out.setdefault(label, {})[c] = f"{(p_hi - p_lo) / (pin_hi - pin_lo):.2f}"
    return out, missing


def ordered(rows, extra):
    """Row names by bench; a two-tone bench's slopes follow its iip2_dbm row."""
    names = []
    for bench in BENCHES:
        for name in sorted(n for n in rows if n.split(".")[0] == bench):
            names.append(name)
            if name == f"{bench}.iip2_dbm":
                names += sorted(n for n in extra if n.startswith(f"{bench}."))
    return names


def corners_table(results, corners, ext=(), config=None):
    """Figures by bench (rows) and corner (columns); ext: corners of config, outside the locked
    set, after the others."""
    defs = corner_defs(config) if ext else {}
    for c in ext:
        if c not in defs:
            raise TableError(f"{config} has no [[corner]] {c}")
    everyone = list(corners) + list(ext)
    rows, missing = {}, []
    for bench in BENCHES:
        for corner in everyone:
            path = os.path.join(results, f"{bench}.{corner}.txt")
            if not os.path.exists(path) and everyone == ["tt"] and bench not in TYP:
                continue                       # make typ runs sp, noise and the two-tone trio only
            figs = figures(path, bench, corner)
            if figs is None:
                missing.append(f"{bench} at {corner}")
                continue
            for name, value in figs.items():
                rows.setdefault(f"{bench}.{name}", {})[corner] = value
    extra, bad = slopes(rows, everyone)
    missing += bad
    table = {**rows, **extra}
    heads = list(corners) + [c + EXT for c in ext]
    width = max([len(r) for r in table] + [23])
    print(f"{'figure (extracted core)':<{width}} " + " ".join(f"{h:>11}" for h in heads))
    for name in ordered(rows, extra):
        print(f"{name:<{width}} " + " ".join(f"{table[name].get(c, '-'):>11}" for c in everyone))
    if ext:
        print(f"{EXT} outside the locked set ({config}): "
              + "; ".join(f"{c} {describe(defs[c])}" for c in ext))
    return missing


def crossings_table(results, config, plan):
    """plan: [(bench, [corner, ...])]. Figures (rows) by crossing (columns), with the verdicts."""
    defs = corner_defs(config)
    corners, runs = [], set()
    for bench, cs in plan:
        if bench not in CROSS_BENCHES:
            raise TableError(f"{bench} is not a bench of the crossings "
                             f"({', '.join(CROSS_BENCHES)})")
        for c in cs:
            if c not in defs:
                raise TableError(f"{config} has no [[corner]] {c}")
            if c not in corners:
                corners.append(c)
            runs.add((bench, c))
    rows, verdict, missing = {}, {c: {} for c in corners}, []
    for bench in CROSS_BENCHES:
        for c in corners:
            if (bench, c) not in runs:
                continue
            path = os.path.join(results, f"{bench}.{c}.txt")
            at = {"temp": float(defs[c]["temp"]), "vdd": float(defs[c]["vdd"])} \
                if bench == "op" else None
            figs = figures(path, bench, c, at=at)
            if figs is None:
                missing.append(f"{bench} at {c}" + (" (its own point)" if at else ""))
                continue
            for name, value in figs.items():
                rows.setdefault(f"{bench}.{name}", {})[c] = value
            verdict[c].update(verdicts(path))
    heads = {"crossing": {c: c for c in corners},
             "process": {c: defs[c]["process"] for c in corners},
             "res/cap/hbt": {c: "/".join(defs[c].get(k, "typ") for k in ("res", "cap", "hbt"))
                             for c in corners},
             "vdd (V)": {c: f"{defs[c]['vdd']:.1f}" for c in corners},
             "temp (C)": {c: f"{defs[c]['temp']:g}" for c in corners},
             "vddd (V)": {c: _g(defs[c].get("params", {}).get("vddd")) for c in corners}}
    judged = {c: "met" if v and all(x == "met" for x in v.values())
              else ",".join(r for r, x in sorted(v.items()) if x != "met") or "none"
              for c, v in verdict.items()}
    missing += [f"signoff's row verdicts at {c}" for c, v in verdict.items() if not v]
    names = [n for b in CROSS_BENCHES for n in sorted(r for r in rows if r.split(".")[0] == b)]
    width = max([len(n) for n in names] + [len("locked rows (signoff)")])
    colw = max([11] + [len(x) for c in corners for x in (c, judged[c])])
    for label, cells in heads.items():
        print(f"{label:<{width}} " + " ".join(f"{cells[c]:>{colw}}" for c in corners))
    for name in names:
        bench = name.split(".")[0]
        print(f"{name:<{width}} " + " ".join(
            f"{rows[name].get(c, '-' if (bench, c) in runs else 'not run'):>{colw}}"
            for c in corners))
    print(f"{'locked rows (signoff)':<{width}} " + " ".join(f"{judged[c]:>{colw}}"
                                                            for c in corners))
    print("sources: sp, noise and mon the extracted core (mon with the controller's gates as "
          "transistors), op the schematic operating point at the crossing's temperature and "
          "supply, ctrl_gates the controller's gates as transistors")
    return missing


def mc_table(results, corner):
    path = os.path.join(results, f"twotone.{corner}.mc.txt")
    nominal = figures(path, "twotone", corner)
    spread = figures(path, "twotone", corner, mismatch=True)
    if nominal is None or spread is None:
        return [f"twotone at {corner}: {'nominal' if nominal is None else 'mismatch'} line"
                f" missing in {path}"]
    rows = {}
    for name, value in spread.items():
        m = SPREAD.match(value)
        if m:
            rows[name] = m.groups()
        elif ONE.match(value):
            rows[name] = (value, value, "-")
        else:
            raise TableError(f"{path}: cannot read {name}={value} in the mismatch line")
    head = f"twotone {corner}, mismatch (extracted core)"
    width = max([len(r) for r in rows] + [len(head)])
    print(f"{head:<{width}} "
          + " ".join(f"{h:>10}" for h in ("nominal", "lowest", "highest", "sigma")))
    for name in sorted(rows):
        lo, hi, sigma = rows[name]
        print(f"{name:<{width}} {nominal.get(name, '-'):>10} {lo:>10} {hi:>10} {sigma:>10}")
    return [f"{n} (nominal)" for n in rows if n not in nominal]


def _usage():
    print(__doc__.strip(), file=sys.stderr)
    return 2


def main(argv):
    try:
        if argv[:1] == ["--mc"]:
            if len(argv) != 3:
                return _usage()
            missing = mc_table(argv[1], argv[2])
        elif argv[:1] == ["--crossings"]:
            if len(argv) < 4:
                return _usage()
            plan = []
            for spec in argv[3:]:
                bench, sep, cs = spec.partition("=")
                if not sep or not cs:
                    return _usage()
                plan.append((bench, cs.split(",")))
            missing = crossings_table(argv[1], argv[2], plan)
        else:
            ext, config = [], None
            if "--ext" in argv:
                k = argv.index("--ext")
                argv, config, ext = argv[:k], (argv[k + 1:] or [None])[0], argv[k + 2:]
                if config is None or not ext:
                    return _usage()
            if len(argv) < 2:
                return _usage()
            missing = corners_table(argv[0], argv[1:], ext, config)
    except TableError as e:
        print(f"table: error: {e}", file=sys.stderr)
        return 1
    if missing:
        print("no figures from: " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
