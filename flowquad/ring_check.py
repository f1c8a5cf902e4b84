# ==============================================================================
# ring_check.py  Guard rings closed in the GDS
# ==============================================================================

import argparse
import dataclasses
import json
import math
import os
import sys

import klayout.db as kdb

from .tech import LAYERS as TECH_LAYERS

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


class RingError(Exception):
    """The record or the GDS cannot be checked."""


@dataclasses.dataclass(frozen=True)
class Ring:
    name: str
    tap: str
    inner: tuple        # x0, y0, x1, y1 (nm)
    width: int          # nm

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
class RingResult:
    cell: str
    ring: Ring
    pieces: tuple       # every missing piece as a Gap, largest first

    @property
    def closed(self):
        return not self.pieces

    @property
    def worst(self):
        return self.pieces[0] if self.pieces else None

    @property
    def gap(self):
        return self.pieces[0].length if self.pieces else 0

    def label(self):
        return "%s %s (%s)" % (self.cell, self.ring.name, self.ring.tap)

    def verdict(self):
        return "closed" if self.closed else "open: " + self.worst.describe()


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
    return Ring(name, tap, (x0, y0, x1, y1), width)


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


def ring_gaps(layout_or_path, rings, cell=None):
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
    results = []
    for ring in rings:
        for layer in TAP_LAYERS[ring.tap]:
            if layer not in regions:
                regions[layer] = layer_region(layout, top, layer, what)
        results.append(RingResult(top.name, ring, missing_pieces(ring, regions)))
    return results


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
    return cell, ring_gaps(gds_path, rings, cell)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def report(checked):
    """Output lines and exit status of records that were all read."""
    rows = []
    results = []
    for cell, cell_results in checked:
        if not cell_results:
            rows.append((cell, "no ring"))
        for result in cell_results:
            rows.append((result.label(), result.verdict()))
            results.append(result)

    width = max(len(label) for label, _ in rows)
    lines = ["%-*s  %s" % (width, label, verdict) for label, verdict in rows]

    worst = max(results, key=lambda result: result.gap, default=None)
    if worst is None:
        lines.append("no ring in %d record%s" % (len(checked), "" if len(checked) == 1 else "s"))
    elif worst.closed:
        lines.append("all %d ring%s closed" % (len(results), "" if len(results) == 1 else "s"))
    else:
        lines.append("worst: %s %s, gap %d nm" % (worst.cell, worst.ring.name, worst.gap))
    return lines, 0 if worst is None or worst.closed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flowquad.ring_check",
                                     description="Check that every guard ring of the built cells is closed")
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
