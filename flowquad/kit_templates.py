# ==============================================================================
# kit_templates.py  Kit PCells to laygo2 template cells, run in KLayout
# ==============================================================================
# Run as: klayout -zz -rd out=DIR -rd nx=2,4 -rd resistors=rppd:6:3,rsil:4:8
# -rd mos=nmos:10:2,pmos:1:0.4,nmos:10:2:4 -r kit_templates.py with KLAYOUT_PATH
# pointing at the kit's klayout folder. A resistor strip is KIND:WIDTH:LENGTH in
# um, one straight segment with no bend. A MOS device is KIND:WIDTH:LENGTH in um,
# one sg13_hv finger (ng = 1), or KIND:WIDTH:LENGTH:NG, one PCell of NG gate
# fingers each WIDTH wide.

import json
import os
import sys

import pya

LIBRARY = "SG13_dev"

# Pin and label layers of the kit's PCells (layer, datatype)
PIN_LAYERS = {(8, 2): "Metal1", (10, 2): "Metal2", (30, 2): "Metal3"}
TEXT_LAYER = (63, 0)

RESISTOR_KINDS = ("rppd", "rsil")
MOS_PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}

# npn13G2 is characterised for one emitter geometry only
EMITTER_LENGTH = "0.9u"
EMITTER_WIDTH = "0.07u"

# Via stacks used by the routing grids: name, bottom, top, columns, rows
VIAS = [
    ("via12_1x1", "Metal1", "Metal2", 1, 1),
    ("via12_2x1", "Metal1", "Metal2", 2, 1),
    ("via23_1x1", "Metal2", "Metal3", 1, 1),
    ("via23_2x1", "Metal2", "Metal3", 2, 1),
    ("via23_2x2", "Metal2", "Metal3", 2, 2),
    ("via34_1x1", "Metal3", "Metal4", 1, 1),
    ("via34_2x2", "Metal3", "Metal4", 2, 2),
]


def fail(message):
    sys.stderr.write("kit_templates: " + message + "\n")
    sys.exit(2)


def nm(value):
    return int(round(value * 1000))


def box_nm(box, dx=0, dy=0):
    return [[nm(box.left) + dx, nm(box.bottom) + dy], [nm(box.right) + dx, nm(box.top) + dy]]


def static_copy(layout, name, pcell, params):
    """Make a PCell variant, turn it into a static cell and name it."""
    variant = layout.create_cell(pcell, LIBRARY, params)
    if variant is None:
        fail("the kit has no PCell %s in %s (is KLAYOUT_PATH set?)" % (pcell, LIBRARY))
    static_index = layout.convert_cell_to_static(variant.cell_index())
    layout.delete_cell(variant.cell_index())
    cell = layout.cell(static_index)
    cell.name = "sg13_" + name
    return cell


def labelled_pins(layout, cell):
    """Pin shapes of a kit cell, named by the text label that lies on each."""
    labels = []
    for shape in cell.shapes(layout.layer(*TEXT_LAYER)).each():
        if shape.is_text():
            labels.append((shape.text_string, shape.dtext.x, shape.dtext.y))
    pins = {}
    for (layer, datatype), metal in PIN_LAYERS.items():
        for shape in cell.shapes(layout.layer(layer, datatype)).each():
            box = shape.dbbox()
            for text, x, y in labels:
                if box.contains(pya.DPoint(x, y)):
                    pins[text] = {"layer": metal, "box": box}
    return pins


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

try:
    out_dir = out  # noqa: F821  (set by klayout -rd)
    nx_text = nx  # noqa: F821
except NameError:
    fail("usage: klayout -zz -rd out=DIR -rd nx=2,4 [-rd resistors=rppd:6:3] [-rd mos=nmos:10:2] -r kit_templates.py")
try:
    resistor_text = resistors  # noqa: F821
except NameError:
    resistor_text = ""
try:
    mos_text = mos  # noqa: F821
except NameError:
    mos_text = ""

try:
    nx_values = sorted({int(item) for item in nx_text.split(",") if item.strip()})
except ValueError:
    fail("nx must be a comma-separated list of integers, got %r" % nx_text)
if not nx_values or any(value < 1 or value > 10 for value in nx_values):
    fail("every Nx must be an integer from 1 to 10, got %r" % nx_text)


