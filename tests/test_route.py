# ==============================================================================
# test_route.py  Shielded differential route: limits, symmetry, legs
# ==============================================================================

import json
import os
import tomllib

import klayout.db as kdb
import pytest

from flowquad.params import ParameterError
from flowquad.primitives import build_cell, make_params, spice_text
from flowquad.primitives.diff_route import METALS, VIAS, DiffRoute
from flowquad.tech import LAYERS

from conftest import BUILD, ROOT

GOOD = {"length_um": 20.0, "width_um": 1.0, "spacing_um": 1.0, "layer": "Metal3", "shield_layers": ["Metal2", "Metal4"]}

# built here besides the table's cells: a Metal1 plane under Metal2, and Metal1 and Metal5 planes around Metal4
EXTRA = {
    "route_m4_skip": dict(GOOD, length_um=12.5, width_um=0.395, spacing_um=0.24, layer="Metal4",
                          shield_layers=["Metal5", "Metal1"], ring_width_um=0.3),
    "route_m2_m1plane": dict(GOOD, length_um=7.0, width_um=0.39, spacing_um=0.21, layer="Metal2",
                             shield_layers=["Metal1"], ring_width_um=2.0),
}


def table_routes():
    with open(os.path.join(ROOT, "layout", "cells.toml"), "rb") as handle:
        return [entry["name"] for entry in tomllib.load(handle)["cell"] if entry["primitive"] == "diff_route"]


# ------------------------------------------------------------------------------
# Parameters, each side of the edge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [
    ("length_um", 2.0), ("length_um", 1000.0), ("width_um", 0.2), ("width_um", 10.0),
    ("spacing_um", 0.24), ("spacing_um", 3.0), ("ring_width_um", 0.3), ("ring_width_um", 10.0),
    ("layer", "Metal2"), ("layer", "Metal4"),
])
def test_limits_pass(field, value):
    values = dict(GOOD, **{field: value})
    if field == "layer":
        values["shield_layers"] = ["Metal1", "Metal5"]
    assert getattr(DiffRoute(**values), field) == value


@pytest.mark.parametrize("width, spacing", [(0.39, 0.21), (0.395, 0.24), (10.0, 3.0)])
def test_narrowest_spacing_and_widest_plane_pass(width, spacing):
    """The widest plane stays within the 30 um that Slt.c allows without slits."""
    route = DiffRoute(**dict(GOOD, width_um=width, spacing_um=spacing, shield_layers=["Metal1", "Metal2", "Metal4", "Metal5"]))
    assert route.plane_width() <= 30000
    if width == 10.0:
        assert route.plane_width() == 29600


@pytest.mark.parametrize("field, value, message", [
    ("length_um", 1.995, "length_um must be from 2 um to 1000 um"),
    ("length_um", 1000.005, "length_um must be from 2 um to 1000 um"),
    ("length_um", 20.002, "off the 5 nm grid"),
    ("width_um", 0.195, "width_um must be from 0.2 um to 10 um"),
    ("width_um", 10.005, "width_um must be from 0.2 um to 10 um"),
    ("spacing_um", 0.2, "spacing_um must be from 0.21 um to 3 um"),
    ("spacing_um", 3.01, "spacing_um must be from 0.21 um to 3 um"),
    ("spacing_um", 1.005, "multiple of 10 nm"),
    ("ring_width_um", 0.29, "ring_width_um must be from 0.3 um to 10 um"),
    ("ring_width_um", 10.01, "ring_width_um must be from 0.3 um to 10 um"),
    ("ring_width_um", 1.005, "multiple of 10 nm"),
    ("layer", "Metal1", "layer must be one of Metal2, Metal3, Metal4"),
    ("layer", "Metal5", "layer must be one of Metal2, Metal3, Metal4"),
    ("layer", "metal3", "layer must be one of"),
    ("length_um", "100u", "length_um must be a number"),
    ("width_um", True, "width_um must be a number"),
])
def test_bad_value_fails(field, value, message):
    with pytest.raises(ParameterError, match=message):
        DiffRoute(**dict(GOOD, **{field: value}))


@pytest.mark.parametrize("width, spacing", [(0.395, 0.23), (10.0, 0.21)])
def test_wide_wire_needs_the_wider_space(width, spacing):
    with pytest.raises(ParameterError, match=r"at least 0.24 um beside a wire wider than 0.39 um \(Mn.e\)"):
        DiffRoute(**dict(GOOD, width_um=width, spacing_um=spacing))


