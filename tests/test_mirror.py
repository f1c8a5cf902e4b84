# ==============================================================================
# test_mirror.py  sg13_hv current mirror parameters, placement and netlist
# ==============================================================================

import itertools
import json
import os

import numpy as np
import pytest

from flowquad.__main__ import main
from flowquad.params import ParameterError
from flowquad.primitives import build_cell
from flowquad.primitives.hv_mirror import HvMirror

from conftest import BUILD, ROOT

GOOD = {"device": "nmos", "branches": [2, 4], "width_um": 10.0, "length_um": 2.0}
SIZES = [[2, 2], [2, 4], [4, 4, 8], [16, 2], [2, 16, 4], [16, 16, 16, 16], [6, 2, 10, 14]]
TABLE = os.path.join(ROOT, "layout", "cells.toml")


def table_mirrors():
    import tomllib

    with open(TABLE, "rb") as handle:
        return [entry["name"] for entry in tomllib.load(handle)["cell"] if entry["primitive"] == "hv_mirror"]


# ------------------------------------------------------------------------------
# Parameters, each side of the edge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [
    {"width_um": 0.3}, {"width_um": 10.0},
    {"length_um": 0.45}, {"length_um": 10.0},
    {"device": "pmos", "length_um": 0.4}, {"device": "pmos", "length_um": 10.0},
    {"branches": [2, 2]}, {"branches": [2, 2, 2, 2]}, {"branches": [16, 16]},
    {"dummies": 1}, {"dummies": 2},
    {"ring_width_um": 0.3}, {"ring_width_um": 10.0},
])
def test_limits_pass(values):
    mirror = HvMirror(**dict(GOOD, **values))
    for field, value in values.items():
        expected = tuple(value) if field == "branches" else value
        assert getattr(mirror, field) == expected


@pytest.mark.parametrize("values, message", [
    ({"width_um": 0.295}, "width_um must be from 0.3 um"),
    ({"width_um": 10.005}, "width_um must be from 0.3 um"),
    ({"width_um": 1.002}, "off the 5 nm grid"),
    ({"length_um": 0.445}, "length_um must be from 0.45 um"),
    ({"length_um": 0.4}, "length_um must be from 0.45 um"),
    ({"length_um": 10.005}, "length_um must be from 0.45 um"),
    ({"device": "pmos", "length_um": 0.395}, "length_um must be from 0.4 um"),
    ({"device": "pmos", "length_um": 10.005}, "length_um must be from 0.4 um"),
    ({"device": "nfet"}, "device must be one of nmos, pmos"),
    ({"device": None}, "device must be one of nmos, pmos"),
    ({"branches": [2]}, "from 2 to 4 branches, got 1"),
    ({"branches": [2, 2, 2, 2, 2]}, "from 2 to 4 branches, got 5"),
    ({"branches": [0, 4]}, r"branches\[0\] must be from 2 to 16"),
    ({"branches": [2, 18]}, r"branches\[1\] must be from 2 to 16"),
    ({"branches": [2, 3]}, r"branches\[1\] must be even"),
    ({"branches": [2, 4.0]}, r"branches\[1\] must be an integer"),
    ({"branches": [2, "4"]}, r"branches\[1\] must be an integer"),
    ({"branches": [True, 4]}, r"branches\[0\] must be an integer"),
    ({"branches": "2,4"}, "branches must be a list"),
    ({"branches": 4}, "branches must be a list"),
    ({"branches": {"REF": 2}}, "branches must be a list"),
    ({"dummies": 0}, "dummies must be from 1 to 2"),
    ({"dummies": 3}, "dummies must be from 1 to 2"),
    ({"ring_width_um": 0.295}, "ring_width_um must be from 0.3 um"),
    ({"ring_width_um": 10.005}, "ring_width_um must be from 0.3 um"),
])
def test_bad_value_fails(values, message):
    with pytest.raises(ParameterError, match=message):
        HvMirror(**dict(GOOD, **values))


def test_bad_value_leaves_no_file(templates_dir, tmp_path):
    with pytest.raises(ParameterError):
        build_cell("bad", "hv_mirror", dict(GOOD, branches=[2, 3]), templates_dir, str(tmp_path))
    assert os.listdir(tmp_path) == []


def test_missing_parameter_fails(templates_dir, tmp_path):
    values = dict(GOOD)
    del values["branches"]
    with pytest.raises(ParameterError, match="missing parameter branches"):
        build_cell("bad", "hv_mirror", values, templates_dir, str(tmp_path))
    assert os.listdir(tmp_path) == []


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("branches, dummies", list(itertools.product(SIZES, [1, 2])))
def test_every_branch_has_its_centroid_at_the_row_centre(branches, dummies):
    mirror = HvMirror(**dict(GOOD, branches=branches, dummies=dummies))
    row = mirror.row()
    assert row == row[::-1]
    assert len(row) == sum(branches) + 2 * dummies
    centre = (len(row) - 1) / 2
    for branch, slots in mirror.slots().items():
        assert len(slots) == branches[branch - 1]
        assert np.mean(slots) == centre
    assert set(mirror.guarantees()["centroid_slot"].values()) == {centre}


