# ==============================================================================
# hbt_row.py  One row of npn13G2 devices with tapped buses and a ring
# ==============================================================================
# Each device gets three Metal3 taps (collector, emitter, base) that run
# straight to Metal4 buses above or below the row. The two nets of a
# differential pair sit on opposite sides at the same tap length, so both
# legs carry the same wire and via count.

import itertools
from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from .. import params as check
from .. import tech
from .guard_ring import Ring, ring_shapes

# ------------------------------------------------------------------------------
# Drawing values (nm)
# ------------------------------------------------------------------------------

TAP_WIDTH = {"C": 800, "E": 800, "B": 300}
PIN_VIAS = {"C": ["via12_2x1", "via23_2x1"], "E": ["via23_2x2"], "B": ["via12_1x1", "via23_1x1"]}
BUS_VIA = {"C": "via34_2x2", "E": "via34_2x2", "B": "via34_1x1"}

# The base and collector stacks alone are under M2.d (0.144 um2), so each gets a patch;
# the base patch is kept low to hold 0.21 um from the emitter plate above it.
PIN_PATCH = {"B": ("Metal2", -200, -300, 200, 100), "C": ("Metal2", -350, -150, 350, 150)}
BUS_WIDTH = 1500
BUS_SPACE = 1000
BUS_CLEAR = 1000            # row box to the nearest bus edge
RING_CLEAR = 1500           # buses and row box to the ring's inner edge
PORT_LENGTH = 2000
SEARCH_STEP = 10
SEARCH_LIMIT = 200000


@dataclass
class Device:
    name: str
    collector: str
    base: str
    emitter: str
    mirrored: bool = False

    def net(self, pin):
        return {"C": self.collector, "B": self.base, "E": self.emitter}[pin]


@dataclass
class Bus:
    net: str
    y: int


class LayoutError(RuntimeError):
    pass


