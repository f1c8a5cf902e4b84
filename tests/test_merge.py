# ==============================================================================
# test_merge.py  Parallel MOS fingers merged in an extracted netlist
# ==============================================================================

import json
import os
import re

import pytest

from conftest import BUILD, CASES
from flowquad import merge
from flowquad.merge import MergeError

FINGERS = os.path.join(CASES, "merge", "fingers.spice")


def merged_devices(text):
    devices = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            fields = line.split()
            values = dict(item.split("=") for item in fields[6:])
            sizes = {key: merge.number(value, "out") for key, value in values.items()}
            devices[tuple(fields[1:5]) + (int(sizes["ng"]),)] = sizes
    return devices


@pytest.fixture(scope="module")
def result():
    return merge.merge_text(open(FINGERS).read(), FINGERS)


def test_counts(result):
    _, fingers, devices = result
    assert (fingers, devices) == (7, 4)


def test_swapped_finger_joins_its_branch(result):
    # X1 has drain and source the other way round: its as goes to the drain side
    out1 = merged_devices(result[0])[("OUT1", "REF", "VSS", "VSS", 3)]
    assert out1["w"] == pytest.approx(30e-6)
    assert out1["ng"] == 3
    assert out1["ad"] == pytest.approx(3.4e-12 + 3e-12 + 2e-12)
    assert out1["as"] == pytest.approx(3.4e-12 + 1e-12)
    assert out1["pd"] == pytest.approx(20.68e-6 + 6e-6 + 4e-6)
    assert out1["ps"] == pytest.approx(20.68e-6 + 2e-6)
    assert out1["l"] == pytest.approx(2e-6)


# the first finger of OUT1 written with its drain on VSS, the bulk's net
@pytest.mark.parametrize("first", ["X0 VSS REF OUT1 VSS sg13_hv_nmos ad=1p pd=2u as=3p ps=6u w=10u l=2u",
                                   "X0 OUT1 REF VSS VSS sg13_hv_nmos ad=3p pd=6u as=1p ps=2u w=10u l=2u"])
def test_bulk_side_written_as_source(first):
    text = "\n".join([".subckt pair REF OUT1 VSS", first,
                      "X1 OUT1 REF VSS VSS sg13_hv_nmos ad=5p pd=7u as=4p ps=8u w=10u l=2u", ".ends"]) + "\n"
    merged, _, _ = merge.merge_text(text, "case")
    device = merged_devices(merged)[("OUT1", "REF", "VSS", "VSS", 2)]
    assert (device["ad"], device["as"]) == pytest.approx((3e-12 + 5e-12, 1e-12 + 4e-12))
    assert (device["pd"], device["ps"]) == pytest.approx((6e-6 + 7e-6, 2e-6 + 8e-6))


def test_continuation_line_and_diode(result):
    ref = merged_devices(result[0])[("REF", "REF", "VSS", "VSS", 2)]
    assert (ref["w"], ref["ng"], ref["as"]) == pytest.approx((20e-6, 2, 3.4e-12))


def test_unequal_finger_kept_apart(result):
    text = result[0]
    assert re.search(r"^XM\d+ OUT1 REF VSS VSS sg13_hv_nmos w=5u l=2u ng=1 ", text, re.MULTILINE)


def test_capacitors_and_ports_kept(result):
    text = result[0]
    assert ".subckt fingers REF OUT1 VSS" in text
    assert "Cw0 OUT1 REF 1.5e-15" in text and "Cw1 REF VSS 6e-15" in text
    assert text.rstrip().endswith(".ends fingers")


@pytest.mark.parametrize("order", [1, -1])
def test_order_of_fingers_does_not_matter(order):
    lines = open(FINGERS).read().splitlines()
    body = [line for line in lines if line.startswith("X") and "w=5u" not in line and line != lines[8]]
    text = "\n".join([lines[1]] + body[::order] + [".ends fingers"]) + "\n"
    devices = merged_devices(merge.merge_text(text, "case")[0])
    total = sum(item["w"] for item in devices.values())
    assert total == pytest.approx(50e-6)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def spoil(old, new):
    text = open(FINGERS).read()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("text, message", [
    (spoil("w=10u l=2u pre_layout=0", "w=1O0u l=2u pre_layout=0"), r"'1O0u' is not a number"),
    (spoil("X2 REF REF VSS VSS sg13_hv_nmos ad=3.4p", "X2 REF REF VSS VSS sg13_hv_nmos ad"), r"'ad' is not a key=value"),
    (spoil(" w=10u l=2u pre_layout=0\nX3", " l=2u pre_layout=0\nX3"), r"X2 has no w"),
    (spoil("ps=0 w=10u l=2u pre_layout=0\nX4", "ps=0 w=10u l=2u m=2 pre_layout=0\nX4"), r"X3 carries m=2"),
    (spoil("ps=0 w=10u l=2u pre_layout=0\nX4", "ps=0 w=10u l=2u ng=2 pre_layout=0\nX4"), r"X3 already has ng=2"),
    (spoil("Cw0 OUT1 REF 1.5e-15", "Rw0 OUT1 OUT1__label1xn0 1.0873"), r":11: wiring resistor Rw0"),
    (spoil(".subckt fingers", "* subckt fingers"), r"no \.subckt"),
    ("+ w=10u\n.subckt a b\n.ends\n", r":1: a continuation line opens the file"),
    (".subckt a b\nCw0 b 0 1f\n.ends\n", r"no MOS finger to merge"),
    (spoil("w=5u", "w=infu"), r"'infu' is not a number"),
])
def test_refused(text, message):
    with pytest.raises(MergeError, match=message):
        merge.merge_text(text, "case")


def test_missing_file_fails(tmp_path, capsys):
    code = merge.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")])
    assert code == 2
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_command_line_writes_header(tmp_path, capsys):
    out = tmp_path / "merged" / "fingers.spice"
    assert merge.main([FINGERS, "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* fingers.spice: 7 MOS fingers merged into 4 devices by flowquad.merge\n")
    assert "merged 7 fingers into 4 devices" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# The merged tail array that signoff simulates
# ------------------------------------------------------------------------------

def test_built_tail_array_is_one_device_a_branch():
    path = os.path.join(BUILD, "merged", "tail_array_core.spice")
    if not os.path.isfile(path):
        pytest.fail("no %s; run make merged first" % path)
    record = json.load(open(os.path.join(BUILD, "json", "tail_array_core.json")))
    devices = merged_devices(open(path).read())
    widths = {nets[0]: sizes["w"] for nets, sizes in devices.items() if nets[0] != "VSS"}
    expected = {net: width * 1e-6 for net, width in record["guarantees"]["device_width_um"].items()}
    assert widths == pytest.approx(expected)
    assert len(devices) == len(expected) + 1


# two subcircuits with the same local net names keep their own devices
def test_fingers_stay_in_their_subcircuit():
    finger = "X%d OUT1 REF VSS VSS sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=10u l=2u"
    text = "\n".join([".subckt first REF OUT1 VSS", finger % 0, finger % 1, ".ends first",
                      ".subckt second REF OUT1 VSS", finger % 2, ".ends second"]) + "\n"
    merged, fingers, devices = merge.merge_text(text, "case")
    assert (fingers, devices) == (3, 2)
    lines = merged.splitlines()
    first, second = lines.index(".ends first"), lines.index(".ends second")
    assert [line.split()[6] for line in lines[:first] if line.startswith("XM")] == ["w=20u"]
    assert [line.split()[6] for line in lines[first:second] if line.startswith("XM")] == ["w=10u"]
