# ==============================================================================
# __init__.py  Primitive registry and the four files each one writes
# ==============================================================================

import dataclasses
import json
import os
import re
import shutil
import tempfile

from .. import tech
from ..export import write_gds
from ..params import ParameterError
from .diff_route import DiffRoute
from .guard_ring import Enclosed, GuardRing
from .hbt_pair import HbtPair
from .hv_mirror import HvMirror
from .joined_route import Joined, JoinedRoute
from .mixer_bias import Bias, MixerBias
from .mos_array import MosArray
from .quad import Quad
from .resistor_array import RppdArray, RsilArray

PRIMITIVES = {
    "hbt_pair": HbtPair,
    "quad": Quad,
    "rppd_array": RppdArray,
    "rsil_array": RsilArray,
    "guard_ring": GuardRing,
    "diff_route": DiffRoute,
    "hv_mirror": HvMirror,
    "joined_route": JoinedRoute,
    "mixer_bias": MixerBias,
    "mos_array": MosArray,
}
CELL_NAME = re.compile(r"^[a-z][a-z0-9_]{0,47}$")
OUTPUTS = {"gds": ".gds", "spice": ".spice", "pins": ".pins", "json": ".json"}


def make_params(name, primitive, values):
    """Checked parameter object; raises ParameterError before anything is drawn."""
    if not isinstance(name, str) or not CELL_NAME.match(name):
        raise ParameterError("cell name %r must be lower case letters, digits and _" % (name,))
    if primitive not in PRIMITIVES:
        raise ParameterError("%s: unknown primitive %r (known: %s)" % (name, primitive, ", ".join(sorted(PRIMITIVES))))
    kind = PRIMITIVES[primitive]
    known = [item.name for item in dataclasses.fields(kind)]
    unknown = sorted(set(values) - set(known))
    if unknown:
        raise ParameterError("%s: unknown parameter %s for %s" % (name, ", ".join(unknown), primitive))
    missing = [item.name for item in dataclasses.fields(kind)
               if item.default is dataclasses.MISSING and item.name not in values]
    if missing:
        raise ParameterError("%s: missing parameter %s for %s" % (name, ", ".join(missing), primitive))
    return kind(**values)


def spice_text(name, primitive, item):
    lines = [
        "* %s: %s, written by flowquad from layout/cells.toml" % (name, primitive),
        ".subckt %s %s" % (name, " ".join(item.ports())),
    ]
    lines += item.netlist()
    lines.append(".ends %s" % name)
    return "\n".join(lines) + "\n"


def pins_text(name, design):
    lines = ["# %s ports: name layer x0 y0 x1 y1 (um), written by flowquad" % name]
    for pin in sorted(design.pins.values(), key=lambda item: item.netname):
        (x0, y0), (x1, y1) = sorted(map(tuple, pin.xy))
        lines.append("%-6s %-7s %10.3f %10.3f %10.3f %10.3f" % (pin.netname, pin.layer[0], x0 / 1000, min(y0, y1) / 1000, x1 / 1000, max(y0, y1) / 1000))
    return "\n".join(lines) + "\n"


def resolve(name, item, table):
    """The object that draws a cell: a ring that encloses another cell of
    the table, or a route joining two, is drawn together with them.
    table: {name: (primitive, values)}."""
    if isinstance(item, JoinedRoute):
        cells = {}
        for role, cell in item.cells().items():
            if cell not in (table or {}):
                raise ParameterError("%s: %s %s is not a cell of the table" % (name, role, cell))
            primitive, values = table[cell]
            if primitive in ("guard_ring", "joined_route"):
                raise ParameterError("%s: %s %s is a %s; join the cells themselves" % (name, role, cell, primitive))
            cells[role] = make_params(cell, primitive, values)
        return Joined(item, cells["route"], cells["left"], cells["right"])
    if isinstance(item, MixerBias):
        return resolve_bias(name, item, table)
    if not isinstance(item, GuardRing) or not item.encloses:
        return item
    if item.encloses == name:
        raise ParameterError("%s: a ring cannot enclose itself" % name)
    if item.encloses not in (table or {}):
        raise ParameterError("%s: encloses %s, which is not a cell of the table" % (name, item.encloses))
    primitive, values = table[item.encloses]
    inner = make_params(item.encloses, primitive, values)
    if isinstance(inner, GuardRing):
        raise ParameterError("%s: encloses %s, which is a guard ring; enclose the cell inside it" % (name, item.encloses))
    return Enclosed(item, inner, item.encloses)


def resolve_bias(name, item, table):
    """The bias block with its mirrors and replica drawn from the table."""
    cells = {}
    for role, cell in item.cells().items():
        if cell not in (table or {}):
            raise ParameterError("%s: %s %s is not a cell of the table" % (name, role, cell))
        primitive, values = table[cell]
        cells[role] = make_params(cell, primitive, values)
    return Bias(item, cells["pmos_mirror"], cells["nmos_mirror"], cells.get("replica"))


def build_cell(name, primitive, values, templates_dir, out_dir, table=None):
    """Check, draw and write one cell; nothing in out_dir changes on failure."""
    params = make_params(name, primitive, values)
    item = resolve(name, params, table)
    templates = tech.load_templates(templates_dir)

    design, rings = item.draw(name, templates)
    ports = sorted({pin.netname for pin in design.pins.values()})
    if ports != sorted(item.ports()):
        raise RuntimeError("%s: drawn ports %s differ from the netlist's %s" % (name, ports, sorted(item.ports())))

    os.makedirs(out_dir, exist_ok=True)
    staging = tempfile.mkdtemp(prefix=".staging-%s-" % name, dir=out_dir)
    try:
        paths = {kind: os.path.join(staging, name + suffix) for kind, suffix in OUTPUTS.items()}
        layout = write_gds(design, tech.template_gds(templates_dir), paths["gds"], top_name=name)
        box = layout.top_cell().dbbox()
        with open(paths["spice"], "w") as handle:
            handle.write(spice_text(name, primitive, item))
        with open(paths["pins"], "w") as handle:
            handle.write(pins_text(name, design))
        record = {
            "cell": name,
            "primitive": primitive,
            "parameters": dataclasses.asdict(params),
            "box_um": [round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)],
            "area_um2": round(box.width() * box.height(), 3),
            "guarantees": item.guarantees(),
            "legs": item.leg_groups(),
            "rings": [ring.record() for ring in rings],
            "written_by": "flowquad from layout/cells.toml",
        }
        if getattr(item, "labels", None):
            record["net_labels"] = item.labels
        with open(paths["json"], "w") as handle:
            json.dump(record, handle, indent=1)
            handle.write("\n")

        for kind, path in paths.items():
            target_dir = os.path.join(out_dir, kind)
            os.makedirs(target_dir, exist_ok=True)
            os.replace(path, os.path.join(target_dir, os.path.basename(path)))
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return record
