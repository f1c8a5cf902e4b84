# ==============================================================================
# mos_array.py  Two-dimensional common-centroid sg13_hv NMOS array
# ==============================================================================
# Every unit is one nmosHV PCell of several gate fingers, abutted to its
# neighbours on a shared source. Units stand in rows of equal slots, a slot
# being the width of the smallest unit, and a larger unit takes several slots.
# Each row is built from a left half, its mirror image and one centre unit;
# every second row exchanges OUT1 and OUT2. Rows stand back to back in pairs
# around one gate line, with a substrate strip between pairs.

import math
from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from .. import params as check
from .. import tech
from .guard_ring import Ring, _contacts, ring_shapes
from .hv_mirror import (
    CONTACT_LOW,
    GATE_VIA,
    LENGTH_UM,
    MODEL,
    PAD_LOW,
    POLY_TOP,
    PORT_LENGTH,
    RING_CLEAR,
    STRAP_WIDTH,
    TRACK_SPACE,
    WIDTH_UM,
    interleave,
)

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# A PMOS array of 10 um / 10 um units did not finish its extraction in a
# probe, so only nmos is offered.
DEVICES = ("nmos",)
BRANCH_COUNT = {True: (2, 4), False: (1, 4)}
UNITS = (2, 49)             # every unit over 2 % of its branch
UNIT_FINGERS = (2, 8)
ROWS = (2, 8)
MOST_FINGERS = 164          # gate fingers of tail_array_core, the largest listed cell

# ------------------------------------------------------------------------------
# Current ratings (SG13G2 process specification, Section 2.15)
# ------------------------------------------------------------------------------

METAL_MA_PER_UM = 2.0       # Metal2 to Metal5, lines over 0.3 um
VIA_MA = 0.4                # Via1 to Via4, each
BRANCH_MA = 5.0             # every branch, its tracks and its trunk
VSS_MA = 12.0               # the ladder and the rung

# ------------------------------------------------------------------------------
# Drawing values (nm)
# ------------------------------------------------------------------------------

TRACK_LEAST = 800
SOURCE_LEAST = 500          # source stub, for the Metal2 area (M2.d)
VIA_SPACE_ARRAY = 290       # V1.b1, Vn.b1, arrays over 3 x 3
GATE_GAP = 2000             # Activ to Activ across a shared gate line
GATE_LINE_IN = 450          # Activ edge to the gate line
STRIP_HEIGHT = 500          # substrate strip between pairs of rows (LU.b)
STRIP_GAP = 500             # thick oxide or track to the strip Activ (TGO.b)
STRIP_END = 1000            # strip Activ to the ring's inner edge
LADDER_GAP = 1000           # unit box to the VSS ladder
LADDER_WIDTH = 6000
TRUNK_WIDTH = 3000
TRUNK_SPACE = 1000
TRUNK_OVER = 1000           # top row's gate line to a trunk's pin
RUNG_INSIDE = 5000          # VSS rung, inside the ring's bottom side
RUNG_CLEAR = 1000

# Gate pads end short of hv_mirror's, because the pads of both rows of a pair
# face each other across the gate line, wider than 0.3 um and often over a
# run of more than 1 um (M1.e).
PAD_TOP = (GATE_GAP - tech.METAL1_WIDE_SPACE) // 2


class MosArrayError(RuntimeError):
    pass


def via_array(layer, x0, y0, x1, y1):
    """Vias VIA_END inside a box, spaced wider where the array is over 3 x 3."""
    size, end = tech.VIA_SIZE, tech.VIA_END

    def fit(length, space):
        return (length - 2 * end + space) // (size + space)

    space = tech.VIA_SPACE
    columns, rows = fit(x1 - x0, space), fit(y1 - y0, space)
    if columns > 3 and rows > 3:
        space = VIA_SPACE_ARRAY
        columns, rows = fit(x1 - x0, space), fit(y1 - y0, space)
    if columns < 1 or rows < 1:
        raise MosArrayError("no %s fits in the box %d x %d nm" % (layer, x1 - x0, y1 - y0))
    return tech.square_array(layer, x0, y0, x1, y1, size, space, space, columns, rows)