def parse_devices(text, kinds, what, form, gates=False):
    """Read kind:W:L items, W and L in um, from a comma-separated list; with
    gates, a fourth field NG may give the gate fingers (1 when left out)."""
    devices = []
    for item in text.split(","):
        if not item.strip():
            continue
        fields = item.strip().split(":")
        if len(fields) not in ((3, 4) if gates else (3,)) or fields[0] not in kinds:
            fail("a %s must be %s in um, got %r" % (what, form, item))
        try:
            device = (fields[0], float(fields[1]), float(fields[2]))
        except ValueError:
            fail("%s %r has a width or length that is not a number" % (what, item))
        if gates:
            count = fields[3] if len(fields) == 4 else "1"
            if not count.isdigit() or not 1 <= int(count) <= 64:
                fail("%s %r must have from 1 to 64 gate fingers" % (what, item))
            device += (int(count),)
        devices.append(device)
    return devices


strips = parse_devices(resistor_text, RESISTOR_KINDS, "resistor strip", "rppd:W:L or rsil:W:L")
devices = parse_devices(mos_text, MOS_PCELLS, "MOS device", "nmos:W:L[:NG] or pmos:W:L[:NG]", gates=True)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
record = {"units": "nm", "dbu_um": 0.001, "cells": {}}

# ------------------------------------------------------------------------------
# npn13G2 devices, moved so that the box starts at the origin
# ------------------------------------------------------------------------------

for count in nx_values:
    name = "npn13G2_nx%d" % count
    params = {"Nx": count, "le": EMITTER_LENGTH, "we": EMITTER_WIDTH}
    kit_cell = static_copy(layout, name, "npn13G2", params)
    box = kit_cell.dbbox()
    dx, dy = -nm(box.left), -nm(box.bottom)
    wrapper = layout.create_cell("fq_" + name)
    wrapper.insert(pya.CellInstArray(kit_cell.cell_index(), pya.Trans(pya.Vector(dx, dy))))
    pins = labelled_pins(layout, kit_cell)
    missing = {"C", "B", "E"} - set(pins)
    if missing:
        fail("%s: no pin shape found for %s" % (name, ", ".join(sorted(missing))))
    record["cells"][name] = {
        "gds_cell": wrapper.name,
        "pcell": "npn13G2",
        "params": {key: str(value) for key, value in params.items()},
        "bbox": box_nm(box, dx, dy),
        "pins": {key: {"layer": pin["layer"], "box": box_nm(pin["box"], dx, dy)} for key, pin in pins.items()},
    }

# ------------------------------------------------------------------------------
# Resistor strips, moved so that the box starts at the origin
# ------------------------------------------------------------------------------
# The kit's resistor pins carry no label, so the lower head is named PLUS
# and the upper one MINUS, as the PCell draws them.

def strip_name(kind, width, length):
    return "%s_w%d_l%d" % (kind, nm(width), nm(length))


for kind, width, length in strips:
    name = strip_name(kind, width, length)
    params = {"w": "%gu" % width, "l": "%gu" % length, "b": 0, "ps": "0.18u", "NumberOfSegments": 1}
    if kind == "rsil":
        del params["b"]
    kit_cell = static_copy(layout, name, kind, params)
    box = kit_cell.dbbox()
    dx, dy = -nm(box.left), -nm(box.bottom)
    wrapper = layout.create_cell("fq_" + name)
    wrapper.insert(pya.CellInstArray(kit_cell.cell_index(), pya.Trans(pya.Vector(dx, dy))))
    heads = sorted((shape.dbbox() for shape in kit_cell.shapes(layout.layer(8, 2)).each()), key=lambda item: item.bottom)
    if len(heads) != 2:
        fail("%s: expected two Metal1 pin shapes, found %d" % (name, len(heads)))
    body = [shape.dbbox() for shape in kit_cell.shapes(layout.layer(128, 0)).each()]
    if len(body) != 1:
        fail("%s: expected one PolyRes body, found %d" % (name, len(body)))
    record["cells"][name] = {
        "gds_cell": wrapper.name,
        "pcell": kind,
        "params": {key: str(value) for key, value in params.items()},
        "bbox": box_nm(box, dx, dy),
        "body": box_nm(body[0], dx, dy),
        "pins": {
            "PLUS": {"layer": "Metal1", "box": box_nm(heads[0], dx, dy)},
            "MINUS": {"layer": "Metal1", "box": box_nm(heads[1], dx, dy)},
        },
    }

# ------------------------------------------------------------------------------
# sg13_hv MOS fingers, moved so that the box starts at the origin
# ------------------------------------------------------------------------------
# The nmosHV and pmosHV PCells draw their pins without text labels; the only
# label is the device name on the gate. The source is the left Metal1 pin and
# the drain the right one, in the order the PCell draws them, and the gate is
# the GatPoly pin. Neither PCell draws a bulk contact. pmosHV marks a pin B on
# the Substrate layer (40/0) over its drain diffusion, inside the NWell, which
# ties nothing, so the bulk is left to the well or substrate tap of the cell.
# A PCell of several gate fingers still marks only the first source, drain and
# gate as pins, and leaves its gates unjoined, so its record also lists every
# Metal1 column (source, drain, source, ...) and every gate.

