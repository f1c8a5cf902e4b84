# ==============================================================================
# hbt_row.py  Two npn13G2 rows about a routing channel
# ==============================================================================
# The lower row stands upright and the upper row is its mirror image about
# the channel's centre line, so every collector faces the channel. Each net
# of a differential pair runs on a Metal4 track, the first above the centre
# line and the second at the same distance below it. Where the devices of a
# pair change sides between the left and the right block, the two tracks
# cross over, each through the same Metal3 shape shifted by one step.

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

# Metal3 width and track via of each vertical wire: the taps of each pin,
# and the strap that joins an outer pair's tracks
WIRE_WIDTH = {"C": 800, "E": 800, "B": 300, "strap": 800}
WIRE_VIA   = {"C": "via34_2x2", "E": "via34_2x2", "B": "via34_1x1", "strap": "via34_2x2"}
PIN_VIAS   = {"C": ["via12_2x1", "via23_2x1"], "E": ["via23_2x2"], "B": ["via12_1x1", "via23_1x1"]}

# The base and collector stacks alone are under M2.d (0.144 um2), so each gets a patch;
# the base patch is kept away from the emitter plate to hold 0.21 um from it.
PIN_PATCH = {"B": ("Metal2", -200, -300, 200, 100), "C": ("Metal2", -350, -150, 350, 150)}

TRACK_WIDTH  = 1500
TRACK_SPACE  = 1000
ROW_CLEAR    = 1000          # row box to the nearest track edge
RING_CLEAR   = 1500          # outermost shape to the ring's inner edge
PORT_LENGTH  = 2000
WIRE_SPACE   = 300           # Metal3 and Metal4, above Mn.e for wide wires
CROSS_CLEAR  = 2000          # a crossover to any Metal3 of another pair or tap
GAP_LEAST    = 1000          # least gap between the blocks where one is needed, over pSD.b (0.31 um)
SEARCH_STEP  = 10
SEARCH_LIMIT = 200000


@dataclass
class Device:
    name: str
    collector: str
    base: str
    emitter: str
    column: int
    upper: bool = False
    mirrored: bool = False

    def net(self, pin):
        return {"C": self.collector, "B": self.base, "E": self.emitter}[pin]


@dataclass(frozen=True)
class Pair:
    """Two nets on tracks at the same distance above and below the centre
    line; crossed pairs swap sides between the blocks."""

    upper: str
    lower: str
    pin: str
    crossed: bool = True


@dataclass(frozen=True)
class Outer:
    """Two nets on tracks outside the rows, left and right of the centre."""

    left: str
    right: str
    pin: str


class LayoutError(RuntimeError):
    pass


@dataclass(frozen=True)
class HbtRowCell:
    """Parameters that every primitive drawn as two HBT rows takes."""

    nx: int
    emitter_length_um: float = 0.9
    ring_width_um: float = 1.0

    kind = "hbt_row"

    def __post_init__(self):
        check.integer(self.kind, "nx", self.nx, 2, 10)
        check.emitter_length(self.kind, self.emitter_length_um)
        check.length_um(self.kind, "ring_width_um", self.ring_width_um, 0.3, 10.0)

    @property
    def template(self):
        return "npn13G2_nx%d" % self.nx

    def axis(self):
        return None

    def outer(self):
        return []

    def draw(self, cell_name, templates):
        return build_rows(
            cell_name,
            templates,
            self.template,
            self.devices(),
            self.channel(),
            self.axis(),
            self.outer(),
            int(round(self.ring_width_um * 1000)),
        )

    def netlist(self):
        return [
            "X%s %s %s %s VSS npn13G2 Nx=%d" % (device.name, device.collector, device.base, device.emitter, self.nx)
            for device in self.devices()
        ]


# ------------------------------------------------------------------------------
# Tap positions within one device
# ------------------------------------------------------------------------------

def snap(value):
    return int(round(value / tech.MANUFACTURING_GRID)) * tech.MANUFACTURING_GRID


