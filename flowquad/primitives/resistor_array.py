# ==============================================================================
# resistor_array.py  Common-centroid rppd and rsil arrays with dummies
# ==============================================================================
# Every resistor is a series chain of equal straight strips. The strips of
# all resistors share one row, the right half the mirror image of the left,
# with dummy strips at both ends tied to the ring. Port A of every resistor
# leaves at the left edge and port B at the right, and the chain runs left to
# right, so each leg carries the same length of Metal3 track. Every track runs
# in its own channel between two VSS shields, and the tracks that overlap are
# nested with the shortest nearest the strips, so no tap passes under a track.

import itertools
import re
from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from .. import params as check
from .. import tech
from .guard_ring import Ring, ring_shapes

# ------------------------------------------------------------------------------
# Drawing values (nm)
# ------------------------------------------------------------------------------

# Body to body. The kit's pSD, SalBlock and EXTBlock stand 0.18 um to 0.2 um
# beyond each body, so a space under 0.82 um brings pSD.b, Sal.b and EXTB.b
# into play.
STRIP_SPACE = 1000
TRACK_WIDTH = 1000
TRACK_END_SPACE = 500       # two tracks on one height, end to end
TRACK_CLEAR = 300           # strip box to the inner shield
SHIELD_WIDTH = 400
SHIELD_SPACE = 300          # track to shield
GAP_SHIELD_WIDTH = 300      # Metal2, between the taps of neighbouring strips
LEVEL_PITCH = TRACK_WIDTH + SHIELD_WIDTH + 2 * SHIELD_SPACE
PAD_HEIGHT = 500            # Metal2 pad on the ring, tall enough for M2.d on a 0.3 um ring
PORT_LENGTH = 2000
RING_CLEAR = 1500           # ports and strips to the ring's inner edge
SHIELD_RING_CLEAR = 500     # outer shield to the ring's inner edge


class ArrayError(RuntimeError):
    pass


