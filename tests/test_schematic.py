# ==============================================================================
# test_schematic.py  Structure of the netlist written from the schematics
# ==============================================================================

import os

import pytest

from conftest import BUILD

NETLIST = os.path.join(BUILD, "spice", "mixer_core.spice")

PORTS = {
    "mixer_bias": ["vcc", "gnd", "vbn", "locm", "rfcm"],
    "mixer_core": ["vcc", "gnd", "rfp", "rfn", "lop", "lon", "ifp", "ifn"],
}
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "npn13g2", "rppd", "rsil", "cap_cmim"}
IDEAL_PREFIXES = set("RCLVIEGFHB")


class Instance:
    def __init__(self, line):
        tokens = line.split()
        positional = [token for token in tokens if "=" not in token]
        self.line = line
        self.name = tokens[0]
        self.nodes = positional[1:-1]
        self.model = positional[-1].lower() if len(positional) > 1 else ""
        self.params = {}
        for token in tokens:
            if "=" in token:
                key, value = token.split("=", 1)
                self.params[key.lower()] = value


# ------------------------------------------------------------------------------
# Netlist reader
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(text):
    """Subcircuits by name, or a list of what is wrong with the file."""
    subcircuits = {}
    problems = []
    current = None
    for line in logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            fields = line.split()
            if current is not None:
                problems.append("nested .subckt %s inside %s" % (fields[1], current))
            if len(fields) < 2:
                problems.append("unnamed .subckt")
                continue
            current = fields[1].lower()
            subcircuits[current] = {"ports": [port.lower() for port in fields[2:]], "instances": []}
        elif keyword == ".ends":
            if current is None:
                problems.append(".ends without .subckt")
            current = None
        elif keyword.startswith("."):
            problems.append("control line %r would break inclusion" % line)
        elif current is None:
            problems.append("top-level element %r" % line)
        else:
            subcircuits[current]["instances"].append(Instance(line))
    if current is not None:
        problems.append(".subckt %s has no .ends" % current)
    for name in PORTS:
        if name not in subcircuits:
            problems.append("no .subckt %s" % name)
        elif not subcircuits[name]["instances"]:
            problems.append(".subckt %s holds no instances" % name)
    return subcircuits, problems


@pytest.fixture(scope="module")
def netlist():
    if not os.path.isfile(NETLIST):
        pytest.fail("%s not found; run make" % NETLIST)
    with open(NETLIST) as handle:
        subcircuits, problems = read_netlist(handle.read())
    if problems:
        pytest.fail("%s is not a clean subcircuit netlist: %s" % (NETLIST, "; ".join(problems)))
    return subcircuits


def all_instances(netlist):
    return [(name, instance) for name, body in netlist.items() for instance in body["instances"]]


# ------------------------------------------------------------------------------
# Ports and hierarchy
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(PORTS))
def test_port_order(netlist, name):
    ports = netlist[name]["ports"]
    if ports != PORTS[name]:
        pytest.fail(".subckt %s has ports %s, expected %s" % (name, " ".join(ports), " ".join(PORTS[name])))


def test_core_holds_bias(netlist):
    users = [instance.name for instance in netlist["mixer_core"]["instances"] if instance.model == "mixer_bias"]
    if len(users) != 1:
        pytest.fail("mixer_core must instantiate mixer_bias once, found %d" % len(users))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def test_no_ideal_elements(netlist):
    ideal = ["%s: %s" % (name, instance.line) for name, instance in all_instances(netlist)
             if instance.name[0].upper() in IDEAL_PREFIXES]
    if ideal:
        pytest.fail("ideal elements in the netlist:\n" + "\n".join(ideal))


def test_only_kit_devices_and_own_subcircuits(netlist):
    known = KIT_DEVICES | set(netlist)
    foreign = ["%s: %s" % (name, instance.line) for name, instance in all_instances(netlist)
               if not instance.name.upper().startswith("X") or instance.model not in known]
    if foreign:
        pytest.fail("instances that are neither kit devices nor subcircuits of this file:\n" + "\n".join(foreign))


def test_no_multiplier_on_subcircuits(netlist):
    scaled = ["%s: %s" % (name, instance.line) for name, instance in all_instances(netlist)
              if instance.model in netlist and "m" in instance.params]
    if scaled:
        pytest.fail("m= on subcircuit instances:\n" + "\n".join(scaled))


def test_kit_multiplier_is_one(netlist):
    scaled = ["%s: %s" % (name, instance.line) for name, instance in all_instances(netlist)
              if instance.model in KIT_DEVICES and instance.params.get("m", "1") != "1"]
    if scaled:
        pytest.fail("kit devices with m other than 1:\n" + "\n".join(scaled))


def test_every_hbt_has_nx(netlist):
    hbts = [(name, instance) for name, instance in all_instances(netlist) if instance.model == "npn13g2"]
    if not hbts:
        pytest.fail("no npn13G2 in %s" % NETLIST)
    bare = ["%s: %s" % (name, instance.line) for name, instance in hbts if not instance.params.get("nx")]
    if bare:
        pytest.fail("npn13G2 without Nx:\n" + "\n".join(bare))


# ------------------------------------------------------------------------------
# Mirror fingers
# ------------------------------------------------------------------------------

def thin_fingers(instances):
    """Mirror devices (gate on vbn) with a finger of 2 % or less of the device."""
    thin = []
    for instance in instances:
        if instance.model != "sg13_hv_nmos" or instance.nodes[1:2] != ["vbn"]:
            continue
        fingers = int(instance.params.get("ng", "1"))
        if 100.0 / fingers <= 2.0:
            thin.append(instance.line)
    return thin


def test_mirror_fingers_over_two_percent(netlist):
    mirrors = [instance for _, instance in all_instances(netlist) if instance.nodes[1:2] == ["vbn"]]
    if len(mirrors) < 5:
        pytest.fail("expected the tails MT1 to MT3 and MNB, MNR on vbn, found %d devices" % len(mirrors))
    thin = thin_fingers(mirrors)
    if thin:
        pytest.fail("mirror fingers of 2 % or less, below what LVS can catch when one is dropped:\n" + "\n".join(thin))


@pytest.mark.parametrize("fingers, thin", [(49, False), (50, True), (51, True)])
def test_finger_rule_at_its_edge(fingers, thin):
    line = "XMT1 e1 vbn gnd gnd sg13_hv_nmos w=%du l=2u ng=%d m=1" % (20 * fingers, fingers)
    assert bool(thin_fingers([Instance(line)])) == thin
