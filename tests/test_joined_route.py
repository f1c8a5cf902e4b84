# ==============================================================================
# test_joined_route.py  Route joining two primitives: limits, nets, drawing
# ==============================================================================

import json
import os
import re
import tomllib

import klayout.db as kdb
import pytest

from conftest import BUILD, ROOT
from flowquad.params import ParameterError
from flowquad.primitives import build_cell, make_params, resolve
from flowquad.primitives.joined_route import JoinedRoute
from flowquad.ring_check import check_record

GOOD = {"route": "diff_route_m3_l100", "left": "rsil_array_2x2_w4", "left_ports": ["B1", "B2"],
        "right": "hbt_pair_shared_nx4", "right_ports": ["C1", "C2"], "ring_width_um": 1.0}
METAL4 = (50, 0)


def table():
    with open(os.path.join(ROOT, "layout", "cells.toml"), "rb") as handle:
        entries = tomllib.load(handle)["cell"]
    return {entry["name"]: (entry["primitive"], {key: value for key, value in entry.items()
                                                  if key not in ("name", "primitive")}) for entry in entries}


def joined(**change):
    values = dict(GOOD, **change)
    return resolve("joined_test", make_params("joined_test", "joined_route", values), table())


def build(tmp_path, templates_dir, **change):
    values = dict(GOOD, **change)
    build_cell("joined_test", "joined_route", values, templates_dir, str(tmp_path), table())
    return tmp_path


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width", [0.3, 10.0])
def test_ring_width_ends_pass(width):
    assert JoinedRoute(**dict(GOOD, ring_width_um=width)).ring_width_um == width


@pytest.mark.parametrize("field, value, message", [
    ("ring_width_um", 0.29, "ring_width_um must be from 0.3 um to 10 um"),
    ("ring_width_um", 10.01, "ring_width_um must be from 0.3 um to 10 um"),
    ("ring_width_um", 1.005, "multiple of 10 nm"),
    ("left", "Rsil", "left must be a cell name"),
    ("route", 3, "route must be a cell name"),
    ("right", "rsil_array_2x2_w4", "three different cells"),
    ("left_ports", ["B1"], "left_ports must name two different ports"),
    ("left_ports", ["B1", "B1"], "left_ports must name two different ports"),
    ("right_ports", "C1 C2", "right_ports must name two different ports"),
    ("right_ports", ["C1", "VSS"], "cannot join VSS"),
])
def test_bad_value_fails(field, value, message):
    with pytest.raises(ParameterError, match=message):
        JoinedRoute(**dict(GOOD, **{field: value}))


@pytest.mark.parametrize("change, message", [
    ({"left": "rsil_array_9x9"}, "left rsil_array_9x9 is not a cell of the table"),
    ({"route": "quad_nx2"}, "route quad_nx2 is not a diff_route"),
    ({"left": "guard_ring_ptap_around_rsil"}, "is a guard_ring; join the cells themselves"),
    ({"right": "diff_route_m2_l2_w0p2"}, "must hold devices, not a route"),
    ({"right_ports": ["C1", "E1"]}, "has no port E1"),
    ({"left": "rppd_array_4x2_w6"}, "B1 and B2 of rppd_array_4x2_w6 are not the two legs of one matched group"),
    ({"left": "rsil_array_4x4_w0p5", "left_ports": ["B1", "B3"]}, "are not the two legs of one matched group"),
    ({"right": "quad_nx2", "right_ports": ["OUTP", "LOP"]}, "OUTP and LOP of quad_nx2 are not the two legs"),
    ({"right": "hv_mirror_nmos_2_4", "right_ports": ["REF", "OUT1"]}, "are not the two legs of one matched group"),
])
def test_bad_join_fails(change, message):
    with pytest.raises(ParameterError, match=message):
        joined(**change)


@pytest.mark.parametrize("change, message", [
    ({"left_ports": ["A1", "A2"]}, "port A1 of rsil_array_2x2_w4 is not the right end of its row on Metal3"),
    ({"right_ports": ["C2", "C1"]}, "port C2 of hbt_pair_shared_nx4 must lie above port C1"),
    ({"route": "diff_route_m2_l2_w0p2"}, "holds no via"),
    ({"right": "quad_nx2", "right_ports": ["OUTP", "OUTN"]}, "leg LOP of the group lo of quad_nx2 has no leg beside it"),
])
def test_join_that_cannot_be_drawn_fails_and_writes_nothing(tmp_path, templates_dir, change, message):
    with pytest.raises(ParameterError, match=message):
        build(tmp_path, templates_dir, **change)
    assert not [name for _, _, names in os.walk(tmp_path) for name in names]


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def test_ports_and_netlist():
    item = joined()
    assert item.ports() == ["P", "N", "L_A1", "L_A2", "R_B1", "R_B2", "R_E", "VSS"]
    lines = item.netlist()
    assert len(lines) == 8 and len({line.split()[0] for line in lines}) == 8
    assert "XL_R1_2 P L_R1_1 VSS rsil w=4u l=8u b=0" in lines
    assert "XL_R2_2 N L_R2_1 VSS rsil w=4u l=8u b=0" in lines
    assert sorted(line.split()[1] for line in lines if " npn13G2 " in line) == ["N", "N", "P", "P"]


def test_leg_groups_rename_the_end_cells():
    groups = {group["group"]: group["legs"] for group in joined().leg_groups()}
    assert groups["route"] == {"P": ["P"], "N": ["N"]}
    assert groups["left_resistors"] == {"R1": ["L_A1", "P"], "R2": ["L_A2", "N"]}
    assert groups["right_base"] == {"B1": ["R_B1"], "B2": ["R_B2"]}
    assert "right_collector" not in groups