@pytest.mark.parametrize("shields, message", [
    ("Metal2", "shield_layers must be a list"),
    (None, "shield_layers must be a list"),
    ({"Metal2": 1}, "shield_layers must be a list"),
    (["Metal6"], "each of shield_layers must be one of Metal1"),
    (["TopMetal1"], "each of shield_layers must be one of Metal1"),
    ([2], "each of shield_layers must be one of Metal1"),
    (["Metal3"], "holds the signal layer Metal3"),
    (["Metal2", "Metal4", "Metal2"], "names a layer twice"),
])
def test_garbled_shield_layers_fail(shields, message):
    with pytest.raises(ParameterError, match=message):
        DiffRoute(**dict(GOOD, shield_layers=shields))


def test_missing_and_unknown_parameters_fail():
    with pytest.raises(ParameterError, match="missing parameter spacing_um"):
        make_params("route", "diff_route", {"length_um": 10.0, "width_um": 1.0})
    with pytest.raises(ParameterError, match="unknown parameter shield_layer for diff_route"):
        make_params("route", "diff_route", dict(GOOD, shield_layer=["Metal2"]))


@pytest.mark.parametrize("values", [
    dict(GOOD, shield_layers=["Metal3"]),
    dict(GOOD, spacing_um=0.215),
    dict(GOOD, length_um=0.5),
])
def test_bad_value_leaves_no_file(values, templates_dir, tmp_path):
    with pytest.raises(ParameterError):
        build_cell("bad_route", "diff_route", values, templates_dir, str(tmp_path))
    assert os.listdir(tmp_path) == []


# ------------------------------------------------------------------------------
# Netlist and record
# ------------------------------------------------------------------------------

def test_netlist_holds_ports_and_no_device():
    route = DiffRoute(**GOOD)
    text = spice_text("route", "diff_route", route)
    assert ".subckt route P N VSS\n.ends route" in text
    assert route.netlist() == [] and route.leg_groups() == [{"group": "signal", "legs": {"P": ["P"], "N": ["N"]}}]


@pytest.mark.parametrize("length, width, squares", [(100.0, 1.0, 100.0), (2.0, 0.2, 10.0), (1000.0, 10.0, 100.0), (12.5, 0.395, 31.646)])
def test_squares_per_leg_by_hand(length, width, squares):
    """A straight wire of length L and width W holds L / W squares; 0.5 um pins at both ends take one um off."""
    guarantees = DiffRoute(**dict(GOOD, length_um=length, width_um=width, spacing_um=0.24)).guarantees()
    assert guarantees["squares_per_leg"] == pytest.approx(squares, abs=0.001)
    assert guarantees["squares_between_pins"] == pytest.approx((length - 1.0) / width, abs=0.001)


def test_via_count_by_hand():
    """20 um of wall holds 20 stitches at 1 um; Metal1 to Metal4 is three via levels."""
    assert DiffRoute(**GOOD).vias_per_leg() == 20 * 3
    assert DiffRoute(**dict(GOOD, shield_layers=[], layer="Metal2")).vias_per_leg() == 20 * 1
    assert DiffRoute(**dict(GOOD, length_um=2.0, shield_layers=["Metal5"])).vias_per_leg() == 2 * 4


# ------------------------------------------------------------------------------
# Built cells: the table's and two more built here
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(templates_dir, tmp_path_factory):
    """{cell: (gds path, record, pins rows)} for the table's routes and EXTRA."""
    folder = str(tmp_path_factory.mktemp("routes"))
    cells = {}
    for name, values in EXTRA.items():
        build_cell(name, "diff_route", values, templates_dir, folder)
        cells[name] = folder
    for name in table_routes():
        cells[name] = BUILD
    result = {}
    for name, root in cells.items():
        record = json.load(open(os.path.join(root, "json", name + ".json")))
        rows = []
        for line in open(os.path.join(root, "pins", name + ".pins")):
            if not line.startswith("#"):
                net, layer, *box = line.split()
                rows.append((net, layer, [round(float(value) * 1000) for value in box]))
        result[name] = (os.path.join(root, "gds", name + ".gds"), record, rows)
    return result


def route_cells():
    return table_routes() + sorted(EXTRA)


def read(path):
    layout = kdb.Layout()
    layout.read(path)
    return layout


def region(layout, name, purpose="drawing"):
    index = layout.find_layer(*LAYERS[(name, purpose)])
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index))


def mirror(rows):
    """Reflection about the centre line, found from the pin rows alone."""
    low_p = min(box[1] for net, _, box in rows if net == "P")
    high_n = max(box[3] for net, _, box in rows if net == "N")
    return kdb.Trans(0, True, 0, low_p + high_n)


