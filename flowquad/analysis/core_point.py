# ==============================================================================
# core_point.py  Design point of the mixer core at one corner
# ==============================================================================

import argparse
import os
import re
import sys
import tempfile
from dataclasses import dataclass, fields

from ..hbt_probes import ProbeError, parse_netlist, vector_name
from .hbt_op import (LIMITS, ROOT, UNITS, HbtPoint, OperatingPointError, checked_fields, load_json,
                     printed_values, read_log, run_ngspice, simulate, write_json)
from .kit import KitError, cmim, corner as read_corner, lib_lines, resistor, spice_number

NETLIST    = os.path.join(ROOT, "build", "spice", "mixer_core.spice")
BENCH      = os.path.join(ROOT, "benches", "conversion.sp")
TOP        = "mixer_core"
BENCH_NETS = ["vcc", "0", "rfp", "rfn", "lop", "lon", "ifp", "ifn"]
HBTS       = {"transconductor": "Q1", "quad": "Q3", "feedback": "Q7"}
RESISTORS  = {"re": ("RE1", "rsil"), "rl": ("RL1", "rppd"), "rc_load": ("RC1", "rppd"), "rf": ("RF1", "rppd")}
CAPACITORS = {"ce": "CE1", "cb": "CB"}
TAIL       = ("MT1", "sg13_hv_nmos")
# drain junction and gate-drain overlap; the gate sits on vbn, an AC ground
TAIL_CAPACITANCES = ("cjd", "cgdol")
PASSIVE_UNITS = {"vdd": "V", "re": "ohm", "ce": "F", "cb": "F", "rl": "ohm", "rc_load": "ohm", "rf": "ohm",
                 "c_if": "F", "c_tail": "F"}

DECK = """\
Mixer core operating point for the hand analysis
{libs}
.include {netlist}
.param vdd={vdd!r}
.temp {temp_c!r}
Vcc  vcc  0  {{vdd}}
Xdut vcc 0 rfp rfn lop lon ifp ifn mixer_core
{nodeset}
.control
set num_threads=1
op
print {prints}
.endc
.end
"""


@dataclass
class CorePoint:
    corner: str
    temp_c: float
    vdd: float
    re: float
    ce: float
    cb: float
    rl: float
    rc_load: float
    rf: float
    c_if: float
    c_tail: float
    transconductor: HbtPoint
    quad: HbtPoint
    feedback: HbtPoint

    def write(self, path):
        write_json(self, path)

    @classmethod
    def read(cls, path):
        data = load_json(path)
        kinds = dict({name: dict for name in HBTS}, corner=str)
        values = checked_fields(cls, data, path, kinds)
        for name in HBTS:
            values[name] = HbtPoint.from_dict(values[name], "%s: %s" % (path, name))
        return cls(**values)

    def table(self):
        lines = ["%-10s %-12s %s" % ("quantity", "value", "unit")]
        for name, unit in PASSIVE_UNITS.items():
            lines.append("%-10s %-12.4g %s" % (name, getattr(self, name), unit))
        lines += ["", "%-10s %-12s %-12s %-12s %s" % ("quantity", *(HBTS[name] for name in HBTS), "unit")]
        for item in fields(HbtPoint):
            if item.name in ("corner", "sources"):
                continue
            values = ["%-12.4g" % getattr(getattr(self, name), item.name) for name in HBTS]
            lines.append("%-10s %s %s" % (item.name, " ".join(values), UNITS[item.name]))
        return "\n".join(lines)


# ------------------------------------------------------------------------------
# Netlist and bench
# ------------------------------------------------------------------------------

def read_cell(netlist_path):
    try:
        netlist = parse_netlist(netlist_path)
    except ProbeError as error:
        raise OperatingPointError(str(error)) from None
    if TOP not in netlist.subckts:
        raise OperatingPointError("%s: no .subckt %s" % (netlist_path, TOP))
    return netlist, netlist.subckts[TOP]


def instance(cell, name, kind, where):
    for item in cell.instances:
        if item.name == "x" + name.lower():
            if item.subckt != kind.lower():
                raise OperatingPointError("%s: %s is %s, not %s" % (where, name, item.subckt, kind))
            return item
    raise OperatingPointError("%s: no instance %s in %s" % (where, name, TOP))


def parameter(item, key, where):
    if key not in item.params:
        raise OperatingPointError("%s:%d: %s has no %s" % (where, item.line, item.name, key))
    try:
        return spice_number(item.params[key], "%s:%d: %s %s" % (where, item.line, item.name, key))
    except KitError as error:
        raise OperatingPointError(str(error)) from None


def multiplier(item, where):
    return parameter(item, "m", where) if "m" in item.params else 1.0


