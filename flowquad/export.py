# ==============================================================================
# export.py  laygo2 design to GDS through klayout.db
# ==============================================================================
# laygo2 0.6.9's own GDS writers drop instance transforms and scale by 1000,
# so the design is written here and merged with the template cells.

import numpy as np
import klayout.db as kdb

from .tech import LAYERS

DBU_UM = 0.001

# laygo2 transform name to KLayout (rotation in quarter turns, mirror at x first)
TRANSFORMS = {
    "R0": (0, False),
    "R90": (1, False),
    "R180": (2, False),
    "R270": (3, False),
    "MX": (0, True),
    "MY": (2, True),
    "MXY": (1, True),
}


class ExportError(RuntimeError):
    pass


def klayout_trans(name, x, y):
    if name not in TRANSFORMS:
        raise ExportError("transform %r has no GDS equivalent" % name)
    rotation, mirror = TRANSFORMS[name]
    return kdb.Trans(rotation, mirror, int(x), int(y))


def layer_index(layout, layer, purpose):
    key = (layer, purpose)
    if key not in LAYERS:
        raise ExportError("layer %s/%s is not in the layer map" % key)
    number, datatype = LAYERS[key]
    return layout.layer(number, datatype)


def rect_box(rect):
    corners = np.sort(np.asarray(rect.xy), axis=0)
    low = corners[0] - [rect.hextension, rect.vextension]
    high = corners[1] + [rect.hextension, rect.vextension]
    return kdb.Box(int(low[0]), int(low[1]), int(high[0]), int(high[1]))


def write_gds(design, templates_gds, path, top_name=None):
    """Write a laygo2 Design, with the template cells it uses, to path."""
    layout = kdb.Layout()
    layout.dbu = DBU_UM
    layout.read(templates_gds)
    top = layout.create_cell(top_name or design.cellname)

    # instances
    for name, instance in design.instances.items():
        if instance.shape is not None:
            raise ExportError("instance %s is an array; arrays are not written" % name)
        master = layout.cell(instance.cellname)
        if master is None:
            raise ExportError("instance %s: cell %s is not in %s" % (name, instance.cellname, templates_gds))
        trans = klayout_trans(instance.transform, instance.xy[0], instance.xy[1])
        top.insert(kdb.CellInstArray(master.cell_index(), trans))

    # wires and drawn shapes
    for rect in design.rects.values():
        layer, purpose = rect.layer[0], rect.layer[1]
        top.shapes(layer_index(layout, layer, purpose)).insert(rect_box(rect))

    # port pins and their labels, on metal in the top cell
    for pin in design.pins.values():
        layer = pin.layer[0]
        box = rect_box_plain(pin.xy)
        top.shapes(layer_index(layout, layer, "drawing")).insert(box)
        top.shapes(layer_index(layout, layer, "pin")).insert(box)
        top.shapes(layer_index(layout, layer, "text")).insert(kdb.Text(pin.netname, box.center().x, box.center().y))

    for text in design.texts.values():
        xy = np.asarray(text.xy).reshape(-1)[:2]
        top.shapes(layer_index(layout, text.layer[0], text.layer[1])).insert(kdb.Text(text.text, int(xy[0]), int(xy[1])))

    # keep only what the top cell uses
    for cell_index in list(layout.each_top_cell()):
        if cell_index != top.cell_index():
            layout.prune_cell(cell_index, -1)
    layout.write(path)
    return layout


def rect_box_plain(xy):
    corners = np.sort(np.asarray(xy), axis=0)
    return kdb.Box(int(corners[0][0]), int(corners[0][1]), int(corners[1][0]), int(corners[1][1]))

