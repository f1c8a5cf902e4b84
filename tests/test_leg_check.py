# ==============================================================================
# test_leg_check.py  Leg-matching check on written and drawn cases
# ==============================================================================

import json
import math
import os

import klayout.db as kdb
import pytest

from flowquad import leg_check
from flowquad.leg_check import Leg, LegError, LegOpen

CASES = os.path.join(os.path.dirname(__file__), "cases", "legs")
ITF = leg_check.default_itf()

METAL1, METAL2, METAL3 = (8, 0), (10, 0), (30, 0)
VIA2 = (29, 0)


def case(name):
    return os.path.join(CASES, name)


def leg(name, ohms, farads, source="trace"):
    return Leg("group", name, 1, ohms if source == "magic" else None, ohms, farads)


# ------------------------------------------------------------------------------
# Drawn cases: a GDS and a template record in a folder
# ------------------------------------------------------------------------------

def draw(folder, name, boxes, pins, devices=(), templates=None):
    """boxes: [((layer, datatype), x0, y0, x1, y1)] in nm; pins: [(net,
    (layer, datatype), x0, y0, x1, y1)]; devices: [(cell, x, y)]."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    cells = {}
    for cell_name, item in (templates or {}).items():
        cell = layout.create_cell(item["gds_cell"])
        for pin in item["pins"].values():
            (x0, y0), (x1, y1) = pin["box"]
            cell.shapes(layout.layer(*METAL1)).insert(kdb.Box(x0, y0, x1, y1))
        cells[item["gds_cell"]] = cell
    for cell_name, x, y in devices:
        top.insert(kdb.CellInstArray(cells[cell_name].cell_index(), kdb.Trans(x, y)))
    for layer, x0, y0, x1, y1 in boxes:
        top.shapes(layout.layer(*layer)).insert(kdb.Box(x0, y0, x1, y1))
    for net, (number, _), x0, y0, x1, y1 in pins:
        top.shapes(layout.layer(number, 0)).insert(kdb.Box(x0, y0, x1, y1))
        top.shapes(layout.layer(number, 2)).insert(kdb.Box(x0, y0, x1, y1))
        top.shapes(layout.layer(number, 25)).insert(kdb.Text(net, (x0 + x1) // 2, (y0 + y1) // 2))
    gds = os.path.join(folder, "gds", name + ".gds")
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    layout.write(gds)
    record = os.path.join(folder, "templates", "templates.json")
    os.makedirs(os.path.dirname(record), exist_ok=True)
    with open(record, "w") as handle:
        json.dump({"units": "nm", "dbu_um": 0.001, "cells": templates or {}}, handle)
    return gds, record


STRIP = {
    "strip": {
        "gds_cell": "fq_strip",
        "pcell": "rsil",
        "bbox": [[0, 0], [1000, 5500]],
        "pins": {
            "PLUS": {"layer": "Metal1", "box": [[0, 0], [1000, 500]]},
            "MINUS": {"layer": "Metal1", "box": [[0, 5000], [1000, 5500]]},
        },
    }
}


def two_wires(folder, name="route", width_n=1000):
    """P and N: 100 um Metal3 wires, 1 um wide (N as given), pins 2 um long at both ends."""
    boxes = [(METAL3, 0, 0, 100000, 1000), (METAL3, 0, 3000, 100000, 3000 + width_n)]
    pins = [
        ("P", METAL3, 0, 0, 2000, 1000), ("P", METAL3, 98000, 0, 100000, 1000),
        ("N", METAL3, 0, 3000, 2000, 3000 + width_n), ("N", METAL3, 98000, 3000, 100000, 3000 + width_n),
    ]
    return draw(folder, name, boxes, pins)


# ------------------------------------------------------------------------------
# Kit values
# ------------------------------------------------------------------------------

def test_kit_itf_gives_sheet_and_via_resistance():
    sheets, vias = leg_check.read_itf(ITF)
    assert sheets["Metal1"] == pytest.approx(0.110)
    assert sheets["Metal3"] == pytest.approx(0.088)
    assert vias["Via2"][0] == pytest.approx(9.0)


def test_itf_without_a_metal_fails(tmp_path):
    path = tmp_path / "short.itf"
    path.write_text("CONDUCTOR Metal1 {THICKNESS=0.4 RPSQ=0.110 }\nVIA Via1 { FROM=Metal1 TO=Metal2 AREA=0.0361 RPV=9 }\n")
    with pytest.raises(LegError, match="Metal2"):
        leg_check.read_itf(str(path))


def test_missing_itf_fails(tmp_path):
    with pytest.raises(LegError, match="ITF"):
        leg_check.read_itf(str(tmp_path / "none.itf"))


# ------------------------------------------------------------------------------
# Resistance between node groups
# ------------------------------------------------------------------------------

def test_series_and_parallel():
    resistors = [("a", "m", 2.0), ("m", "b", 3.0), ("a", "c", 5.0), ("c", "b", 5.0)]
    assert leg_check.effective_resistance(resistors, {"a"}, {"b"}) == pytest.approx(10.0 / 3.0)


def test_shorted_group():
    resistors = [("a", "b1", 4.0), ("a", "b2", 4.0)]
    assert leg_check.effective_resistance(resistors, {"a"}, {"b1", "b2"}) == pytest.approx(2.0)


def test_open_network_fails():
    with pytest.raises(LegOpen, match="no wiring"):
        leg_check.effective_resistance([("a", "m", 1.0), ("n", "b", 1.0)], {"a"}, {"b"})


def test_touching_terminals_fail():
    with pytest.raises(LegOpen, match="zero resistance"):
        leg_check.effective_resistance([("a", "b", 1.0)], {"a", "b"}, {"b"})


def test_negative_resistor_is_an_error():
    with pytest.raises(LegError, match="positive"):
        leg_check.effective_resistance([("a", "b", -1.0)], {"a"}, {"b"})


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

def test_single_net_legs_from_a_netlist():
    netlist = leg_check.read_netlist(case("pair.spice"), "pair")
    assert netlist.ports == ["P", "N", "VSS"]
    assert leg_check.netlist_net_r(netlist, "P") == pytest.approx(5.0)
    assert leg_check.netlist_leg_c(netlist, {"P"}) == pytest.approx(1.7e-15)
    assert leg_check.netlist_leg_c(netlist, {"N"}) == pytest.approx(1.7e-15)


def test_resistor_legs_walk_through_the_strips():
    netlist = leg_check.read_netlist(case("chain.spice"), "chain")
    nets = leg_check.netlist_leg_nets(netlist, ["A1", "B1"], {"A2", "B2"})
    assert nets == {"A1", "m1", "B1"}
    assert sum(leg_check.netlist_net_r(netlist, net) for net in nets) == pytest.approx(4.0)
    assert leg_check.netlist_leg_c(netlist, nets) == pytest.approx(4.5e-15)
    other = leg_check.netlist_leg_nets(netlist, ["A2", "B2"], {"A1", "B1"})
    assert sum(leg_check.netlist_net_r(netlist, net) for net in other) == pytest.approx(4.1)


def test_netlist_without_r_gives_none():
    netlist = leg_check.read_netlist(case("joined.spice"), "joined")
    assert leg_check.netlist_net_r(netlist, "A1") is None


def test_a_strip_into_another_leg_fails():
    netlist = leg_check.read_netlist(case("joined.spice"), "joined")
    with pytest.raises(LegOpen, match="A2"):
        leg_check.netlist_leg_nets(netlist, ["A1", "B1"], {"A2", "B2"})


@pytest.mark.parametrize("name, message", [
    ("garbled.spice", "cannot read"),
    ("unknown_element.spice", "cannot read"),
    ("unterminated.spice", "no .ends"),
])
def test_garbled_netlists_fail(name, message):
    with pytest.raises(LegError, match=message):
        leg_check.read_netlist(case(name), "pair")


def test_missing_netlist_or_subcircuit_fails(tmp_path):
    with pytest.raises(LegError, match="cannot read"):
        leg_check.read_netlist(str(tmp_path / "none.spice"), "pair")
    with pytest.raises(LegError, match="no subcircuit"):
        leg_check.read_netlist(case("pair.spice"), "other")


def test_port_missing_from_the_netlist_fails():
    netlist = leg_check.read_netlist(case("pair.spice"), "pair")
    with pytest.raises(LegError, match="no port Q"):
        leg_check.netlist_leg_nets(netlist, ["Q"], set())


# ------------------------------------------------------------------------------
# Verdict of a group
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("second, passed", [(101.9, True), (102.1, False)])
def test_r_tolerance(second, passed):
    group = leg_check.judge("cell", "g", [leg("a", 100.0, 1e-15), leg("b", second, 1e-15)], [])
    assert group.passed == passed


@pytest.mark.parametrize("second, passed", [(1.019e-15, True), (1.021e-15, False)])
def test_c_tolerance(second, passed):
    group = leg_check.judge("cell", "g", [leg("a", 10.0, 1e-15), leg("b", 10.0, second)], [])
    assert group.passed == passed


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_pair_in_any_order(order):
    legs = [leg("a", 100.0, 1e-15), leg("b", 101.0, 1e-15), leg("c", 103.0, 1e-15)]
    group = leg_check.judge("cell", "g", [legs[index] for index in order], [])
    assert group.r_percent == pytest.approx(3.0)
    assert not group.passed


def test_zero_r_fails_even_when_equal():
    group = leg_check.judge("cell", "g", [leg("a", 0.0, 1e-15), leg("b", 0.0, 1e-15)], [])
    assert not group.passed
    assert any("zero R" in failure for failure in group.failures)


def test_missing_c_fails():
    group = leg_check.judge("cell", "g", [leg("a", 1.0, 0.0), leg("b", 1.0, 0.0)], [])
    assert not group.passed


def test_mixed_sources_fail():
    group = leg_check.judge("cell", "g", [leg("a", 1.0, 1e-15, "magic"), leg("b", 1.0, 1e-15)], [])
    assert not group.passed


def test_garbled_leg_groups_fail():
    with pytest.raises(LegError):
        leg_check.leg_groups({"legs": [{"group": "g", "legs": {"a": ["A"]}}]})
    with pytest.raises(LegError):
        leg_check.leg_groups({"legs": [{"group": "g", "legs": {"a": "A", "b": ["B"]}}]})
    with pytest.raises(LegError):
        leg_check.leg_groups({})


# ------------------------------------------------------------------------------
# Trace of drawn wires against hand calculations
# ------------------------------------------------------------------------------

def test_straight_wire_is_its_squares(tmp_path):
    # 100 um Metal3, 1 um wide, pins 2 um long at each end: 96 squares of 0.088 ohm
    gds, record = two_wires(str(tmp_path))
    trace = leg_check.Trace(gds, record, ITF)
    assert trace.net_r(trace.port_net("P")) == pytest.approx(96 * 0.088, rel=0.005)


def test_wire_through_one_via(tmp_path):
    # 17.5 squares of Metal2, one Via2 of 9 ohm, 17.5 squares of Metal3: 12.08 ohm,
    # and a little more where the current crowds into the via
    boxes = [(METAL2, 0, 0, 20000, 1000), (VIA2, 19405, 405, 19595, 595), (METAL3, 19000, 0, 39000, 1000)]
    pins = [("P", METAL2, 0, 0, 2000, 1000), ("P", METAL3, 37000, 0, 39000, 1000)]
    gds, record = draw(str(tmp_path), "via", boxes, pins)
    trace = leg_check.Trace(gds, record, ITF)
    ohms = trace.net_r(trace.port_net("P"))
    assert ohms == pytest.approx(2 * 17.5 * 0.088 + 9.0, rel=0.02)
    assert ohms > 2 * 17.5 * 0.088 + 9.0


def test_resistor_leg_through_a_strip(tmp_path):
    # A to the PLUS head: 8 um of 0.5 um Metal1 (16 squares of 0.110 ohm);
    # the MINUS head to B the same, so 3.52 ohm over two nets
    boxes = [(METAL1, 0, 0, 10500, 500), (METAL1, 10500, 5000, 21000, 5500)]
    pins = [("A", METAL1, 0, 0, 2000, 500), ("B", METAL1, 19000, 5000, 21000, 5500)]
    gds, record = draw(str(tmp_path), "strip", boxes, pins, [("fq_strip", 10000, 0)], STRIP)
    trace = leg_check.Trace(gds, record, ITF)
    nets = trace.leg_nets(["A", "B"], set())
    assert len(nets) == 2
    assert sum(trace.net_r(net) for net in nets) == pytest.approx(2 * 16 * 0.110, rel=0.01)


def test_port_off_its_wire_fails(tmp_path):
    boxes = [(METAL3, 0, 0, 10000, 1000)]
    pins = [("P", METAL3, 0, 0, 2000, 1000), ("P", METAL3, 20000, 0, 22000, 1000)]
    gds, record = draw(str(tmp_path), "open", boxes, pins)
    trace = leg_check.Trace(gds, record, ITF)
    with pytest.raises(LegOpen, match="not joined"):
        trace.port_net("P")


def test_unlabelled_port_fails(tmp_path):
    gds, record = two_wires(str(tmp_path))
    trace = leg_check.Trace(gds, record, ITF)
    with pytest.raises(LegError, match="no labelled port Q"):
        trace.port_net("Q")


def test_file_that_is_not_gds_fails(tmp_path):
    gds, record = two_wires(str(tmp_path))
    with open(gds, "wb") as handle:
        handle.write(b"not a layout")
    with pytest.raises(LegError, match="not a GDS"):
        leg_check.Trace(gds, record, ITF)


# ------------------------------------------------------------------------------
# Whole cells from a build folder
# ------------------------------------------------------------------------------

def build_folder(tmp_path, c_n, width_n=1000):
    folder = str(tmp_path)
    two_wires(folder, "route", width_n)
    os.makedirs(os.path.join(folder, "json"))
    with open(os.path.join(folder, "json", "route.json"), "w") as handle:
        json.dump({"legs": [{"group": "signal", "legs": {"P": ["P"], "N": ["N"]}}]}, handle)
    os.makedirs(os.path.join(folder, "extracted"))
    with open(os.path.join(folder, "extracted", "route.spice"), "w") as handle:
        handle.write(".subckt route P N VSS\nCw0 P VSS 1e-15\nCw1 N VSS %.6g\n.ends route\n" % c_n)
    return folder


@pytest.mark.parametrize("c_n, code", [(1.019e-15, 0), (1.021e-15, 1)])
def test_command_line_verdict(tmp_path, c_n, code):
    folder = build_folder(tmp_path, c_n)
    argv = ["route", "--build", folder, "--extracted", os.path.join(folder, "extracted"), "--itf", ITF]
    assert leg_check.main(argv) == code


def test_narrower_wire_fails_in_r(tmp_path):
    folder = build_folder(tmp_path, 1e-15, width_n=960)
    groups = leg_check.check_cell("route", folder, os.path.join(folder, "extracted"), ITF)
    assert groups[0].r_percent == pytest.approx(100 * (1000 / 960 - 1), rel=0.02)
    assert not groups[0].passed


def test_missing_extraction_is_an_error(tmp_path):
    folder = build_folder(tmp_path, 1e-15)
    os.remove(os.path.join(folder, "extracted", "route.spice"))
    argv = ["route", "--build", folder, "--extracted", os.path.join(folder, "extracted"), "--itf", ITF]
    assert leg_check.main(argv) == 2


def test_mismatch_percent_is_worst_over_least():
    assert leg_check.mismatch_percent([2.0, 1.0]) == pytest.approx(100.0)
    assert leg_check.mismatch_percent([1.0, 2.0]) == pytest.approx(100.0)
    assert math.isinf(leg_check.mismatch_percent([0.0, 1.0]))
