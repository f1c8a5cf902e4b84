# ==============================================================================
# leg_check.py  Differential legs equal in extracted R and C
# ==============================================================================
# C comes from the netlist that `signoff extract` writes. R comes from the
# same netlist where Magic gives the leg's wires a resistance, and otherwise
# from a trace of the GDS with the kit's sheet and via resistances. A leg's R
# is the resistance of its wiring, from the port to the device terminals, with
# every device's own metal counted as ideal; resistor bodies are left out.

import argparse
import dataclasses
import json
import math
import os
import re
import sys

import klayout.db as kdb
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from .tech import LAYERS

TOLERANCE_PERCENT = 2.0
REFINE_NM         = 200          # largest trace cell edge
ZERO_OHMS         = 1e-6
GDS_HEADER        = b"\x00\x06\x00\x02"

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = {
    "Via1": ("Metal1", "Metal2"),
    "Via2": ("Metal2", "Metal3"),
    "Via3": ("Metal3", "Metal4"),
    "Via4": ("Metal4", "Metal5"),
}
VIA_LAYERS = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0)}
METAL_LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
PIN_PURPOSE, TEXT_PURPOSE = 2, 25

RESISTOR_MODELS = ("rsil", "rppd", "rhigh")
RESISTOR_PINS = ("PLUS", "MINUS")


class LegError(Exception):
    """An input cannot be read or does not describe the legs."""


class LegOpen(Exception):
    """A leg has no resistance path or a zero one: the check fails."""


# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------

def read_itf(path):
    """Sheet resistance of each metal (ohm/sq) and each via (ohm, area um2)."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LegError("cannot read the kit's ITF file %s: %s" % (path, error)) from None

    sheets, vias = {}, {}
    for kind, name, body in re.findall(r"^\s*(CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", text, re.M):
        fields = dict(re.findall(r"(\w+)\s*=\s*([^\s}]+)", body))
        try:
            if kind == "CONDUCTOR" and "RPSQ" in fields:
                sheets[name] = float(fields["RPSQ"])
            elif kind == "VIA" and "RPV" in fields:
                vias[name] = (float(fields["RPV"]), float(fields["AREA"]))
        except (KeyError, ValueError):
            raise LegError("%s: %s %s has no readable resistance" % (path, kind, name)) from None

    missing = [name for name in METALS if name not in sheets] + [name for name in VIAS if name not in vias]
    if missing:
        raise LegError("%s gives no resistance for %s" % (path, ", ".join(missing)))
    return sheets, vias


def default_itf():
    root = os.environ.get("PDK_ROOT", "")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")


# ------------------------------------------------------------------------------
# Resistance between two groups of nodes
# ------------------------------------------------------------------------------

def effective_resistance(resistors, first, second):
    """Ohms between node groups first and second, each group shorted.

    resistors: [(node, node, ohms)]. Raises LegOpen if the groups do not
    connect or touch each other.
    """
    first, second = set(first), set(second)
    if not first or not second:
        raise LegOpen("a terminal group is empty")
    if first & second:
        raise LegOpen("the terminals touch, so the wiring has zero resistance")

    index = {"first": 0, "second": 1}
    rows, columns, values = [], [], []
    for node_a, node_b, ohms in resistors:
        if not ohms > 0 or not math.isfinite(ohms):
            raise LegError("resistance %r between %s and %s is not a positive number" % (ohms, node_a, node_b))
        a = "first" if node_a in first else "second" if node_a in second else node_a
        b = "first" if node_b in first else "second" if node_b in second else node_b
        if a == b:
            continue
        for node in (a, b):
            if node not in index:
                index[node] = len(index)
        rows.append(index[a])
        columns.append(index[b])
        values.append(1.0 / ohms)

    size = len(index)
    conductance = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsr()
    conductance = conductance + conductance.T
    _, labels = connected_components(conductance, directed=False)
    if labels[0] != labels[1]:
        raise LegOpen("no wiring joins the terminals")

    keep = np.flatnonzero(labels == labels[0])
    inner = keep[keep > 1]
    degree = np.asarray(conductance.sum(axis=1)).ravel()
    if inner.size:
        laplacian = -conductance[inner][:, inner]
        laplacian = laplacian + coo_matrix((degree[inner], (range(inner.size), range(inner.size))),
                                           shape=(inner.size, inner.size)).tocsr()
        source = np.asarray(conductance[inner][:, [0]].todense()).ravel()
        voltage = spsolve(laplacian.tocsc(), source)
        voltage = np.atleast_1d(voltage)
        to_first = np.asarray(conductance[[0]][:, inner].todense()).ravel()
        current = conductance[0, 1] + float(np.dot(to_first, 1.0 - voltage))
    else:
        current = conductance[0, 1]
    if not current > 0:
        raise LegOpen("no current flows between the terminals")
    return 1.0 / current


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Netlist:
    ports: list
    devices: list       # (name, [node], model)
    resistors: list     # (node, node, ohms)
    capacitors: list    # (node, node, farads)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def read_netlist(path, cell):
    """The subcircuit `cell` of a flat extracted netlist."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise LegError("cannot read the extracted netlist %s: %s" % (path, error)) from None

    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    netlist, inside = None, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise LegError("%s:%d: a .subckt line without a name" % (path, number))
            if words[1] == cell:
                netlist, inside = Netlist(words[2:], [], [], []), True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        try:
            if head[0] == "r":
                netlist.resistors.append((words[1], words[2], spice_number(words[3])))
            elif head[0] == "c":
                netlist.capacitors.append((words[1], words[2], spice_number(words[3])))
            elif head[0] in "xmqd":
                nodes = [word for word in words[1:] if "=" not in word]
                netlist.devices.append((words[0], nodes[:-1], nodes[-1]))
            else:
                raise ValueError(head)
        except (IndexError, ValueError):
            raise LegError("%s:%d: cannot read %r" % (path, number, line)) from None
    if netlist is None:
        raise LegError("%s holds no subcircuit %s" % (path, cell))
    if inside:
        raise LegError("%s: subcircuit %s has no .ends" % (path, cell))
    return netlist


