# ==============================================================================
# joined_route.py  Differential route joining two primitives of the table
# ==============================================================================
# The left cell's two ports must be the rightmost shapes of their rows on
# their metal, and the right cell's the leftmost, so each leg leaves its bus
# straight towards the route. Each end cell is shifted so that its two ports
# straddle the route's centre line; a leg then jogs to the route leg's height
# in a column between the cells and meets the route leg on the route's metal.

import re
from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin, Rect, Text

from .. import params as check
from .. import tech
from .diff_route import METALS, VIAS, DiffRoute
from .guard_ring import Passage, Ring, implant_box, ring_shapes

CELL_GAP   = 2000       # implant edge of a cell to a jog column, and jog column to the next cell
MIN_AREA   = 144000     # nm2, M2.d to M5.d, for the landing metal of a via stack
STRAP      = 1000       # Metal1 tie from each cell's ring to the outer ring
RING_CLEAR = 1500       # outermost implant of the cells to the outer ring's inner edge
PREFIX     = {"left": "L_", "right": "R_"}
CELL_NAME  = re.compile(r"^[a-z][a-z0-9_]{0,47}$")
SHAPES     = ("route", "left", "right")


@dataclass(frozen=True)
class JoinedRoute:
    route: str
    left: str
    left_ports: tuple
    right: str
    right_ports: tuple
    ring_width_um: float = 1.0

    kind = "joined_route"

    def __post_init__(self):
        for name in ("route", "left", "right"):
            value = getattr(self, name)
            if not isinstance(value, str) or not CELL_NAME.match(value):
                raise check.ParameterError("%s: %s must be a cell name of the table, got %r" % (self.kind, name, value))
        if len({self.route, self.left, self.right}) != 3:
            raise check.ParameterError("%s: route, left and right must be three different cells" % self.kind)
        for name in ("left_ports", "right_ports"):
            ports = getattr(self, name)
            if (not isinstance(ports, (list, tuple)) or len(ports) != 2
                    or not all(isinstance(port, str) and port for port in ports) or ports[0] == ports[1]):
                raise check.ParameterError("%s: %s must name two different ports, got %r" % (self.kind, name, ports))
            if "VSS" in ports:
                raise check.ParameterError("%s: %s cannot join VSS, which every cell shares" % (self.kind, name))
            object.__setattr__(self, name, tuple(ports))
        check.length_um(self.kind, "ring_width_um", self.ring_width_um, 0.3, 10.0)
        if int(round(self.ring_width_um * 1000)) % (2 * tech.MANUFACTURING_GRID):
            raise check.ParameterError("%s: ring_width_um = %g um must be a multiple of 10 nm"
                                       % (self.kind, self.ring_width_um))

    def cells(self):
        return {"route": self.route, "left": self.left, "right": self.right}


# ------------------------------------------------------------------------------
# Geometry helpers (nm)
# ------------------------------------------------------------------------------

def box_of(xy, hextension=0, vextension=0):
    corners = np.sort(np.asarray(xy), axis=0)
    return (int(corners[0][0]) - hextension, int(corners[0][1]) - vextension,
            int(corners[1][0]) + hextension, int(corners[1][1]) + vextension)


