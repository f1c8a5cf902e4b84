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
MISSES = {}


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
