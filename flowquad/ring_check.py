# ==============================================================================
# ring_check.py  Guard rings closed and enclosing, from the GDS
# ==============================================================================

import argparse
import dataclasses
import json
import math
import os
import sys

import klayout.db as kdb

from .tech import LAYERS as TECH_LAYERS, NWELL_OVER_ACTIV, PSD_OVER_ACTIV

GRID_NM     = 5
DBU_UM      = 0.001
GDS_HEADER  = b"\x00\x06\x00\x02"     # first record of every GDSII stream
RING_KEYS   = ("name", "tap", "inner_um", "width_um")
SIDES       = ("bottom", "top", "left", "right")

LAYERS = {name: TECH_LAYERS[(name, "drawing")] for name in ("Activ", "pSD", "NWell", "Metal1")}

TAP_LAYERS = {
    "ptap": ("Activ", "pSD", "Metal1"),
    "ntap": ("Activ", "NWell", "Metal1"),
}

# metal and via stack that a tie may climb from the ring's Metal1
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")

# a Metal1 wire across a ring would short to the ring's own Metal1
PASSAGE_LAYERS = ("Metal2", "Metal3", "Metal4", "Metal5")

LAYER_NAMES = {value: (name, purpose) for (name, purpose), value in TECH_LAYERS.items()}


class RingError(Exception):
    """The record or the GDS cannot be checked."""


@dataclasses.dataclass(frozen=True)
class Passage:
    net: str
    layer: str
    box: tuple          # x0, y0, x1, y1 (nm)

    def admits(self, shape):
        """The passage's own wire: a drawn box on its metal, equal to its box.
        The net is the record's word for the reader; LVS judges nets."""
        return (shape.purpose == "drawing" and shape.layer == self.layer and shape.polygon is not None
                and shape.polygon.is_box() and shape.box == kdb.Box(*self.box))


@dataclasses.dataclass(frozen=True)
class Ring:
    name: str
    tap: str
    inner: tuple        # x0, y0, x1, y1 (nm)
    width: int          # nm
    passages: tuple = ()

    def outer(self):
        x0, y0, x1, y1 = self.inner
        return (x0 - self.width, y0 - self.width, x1 + self.width, y1 + self.width)

    def sides(self):
        """Bottom and top take the corners, left and right run between them."""
        x0, y0, x1, y1 = self.inner
        left, bottom, right, top = self.outer()
        return {
            "bottom": kdb.Box(left, bottom, right, y0),
            "top":    kdb.Box(left, y1, right, top),
            "left":   kdb.Box(left, y0, x0, y1),
            "right":  kdb.Box(x1, y0, right, y1),
        }


@dataclasses.dataclass(frozen=True)
class Gap:
    layer: str
    side: str
    length: int         # nm along the side
    start: int          # nm, x on bottom and top, y on left and right

    def describe(self):
        axis = "x" if self.side in ("bottom", "top") else "y"
        return "gap %d nm on %s, %s side at %s = %.3f um" % (self.length, self.layer, self.side, axis, self.start / 1000)


@dataclasses.dataclass(frozen=True)
class Crossing:
    layer: str
    number: int
    datatype: int
    box: tuple          # x0, y0, x1, y1 (nm), a point for a text
    depth: int          # nm past the inner edge, 0 on it
    cell: str           # cell that holds the shape
    text: str = None

    def where(self):
        x0, y0, x1, y1 = (value / 1000 for value in self.box)
        if self.text is not None:
            return "text %r at (%.3f, %.3f) um" % (self.text, x0, y0)
        return "box (%.3f, %.3f; %.3f, %.3f) um" % (x0, y0, x1, y1)

    def reach(self):
        return "on the inner edge" if self.depth == 0 else "%.3f um past the inner edge" % (self.depth / 1000)

    def describe(self):
        owner = "" if self.cell is None else " in %s" % self.cell
        if self.layer == "layer":
            layer = "layer %d/%d" % (self.number, self.datatype)
        else:
            layer = "%s (%d/%d)" % (self.layer, self.number, self.datatype)
        return "%s %s%s, %s" % (layer, self.where(), owner, self.reach())