def snap_up(value):
    return -(-int(value) // tech.MANUFACTURING_GRID) * tech.MANUFACTURING_GRID


def tap_points(device, templates):
    """(x, y) of each tap in the upright, unmirrored device, from the
    template pins.

    The collector stack sits at the left end of its strip and the base stack
    at the right end, so the emitter tap runs between them at the centre.
    """
    pins = device.pins()
    collector, base, emitter = (np.sort(pins[name].xy, axis=0) for name in ("C", "B", "E"))
    half = {pin: int(np.max(templates[PIN_VIAS[pin][0]].bbox()[:, 0])) for pin in ("C", "B")}

    def mid(low, high):
        return snap((low + high) / 2)

    return {
        "C": (int(collector[0][0]) + half["C"], mid(collector[0][1], collector[1][1])),
        "E": (mid(emitter[0][0], emitter[1][0]), mid(emitter[0][1], emitter[1][1])),
        "B": (int(base[1][0]) - half["B"], mid(base[0][1], base[1][1])),
    }


def via_pad(templates, name):
    """Half width and half height of a via stack."""
    box = np.asarray(templates[name].bbox())
    return int(np.max(np.abs(box[:, 0]))), int(np.max(np.abs(box[:, 1])))


# ------------------------------------------------------------------------------
# Track heights
# ------------------------------------------------------------------------------

def track_heights(count, axis):
    """Distance of each pair's tracks from the centre line, innermost first.
    A track on the centre line itself takes the first pitch."""
    pitch = TRACK_WIDTH + TRACK_SPACE
    first = pitch if axis else pitch // 2
    return [first + index * pitch for index in range(count)]


# ------------------------------------------------------------------------------
# Crossovers
# ------------------------------------------------------------------------------
# Net X comes in on the upper track and leaves on the lower one, net Y the
# other way round. X drops on Metal3 at x1 to below its lower track, runs
# right on Metal3 and rises into the lower track at x3. Y is the same shape
# mirrored about the centre line and moved right by one step p. Each upper
# track is carried on as a dead stub to the other net's via, so the Metal4
# of both tracks is an exact mirror image with the nets exchanged.
#
# The shift p leaves the two halves at different distances from any other
# vertical Metal3, and sidewall coupling falls only as 1/d out to Magic's
# 8 um halo. Each crossover is therefore kept CROSS_CLEAR from the taps and
# from the other crossovers; at 0.3 um the legs of hbt_pair_split_nx2 differed
# by up to 6 % in C, at 2 um by 0.35 %.

@dataclass
class Box:
    net: str
    x0: int
    y0: int
    x1: int
    y1: int

    def clear_of(self, other, space=WIRE_SPACE):
        return (other.x0 - self.x1 >= space or self.x0 - other.x1 >= space
                or other.y0 - self.y1 >= space or self.y0 - other.y1 >= space)

    def moved(self, dx):
        return Box(self.net, self.x0 + dx, self.y0, self.x1 + dx, self.y1)


@dataclass
class Crossing:
    upper: str
    lower: str
    pin: str
    height: int
    width: int
    pad: tuple
    step: int = 0
    drop: int = 0
    first: int = 0
    last: int = 0

    def __post_init__(self):
        pad_x, pad_y = self.pad
        self.step = snap_up(max(self.width, pad_x + self.width // 2) + WIRE_SPACE)
        self.drop = snap_up(pad_y + WIRE_SPACE + self.width // 2)

    def verticals(self, x, net, sign):
        """Main drop of one net at x, with its via pad on its own track."""
        pad_x, pad_y = self.pad
        h, low, half = self.height, self.height + self.drop, self.width // 2
        if sign > 0:
            wire = Box(net, x - half, -low - half, x + half, h)
            pad = Box(net, x - pad_x, h - pad_y, x + pad_x, h + pad_y)
        else:
            wire = Box(net, x - half, -h, x + half, low + half)
            pad = Box(net, x - pad_x, -h - pad_y, x + pad_x, -h + pad_y)
        return [wire, pad]

    def runs(self, x1, x3, net, sign):
        """Metal3 run beyond the far track and the rise into it at x3."""
        pad_x, pad_y = self.pad
        h, low, half = self.height, self.height + self.drop, self.width // 2
        if sign > 0:
            run = Box(net, x1 - half, -low - half, x3 + half, -low + half)
            rise = Box(net, x3 - half, -low - half, x3 + half, -h)
            pad = Box(net, x3 - pad_x, -h - pad_y, x3 + pad_x, -h + pad_y)
        else:
            run = Box(net, x1 - half, low - half, x3 + half, low + half)
            rise = Box(net, x3 - half, h, x3 + half, low + half)
            pad = Box(net, x3 - pad_x, h - pad_y, x3 + pad_x, h + pad_y)
        return [run, rise, pad]

    def boxes(self):
        x1, x3, p = self.first, self.last, self.step
        return (self.verticals(x1, self.upper, +1) + self.runs(x1, x3, self.upper, +1)
                + self.verticals(x1 + p, self.lower, -1) + self.runs(x1 + p, x3 + p, self.lower, -1))


def _free(boxes, placed):
    return all(box.clear_of(other, CROSS_CLEAR) for box in boxes for other in placed)


def plan_crossings(crossings, track_end):
    """Place the crossings from the outermost pair in, each at the least x
    that keeps Metal3 apart and the Metal4 track ends track_end apart.
    Returns the Metal3 boxes, which start at x = 0."""
    placed = []
    for item in sorted(crossings, key=lambda crossing: -crossing.height):
        for x1 in range(0, SEARCH_LIMIT, SEARCH_STEP):
            drops = item.verticals(x1, item.upper, +1) + item.verticals(x1 + item.step, item.lower, -1)
            if _free(drops, placed):
                break
        else:
            raise LayoutError("no room for the crossover of %s and %s" % (item.upper, item.lower))
        least = x1 + item.step + track_end
        for x3 in range(least, least + SEARCH_LIMIT, SEARCH_STEP):
            rises = item.runs(x1, x3, item.upper, +1) + item.runs(x1 + item.step, x3 + item.step, item.lower, -1)
            if _free(rises, placed):
                break
        else:
            raise LayoutError("no room for the crossover of %s and %s" % (item.upper, item.lower))
        item.first, item.last = x1, x3
        placed += drops + rises
    if not placed:
        return []
    left = min(box.x0 for box in placed)
    for item in crossings:
        item.first -= left
        item.last -= left
    return [box.moved(-left) for box in placed]


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

@dataclass
class Tap:
    device: Device
    pin: str
    net: str
    x: int
    y: int
    track: int
    patch: tuple = None


@dataclass
class Segment:
    net: str
    y: int
    x0: int
    x1: int
    pin: str


def build_rows(cell_name, templates, device_template, devices, channel, axis, outer, ring_width):
    """laygo2 Design of two device rows, their tracks and their substrate
    ring, with the ring as drawn.

    channel: [Pair] from the centre line out; axis: (net, pin) of a track on
    the centre line, or None; outer: [Outer].
    """
    if device_template not in templates:
        raise LayoutError("%s: template %s is missing; rebuild the templates" % (cell_name, device_template))
    device = templates[device_template]
    box = np.sort(device.bbox(), axis=0)
    width, height = int(box[1][0] - box[0][0]), int(box[1][1] - box[0][1])
    local = tap_points(device, templates)
    columns = max(item.column for item in devices) + 1
    split = columns // 2
    end = TRACK_WIDTH // 2

    heights = track_heights(len(channel), axis)
    row_edge = max(heights + [0]) + TRACK_WIDTH // 2 + ROW_CLEAR
    outer_y = row_edge + height + ROW_CLEAR + TRACK_WIDTH // 2

    # track of each device pin
    def track_of(item, pin):
        net = item.net(pin)
        sign = 1 if item.upper else -1
        if axis and (net, pin) == tuple(axis):
            return 0
        for pair, h in zip(channel, heights):
            if pin == pair.pin and net in (pair.upper, pair.lower):
                return sign * h
        for pair in outer:
            if pin == pair.pin and net in (pair.left, pair.right):
                return sign * outer_y
        raise LayoutError("%s: net %s of %s has no track" % (cell_name, net, item.name))

    def left_edge(column, gap):
        return column * width + (gap if column >= split else 0)

    def taps_at(gap):
        taps = []
        for item in devices:
            x0 = left_edge(item.column, gap)
            for pin in ("C", "E", "B"):
                x, y = local[pin]
                x = x0 + (width - x if item.mirrored else x)
                y = row_edge + height - y if item.upper else -row_edge - height + y
                patch = None
                if pin in PIN_PATCH:
                    layer, left, bottom, right, top = PIN_PATCH[pin]
                    if item.mirrored:
                        left, right = -right, -left
                    if item.upper:
                        bottom, top = -top, -bottom
                    patch = (layer, x + left, y + bottom, x + right, y + top)
                taps.append(Tap(item, pin, item.net(pin), x, y, track_of(item, pin), patch))
        return taps

    def tap_boxes(taps):
        boxes = []
        for tap in taps:
            half_width = WIRE_WIDTH[tap.pin] // 2
            boxes.append(Box(tap.net, tap.x - half_width, min(tap.y, tap.track), tap.x + half_width, max(tap.y, tap.track)))
            for via in PIN_VIAS[tap.pin] + [WIRE_VIA[tap.pin]]:
                pad_x, pad_y = via_pad(templates, via)
                for y in (tap.y, tap.track):
                    boxes.append(Box(tap.net, tap.x - pad_x, y - pad_y, tap.x + pad_x, y + pad_y))
        return boxes

    # crossovers, centred between the blocks in the least gap that clears the taps
    crossings = [Crossing(pair.upper, pair.lower, pair.pin, h, WIRE_WIDTH[pair.pin], via_pad(templates, WIRE_VIA[pair.pin]))
                 for pair, h in zip(channel, heights) if pair.crossed]
    local_boxes = plan_crossings(crossings, 2 * end + WIRE_SPACE)
    gap, shift = 0, 0
    if local_boxes:
        span = max(box.x1 for box in local_boxes)
        for gap in range(0, SEARCH_LIMIT, SEARCH_STEP):
            if 0 < gap < GAP_LEAST:
                continue
            shift = snap((columns * width + gap) / 2 - span / 2)
            taps = taps_at(gap)
            if _free([box.moved(shift) for box in local_boxes], tap_boxes(taps)):
                break
        else:
            raise LayoutError("%s: no gap between the blocks clears the crossovers" % cell_name)
        for item in crossings:
            item.first += shift
            item.last += shift
    taps = taps_at(gap)

    # track segments
    channel_taps = [tap.x for tap in taps if abs(tap.track) != outer_y or not outer]
    left, right = min(channel_taps), max(channel_taps)
    segments = []
    if axis:
        segments.append(Segment(axis[0], 0, left, right, axis[1]))
    crossed = {(item.upper, item.lower): item for item in crossings}
    for pair, h in zip(channel, heights):
        item = crossed.get((pair.upper, pair.lower))
        if item is None:
            segments += [Segment(pair.upper, h, left, right, pair.pin), Segment(pair.lower, -h, left, right, pair.pin)]
            continue
        x1, x3, p = item.first, item.last, item.step
        segments += [
            Segment(pair.upper, h, left, x1 + p, pair.pin),
            Segment(pair.lower, h, x3, right, pair.pin),
            Segment(pair.lower, -h, left, x1 + p, pair.pin),
            Segment(pair.upper, -h, x3, right, pair.pin),
        ]

    # outer tracks and the straps that join them, each with a port stub
    straps = []
    total = left_edge(columns - 1, gap) + width
    centre = total // 2
    for pair in outer:
        strap = ROW_CLEAR + WIRE_WIDTH["strap"] // 2
        for net, x, outward in ((pair.left, -strap, -1), (pair.right, total + strap, 1)):
            own = [tap.x for tap in taps if tap.net == net and abs(tap.track) == outer_y]
            if not own:
                raise LayoutError("%s: outer net %s has no tap" % (cell_name, net))
            near = max(own) if outward < 0 else min(own)
            if (near - centre) * outward <= 0:
                raise LayoutError("%s: outer net %s reaches past the centre" % (cell_name, net))
            for y in (outer_y, -outer_y):
                segments.append(Segment(net, y, min(x, near), max(x, near), pair.pin))
            stub = x + outward * PORT_LENGTH
            segments.append(Segment(net, 0, min(x, stub), max(x, stub), pair.pin))
            straps.append((net, x))

    for tap in taps:
        owners = [segment for segment in segments
                  if segment.y == tap.track and segment.x0 <= tap.x <= segment.x1]
        if len(owners) != 1 or owners[0].net != tap.net:
            raise LayoutError("%s: %s pin %s of %s lands on no track of its own" % (cell_name, tap.net, tap.pin, tap.device.name))

    # routing grid of every vertical and horizontal wire
    verticals = {}

    def vertical(x, pin):
        if verticals.setdefault(x, pin) != pin:
            raise LayoutError("%s: two kinds of wire on the track at x = %d" % (cell_name, x))

    for tap in taps:
        vertical(tap.x, tap.pin)
    for item in crossings:
        for x in (item.first, item.first + item.step, item.last, item.last + item.step):
            vertical(x, item.pin)
    for _, x in straps:
        vertical(x, "strap")
    for segment in segments:
        for x in (segment.x0, segment.x1):
            vertical(x, verticals.get(x, segment.pin))
    xs = sorted(verticals)
    levels = {tap.y for tap in taps} | {segment.y for segment in segments} | {0}
    for item in crossings:
        levels |= {item.height + item.drop, -item.height - item.drop}
    ys = sorted(levels)

    grid = tech.tap_grid(
        cell_name + "_taps",
        max(xs) + 1,
        [(x, WIRE_WIDTH[verticals[x]]) for x in xs],
        [(y, TRACK_WIDTH) for y in ys],
        [templates[WIRE_VIA[verticals[x]]] for x in xs],
    )
    column_of = {x: index for index, x in enumerate(xs)}
    row_of = {y: index for index, y in enumerate(ys)}
    fine = tech.fine_grid()
    step = tech.MANUFACTURING_GRID

    def route_vertical(x, y0, y1, vias):
        design.route(grid=grid, mn=[[column_of[x], row_of[y0]], [column_of[x], row_of[y1]]], via_tag=vias)

    def place_via(name, label, x, y):
        stack = templates[name].generate(name=label)
        design.place(inst=stack, grid=fine, mn=[x // step, y // step])

    design = Design(name=cell_name, libname="flowquad")

    # devices
    transforms = {(False, False): "R0", (False, True): "MY", (True, False): "MX", (True, True): "R180"}
    for item in devices:
        x0 = left_edge(item.column, gap)
        x = x0 + (width if item.mirrored else 0)
        y = row_edge + height if item.upper else -row_edge - height
        instance = device.generate(name=item.name, transform=transforms[(item.upper, item.mirrored)])
        design.place(inst=instance, grid=fine, mn=[x // step, y // step])

    # taps: pin stacks, patches and a Metal3 run to the track
    for tap in taps:
        if tap.patch:
            layer, x0, y0, x1, y1 = tap.patch
            design.append(tech.rect(layer, x0, y0, x1, y1))
        for via in PIN_VIAS[tap.pin]:
            place_via(via, "%s_%s_%s" % (tap.device.name, tap.pin, via), tap.x, tap.y)
        route_vertical(tap.x, tap.y, tap.track, [False, True])

    # crossovers
    for item in crossings:
        x1, x3, p, h, low = item.first, item.last, item.step, item.height, item.height + item.drop
        half_width = item.width // 2
        route_vertical(x1, h, -low, [True, False])
        route_vertical(x3, -low, -h, [False, True])
        route_vertical(x1 + p, -h, low, [True, False])
        route_vertical(x3 + p, low, h, [False, True])
        design.append(tech.rect("Metal3", x1 - half_width, -low - half_width, x3 + half_width, -low + half_width))
        design.append(tech.rect("Metal3", x1 + p - half_width, low - half_width, x3 + p + half_width, low + half_width))

    # straps, with a via to each outer track and to the port stub
    for _, x in straps:
        route_vertical(x, -outer_y, 0, [True, True])
        route_vertical(x, 0, outer_y, [False, True])

    # tracks
    for segment in segments:
        row = row_of[segment.y]
        design.route(grid=grid, mn=[[column_of[segment.x0], row], [column_of[segment.x1], row]], direction="horizontal")

    # ports: a strap's at the end of its stub, any other at the left end of its track
    ports = {}
    strapped = {net for net, _ in straps}
    for segment in sorted(segments, key=lambda item: item.x0):
        if segment.net in ports or (segment.net in strapped and segment.y != 0):
            continue
        x0 = segment.x0 - end
        if segment.net in strapped and segment.x0 > centre:
            x0 = segment.x1 + end - PORT_LENGTH
        ports[segment.net] = (x0, segment.y)
    for net, (x0, y) in sorted(ports.items()):
        design.append(Pin(xy=np.array([[x0, y - end], [x0 + PORT_LENGTH, y + end]]), layer=["Metal4", "pin"], netname=net))

    # ring around rows, tracks and ports
    shapes = [((x0, y), (x0 + PORT_LENGTH, y)) for x0, y in ports.values()]
    shapes += [((segment.x0 - end, segment.y), (segment.x1 + end, segment.y)) for segment in segments]
    low_x = min([0] + [a[0] for a, _ in shapes]) - RING_CLEAR
    high_x = max([total] + [b[0] for _, b in shapes]) + RING_CLEAR
    reach = max([row_edge + height] + [abs(segment.y) + end for segment in segments])
    low_y, high_y = -reach - RING_CLEAR, reach + RING_CLEAR
    for shape in ring_shapes(low_x, low_y, high_x, high_y, ring_width, "ptap", "VSS"):
        design.append(shape)

    return design, [Ring("ring", "ptap", (low_x, low_y, high_x, high_y), ring_width)]
