# ==============================================================================
# pin_check.py  Port shapes in the GDS against pin list and netlist
# ==============================================================================

import argparse
import collections
import dataclasses
import json
import os
import re
import sys

import klayout.db as kdb

from .ring_check import RingError, read_layout, top_cell
from .tech import LAYERS

METALS = sorted({layer for layer, purpose in LAYERS if purpose == "pin"})
SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE)


class PinError(Exception):
    """A cell's files cannot be read or do not agree."""


class PinMismatch(PinError):
    """The files were read, and the ports differ."""

    def __init__(self, cell, problems):
        self.cell = cell
        self.problems = list(problems)
        super().__init__("\n".join("%s: %s" % (cell, problem) for problem in self.problems))


@dataclasses.dataclass(frozen=True)
class Port:
    name: str
    layer: str
    box: tuple          # x0, y0, x1, y1 (nm)

    def where(self):
        return "%s (%s)" % (self.layer, ", ".join("%.3f" % (value / 1000) for value in self.box))


def box_tuple(box):
    return (box.left, box.bottom, box.right, box.top)


# ------------------------------------------------------------------------------
# Pin list
# ------------------------------------------------------------------------------

def nanometres(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PinError("%s: %r is not a number" % (what, text)) from None
    scaled = value * 1000
    if not abs(scaled) < 1e9 or abs(scaled - round(scaled)) > 1e-6:
        raise PinError("%s: %r um is not a whole number of nm" % (what, text))
    return int(round(scaled))


def read_pin_list(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise PinError("no pin list at %s" % path) from None
    except OSError as error:
        raise PinError("cannot open pin list %s: %s" % (path, error.strerror)) from None
    except UnicodeDecodeError:
        raise PinError("pin list %s is not text" % path) from None

    ports = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        what = "%s line %d" % (path, number)
        if len(fields) != 6:
            raise PinError("%s: expected name layer x0 y0 x1 y1, found %d field%s"
                           % (what, len(fields), "" if len(fields) == 1 else "s"))
        name, layer = fields[:2]
        if layer not in METALS:
            raise PinError("%s: layer %r is not a pin layer (%s)" % (what, layer, ", ".join(METALS)))
        x0, y0, x1, y1 = (nanometres(text, what) for text in fields[2:])
        if x0 > x1 or y0 > y1:
            raise PinError("%s: box must have x0 <= x1 and y0 <= y1" % what)
        port = Port(name, layer, (x0, y0, x1, y1))
        if port in ports:
            raise PinError("%s: %s on %s is listed twice" % (what, name, port.where()))
        ports.append(port)

    if not ports:
        raise PinError("pin list %s lists no pin" % path)
    return ports


# ------------------------------------------------------------------------------
# Inner-net labels that a cell's record declares
# ------------------------------------------------------------------------------

def read_net_labels(path):
    """(net, layer, x, y) of every declared label; none without a record."""
    if not os.path.exists(path):
        return []
    try:
        with open(path, encoding="utf-8") as handle:
            record = json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PinError("cannot read the record %s: %s" % (path, error)) from None
    entries = record.get("net_labels", []) if isinstance(record, dict) else None
    if not isinstance(entries, list):
        raise PinError("%s: net_labels is not a list" % path)
    labels = []
    for index, entry in enumerate(entries, 1):
        what = "%s net label %d" % (path, index)
        if not isinstance(entry, dict) or sorted(entry) != ["layer", "net", "xy_um"]:
            raise PinError("%s is not an object of net, layer and xy_um" % what)
        net, layer, xy = entry["net"], entry["layer"], entry["xy_um"]
        if not isinstance(net, str) or not net:
            raise PinError("%s: net %r is not a name" % (what, net))
        if layer not in METALS:
            raise PinError("%s: layer %r is not a metal (%s)" % (what, layer, ", ".join(METALS)))
        if not isinstance(xy, list) or len(xy) != 2 or not all(isinstance(value, (int, float)) for value in xy):
            raise PinError("%s: xy_um %r is not [x, y]" % (what, xy))
        labels.append((net, layer) + tuple(nanometres(str(value), what) for value in xy))
    return labels


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def read_subckt_ports(path, cell):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise PinError("no netlist at %s" % path) from None
    except OSError as error:
        raise PinError("cannot open netlist %s: %s" % (path, error.strerror)) from None
    except UnicodeDecodeError:
        raise PinError("netlist %s is not text" % path) from None

    found = []
    for index, line in enumerate(lines):
        match = SUBCKT.match(line.strip())
        if not match or match.group(1).lower() != cell.lower():
            continue
        tokens = match.group(2).split()
        for follow in lines[index + 1:]:
            if not follow.startswith("+"):
                break
            tokens += follow[1:].split()
        found.append([token for token in tokens if "=" not in token])
    if len(found) != 1:
        raise PinError("%s holds %d .subckt %s lines, not one" % (path, len(found), cell))

    ports = found[0]
    if not ports:
        raise PinError("%s: .subckt %s has no port" % (path, cell))
    twice = sorted({name for name in ports if ports.count(name) > 1})
    if twice:
        raise PinError("%s: .subckt %s lists %s twice" % (path, cell, ", ".join(twice)))
    return ports


# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------

def pin_shapes(top, layout, layer):
    index = layout.find_layer(kdb.LayerInfo(*LAYERS[(layer, "pin")]))
    boxes = []
    if index is None:
        return boxes
    for shape in top.shapes(index).each():
        if shape.is_box():
            boxes.append(shape.box)
        elif (shape.is_polygon() or shape.is_path()) and shape.polygon.is_box():
            boxes.append(shape.polygon.bbox())
        else:
            raise PinError("%s: pin shape on %s at %s is not a rectangle" % (top.name, layer, shape.bbox()))
    return boxes


def metal(top, layout, layer):
    index = layout.find_layer(kdb.LayerInfo(*LAYERS[(layer, "drawing")]))
    return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))