@dataclasses.dataclass(frozen=True)
class RingResult:
    cell: str
    ring: Ring
    pieces: tuple       # every missing piece as a Gap, largest first
    crossings: tuple = ()   # every shape on or past the inner edge, furthest first

    @property
    def closed(self):
        return not self.pieces

    @property
    def clear(self):
        return not self.crossings

    @property
    def passed(self):
        return self.closed and self.clear

    @property
    def worst(self):
        return self.pieces[0] if self.pieces else None

    @property
    def gap(self):
        return self.pieces[0].length if self.pieces else 0

    @property
    def worst_crossing(self):
        return self.crossings[0] if self.crossings else None

    def label(self):
        return "%s %s (%s)" % (self.cell, self.ring.name, self.ring.tap)

    def verdict(self):
        closure = "closed" if self.closed else "open: " + self.worst.describe()
        if self.clear:
            return closure + "; nothing crosses"
        count = len(self.crossings)
        more = "" if count == 1 else "; %d shapes in all" % count
        return "%s; crossed: %s%s" % (closure, self.worst_crossing.describe(), more)


# ------------------------------------------------------------------------------
# Ring entries
# ------------------------------------------------------------------------------

def nanometres(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RingError("%s: %r is not a number" % (what, value))
    scaled = value * 1000
    nearest = round(scaled)
    if abs(scaled - nearest) > 1e-3 or nearest % GRID_NM:
        raise RingError("%s: %r um is not on the %d nm grid" % (what, value, GRID_NM))
    return int(nearest)


def parse_ring(entry, what):
    if isinstance(entry, Ring):
        entry = dataclasses.asdict(entry)
        entry["inner_um"] = [value / 1000 for value in entry.pop("inner")]
        entry["width_um"] = entry.pop("width") / 1000
        entry["passages"] = [{"net": item["net"], "layer": item["layer"], "box_um": [value / 1000 for value in item["box"]]}
                             for item in entry["passages"]]
    if not isinstance(entry, dict):
        raise RingError("%s is not an object" % what)
    missing = [key for key in RING_KEYS if key not in entry]
    if missing:
        raise RingError("%s has no %s" % (what, ", ".join(missing)))

    name = entry["name"]
    if not isinstance(name, str) or not name:
        raise RingError("%s: name %r is not a name" % (what, name))
    what = "%s (%s)" % (what, name)
    tap = entry["tap"]
    if tap not in TAP_LAYERS:
        raise RingError("%s: tap %r is neither ptap nor ntap" % (what, tap))

    inner = entry["inner_um"]
    if not isinstance(inner, list) or len(inner) != 4:
        raise RingError("%s: inner_um %r is not [x0, y0, x1, y1]" % (what, inner))
    x0, y0, x1, y1 = (nanometres(value, what + " inner_um") for value in inner)
    if not (x0 < x1 and y0 < y1):
        raise RingError("%s: inner_um %r must have x0 < x1 and y0 < y1" % (what, inner))
    width = nanometres(entry["width_um"], what + " width_um")
    if width <= 0:
        raise RingError("%s: width_um %r is not positive" % (what, entry["width_um"]))
    ring = Ring(name, tap, (x0, y0, x1, y1), width)
    passages = entry.get("passages", [])
    if not isinstance(passages, list):
        raise RingError("%s: passages %r is not a list" % (what, passages))
    return dataclasses.replace(ring, passages=tuple(parse_passage(ring, item, "%s passage %d" % (what, index + 1))
                                                    for index, item in enumerate(passages)))


def parse_passage(ring, entry, what):
    """A passage names a net, a metal above Metal1 and a box that crosses the ring's band."""
    if not isinstance(entry, dict) or sorted(entry) != ["box_um", "layer", "net"]:
        raise RingError("%s is not an object of net, layer and box_um" % what)
    net, layer, box = entry["net"], entry["layer"], entry["box_um"]
    if not isinstance(net, str) or not net:
        raise RingError("%s: net %r is not a name" % (what, net))
    if layer not in PASSAGE_LAYERS:
        raise RingError("%s: layer %r is not one of %s" % (what, layer, ", ".join(PASSAGE_LAYERS)))
    if not isinstance(box, list) or len(box) != 4:
        raise RingError("%s: box_um %r is not [x0, y0, x1, y1]" % (what, box))
    x0, y0, x1, y1 = (nanometres(value, what + " box_um") for value in box)
    if not (x0 < x1 and y0 < y1):
        raise RingError("%s: box_um %r must have x0 < x1 and y0 < y1" % (what, box))
    if not spans_band(kdb.Box(x0, y0, x1, y1), ring):
        raise RingError("%s: box_um %r does not run across one side of the ring, from outside its outer edge "
                        "to inside its inner edge" % (what, box))
    return Passage(net, layer, (x0, y0, x1, y1))


def spans_band(box, ring):
    """A wire across one side: past both edges of the band, and within the
    side's length, so it crosses no corner and no second side."""
    hole, outer = kdb.Box(*ring.inner), kdb.Box(*ring.outer())
    across_y = box.bottom >= hole.bottom and box.top <= hole.top
    across_x = box.left >= hole.left and box.right <= hole.right
    return ((across_y and box.left < outer.left and hole.left < box.right < hole.right)
            or (across_y and box.right > outer.right and hole.left < box.left < hole.right)
            or (across_x and box.bottom < outer.bottom and hole.bottom < box.top < hole.top)
            or (across_x and box.top > outer.top and hole.bottom < box.bottom < hole.top))


def parse_rings(entries, what="ring"):
    if not isinstance(entries, (list, tuple)):
        raise RingError("%s: rings %r is not a list" % (what, entries))
    return [parse_ring(entry, "%s ring %d" % (what, index + 1)) for index, entry in enumerate(entries)]


# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------

def read_layout(path):
    # klayout also reads CIF, DXF and other text formats, so the stream must open as GDSII.
    try:
        with open(path, "rb") as handle:
            head = handle.read(len(GDS_HEADER))
    except FileNotFoundError:
        raise RingError("no GDS at %s" % path) from None
    except OSError as error:
        raise RingError("cannot open GDS %s: %s" % (path, error.strerror)) from None
    if head != GDS_HEADER:
        raise RingError("%s is not a GDS file" % path)

    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RingError("klayout cannot read %s: %s" % (path, error)) from None
    return layout


def top_cell(layout, cell, what):
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise RingError("%s: database unit is %g um, not %g um" % (what, layout.dbu, DBU_UM))
    tops = layout.top_cells()
    names = [item.name for item in tops]
    if len(tops) != 1:
        raise RingError("%s has %d top cells (%s), not one" % (what, len(tops), ", ".join(names) or "none"))
    if cell is not None and names[0] != cell:
        raise RingError("%s: top cell is %s, not %s" % (what, names[0], cell))
    return tops[0]


def layer_region(layout, top, layer, what):
    number, datatype = LAYERS[layer]
    index = layout.find_layer(kdb.LayerInfo(number, datatype))
    region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
    if region.is_empty():
        raise RingError("%s has no shape on %s (%d/%d)" % (what, layer, number, datatype))
    return region


# ------------------------------------------------------------------------------
# Coverage
# ------------------------------------------------------------------------------

def missing_pieces(ring, regions):
    """Every piece of the band that a layer leaves uncovered, largest first."""
    pieces = []
    for layer in TAP_LAYERS[ring.tap]:
        for side, box in ring.sides().items():
            missing = kdb.Region(box) - regions[layer]
            for polygon in missing.each_merged():
                extent = polygon.bbox()
                if side in ("bottom", "top"):
                    pieces.append(Gap(layer, side, extent.width(), extent.left))
                else:
                    pieces.append(Gap(layer, side, extent.height(), extent.bottom))

    # stable sort keeps layer and side order among equal gaps
    pieces.sort(key=lambda gap: -gap.length)
    return tuple(pieces)


# ------------------------------------------------------------------------------
# Enclosure
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Shape:
    layer: str          # drawn layer, Metal1 also for its pin and text
    purpose: str
    number: int
    datatype: int
    box: kdb.Box
    polygon: object     # kdb.Polygon, None for a text
    cell: str
    text: str = None

    def label(self):
        if self.layer is None:
            return "layer"
        return self.layer if self.purpose == "drawing" else "%s %s" % (self.layer, self.purpose)


def strictly_inside(box, hole):
    return box.left > hole.left and box.right < hole.right and box.bottom > hole.bottom and box.top < hole.top


def within(box, outer):
    return box.left >= outer.left and box.right <= outer.right and box.bottom >= outer.bottom and box.top <= outer.top


def touches(box, other):
    return box.left <= other.right and box.right >= other.left and box.bottom <= other.top and box.top >= other.bottom


def in_band(shape, outer, hole):
    """Shape inside the closed outer box and clear of the open hole (None for no hole)."""
    if not within(shape.box, outer):
        return False
    if hole is None:
        return True
    if shape.polygon is None:
        return not strictly_inside(shape.box, hole)
    if shape.polygon.is_box():
        box = shape.box
        return not (box.left < hole.right and box.right > hole.left and box.bottom < hole.top and box.top > hole.bottom)
    return (kdb.Region(shape.polygon) & kdb.Region(hole)).is_empty()


def cell_shapes(layout, top, holes, what):
    """Every flattened shape of the cell that is not strictly inside all of the holes."""
    shapes = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer, purpose = LAYER_NAMES.get((info.layer, info.datatype), (None, None))
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape, trans = iterator.shape(), iterator.trans()
            owner = iterator.cell().name
            owner = None if owner == top.name else owner
            if shape.is_text():
                text = shape.text.transformed(trans)
                point = text.position()
                item = Shape(layer, "text", info.layer, info.datatype, kdb.Box(point, point), None, owner, text.string)
            else:
                polygon = shape.polygon
                if polygon is None:
                    raise RingError("%s: cannot read a %s on %d/%d" % (what, shape.to_s(), info.layer, info.datatype))
                polygon = polygon.transformed(trans)
                item = Shape(layer, purpose, info.layer, info.datatype, polygon.bbox(), polygon, owner)
            if not all(strictly_inside(item.box, hole) for hole in holes):
                shapes.append(item)
            iterator.next()
    return shapes


def ring_owns(ring, shapes):
    """Indexes of the shapes that are the ring's own.

    Activ, Cont, Metal1 and the tap implant count when they lie in the band
    (pSD grown by its enclosure of Activ); an ntap ring's NWell may fill the
    inside of its outer well edge. A tie is metal inside the outer edge that
    touches the ring's metal, or reaches it through a via cut lying in the band.
    """
    hole = kdb.Box(*ring.inner)
    outer = kdb.Box(*ring.outer())
    footprints = {"Activ": (outer, hole), "Cont": (outer, hole), "Metal1": (outer, hole)}
    if ring.tap == "ptap":
        footprints["pSD"] = (outer.enlarged(PSD_OVER_ACTIV, PSD_OVER_ACTIV), hole.enlarged(-PSD_OVER_ACTIV, -PSD_OVER_ACTIV))
    else:
        footprints["NWell"] = (outer.enlarged(NWELL_OVER_ACTIV, NWELL_OVER_ACTIV), None)

    own = set()
    for index, shape in enumerate(shapes):
        footprint = footprints.get(shape.layer)
        if footprint and in_band(shape, *footprint):
            own.add(index)

    # ties, climbing the stack from the ring's Metal1
    below = kdb.Region()
    for layer in STACK:
        on_layer = [index for index, shape in enumerate(shapes) if shape.layer == layer and shape.polygon is not None]
        for index in on_layer:
            shape = shapes[index]
            placed = in_band(shape, outer, hole) if layer.startswith("Via") else within(shape.box, outer)
            if index not in own and placed and not kdb.Region(shape.polygon).overlapping(below).is_empty():
                own.add(index)

        # metal joined to the ring's own by touching it
        grown = layer.startswith("Metal")
        while grown:
            grown = False
            region = kdb.Region([shapes[index].polygon for index in on_layer if index in own])
            for index in on_layer:
                shape = shapes[index]
                if index not in own and within(shape.box, outer) and not kdb.Region(shape.polygon).interacting(region).is_empty():
                    own.add(index)
                    grown = True

        # labels on the ring's own metal
        region = kdb.Region([shapes[index].polygon for index in on_layer if index in own])
        for index, shape in enumerate(shapes):
            if shape.layer == layer and shape.polygon is None and index not in own and in_band(shape, outer, hole):
                if any(polygon.inside(shape.box.center()) for polygon in region.each()):
                    own.add(index)
        below = region
    return own


def encloses(around, ring):
    return strictly_inside(kdb.Box(*ring.outer()), kdb.Box(*around.inner))


def ring_crossings(index, rings, shapes, owners):
    """Crossings of one ring, furthest first.

    The outermost ring judges every other shape of the cell. A ring inside
    another judges the shapes that reach its outer edge, less those of the
    rings around it, and leaves the rest to the ring around it.
    """
    ring = rings[index]
    hole = kdb.Box(*ring.inner)
    outer = kdb.Box(*ring.outer())
    around = [other for other in range(len(rings)) if other != index and encloses(rings[other], ring)]
    exempt = set(owners[index]).union(*(owners[other] for other in around))

    found = []
    for number, shape in enumerate(shapes):
        if number in exempt or strictly_inside(shape.box, hole):
            continue
        if any(passage.admits(shape) for passage in ring.passages):
            continue
        if around and not touches(shape.box, outer):
            continue
        box = shape.box
        depth = max(hole.left - box.left, box.right - hole.right, hole.bottom - box.bottom, box.top - hole.top)
        found.append(Crossing(shape.label(), shape.number, shape.datatype, (box.left, box.bottom, box.right, box.top),
                              depth, shape.cell, shape.text))
    found.sort(key=lambda item: (-item.depth, item.number, item.datatype, item.box))
    return tuple(found)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def check_layout(layout_or_path, rings, cell=None):
    """RingResult of every ring, in the order given.

    A path is read as GDS. When cell is given, the single top cell must
    carry that name.
    """
    if isinstance(layout_or_path, kdb.Layout):
        layout, what = layout_or_path, "layout"
    else:
        layout, what = read_layout(layout_or_path), str(layout_or_path)
    top = top_cell(layout, cell, what)
    rings = parse_rings(rings, top.name)

    regions = {}
    for ring in rings:
        for layer in TAP_LAYERS[ring.tap]:
            if layer not in regions:
                regions[layer] = layer_region(layout, top, layer, what)
    shapes = cell_shapes(layout, top, [kdb.Box(*ring.inner) for ring in rings], what) if rings else []
    owners = [ring_owns(ring, shapes) for ring in rings]
    return [RingResult(top.name, ring, missing_pieces(ring, regions), ring_crossings(index, rings, shapes, owners))
            for index, ring in enumerate(rings)]


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def read_record(path):
    try:
        with open(path, encoding="utf-8") as handle:
            record = json.load(handle)
    except FileNotFoundError:
        raise RingError("no record at %s" % path) from None
    except OSError as error:
        raise RingError("cannot open record %s: %s" % (path, error.strerror)) from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RingError("record %s is not valid JSON: %s" % (path, error)) from None

    if not isinstance(record, dict):
        raise RingError("record %s is not a JSON object" % path)
    cell = record.get("cell")
    if not isinstance(cell, str) or not cell:
        raise RingError("record %s has no cell name" % path)
    if "rings" not in record:
        raise RingError("record %s has no rings list" % path)
    return cell, parse_rings(record["rings"], "%s (%s)" % (path, cell))


def default_gds_dir(record_path):
    return os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(record_path))), "gds")