def net_of(node):
    """Magic names the pieces of a net NET__label0xt1, NET__a_1_2t0 and so on."""
    return node.split("__", 1)[0]


def netlist_leg_nets(netlist, ports, other_ports):
    """The leg's nets: its ports and every net reached through a resistor."""
    nets = set(ports)
    missing = [port for port in ports if port not in netlist.ports]
    if missing:
        raise LegError("the extracted netlist has no port %s" % ", ".join(missing))
    grown = True
    while grown:
        grown = False
        for name, nodes, model in netlist.devices:
            if model.lower() not in RESISTOR_MODELS or len(nodes) < 2:
                continue
            ends = {net_of(nodes[0]), net_of(nodes[1])}
            if ends & nets and not ends <= nets:
                new = (ends - nets).pop()
                if new in other_ports:
                    raise LegOpen("resistor %s joins the leg of %s to port %s" % (name, "/".join(ports), new))
                nets.add(new)
                grown = True
    return nets


def netlist_net_r(netlist, net):
    """Magic's R of one net, or None where Magic gives it none."""
    resistors = [item for item in netlist.resistors if net_of(item[0]) == net and net_of(item[1]) == net]
    if not resistors:
        return None
    terminals = {node for _, nodes, _ in netlist.devices for node in nodes if net_of(node) == net}
    if net in netlist.ports:
        return effective_resistance(resistors, {net}, terminals - {net})
    if len(terminals) != 2:
        raise LegError("net %s has no port and %d device terminals; its R is not defined" % (net, len(terminals)))
    first, second = sorted(terminals)
    return effective_resistance(resistors, {first}, {second})


def netlist_leg_c(netlist, nets):
    """Every capacitance with at least one end on the leg, in farads."""
    return sum(farads for a, b, farads in netlist.capacitors if net_of(a) in nets or net_of(b) in nets)


# ------------------------------------------------------------------------------
# GDS trace
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Device:
    cell: str
    trans: object
    pins: dict          # name: (layer, kdb.Box) in top-cell nm
    resistor: bool


def _boxes(region):
    boxes = []
    for polygon in region.merged().each():
        if not polygon.is_box() and not all(edge.dx() == 0 or edge.dy() == 0 for edge in polygon.each_edge()):
            raise LegError("a wire is not Manhattan; the trace takes rectangles only")
        for piece in polygon.decompose_trapezoids():
            boxes.append(piece.bbox())
    return boxes