def labels(top, layout, layer):
    index = layout.find_layer(kdb.LayerInfo(*LAYERS[(layer, "text")]))
    if index is None:
        return []
    return [(shape.text_string, shape.text_pos) for shape in top.shapes(index).each() if shape.is_text()]


def read_ports(path, cell, declared=()):
    """Every labelled pin shape in the top cell, and what is wrong with the rest.
    declared: (net, layer, x, y) of labels on inner nets, allowed off the pins."""
    try:
        layout = read_layout(path)
        top = top_cell(layout, cell, str(path))
    except RingError as error:
        raise PinError(str(error)) from None

    ports = []
    problems = []
    found = set()
    for layer in METALS:
        boxes = pin_shapes(top, layout, layer)
        texts = labels(top, layout, layer)

        # shape size and the metal under it
        drawn = metal(top, layout, layer) if boxes else None
        for box in boxes:
            where = Port("", layer, box_tuple(box)).where()
            if box.width() <= 0:
                problems.append("pin shape on %s has zero width" % where)
            if box.height() <= 0:
                problems.append("pin shape on %s has zero height" % where)
            if box.width() > 0 and box.height() > 0 and not (kdb.Region(box) - drawn).is_empty():
                problems.append("pin shape on %s is not covered by %s drawing" % (where, layer))

        # labels to shapes, edges included
        for box in boxes:
            inside = sorted({text for text, point in texts if box.contains(point)})
            where = Port("", layer, box_tuple(box)).where()
            if not inside:
                problems.append("pin shape on %s has no label" % where)
            elif len(inside) > 1:
                problems.append("pin shape on %s carries labels %s" % (where, ", ".join(inside)))
            else:
                ports.append(Port(inside[0], layer, box_tuple(box)))
        for text, point in texts:
            if any(box.contains(point) for box in boxes):
                continue
            if (text, layer, point.x, point.y) in declared:
                found.add((text, layer, point.x, point.y))
                under = metal(top, layout, layer) & kdb.Region(kdb.Box(point, point).enlarged(1))
                if under.is_empty():
                    problems.append("label %s on %s at (%.3f, %.3f) lies on no %s drawing"
                                    % (text, layer, point.x / 1000, point.y / 1000, layer))
                continue
            problems.append("label %s on %s at (%.3f, %.3f) lies outside every pin shape"
                            % (text, layer, point.x / 1000, point.y / 1000))
    for text, layer, x, y in declared:
        if (text, layer, x, y) not in found:
            problems.append("declared label %s on %s at (%.3f, %.3f) is not in the top cell"
                            % (text, layer, x / 1000, y / 1000))
    return ports, problems


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def compare(listed, drawn, subckt):
    problems = []
    unmatched = collections.Counter(drawn)
    missing = []
    for port in listed:
        if unmatched[port] > 0:
            unmatched[port] -= 1
        else:
            missing.append(port)
    extra = list(unmatched.elements())

    for port in missing:
        moved = [other for other in extra if other.name == port.name and other.layer == port.layer]
        if moved:
            problems.append("port %s differs: pin list has %s, GDS has %s"
                            % (port.name, port.where(), ", ".join(other.where() for other in moved)))
        else:
            problems.append("port %s on %s is missing from the GDS" % (port.name, port.where()))
    reported = {(port.name, port.layer) for port in missing}
    for port in extra:
        if (port.name, port.layer) not in reported:
            problems.append("GDS port %s on %s is not in the pin list" % (port.name, port.where()))

    names = {port.name for port in drawn}
    for name in subckt:
        if name not in names:
            problems.append("netlist port %s has no port shape in the GDS" % name)
    for name in sorted(names - set(subckt)):
        problems.append("GDS port %s is not a port of the .subckt" % name)
    return problems


def check_cell(cell, build="build"):
    """Port list of a cell whose GDS, pin list and netlist agree."""
    listed = read_pin_list(os.path.join(build, "pins", cell + ".pins"))
    subckt = read_subckt_ports(os.path.join(build, "spice", cell + ".spice"), cell)
    declared = read_net_labels(os.path.join(build, "json", cell + ".json"))
    drawn, problems = read_ports(os.path.join(build, "gds", cell + ".gds"), cell, declared)
    problems += compare(listed, drawn, subckt)
    for net in sorted({label[0] for label in declared} & set(subckt)):
        problems.append("declared inner label %s names a port of the .subckt" % net)
    if problems:
        raise PinMismatch(cell, problems)
    return drawn


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def count(number, noun):
    return "%d %s%s" % (number, noun, "" if number == 1 else "s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flowquad.pin_check",
                                     description="Check the port shapes of built cells against pin list and netlist")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    parser.add_argument("--build", default="build", metavar="DIR", help="folder holding gds/, pins/ and spice/")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code
    if not arguments.cells:
        print("flowquad.pin_check: no cell given", file=sys.stderr)
        return 2

    status = 0
    shapes = 0
    for cell in arguments.cells:
        try:
            ports = check_cell(cell, arguments.build)
        except PinMismatch as error:
            print(str(error))
            status = max(status, 1)
            continue
        except PinError as error:
            print("flowquad.pin_check: %s" % error, file=sys.stderr)
            status = 2
            continue
        shapes += len(ports)
        names = len({port.name for port in ports})
        print("%s  %s, %s, match" % (cell, count(len(ports), "port shape"), count(names, "port")))

    if status == 0:
        print("all %s match, %s" % (count(len(arguments.cells), "cell"), count(shapes, "port shape")))
    return status


if __name__ == "__main__":
    sys.exit(main())