def mos_name(kind, width, length, gates=1):
    name = "hv_%s_w%d_l%d" % (kind, nm(width), nm(length))
    return name if gates == 1 else name + "_ng%d" % gates


def boxes(cell, layer, datatype):
    return [shape.dbbox() for shape in cell.shapes(layout.layer(layer, datatype)).each() if not shape.is_text()]


for kind, width, length, gates in devices:
    name = mos_name(kind, width, length, gates)
    pcell = MOS_PCELLS[kind]
    params = {"w": "%gu" % (width * gates), "l": "%gu" % length, "ng": gates}
    kit_cell = static_copy(layout, name, pcell, params)
    box = kit_cell.dbbox()
    dx, dy = -nm(box.left), -nm(box.bottom)
    wrapper = layout.create_cell("fq_" + name)
    wrapper.insert(pya.CellInstArray(kit_cell.cell_index(), pya.Trans(pya.Vector(dx, dy))))

    metal = sorted(boxes(kit_cell, 8, 2), key=lambda item: item.left)
    gate = boxes(kit_cell, 5, 2)
    labels = [shape.text_string for shape in kit_cell.shapes(layout.layer(*TEXT_LAYER)).each() if shape.is_text()]
    if len(metal) != 2 or len(gate) != 1:
        fail("%s: expected two Metal1 pins and one GatPoly pin, found %d and %d" % (name, len(metal), len(gate)))
    if labels != [pcell]:
        fail("%s: expected the one label %r, found %r" % (name, pcell, labels))
    if not boxes(kit_cell, 44, 0):
        fail("%s: the PCell drew no ThickGateOx" % name)
    activ = pya.DBox()
    for item in boxes(kit_cell, 1, 0):
        activ += item
    if not (metal[0].right < gate[0].left and gate[0].right < metal[1].left):
        fail("%s: the gate does not lie between the two Metal1 pins" % name)
    if abs(gate[0].width() - length) > 1e-6 or abs(activ.height() - width) > 1e-6:
        fail("%s: the PCell drew a gate of %g um by %g um" % (name, activ.height(), gate[0].width()))

    record["cells"][name] = {
        "gds_cell": wrapper.name,
        "pcell": pcell,
        "params": {key: str(value) for key, value in params.items()},
        "bbox": box_nm(box, dx, dy),
        "activ": box_nm(activ, dx, dy),
        "pins": {
            "S": {"layer": "Metal1", "box": box_nm(metal[0], dx, dy)},
            "D": {"layer": "Metal1", "box": box_nm(metal[1], dx, dy)},
            "G": {"layer": "GatPoly", "box": box_nm(gate[0], dx, dy)},
        },
    }

    if gates > 1:
        columns = sorted(boxes(kit_cell, 8, 0), key=lambda item: item.left)
        polys = sorted(boxes(kit_cell, 5, 0), key=lambda item: item.left)
        if len(columns) != gates + 1 or len(polys) != gates:
            fail("%s: expected %d Metal1 columns and %d gates, found %d and %d"
                 % (name, gates + 1, gates, len(columns), len(polys)))
        if any(abs(item.height() - activ.height()) > 1e-6 for item in columns):
            fail("%s: a Metal1 column does not run the full Activ height" % name)
        record["cells"][name]["columns"] = [box_nm(item, dx, dy) for item in columns]
        record["cells"][name]["gates"] = [box_nm(item, dx, dy) for item in polys]

# ------------------------------------------------------------------------------
# Via stacks, centred on the origin as laygo2 places vias
# ------------------------------------------------------------------------------

for name, bottom, top, columns, rows in VIAS:
    params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
    kit_cell = static_copy(layout, name, "via_stack", params)
    box = kit_cell.dbbox()
    record["cells"][name] = {
        "gds_cell": kit_cell.name,
        "pcell": "via_stack",
        "params": {key: str(value) for key, value in params.items()},
        "bbox": box_nm(box),
        "pins": {},
    }

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

os.makedirs(out_dir, exist_ok=True)
layout.write(os.path.join(out_dir, "templates.gds"))
with open(os.path.join(out_dir, "templates.json"), "w") as handle:
    json.dump(record, handle, indent=1, sort_keys=True)
    handle.write("\n")
