# ==============================================================================
# test_passives.py  Resistor arrays and guard rings
# ==============================================================================

import itertools
import json
import os
import re

import klayout.db as kdb
import numpy as np
import pytest

from flowquad import ring_check
from flowquad.params import ParameterError
from flowquad.primitives import build_cell, make_params, resolve
from flowquad.primitives.guard_ring import GuardRing
from flowquad.primitives.resistor_array import (
    GAP_SHIELD_WIDTH,
    SHIELD_SPACE,
    SHIELD_WIDTH,
    TRACK_END_SPACE,
    ArrayError,
    Interval,
    RppdArray,
    RsilArray,
    nest_tracks,
)

from conftest import BUILD, ROOT

GOOD_ARRAY = {"resistors": 2, "segments": 2, "width_um": 4.0, "length_um": 8.0}
SIZES = list(itertools.product([2, 3, 4], [2, 4, 6, 8], [1, 2]))


def table_records():
    import tomllib

    with open(os.path.join(ROOT, "layout", "cells.toml"), "rb") as handle:
        names = [entry["name"] for entry in tomllib.load(handle)["cell"]]
    return names


# ------------------------------------------------------------------------------
# Array parameters, each side of the edge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", [RppdArray, RsilArray])
@pytest.mark.parametrize("field, value", [
    ("resistors", 2), ("resistors", 4), ("segments", 2), ("segments", 8), ("width_um", 0.5),
    ("width_um", 10.0), ("length_um", 0.5), ("length_um", 50.0), ("dummies", 1), ("dummies", 2),
    ("ring_width_um", 0.3), ("ring_width_um", 10.0),
])
def test_array_limits_pass(kind, field, value):
    assert getattr(kind(**dict(GOOD_ARRAY, **{field: value})), field) == value


@pytest.mark.parametrize("kind", [RppdArray, RsilArray])
@pytest.mark.parametrize("field, value, message", [
    ("resistors", 1, "resistors must be from 2 to 4"),
    ("resistors", 5, "resistors must be from 2 to 4"),
    ("segments", 0, "segments must be from 2 to 8"),
    ("segments", 10, "segments must be from 2 to 8"),
    ("segments", 3, "segments must be even"),
    ("width_um", 0.495, "width_um must be from 0.5 um"),
    ("width_um", 10.005, "width_um must be from 0.5 um"),
    ("length_um", 0.495, "length_um must be from 0.5 um"),
    ("length_um", 50.005, "length_um must be from 0.5 um"),
    ("length_um", 8.002, "off the 5 nm grid"),
    ("dummies", 0, "dummies must be from 1 to 2"),
    ("dummies", 3, "dummies must be from 1 to 2"),
    ("resistors", 2.0, "resistors must be an integer"),
    ("width_um", "4u", "width_um must be a number"),
])
def test_array_bad_value_fails(kind, field, value, message):
    with pytest.raises(ParameterError, match=message):
        kind(**dict(GOOD_ARRAY, **{field: value}))


def test_array_bad_value_leaves_no_file(templates_dir, tmp_path):
    with pytest.raises(ParameterError):
        build_cell("bad", "rppd_array", dict(GOOD_ARRAY, segments=3), templates_dir, str(tmp_path))
    assert os.listdir(tmp_path) == []


# ------------------------------------------------------------------------------
# Placement and chains
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("resistors, segments, dummies", SIZES)
def test_every_resistor_shares_the_centroid(resistors, segments, dummies):
    array = RppdArray(resistors=resistors, segments=segments, width_um=1.0, length_um=1.0, dummies=dummies)
    row = array.row()
    assert row == row[::-1]
    centre = (len(row) - 1) / 2
    for slots in array.chains().values():
        assert len(slots) == segments
        assert np.mean(slots) == centre