def check_record(record_path, gds_dir=None):
    """Cell name and RingResult list of one record and its GDS."""
    cell, rings = read_record(record_path)
    gds_path = os.path.join(gds_dir or default_gds_dir(record_path), cell + ".gds")
    return cell, check_layout(gds_path, rings, cell)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def plural(count, noun):
    return "%d %s%s" % (count, noun, "" if count == 1 else "s")


def report(checked):
    """Output lines and exit status of records that were all read."""
    rows = []
    results = []
    for cell, cell_results in checked:
        if not cell_results:
            rows.append((cell, "no ring, not judged"))
        for result in cell_results:
            rows.append((result.label(), result.verdict()))
            results.append(result)

    width = max(len(label) for label, _ in rows)
    lines = ["%-*s  %s" % (width, label, verdict) for label, verdict in rows]

    judged = sum(1 for _, cell_results in checked if cell_results)
    if not results:
        lines.append("no ring in %s" % plural(len(checked), "record"))
        return lines, 0
    open_ring = max(results, key=lambda result: result.gap)
    crossed = max(results, key=lambda result: result.worst_crossing.depth if result.crossings else -1)
    if open_ring.closed and crossed.clear:
        lines.append("all %s of %s closed, nothing crosses" % (plural(len(results), "ring"), plural(judged, "cell")))
        return lines, 0
    if not open_ring.closed:
        lines.append("worst: %s %s, gap %d nm" % (open_ring.cell, open_ring.ring.name, open_ring.gap))
    if not crossed.clear:
        worst = crossed.worst_crossing
        layer = worst.layer if worst.layer != "layer" else "layer %d/%d" % (worst.number, worst.datatype)
        lines.append("worst crossing: %s %s, %s %s" % (crossed.cell, crossed.ring.name, layer, worst.reach()))
    return lines, 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flowquad.ring_check",
                                     description="Check that every guard ring of the built cells is closed "
                                                 "and encloses the rest of its cell")
    parser.add_argument("records", nargs="*", metavar="RECORD.json")
    parser.add_argument("--gds-dir", metavar="DIR",
                        help="folder of CELL.gds (default: gds beside the record's folder)")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code

    if not arguments.records:
        print("flowquad.ring_check: no record given", file=sys.stderr)
        return 2

    # Every record is read before anything is printed, so bad input leaves stdout empty.
    checked = []
    errors = []
    for path in arguments.records:
        try:
            checked.append(check_record(path, arguments.gds_dir))
        except RingError as error:
            errors.append(str(error))
    if errors:
        for message in errors:
            print("flowquad.ring_check: %s" % message, file=sys.stderr)
        return 2

    lines, status = report(checked)
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
