# ==============================================================================
# hv_mirror.py  Common-centroid sg13_hv NMOS or PMOS current mirror
# ==============================================================================
# Every branch is a set of single-finger devices of one size, all in one row
# and all drawn the same way round (source left). The left half of the row
# interleaves the branches and the right half mirrors it, with dummies at
# both ends. Branch 1 is the diode-connected reference.

from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from .. import params as check
from .. import tech
from .guard_ring import Ring, ring_shapes
from .resistor_array import _via_row

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

DEVICES = ("nmos", "pmos")
RAIL = {"nmos": "VSS", "pmos": "VDD"}
MODEL = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# nmosHV_minL, pmosHV_minL and the maxW, maxL of the kit's PCell defaults
LENGTH_UM = {"nmos": (0.45, 10.0), "pmos": (0.40, 10.0)}
WIDTH_UM = (0.3, 10.0)
BRANCH_COUNT = (2, 4)
FINGERS = (2, 16)

# ------------------------------------------------------------------------------
# Drawing values (nm)
# ------------------------------------------------------------------------------

DEVICE_SPACE = 600          # Activ to Activ between fingers
STRAP_WIDTH = 300           # Metal1 from a source or drain column to its track
TRACK_WIDTH = 800
TRACK_SPACE = 500
TRACK_CLEAR = 600           # Activ to the nearest track edge

# Gate contact stack, measured up from the top of Activ. The contact row sits
# 0.25 um above Activ (Cnt.e asks 0.14 um) so that its Metal1 pad clears the
# source and drain Metal1 by 0.2 um, since the pad and those columns are only
# 0.04 um apart in x.
POLY_TOP = 480
CONTACT_LOW = 250
PAD_LOW = 200
PAD_HIGH = 900
GATE_VIA = (550, 850)
GATE_LINE = (450, 950)

REF_STRAP_WIDTH = 800       # Metal3 from the gate line to the REF track
REF_STRAP_CLEAR = 1000      # row box to the strap
PORT_CLEAR = 1000           # strap to the port pins
PORT_LENGTH = 2000
RING_CLEAR = 1500           # ports, tracks and devices to the ring's inner edge


class MirrorError(RuntimeError):
    pass


