# ==============================================================================
# mixer_bias.py  Bias block: reference, start-up and replica
# ==============================================================================

import re
from dataclasses import dataclass, field

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin, Text

from .. import params as check
from .. import tech
from .guard_ring import Passage, Ring, implant_box, ring_shapes
from .hbt_row import PIN_PATCH, PIN_VIAS, tap_points
from .hv_mirror import CONTACT_LOW, GATE_VIA, PAD_HIGH, PAD_LOW, POLY_TOP, HvMirror
from .resistor_array import _via_row

CELL_NAME = re.compile(r"^[a-z][a-z0-9_]{0,47}$")
PORTS = ["vcc", "gnd", "vbn", "locm", "rfcm"]
LABELS = {"p1": "A", "x": "B"}     # inner net: channel of its label, A upper, B lower
SENSE = "RSU"                      # n1 and su are labelled on this resistor's heads

# ------------------------------------------------------------------------------
# Loose devices: (name, kind, w, l, drain, gate, source, flipped)
# ------------------------------------------------------------------------------

STARTUP = [
    ("MPU", "pmos", 0.3, 10.0, "x", "gnd", "vcc", False),
    ("MSN", "nmos", 4.0, 1.0, "x", "n1", "gnd", False),
    ("MSU", "nmos", 1.0, 1.0, "p1", "x", "su", True),
]
# (name, w, l, first head, second head): PLUS is the lower head of the PCell
RESISTORS = [
    ("RS", 1.0, 32.0, "s1", "gnd"),
    ("RSU", 1.0, 20.0, "su", "n1"),
    ("RLO", 6.0, 22.0, "vcc", "locm"),
]
QD_NX = 4

# mirror ports to block nets
PMOS_NETS = {"REF": "p1", "OUT1": "n1", "OUT2": "vbn", "VDD": "vcc", "VSS": "gnd"}
NMOS_NETS = {"REF": "n1", "OUT1": "p1", "SOUT1": "s1", "VSS": "gnd"}
REPLICA_NETS = {"G": "vbn", "OUT1": "rfcm", "VSS": "gnd"}

# ------------------------------------------------------------------------------
# Drawing values (nm)
# ------------------------------------------------------------------------------

WIRE = 400                  # Metal3 from a loose device's pad to its bus
TRACK_TAP = 800             # Metal3 from a mirror track
TAP_PITCH = 2000            # between the taps on one mirror's tracks
BUS_WIDTH = 400             # Metal4
BUS_PITCH = 800
BUS_END = 600               # bus past its outermost wire
CHANNEL_CLEAR = 600         # implant or device box to the nearest bus edge
PART_GAP = 2000             # between parts of a row
STRAP_WIDTH = 300           # Metal1 over a source or drain column
PAD = (800, 1400)           # source and drain pad, below the Activ edge
PAD_WIDTH = 400
WELL_CLEAR = 800            # pads and device box to an MPU ring's inner edge
RING_CLEAR = 1000           # parts and channels to the block ring's inner edge
TIE = 1000                  # Metal1 from an inner ring to the block ring
PORT_LENGTH = 2000


class BiasError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class MixerBias:
    pmos_mirror: str
    nmos_mirror: str
    replica: str = ""
    ring_width_um: float = 1.0

    kind = "mixer_bias"

    def __post_init__(self):
        for name in ("pmos_mirror", "nmos_mirror", "replica"):
            value = getattr(self, name)
            if not isinstance(value, str) or not (CELL_NAME.match(value) or (name == "replica" and not value)):
                raise check.ParameterError("%s: %s must be a cell name of the table, got %r" % (self.kind, name, value))
        check.length_um(self.kind, "ring_width_um", self.ring_width_um, 0.3, 10.0)

    def cells(self):
        names = {"pmos_mirror": self.pmos_mirror, "nmos_mirror": self.nmos_mirror}
        if self.replica:
            names["replica"] = self.replica
        return names

    def ports(self):
        return list(PORTS)

    def fingers(self):
        return [(kind, w, l) for _, kind, w, l, *_ in STARTUP]

    def strips(self):
        return [("rppd", w, l) for _, w, l, _, _ in RESISTORS]

    def nx_values(self):
        return [QD_NX]