@pytest.mark.parametrize("dummies", [1, 2])
def test_dummies_at_both_ends_only(dummies):
    row = HvMirror(**dict(GOOD, branches=[4, 4, 8], dummies=dummies)).row()
    assert row[:dummies] == row[-dummies:] == [0] * dummies
    assert 0 not in row[dummies:-dummies]


def test_small_pattern_by_hand():
    assert HvMirror(**GOOD).row() == [0, 2, 1, 2, 2, 1, 2, 0]
    assert HvMirror(**dict(GOOD, branches=[2, 2])).row() == [0, 1, 2, 2, 1, 0]


@pytest.mark.parametrize("branches", SIZES)
def test_every_finger_is_over_two_percent_of_its_branch(branches):
    mirror = HvMirror(**dict(GOOD, branches=branches))
    assert mirror.least_finger_fraction() == 1 / max(branches)
    assert mirror.guarantees()["least_finger_fraction"] > 0.02


def test_branches_are_no_differential_legs():
    assert HvMirror(**GOOD).leg_groups() == []


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("branches, dummies", [([2, 4], 1), ([4, 4, 8], 2), ([16, 2, 6, 4], 1)])
def test_one_netlist_line_per_finger(device, branches, dummies):
    mirror = HvMirror(**dict(GOOD, device=device, branches=branches, dummies=dummies, length_um=1.0))
    lines = mirror.netlist()
    rail = "VSS" if device == "nmos" else "VDD"
    assert len(lines) == sum(branches) + 2 * dummies
    assert len({line.split()[0] for line in lines}) == len(lines)
    drains = {}
    for line in lines:
        name, drain, gate, source, bulk, model, *size = line.split()
        assert model == "sg13_hv_%s" % device
        assert size == ["w=10u", "l=1u", "ng=1"]
        assert source == bulk == rail
        if drain == rail:
            assert gate == rail
        else:
            assert gate == "REF"
        drains[drain] = drains.get(drain, 0) + 1
    assert drains.pop(rail) == 2 * dummies
    assert drains == dict(zip(mirror.branch_nets(), branches))
    assert " m=" not in "\n".join(lines)


def test_ports_name_every_branch_and_the_rails():
    assert HvMirror(**GOOD).ports() == ["REF", "OUT1", "VSS"]
    pmos = HvMirror(**dict(GOOD, device="pmos", branches=[2, 2, 2, 2]))
    assert pmos.ports() == ["REF", "OUT1", "OUT2", "OUT3", "VDD", "VSS"]


# ------------------------------------------------------------------------------
# Templates and built cells
# ------------------------------------------------------------------------------

def test_mos_command_lists_the_fingers_of_the_table(capsys):
    assert main(["mos", "--table", TABLE]) == 0
    printed = capsys.readouterr().out.strip().split(",")
    assert printed and all(item.split(":")[0] in ("nmos", "pmos") for item in printed)


def test_mos_templates_keep_source_gate_drain_order(templates_dir):
    record = json.load(open(os.path.join(templates_dir, "templates.json")))
    fingers = {name: cell for name, cell in record["cells"].items() if cell["pcell"] in ("nmosHV", "pmosHV")}
    assert fingers
    for name, cell in fingers.items():
        pins = cell["pins"]
        assert set(pins) == {"S", "G", "D"}, name
        assert pins["S"]["box"][1][0] < pins["G"]["box"][0][0] < pins["G"]["box"][1][0] < pins["D"]["box"][0][0], name
        (x0, y0), (x1, y1) = cell["activ"]
        assert pins["S"]["box"][0][1] == y0 and pins["S"]["box"][1][1] == y1, name


@pytest.mark.parametrize("cell", table_mirrors())
def test_built_mirror_records_its_placement(cell):
    record = json.load(open(os.path.join(BUILD, "json", cell + ".json")))
    guarantees = record["guarantees"]
    assert set(guarantees["centroid_slot"].values()) == {guarantees["row_centre_slot"]}
    assert guarantees["least_finger_fraction"] > 0.02
    with open(os.path.join(BUILD, "pins", cell + ".pins")) as handle:
        ports = {line.split()[0] for line in handle if not line.startswith("#")}
    assert ports == set(HvMirror(**record["parameters"]).ports())
