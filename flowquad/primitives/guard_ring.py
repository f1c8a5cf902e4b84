# ==============================================================================
# guard_ring.py  Closed substrate or n-well tap ring
# ==============================================================================

import re
from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from .. import params as check
from ..tech import (
    CONTACT_IN_ACTIV,
    CONTACT_SIZE,
    CONTACT_SPACE,
    CONTACT_SPACE_ARRAY,
    NWELL_OVER_ACTIV,
    PSD_OVER_ACTIV,
    rect,
    square_array,
)

TAPS = ("ptap", "ntap")
TAP_NET = {"ptap": "VSS", "ntap": "VDD"}


@dataclass(frozen=True)
class Passage:
    """A wire that a ring lets through: its net, metal and box (nm)."""

    net: str
    layer: str
    box: tuple

    def record(self):
        return {"net": self.net, "layer": self.layer, "box_um": [round(value / 1000, 3) for value in self.box]}


@dataclass(frozen=True)
class Ring:
    """Inner box and width (nm) of one drawn ring, as the ring check reads it."""

    name: str
    tap: str
    inner: tuple
    width: int
    passages: tuple = ()

    def record(self):
        record = {
            "name": self.name,
            "tap": self.tap,
            "inner_um": [round(value / 1000, 3) for value in self.inner],
            "width_um": round(self.width / 1000, 3),
        }
        if self.passages:
            record["passages"] = [passage.record() for passage in self.passages]
        return record


def implant_box(rings):
    """Outermost implant or well edge of a cell's rings (nm)."""
    boxes = []
    for item in rings:
        grow = item.width + (PSD_OVER_ACTIV if item.tap == "ptap" else NWELL_OVER_ACTIV)
        boxes.append((item.inner[0] - grow, item.inner[1] - grow, item.inner[2] + grow, item.inner[3] + grow))
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def _fit(length, space):
    return (length + space) // (CONTACT_SIZE + space)


def _contacts(x0, y0, x1, y1):
    """Contact array centred in a box already inset from the Activ edge.

    An array of more than four rows and columns needs Cnt.b1 in one
    direction, which is taken across the longer side.
    """
    space_x = space_y = CONTACT_SPACE
    columns, rows = _fit(x1 - x0, space_x), _fit(y1 - y0, space_y)
    if columns > 4 and rows > 4:
        if x1 - x0 >= y1 - y0:
            space_y = CONTACT_SPACE_ARRAY
        else:
            space_x = CONTACT_SPACE_ARRAY
        columns, rows = _fit(x1 - x0, space_x), _fit(y1 - y0, space_y)
    if columns < 1 or rows < 1:
        return []
    return square_array("Cont", x0, y0, x1, y1, CONTACT_SIZE, space_x, space_y, columns, rows)


