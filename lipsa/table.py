"""Results tables of `make typ`, `make corners` and `make mc` from the lines `signoff sim` printed.

    python3 -m lipsa.table RESULTS_DIR CORNER [CORNER ...]
    python3 -m lipsa.table --mc RESULTS_DIR CORNER

Each file RESULTS_DIR/BENCH.CORNER.txt holds a line `BENCH CORNER: name=value, name=value ...`.
The table lists every figure by bench and corner; a bench or corner with no file, or a file with
no such line, is an error (exit 1): a figure that was not made is never left blank.

The two-tone benches twotone_low, twotone and twotone_high run at -28, -22 and -16 dBm a tone and
each prints its level, pin_dbm. IIP2 here is a cancellation residue, not an intercept, so each
IIP2 row is followed by the slopes of the products from the level below: with a product's output
power P = pin + gain + dBc (the gain and dBc of the 200 MHz tone),

    slope = (P_high - P_low) / (pin_high - pin_low)          an intercept needs 2 (IMD2), 3 (IMD3)

With --mc, RESULTS_DIR/twotone.CORNER.mc.txt holds the nominal line `twotone CORNER: ...` and
`twotone CORNER mismatch: name=low..high(sigma s), ...` (one value where all samples agree); the
table gives each figure's nominal, lowest and highest value and sigma. A missing line or a value
in neither form is an error.
"""

import os
import re
import sys

BENCHES = ("sp", "noise", "twotone_low", "twotone", "twotone_high", "stab", "poles")
TYP = ("sp", "noise", "twotone_low", "twotone", "twotone_high")   # what make typ runs
LEVELS = ("twotone_low", "twotone", "twotone_high")               # rising tone level
PRODUCTS = (("imd2_50mhz_dbc", 2), ("imd2_450mhz_dbc", 2), ("imd3_300mhz_dbc", 3))
LINE = re.compile(r"^(\w+) (\w+)( mismatch)?: (.*)$")
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPREAD = re.compile(rf"^({NUM})\.\.({NUM})\(sigma ({NUM})\)$")
ONE = re.compile(rf"^{NUM}$")


class TableError(Exception):
    """A results file that cannot be read as signoff prints it."""


def figures(path, bench, corner, mismatch=False):
    """name -> value string from the bench's line in path; None if the file or line is missing."""
    try:
        text = open(path).read()
    except OSError:
        return None
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if m and m.group(1) == bench and m.group(2) == corner and bool(m.group(3)) == mismatch:
            out = {}
            for kv in m.group(4).split(", "):
                name, sep, value = kv.partition("=")
                if not sep:
                    raise TableError(f"{path}: cannot read '{kv}' in the {bench} {corner} line")
                out[name.strip()] = value.strip()
            return out
    return None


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


def corners_table(results, corners):
    rows, missing = {}, []
    for bench in BENCHES:
        for corner in corners:
            path = os.path.join(results, f"{bench}.{corner}.txt")
            if not os.path.exists(path) and corners == ["tt"] and bench not in TYP:
                continue                       # make typ runs sp, noise and the two-tone trio only
            figs = figures(path, bench, corner)
            if figs is None:
                missing.append(f"{bench} at {corner}")
                continue
            for name, value in figs.items():
                rows.setdefault(f"{bench}.{name}", {})[corner] = value
    extra, bad = slopes(rows, corners)
    missing += bad
    table = {**rows, **extra}
    width = max([len(r) for r in table] + [20])
    print(f"{'figure (schematic)':<{width}} " + " ".join(f"{c:>10}" for c in corners))
    for name in ordered(rows, extra):
        print(f"{name:<{width}} " + " ".join(f"{table[name].get(c, '-'):>10}" for c in corners))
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
    head = f"twotone {corner}, mismatch (schematic)"
    width = max([len(r) for r in rows] + [len(head)])
    print(f"{head:<{width}} "
          + " ".join(f"{h:>10}" for h in ("nominal", "lowest", "highest", "sigma")))
    for name in sorted(rows):
        lo, hi, sigma = rows[name]
        print(f"{name:<{width}} {nominal.get(name, '-'):>10} {lo:>10} {hi:>10} {sigma:>10}")
    return [f"{n} (nominal)" for n in rows if n not in nominal]


def main(argv):
    mc = argv[:1] == ["--mc"]
    args = argv[1:] if mc else argv
    if len(args) < 2 or (mc and len(args) != 2):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        missing = mc_table(args[0], args[1]) if mc else corners_table(args[0], args[1:])
    except TableError as e:
        print(f"table: error: {e}", file=sys.stderr)
        return 1
    if missing:
        print("no figures from: " + ", ".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
