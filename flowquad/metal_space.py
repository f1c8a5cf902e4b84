# ==============================================================================
# metal_space.py  Wide-line metal spacing of built cells, from the GDS
# ==============================================================================
# The kit's deck checks each metal against its own wide part. That finds a
# narrow line beside a wide one, but the metal edge of a wide line shields
# its wide edge, so two wide lines face to face are never reported. This
# check marks every space under the rule's value where it faces a part of a
# line wider than the rule's width, merges the marks, and fails each merged
# mark that runs longer than the rule's run. A jog in an edge therefore
# does not cut a run in two, while two wide stretches of one line with a
# narrow stretch between them are two runs.

import argparse
import dataclasses
import json
import math
import os
import sys

import klayout.db as kdb

from .ring_check import RingError, read_layout, top_cell
from .tech import LAYERS

RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
METALS     = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
PLACES     = 3

# mask, filler and slit purposes add or take away metal that this check does
# not judge, and the project draws none of them
UNJUDGED = {20: "mask", 22: "filler", 24: "slit"}


class SpaceError(Exception):
    """A cell or the kit's rule table cannot be checked."""


@dataclasses.dataclass(frozen=True)
class Rule:
    name: str
    layer: str
    width: int          # a line wider than this (nm)
    run: int            # beside it for a parallel run longer than this (nm)
    space: int          # needs this space at least (nm)


@dataclasses.dataclass(frozen=True)
class Fault:
    rule: Rule
    space: int          # nm
    place: tuple        # x, y of the space's centre (nm)


# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

def kit_table(pdk_root=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
    if not root:
        raise SpaceError("PDK_ROOT is not set, so the kit's rule table cannot be found")
    path = os.path.join(root, RULE_TABLE)
    try:
        with open(path) as handle:
            table = json.load(handle)
    except FileNotFoundError:
        raise SpaceError("no rule table at %s" % path) from None
    except json.JSONDecodeError as error:
        raise SpaceError("rule table %s is not valid JSON: %s" % (path, error)) from None
    if not isinstance(table, dict) or not isinstance(table.get("drc_rules"), dict):
        raise SpaceError("rule table %s holds no drc_rules table" % path)
    return table["drc_rules"], path


def rules(table, path="the rule table"):
    """M1.e, M1.f and Mn.e, Mn.f for Metal2 to Metal5, in nm."""
    def value(key):
        number = table.get(key)
        if (isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number)
                or round(number * 1000) <= 0):
            raise SpaceError("%s gives no value of 1 nm or more for %s (%r)" % (path, key, number))
        return round(number * 1000)

    found = []
    for layer in METALS:
        prefix = "M1" if layer == "Metal1" else "Mn"
        for letter in ("e", "f"):
            key = "%s_%s" % (prefix, letter)
            found.append(Rule("M%s.%s" % (layer[-1], letter), layer,
                              value(key + "_w"), value(key + "_cr"), value(key)))
    return found


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def marks(pair, wide_edges):
    """Boxes of the space between the two edges of a pair, where either edge
    bounds a wide part; the second item is True for edges along x."""
    first, second = pair.first, pair.second
    if first.dy() == 0 and second.dy() == 0:
        along_x = True
    elif first.dx() == 0 and second.dx() == 0:
        along_x = False
    else:
        return None, None
    boxes = []
    for edge, other in ((first, second), (second, first)):
        for part in (kdb.Edges([edge]) & wide_edges).each():
            if along_x:
                low = max(min(part.p1.x, part.p2.x), min(other.p1.x, other.p2.x))
                high = min(max(part.p1.x, part.p2.x), max(other.p1.x, other.p2.x))
                box = kdb.Box(low, min(edge.p1.y, other.p1.y), high, max(edge.p1.y, other.p1.y))
            else:
                low = max(min(part.p1.y, part.p2.y), min(other.p1.y, other.p2.y))
                high = min(max(part.p1.y, part.p2.y), max(other.p1.y, other.p2.y))
                box = kdb.Box(min(edge.p1.x, other.p1.x), low, max(edge.p1.x, other.p1.x), high)
            if high > low:
                boxes.append(box)
    return boxes, along_x