def ring_shapes(x0, y0, x1, y1, width, tap="ptap", net=None, port=True):
    """Shapes of a ring whose inner edge is the box (x0, y0, x1, y1).

    The bottom and top sides run the full outer width; the left and right
    sides stop a contact space short of their contacts so the corner rows
    keep Cnt.b. An ntap ring sits in an NWell ring NW.e wider on each edge.
    """
    if tap not in TAPS:
        raise ValueError("ring tap must be one of %s, got %r" % (", ".join(TAPS), tap))
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    shapes = []
    for index, (left, bottom, right, top) in enumerate(sides):
        shapes.append(rect("Activ", left, bottom, right, top))
        shapes.append(rect("Metal1", left, bottom, right, top))
        inset = CONTACT_IN_ACTIV
        if index < 2:
            shapes += _contacts(left + inset, bottom + inset, right - inset, top - inset)
        else:
            # the corner contacts of the full-width sides end CONTACT_IN_ACTIV inside them
            shapes += _contacts(left + inset, bottom + CONTACT_SPACE, right - inset, top - CONTACT_SPACE)

    if tap == "ptap":
        grow = PSD_OVER_ACTIV
        for left, bottom, right, top in sides:
            shapes.append(rect("pSD", left - grow, bottom - grow, right + grow, top + grow))
    else:
        grow = NWELL_OVER_ACTIV
        well = (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
        hole = (x0 + grow, y0 + grow, x1 - grow, y1 - grow)
        shapes += [
            rect("NWell", well[0], well[1], well[2], hole[1]),
            rect("NWell", well[0], hole[3], well[2], well[3]),
            rect("NWell", well[0], hole[1], hole[0], hole[3]),
            rect("NWell", hole[2], hole[1], well[2], hole[3]),
        ]

    if port:
        shapes.append(
            Pin(
                xy=np.array([[outer[0], outer[1]], [outer[0] + 2 * width, y0]]),
                layer=["Metal1", "pin"],
                netname=net or TAP_NET[tap],
            )
        )
    return shapes


# ------------------------------------------------------------------------------
# Primitive: a ring around an empty box, or around another cell of the table
# ------------------------------------------------------------------------------

RING_CLEAR = 1500           # enclosed cell's outermost shape to the ring's inner edge
CELL_NAME = re.compile(r"^[a-z][a-z0-9_]{0,47}$")


@dataclass(frozen=True)
class GuardRing:
    inner_width_um: float = 0.0
    inner_height_um: float = 0.0
    ring_width_um: float = 1.0
    tap: str = "ptap"
    encloses: str = ""

    kind = "guard_ring"

    def __post_init__(self):
        check.length_um(self.kind, "ring_width_um", self.ring_width_um, 0.3, 10.0)
        check.choice(self.kind, "tap", self.tap, TAPS)
        if not isinstance(self.encloses, str):
            raise check.ParameterError("%s: encloses must be a cell name, got %r" % (self.kind, self.encloses))
        if self.encloses:
            if not CELL_NAME.match(self.encloses):
                raise check.ParameterError("%s: encloses %r is not a cell name" % (self.kind, self.encloses))
            if self.inner_width_um or self.inner_height_um:
                raise check.ParameterError(
                    "%s: give either the inner box or the cell it encloses, not both" % self.kind
                )
            return
        check.length_um(self.kind, "inner_width_um", self.inner_width_um, 2.0, 400.0)
        check.length_um(self.kind, "inner_height_um", self.inner_height_um, 2.0, 400.0)

    def ports(self):
        return [TAP_NET[self.tap]]

    def netlist(self):
        return []

    def leg_groups(self):
        return []

    def draw(self, cell_name, templates):
        width = int(round(self.ring_width_um * 1000))
        inner = (0, 0, int(round(self.inner_width_um * 1000)), int(round(self.inner_height_um * 1000)))
        design = Design(name=cell_name, libname="flowquad")
        for shape in ring_shapes(*inner, width, self.tap):
            design.append(shape)
        return design, [Ring("ring", self.tap, inner, width)]

    def guarantees(self):
        return {
            "ring": "closed in Activ, Metal1 and %s on every side" % ("pSD" if self.tap == "ptap" else "NWell"),
            "tap": self.tap,
            "inner_box_um": [0.0, 0.0, self.inner_width_um, self.inner_height_um],
        }


class Enclosed:
    """A guard ring drawn around another primitive, both in one cell.

    An outer ptap ring shares the substrate with the ring inside, so it
    takes no port of its own; an outer ntap ring brings out VDD.
    """

    def __init__(self, ring, inner, inner_name):
        self.ring, self.inner, self.inner_name = ring, inner, inner_name
        net = TAP_NET[ring.tap]
        if ring.tap == "ntap" and net in inner.ports():
            raise check.ParameterError(
                "%s: %s already has a port %s, so an ntap ring around it would short to it" % (ring.kind, inner_name, net)
            )
        if ring.tap == "ptap" and net not in inner.ports():
            raise check.ParameterError(
                "%s: a ptap ring needs a VSS port in %s, which has none" % (ring.kind, inner_name)
            )

    def ports(self):
        extra = [TAP_NET[self.ring.tap]] if self.ring.tap == "ntap" else []
        return self.inner.ports() + extra

    def netlist(self):
        return self.inner.netlist()

    def leg_groups(self):
        return self.inner.leg_groups()

    def draw(self, cell_name, templates):
        design, rings = self.inner.draw(cell_name, templates)
        if not rings:
            raise check.ParameterError("%s: %s draws no ring to size an outer ring from" % (self.ring.kind, self.inner_name))
        low_x, low_y, high_x, high_y = implant_box(rings)
        inner = (low_x - RING_CLEAR, low_y - RING_CLEAR, high_x + RING_CLEAR, high_y + RING_CLEAR)
        width = int(round(self.ring.ring_width_um * 1000))
        for shape in ring_shapes(*inner, width, self.ring.tap, port=self.ring.tap == "ntap"):
            design.append(shape)
        return design, rings + [Ring("outer_ring", self.ring.tap, inner, width)]

    def guarantees(self):
        return {
            "ring": "%s ring closed around %s, %g um from its outermost shape"
                    % (self.ring.tap, self.inner_name, RING_CLEAR / 1000),
            "tap": self.ring.tap,
            "encloses": self.inner_name,
            "inner": self.inner.guarantees(),
        }