def interleave(counts):
    """Group index of each place, every group placed where it lags its share most."""
    total = sum(counts)
    placed = [0] * len(counts)
    order = []
    for step in range(total):
        lag = [counts[index] * (step + 1) / total - placed[index] for index in range(len(counts))]
        chosen = max(range(len(counts)), key=lambda index: (lag[index], -index))
        placed[chosen] += 1
        order.append(chosen)
    return order


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class HvMirror:
    device: str
    branches: tuple
    width_um: float
    length_um: float
    dummies: int = 1
    ring_width_um: float = 1.0
    own_sources: tuple = ()

    kind = "hv_mirror"

    def __post_init__(self):
        check.choice(self.kind, "device", self.device, DEVICES)
        object.__setattr__(self, "branches", self._checked_branches())
        check.length_um(self.kind, "width_um", self.width_um, *WIDTH_UM)
        check.length_um(self.kind, "length_um", self.length_um, *LENGTH_UM[self.device])
        check.integer(self.kind, "dummies", self.dummies, 1, 2)
        check.length_um(self.kind, "ring_width_um", self.ring_width_um, 0.3, 10.0)
        object.__setattr__(self, "own_sources", self._checked_sources())

    def _checked_sources(self):
        if not isinstance(self.own_sources, (list, tuple)) or not all(isinstance(net, str) for net in self.own_sources):
            raise check.ParameterError(
                "%s: own_sources must be a list of branch names, got %r" % (self.kind, self.own_sources))
        unknown = [net for net in self.own_sources if net not in self.branch_nets()]
        if unknown:
            raise check.ParameterError("%s: own_sources names %s, which is not a branch (%s)"
                                       % (self.kind, ", ".join(unknown), ", ".join(self.branch_nets())))
        if len(set(self.own_sources)) != len(self.own_sources):
            raise check.ParameterError("%s: own_sources names a branch twice" % self.kind)
        return tuple(net for net in self.branch_nets() if net in self.own_sources)

    def _checked_branches(self):
        if not isinstance(self.branches, (list, tuple)):
            raise check.ParameterError(
                "%s: branches must be a list of finger counts, one for each branch, got %r" % (self.kind, self.branches)
            )
        if not BRANCH_COUNT[0] <= len(self.branches) <= BRANCH_COUNT[1]:
            raise check.ParameterError(
                "%s: branches must list from %d to %d branches, got %d"
                % (self.kind, BRANCH_COUNT[0], BRANCH_COUNT[1], len(self.branches))
            )
        counts = []
        for index, value in enumerate(self.branches):
            name = "branches[%d]" % index
            # LVS merges the fingers of a branch and compares sizes within 1 %,
            # so a dropped finger is caught only while every finger is over 2 %
            # of its branch. The cap of 16 fingers keeps each at 6.25 % or more.
            counts.append(check.integer(self.kind, name, value, *FINGERS))
            if value % 2:
                raise check.ParameterError(
                    "%s: %s must be even, so that each half of the row holds half of the branch, got %d"
                    % (self.kind, name, value)
                )
        return tuple(counts)

    @property
    def template(self):
        return "hv_%s_w%d_l%d" % (self.device, round(self.width_um * 1000), round(self.length_um * 1000))

    def finger(self):
        return (self.device, self.width_um, self.length_um)

    @property
    def rail(self):
        return RAIL[self.device]

    def branch_nets(self):
        return ["REF"] + ["OUT%d" % index for index in range(1, len(self.branches))]

    def source_nets(self):
        """Ports of the branches whose sources leave on their own track."""
        return ["S" + net for net in self.own_sources]

    def ports(self):
        # the PMOS cell also brings out the substrate ring around its well
        rails = [self.rail] if self.device == "nmos" else ["VDD", "VSS"]
        return self.branch_nets() + self.source_nets() + rails

    def leg_groups(self):
        return []

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------

    def pattern(self):
        """Branch number (1 up) of each finger slot, left to right.

        The left half takes half of every branch, each placed where it has
        fallen furthest behind its share, so the branches interleave.
        """
        half = [index + 1 for index in interleave([count // 2 for count in self.branches])]
        return half + half[::-1]

    def row(self):
        """Every slot of the row, with 0 for a dummy."""
        return [0] * self.dummies + self.pattern() + [0] * self.dummies

    def slots(self):
        """{branch: [slot, ...]} in row slots, left to right."""
        slots = {index: [] for index in range(1, len(self.branches) + 1)}
        for slot, owner in enumerate(self.row()):
            if owner:
                slots[owner].append(slot)
        return slots

    def terminals(self, owner):
        """(drain, gate, source, bulk) of a finger of a branch, 0 for a dummy."""
        rail = self.rail
        if owner == 0:
            return rail, rail, rail, rail
        net = self.branch_nets()[owner - 1]
        source = "S" + net if net in self.own_sources else rail
        return net, "REF", source, rail

    def netlist(self):
        size = "w=%gu l=%gu ng=1" % (self.width_um, self.length_um)
        model = MODEL[self.device]
        count = {}
        lines = []
        for owner in self.row():
            tag = "D" if owner == 0 else ("R" if owner == 1 else str(owner - 1))
            count[tag] = count.get(tag, 0) + 1
            drain, gate, source, bulk = self.terminals(owner)
            lines.append("XM%s_%d %s %s %s %s %s %s" % (tag, count[tag], drain, gate, source, bulk, model, size))
        return lines

    def least_finger_fraction(self):
        return 1 / max(self.branches)

    def guarantees(self):
        row = self.row()
        letters = ["d" if owner == 0 else ("R" if owner == 1 else str(owner - 1)) for owner in row]
        nets = self.branch_nets()
        return {
            "placement": "common centroid, left half mirrored into the right half, every finger source left",
            "row": " ".join(letters),
            "row_centre_slot": (len(row) - 1) / 2,
            "centroid_slot": {nets[branch - 1]: float(np.mean(slots)) for branch, slots in sorted(self.slots().items())},
            "fingers": {nets[index]: count for index, count in enumerate(self.branches)},
            "ratio": ":".join("%g" % (count / self.branches[0]) for count in self.branches),
            "dummies_per_end": self.dummies,
            "dummies": "gate, drain and source tied to %s, so every dummy is off" % self.rail,
            "least_finger_fraction": round(self.least_finger_fraction(), 4),
            "gate": "one line for all branches, strapped to the REF drain",
            "own_sources": {net: "S" + net for net in self.own_sources},
        }

    # --------------------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------------------

    def draw(self, cell_name, templates):
        if self.template not in templates:
            raise MirrorError("%s: template %s is missing; rebuild the templates" % (cell_name, self.template))
        finger = templates[self.template]
        box = np.sort(finger.bbox(), axis=0)
        height = int(box[1][1] - box[0][1])
        pins = {name: np.sort(pin.xy, axis=0).astype(int) for name, pin in finger.pins().items()}
        source, drain, gate = pins["S"], pins["D"], pins["G"]

        # the PCell's source and drain pins run the full Activ height, Cnt.c in from its ends
        activ_left, activ_right = int(source[0][0]) - tech.CONTACT_IN_ACTIV, int(drain[1][0]) + tech.CONTACT_IN_ACTIV
        activ_bottom, activ_top = int(source[0][1]), int(source[1][1])
        pitch = activ_right - activ_left + DEVICE_SPACE
        row = self.row()
        rail = self.rail
        nets = self.branch_nets()

        design = Design(name=cell_name, libname="flowquad")
        grid = tech.placement_grid(cell_name + "_fingers", pitch, height + 1)
        for slot, owner in enumerate(row):
            name = "D%d" % slot if owner == 0 else "M%d" % slot
            design.place(inst=finger.generate(name=name), grid=grid, mn=[slot, 0])

        def column(slot, pin):
            """x span of the Metal1 strap over a source or drain column."""
            low, high = pins[pin][0][0], pins[pin][1][0]
            centre = slot * pitch + (low + high) // 2
            return centre - STRAP_WIDTH // 2, centre + STRAP_WIDTH // 2

        def gate_span(slot):
            return slot * pitch + int(gate[0][0]), slot * pitch + int(gate[1][0])

        # tracks below the row: the source rail nearest, so that the source
        # wiring of every finger is short and alike, then any own source
        # track, then one per branch
        track_nets = [rail] + self.source_nets() + nets
        track_y = {}
        for level, net in enumerate(track_nets):
            upper = activ_bottom - TRACK_CLEAR - level * (TRACK_WIDTH + TRACK_SPACE)
            track_y[net] = (upper - TRACK_WIDTH, upper)

        row_right = (len(row) - 1) * pitch + activ_right
        strap_right = int(box[0][0]) - REF_STRAP_CLEAR
        strap_left = strap_right - REF_STRAP_WIDTH
        port_left = strap_left - PORT_CLEAR - PORT_LENGTH
        top = activ_top

        # fingers: source and drain straps, gate contact and pad
        active = []
        for slot, owner in enumerate(row):
            drain_net, _, source_net, _ = self.terminals(owner)
            for pin, net in (("S", source_net), ("D", drain_net)):
                left, right = column(slot, pin)
                low, high = track_y[net]
                # a dummy's source strap runs on up into its gate pad
                reach = top + PAD_HIGH if owner == 0 and pin == "S" else top
                design.append(tech.rect("Metal1", left, low, right, reach))
                for shape in _via_row("Via1", left, low, right, high):
                    design.append(shape)

            gate_left, gate_right = gate_span(slot)
            design.append(tech.rect("GatPoly", gate_left, top, gate_right, top + POLY_TOP))
            contacts = (gate_right - gate_left - 2 * tech.CONTACT_IN_ACTIV + tech.CONTACT_SPACE) // (
                tech.CONTACT_SIZE + tech.CONTACT_SPACE)
            for shape in tech.square_array(
                "Cont", gate_left, top + CONTACT_LOW, gate_right, top + CONTACT_LOW + tech.CONTACT_SIZE,
                tech.CONTACT_SIZE, tech.CONTACT_SPACE, tech.CONTACT_SPACE, contacts, 1,
            ):
                design.append(shape)
            if owner == 0:
                design.append(tech.rect("Metal1", column(slot, "S")[0], top + PAD_LOW, gate_right, top + PAD_HIGH))
            else:
                design.append(tech.rect("Metal1", gate_left, top + PAD_LOW, gate_right, top + PAD_HIGH))
                for shape in _via_row("Via1", gate_left, top + GATE_VIA[0], gate_right, top + GATE_VIA[1]):
                    design.append(shape)
                active.append(gate_right)

        # gate line, strapped in Metal3 to the REF track at the left end
        gate_low, gate_high = top + GATE_LINE[0], top + GATE_LINE[1]
        design.append(tech.rect("Metal2", strap_left, gate_low, max(active), gate_high))
        ref_low, ref_high = track_y["REF"]
        design.append(tech.rect("Metal3", strap_left, ref_low, strap_right, gate_high))
        for low, high in ((gate_low, gate_high), (ref_low, ref_high)):
            for shape in _via_row("Via2", strap_left, low, strap_right, high):
                design.append(shape)

        # one thick-oxide region over all fingers and gate contacts, and for
        # PMOS one pSD over the same, so that no implant edge falls between fingers
        region = (int(box[0][0]), int(box[0][1]), (len(row) - 1) * pitch + int(box[1][0]), int(box[1][1]))
        if region[3] < top + POLY_TOP:
            raise MirrorError("%s: the gate contacts stand above the PCell's thick oxide" % cell_name)
        design.append(tech.rect("ThickGateOx", *region))
        if self.device == "pmos":
            design.append(tech.rect("pSD", *region))

        # ring box, then the rail track across both ring sides
        low_x = port_left - RING_CLEAR
        high_x = region[2] + RING_CLEAR
        low_y = min(low for low, _ in track_y.values()) - RING_CLEAR
        high_y = max(gate_high, region[3]) + RING_CLEAR
        width = int(round(self.ring_width_um * 1000))

        for net in nets + self.source_nets():
            low, high = track_y[net]
            design.append(tech.rect("Metal2", port_left, low, row_right, high))
            design.append(Pin(xy=np.array([[port_left, low], [port_left + PORT_LENGTH, high]]),
                              layer=["Metal2", "pin"], netname=net))
        low, high = track_y[rail]
        design.append(tech.rect("Metal2", low_x - width, low, high_x + width, high))
        for left, right in ((low_x - width, low_x), (high_x, high_x + width)):
            for shape in _via_row("Via1", left, low, right, high):
                design.append(shape)

        tap = "ptap" if self.device == "nmos" else "ntap"
        for shape in ring_shapes(low_x, low_y, high_x, high_y, width, tap, rail):
            design.append(shape)
        rings = [Ring("ring", tap, (low_x, low_y, high_x, high_y), width)]

        if self.device == "pmos":
            design.append(tech.rect("NWell", low_x, low_y, high_x, high_y))
            # A ptap ring on VSS closes around the well. A source or drain
            # forward-biased into the well injects holes into the substrate
            # through the parasitic vertical pnp, and this ring takes them
            # before they can lift the substrate under a neighbour's n+.
            grow = width + tech.NWELL_OVER_ACTIV + RING_CLEAR
            outer = (low_x - grow, low_y - grow, high_x + grow, high_y + grow)
            for shape in ring_shapes(*outer, width, "ptap", "VSS"):
                design.append(shape)
            rings.append(Ring("outer_ring", "ptap", outer, width))

        return design, rings