# ------------------------------------------------------------------------------
# Geometry (nm)
# ------------------------------------------------------------------------------

def box_of(xy):
    corners = np.sort(np.asarray(xy), axis=0)
    return (int(corners[0][0]), int(corners[0][1]), int(corners[1][0]), int(corners[1][1]))


def moved(box, dx, dy, flip=False):
    x0, y0, x1, y1 = box
    if flip:
        y0, y1 = -y1, -y0
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def union(boxes):
    boxes = list(boxes)
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def snap(value):
    return value - value % tech.MANUFACTURING_GRID


def overlap(first, second, space=0):
    return (first[0] < second[2] + space and second[0] < first[2] + space
            and first[1] < second[3] + space and second[1] < first[3] + space)


@dataclass
class Terminal:
    """A Metal3 pad from which a wire runs up or down to its net's bus."""

    net: str
    pad: tuple
    width: int
    up: bool


@dataclass
class Part:
    """Shapes of one placed piece of the block, in block coordinates."""

    name: str
    rects: list = field(default_factory=list)          # (layer, box)
    instances: list = field(default_factory=list)      # (libname, cellname, x, y, transform)
    rings: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    extent: tuple = None                               # box that other parts keep clear of
    named: dict = field(default_factory=dict)          # Metal3 box of a part's own port trunk: its net

    def add(self, layer, box):
        self.rects.append((layer, tuple(int(value) for value in box)))

    def stack(self, box, lowest, highest):
        """Via rows and landing metal in one box, from one metal up to another."""
        metals = ["Metal1", "Metal2", "Metal3", "Metal4"]
        cuts = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}
        low, high = metals.index(lowest), metals.index(highest)
        for level in range(low, high):
            for shape in _via_row(cuts[metals[level]], *box):
                self.add(cuts[metals[level]], box_of(shape.xy))
            self.add(metals[level + 1], box)

    def placed(self, dx, dy, flip=False):
        part = Part(self.name)
        part.rects = [(layer, moved(box, dx, dy, flip)) for layer, box in self.rects]
        for libname, cellname, x, y, transform in self.instances:
            if flip:
                mirrored = {"R0": "MX", "MX": "R0"}
                if transform not in mirrored:
                    raise BiasError("%s: cannot mirror an instance drawn %s" % (self.name, transform))
                transform, y = mirrored[transform], -y
            part.instances.append((libname, cellname, x + dx, y + dy, transform))
        part.rings = [Ring(ring.name, ring.tap, moved(ring.inner, dx, dy, flip), ring.width) for ring in self.rings]
        part.terminals = [Terminal(item.net, moved(item.pad, dx, dy, flip), item.width, item.up != flip)
                          for item in self.terminals]
        part.extent = moved(self.extent, dx, dy, flip)
        part.named = {moved(box, dx, dy, flip): net for box, net in self.named.items()}
        return part


# ------------------------------------------------------------------------------
# Mirrors and the replica: a primitive's drawing with its tracks tapped
# ------------------------------------------------------------------------------