def width_for(current_ma):
    """Least Metal2 or Metal3 width (nm) for a DC current, on the 10 nm grid."""
    return max(TRACK_LEAST, 10 * math.ceil(current_ma / METAL_MA_PER_UM * 100))


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class MosArray:
    branches: tuple
    unit_fingers: tuple
    width_um: float
    length_um: float
    rows: int = 2
    dummies: int = 1
    ring_width_um: float = 1.0
    diode: bool = True
    device: str = "nmos"

    kind = "mos_array"

    def __post_init__(self):
        check.choice(self.kind, "device", self.device, DEVICES)
        if not isinstance(self.diode, bool):
            raise check.ParameterError("%s: diode must be true or false, got %r" % (self.kind, self.diode))
        check.integer(self.kind, "rows", self.rows, *ROWS)
        if self.rows % 2:
            raise check.ParameterError(
                "%s: rows must be even, so that every row has its point image, got %d" % (self.kind, self.rows))
        object.__setattr__(self, "branches", self._checked_branches())
        object.__setattr__(self, "unit_fingers", self._checked_fingers())
        check.length_um(self.kind, "width_um", self.width_um, *WIDTH_UM)
        check.length_um(self.kind, "length_um", self.length_um, *LENGTH_UM[self.device])
        check.integer(self.kind, "dummies", self.dummies, 1, 2)
        check.length_um(self.kind, "ring_width_um", self.ring_width_um, 0.3, 10.0)

        total = sum(count * fingers for count, fingers in zip(self.branches, self.unit_fingers))
        if total > MOST_FINGERS:
            raise check.ParameterError(
                "%s: %d gate fingers in all; the largest proven array has %d" % (self.kind, total, MOST_FINGERS))
        odd = [self.nets()[index] for index in self.unpaired() if self.per_row(index) % 2]
        if len(odd) > 1:
            raise check.ParameterError(
                "%s: %s have an odd number of units a row, and only one branch can take the centre"
                % (self.kind, " and ".join(odd)))

    def _list(self, name, value):
        if not isinstance(value, (list, tuple)):
            raise check.ParameterError("%s: %s must be a list, one entry for each branch, got %r" % (self.kind, name, value))
        return value

    def _checked_branches(self):
        low, high = BRANCH_COUNT[self.diode]
        value = self._list("branches", self.branches)
        if not low <= len(value) <= high:
            raise check.ParameterError(
                "%s: branches must list from %d to %d branches%s, got %d"
                % (self.kind, low, high, " with the diode" if self.diode else "", len(value)))
        counts = []
        for index, count in enumerate(value):
            name = "branches[%d]" % index
            # LVS merges the units of a branch and compares sizes within 1 %,
            # so a dropped unit is caught only while it is over 2 % of its branch.
            counts.append(check.integer(self.kind, name, count, *UNITS))
            if not count % self.rows:
                continue
            if index == 0 and self.diode:
                # a small reference may stand in the middle rows only, one unit a row
                if count > self.rows or count % 2:
                    raise check.ParameterError(
                        "%s: %s = %d units must be a multiple of rows = %d, or an even number below it, "
                        "one unit in each middle row" % (self.kind, name, count, self.rows))
                continue
            raise check.ParameterError(
                "%s: %s = %d units must be a multiple of rows = %d, so that every row holds the same share"
                % (self.kind, name, count, self.rows))
        return tuple(counts)

    def _checked_fingers(self):
        value = self._list("unit_fingers", self.unit_fingers)
        if len(value) != len(self.branches):
            raise check.ParameterError(
                "%s: unit_fingers must list %d entries, one for each branch, got %d"
                % (self.kind, len(self.branches), len(value)))
        fingers = []
        for index, count in enumerate(value):
            name = "unit_fingers[%d]" % index
            fingers.append(check.integer(self.kind, name, count, *UNIT_FINGERS))
            if count % 2:
                raise check.ParameterError(
                    "%s: %s must be even, so that a unit has sources at both ends, got %d" % (self.kind, name, count))
        least = min(fingers)
        for index, count in enumerate(fingers):
            if count % least:
                raise check.ParameterError(
                    "%s: unit_fingers[%d] = %d is not a multiple of the least, %d, so its unit fills no whole slots"
                    % (self.kind, index, count, least))
        return tuple(fingers)

    # --------------------------------------------------------------------------
    # Names
    # --------------------------------------------------------------------------

    def nets(self):
        outputs = ["OUT%d" % index for index in range(1, len(self.branches) + (0 if self.diode else 1))]
        return (["REF"] if self.diode else []) + outputs

    def tags(self):
        return [net.replace("OUT", "") if net != "REF" else "R" for net in self.nets()]

    @property
    def gate(self):
        return "REF" if self.diode else "G"

    def ports(self):
        return self.nets() + ([] if self.diode else ["G"]) + ["VSS"]

    def leg_groups(self):
        return []

    @property
    def least(self):
        return min(self.unit_fingers)

    def template(self, fingers):
        return "hv_%s_w%d_l%d_ng%d" % (self.device, round(self.width_um * 1000), round(self.length_um * 1000), fingers)

    def mos_units(self):
        return sorted({(self.device, self.width_um, self.length_um, fingers) for fingers in self.unit_fingers})

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------

    def pair(self):
        """Indexes of OUT1 and OUT2 when they match in units and fingers."""
        first = 1 if self.diode else 0
        if len(self.branches) < first + 2:
            return None
        second = first + 1
        if (self.branches[first], self.unit_fingers[first]) != (self.branches[second], self.unit_fingers[second]):
            return None
        return first, second

    def unpaired(self):
        return [index for index in range(len(self.branches)) if index not in (self.pair() or ())]

    @property
    def middle_reference(self):
        """True when the reference stands in the middle rows only."""
        return self.diode and self.branches[0] % self.rows != 0

    def holds(self, number, index):
        """True when row number holds units of the branch index."""
        if index == 0 and self.middle_reference:
            return abs(2 * number + 1 - self.rows) < self.branches[0]
        return True

    def per_row(self, index):
        """Units of a branch in each row that holds it."""
        if index == 0 and self.middle_reference:
            return 1
        return self.branches[index] // self.rows

    def slots(self, branch):
        """Slots of a unit of a branch (1 up), or of a dummy (0)."""
        return 1 if branch == 0 else self.unit_fingers[branch - 1] // self.least

    def swap(self, branch):
        pair = self.pair()
        if not pair:
            return branch
        first, second = pair[0] + 1, pair[1] + 1
        return {first: second, second: first}.get(branch, branch)

    def half(self):
        """Left half of an even row, branch numbers (1 up) from the outer end."""
        pair = self.pair()
        groups, members = [], []
        if pair:
            groups.append(self.per_row(pair[0]))
            members.append(None)
        for index in self.unpaired():
            groups.append(self.per_row(index) // 2)
            members.append(index + 1)
        taken = 0
        half = []
        for group in interleave(groups):
            if members[group] is None:
                half.append(pair[taken % 2] + 1)
                taken += 1
            else:
                half.append(members[group])
        return half

    def centre(self, number):
        """Centre of a row: the branch with an odd count a row, or dummies
        in its slots where a middle-row reference is absent."""
        odd = [index for index in self.unpaired() if self.per_row(index) % 2]
        if not odd:
            return []
        index = odd[0]
        return [index + 1] if self.holds(number, index) else [0] * self.slots(index + 1)

    def row(self, number):
        """Units of a row (0 up, bottom first), left to right, 0 for a dummy.

        The right half is the left half mirrored with OUT1 and OUT2 exchanged,
        and an odd row is an even row with OUT1 and OUT2 exchanged, which makes
        row R - 1 - r the point image of row r.
        """
        half = self.half()
        if number % 2:
            half = [self.swap(branch) for branch in half]
        right = [self.swap(branch) for branch in reversed(half)]
        ends = [0] * self.dummies
        return ends + half + self.centre(number) + right + ends

    def rows_of_units(self):
        return [self.row(number) for number in range(self.rows)]

    def starts(self, units):
        """First slot of each unit of a row."""
        starts, slot = [], 0
        for branch in units:
            starts.append(slot)
            slot += self.slots(branch)
        return starts

    @property
    def slots_per_row(self):
        return sum(self.slots(branch) for branch in self.row(0))

    def centroids(self):
        """{net: (x, y)} of each branch from the array centre, in slots and rows."""
        centre = (self.slots_per_row / 2, (self.rows - 1) / 2)
        sums = {}
        for number, units in enumerate(self.rows_of_units()):
            for branch, start in zip(units, self.starts(units)):
                if branch:
                    x = start + self.slots(branch) / 2 - centre[0]
                    sums.setdefault(branch, []).append((x, number - centre[1]))
        return {self.nets()[branch - 1]: tuple(float(np.mean([item[axis] for item in places])) for axis in (0, 1))
                for branch, places in sorted(sums.items())}

    def least_unit_fraction(self):
        return 1 / max(self.branches)

    # --------------------------------------------------------------------------
    # Netlist
    # --------------------------------------------------------------------------

    def terminals(self, branch):
        """(drain, gate, source, bulk) of a unit, 0 for a dummy."""
        if branch == 0:
            return "VSS", "VSS", "VSS", "VSS"
        return self.nets()[branch - 1], self.gate, "VSS", "VSS"

    def netlist(self):
        tags = ["D"] + self.tags()
        count = {}
        lines = []
        for units in self.rows_of_units():
            for branch in units:
                fingers = self.least if branch == 0 else self.unit_fingers[branch - 1]
                tag = tags[branch]
                count[tag] = count.get(tag, 0) + 1
                lines.append("XM%s_%d %s %s %s %s %s w=%gu l=%gu ng=%d" % (
                    tag, count[tag], *self.terminals(branch), MODEL[self.device],
                    self.width_um * fingers, self.length_um, fingers))
        return lines

    # --------------------------------------------------------------------------
    # Wiring plan
    # --------------------------------------------------------------------------

    def track_width(self, index):
        return width_for(BRANCH_MA * self.per_row(index) / self.branches[index])

    def levels(self, number):
        """Track nets of a row from its outer Activ edge; the pair's tracks
        change places in every second row."""
        order = list(range(len(self.branches)))
        pair = self.pair()
        if pair:
            rest = [index for index in order if index not in pair]
            order = (list(pair) if number % 2 == 0 else [pair[1], pair[0]]) + rest
        return [self.nets()[index] for index in order]

    def trunks(self):
        """Trunk nets left and right of the array, nearest first. REF needs
        none of its own, since its tracks join the gate strap."""
        pair = self.pair()
        nets = self.nets()
        paired = [nets[index] for index in pair] if pair else []
        left = paired[:1] + [self.gate]
        right = paired[1:] + [nets[index] for index in self.unpaired() if nets[index] != "REF"]
        return left, right

    def guarantees(self):
        nets = self.nets()
        tags = ["d"] + self.tags()
        pair = self.pair()
        left, right = self.trunks()
        return {
            "placement": "two-dimensional common centroid: each row is a left half, one centre unit and the left "
                         "half mirrored, and row R - 1 - r is the point image of row r; units abut on shared "
                         "sources, and rows stand back to back in pairs, the upper row mirrored",
            "reference_rows": [number for number in range(self.rows) if self.holds(number, 0)] if self.diode else [],
            "rows": [" ".join(tags[branch] for branch in units) for units in self.rows_of_units()],
            "slots_per_row": self.slots_per_row,
            "slot_fingers": self.least,
            "centroid_slots": {net: list(place) for net, place in self.centroids().items()},
            "units": dict(zip(nets, self.branches)),
            "unit_fingers": dict(zip(nets, self.unit_fingers)),
            "device_width_um": {net: round(count * fingers * self.width_um, 3)
                                for net, count, fingers in zip(nets, self.branches, self.unit_fingers)},
            "least_unit_fraction": round(self.least_unit_fraction(), 4),
            "matched_pair": [nets[index] for index in pair] if pair else [],
            "pair": "OUT1 and OUT2 exchange under the mirror about the vertical axis, in every row, and the "
                    "VSS ladder, rails and stubs are symmetric about it" if pair else "none",
            "dummies_per_end": self.dummies,
            "dummies": "%d slot%s at each row end%s, gate, drain and source on VSS" % (
                self.dummies, "s" if self.dummies > 1 else "",
                ", and the reference's slots at the centre of every row without it" if self.middle_reference else ""),
            "gate": "one line between the rows of each pair, all joined by the %s strap%s" % (
                self.gate, ", which also joins every REF drain track" if self.diode else ""),
            "tracks_um": {net: self.track_width(index) / 1000 for index, net in enumerate(nets)},
            "trunks": {"left": left, "right": right, "width_um": TRUNK_WIDTH / 1000},
            "rated_ma": dict({net: BRANCH_MA for net in nets}, VSS=VSS_MA),
            "current_density": "%g mA/um of Metal2 and Metal3, %g mA a via" % (METAL_MA_PER_UM, VIA_MA),
        }

    # --------------------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------------------

    def draw(self, cell_name, templates):
        units = {}
        for fingers in sorted(set(self.unit_fingers) | {self.least}):
            name = self.template(fingers)
            if name not in templates:
                raise MosArrayError("%s: template %s is missing; rebuild the templates" % (cell_name, name))
            units[fingers] = Unit(templates[name], fingers)
        slot = units[self.least]
        slot_pitch = self.least * slot.step
        nets = self.nets()
        width = int(round(self.ring_width_um * 1000))
        design = Design(name=cell_name, libname="flowquad")
        fine = tech.fine_grid()
        step = tech.MANUFACTURING_GRID
        rows = self.rows_of_units()
        pairs = self.rows // 2

        def shape(layer, *box):
            design.append(tech.rect(layer, *box))

        def vias(layer, *box):
            for item in via_array(layer, *box):
                design.append(item)

        # section of a row, from its outer Activ edge: tracks, then source stubs
        track_widths = {net: self.track_width(index) for index, net in enumerate(nets)}
        stack = sum(track_widths.values()) + TRACK_SPACE * (len(nets) - 1)
        finger_height = slot.activ_height
        stub_low = stack + TRACK_SPACE
        if finger_height - stub_low < SOURCE_LEAST:
            stub_low = finger_height - SOURCE_LEAST
        tracks_low = stub_low - TRACK_SPACE - stack
        outer = max(slot.oxide, -tracks_low)

        # pairs of rows back to back around their gate line, strips between pairs
        activ_low, strips = [], []
        y = RUNG_INSIDE + RUNG_CLEAR
        for pair in range(pairs):
            if pair:
                strips.append((y + STRIP_GAP, y + STRIP_GAP + STRIP_HEIGHT))
                y += 2 * STRIP_GAP + STRIP_HEIGHT
            low = y + outer
            activ_low += [low, low + finger_height + GATE_GAP]
            y = low + 2 * finger_height + GATE_GAP + outer
        array_top = y

        def inside(number, near, far):
            """y span of a band measured from the outer Activ edge of a row."""
            low = activ_low[number]
            if number % 2 == 0:
                return low + near, low + far
            return low + finger_height - far, low + finger_height - near

        def beyond(number, near, far):
            """y span of a band measured out from the Activ edge that faces the gate line."""
            low = activ_low[number]
            if number % 2 == 0:
                return low + finger_height + near, low + finger_height + far
            return low - far, low - near

        # units abutted on their sources, the upper row of a pair mirrored
        placed = []
        for number, row in enumerate(rows):
            for branch, start in zip(row, self.starts(row)):
                unit = units[self.least if branch == 0 else self.unit_fingers[branch - 1]]
                placed.append((number, branch, unit, start * slot_pitch))
        for index, (number, branch, unit, left) in enumerate(placed):
            x = left - unit.activ[0]
            if number % 2:
                y, transform = activ_low[number] + unit.activ[1] + unit.activ_height, "MX"
            else:
                y, transform = activ_low[number] - unit.activ[1], "R0"
            name = "D%d" % index if branch == 0 else "M%d" % index
            design.place(inst=unit.template.generate(name=name, transform=transform), grid=fine,
                         mn=[x // step, y // step])

        array_left = -slot.activ[0]
        array_right = self.slots_per_row * slot_pitch + slot.activ_width - self.least * slot.step + slot.margin
        ladder = (array_left - LADDER_GAP - LADDER_WIDTH, array_right + LADDER_GAP + LADDER_WIDTH)
        left_trunks, right_trunks = self.trunks()
        trunk_x = {}
        for side, names in ((-1, left_trunks), (1, right_trunks)):
            for order, net in enumerate(names):
                near = TRUNK_SPACE + order * (TRUNK_WIDTH + TRUNK_SPACE)
                if side < 0:
                    trunk_x[net] = (ladder[0] - near - TRUNK_WIDTH, ladder[0] - near)
                else:
                    trunk_x[net] = (ladder[1] + near, ladder[1] + near + TRUNK_WIDTH)
        sides = max(len(left_trunks), len(right_trunks))
        trunk_top = array_top + TRUNK_OVER + PORT_LENGTH
        ring = (ladder[0] - sides * (TRUNK_WIDTH + TRUNK_SPACE) - RING_CLEAR, 0,
                ladder[1] + sides * (TRUNK_WIDTH + TRUNK_SPACE) + RING_CLEAR, trunk_top + RING_CLEAR)

        # wiring of each unit
        reach = {}                  # (row, net) -> [least x, largest x] of its straps
        gate_reach = {}             # pair -> right end of its gate pads
        track_y = {}
        for number in range(self.rows):
            near = tracks_low
            for net in self.levels(number):
                track_y[number, net] = inside(number, near, near + track_widths[net])
                near += track_widths[net] + TRACK_SPACE

        for number, branch, unit, left in placed:
            low, high = activ_low[number], activ_low[number] + finger_height
            drain_net = self.terminals(branch)[0]
            stub = inside(number, stub_low, finger_height)
            source_vias = inside(number, max(stub_low, 0), finger_height)
            centres = unit.column_centres(left)
            for column, centre in enumerate(centres):
                strap = (centre - STRAP_WIDTH // 2, centre + STRAP_WIDTH // 2)
                if branch and column % 2:
                    track = track_y[number, drain_net]
                    shape("Metal1", strap[0], min(low, track[0]), strap[1], max(high, track[1]))
                    vias("Via1", strap[0], track[0], strap[1], track[1])
                    span = reach.setdefault((number, drain_net), [strap[0], strap[1]])
                    span[0], span[1] = min(span[0], strap[0]), max(span[1], strap[1])
                    continue
                # sources, and every column of a dummy, rise to the VSS rail
                shape("Metal1", strap[0], low, strap[1], high)
                vias("Via1", strap[0], source_vias[0], strap[1], source_vias[1])
                shape("Metal2", strap[0], stub[0], strap[1], stub[1])
                vias("Via2", strap[0], stub[0], strap[1], stub[1])
                if branch == 0 and column % 2:
                    riser = beyond(number, 0, PAD_TOP)
                    shape("Metal1", strap[0], riser[0], strap[1], riser[1])

            pair = number // 2
            for finger, (gate_left, gate_right) in enumerate(unit.gate_spans(left)):
                poly = beyond(number, 0, POLY_TOP)
                shape("GatPoly", gate_left, poly[0], gate_right, poly[1])
                contacts = (gate_right - gate_left - 2 * tech.CONTACT_IN_ACTIV + tech.CONTACT_SPACE) // (
                    tech.CONTACT_SIZE + tech.CONTACT_SPACE)
                row_of_contacts = beyond(number, CONTACT_LOW, CONTACT_LOW + tech.CONTACT_SIZE)
                for item in tech.square_array("Cont", gate_left, row_of_contacts[0], gate_right, row_of_contacts[1],
                                              tech.CONTACT_SIZE, tech.CONTACT_SPACE, tech.CONTACT_SPACE, contacts, 1):
                    design.append(item)
                pad = beyond(number, PAD_LOW, PAD_TOP)
                if branch == 0:
                    # a dummy's gate pad runs to its own drain column, which is on VSS,
                    # since its outer sources are shared with the neighbouring units
                    tie = centres[finger + 1 if finger % 2 == 0 else finger]
                    shape("Metal1", min(gate_left, tie - STRAP_WIDTH // 2), pad[0],
                          max(gate_right, tie + STRAP_WIDTH // 2), pad[1])
                else:
                    shape("Metal1", gate_left, pad[0], gate_right, pad[1])
                    via = beyond(number, *GATE_VIA)
                    vias("Via1", gate_left, via[0], gate_right, via[1])
                    gate_reach[pair] = max(gate_reach.get(pair, gate_right), gate_right)

        # thick oxide over each pair of rows and its gate contacts
        for pair in range(pairs):
            shape("ThickGateOx", array_left, activ_low[2 * pair] - slot.oxide, array_right,
                  activ_low[2 * pair + 1] + finger_height + slot.oxide)

        # drain tracks, gate lines and their trunks
        gate_x = trunk_x[self.gate]
        spans = {}
        for number in range(self.rows):
            for index, net in enumerate(nets):
                if not self.holds(number, index):
                    continue
                low, high = track_y[number, net]
                trunk = trunk_x[self.gate if net == "REF" else net]
                least, largest = reach[number, net]
                x0, x1 = (trunk[0], largest) if trunk[0] < least else (least, trunk[1])
                shape("Metal2", x0, low, x1, high)
                vias("Via2", trunk[0], low, trunk[1], high)
                spans.setdefault(trunk, []).append(low)
        for pair in range(pairs):
            line_low = activ_low[2 * pair] + finger_height + GATE_LINE_IN
            line_high = activ_low[2 * pair + 1] - GATE_LINE_IN
            shape("Metal2", gate_x[0], line_low, gate_reach[pair], line_high)
            vias("Via2", gate_x[0], line_low, gate_x[1], line_high)
            spans.setdefault(gate_x, []).append(line_low)

        for net, (x0, x1) in trunk_x.items():
            shape("Metal3", x0, min(spans[x0, x1]), x1, trunk_top)
            design.append(Pin(xy=np.array([[x0, trunk_top - PORT_LENGTH], [x1, trunk_top]]),
                              layer=["Metal3", "pin"], netname=net))

        # VSS: a rail over each pair's source stubs and gate line, a ladder on
        # both sides, and a rung over the ring's bottom side, all
        # mirror-symmetric about the array's centre
        rail_top = 0
        for pair in range(pairs):
            rail_top = activ_low[2 * pair + 1] + finger_height - stub_low
            shape("Metal3", ladder[0], activ_low[2 * pair] + stub_low, ladder[1], rail_top)
        for x0, x1 in ((ladder[0], ladder[0] + LADDER_WIDTH), (ladder[1] - LADDER_WIDTH, ladder[1])):
            shape("Metal3", x0, 0, x1, rail_top)
        shape("Metal3", ladder[0], -width, ladder[1], RUNG_INSIDE)
        vias("Via1", ladder[0], -width, ladder[1], 0)
        shape("Metal2", ladder[0], -width, ladder[1], 0)
        vias("Via2", ladder[0], -width, ladder[1], 0)
        design.append(Pin(xy=np.array([[ladder[0], 0], [ladder[1], RUNG_INSIDE]]), layer=["Metal3", "pin"], netname="VSS"))

        # ring, and a substrate strip between pairs, tied to the ring in Metal1
        for low, high in strips:
            x0, x1 = ring[0] + STRIP_END, ring[2] - STRIP_END
            shape("Activ", x0, low, x1, high)
            shape("pSD", x0 - tech.PSD_OVER_ACTIV, low - tech.PSD_OVER_ACTIV, x1 + tech.PSD_OVER_ACTIV,
                  high + tech.PSD_OVER_ACTIV)
            inset = tech.CONTACT_IN_ACTIV
            for item in _contacts(x0 + inset, low + inset, x1 - inset, high - inset):
                design.append(item)
            shape("Metal1", ring[0] - width, low, ring[2] + width, high)

        for item in ring_shapes(*ring, width, "ptap", "VSS", port=False):
            design.append(item)
        return design, [Ring("ring", "ptap", ring, width)]


class Unit:
    """Geometry of one unit template (nm), from its first source, gate and drain pins."""

    def __init__(self, template, fingers):
        self.template, self.fingers = template, fingers
        box = np.sort(template.bbox(), axis=0)
        pins = {name: np.sort(pin.xy, axis=0).astype(int) for name, pin in template.pins().items()}
        self.source, self.gate = pins["S"], pins["G"]
        # the PCell steps each further column and gate by the source-to-drain pitch
        self.step = int(pins["D"][0][0] - pins["S"][0][0])
        self.width = int(box[1][0] - box[0][0])
        self.activ = (int(self.source[0][0]) - tech.CONTACT_IN_ACTIV, int(self.source[0][1]))
        self.activ_width = fingers * self.step + int(self.source[1][0] - self.source[0][0]) + 2 * tech.CONTACT_IN_ACTIV
        self.activ_height = int(self.source[1][1] - self.source[0][1])
        self.margin = self.width - self.activ[0] - self.activ_width
        self.oxide = self.activ[1] - int(box[0][1])

    def column_centres(self, left):
        """x of every Metal1 column, source first, for a unit whose Activ starts at left."""
        centre = left - self.activ[0] + int(self.source[0][0] + self.source[1][0]) // 2
        return [centre + index * self.step for index in range(self.fingers + 1)]

    def gate_spans(self, left):
        shift = left - self.activ[0]
        return [(shift + int(self.gate[0][0]) + index * self.step, shift + int(self.gate[1][0]) + index * self.step)
                for index in range(self.fingers)]