def leg(layout, rows, net):
    """Signal-layer shapes that touch the net's pin boxes."""
    layer = next(item[1] for item in rows if item[0] == net)
    pins = kdb.Region([kdb.Box(*box) for name, _, box in rows if name == net])
    return region(layout, layer).merged().interacting(pins)


def test_table_lists_both_shield_choices():
    records = [json.load(open(os.path.join(BUILD, "json", name + ".json"))) for name in table_routes()]
    assert any(record["parameters"]["shield_layers"] == [] for record in records)
    assert any(len(record["parameters"]["shield_layers"]) == 2 for record in records)


@pytest.mark.parametrize("cell", route_cells())
def test_two_pins_per_leg(cell, built):
    _, record, rows = built[cell]
    nets = [row[0] for row in rows]
    assert nets.count("P") == nets.count("N") == 2 and nets.count("VSS") == 1
    layer = record["parameters"]["layer"]
    assert all(row[1] == layer for row in rows if row[0] in ("P", "N"))


@pytest.mark.parametrize("cell", route_cells())
def test_every_layer_mirror_symmetric(cell, built):
    path, _, rows = built[cell]
    layout, flip = read(path), mirror(rows)
    drawn = [key for key in LAYERS if key[1] in ("drawing", "pin")]
    seen = 0
    for name, purpose in drawn:
        shapes = region(layout, name, purpose)
        seen += not shapes.is_empty()
        assert (shapes ^ shapes.transformed(flip)).is_empty(), (name, purpose)
    assert seen >= 6


@pytest.mark.parametrize("cell", route_cells())
def test_p_reflects_onto_n(cell, built):
    path, _, rows = built[cell]
    layout, flip = read(path), mirror(rows)
    p_leg, n_leg = leg(layout, rows, "P"), leg(layout, rows, "N")
    assert p_leg.count() == n_leg.count() == 1
    assert (p_leg.transformed(flip) ^ n_leg).is_empty()
    p_pins = kdb.Region([kdb.Box(*box) for net, _, box in rows if net == "P"])
    n_pins = kdb.Region([kdb.Box(*box) for net, _, box in rows if net == "N"])
    assert (p_pins.transformed(flip) ^ n_pins).is_empty()


@pytest.mark.parametrize("cell", route_cells())
def test_legs_equal_in_length_and_squares(cell, built):
    path, record, rows = built[cell]
    layout = read(path)
    guarantees = record["guarantees"]
    sizes = []
    for net in ("P", "N"):
        (polygon,) = list(leg(layout, rows, net).each())
        assert polygon.is_box()
        box = polygon.bbox()
        sizes.append((box.width(), box.height()))
    assert sizes[0] == sizes[1]
    length, width = sizes[0]
    assert length == round(guarantees["leg_length_um"] * 1000) == round(record["parameters"]["length_um"] * 1000)
    assert length / width == pytest.approx(guarantees["squares_per_leg"], abs=0.001)


@pytest.mark.parametrize("cell", route_cells())
def test_via_count_per_leg(cell, built):
    path, record, rows = built[cell]
    layout = read(path)
    centre = mirror(rows).disp.y
    above = below = 0
    levels = 0
    for name in VIAS:
        vias = list(region(layout, name).each())
        levels += bool(vias)
        up = sum(1 for via in vias if 2 * via.bbox().center().y > centre)
        down = sum(1 for via in vias if 2 * via.bbox().center().y < centre)
        assert up == down and up + down == len(vias), name
        above, below = above + up, below + down
    stack = max(METALS.index(name) for name in [record["parameters"]["layer"]] + record["parameters"]["shield_layers"])
    assert levels == stack
    assert above == below == record["guarantees"]["shield_vias_per_leg"]
    assert record["guarantees"]["signal_vias_per_leg"] == 0


@pytest.mark.parametrize("cell", route_cells())
def test_shields_join_the_ring_and_legs_stay_apart(cell, built):
    """Metals and vias in one connectivity: exactly three nets, P, N and
    the shield with the ring."""
    path, _, rows = built[cell]
    layout = read(path)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, layout.top_cell(), []))
    stack = [l2n.make_layer(layout.layer(*LAYERS[(name, "drawing")]), name) for name in METALS]
    cuts = [l2n.make_layer(layout.layer(*LAYERS[(name, "drawing")]), name) for name in VIAS]
    for index, metal in enumerate(stack):
        l2n.connect(metal)
        if index < len(cuts):
            l2n.connect(cuts[index])
            l2n.connect(metal, cuts[index])
            l2n.connect(cuts[index], stack[index + 1])
    l2n.extract_netlist()
    circuit = next(l2n.netlist().each_circuit_top_down())
    nets = [net for net in circuit.each_net()]
    assert len(nets) == 3