@pytest.mark.parametrize("dummies", [1, 2])
def test_dummies_at_both_edges_only(dummies):
    row = RsilArray(resistors=3, segments=4, width_um=1.0, length_um=1.0, dummies=dummies).row()
    assert row[:dummies] == row[-dummies:] == [0] * dummies
    assert 0 not in row[dummies:-dummies]


def test_small_pattern_by_hand():
    assert RppdArray(resistors=2, segments=2, width_um=1.0, length_um=1.0).row() == [0, 1, 2, 2, 1, 0]
    assert RppdArray(resistors=2, segments=4, width_um=1.0, length_um=1.0).row() == [0, 1, 2, 2, 1, 1, 2, 2, 1, 0]


def chain_of(lines, resistor):
    """Walk a resistor's netlist from A to B; returns the nets passed."""
    edges = {}
    for line in lines:
        name, lower, upper, bulk, device, *_ = line.split()
        if name.startswith("XR%d_" % resistor):
            assert bulk == "VSS"
            edges.setdefault(lower, []).append(upper)
            edges.setdefault(upper, []).append(lower)
    path, previous, net = ["A%d" % resistor], None, "A%d" % resistor
    while net != "B%d" % resistor:
        following = [item for item in edges[net] if item != previous]
        assert len(following) == 1, (net, edges[net])
        previous, net = net, following[0]
        path.append(net)
    return path


@pytest.mark.parametrize("resistors, segments", [(2, 2), (3, 6), (4, 8)])
def test_netlist_chains_run_from_a_to_b(resistors, segments):
    lines = RppdArray(resistors=resistors, segments=segments, width_um=6.0, length_um=3.0).netlist()
    assert len(lines) == resistors * segments
    for resistor in range(1, resistors + 1):
        assert len(chain_of(lines, resistor)) == segments + 1
    assert all(" m=" not in line and "w=6u l=3u b=0" in line for line in lines)


def strip_tracks(array):
    """Tracks and their levels on a row of 4 um strips at a 5 um pitch."""
    pitch = 5000

    def head(slot, side):
        return slot * pitch + 20, 0, slot * pitch + 3980, 260

    intervals = array.tracks(head, -2000, len(array.row()) * pitch + 2000)
    return intervals, nest_tracks(intervals)


@pytest.mark.parametrize("resistors, segments, dummies", SIZES)
def test_every_resistor_has_the_same_track_length_and_tap_levels(resistors, segments, dummies):
    array = RsilArray(resistors=resistors, segments=segments, width_um=4.0, length_um=8.0, dummies=dummies)
    intervals, levels = strip_tracks(array)
    lengths, taps, tap_levels = {}, {}, {}
    for item in intervals:
        owner = int(re.match(r"[ABR](\d+)", item.net).group(1))
        lengths[owner] = lengths.get(owner, 0) + item.right - item.left
        taps[owner] = taps.get(owner, 0) + len(item.taps)
        tap_levels[owner] = tap_levels.get(owner, 0) + levels[item] * len(item.taps)
    assert len(set(lengths.values())) == 1
    assert set(taps.values()) == {2 * segments}
    assert len(set(tap_levels.values())) == 1
    assert tap_levels == array.tap_levels()
    assert {levels[item] for item in intervals} == set(range(resistors))


@pytest.mark.parametrize("resistors, segments, dummies", SIZES)
def test_nested_tracks_keep_every_tap_clear(resistors, segments, dummies):
    array = RppdArray(resistors=resistors, segments=segments, width_um=4.0, length_um=1.0, dummies=dummies)
    intervals, levels = strip_tracks(array)
    for first, second in itertools.combinations(intervals, 2):
        if first.side != second.side:
            continue
        if levels[first] == levels[second]:
            assert first.right + TRACK_END_SPACE <= second.left or second.right + TRACK_END_SPACE <= first.left
            continue
        inner, outer = sorted((first, second), key=lambda item: levels[item])
        assert all(x1 <= inner.left or inner.right <= x0 for x0, x1 in outer.taps), (inner.net, outer.net)