class Trace:
    """Wiring resistance of the nets of one GDS cell."""

    def __init__(self, gds_path, templates_path, itf_path):
        self.sheets, self.vias = read_itf(itf_path)
        self.layout = _read_gds(gds_path)
        self.top = self.layout.top_cell()
        self.devices = self._devices(_read_json(templates_path, "template record"))

        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        self.metal = {}
        self.cut = {}
        for name in METALS:
            self.metal[name] = self.l2n.make_layer(self.layout.layer(*METAL_LAYERS[name]), name)
            self.l2n.connect(self.metal[name])
            text = self.l2n.make_text_layer(self.layout.layer(METAL_LAYERS[name][0], TEXT_PURPOSE), name + "_text")
            self.l2n.connect(self.metal[name], text)
        for name, (low, high) in VIAS.items():
            self.cut[name] = self.l2n.make_layer(self.layout.layer(*VIA_LAYERS[name]), name)
            self.l2n.connect(self.cut[name])
            self.l2n.connect(self.metal[low], self.cut[name])
            self.l2n.connect(self.cut[name], self.metal[high])
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(self.top.name)
        self.ports = self._ports()

    # --------------------------------------------------------------------------
    # Devices and ports
    # --------------------------------------------------------------------------

    def _devices(self, record):
        cells = record.get("cells") if isinstance(record, dict) else None
        if not isinstance(cells, dict):
            raise LegError("the template record has no cells")
        by_cell = {}
        for name, item in cells.items():
            if item.get("pcell") == "via_stack":
                continue
            by_cell[item["gds_cell"]] = item

        devices = []

        def walk(cell, trans):
            for instance in cell.each_inst():
                child = self.layout.cell(instance.cell_index)
                for placement in instance.cell_inst.each_cplx_trans():
                    total = trans * placement
                    if child.name in by_cell:
                        item = by_cell[child.name]
                        pins = {}
                        for pin, shape in item.get("pins", {}).items():
                            (x0, y0), (x1, y1) = shape["box"]
                            pins[pin] = (shape["layer"], total * kdb.Box(x0, y0, x1, y1))
                        devices.append(Device(child.name, total, pins, item.get("pcell") in RESISTOR_MODELS))
                    else:
                        walk(child, total)

        walk(self.top, kdb.ICplxTrans())
        return devices

    def _ports(self):
        """{net: [(metal, box)]} from pin shapes in the top cell with a label on them."""
        ports = {}
        for name in METALS:
            number = METAL_LAYERS[name][0]
            pins = [shape.box for shape in self.top.shapes(self.layout.layer(number, PIN_PURPOSE)).each() if shape.is_box()]
            for shape in self.top.shapes(self.layout.layer(number, TEXT_PURPOSE)).each():
                if not shape.is_text():
                    continue
                point = kdb.Point(shape.text.x, shape.text.y)
                for box in pins:
                    if box.contains(point):
                        ports.setdefault(shape.text.string, []).append((name, box))
        return ports

    def net_at(self, layer, box):
        net = self.l2n.probe_net(self.metal[layer], box.center())
        if net is None:
            raise LegOpen("no wire on %s at %s" % (layer, box.center()))
        return net

    def port_net(self, name):
        if name not in self.ports:
            raise LegError("the GDS has no labelled port %s" % name)
        nets = {self.net_at(layer, box).cluster_id: self.net_at(layer, box) for layer, box in self.ports[name]}
        if len(nets) != 1:
            raise LegOpen("the pieces of port %s are not joined in the GDS" % name)
        return next(iter(nets.values()))

    # --------------------------------------------------------------------------
    # Legs
    # --------------------------------------------------------------------------

    def leg_nets(self, ports, other_ports):
        """The leg's nets: its ports and every net reached through a resistor."""
        nets = {}
        for port in ports:
            net = self.port_net(port)
            nets[net.cluster_id] = net
        others = {self.port_net(port).cluster_id: port for port in other_ports if port in self.ports}
        grown = True
        while grown:
            grown = False
            for device in self.devices:
                if not device.resistor:
                    continue
                ends = [self.net_at(*device.pins[pin]) for pin in RESISTOR_PINS]
                ids = {end.cluster_id for end in ends}
                if ids & set(nets) and not ids <= set(nets):
                    new = next(end for end in ends if end.cluster_id not in nets)
                    if new.cluster_id in others:
                        raise LegOpen("a resistor joins the leg of %s to port %s" % ("/".join(ports), others[new.cluster_id]))
                    nets[new.cluster_id] = new
                    grown = True
        return list(nets.values())

    def net_name(self, net):
        for name, pieces in self.ports.items():
            for layer, box in pieces:
                if self.net_at(layer, box).cluster_id == net.cluster_id:
                    return name
        return "net%d" % net.cluster_id

    # --------------------------------------------------------------------------
    # Resistance of one net
    # --------------------------------------------------------------------------

    def net_r(self, net):
        """Ohms from the net's ports to its device terminals, or between two
        ports (no devices) or two device terminals (no port)."""
        shapes = {name: self.l2n.shapes_of_net(net, self.metal[name], True) for name in METALS}
        cuts = {name: self.l2n.shapes_of_net(net, self.cut[name], True) for name in VIAS}

        terminals = []
        for index, device in enumerate(self.devices):
            owned = {}
            for name, wires in list(shapes.items()) + list(cuts.items()):
                layer = METAL_LAYERS.get(name) or VIA_LAYERS[name]
                piece = wires & self._device_region(device, layer)
                if not piece.is_empty():
                    owned[name] = piece
            if any(name in METALS for name in owned):
                terminals.append(("device%d" % index, owned))

        ports = []
        name = self.net_name(net)
        for index, (layer, box) in enumerate(self.ports.get(name, [])):
            piece = shapes[layer] & kdb.Region(box)
            if not piece.is_empty():
                ports.append(("port%d" % index, {layer: piece}))

        if ports and terminals:
            first, second = ports, terminals
        elif len(ports) == 2 and not terminals:
            first, second = ports[:1], ports[1:]
        elif len(terminals) == 2 and not ports:
            first, second = terminals[:1], terminals[1:]
        else:
            raise LegError("net %s has %d ports and %d device terminals; its R is not defined"
                           % (name, len(ports), len(terminals)))

        resistors = self._network(shapes, cuts, first + second)
        return effective_resistance(resistors, {key for key, _ in first}, {key for key, _ in second})

    def _device_region(self, device, layer):
        key = (device.cell, layer)
        if not hasattr(self, "_cell_regions"):
            self._cell_regions = {}
        if key not in self._cell_regions:
            cell = self.layout.cell(device.cell)
            self._cell_regions[key] = kdb.Region(cell.begin_shapes_rec(self.layout.layer(*layer)))
        return self._cell_regions[key].transformed(device.trans)

    def _network(self, shapes, cuts, terminals):
        """Resistors of a raster of the net: cells of each metal, joined to
        their neighbours by the sheet resistance and across layers by vias."""
        resistors = []
        node_of = {}
        layers = {}

        for name in METALS:
            boxes = _boxes(shapes[name])
            if not boxes:
                continue
            edges_x, edges_y = set(), set()
            for box in boxes:
                edges_x.update((box.left, box.right))
                edges_y.update((box.bottom, box.top))
            for via, (low, high) in VIAS.items():
                if name in (low, high):
                    for box in _boxes(cuts[via]):
                        edges_x.update((box.left, box.right))
                        edges_y.update((box.bottom, box.top))
            for _, owned in terminals:
                if name in owned:
                    for box in _boxes(owned[name]):
                        edges_x.update((box.left, box.right))
                        edges_y.update((box.bottom, box.top))
            xs, ys = _refine(sorted(edges_x)), _refine(sorted(edges_y))
            inside = np.zeros((len(xs) - 1, len(ys) - 1), dtype=bool)
            for box in boxes:
                inside[_span(xs, box.left, box.right), _span(ys, box.bottom, box.top)] = True

            labels = np.full(inside.shape, None, dtype=object)
            for key, owned in terminals:
                if name in owned:
                    for box in _boxes(owned[name]):
                        region = (_span(xs, box.left, box.right), _span(ys, box.bottom, box.top))
                        labels[region] = np.where(inside[region], key, None)
            layers[name] = (xs, ys, inside, labels)

            def node(i, j, name=name, labels=labels):
                return labels[i, j] or (name, i, j)

            # centre to centre; the half of a cell inside an ideal terminal is left out
            sheet = self.sheets[name]
            wire = labels == None  # noqa: E711  (element-wise)
            half_x, half_y = np.diff(xs) / 2, np.diff(ys) / 2
            for i, j in zip(*np.nonzero(inside[:-1, :] & inside[1:, :])):
                length = half_x[i] * wire[i, j] + half_x[i + 1] * wire[i + 1, j]
                if length:
                    resistors.append((node(i, j), node(i + 1, j), sheet * length / (2 * half_y[j])))
            for i, j in zip(*np.nonzero(inside[:, :-1] & inside[:, 1:])):
                length = half_y[j] * wire[i, j] + half_y[j + 1] * wire[i, j + 1]
                if length:
                    resistors.append((node(i, j), node(i, j + 1), sheet * length / (2 * half_x[i])))
            node_of[name] = node

        # a via owned by one device is inside an ideal terminal
        owned_cuts = {via: kdb.Region() for via in VIAS}
        for _, owned in terminals:
            for via in VIAS:
                if via in owned:
                    owned_cuts[via] += owned[via]

        for via, (low, high) in VIAS.items():
            per_via, area_itf = self.vias[via]
            for count, box in enumerate(_boxes(cuts[via] - owned_cuts[via])):
                area = box.width() * box.height() * 1e-6
                ohms = per_via * area_itf / area
                centre = ("cut", via, count)
                for name in (low, high):
                    if name not in layers:
                        continue
                    xs, ys, inside, _ = layers[name]
                    columns, rows = _span(xs, box.left, box.right), _span(ys, box.bottom, box.top)
                    for i in range(columns.start, columns.stop):
                        for j in range(rows.start, rows.stop):
                            if inside[i, j]:
                                share = (xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]) * 1e-6 / area
                                resistors.append((centre, node_of[name](i, j), ohms / 2 / share))
        return resistors


