# ==============================================================================
# tech.py  SG13G2 layers, rule values and laygo2 templates
# ==============================================================================

import json
import os

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin, Rect
from laygo2.object.template import NativeInstanceTemplate

TEMPLATE_LIBRARY = "flowquad_templates"

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype) by laygo2 name and purpose
# ------------------------------------------------------------------------------

LAYERS = {
    ("Activ", "drawing"): (1, 0),
    ("GatPoly", "drawing"): (5, 0),
    ("pSD", "drawing"): (14, 0),
    ("NWell", "drawing"): (31, 0),
    ("Cont", "drawing"): (6, 0),
    ("Substrate", "drawing"): (40, 0),
    ("ThickGateOx", "drawing"): (44, 0),
    ("Metal1", "drawing"): (8, 0),
    ("Metal1", "pin"): (8, 2),
    ("Metal1", "text"): (8, 25),
    ("Via1", "drawing"): (19, 0),
    ("Metal2", "drawing"): (10, 0),
    ("Metal2", "pin"): (10, 2),
    ("Metal2", "text"): (10, 25),
    ("Via2", "drawing"): (29, 0),
    ("Metal3", "drawing"): (30, 0),
    ("Metal3", "pin"): (30, 2),
    ("Metal3", "text"): (30, 25),
    ("Metal4", "drawing"): (50, 0),
    ("Metal4", "pin"): (50, 2),
    ("Metal4", "text"): (50, 25),
    ("Via3", "drawing"): (49, 0),
    ("Via4", "drawing"): (66, 0),
    ("Metal5", "drawing"): (67, 0),
    ("Metal5", "pin"): (67, 2),
    ("Metal5", "text"): (67, 25),
}

# ------------------------------------------------------------------------------
# Rule values used by drawn shapes (nm)
# ------------------------------------------------------------------------------

CONTACT_SIZE = 160          # Cnt.a
CONTACT_SPACE = 180         # Cnt.b
CONTACT_SPACE_ARRAY = 200   # Cnt.b1, arrays over 4 x 4
CONTACT_IN_ACTIV = 70       # Cnt.c
PSD_OVER_ACTIV = 30         # pSD.c1
NWELL_OVER_ACTIV = 240      # NW.e
VIA_SIZE = 190              # V1.a, Vn.a
VIA_SPACE = 220             # V1.b, Vn.b
VIA_END = 50                # V1.c1, Vn.c1 endcap enclosure
METAL1_WIDE_SPACE = 220     # M1.e, beside a line over 0.3 um wide for a run over 1.0 um
MANUFACTURING_GRID = 5

# npn13G2 model card is fitted for this emitter only
EMITTER_LENGTH_UM = 0.9
EMITTER_WIDTH_UM = 0.07


class TemplateError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Drawn shapes (nm)
# ------------------------------------------------------------------------------

def rect(layer, x0, y0, x1, y1):
    return Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"])


def square_array(layer, x0, y0, x1, y1, size, space_x, space_y, columns, rows):
    """columns x rows squares centred in a box, the corner snapped down to the grid."""
    pitch_x, pitch_y = size + space_x, size + space_y
    start_x = x0 + ((x1 - x0) - (columns * pitch_x - space_x)) // 2
    start_y = y0 + ((y1 - y0) - (rows * pitch_y - space_y)) // 2
    start_x -= start_x % MANUFACTURING_GRID
    start_y -= start_y % MANUFACTURING_GRID
    return [
        rect(layer, start_x + column * pitch_x, start_y + row * pitch_y,
             start_x + column * pitch_x + size, start_y + row * pitch_y + size)
        for column in range(columns)
        for row in range(rows)
    ]


def load_templates(folder):
    """laygo2 templates from the record that kit_templates.py wrote."""
    path = os.path.join(folder, "templates.json")
    try:
        with open(path) as handle:
            record = json.load(handle)
    except FileNotFoundError:
        raise TemplateError("no template record at %s; run make templates first" % path) from None
    except json.JSONDecodeError as error:
        raise TemplateError("template record %s is not valid JSON: %s" % (path, error)) from None

    if record.get("units") != "nm" or not isinstance(record.get("cells"), dict):
        raise TemplateError("template record %s lacks units = nm or its cells" % path)

    templates = {}
    for name, cell in record["cells"].items():
        try:
            pins = {
                pin: Pin(xy=np.array(item["box"]), layer=[item["layer"], "pin"], netname=pin)
                for pin, item in cell["pins"].items()
            }
            template = NativeInstanceTemplate(
                libname=TEMPLATE_LIBRARY, cellname=cell["gds_cell"], bbox=np.array(cell["bbox"]), pins=pins
            )
        except (KeyError, TypeError, ValueError) as error:
            raise TemplateError("template %s in %s is garbled: %s" % (name, path, error)) from None
        templates[name] = template
    return templates


def template_gds(folder):
    return os.path.join(folder, "templates.gds")


# ------------------------------------------------------------------------------
# Grids
# ------------------------------------------------------------------------------

def placement_grid(name, pitch_x, pitch_y, offset_y=0):
    return PlacementGrid(
        name=name,
        vgrid=OneDimGrid(name=name + "_x", scope=[0, pitch_x], elements=[0]),
        hgrid=OneDimGrid(name=name + "_y", scope=[0, pitch_y], elements=[offset_y]),
    )


def fine_grid():
    """Manufacturing grid, for vias and pin stacks placed at pin shapes."""
    return placement_grid("fine", MANUFACTURING_GRID, MANUFACTURING_GRID)


def tap_grid(name, pitch, tracks, heights, vias):
    """Routing grid of vertical Metal3 taps and horizontal Metal4 buses.

    tracks: [(x, width)] of the taps within one device pitch.
    heights: [(y, width)] of the bus rows, ascending.
    vias: template for each tap track, used where a tap meets a bus.
    """
    xs = [x for x, _ in tracks]
    ys = [y for y, _ in heights]
    vertical = OneDimGrid(name=name + "_x", scope=[0, pitch], elements=xs)
    horizontal = OneDimGrid(name=name + "_y", scope=[0, ys[-1] + 1], elements=ys)
    count_x, count_y = len(xs), len(ys)
    return RoutingGrid(
        name=name,
        vgrid=vertical,
        hgrid=horizontal,
        vwidth=CircularMapping([width for _, width in tracks]),
        hwidth=CircularMapping([width for _, width in heights]),
        vextension=CircularMapping([0] * count_x),
        hextension=CircularMapping([width // 2 for _, width in heights]),
        vlayer=CircularMapping([["Metal3", "drawing"]] * count_x, dtype=object),
        hlayer=CircularMapping([["Metal4", "drawing"]] * count_y, dtype=object),
        pin_vlayer=CircularMapping([["Metal3", "pin"]] * count_x, dtype=object),
        pin_hlayer=CircularMapping([["Metal4", "pin"]] * count_y, dtype=object),
        viamap=CircularMappingArray(elements=[[vias[index]] * count_y for index in range(count_x)], dtype=object),
        primary_grid="vertical",
    )