def shifted(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def snap(value):
    return value - value % tech.MANUFACTURING_GRID


def via_stack(lower, upper, box):
    """Vias and landing metal from METALS[lower] to METALS[upper] in box."""
    x0, y0, x1, y1 = box
    inset = tech.VIA_END
    pitch = tech.VIA_SIZE + tech.VIA_SPACE
    columns = (x1 - x0 - 2 * inset + tech.VIA_SPACE) // pitch
    rows = (y1 - y0 - 2 * inset + tech.VIA_SPACE) // pitch
    if columns < 1 or rows < 1:
        raise check.ParameterError("joined_route: a jog of %g um by %g um holds no via"
                                   % ((x1 - x0) / 1000, (y1 - y0) / 1000))
    # a landing as narrow as the jog is grown along x, away from the other leg, to its minimum area
    landing = max(x1 - x0, -(-MIN_AREA // (y1 - y0)))
    landing += -landing % (2 * tech.MANUFACTURING_GRID)
    grow = (landing - (x1 - x0)) // 2
    shapes = []
    for level in range(lower, upper):
        shapes += tech.square_array(VIAS[level], x0 + inset, y0 + inset, x1 - inset, y1 - inset,
                                    tech.VIA_SIZE, tech.VIA_SPACE, tech.VIA_SPACE, columns, rows)
        if level + 1 < upper:
            shapes.append(tech.rect(METALS[level + 1], x0 - grow, y0, x1 + grow, y1))
    return shapes


# ------------------------------------------------------------------------------
# The drawn cell
# ------------------------------------------------------------------------------

class Joined:
    """A JoinedRoute with its three cells resolved from the table."""

    def __init__(self, spec, route, left, right):
        if not isinstance(route, DiffRoute):
            raise check.ParameterError("%s: route %s is not a diff_route" % (spec.kind, spec.route))
        self.spec, self.route = spec, route
        self.ends = {"left": left, "right": right}
        for side, item in self.ends.items():
            name = getattr(spec, side)
            if isinstance(item, DiffRoute):
                raise check.ParameterError("%s: %s cell %s must hold devices, not a route" % (spec.kind, side, name))
            ports = item.ports()
            missing = [port for port in getattr(spec, side + "_ports") if port not in ports]
            if missing:
                raise check.ParameterError("%s: %s cell %s has no port %s" % (spec.kind, side, name, ", ".join(missing)))
            if "VSS" not in ports:
                raise check.ParameterError("%s: %s cell %s has no VSS port for the shared substrate ring"
                                           % (spec.kind, side, name))
            joined = set(getattr(spec, side + "_ports"))
            groups = [group for group in item.leg_groups()
                      if len(group["legs"]) == 2 and all(len(joined & set(ports)) == 1 for ports in group["legs"].values())]
            if not groups:
                raise check.ParameterError(
                    "%s: %s and %s of %s are not the two legs of one matched group of that cell, so the route "
                    "would join legs that are not alike" % ((spec.kind,) + tuple(getattr(spec, side + "_ports")) + (name,)))

    # --------------------------------------------------------------------------
    # Nets
    # --------------------------------------------------------------------------

    def net_map(self, side):
        joined = getattr(self.spec, side + "_ports")
        mapping = {joined[0]: "P", joined[1]: "N", "VSS": "VSS"}
        for port in self.ends[side].ports():
            mapping.setdefault(port, PREFIX[side] + port)
        return mapping

    def ports(self):
        names = ["P", "N"]
        for side in ("left", "right"):
            mapping = self.net_map(side)
            names += [mapping[port] for port in self.ends[side].ports() if mapping[port] not in ("P", "N", "VSS")]
        return names + ["VSS"]

    def netlist(self):
        lines = []
        for side in ("left", "right"):
            mapping = self.net_map(side)
            for line in self.ends[side].netlist():
                tokens = line.split()
                first_parameter = next((index for index, token in enumerate(tokens) if "=" in token), None)
                if not tokens or not tokens[0].startswith("X") or first_parameter is None or first_parameter < 3:
                    raise RuntimeError("%s: cannot read the netlist line %r" % (self.spec.kind, line))
                nodes = tokens[1:first_parameter - 1]
                renamed = [mapping.get(node, PREFIX[side] + node) for node in nodes]
                lines.append(" ".join(["X" + PREFIX[side] + tokens[0][1:]] + renamed + tokens[first_parameter - 1:]))
        return lines

    def leg_groups(self):
        groups = [{"group": "route", "legs": {"P": ["P"], "N": ["N"]}}]
        for side in ("left", "right"):
            mapping = self.net_map(side)
            for group in self.ends[side].leg_groups():
                legs = {leg: [mapping[port] for port in ports] for leg, ports in group["legs"].items()}
                if all(set(ports) <= {"P", "N"} for ports in legs.values()):
                    continue
                groups.append({"group": side + "_" + group["group"], "legs": legs})
        return groups

    def guarantees(self):
        spec = self.spec
        return {
            "joins": "%s %s and %s (left) through %s to %s %s and %s (right), as P and N"
                     % (spec.left, spec.left_ports[0], spec.left_ports[1], spec.route,
                        spec.right, spec.right_ports[0], spec.right_ports[1]),
            "legs": "each leg leaves its port's bus on the bus's metal, jogs in a column %g um wide between "
                    "the cells and meets the route leg on %s" % (self.route.width_um, self.route.layer),
            "other_ports": "the left cell's other ports take the prefix %s, the right cell's %s"
                           % (PREFIX["left"], PREFIX["right"]),
            "ring": "ptap ring closed around the three cells, %g um from their outermost implant" % (RING_CLEAR / 1000),
            "route": self.route.guarantees(),
        }

    # --------------------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------------------

    def port_ends(self, side, design):
        """Layer, row (y0, y1) and facing edge x of each joined port, P first."""
        facing_right = side == "left"
        rows = []
        for port in getattr(self.spec, side + "_ports"):
            pins = [pin for pin in design.pins.values() if pin.netname == port]
            if len(pins) != 1:
                raise check.ParameterError("%s: %s has %d pins named %s, not one"
                                           % (self.spec.kind, getattr(self.spec, side), len(pins), port))
            layer = pins[0].layer[0]
            x0, y0, x1, y1 = box_of(pins[0].xy)
            row = [box_of(rect.xy, rect.hextension, rect.vextension) for rect in design.rects.values()
                   if rect.layer[0] == layer]
            row = [box for box in row if box[1] < y1 and box[3] > y0]
            edge = max(box[2] for box in row + [(x0, y0, x1, y1)]) if facing_right else \
                min(box[0] for box in row + [(x0, y0, x1, y1)])
            if edge != (x1 if facing_right else x0):
                raise check.ParameterError(
                    "%s: port %s of %s is not the %s end of its row on %s, so no leg can leave it straight"
                    % (self.spec.kind, port, getattr(self.spec, side), "right" if facing_right else "left", layer))
            rows.append((layer, (y0, y1), edge))
        if not rows[0][1][0] > rows[1][1][1]:
            first, second = getattr(self.spec, side + "_ports")
            raise check.ParameterError("%s: port %s of %s must lie above port %s, as P lies above N"
                                       % (self.spec.kind, first, getattr(self.spec, side), second))
        return rows

    def check_balance(self, side, design, dy):
        """Each leg group of an end cell must keep its legs alike about the
        route's centre line: every leg's pins stand at the same x as every
        other's and mirror the pins of a leg of its group, so the route, the
        jogs and the stubs load the legs alike."""
        joined = set(getattr(self.spec, side + "_ports"))
        boxes = {}
        for pin in design.pins.values():
            x0, y0, x1, y1 = box_of(pin.xy)
            boxes.setdefault(pin.netname, set()).add((pin.layer[0], x0, y0 + dy, x1, y1 + dy))

        def mirrored(shapes):
            return {(layer, x0, -y1, x1, -y0) for layer, x0, y0, x1, y1 in shapes}

        for group in self.ends[side].leg_groups():
            legs = {name: set().union(*(boxes.get(port, set()) for port in ports if port not in joined))
                    for name, ports in group["legs"].items()}
            spans = {name: sorted((x0, x1) for _, x0, _, x1, _ in shapes) for name, shapes in legs.items()}
            for name, shapes in legs.items():
                partners = [other for other in legs if other != name or len(legs) == 1]
                if not any(mirrored(shapes) == legs[other] and spans[other] == spans[name] for other in partners):
                    raise check.ParameterError(
                        "%s: leg %s of the group %s of %s has no leg beside it mirrored about the route's centre "
                        "line, so the join would load its legs unequally"
                        % (self.spec.kind, name, group["group"], getattr(self.spec, side)))

    def leg_shapes(self, port, route_leg, column, route_end):
        """Stub from the port's bus to the column, the jog, the vias and the
        stub on to the route leg. Returns the shapes and the two stubs."""
        layer, (p0, p1), edge = port
        r0, r1 = route_leg
        c0, c1 = column
        upper, lower = METALS.index(layer), METALS.index(self.route.layer)
        shapes = []
        port_stub = (min(edge, c0), p0, max(edge, c1), p1)
        route_stub = (min(c0, route_end), r0, max(c1, route_end), r1)
        shapes.append(tech.rect(layer, *port_stub))
        if (p0, p1) != (r0, r1):
            shapes.append(tech.rect(layer, c0, min(p0, r0), c1, max(p1, r1)))
        if upper != lower:
            shapes += via_stack(min(upper, lower), max(upper, lower), (c0, r0, c1, r1))
        shapes.append(tech.rect(self.route.layer, *route_stub))
        return shapes, (layer, port_stub), (self.route.layer, route_stub)

    def draw(self, cell_name, templates):
        drawn = {"route": self.route.draw(cell_name, templates)}
        for side, item in self.ends.items():
            drawn[side] = item.draw(cell_name, templates)

        # vertical shifts: each end's two ports straddle the route's centre line
        shift_y = {"route": 0}
        port_rows = {}
        for side in ("left", "right"):
            rows = port_rows[side] = self.port_ends(side, drawn[side][0])
            shift_y[side] = -snap((rows[0][1][0] + rows[0][1][1] + rows[1][1][0] + rows[1][1][1]) // 4)
            self.check_balance(side, drawn[side][0], shift_y[side])

        # horizontal placement: left cell, column, route, column, right cell
        width = int(round(self.route.width_um * 1000))
        boxes = {role: implant_box(drawn[role][1]) for role in SHAPES}
        shift_x = {"left": 0}
        left_column = (boxes["left"][2] + CELL_GAP, boxes["left"][2] + CELL_GAP + width)
        shift_x["route"] = left_column[1] + CELL_GAP - boxes["route"][0]
        route_right = boxes["route"][2] + shift_x["route"]
        right_column = (route_right + CELL_GAP, route_right + CELL_GAP + width)
        shift_x["right"] = right_column[1] + CELL_GAP - boxes["right"][0]

        design = Design(name=cell_name, libname="flowquad")
        rings = []
        for role in SHAPES:
            part, part_rings = drawn[role]
            dx, dy = shift_x[role], shift_y[role]
            self.copy_into(design, part, role, dx, dy)
            rings += [Ring(role + "_" + ring.name, ring.tap, shifted(ring.inner, dx, dy), ring.width)
                      for ring in part_rings]

        # the two legs at each end
        half_space, outer_edge = self.route.leg()
        route_legs = {"P": (half_space, outer_edge), "N": (-outer_edge, -half_space)}
        route_ends = {"left": shift_x["route"], "right": shift_x["route"] + int(round(self.route.length_um * 1000))}
        passages = {role: [] for role in SHAPES}
        for side, column in (("left", left_column), ("right", right_column)):
            for net, (layer, row, edge) in zip(("P", "N"), port_rows[side]):
                port = (layer, (row[0] + shift_y[side], row[1] + shift_y[side]), edge + shift_x[side])
                shapes, port_stub, route_stub = self.leg_shapes(port, route_legs[net], column, route_ends[side])
                for shape in shapes:
                    design.append(shape)
                passages[side].append(Passage(net, *port_stub))
                passages["route"].append(Passage(net, *route_stub))
        rings = [Ring(ring.name, ring.tap, ring.inner, ring.width,
                      tuple(passages[ring.name.split("_")[0]])) for ring in rings]

        # P and N labels at the route's left end, as the route alone has them
        pin_length = 500
        for net, (y0, y1) in route_legs.items():
            x = route_ends["left"]
            design.append(Pin(xy=np.array([[x, y0], [x + pin_length, y1]]), layer=[self.route.layer, "pin"], netname=net))

        # outer ring with the one VSS port
        cells = [shifted(boxes[role], shift_x[role], shift_y[role]) for role in SHAPES]
        inner = (min(box[0] for box in cells) - RING_CLEAR, min(box[1] for box in cells) - RING_CLEAR,
                 max(box[2] for box in cells) + RING_CLEAR, max(box[3] for box in cells) + RING_CLEAR)
        ring_width = int(round(self.spec.ring_width_um * 1000))
        for shape in ring_shapes(*inner, ring_width, "ptap", net="VSS"):
            design.append(shape)

        # The cells' VSS reaches the port through these ties, not through the substrate alone,
        # because a MOS source on VSS must join its net in metal.
        for role in SHAPES:
            own = max((ring for ring in rings if ring.name.startswith(role + "_")),
                      key=lambda ring: (ring.inner[2] - ring.inner[0]) * (ring.inner[3] - ring.inner[1]))
            if own.tap != "ptap":
                raise check.ParameterError("%s: the outermost ring of %s is an %s ring, so it cannot be tied to VSS"
                                           % (self.spec.kind, getattr(self.spec, role), own.tap))
            middle = snap((own.inner[0] + own.inner[2]) // 2)
            x0, x1 = middle - STRAP // 2, middle + STRAP // 2
            if own.inner[1] - own.width > inner[1]:
                design.append(tech.rect("Metal1", x0, inner[1], x1, own.inner[1] - own.width))
            if own.inner[3] + own.width < inner[3]:
                design.append(tech.rect("Metal1", x0, own.inner[3] + own.width, x1, inner[3]))
        return design, rings + [Ring("ring", "ptap", inner, ring_width)]

    def copy_into(self, design, part, role, dx, dy):
        """Every shape and instance of a drawn part, shifted. Ports that the
        joined cell keeps are renamed; the others stay as drawn metal."""
        mapping = self.net_map(role) if role != "route" else {}
        for rect in part.rects.values():
            x0, y0, x1, y1 = shifted(box_of(rect.xy), dx, dy)
            design.append(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=list(rect.layer),
                               hextension=rect.hextension, vextension=rect.vextension))
        for name, instance in part.instances.items():
            design.append(Instance(xy=np.asarray(instance.xy) + [dx, dy], libname=instance.libname,
                                   cellname=instance.cellname, transform=instance.transform,
                                   name=PREFIX.get(role, role + "_") + name))
        for text in part.texts.values():
            design.append(Text(xy=np.asarray(text.xy) + [dx, dy], layer=list(text.layer), text=text.text))
        for pin in part.pins.values():
            x0, y0, x1, y1 = shifted(box_of(pin.xy), dx, dy)
            net = mapping.get(pin.netname)
            if net is None or net in ("P", "N", "VSS"):
                design.append(tech.rect(pin.layer[0], x0, y0, x1, y1))
            else:
                design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=[pin.layer[0], "pin"], netname=net))
