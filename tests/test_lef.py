"""The core's abstract can be routed to: every PIN of build/layout/lipsa_core.lef (written by
layout/lipsa_core.py with the GDS) has a shape that reaches the macro's boundary, and no OBS of
that shape's layer lies between it and the boundary. signoff's own lef check judges size, pins on
their own net's metal and metal under PIN or OBS; it does not judge whether a pin can be reached
(a pin ringed by OBS of its own layer, with every layer above obstructed, passes it).

Hand-written cases in tests/cases/ show that the check catches both faults: lef_inner_pin.lef (a
pin 1.06 um inside the left edge, ringed by OBS of its layer) and lef_obs_on_edge_pin.lef (a pin
drawn to the edge under an OBS of its layer over the whole outline); lef_edge_pin.lef passes.
"""

import re

import pytest

from conftest import CASES, ROOT

LEF = ROOT / "build" / "layout" / "lipsa_core.lef"
EPS = 1e-6
EDGES = ("left", "right", "bottom", "top")


class LefError(Exception):
    pass


def read_lef(path):
    """One MACRO of a LEF: {"name", "size": (w, h), "pins": {pin: [(layer, rect)]},
    "obs": [(layer, rect)]}, rect = (x1, y1, x2, y2) in um. Any statement this reader does not
    know, a second MACRO, an ORIGIN other than 0 0 or a missing SIZE raises LefError."""
    macro = None
    state = ["top"]             # top, macro, pin, port, obs
    layer = None
    for n, raw in enumerate(open(path), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        t = line.rstrip(";").split()
        where = f"{path}:{n}: "
        s = state[-1]
        if s == "top" and t[0] in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            continue
        if s == "top" and t[0] == "MACRO" and len(t) == 2:
            if macro is not None:
                raise LefError(where + "a second MACRO")
            macro = {"name": t[1], "size": None, "pins": {}, "obs": []}
            state.append("macro")
        elif s == "top" and t == ["END", "LIBRARY"]:
            state.append("done")
        elif s == "macro" and t[0] in ("CLASS", "FOREIGN", "SYMMETRY", "SITE"):
            continue
        elif s == "macro" and t[0] == "ORIGIN":
            if len(t) != 3 or abs(float(t[1])) > EPS or abs(float(t[2])) > EPS:
                raise LefError(where + f"ORIGIN {t[1:]} (only 0 0 is read)")
        elif s == "macro" and t[0] == "SIZE" and len(t) == 4 and t[2] == "BY":
            macro["size"] = (float(t[1]), float(t[3]))
        elif s == "macro" and t[0] == "PIN" and len(t) == 2:
            pin = t[1]
            macro["pins"].setdefault(pin, [])
            state.append("pin")
        elif s == "macro" and t == ["OBS"]:
            layer = None
            state.append("obs")
        elif s == "macro" and t == ["END", macro["name"]]:
            state.pop()
        elif s == "pin" and t[0] in ("DIRECTION", "USE", "SHAPE"):
            continue
        elif s == "pin" and t == ["PORT"]:
            layer = None
            state.append("port")
        elif s == "pin" and t == ["END", pin]:
            state.pop()
        elif s in ("port", "obs") and t[0] == "LAYER" and len(t) == 2:
            layer = t[1]
        elif s in ("port", "obs") and t[0] == "RECT" and len(t) == 5:
            if layer is None:
                raise LefError(where + "RECT before any LAYER")
            x1, y1, x2, y2 = map(float, t[1:])
            rect = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
            (macro["pins"][pin] if s == "port" else macro["obs"]).append((layer, rect))
        elif s in ("port", "obs") and t == ["END"]:
            state.pop()
        else:
            raise LefError(where + f"unparsed line: {line}")
    if macro is None or macro["size"] is None:
        raise LefError(f"{path}: no MACRO with a SIZE")
    if state[-1] != "done":
        raise LefError(f"{path}: ends inside {state[-1]} (no END LIBRARY)")
    return macro


def overlap(a, b):
    """Whether two rects share area (touching edges do not count)."""
    return min(a[2], b[2]) - max(a[0], b[0]) > EPS and min(a[3], b[3]) - max(a[1], b[1]) > EPS


def face(rect, edge, w, h):
    """Length of the rect's side lying on one edge of the boundary (0 if it does not reach it)."""
    x1, y1, x2, y2 = rect
    if edge == "left" and x1 <= EPS < x2:
        return min(y2, h) - max(y1, 0.0)
    if edge == "right" and x1 < w - EPS <= x2:
        return min(y2, h) - max(y1, 0.0)
    if edge == "bottom" and y1 <= EPS < y2:
        return min(x2, w) - max(x1, 0.0)
    if edge == "top" and y1 < h - EPS <= y2:
        return min(x2, w) - max(x1, 0.0)
    return 0.0


def gap(rect, edge, w, h):
    """The corridor from a rect out to one edge of the boundary, and its depth."""
    x1, y1, x2, y2 = rect
    return {"left": ((0.0, y1, x1, y2), x1), "right": ((x2, y1, w, y2), w - x2),
            "bottom": ((x1, 0.0, x2, y1), y1), "top": ((x1, y2, x2, h), h - y2)}[edge]


def unreachable(macro):
    """Every way a pin of the macro cannot be reached from outside: a pin none of whose shapes
    reaches the boundary (with the OBS of its layer between its nearest shape and that edge), and
    an OBS of a pin shape's layer over a shape that reaches it."""
    w, h = macro["size"]
    faults = []
    if not macro["pins"]:
        faults.append("the macro has no PIN")
    for pin, shapes in sorted(macro["pins"].items()):
        if not shapes:
            faults.append(f"pin {pin}: no shape")
            continue
        reaching = [(layer, r, e) for layer, r in shapes for e in EDGES if face(r, e, w, h) > EPS]
        if not reaching:
            layer, r, e = min(((layer, r, e) for layer, r in shapes for e in EDGES),
                              key=lambda s: gap(s[1], s[2], w, h)[1])
            corridor, depth = gap(r, e, w, h)
            between = [o for lo, o in macro["obs"] if lo == layer and overlap(o, corridor)]
            faults.append(f"pin {pin}: no shape reaches the boundary; its nearest, {layer} {r}, "
                          f"stands {depth:.3f} um inside the {e} edge; OBS rectangles of {layer} "
                          f"between it and that edge: {len(between)}")
            continue
        for layer, r, e in reaching:
            for lo, o in macro["obs"]:
                if lo == layer and overlap(o, r):
                    faults.append(f"pin {pin}: OBS {layer} {o} lies over its shape {r} between it "
                                  f"and the {e} edge")
    return faults


def core_ports():
    """The port list of cells/lipsa_core.spice (its .subckt line with continuations)."""
    text = open(ROOT / "cells" / "lipsa_core.spice").read()
    text = re.sub(r"\n\+", " ", text)
    m = re.search(r"(?im)^\.subckt\s+lipsa_core\s+(.*)$", text)
    if not m:
        raise LefError("cells/lipsa_core.spice: no .subckt lipsa_core")
    return {p for p in m.group(1).split() if "=" not in p}


def test_core_lef_pins_reach_the_boundary():
    if not LEF.exists():
        pytest.fail(f"{LEF.relative_to(ROOT)} is missing: `make build` (layout/lipsa_core.py) writes it")
    macro = read_lef(LEF)
    assert macro["name"] == "lipsa_core"
    assert unreachable(macro) == []


def test_core_lef_has_a_pin_for_each_port():
    if not LEF.exists():
        pytest.fail(f"{LEF.relative_to(ROOT)} is missing: `make build` (layout/lipsa_core.py) writes it")
    assert set(read_lef(LEF)["pins"]) == core_ports()


def test_check_rejects_a_pin_inside_the_edge():
    faults = unreachable(read_lef(CASES / "lef_inner_pin.lef"))
    assert len(faults) == 1, faults
    assert faults[0].startswith("pin rfin: no shape reaches the boundary")
    assert faults[0].endswith("1.060 um inside the left edge; OBS rectangles of TopMetal1 between it "
                              "and that edge: 1")


def test_check_rejects_an_obs_over_a_pin_at_the_edge():
    faults = unreachable(read_lef(CASES / "lef_obs_on_edge_pin.lef"))
    assert len(faults) == 1, faults
    assert faults[0].startswith("pin rfin: OBS TopMetal1 (0.0, 0.0, 20.0, 10.0) lies over")


def test_check_passes_pins_at_the_edge():
    macro = read_lef(CASES / "lef_edge_pin.lef")
    assert set(macro["pins"]) == {"rfin", "vdd", "sel0"}
    assert unreachable(macro) == []


def test_reader_refuses_a_line_it_does_not_know(tmp_path):
    text = open(CASES / "lef_edge_pin.lef").read().replace("  OBS\n", "  OBS\n    SPACING 0.2 ;\n", 1)
    bad = tmp_path / "unknown.lef"
    bad.write_text(text)
    with pytest.raises(LefError, match="unparsed line: SPACING 0.2"):
        read_lef(bad)


def test_reader_refuses_a_lef_without_size(tmp_path):
    text = open(CASES / "lef_edge_pin.lef").read()
    bad = tmp_path / "nosize.lef"
    bad.write_text(re.sub(r"(?m)^\s*SIZE .*\n", "", text))
    with pytest.raises(LefError, match="no MACRO with a SIZE"):
        read_lef(bad)