def _refine(edges):
    """Grid lines at every edge, with more lines so no cell is over REFINE_NM."""
    lines = [edges[0]]
    for low, high in zip(edges, edges[1:]):
        steps = max(1, math.ceil((high - low) / REFINE_NM))
        lines += [low + (high - low) * step // steps for step in range(1, steps + 1)]
    return np.array(lines)


def _span(lines, low, high):
    return slice(int(np.searchsorted(lines, low)), int(np.searchsorted(lines, high)))


def _read_gds(path):
    try:
        with open(path, "rb") as handle:
            if handle.read(4) != GDS_HEADER:
                raise LegError("%s is not a GDS file" % path)
    except OSError as error:
        raise LegError("cannot read %s: %s" % (path, error)) from None
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LegError("cannot read %s: %s" % (path, error)) from None
    if layout.top_cell() is None:
        raise LegError("%s has no single top cell" % path)
    return layout


def _read_json(path, what):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise LegError("cannot read the %s %s: %s" % (what, path, error)) from None
    except json.JSONDecodeError as error:
        raise LegError("the %s %s is not valid JSON: %s" % (what, path, error)) from None


# ------------------------------------------------------------------------------
# Check of one cell
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Leg:
    group: str
    name: str
    nets: int
    r_magic: object     # ohms or None
    r_trace: float
    c_farads: float

    @property
    def r(self):
        return self.r_magic if self.r_magic is not None else self.r_trace

    @property
    def source(self):
        return "magic" if self.r_magic is not None else "trace"


@dataclasses.dataclass
class Group:
    cell: str
    name: str
    legs: list
    r_percent: float
    c_percent: float
    failures: list

    @property
    def passed(self):
        return not self.failures


def mismatch_percent(values):
    """Largest over least, less one, in percent: the worst pair of the group."""
    least, most = min(values), max(values)
    if not least > 0:
        return math.inf
    return 100.0 * (most - least) / least


def leg_groups(record):
    groups = record.get("legs") if isinstance(record, dict) else None
    if not isinstance(groups, list):
        raise LegError("the record has no list of legs")
    for group in groups:
        legs = group.get("legs") if isinstance(group, dict) else None
        if (not isinstance(group.get("group"), str) or not isinstance(legs, dict) or len(legs) < 2
                or not all(isinstance(ports, list) and ports and all(isinstance(port, str) for port in ports)
                           for ports in legs.values())):
            raise LegError("leg group %r is garbled: it needs a name and two or more legs of port names" % (group,))
    return groups


def judge(cell, name, legs, failures, tolerance=TOLERANCE_PERCENT):
    """The group's verdict: every leg has R and C, and the worst pair of
    legs differs by no more than the tolerance in each."""
    failures = list(failures)
    r_percent = c_percent = math.inf
    if not failures:
        for leg in legs:
            if not leg.r > ZERO_OHMS:
                failures.append("%s: zero R" % leg.name)
            if not leg.c_farads > 0:
                failures.append("%s: no C in the extracted netlist" % leg.name)
        if len({leg.source for leg in legs}) > 1:
            failures.append("R of some legs from Magic and of others from the trace")
    if not failures:
        r_percent = mismatch_percent([leg.r for leg in legs])
        c_percent = mismatch_percent([leg.c_farads for leg in legs])
        if r_percent > tolerance:
            failures.append("R differs by %.2f %%" % r_percent)
        if c_percent > tolerance:
            failures.append("C differs by %.2f %%" % c_percent)
    return Group(cell, name, legs, r_percent, c_percent, failures)


def check_cell(cell, build_dir, extracted_dir, itf_path, tolerance=TOLERANCE_PERCENT):
    record = _read_json(os.path.join(build_dir, "json", cell + ".json"), "cell record")
    groups = leg_groups(record)
    if not groups:
        return []
    netlist = read_netlist(os.path.join(extracted_dir, cell + ".spice"), cell)
    trace = Trace(os.path.join(build_dir, "gds", cell + ".gds"),
                  os.path.join(build_dir, "templates", "templates.json"), itf_path)

    results = []
    for group in groups:
        legs, failures = [], []
        all_ports = {port for ports in group["legs"].values() for port in ports}
        for name, ports in group["legs"].items():
            others = all_ports - set(ports)
            try:
                nets = netlist_leg_nets(netlist, ports, others)
                magic = [netlist_net_r(netlist, net) for net in sorted(nets)]
                r_magic = None if any(value is None for value in magic) else sum(magic)
                traced = trace.leg_nets(ports, others)
                if len(traced) != len(nets):
                    raise LegOpen("the GDS gives %d nets on the leg and the netlist %d" % (len(traced), len(nets)))
                r_trace = sum(trace.net_r(net) for net in traced)
                legs.append(Leg(group["group"], name, len(nets), r_magic, r_trace, netlist_leg_c(netlist, nets)))
            except LegOpen as error:
                failures.append("%s: %s" % (name, error))
        results.append(judge(cell, group["group"], legs, failures, tolerance))
    return results


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def report(groups):
    lines = ["%-26s %-10s %-6s %4s %10s %10s %-6s %9s %7s %7s  %s"
             % ("cell", "group", "leg", "nets", "R magic", "R trace", "used", "C fF", "R %", "C %", "result")]
    for group in groups:
        for index, leg in enumerate(group.legs):
            magic = "-" if leg.r_magic is None else "%.3f" % leg.r_magic
            tail = ("%7.2f %7.2f  %s" % (group.r_percent, group.c_percent, "pass" if group.passed else "FAIL")
                    if index == 0 else "")
            lines.append("%-26s %-10s %-6s %4d %10s %10.3f %-6s %9.3f %s"
                         % (group.cell, group.name, leg.name, leg.nets, magic, leg.r_trace, leg.source,
                            leg.c_farads * 1e15, tail))
        for failure in group.failures:
            lines.append("%-26s %-10s FAIL: %s" % (group.cell, group.name, failure))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flowquad.leg_check")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--itf", default=default_itf())
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_PERCENT)
    arguments = parser.parse_args(argv)

    groups = []
    try:
        for cell in arguments.cells:
            groups += check_cell(cell, arguments.build, arguments.extracted, arguments.itf, arguments.tolerance)
    except LegError as error:
        print("leg_check: %s" % error, file=sys.stderr)
        return 2
    print(report(groups))
    failed = [group for group in groups if not group.passed]
    print("%d leg groups, %d matched within %g %%, %d failed"
          % (len(groups), len(groups) - len(failed), arguments.tolerance, len(failed)))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
