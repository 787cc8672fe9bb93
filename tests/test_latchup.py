"""Latch-up, the kit's rule LU.b: every part of an N+ Activ outside NWell lies within 20 um of a
substrate tie (p+ Activ outside NWell). The drawn core, build/layout/lipsa_core.gds (written by
layout/lipsa_core.py), is measured part by part: the ties are grown by 20 um through a 64-sided
polygon inside the 20 um circle (so a reach is never overstated, by at most 0.025 um understated)
and any N+ Activ left outside that reach is reported with its place.

signoff's drc does not report such a part where the rest of the same Activ lies within the
reach, so this check stands beside it. The hand-written layouts in tests/cases/latchup_cases.json
show what it finds: an Activ whose one end is beyond the reach though the rest is near a tie, a
far corner, a p+ Activ inside NWell that is no tie, and the bias mirror's widest unit drawn whole
(untied) and as two halves between strips (tied).
"""

import json
import math

import klayout.db as db
import pytest

from conftest import CASES, ROOT

GDS = ROOT / "build" / "layout" / "lipsa_core.gds"
CASE_FILE = CASES / "latchup_cases.json"
REACH_UM = 20.0
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "nSD_block": (7, 21), "NWell": (31, 0), "PWell_block": (46, 21)}


def untied(regions, dbu):
    """The parts of N+ Activ in the p-substrate farther than REACH_UM from every substrate tie, as
    boxes (x1, y1, x2, y2) in um. regions: {layer name: klayout Region} in database units."""
    get = lambda name: regions.get(name, db.Region())                      # noqa: E731
    activ = get("Activ")
    if activ.is_empty():
        raise ValueError("no Activ in the layout")
    chip = db.Region(activ.bbox()).sized(int(round(2 * REACH_UM / dbu)))
    pwell = chip - get("PWell_block") - get("NWell")
    n_active = (activ - (get("pSD") + get("nSD_block"))) & pwell
    ties = (activ & get("pSD")) & pwell
    r = REACH_UM / dbu
    circle = db.Polygon([db.Point(int(math.floor(r * math.cos(2 * math.pi * k / 64))),
                                  int(math.floor(r * math.sin(2 * math.pi * k / 64)))) for k in range(64)])
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    left = (n_active - reach).merged()
    return [tuple(round(v * dbu, 3) for v in (b.left, b.bottom, b.right, b.top))
            for b in (p.bbox() for p in left.each())]


def regions_of_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells")
    out = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is not None:
            out[name] = db.Region(tops[0].begin_shapes_rec(index)).merged()
    return out, layout.dbu


def regions_of_case(case, dbu=0.001):
    out = {}
    for name in LAYERS:
        region = db.Region()
        for x1, y1, x2, y2 in case.get(name, []):
            region.insert(db.Box(*(int(round(v / dbu)) for v in (x1, y1, x2, y2))))
        out[name] = region.merged()
    return out, dbu


CASES_ = json.loads(CASE_FILE.read_text())["cases"]


@pytest.mark.parametrize("case", CASES_, ids=[c["name"] for c in CASES_])
def test_hand_written_cases(case):
    found = untied(*regions_of_case(case))
    assert bool(found) == case["untied"], f"{case['name']} ({case['why']}): untied parts {found}"


def test_core_every_n_active_within_reach_of_a_tie():
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing: run `make gds` first")
    regions, dbu = regions_of_gds(GDS)
    if regions.get("Activ") is None or regions.get("pSD") is None:
        pytest.fail(f"{GDS}: no Activ or no pSD shapes")
    found = untied(regions, dbu)
    assert not found, f"N+ Activ over {REACH_UM} um from every substrate tie (LU.b): {found}"