def test_nesting_refuses_crossing_spans():
    crossing = [
        Interval("R1_1", "upper", 0, 10000, (0, 2), ((0, 1000), (9000, 10000))),
        Interval("R2_1", "upper", 5000, 15000, (1, 3), ((5000, 6000), (14000, 15000))),
    ]
    with pytest.raises(ArrayError, match="share a level and overlap"):
        nest_tracks(crossing)
    under = [
        Interval("R1_1", "upper", 2000, 8000, (1, 2), ((2000, 3000), (7000, 8000))),
        Interval("R2_1", "upper", 0, 10000, (0, 3), ((0, 1000), (4000, 5000))),
    ]
    with pytest.raises(ArrayError, match="the tap of R2_1 passes under the track of R1_1"):
        nest_tracks(under)


# ------------------------------------------------------------------------------
# Guard ring parameters and the cells it encloses
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, message", [
    ({"inner_width_um": 1.995, "inner_height_um": 10.0}, "inner_width_um must be from 2 um"),
    ({"inner_width_um": 10.0, "inner_height_um": 400.005}, "inner_height_um must be from 2 um"),
    ({"inner_width_um": 10.0, "inner_height_um": 10.0, "ring_width_um": 0.295}, "ring_width_um must be from"),
    ({"inner_width_um": 10.0, "inner_height_um": 10.0, "tap": "nwell"}, "tap must be one of ptap, ntap"),
    ({"encloses": "quad_nx2", "inner_width_um": 10.0}, "either the inner box or the cell"),
    ({"encloses": "Quad"}, "is not a cell name"),
    ({}, "inner_width_um must be from 2 um"),
])
def test_ring_bad_value_fails(values, message):
    with pytest.raises(ParameterError, match=message):
        GuardRing(**values)


@pytest.mark.parametrize("width", [0.3, 10.0])
def test_ring_width_limits_pass(width):
    assert GuardRing(inner_width_um=2.0, inner_height_um=400.0, ring_width_um=width).ring_width_um == width


TABLE = {
    "pair": ("hbt_pair", {"nx": 2, "emitters": "split"}),
    "ring": ("guard_ring", {"inner_width_um": 5.0, "inner_height_um": 5.0}),
}


@pytest.mark.parametrize("encloses, message", [
    ("absent", "not a cell of the table"),
    ("ring", "which is a guard ring"),
    ("outer", "cannot enclose itself"),
])
def test_ring_around_a_wrong_cell_fails(encloses, message):
    with pytest.raises(ParameterError, match=message):
        resolve("outer", GuardRing(encloses=encloses, tap="ntap"), TABLE)


def test_ntap_ring_adds_its_port_and_ptap_ring_does_not():
    ntap = resolve("outer", GuardRing(encloses="pair", tap="ntap"), TABLE)
    ptap = resolve("outer", GuardRing(encloses="pair", tap="ptap"), TABLE)
    assert ntap.ports()[-1] == "VDD" and "VDD" not in ptap.ports()
    assert ntap.netlist() == ptap.netlist() == make_params("pair", *TABLE["pair"]).netlist()


# ------------------------------------------------------------------------------
# Built cells: every ring recorded and closed, the outer ring clear of the inner
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", table_records())
def test_built_rings_are_closed(cell):
    record_path = os.path.join(BUILD, "json", cell + ".json")
    name, results = ring_check.check_record(record_path)
    assert name == cell and results
    assert all(result.closed for result in results), [result.verdict() for result in results]


def test_outer_ring_holds_the_cell_inside():
    record = json.load(open(os.path.join(BUILD, "json", "guard_ring_ntap_around_pair.json")))
    inner, outer = record["rings"]
    assert outer["tap"] == "ntap" and inner["tap"] == "ptap"
    grown = [value - inner["width_um"] * sign for value, sign in zip(inner["inner_um"], (1, 1, -1, -1))]
    assert all(abs(a) > abs(b) for a, b in zip(outer["inner_um"], grown))