@dataclass(frozen=True)
class HbtRowCell:
    """Parameters that every primitive drawn as one HBT row takes."""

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

    def draw(self, cell_name, templates):
        return build_row(
            cell_name,
            templates,
            self.template,
            self.devices(),
            self.pairs(),
            self.singles(),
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

def tap_points(device, templates):
    """(x, y) of each tap in the unmirrored device, from the template pins.

    The collector stack sits at the left end of its strip and the base stack
    at the right end, so the emitter tap runs between them at the centre.
    """
    pins = device.pins()
    collector, base, emitter = (np.sort(pins[name].xy, axis=0) for name in ("C", "B", "E"))
    half = {pin: int(np.max(templates[PIN_VIAS[pin][0]].bbox()[:, 0])) for pin in ("C", "B")}

    def mid(low, high):
        return int(round((low + high) / 2 / tech.MANUFACTURING_GRID)) * tech.MANUFACTURING_GRID

    return {
        "C": (int(collector[0][0]) + half["C"], mid(collector[0][1], collector[1][1])),
        "E": (mid(emitter[0][0], emitter[1][0]), mid(emitter[0][1], emitter[1][1])),
        "B": (int(base[1][0]) - half["B"], mid(base[0][1], base[1][1])),
    }


# ------------------------------------------------------------------------------
# Bus heights
# ------------------------------------------------------------------------------

def stack_buses(pairs, singles, pin_y, row_height, order):
    """Bus distances from the row box for one order of the pairs.

    A pair puts its first net above and its second below, with equal tap
    lengths, so a = b + 2 h - H for pin height h in a row of height H.
    Returns (total height, {pair: (above, below)}, [single], deepest below).
    """
    pitch = BUS_WIDTH + BUS_SPACE
    least = BUS_CLEAR + BUS_WIDTH // 2
    above, below, placed = [], [], {}
    for index in order:
        skew = 2 * pin_y[pairs[index][2]] - row_height
        start = max(least, least - skew)
        for distance in range(start, start + SEARCH_LIMIT, SEARCH_STEP):
            up = distance + skew
            if all(abs(up - other) >= pitch for other in above) and all(
                abs(distance - other) >= pitch for other in below
            ):
                break
        else:
            raise LayoutError("no bus height found for %s within %d nm" % (pairs[index][0], SEARCH_LIMIT))
        above.append(distance + skew)
        below.append(distance)
        placed[index] = (distance + skew, distance)
    singles_placed = []
    for net, pin, side in singles:
        taken = above if side == "above" else below
        for distance in range(least, least + SEARCH_LIMIT, SEARCH_STEP):
            if all(abs(distance - other) >= pitch for other in taken):
                break
        else:
            raise LayoutError("no bus height found for %s within %d nm" % (net, SEARCH_LIMIT))
        taken.append(distance)
        singles_placed.append(distance)
    return max(above + [0]) + max(below + [0]), placed, singles_placed, max(below + [0])


def bus_heights(pairs, singles, pin_y, row_height):
    """The order of the pairs that gives the lowest total height."""
    stacks = [stack_buses(pairs, singles, pin_y, row_height, order)
              for order in itertools.permutations(range(len(pairs)))]
    return min(stacks, key=lambda stack: stack[0])


# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------

def build_row(cell_name, templates, device_template, devices, pairs, singles, ring_width):
    """laygo2 Design of a device row, its buses and its substrate ring,
    with the ring as drawn.

    pairs: [(net above, net below, pin)], singles: [(net, pin, side)].
    """
    if device_template not in templates:
        raise LayoutError("%s: template %s is missing; rebuild the templates" % (cell_name, device_template))
    device = templates[device_template]
    box = np.sort(device.bbox(), axis=0)
    width, height = int(box[1][0] - box[0][0]), int(box[1][1] - box[0][1])
    taps = tap_points(device, templates)
    pin_y = {pin: y for pin, (_, y) in taps.items()}

    _, pair_heights, single_heights, base = bus_heights(pairs, singles, pin_y, height)
    row_bottom = base + BUS_WIDTH // 2 + RING_CLEAR
    row_top = row_bottom + height

    buses = []
    for index, (net_above, net_below, pin) in enumerate(pairs):
        up, down = pair_heights[index]
        buses.append(Bus(net_above, row_top + up))
        buses.append(Bus(net_below, row_bottom - down))
    for (net, _, side), distance in zip(singles, single_heights):
        buses.append(Bus(net, row_top + distance if side == "above" else row_bottom - distance))
    by_net = {bus.net: bus for bus in buses}

    # tap tracks within one device pitch, unmirrored and mirrored
    tracks = {}
    for pin, (x, _) in taps.items():
        tracks[(pin, False)] = x
        tracks[(pin, True)] = width - x
    track_order = sorted(tracks, key=lambda key: tracks[key])
    track_index = {key: index for index, key in enumerate(track_order)}

    rows = sorted({row_bottom + y for y in pin_y.values()} | {bus.y for bus in buses})
    row_index = {y: index for index, y in enumerate(rows)}

    grid = tech.tap_grid(
        cell_name + "_taps",
        width,
        [(tracks[key], TAP_WIDTH[key[0]]) for key in track_order],
        [(y, BUS_WIDTH) for y in rows],
        [templates[BUS_VIA[key[0]]] for key in track_order],
    )
    place_grid = tech.placement_grid(cell_name + "_devices", width, row_top + 1, offset_y=row_bottom)
    fine = tech.fine_grid()

    design = Design(name=cell_name, libname="flowquad")

    # devices, mirrored ones placed by their right edge
    for slot, item in enumerate(devices):
        transform = "MY" if item.mirrored else "R0"
        instance = device.generate(name=item.name, transform=transform)
        design.place(inst=instance, grid=place_grid, mn=[slot + (1 if item.mirrored else 0), 0])

        for pin in ("C", "E", "B"):
            net = item.net(pin)
            if net not in by_net:
                raise LayoutError("%s: net %s of %s has no bus" % (cell_name, net, item.name))
            bus = by_net[net]
            x = slot * width + tracks[(pin, item.mirrored)]
            y = row_bottom + pin_y[pin]

            if pin in PIN_PATCH:
                layer, left, bottom, right, top = PIN_PATCH[pin]
                design.append(Rect(xy=np.array([[x + left, y + bottom], [x + right, y + top]]), layer=[layer, "drawing"]))
            for via in PIN_VIAS[pin]:
                stack = templates[via].generate(name="%s_%s_%s" % (item.name, pin, via))
                design.place(inst=stack, grid=fine, mn=[x // tech.MANUFACTURING_GRID, y // tech.MANUFACTURING_GRID])

            m = slot * len(track_order) + track_index[(pin, item.mirrored)]
            design.route(grid=grid, mn=[[m, row_index[y]], [m, row_index[bus.y]]], via_tag=[False, True])

    # buses across the whole row, ports at the left end
    last = len(devices) * len(track_order) - 1
    for bus in buses:
        design.route(grid=grid, mn=[[0, row_index[bus.y]], [last, row_index[bus.y]]], direction="horizontal")
        left = int(grid.abs2phy[[0, 0]][0]) - BUS_WIDTH // 2
        port = Pin(
            xy=np.array([[left, bus.y - BUS_WIDTH // 2], [left + PORT_LENGTH, bus.y + BUS_WIDTH // 2]]),
            layer=["Metal4", "pin"],
            netname=bus.net,
        )
        design.append(port)

    # ring around row and buses
    low_x = min(int(grid.abs2phy[[0, 0]][0]) - BUS_WIDTH // 2, 0) - RING_CLEAR
    high_x = max(int(grid.abs2phy[[last, 0]][0]) + BUS_WIDTH // 2, len(devices) * width) + RING_CLEAR
    low_y = min(bus.y for bus in buses) - BUS_WIDTH // 2 - RING_CLEAR
    high_y = max(bus.y for bus in buses) + BUS_WIDTH // 2 + RING_CLEAR
    for shape in ring_shapes(low_x, low_y, high_x, high_y, ring_width, "ptap", "VSS"):
        design.append(shape)

    return design, [Ring("ring", "ptap", (low_x, low_y, high_x, high_y), ring_width)]
