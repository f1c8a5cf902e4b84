# ==============================================================================
# hbt_probes.py  VCE probes of every npn13G2 in a netlist
# ==============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass, field

HBT_SUBCKT   = "npn13g2"
HBT_PORTS    = 4            # c b e bn
GROUND_NAMES = ("0", "gnd")
PROBE_LINE   = re.compile(r"probe\s+(\S+)\s+vce_max\s*=\s*(\S*)\s*")
NUMBER       = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
BAD_NET      = re.compile(r'["()]')


class ProbeError(Exception):
    """The netlist, the log or the request cannot give a complete HBT list."""


@dataclass
class Instance:
    name: str
    nodes: list
    subckt: str
    line: int
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list
    line: int
    instances: list = field(default_factory=list)
    elements: list = field(default_factory=list)    # (line, statement) of lines not starting with X


@dataclass
class Netlist:
    path: str
    subckts: dict
    global_nets: set
    outside: list = field(default_factory=list)     # (line, statement) outside every .subckt


@dataclass
class Hbt:
    device: str
    collector: str
    emitter: str


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def read_text(path, what):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except FileNotFoundError:
        raise ProbeError("no %s at %s" % (what, path)) from None
    except OSError as error:
        raise ProbeError("cannot read %s %s: %s" % (what, path, error.strerror)) from None
    if b"\0" in data:
        raise ProbeError("%s %s is not text" % (what, path))
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError:
        raise ProbeError("%s %s is not UTF-8 text" % (what, path)) from None


def strip_comment(text):
    """Drop the ; and $ end-of-line comments that ngspice accepts."""
    text = text.split(";", 1)[0]
    return re.split(r"\s\$", text, maxsplit=1)[0]