def faults_of(region, rule, where):
    """Merged spaces under rule.space beside a part wider than rule.width
    that run longer than rule.run."""
    region = region.merged()
    if not region.edges().with_angle(kdb.Edges.OrthoEdges, True).is_empty():
        raise SpaceError("%s: %s holds a shape that is not Manhattan, which this check cannot judge"
                         % (where, rule.layer))
    half = (rule.width + 1) // 2
    wide = region.sized(-half).sized(half)
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    spaces = region.space_check(rule.space, False, kdb.Metrics.Projection)

    boxes = {True: [], False: []}
    for pair in spaces.each():
        found, along_x = marks(pair, wide_edges)
        if found is None:
            raise SpaceError("%s: %s has a space between edges that are not parallel at %s"
                             % (where, rule.layer, pair))
        boxes[along_x] += found

    faults = []
    for along_x, items in boxes.items():
        # kept apart where two marks touch at a corner only
        merged = kdb.Region(items).merged(True, 0)
        for mark in merged.each():
            box = mark.bbox()
            if (box.width() if along_x else box.height()) <= rule.run:
                continue
            inside = [item for item in items if mark.inside(item.center())]
            space = min(item.height() if along_x else item.width() for item in inside)
            faults.append(Fault(rule, space, ((box.left + box.right) / 2, (box.bottom + box.top) / 2)))
    return faults


def check_layout(layout, cell, rule_list, where):
    """Every fault of every rule in the one top cell of a layout."""
    top = top_cell(layout, cell, where)
    for layer in METALS:
        number = LAYERS[(layer, "drawing")][0]
        for datatype, purpose in UNJUDGED.items():
            index = layout.find_layer(number, datatype)
            if index is not None and not top.begin_shapes_rec(index).at_end():
                raise SpaceError("%s: %s has shapes on its %s purpose (%d/%d), which this check cannot judge"
                                 % (where, layer, purpose, number, datatype))
    found = []
    for rule in rule_list:
        number, datatype = LAYERS[(rule.layer, "drawing")]
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        found += faults_of(kdb.Region(top.begin_shapes_rec(index)), rule, where)
    return found


def check_cell(cell, gds_dir, rule_list):
    path = os.path.join(gds_dir, cell + ".gds")
    try:
        layout = read_layout(path)
        return check_layout(layout, cell, rule_list, path)
    except RingError as error:
        raise SpaceError(str(error)) from None


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def um(value):
    return "%g" % round(value / 1000, 4)


def count(number, noun):
    return "%d %s%s" % (number, noun, "" if number == 1 else "s")


def report(results, rule_list):
    """Lines and exit status for {cell: [Fault]}, in the order given."""
    lines = []
    for cell, found in results.items():
        for rule in rule_list:
            mine = sorted((fault for fault in found if fault.rule == rule),
                          key=lambda fault: (fault.place[1], fault.place[0]))
            if not mine:
                continue
            least = min(mine, key=lambda fault: fault.space)
            places = ", ".join("(%s, %s)" % (um(fault.place[0]), um(fault.place[1])) for fault in mine[:PLACES])
            more = " and %d more" % (len(mine) - PLACES) if len(mine) > PLACES else ""
            lines.append("%s  %s  %d under %s um, least %s um at (%s, %s); at %s%s" % (
                cell, rule.name, len(mine), um(rule.space), um(least.space),
                um(least.place[0]), um(least.place[1]), places, more))
    names = ", ".join(rule.name for rule in rule_list)
    if not lines:
        return ["%s: every space meets %s" % (count(len(results), "cell"), names)], 0
    failing = sum(1 for found in results.values() if found)
    lines.append("%d of %s break %s" % (failing, count(len(results), "cell"),
                                              ", ".join(sorted({fault.rule.name for found in results.values()
                                                                for fault in found}))))
    return lines, 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flowquad.metal_space",
                                     description="Check the wide-line metal spacing rules of built cells")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    parser.add_argument("--gds-dir", default="build/gds", metavar="DIR", help="folder of CELL.gds")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code
    if not arguments.cells:
        print("flowquad.metal_space: no cell given", file=sys.stderr)
        return 2

    # Every cell is read before anything is printed, so bad input leaves stdout empty.
    errors = []
    results = {}
    try:
        rule_list = rules(*kit_table())
    except SpaceError as error:
        print("flowquad.metal_space: %s" % error, file=sys.stderr)
        return 2
    for cell in arguments.cells:
        try:
            results[cell] = check_cell(cell, arguments.gds_dir, rule_list)
        except SpaceError as error:
            errors.append(str(error))
    if errors:
        for message in errors:
            print("flowquad.metal_space: %s" % message, file=sys.stderr)
        return 2

    lines, status = report(results, rule_list)
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