@dataclass(frozen=True)
class Interval:
    net: str
    side: str
    left: int
    right: int
    slots: tuple
    taps: tuple             # (x0, x1) of the head at each slot


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ResistorArray:
    resistors: int
    segments: int
    width_um: float
    length_um: float
    dummies: int = 1
    ring_width_um: float = 1.0

    kind = "resistor_array"
    device = ""

    def __post_init__(self):
        check.integer(self.kind, "resistors", self.resistors, 2, 4)
        check.integer(self.kind, "segments", self.segments, 2, 8)
        if self.segments % 2:
            raise check.ParameterError(
                "%s: segments must be even, so that both ports of a resistor sit below the row, got %d"
                % (self.kind, self.segments)
            )
        check.length_um(self.kind, "width_um", self.width_um, 0.5, 10.0)
        check.length_um(self.kind, "length_um", self.length_um, 0.5, 50.0)
        check.integer(self.kind, "dummies", self.dummies, 1, 2)
        check.length_um(self.kind, "ring_width_um", self.ring_width_um, 0.3, 10.0)

    @property
    def template(self):
        return "%s_w%d_l%d" % (self.device, round(self.width_um * 1000), round(self.length_um * 1000))

    def strip(self):
        return (self.device, self.width_um, self.length_um)

    def ports(self):
        ports = []
        for index in range(1, self.resistors + 1):
            ports += ["A%d" % index, "B%d" % index]
        return ports + ["VSS"]

    # --------------------------------------------------------------------------
    # Placement: the left half cycles through the resistors, turning at each
    # pass, and the right half mirrors it
    # --------------------------------------------------------------------------

    def pattern(self):
        """Resistor number (1 up) of each active slot, left to right."""
        half = []
        for turn in range(self.segments // 2):
            order = list(range(1, self.resistors + 1))
            half += order if turn % 2 == 0 else order[::-1]
        return half + half[::-1]

    def row(self):
        """Every slot of the row, with 0 for a dummy."""
        return [0] * self.dummies + self.pattern() + [0] * self.dummies

    def chains(self):
        """{resistor: [slot of segment 1, 2, ...]} in row slots, left to right."""
        chains = {index: [] for index in range(1, self.resistors + 1)}
        for slot, owner in enumerate(self.row()):
            if owner:
                chains[owner].append(slot)
        return chains

    def segment_nets(self, resistor, segment):
        """(lower head net, upper head net) of one segment, counted from 1.

        Odd segments are entered at the lower head and even ones at the
        upper head, so the chain ends at a lower head again.
        """
        def node(step):
            if step == 0:
                return "A%d" % resistor
            if step == self.segments:
                return "B%d" % resistor
            return "R%d_%d" % (resistor, step)

        entry, exit = node(segment - 1), node(segment)
        return (entry, exit) if segment % 2 else (exit, entry)

    def netlist(self):
        lines = []
        size = "w=%gu l=%gu b=0" % (self.width_um, self.length_um)
        for resistor in range(1, self.resistors + 1):
            for segment in range(1, self.segments + 1):
                lower, upper = self.segment_nets(resistor, segment)
                lines.append("XR%d_%d %s %s VSS %s %s" % (resistor, segment, lower, upper, self.device, size))
        return lines

    def leg_groups(self):
        legs = {"R%d" % index: ["A%d" % index, "B%d" % index] for index in range(1, self.resistors + 1)}
        return [{"group": "resistors", "legs": legs}]

    def guarantees(self):
        levels = self.abstract_levels()
        letters = "".join("D" if owner == 0 else "ABCD"[owner - 1] for owner in self.row())
        return {
            "placement": "common centroid, left half mirrored into the right half",
            "row": " ".join(letters),
            "centroid_slot": {
                "R%d" % resistor: float(np.mean(slots)) for resistor, slots in sorted(self.chains().items())
            },
            "dummies_per_edge": self.dummies,
            "dummies": "both heads tied to the ring (VSS)",
            "segments_per_resistor": self.segments,
            "legs": "port A at the left edge and port B at the right of every resistor, chain left to right, "
                    "so each leg has the same Metal3 track length, the same head and via count and the same "
                    "sum of tap levels",
            "shields": "each Metal3 track runs between two VSS shields in Metal3 and each Metal2 tap between "
                       "two VSS shields in Metal2",
            "nesting": "overlapping tracks are nested with the shortest nearest the strips, so no tap passes "
                       "under another track",
            "levels_per_side": {side: 1 + max(value for item, value in levels.items() if item.side == side)
                                for side in ("lower", "upper")},
            "tap_levels": {"R%d" % resistor: total for resistor, total in sorted(self.tap_levels(levels).items())},
        }

    def abstract_levels(self):
        """Track levels on a row of unit strips; they depend on the order alone."""
        pitch = 2 * TRACK_END_SPACE
        intervals = self.tracks(lambda slot, side: (slot * pitch, 0, slot * pitch + pitch // 2, 1),
                                -pitch, len(self.row()) * pitch)
        return nest_tracks(intervals)

    def tap_levels(self, levels=None):
        """{resistor: sum over its taps of the level each reaches}."""
        totals = {}
        for item, level in (levels or self.abstract_levels()).items():
            owner = int(re.match(r"[ABR](\d+)", item.net).group(1))
            totals[owner] = totals.get(owner, 0) + level * len(item.slots)
        return totals

    def tracks(self, head, port_left, port_right):
        """Horizontal span of every track, from head(slot, side) boxes.

        Each resistor's chain runs left to right from port A to port B, so
        the spans of one resistor add up to the same length for all.
        """
        intervals = []
        for resistor, slots in self.chains().items():
            first, last = slots[0], slots[-1]
            start, end = head(first, "lower"), head(last, "lower")
            intervals.append(
                Interval("A%d" % resistor, "lower", port_left, start[2], (first,), ((start[0], start[2]),))
            )
            intervals.append(Interval("B%d" % resistor, "lower", end[0], port_right, (last,), ((end[0], end[2]),)))
            for step in range(1, self.segments):
                side = "upper" if step % 2 else "lower"
                left, right = head(slots[step - 1], side), head(slots[step], side)
                intervals.append(Interval(
                    "R%d_%d" % (resistor, step), side, left[0], right[2], (slots[step - 1], slots[step]),
                    ((left[0], left[2]), (right[0], right[2])),
                ))
        return intervals

    # --------------------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------------------

    def draw(self, cell_name, templates):
        if self.template not in templates:
            raise ArrayError("%s: template %s is missing; rebuild the templates" % (cell_name, self.template))
        strip = templates[self.template]
        box = np.sort(strip.bbox(), axis=0)
        strip_width, strip_height = int(box[1][0] - box[0][0]), int(box[1][1] - box[0][1])
        pins = {name: np.sort(pin.xy, axis=0) for name, pin in strip.pins().items()}
        heads = {"lower": pins["PLUS"], "upper": pins["MINUS"]}
        pitch = int(round(self.width_um * 1000)) + STRIP_SPACE
        row = self.row()

        design = Design(name=cell_name, libname="flowquad")
        grid = tech.placement_grid(cell_name + "_strips", pitch, strip_height + 1)
        for slot, owner in enumerate(row):
            name = "D%d" % slot if owner == 0 else "S%d" % slot
            design.place(inst=strip.generate(name=name), grid=grid, mn=[slot, 0])

        def head(slot, side):
            (x0, y0), (x1, y1) = heads[side]
            return slot * pitch + int(x0), int(y0), slot * pitch + int(x1), int(y1)

        row_right = (len(row) - 1) * pitch + strip_width
        port_left, port_right = -PORT_LENGTH, row_right + PORT_LENGTH

        # tracks, each with its taps and vias
        intervals = self.tracks(head, port_left, port_right)
        levels = nest_tracks(intervals)
        depth = {side: 1 + max(levels[item] for item in intervals if item.side == side) for side in ("lower", "upper")}

        def height(side, distance):
            return -distance if side == "lower" else strip_height + distance

        track_y = {}
        for item in intervals:
            distance = TRACK_CLEAR + SHIELD_WIDTH + SHIELD_SPACE + TRACK_WIDTH // 2 + levels[item] * LEVEL_PITCH
            track_y[item] = height(item.side, distance)

        for item in intervals:
            y = track_y[item]
            design.append(tech.rect("Metal3", item.left, y - TRACK_WIDTH // 2, item.right, y + TRACK_WIDTH // 2))
            for slot in item.slots:
                x0, y0, x1, y1 = head(slot, item.side)
                for shape in _via_row("Via1", x0, y0, x1, y1):
                    design.append(shape)
                if item.side == "lower":
                    tap = (x0, y - TRACK_WIDTH // 2, x1, y1)
                else:
                    tap = (x0, y0, x1, y + TRACK_WIDTH // 2)
                design.append(tech.rect("Metal2", *tap))
                for shape in _via_row("Via2", x0, y - TRACK_WIDTH // 2, x1, y + TRACK_WIDTH // 2):
                    design.append(shape)
            if item.net.startswith(("A", "B")):
                left = port_left if item.net.startswith("A") else port_right - PORT_LENGTH
                design.append(
                    Pin(
                        xy=np.array([[left, y - TRACK_WIDTH // 2], [left + PORT_LENGTH, y + TRACK_WIDTH // 2]]),
                        layer=["Metal3", "pin"],
                        netname=item.net,
                    )
                )

        # Metal3 shields, one inside the first level and one outside each level
        shields = {}
        for side in ("lower", "upper"):
            shields[side] = []
            for index in range(depth[side] + 1):
                inner = height(side, TRACK_CLEAR + index * LEVEL_PITCH)
                outer = height(side, TRACK_CLEAR + index * LEVEL_PITCH + SHIELD_WIDTH)
                shields[side].append((min(inner, outer), max(inner, outer)))

        # ring around ports, shields and strips
        low_y = shields["lower"][-1][0] - SHIELD_RING_CLEAR
        high_y = shields["upper"][-1][1] + SHIELD_RING_CLEAR
        low_x, high_x = port_left - RING_CLEAR, port_right + RING_CLEAR
        width = int(round(self.ring_width_um * 1000))
        for shape in ring_shapes(low_x, low_y, high_x, high_y, width, "ptap", "VSS"):
            design.append(shape)

        # shields run over both ring sides and land on them through Metal2
        for bottom, top in shields["lower"] + shields["upper"]:
            design.append(tech.rect("Metal3", low_x - width, bottom, high_x + width, top))
            pad = ((bottom + top) // 2 - PAD_HEIGHT // 2, (bottom + top) // 2 + PAD_HEIGHT // 2)
            for x0, x1 in ((low_x - width, low_x), (high_x, high_x + width)):
                design.append(tech.rect("Metal2", x0, pad[0], x1, pad[1]))
                for shape in _via_row("Via1", x0, pad[0], x1, pad[1]) + _via_row("Via2", x0, bottom, x1, top):
                    design.append(shape)

        # Metal2 shields between neighbouring strips, tied to every Metal3 shield
        for slot in range(len(row) - 1):
            for side in ("lower", "upper"):
                left, right = head(slot, side), head(slot + 1, side)
                centre = (left[2] + right[0]) // 2
                centre -= centre % tech.MANUFACTURING_GRID
                if side == "lower":
                    span = (shields[side][-1][0], left[3])
                else:
                    span = (left[1], shields[side][-1][1])
                design.append(tech.rect("Metal2", centre - GAP_SHIELD_WIDTH // 2, span[0],
                                        centre + GAP_SHIELD_WIDTH // 2, span[1]))
                for bottom, top in shields[side]:
                    middle = (bottom + top) // 2 - tech.VIA_SIZE // 2
                    middle -= middle % tech.MANUFACTURING_GRID
                    design.append(tech.rect("Via2", centre - tech.VIA_SIZE // 2, middle,
                                            centre + tech.VIA_SIZE // 2, middle + tech.VIA_SIZE))

        # dummy heads strapped to the ring sides in Metal1
        for side in ("lower", "upper"):
            inner_left = head(self.dummies - 1, side)
            inner_right = head(len(row) - self.dummies, side)
            design.append(tech.rect("Metal1", low_x, inner_left[1], inner_left[2], inner_left[3]))
            design.append(tech.rect("Metal1", inner_right[0], inner_right[1], high_x, inner_right[3]))

        return design, [Ring("ring", "ptap", (low_x, low_y, high_x, high_y), width)]


@dataclass(frozen=True)
class RppdArray(ResistorArray):
    kind = "rppd_array"
    device = "rppd"


@dataclass(frozen=True)
class RsilArray(ResistorArray):
    kind = "rsil_array"
    device = "rsil"


# ------------------------------------------------------------------------------
# Track levels and vias
# ------------------------------------------------------------------------------

def nest_tracks(intervals):
    """Level of each interval on its side: how many intervals it encloses.

    The spans that overlap on one side are nested, so the shortest sits next
    to the strips and each longer one a level further out, and no tap passes
    under a track. Raises ArrayError where two spans overlap without nesting.
    """
    levels = {}
    for side in ("lower", "upper"):
        items = [item for item in intervals if item.side == side]
        for item in items:
            levels[item] = sum(
                1 for other in items if other is not item and item.left <= other.left and other.right <= item.right
            )
        for first, second in itertools.combinations(items, 2):
            if levels[first] == levels[second]:
                if first.right + TRACK_END_SPACE > second.left and second.right + TRACK_END_SPACE > first.left:
                    raise ArrayError("tracks %s and %s share a level and overlap" % (first.net, second.net))
                continue
            inner, outer = sorted((first, second), key=lambda item: levels[item])
            for x0, x1 in outer.taps:
                if x0 < inner.right and inner.left < x1:
                    raise ArrayError("the tap of %s passes under the track of %s" % (outer.net, inner.net))
    return levels


def _via_row(layer, x0, y0, x1, y1):
    """Vias centred in a box, VIA_END inside it on every side."""
    size, space = tech.VIA_SIZE, tech.VIA_SPACE
    inner_x, inner_y = (x1 - x0) - 2 * tech.VIA_END, (y1 - y0) - 2 * tech.VIA_END
    columns = max(0, (inner_x + space) // (size + space))
    rows = max(0, (inner_y + space) // (size + space))
    if columns < 1 or rows < 1:
        # a head too small for a via with endcaps on every side
        inner_y = (y1 - y0) - 20
        rows = 1 if inner_y >= size else 0
    if columns < 1 or rows < 1:
        raise ArrayError("no %s fits in the box %d x %d nm" % (layer, x1 - x0, y1 - y0))
    if columns > 3 and rows > 3:
        raise ArrayError("a %s array over 3 x 3 needs the wider array space" % layer)
    return tech.square_array(layer, x0, y0, x1, y1, size, space, space, columns, rows)