def logical_lines(path, text):
    """(line number, text) of each statement, continuations joined, comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ProbeError("%s:%d: continuation line with nothing to continue" % (path, number))
            lines[-1][1] += " " + strip_comment(stripped[1:])
            continue
        lines.append([number, strip_comment(stripped)])
    return [(number, statement.strip()) for number, statement in lines]


def tokens(path, number, statement):
    """Whitespace tokens, with {..} and '..' expressions kept whole and a = b joined."""
    words, current, closing = [], "", []
    for character in statement:
        if closing:
            current += character
            if character == closing[-1]:
                closing.pop()
            elif character == "{":
                closing.append("}")
        elif character in "{'":
            current += character
            closing.append("}" if character == "{" else "'")
        elif character == "}":
            raise ProbeError("%s:%d: unbalanced '}' in %r" % (path, number, statement))
        elif character.isspace():
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if closing:
        raise ProbeError("%s:%d: unbalanced %r in %r" % (path, number, closing[-1], statement))
    if current:
        words.append(current)

    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def parse_instance(path, number, words):
    """An X line: name, nodes, subcircuit, then parameters."""
    end = len(words)
    for index, word in enumerate(words):
        if "=" in word or word == "params:":
            end = index
            break
    if end < 2:
        raise ProbeError("%s:%d: instance %s names no subcircuit" % (path, number, words[0]))
    params = {}
    for word in words[end:]:
        if "=" not in word and word != "params:":
            raise ProbeError("%s:%d: instance %s has %r among its parameters" % (path, number, words[0], word))
        if "=" in word:
            key, value = word.split("=", 1)
            params[key] = value
    return Instance(words[0], words[1:end - 1], words[end - 1], number, params)


def parse_netlist(path):
    subckts, global_nets, outside = {}, set(), []
    current = None
    in_control = False

    for number, statement in logical_lines(path, read_text(path, "netlist")):
        words = tokens(path, number, statement.lower())
        keyword = words[0]

        # control blocks hold commands, not elements
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
            outside.append((number, statement))
            continue

        if keyword == ".subckt":
            if current is not None:
                raise ProbeError("%s:%d: .subckt inside .subckt %s (nested definitions are not read)"
                                 % (path, number, current.name))
            if len(words) < 2:
                raise ProbeError("%s:%d: .subckt without a name" % (path, number))
            name = words[1]
            if name in subckts:
                raise ProbeError("%s:%d: subcircuit %s is defined twice (first at line %d)"
                                 % (path, number, name, subckts[name].line))
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = Subckt(name, ports, number)
            subckts[name] = current
        elif keyword == ".ends":
            if current is None:
                raise ProbeError("%s:%d: .ends without .subckt" % (path, number))
            current = None
        elif keyword == ".global":
            global_nets.update(words[1:])
        elif current is None:
            outside.append((number, statement))
            if keyword == ".end":
                break
        elif keyword.startswith("x"):
            current.instances.append(parse_instance(path, number, words))
        else:
            current.elements.append((number, statement))

    if current is not None:
        raise ProbeError("%s:%d: .subckt %s has no .ends" % (path, current.line, current.name))
    if in_control:
        raise ProbeError("%s: .control has no .endc" % path)
    return Netlist(path, subckts, global_nets, outside)


# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------

def vector_name(net, local, netlist):
    """ngspice turns every net called gnd into node 0, even inside a subcircuit."""
    if net in GROUND_NAMES:
        return "0"
    if net in netlist.global_nets:
        return net
    return local(net)


def find_hbts(netlist, top, prefix, bench_nets=None):
    """Every npn13G2 below top, with its collector and emitter as bench vectors."""
    top, prefix = top.lower(), prefix.lower()
    if top not in netlist.subckts:
        raise ProbeError("%s: no .subckt %s" % (netlist.path, top))
    cell = netlist.subckts[top]

    if bench_nets is None:
        bench_nets = cell.ports
    bench_nets = [net.strip().lower() for net in bench_nets]
    if not all(bench_nets):
        raise ProbeError("empty name among the bench nets %s" % ",".join(bench_nets))
    if len(bench_nets) != len(cell.ports):
        raise ProbeError("%s has %d ports (%s) but %d bench nets were given"
                         % (top, len(cell.ports), " ".join(cell.ports), len(bench_nets)))
    top_nets = {port: vector_name(net, lambda name: name, netlist) for port, net in zip(cell.ports, bench_nets)}

    hbts = []
    walk(netlist, cell, prefix, top_nets, [top], hbts)
    if not hbts:
        raise ProbeError("%s: no npn13G2 below %s" % (netlist.path, top))
    return hbts


def walk(netlist, cell, path, port_nets, stack, hbts):
    def resolve(net):
        if net in port_nets:
            return port_nets[net]
        return vector_name(net, lambda name: "%s.%s" % (path, name), netlist)

    seen = {}
    for instance in cell.instances:
        if instance.name in seen:
            raise ProbeError("%s:%d: instance %s already placed in %s at line %d"
                             % (netlist.path, instance.line, instance.name, cell.name, seen[instance.name]))
        seen[instance.name] = instance.line
        device = "%s.%s" % (path, instance.name)

        if instance.subckt == HBT_SUBCKT:
            if len(instance.nodes) != HBT_PORTS:
                raise ProbeError("%s:%d: npn13G2 %s has %d nodes, not %d (c b e bn)"
                                 % (netlist.path, instance.line, instance.name, len(instance.nodes), HBT_PORTS))
            hbts.append(Hbt(device, resolve(instance.nodes[0]), resolve(instance.nodes[2])))
            continue

        # kit devices have no definition here and are leaves
        child = netlist.subckts.get(instance.subckt)
        if child is None:
            continue
        if child.name in stack:
            raise ProbeError("%s:%d: %s instantiates itself through %s"
                             % (netlist.path, instance.line, child.name, " > ".join(stack)))
        if len(instance.nodes) != len(child.ports):
            raise ProbeError("%s:%d: %s has %d nodes but %s has %d ports"
                             % (netlist.path, instance.line, instance.name, len(instance.nodes),
                                child.name, len(child.ports)))
        child_nets = {port: resolve(node) for port, node in zip(child.ports, instance.nodes)}
        walk(netlist, child, device, child_nets, stack + [child.name], hbts)


# ------------------------------------------------------------------------------
# Probe script
# ------------------------------------------------------------------------------

def voltage(vector):
    if vector == "0":
        return "0"
    if BAD_NET.search(vector):
        raise ProbeError("net %s cannot be named in an ngspice expression" % vector)
    return 'v("%s")' % vector


def probe_script(hbts, netlist_path, top):
    lines = ["*ng_script",
             "* VCE probes of the %d npn13G2 below %s in %s" % (len(hbts), top, netlist_path),
             "* written by python -m flowquad.hbt_probes, sourced after op or tran",
             "",
             "let vce_max_all = -1e30",
             "let vce_probe_count = 0",
             "set vce_max_device = none"]

    # A failed let leaves vce_probe undefined, so the echo shows no number and
    # the count is not raised. Unlet first to avoid echoing the previous value.
    for hbt in hbts:
        lines += ["",
                  "unlet vce_probe",
                  "let vce_probe = vecmax(%s - %s)" % (voltage(hbt.collector), voltage(hbt.emitter)),
                  "echo probe %s vce_max = $&vce_probe" % hbt.device,
                  "let vce_probe_count = vce_probe_count + 1 + 0 * vce_probe",
                  "if vce_probe > vce_max_all",
                  "  let vce_max_all = vce_probe",
                  "  set vce_max_device = %s" % hbt.device,
                  "end"]

    lines += ["",
              "* remove a partial maximum to avoid passing a limit on too few devices",
              "if vce_probe_count < %d" % len(hbts),
              "  unlet vce_max_all",
              "  set vce_max_device = none",
              "end",
              "unlet vce_probe",
              "unlet vce_probe_count"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Log check
# ------------------------------------------------------------------------------

def read_probes(path):
    """Count of probe lines of each device in an ngspice log."""
    counts = {}
    for number, line in enumerate(read_text(path, "log").splitlines(), start=1):
        line = line.strip()
        if not re.match(r"probe\s", line):
            continue
        match = PROBE_LINE.fullmatch(line)
        if not match:
            raise ProbeError("%s:%d: garbled probe line %r" % (path, number, line))
        device, value = match.groups()
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise ProbeError("%s:%d: probe of %s has no number (%r)" % (path, number, device, value))
        counts[device] = counts.get(device, 0) + 1
    return counts


def check_log(hbts, log_path):
    """Every device once per sourced run of the script, and nothing else."""
    devices = [hbt.device for hbt in hbts]
    counts = read_probes(log_path)

    missing = [device for device in devices if device not in counts]
    if missing:
        raise ProbeError("%s: no probe of %d npn13G2: %s" % (log_path, len(missing), " ".join(missing)))
    unknown = sorted(set(counts) - set(devices))
    if unknown:
        raise ProbeError("%s: probe of a device not in the netlist: %s" % (log_path, " ".join(unknown)))
    passes = counts[devices[0]]
    uneven = [device for device in devices if counts[device] != passes]
    if uneven:
        raise ProbeError("%s: %s probed %d times but %s %d times"
                         % (log_path, devices[0], passes, uneven[0], counts[uneven[0]]))
    return len(devices)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flowquad.hbt_probes",
                                     description="VCE probes of every npn13G2 in a netlist")
    commands = parser.add_subparsers(dest="command", required=True)

    write = commands.add_parser("write", help="write the ngspice probe script")
    write.add_argument("netlist")
    write.add_argument("--top", required=True)
    write.add_argument("--prefix", required=True, help="instance path of the top cell in the bench")
    write.add_argument("--nets", required=True, metavar="NET,NET,...",
                       help="bench nets on the ports of the top cell, in port order")
    write.add_argument("--out", required=True)

    check = commands.add_parser("check", help="check a run log for a probe of every npn13G2")
    check.add_argument("netlist")
    check.add_argument("log")
    check.add_argument("--top", required=True)
    check.add_argument("--prefix", required=True)

    arguments = parser.parse_args(argv)
    try:
        netlist = parse_netlist(arguments.netlist)
        if arguments.command == "write":
            hbts = find_hbts(netlist, arguments.top, arguments.prefix, arguments.nets.split(","))
            script = probe_script(hbts, arguments.netlist, arguments.top)
            with open(arguments.out, "w") as handle:
                handle.write(script)
        else:
            count = check_log(find_hbts(netlist, arguments.top, arguments.prefix), arguments.log)
            print("hbt_count = %d" % count)
    except (ProbeError, OSError) as error:
        print("flowquad.hbt_probes: %s" % error, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