def test_dummies_tied_to_the_ring():
    """Both heads of the outer dummies touch the ring's Metal1."""
    layout = kdb.Layout()
    layout.read(os.path.join(BUILD, "gds", "rppd_array_4x2_w6.gds"))
    metal = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(8, 0))).merged()
    ring = json.load(open(os.path.join(BUILD, "json", "rppd_array_4x2_w6.json")))["rings"][0]
    x0 = int(round(ring["inner_um"][0] * 1000))
    touching = [polygon for polygon in metal.each() if polygon.bbox().left <= x0 - 1]
    assert len(touching) == 1
    heads = [item for item in layout.top_cell().each_inst() if item.cell.name.startswith("fq_rppd")]
    first = min(heads, key=lambda item: item.bbox().left)
    assert touching[0].bbox().right >= first.bbox().left


# ------------------------------------------------------------------------------
# Built arrays: every track and tap between two VSS shields
# ------------------------------------------------------------------------------

ARRAY_CELLS = [name for name in table_records() if name.startswith(("rppd_array", "rsil_array"))]


def layer_region(layout, number):
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(number, 0))).merged()


@pytest.mark.parametrize("cell", ARRAY_CELLS)
def test_every_track_runs_between_two_shields(cell):
    layout = kdb.Layout()
    layout.read(os.path.join(BUILD, "gds", cell + ".gds"))
    ring = json.load(open(os.path.join(BUILD, "json", cell + ".json")))["rings"][0]
    inner = [int(round(value * 1000)) for value in ring["inner_um"]]
    metal3 = layer_region(layout, 30)
    shields = metal3.with_bbox_width(inner[2] - inner[0], None, False)
    tracks = metal3 - shields
    assert shields.count() >= 4 and tracks.count() >= 4
    for track in tracks.each():
        box = track.bbox()
        assert track.is_box()
        for gap, band in (
            (kdb.Box(box.left, box.top, box.right, box.top + SHIELD_SPACE),
             kdb.Box(box.left, box.top + SHIELD_SPACE, box.right, box.top + SHIELD_SPACE + SHIELD_WIDTH)),
            (kdb.Box(box.left, box.bottom - SHIELD_SPACE, box.right, box.bottom),
             kdb.Box(box.left, box.bottom - SHIELD_SPACE - SHIELD_WIDTH, box.right, box.bottom - SHIELD_SPACE)),
        ):
            assert (metal3 & kdb.Region(gap)).is_empty(), box
            assert (kdb.Region(band) - shields).is_empty(), box


@pytest.mark.parametrize("cell", ARRAY_CELLS)
def test_every_tap_runs_between_two_shields(cell):
    layout = kdb.Layout()
    layout.read(os.path.join(BUILD, "gds", cell + ".gds"))
    ring = json.load(open(os.path.join(BUILD, "json", cell + ".json")))["rings"][0]
    inner = kdb.Box(*[int(round(value * 1000)) for value in ring["inner_um"]])
    metal2 = layer_region(layout, 10)
    shields = metal2.with_bbox_width(GAP_SHIELD_WIDTH, GAP_SHIELD_WIDTH + 1, False)
    taps = (metal2 - shields) & kdb.Region(inner)
    assert taps.count() >= 8
    assert shields.not_interacting(layer_region(layout, 29)).is_empty()
    reach = GAP_SHIELD_WIDTH + 400
    for tap in taps.each():
        box = tap.bbox()
        for band in (kdb.Box(box.left - reach, box.bottom, box.left, box.top),
                     kdb.Box(box.right, box.bottom, box.right + reach, box.top)):
            pieces = list((metal2 & kdb.Region(band)).each())
            assert len(pieces) == 1, box
            assert pieces[0].is_box() and pieces[0].bbox().height() == box.height(), box
            assert pieces[0].bbox().width() == GAP_SHIELD_WIDTH, box