def passives(cell, corner_table, where):
    """Resistor and capacitor values in SI at the corner's temperature."""
    values = {}
    for name, (label, kind) in RESISTORS.items():
        item = instance(cell, label, kind, where)
        width, length = parameter(item, "w", where), parameter(item, "l", where)
        values[name] = resistor(kind, width, length, corner_table) / multiplier(item, where)
    for name, label in CAPACITORS.items():
        item = instance(cell, label, "cap_cmim", where)
        width, length = parameter(item, "w", where), parameter(item, "l", where)
        values[name] = cmim(width, length, corner_table) * multiplier(item, where)
    return values


def bench_lines(bench_path):
    """The IF load capacitance and the .nodeset line of the conversion bench."""
    try:
        with open(bench_path) as handle:
            text = handle.read()
    except OSError as error:
        raise OperatingPointError("cannot read bench %s: %s" % (bench_path, error.strerror)) from None
    loads = dict(re.findall(r"^cif([12])\s+\S+\s+\S+\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE))
    for side in "12":
        if side not in loads:
            raise OperatingPointError("%s: no Cif%s line" % (bench_path, side))
    try:
        first, second = (spice_number(loads[side], "%s Cif%s" % (bench_path, side)) for side in "12")
    except KitError as error:
        raise OperatingPointError(str(error)) from None
    if first != second:
        raise OperatingPointError("%s: Cif1 is %g F but Cif2 %g F" % (bench_path, first, second))
    nodesets = re.findall(r"^\.nodeset\s.*$", text, re.MULTILINE | re.IGNORECASE)
    if len(nodesets) != 1:
        raise OperatingPointError("%s: %d .nodeset lines, not one" % (bench_path, len(nodesets)))
    return first, nodesets[0]


def terminals(netlist, cell, name, where):
    """Bench vectors of an npn13G2's collector, emitter and substrate."""
    item = instance(cell, name, "npn13g2", where)
    if len(item.nodes) != 4:
        raise OperatingPointError("%s:%d: %s has %d nodes, not 4 (c b e bn)" % (where, item.line, name, len(item.nodes)))
    ports = dict(zip(cell.ports, BENCH_NETS))

    def vector(net):
        if net in ports:
            return ports[net]
        return vector_name(net, lambda local: "xdut." + local, netlist)

    return item, [vector(item.nodes[index]) for index in (0, 2, 3)]


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def core_point(corner_table, netlist_path=NETLIST, bench_path=BENCH, workdir=None):
    netlist, cell = read_cell(netlist_path)
    values = passives(cell, corner_table, netlist_path)
    c_if, nodeset = bench_lines(bench_path)

    devices = {}
    for role, name in HBTS.items():
        item, nodes = terminals(netlist, cell, name, netlist_path)
        devices[role] = (parameter(item, "nx", netlist_path), "@q.xdut.%s.qnpn13g2[ic]" % item.name, nodes)
    tail = instance(cell, *TAIL, netlist_path)
    tail_vectors = ["@n.xdut.%s.nsg13_hv_nmos[%s]" % (tail.name, name) for name in TAIL_CAPACITANCES]
    prints = [current for _, current, _ in devices.values()] + tail_vectors
    prints += sorted({"v(%s)" % node for _, _, nodes in devices.values() for node in nodes if node != "0"})

    deck = DECK.format(libs="\n".join(lib_lines(corner_table)), netlist=os.path.abspath(netlist_path),
                       vdd=corner_table["vdd"], temp_c=corner_table["temp"], nodeset=nodeset,
                       prints=" ".join(prints))
    with tempfile.TemporaryDirectory(prefix="core_point_") as scratch:
        run = workdir or scratch
        log = run_ngspice(deck, run)
        levels = printed_values(read_log(log), prints, log)
        levels["v(0)"] = 0.0
        c_tail = sum(levels[vector] for vector in tail_vectors)
        if not c_tail > 0:
            raise OperatingPointError("%s: the tail %s has no drain capacitance (%g F)" % (log, TAIL[0], c_tail))

        points = {}
        for role, (nx, current, (collector, emitter, substrate)) in devices.items():
            voltage = {node: levels["v(%s)" % node] for node in (collector, emitter, substrate)}
            folder = os.path.join(run, role)
            os.makedirs(folder, exist_ok=True)
            points[role] = simulate(nx, levels[current], voltage[collector] - voltage[emitter], corner_table,
                                    workdir=folder, vsub=voltage[substrate] - voltage[emitter])

    return CorePoint(corner=corner_table["name"], temp_c=float(corner_table["temp"]),
                     vdd=float(corner_table["vdd"]), c_if=c_if, c_tail=c_tail, **values, **points)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flowquad.analysis.core_point",
                                     description="Design point of the mixer core at one corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--bench", default=BENCH)
    parser.add_argument("--json", help="write the point to this file")
    arguments = parser.parse_args(argv)

    try:
        point = core_point(read_corner(arguments.limits, arguments.corner), arguments.netlist, arguments.bench)
        if arguments.json:
            point.write(arguments.json)
    except (OperatingPointError, KitError, OSError) as error:
        print("flowquad.analysis.core_point: %s" % error, file=sys.stderr)
        return 2
    print(point.table())
    return 0


if __name__ == "__main__":
    sys.exit(main())