def test_garbled_end_netlist_fails(monkeypatch):
    item = joined()
    monkeypatch.setattr(type(item.ends["left"]), "netlist", lambda self: ["R1 A1 B1 1k"])
    with pytest.raises(RuntimeError, match="cannot read the netlist line"):
        item.netlist()


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory, templates_dir):
    return build(tmp_path_factory.mktemp("joined"), templates_dir)


def test_rings_record_their_passages(built):
    record = json.load(open(built / "json" / "joined_test.json"))
    passages = {ring["name"]: ring.get("passages", []) for ring in record["rings"]}
    assert [entry["net"] for entry in passages["route_ring"]] == ["P", "N", "P", "N"]
    assert {entry["layer"] for entry in passages["route_ring"]} == {"Metal3"}
    assert [entry["net"] for entry in passages["left_ring"]] == ["P", "N"]
    assert [(entry["net"], entry["layer"]) for entry in passages["right_ring"]] == [("P", "Metal4"), ("N", "Metal4")]
    assert passages["ring"] == []
    _, results = check_record(str(built / "json" / "joined_test.json"))
    assert all(result.passed for result in results)


def test_pair_side_jogs_are_mirror_images(built):
    """The pair's collectors sit at +5 um and -5 um, so P and N jog alike
    on Metal4 towards the route legs at +1 um and -1 um."""
    layout = kdb.Layout()
    layout.read(str(built / "gds" / "joined_test.gds"))
    top = layout.top_cell()
    record = json.load(open(built / "json" / "joined_test.json"))
    route = next(ring for ring in record["rings"] if ring["name"] == "route_ring")
    start = round(route["inner_um"][2] * 1000)
    ring = next(ring for ring in record["rings"] if ring["name"] == "right_ring")
    end = round(ring["inner_um"][0] * 1000)
    window = kdb.Region(kdb.Box(start, -20000, end, 20000))
    metal = kdb.Region(top.begin_shapes_rec(layout.layer(*METAL4))) & window
    assert not metal.is_empty()
    mirrored = metal.transformed(kdb.Trans(kdb.Trans.M0))
    assert (metal ^ mirrored).is_empty()
    assert metal.bbox().top == 5750 and metal.bbox().bottom == -5750


def test_every_ring_is_tied_to_the_outer_ring_in_metal1(built):
    layout = kdb.Layout()
    layout.read(str(built / "gds" / "joined_test.gds"))
    metal = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(8, 0)))
    record = json.load(open(built / "json" / "joined_test.json"))
    outer = next(ring for ring in record["rings"] if ring["name"] == "ring")
    x0, y0, x1, y1 = (round(value * 1000) for value in outer["inner_um"])
    outer_piece = metal.interacting(kdb.Region(kdb.Box(x0 - 10, y0 - 10, x0, y0))).merged()
    assert outer_piece.count() == 1
    for ring in record["rings"]:
        if ring["name"] in ("route_ring", "left_ring", "right_ring"):
            left, bottom = (round(value * 1000) for value in ring["inner_um"][:2])
            corner = kdb.Region(kdb.Box(left - 10, bottom - 10, left, bottom))
            assert not (metal.merged().interacting(corner) & outer_piece).is_empty(), ring["name"]


def test_narrow_jog_grows_its_landing_to_the_minimum_area(tmp_path, templates_dir, monkeypatch):
    """A Metal2 route 0.3 um wide meets the pair's Metal4 tracks through a
    Metal3 landing, which must hold 0.144 um2 (M3.d)."""
    cells = table()
    cells["route_m2_w0p3"] = ("diff_route", {"length_um": 20.0, "width_um": 0.3, "spacing_um": 0.3,
                                             "layer": "Metal2", "shield_layers": []})
    monkeypatch.setattr(__import__(__name__), "table", lambda: cells)
    build(tmp_path, templates_dir, route="route_m2_w0p3")
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "joined_test.gds"))
    rings = {ring["name"]: [round(value * 1000) for value in ring["inner_um"]]
             for ring in json.load(open(tmp_path / "json" / "joined_test.json"))["rings"]}
    between = kdb.Region(kdb.Box(rings["route_ring"][2], -20000, rings["right_ring"][0], 20000))
    landings = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(30, 0))) & between
    landings = landings.interacting(kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(49, 0))))
    assert landings.count() == 2
    assert all(polygon.area() >= 144000 for polygon in landings.each())
    assert all(polygon.bbox().height() == 300 for polygon in landings.each())


def test_spice_subckt_lists_the_ports(built):
    spice = open(built / "spice" / "joined_test.spice").read()
    ports = re.search(r"^\.subckt joined_test (.*)$", spice, re.M).group(1).split()
    assert ports == ["P", "N", "L_A1", "L_A2", "R_B1", "R_B2", "R_E", "VSS"]


def test_table_joins_are_listed_for_signoff():
    with open(os.path.join(ROOT, "signoff", "mixer.toml"), "rb") as handle:
        listed = tomllib.load(handle)["library"]["cells"]
    joins = [name for name, (primitive, _) in table().items() if primitive == "joined_route"]
    widths = sorted(table()[name][1]["ring_width_um"] for name in joins)
    assert joins and all(name in listed for name in joins)
    assert widths[0] == 0.3 and widths[-1] == 10.0
    assert all(os.path.exists(os.path.join(BUILD, "gds", name + ".gds")) for name in joins)