def sub_part(name, item, templates, nets, up, skip=0):
    """A primitive drawn as a part, its ports renamed and its tracks tapped.

    Each port track is tapped once, TAP_PITCH apart, starting one pitch
    right of the port pins and of the part's own Metal3, so no tap meets
    another's wire. skip leaves the first pitches to the taps of a part
    drawn beside this one.
    """
    design, rings = item.draw(name, templates)
    part = Part(name)
    for rect in design.rects.values():
        x0, y0, x1, y1 = box_of(rect.xy)
        part.add(rect.layer[0], (x0 - rect.hextension, y0 - rect.vextension, x1 + rect.hextension, y1 + rect.vextension))
    for instance in design.instances.values():
        part.instances.append((instance.libname, instance.cellname, int(instance.xy[0]), int(instance.xy[1]),
                               instance.transform))
    part.rings = list(rings)
    part.extent = implant_box(rings)

    pins = {}
    for pin in design.pins.values():
        part.add(pin.layer[0], box_of(pin.xy))
        pins.setdefault(pin.netname, box_of(pin.xy))
    missing = sorted(set(nets) - set(pins))
    if missing:
        raise BiasError("%s has no port %s" % (name, ", ".join(missing)))

    tapped = [port for port in nets if nets[port] != "gnd"]
    for port in [port for port in tapped if pin_layer(design, port) == "Metal3"]:
        # a Metal3 port pin is the end of a trunk, and its wire leaves from the pin itself
        tapped.remove(port)
        part.terminals.append(Terminal(nets[port], pins[port], pins[port][2] - pins[port][0], up))
        for layer, box in part.rects:
            if layer == "Metal3" and overlap(box, pins[port]):
                part.named[box] = nets[port]
    if not tapped:
        return part
    start = max([pins[port][2] for port in tapped] + [box[2] for layer, box in part.rects if layer == "Metal3"]) + TAP_PITCH
    for index, port in enumerate(tapped):
        layer = pin_layer(design, port)
        centre = start + (index + skip) * TAP_PITCH
        if layer == "Metal1":
            # a well ring's port is tapped on the rail track that runs across the ring
            ring = next((ring for ring in rings if ring.tap == "ntap"), None)
            rails = [box for kind, box in part.rects if kind == "Metal2" and ring is not None
                     and box[0] < ring.inner[0] and box[2] > ring.inner[2]]
            if len(rails) != 1:
                raise BiasError("%s: port %s is on Metal1 and no single rail of its ring holds its tap" % (name, port))
            pins[port] = rails[0]
            layer = "Metal2"
        pad = (centre - TRACK_TAP // 2, pins[port][1], centre + TRACK_TAP // 2, pins[port][3])
        if not any(box[0] <= pad[0] and pad[2] <= box[2] and box[1] <= pad[1] and pad[3] <= box[3]
                   for kind, box in part.rects if kind == layer):
            raise BiasError("%s: the %s track does not reach x = %d nm for its tap" % (name, port, centre))
        part.stack(pad, layer, "Metal3")
        part.terminals.append(Terminal(nets[port], pad, TRACK_TAP, up))
    return part


def pin_layer(design, port):
    return next(pin.layer[0] for pin in design.pins.values() if pin.netname == port)


# ------------------------------------------------------------------------------
# Loose devices from the kit's PCells
# ------------------------------------------------------------------------------

def mos_part(name, kind, width, length, drain, gate, source, templates):
    """One sg13_hv finger, gate pad above and source and drain pads below."""
    key = "hv_%s_w%d_l%d" % (kind, round(width * 1000), round(length * 1000))
    if key not in templates:
        raise BiasError("%s: template %s is missing; rebuild the templates" % (name, key))
    template = templates[key]
    bbox = box_of(template.bbox())
    pins = {pin: box_of(item.xy) for pin, item in template.pins().items()}
    bottom, top = pins["S"][1], pins["S"][3]
    if bbox[3] < top + POLY_TOP:
        raise BiasError("%s: the gate contacts stand above the PCell's thick oxide" % name)

    part = Part(name)
    part.instances.append((template.libname, template.cellname, 0, 0, "R0"))

    # gate contact row, pad and stack
    gate_left, gate_right = pins["G"][0], pins["G"][2]
    part.add("GatPoly", (gate_left, top, gate_right, top + POLY_TOP))
    contacts = (gate_right - gate_left - 2 * tech.CONTACT_IN_ACTIV + tech.CONTACT_SPACE) // (
        tech.CONTACT_SIZE + tech.CONTACT_SPACE)
    for shape in tech.square_array("Cont", gate_left, top + CONTACT_LOW, gate_right,
                                   top + CONTACT_LOW + tech.CONTACT_SIZE, tech.CONTACT_SIZE,
                                   tech.CONTACT_SPACE, tech.CONTACT_SPACE, contacts, 1):
        part.add("Cont", box_of(shape.xy))
    part.add("Metal1", (gate_left, top + PAD_LOW, gate_right, top + PAD_HIGH))
    gate_pad = (gate_left, top + GATE_VIA[0], gate_right, top + GATE_VIA[1])
    part.stack(gate_pad, "Metal1", "Metal3")
    part.terminals.append(Terminal(gate, gate_pad, WIRE, True))

    # source and drain straps down to their pads
    pads = {}
    for pin, net in (("S", source), ("D", drain)):
        centre = snap((pins[pin][0] + pins[pin][2]) // 2)
        pad = (centre - PAD_WIDTH // 2, bottom - PAD[1], centre + PAD_WIDTH // 2, bottom - PAD[0])
        part.add("Metal1", (centre - STRAP_WIDTH // 2, pad[1], centre + STRAP_WIDTH // 2, top))
        pads[pin] = pad
        part.stack(pad, "Metal1", "Metal3")
        part.terminals.append(Terminal(net, pad, WIRE, False))

    region = bbox
    part.add("ThickGateOx", region)
    if kind == "pmos":
        part.add("pSD", region)
    part.extent = union([bbox] + list(pads.values()))
    return part


def mpu_part(name, kind, width, length, drain, gate, source, templates, ring_width):
    """The start-up PMOS in its own NWell and ntap ring, its source on the ring."""
    part = mos_part(name, kind, width, length, drain, gate, source, templates)
    source_pad = next(item for item in part.terminals if item.net == source and not item.up)
    inner = grown(part.extent, WELL_CLEAR)
    for shape in ring_shapes(*inner, ring_width, "ntap", source, port=False):
        part.add(shape.layer[0], box_of(shape.xy))
    part.add("NWell", inner)

    # source strap on to the ring
    centre = (source_pad.pad[0] + source_pad.pad[2]) // 2
    part.add("Metal1", (centre - STRAP_WIDTH // 2, inner[1] - ring_width // 2, centre + STRAP_WIDTH // 2, source_pad.pad[3]))
    part.rings.append(Ring("ring", "ntap", inner, ring_width))
    part.extent = implant_box(part.rings)
    return part


def resistor_part(name, width, length, first, second, templates):
    """One straight rppd strip laid on its side, both heads tapped upward."""
    key = "rppd_w%d_l%d" % (round(width * 1000), round(length * 1000))
    if key not in templates:
        raise BiasError("%s: template %s is missing; rebuild the templates" % (name, key))
    template = templates[key]
    bbox = box_of(template.bbox())
    height = bbox[3] - bbox[1]

    def turned(box):
        x0, y0, x1, y1 = box
        return (height - y1, x0, height - y0, x1)

    part = Part(name)
    part.instances.append((template.libname, template.cellname, height, 0, "R90"))
    for pin, net in (("PLUS", first), ("MINUS", second)):
        head = turned(box_of(template.pins()[pin].xy))
        part.stack(head, "Metal1", "Metal3")
        part.terminals.append(Terminal(net, head, head[2] - head[0], True))
    part.extent = turned(bbox)
    return part


def npn_part(name, collector, base, emitter, templates):
    """npn13G2 upright, its pins tapped as the HBT rows tap them."""
    key = "npn13G2_nx%d" % QD_NX
    if key not in templates:
        raise BiasError("%s: template %s is missing; rebuild the templates" % (name, key))
    template = templates[key]
    part = Part(name)
    part.instances.append((template.libname, template.cellname, 0, 0, "R0"))
    nets = {"C": collector, "B": base, "E": emitter}
    for pin, (x, y) in tap_points(template, templates).items():
        if pin in PIN_PATCH:
            layer, left, bottom, right, top = PIN_PATCH[pin]
            part.add(layer, (x + left, y + bottom, x + right, y + top))
        for via in PIN_VIAS[pin]:
            stack = templates[via]
            part.instances.append((stack.libname, stack.cellname, x, y, "R0"))
        top_via = box_of(templates[PIN_VIAS[pin][-1]].bbox())
        pad = moved(top_via, x, y)
        part.terminals.append(Terminal(nets[pin], pad, 800 if pin != "B" else 300, True))
    part.extent = box_of(template.bbox())
    return part


# ------------------------------------------------------------------------------
# The block
# ------------------------------------------------------------------------------

class Bias:
    """A MixerBias with its mirrors and replica resolved from the table."""

    def __init__(self, spec, pmos, nmos, replica=None):
        self.spec, self.pmos, self.nmos, self.replica = spec, pmos, nmos, replica
        if not (isinstance(pmos, HvMirror) and pmos.device == "pmos" and len(pmos.branches) == 3):
            raise check.ParameterError("%s: pmos_mirror %s must be a pmos hv_mirror of three branches"
                                       % (spec.kind, spec.pmos_mirror))
        if not (isinstance(nmos, HvMirror) and nmos.device == "nmos" and len(nmos.branches) == 2
                and nmos.own_sources == ("OUT1",)):
            raise check.ParameterError("%s: nmos_mirror %s must be an nmos hv_mirror of two branches with "
                                       "own_sources = [\"OUT1\"]" % (spec.kind, spec.nmos_mirror))
        if replica is not None and sorted(replica.ports()) != sorted(REPLICA_NETS):
            raise check.ParameterError("%s: replica %s must have the ports %s"
                                       % (spec.kind, spec.replica, ", ".join(sorted(REPLICA_NETS))))

    def ports(self):
        return list(PORTS)

    def leg_groups(self):
        return []

    def fingers(self):
        return self.spec.fingers()

    def netlist(self):
        lines = []
        parts = [("P", self.pmos, PMOS_NETS), ("N", self.nmos, NMOS_NETS)]
        if self.replica is not None:
            parts.append(("R", self.replica, REPLICA_NETS))
        for prefix, item, nets in parts:
            for line in item.netlist():
                tokens = line.split()
                first = next(index for index, token in enumerate(tokens) if "=" in token)
                nodes = [nets.get(node, node) for node in tokens[1:first - 1]]
                lines.append(" ".join(["X%s_%s" % (prefix, tokens[0][1:])] + nodes + tokens[first - 1:]))
        for name, kind, width, length, drain, gate, source, _ in STARTUP:
            bulk = "vcc" if kind == "pmos" else "gnd"
            lines.append("X%s %s %s %s %s sg13_hv_%s w=%gu l=%gu ng=1" % (name, drain, gate, source, bulk, kind, width, length))
        for name, width, length, first, second in RESISTORS:
            lines.append("X%s %s %s gnd rppd w=%gu l=%gu b=0" % (name, first, second, width, length))
        lines.append("XQD locm locm rfcm gnd npn13G2 Nx=%d" % QD_NX)
        return lines

    def guarantees(self):
        return {
            "floorplan": "PMOS mirror on top, NMOS mirror and start-up below it, replica row at the bottom, "
                         "buses on Metal4 in the channels between the rows",
            "pmos_mirror": self.spec.pmos_mirror,
            "nmos_mirror": self.spec.nmos_mirror,
            "replica": self.spec.replica or "not drawn",
            "ring": "ptap ring on gnd around the block",
            "inner_labels": sorted(list(LABELS) + sense_nets()),
        }

    # --------------------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------------------

    def draw(self, cell_name, templates):
        ring_width = int(round(self.spec.ring_width_um * 1000))
        pmos = sub_part("pmos", self.pmos, templates, PMOS_NETS, False, skip=len(NMOS_NETS))
        nmos = sub_part("nmos", self.nmos, templates, NMOS_NETS, False)
        loose = {}
        for name, kind, width, length, drain, gate, source, flipped in STARTUP:
            if kind == "pmos":
                loose[name] = mpu_part(name, kind, width, length, drain, gate, source, templates, ring_width)
            else:
                loose[name] = mos_part(name, kind, width, length, drain, gate, source, templates)
        for name, width, length, first, second in RESISTORS:
            loose[name] = resistor_part(name, width, length, first, second, templates)
        loose["QD"] = npn_part("QD", "locm", "locm", "rfcm", templates)
        flips = {name: flipped for name, *_, flipped in STARTUP}

        # middle row: NMOS mirror turned over, then the start-up cluster under RS and RSU
        nmos_box = moved(nmos.extent, 0, 0, True)
        middle = [nmos.placed(-nmos_box[0], -nmos_box[1], True)]
        x = middle[0].extent[2] + PART_GAP + 2 * BUS_PITCH
        cluster_left = x
        mos_row = []
        for name in ("MPU", "MSN", "MSU"):
            part = loose[name]
            box = moved(part.extent, 0, 0, flips[name])
            placed = part.placed(x - box[0], -box[1], flips[name])
            mos_row.append(placed)
            x = placed.extent[2] + PART_GAP
        y = max(item.extent[3] for item in mos_row) + PART_GAP
        resistors = []
        for name, inset in (("RSU", 2 * PART_GAP), ("RS", 0)):
            part = loose[name]
            placed = part.placed(cluster_left + inset - part.extent[0], y - part.extent[1])
            resistors.append(placed)
            y = placed.extent[3] + PART_GAP
        middle += mos_row + resistors

        # bottom row: the replica, QD and RLO
        bottom = []
        x = 0
        if self.replica is not None:
            replica = sub_part("replica", self.replica, templates, REPLICA_NETS, True)
            bottom.append(replica.placed(-replica.extent[0], -replica.extent[1]))
            x = bottom[0].extent[2] + PART_GAP
        for name in ("QD", "RLO"):
            part = loose[name]
            placed = part.placed(x - part.extent[0], -part.extent[1])
            bottom.append(placed)
            x = placed.extent[2] + PART_GAP

        # rows and channels, bottom up
        nets_b = ["locm", "rfcm", "vbn", "gnd", "vcc", "x"]
        nets_a = ["gnd", "vcc", "vbn", "p1", "n1", "s1", "su"]
        bottom_top = max(part.extent[3] for part in bottom)
        channel_b = bottom_top + CHANNEL_CLEAR + BUS_WIDTH // 2
        buses_b = {net: channel_b + index * BUS_PITCH for index, net in enumerate(nets_b)}
        middle_low = buses_b[nets_b[-1]] + BUS_WIDTH // 2 + CHANNEL_CLEAR
        dy = middle_low - min(part.extent[1] for part in middle)
        middle = [part.placed(0, dy) for part in middle]
        middle_top = max(part.extent[3] for part in middle)
        channel_a = middle_top + CHANNEL_CLEAR + BUS_WIDTH // 2
        buses_a = {net: channel_a + index * BUS_PITCH for index, net in enumerate(nets_a)}
        pmos_low = buses_a[nets_a[-1]] + BUS_WIDTH // 2 + CHANNEL_CLEAR
        pmos = pmos.placed(-pmos.extent[0], pmos_low - pmos.extent[1])
        parts = bottom + middle + [pmos]

        design = Design(name=cell_name, libname="flowquad")
        wires = []          # (net, layer, box) of block routing, checked for shorts

        def bus_of(terminal, part):
            above = terminal.up
            if part in bottom:
                channel = buses_b
            elif part is pmos:
                channel = buses_a
            else:
                channel = buses_a if above else buses_b
            if terminal.net not in channel:
                raise BiasError("%s: net %s has no bus in the channel %s it" % (
                    part.name, terminal.net, "above" if above else "below"))
            return channel

        # wires from every terminal to its bus
        spans = {}
        for part in parts:
            for terminal in part.terminals:
                channel = bus_of(terminal, part)
                y = channel[terminal.net]
                centre = (terminal.pad[0] + terminal.pad[2]) // 2
                half = terminal.width // 2
                if terminal.up:
                    box = (centre - half, terminal.pad[1], centre + half, y + BUS_WIDTH // 2)
                else:
                    box = (centre - half, y - BUS_WIDTH // 2, centre + half, terminal.pad[3])
                wires.append((terminal.net, "Metal3", box, part))
                spans.setdefault((id(channel), terminal.net), []).append((box[0], box[2]))

        # links between the channels, left of the start-up cluster
        for index, net in enumerate(("vbn", "vcc")):
            centre = cluster_left - PART_GAP - index * BUS_PITCH - WIRE // 2
            box = (centre - WIRE // 2, buses_b[net] - BUS_WIDTH // 2, centre + WIRE // 2, buses_a[net] + BUS_WIDTH // 2)
            wires.append((net, "Metal3", box, None))
            for channel in (buses_a, buses_b):
                spans.setdefault((id(channel), net), []).append((box[0], box[2]))

        # buses, with the gnd buses run out over the ring's left side
        extent = union([part.extent for part in parts])
        inner = (extent[0] - RING_CLEAR - PORT_LENGTH, extent[1] - RING_CLEAR,
                 extent[2] + RING_CLEAR, extent[3] + RING_CLEAR)
        bus_boxes = {}
        for channel, names in ((buses_a, nets_a), (buses_b, nets_b)):
            for net in names:
                xs = spans.get((id(channel), net))
                if not xs:
                    raise BiasError("the bus of %s has no wire" % net)
                left = min(low for low, _ in xs) - BUS_END
                right = max(high for _, high in xs) + BUS_END
                if net == "gnd":
                    left = inner[0] - ring_width
                elif net in PORTS or net in LABELS:
                    left = min(left, inner[0] + 500)
                y = channel[net]
                box = (left, y - BUS_WIDTH // 2, right, y + BUS_WIDTH // 2)
                wires.append((net, "Metal4", box, None))
                bus_boxes[(id(channel), net)] = box
                for wire_net, layer, wire, _ in list(wires):
                    if layer == "Metal3" and wire_net == net and wire[1] <= y <= wire[3] and wire[0] >= left and wire[2] <= right:
                        for shape in _via_row("Via3", wire[0], y - BUS_WIDTH // 2, wire[2], y + BUS_WIDTH // 2):
                            design.append(shape)
                if net == "gnd":
                    tie = Part("tie")
                    tie.stack((inner[0] - ring_width, box[1], inner[0], box[3]), "Metal1", "Metal3")
                    for layer, shape in tie.rects:
                        design.append(tech.rect(layer, *shape))
                    for shape in _via_row("Via3", inner[0] - ring_width, box[1], inner[0], box[3]):
                        design.append(shape)

        check_shorts(wires, parts)

        # passages of the wires that leave an inner ring
        rings = []
        for part in parts:
            for ring in part.rings:
                passages = []
                for net, layer, box, _ in wires:
                    if crosses(box, ring):
                        passages.append(Passage(net, layer, box))
                rings.append(Ring(part.name + "_" + ring.name, ring.tap, ring.inner, ring.width, tuple(passages)))

        # parts
        for part in parts:
            for layer, box in part.rects:
                design.append(tech.rect(layer, *box))
            for index, (libname, cellname, x, y, transform) in enumerate(part.instances):
                design.append(Instance(xy=np.array([x, y]), libname=libname, cellname=cellname,
                                       transform=transform, name="%s_%d" % (part.name, index)))
        for net, layer, box, _ in wires:
            design.append(tech.rect(layer, *box))

        # ties of the mirrors' substrate rings to the block ring
        pmos_ring = next(ring for ring in pmos.rings if ring.tap == "ptap")
        middle_x = snap((pmos_ring.inner[0] + pmos_ring.inner[2]) // 2)
        design.append(tech.rect("Metal1", middle_x - TIE // 2, pmos_ring.inner[3], middle_x + TIE // 2, inner[3]))
        nmos_ring = next(ring for ring in middle[0].rings if ring.tap == "ptap")
        middle_y = snap((nmos_ring.inner[1] + nmos_ring.inner[3]) // 2)
        design.append(tech.rect("Metal1", inner[0], middle_y - TIE // 2, nmos_ring.inner[0], middle_y + TIE // 2))
        if self.replica is not None:
            replica_ring = next(ring for ring in bottom[0].rings if ring.tap == "ptap")
            middle_x = snap((replica_ring.inner[0] + replica_ring.inner[2]) // 2)
            design.append(tech.rect("Metal1", middle_x - TIE // 2, inner[1], middle_x + TIE // 2,
                                    replica_ring.inner[1] - replica_ring.width))

        # ports and inner labels on the buses
        for channel, names in ((buses_a, nets_a), (buses_b, nets_b)):
            for net in names:
                box = bus_boxes[(id(channel), net)]
                if net in PORTS and net != "gnd" and not any(pin.netname == net for pin in design.pins.values()):
                    design.append(Pin(xy=np.array([[box[0], box[1]], [box[0] + PORT_LENGTH, box[3]]]),
                                      layer=["Metal4", "pin"], netname=net))
                if net in LABELS and LABELS[net] == ("A" if channel is buses_a else "B"):
                    design.append(Text(xy=np.array([box[0] + PORT_LENGTH // 2, (box[1] + box[3]) // 2]),
                                       layer=["Metal4", "text"], text=net))

        # n1 and su on the Metal3 over RSU's heads, so the reading carries no drop of another current
        sense = next(part for part in parts if part.name == SENSE)
        for terminal in sense.terminals:
            x0, y0, x1, y1 = terminal.pad
            design.append(Text(xy=np.array([snap((x0 + x1) // 2), snap((y0 + y1) // 2)]),
                               layer=["Metal3", "text"], text=terminal.net))

        # block ring with the gnd port
        for shape in ring_shapes(*inner, ring_width, "ptap", net="gnd"):
            design.append(shape)
        rings.append(Ring("ring", "ptap", inner, ring_width))
        self.labels = label_record(design)
        return design, rings


def sense_nets():
    return sorted(net for name, _, _, *heads in RESISTORS if name == SENSE for net in heads)


def label_record(design):
    return [{"net": text.text, "layer": text.layer[0],
             "xy_um": [round(float(value) / 1000, 3) for value in np.asarray(text.xy).reshape(-1)[:2]]}
            for text in design.texts.values()]


def crosses(box, ring):
    """A wire that runs from inside a ring across its band to outside it."""
    outer = grown(ring.inner, ring.width)
    beyond = box[0] < outer[0] or box[1] < outer[1] or box[2] > outer[2] or box[3] > outer[3]
    return overlap(box, ring.inner) and beyond


def check_shorts(wires, parts):
    """Wires of different nets on one metal must keep the metal's space,
    from each other and from the Metal3 that the parts draw themselves."""
    space = {"Metal3": 300, "Metal4": 300}
    drawn = []
    for part in parts:
        pads = dict(part.named)
        pads.update({item.pad: item.net for item in part.terminals})
        drawn += [(pads.get(box, "%s inside %s" % (layer, part.name)), layer, box)
                  for layer, box in part.rects if layer == "Metal3"]
        drawn += [(item.net, "Metal3", item.pad) for item in part.terminals]
    for index, (net, layer, box, _) in enumerate(wires):
        others = [(other_net, other_layer, other) for other_net, other_layer, other, _ in wires[index + 1:]]
        for other_net, other_layer, other in others + drawn:
            if layer == other_layer and net != other_net and overlap(box, other, space[layer]):
                raise BiasError("the %s wire of %s at %s comes within %d nm of %s at %s"
                                % (layer, net, box, space[layer], other_net, other))
