# ==============================================================================
# test_legs_built.py  Leg matching on every built cell with legs
# ==============================================================================
# Needs `make cells extracted` first; a cell without its extracted netlist
# fails rather than skips.

import json
import os
import tomllib

import pytest

from flowquad import leg_check

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")
EXTRACTED = os.path.join(BUILD, "extracted")

# Groups that miss the 2 % today, each with its best figures. They stay in as
# expected failures, and a group that starts to pass fails the run until it
# leaves this list.
MISSES = {
    ("hbt_pair_shared_nx4", "collector"): "R 5.5 %, C 12.7 %",
    ("hbt_pair_shared_nx4", "base"): "R 2.3 %, C 18.9 %",
    ("hbt_pair_split_nx2", "collector"): "R 3.6 %, C 13.8 %",
    ("hbt_pair_split_nx2", "base"): "R 1.6 %, C 23.1 %",
    ("hbt_pair_split_nx2", "emitter"): "R 9.2 %, C 24.6 %",
    ("quad_nx2", "output"): "R 3.6 %, C 12.3 %",
    ("quad_nx2", "lo"): "R 3.2 %, C 17.1 %",
    ("quad_nx2", "emitter"): "R 34.1 %, C 25.6 %",
    ("hbt_pair_split_nx2_x4", "collector"): "R 3.6 %, C 15.4 %",
    ("hbt_pair_split_nx2_x4", "base"): "R 1.6 %, C 13.5 %",
    ("hbt_pair_split_nx2_x4", "emitter"): "R 9.4 %, C 25.4 %",
    ("quad_nx4", "output"): "R 5.5 %, C 13.8 %",
    ("quad_nx4", "lo"): "R 4.5 %, C 17.6 %",
    ("quad_nx4", "emitter"): "R 46.3 %, C 26.6 %",
    ("guard_ring_ntap_around_pair", "collector"): "R 3.6 %, C 13.8 %",
    ("guard_ring_ntap_around_pair", "base"): "R 1.6 %, C 23.1 %",
    ("guard_ring_ntap_around_pair", "emitter"): "R 9.2 %, C 24.6 %",
}


def groups():
    with open(os.path.join(ROOT, "layout", "cells.toml"), "rb") as handle:
        cells = [entry["name"] for entry in tomllib.load(handle)["cell"]]
    found = []
    for cell in cells:
        with open(os.path.join(BUILD, "json", cell + ".json")) as handle:
            record = json.load(handle)
        for group in record["legs"]:
            found.append((cell, group["group"]))
    return found


def params():
    found = []
    for cell, group in groups():
        marks = []
        if (cell, group) in MISSES:
            marks.append(pytest.mark.xfail(reason=MISSES[(cell, group)], strict=True))
        found.append(pytest.param(cell, group, marks=marks, id="%s-%s" % (cell, group)))
    return found


_results = {}


def result(cell):
    if cell not in _results:
        _results[cell] = {group.name: group for group in
                          leg_check.check_cell(cell, BUILD, EXTRACTED, leg_check.default_itf())}
    return _results[cell]


@pytest.mark.parametrize("cell, group", params())
def test_legs_match(cell, group):
    verdict = result(cell)[group]
    assert verdict.passed, "; ".join(verdict.failures)


def test_every_primitive_with_legs_is_checked():
    kinds = set()
    with open(os.path.join(ROOT, "layout", "cells.toml"), "rb") as handle:
        for entry in tomllib.load(handle)["cell"]:
            with open(os.path.join(BUILD, "json", entry["name"] + ".json")) as record:
                if json.load(record)["legs"]:
                    kinds.add(entry["primitive"])
    assert {"hbt_pair", "quad", "rppd_array", "rsil_array"} <= kinds


def test_every_gap_in_magic_r_is_a_tool_row():
    """Where Magic gives a leg no R, signoff/pending holds a 'tool:' row for
    the primitive; a row with no such gap left must go."""
    kinds = {}
    for cell, group in groups():
        with open(os.path.join(BUILD, "json", cell + ".json")) as handle:
            record = json.load(handle)
        kind = record["primitive"]
        if kind == "guard_ring":
            with open(os.path.join(BUILD, "json", record["guarantees"]["encloses"] + ".json")) as handle:
                kind = json.load(handle)["primitive"]
        sources = {leg.source for leg in result(cell)[group].legs}
        kinds[kind] = kinds.get(kind, False) or "trace" in sources

    rows = {}
    with open(os.path.join(ROOT, "signoff", "pending")) as handle:
        for line in handle:
            words = line.split(None, 1)
            if words and words[0].startswith("release1:tool:magic_r:"):
                rows[words[0].rsplit(":", 1)[1]] = words[1]
    assert {kind for kind, gap in kinds.items() if gap} == set(rows)
    assert all(reason.startswith("tool:") for reason in rows.values())


def test_traced_route_r_is_its_squares():
    """Hand value: the kit's Metal3 sheet resistance times the squares
    between the two pins of a leg, from the cell's own record."""
    with open(os.path.join(BUILD, "json", "diff_route_m3_l100.json")) as handle:
        squares = json.load(handle)["guarantees"]["squares_between_pins"]
    sheets, _ = leg_check.read_itf(leg_check.default_itf())
    for leg in result("diff_route_m3_l100")["signal"].legs:
        assert leg.source == "trace"
        assert leg.r_trace == pytest.approx(sheets["Metal3"] * squares, rel=0.01)
