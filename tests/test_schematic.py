# ==============================================================================
# test_schematic.py  Structure of the netlist written from the schematics
# ==============================================================================

import os

import pytest

from conftest import BUILD
from flowquad.hbt_probes import ProbeError, parse_instance, parse_netlist, tokens

NETLIST = os.path.join(BUILD, "spice", "mixer_core.spice")

PORTS = {
    "mixer_bias": ["vcc", "gnd", "vbn", "locm", "rfcm"],
    "mixer_core": ["vcc", "gnd", "rfp", "rfn", "lop", "lon", "ifp", "ifn"],
}
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "npn13g2", "rppd", "rsil", "cap_cmim"}


# ------------------------------------------------------------------------------
# Netlist reader
# ------------------------------------------------------------------------------

def read_netlist(path):
    """Subcircuits by name, or a list of what is wrong with the file."""
    try:
        netlist = parse_netlist(path)
    except ProbeError as error:
        return {}, [str(error)]
    problems = []
    for number, statement in netlist.outside:
        kind = "control line" if statement.startswith(".") else "top-level element"
        problems.append("%s %r at line %d would break inclusion" % (kind, statement, number))
    for name in PORTS:
        if name not in netlist.subckts:
            problems.append("no .subckt %s" % name)
        elif not netlist.subckts[name].instances:
            problems.append(".subckt %s holds no instances" % name)
    return netlist.subckts, problems


@pytest.fixture(scope="module")
def netlist():
    if not os.path.isfile(NETLIST):
        pytest.fail("%s not found; run make" % NETLIST)
    subcircuits, problems = read_netlist(NETLIST)
    if problems:
        pytest.fail("%s is not a clean subcircuit netlist: %s" % (NETLIST, "; ".join(problems)))
    return subcircuits


def all_instances(netlist):
    return [(name, instance) for name, body in netlist.items() for instance in body.instances]


def where(name, instance):
    return "%s: %s at line %d" % (name, instance.name, instance.line)


# ------------------------------------------------------------------------------
# Ports and hierarchy
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(PORTS))
def test_port_order(netlist, name):
    ports = netlist[name].ports
    if ports != PORTS[name]:
        pytest.fail(".subckt %s has ports %s, expected %s" % (name, " ".join(ports), " ".join(PORTS[name])))


def test_core_holds_bias(netlist):
    users = [instance.name for instance in netlist["mixer_core"].instances if instance.subckt == "mixer_bias"]
    if len(users) != 1:
        pytest.fail("mixer_core must instantiate mixer_bias once, found %d" % len(users))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def test_no_ideal_elements(netlist):
    ideal = ["%s: %r at line %d" % (name, statement, number)
             for name, body in netlist.items() for number, statement in body.elements]
    if ideal:
        pytest.fail("elements other than subcircuit instances (ideal or unknown):\n" + "\n".join(ideal))


def test_only_kit_devices_and_own_subcircuits(netlist):
    known = KIT_DEVICES | set(netlist)
    foreign = [where(name, instance) for name, instance in all_instances(netlist) if instance.subckt not in known]
    if foreign:
        pytest.fail("instances that are neither kit devices nor subcircuits of this file:\n" + "\n".join(foreign))


def test_no_multiplier_on_subcircuits(netlist):
    scaled = [where(name, instance) for name, instance in all_instances(netlist)
              if instance.subckt in netlist and "m" in instance.params]
    if scaled:
        pytest.fail("m= on subcircuit instances:\n" + "\n".join(scaled))


def test_kit_multiplier_is_one(netlist):
    scaled = [where(name, instance) for name, instance in all_instances(netlist)
              if instance.subckt in KIT_DEVICES and instance.params.get("m", "1") != "1"]
    if scaled:
        pytest.fail("kit devices with m other than 1:\n" + "\n".join(scaled))


def test_every_hbt_has_nx(netlist):
    hbts = [(name, instance) for name, instance in all_instances(netlist) if instance.subckt == "npn13g2"]
    if not hbts:
        pytest.fail("no npn13G2 in %s" % NETLIST)
    bare = [where(name, instance) for name, instance in hbts if not instance.params.get("nx")]
    if bare:
        pytest.fail("npn13G2 without Nx:\n" + "\n".join(bare))


# ------------------------------------------------------------------------------
# Mirror fingers
# ------------------------------------------------------------------------------

def thin_fingers(instances):
    """Mirror devices (gate on vbn) with a finger of 2 % or less of the device."""
    thin = []
    for instance in instances:
        if instance.subckt != "sg13_hv_nmos" or instance.nodes[1:2] != ["vbn"]:
            continue
        fingers = int(instance.params.get("ng", "1"))
        if 100.0 / fingers <= 2.0:
            thin.append("%s ng=%d" % (instance.name, fingers))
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
    line = "xmt1 e1 vbn gnd gnd sg13_hv_nmos w=%du l=2u ng=%d m=1" % (20 * fingers, fingers)
    instance = parse_instance("case", 1, tokens("case", 1, line))
    assert bool(thin_fingers([instance])) == thin


# ------------------------------------------------------------------------------
# The reader on broken netlists
# ------------------------------------------------------------------------------

CLEAN = """\
.subckt mixer_bias vcc gnd vbn locm rfcm
XM1 n1 n1 gnd gnd sg13_hv_nmos w=4u l=2u ng=1 m=1
.ends
.subckt mixer_core vcc gnd rfp rfn lop lon ifp ifn
XB vcc gnd vbn locm rfcm mixer_bias
.ends
"""


@pytest.mark.parametrize("text, message", [
    (CLEAN.replace(".ends\n.subckt mixer_core", ".subckt mixer_core"), "inside .subckt"),
    (CLEAN + "XQ9 a b c gnd npn13G2 Nx=2\n", "top-level element"),
    (CLEAN + ".end\n", "control line '.end'"),
    (CLEAN.replace(".subckt mixer_bias vcc gnd vbn locm rfcm\nXM1 n1 n1 gnd gnd sg13_hv_nmos w=4u l=2u ng=1 m=1\n.ends\n", ""),
     "no .subckt mixer_bias"),
    (CLEAN[:-len(".ends\n")], "has no .ends"),
])
def test_reader_names_what_is_wrong(tmp_path, text, message):
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    subcircuits, problems = read_netlist(str(path))
    assert any(message in problem for problem in problems), problems


def test_reader_passes_a_clean_netlist(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text(CLEAN)
    assert read_netlist(str(path))[1] == []


def test_ideal_element_is_kept_for_the_check(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text(CLEAN.replace("XB vcc", "R1 vcc gnd 1k\nXB vcc"))
    subcircuits, problems = read_netlist(str(path))
    assert problems == []
    assert subcircuits["mixer_core"].elements == [(5, "R1 vcc gnd 1k")]
