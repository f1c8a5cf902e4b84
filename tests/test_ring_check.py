# ==============================================================================
# test_ring_check.py  Guard ring closure and enclosure from GDS and record
# ==============================================================================

import json
import os
import subprocess
import sys
import tomllib

import klayout.db as kdb
import pytest

from conftest import BUILD, ROOT
from flowquad.primitives import build_cell, hbt_row
from flowquad.ring_check import check_layout, check_record, main

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal1 pin": (8, 2),
          "Metal1 text": (8, 25), "Via1": (19, 0), "Metal2": (10, 0), "Metal2 text": (10, 25), "Metal3": (30, 0), "Metal4": (50, 0),
          "TRANS": (26, 0)}
TAPS   = {"ptap": ("Activ", "pSD", "Metal1"), "ntap": ("Activ", "NWell", "Metal1")}
INNER  = (1000, 2000, 6000, 4000)     # nm
WIDTH  = 500                          # nm
BOTTOM = INNER[1] - WIDTH
LEFT   = INNER[0] - WIDTH


def ring(name="ring", tap="ptap", inner=INNER, width=WIDTH):
    return {"name": name, "tap": tap, "inner_um": [value / 1000 for value in inner], "width_um": width / 1000}


def draw_ring(layout, cell, tap="ptap", inner=INNER, width=WIDTH, cuts=(), layers=None):
    """Four side rectangles per layer, less every cut (layer or None for all, box)."""
    x0, y0, x1, y1 = inner
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for layer in layers or TAPS[tap]:
        region = kdb.Region()
        for side in sides:
            region.insert(kdb.Box(*side))
        for cut_layer, box in cuts:
            if cut_layer in (None, layer):
                region -= kdb.Region(kdb.Box(*box))
        cell.shapes(layout.layer(*LAYERS[layer])).insert(region)


def add_shapes(layout, cell, shapes):
    """(layer, box) pairs, or (layer, text, x, y) for a label."""
    for layer, *shape in shapes:
        target = cell.shapes(layout.layer(*LAYERS[layer]))
        if isinstance(shape[0], str):
            target.insert(kdb.Text(shape[0], kdb.Trans(shape[1], shape[2])))
        else:
            target.insert(kdb.Box(*shape[0]))


def write_cell(folder, name, rings=(ring(),), record=None, extra=(), **drawing):
    """json/NAME.json and gds/NAME.gds in folder, one drawn ring per record ring."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for entry in rings:
        inner = [round(value * 1000) for value in entry["inner_um"]]
        draw_ring(layout, top, entry["tap"], inner, round(entry["width_um"] * 1000), **drawing)
    add_shapes(layout, top, extra)
    (folder / "gds").mkdir(exist_ok=True)
    (folder / "json").mkdir(exist_ok=True)
    layout.write(str(folder / "gds" / (name + ".gds")))
    path = folder / "json" / (name + ".json")
    path.write_text(json.dumps(record if record is not None else {"cell": name, "rings": list(rings)}))
    return path


def check(capsys, *arguments):
    status = main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err


def bad_input(capsys, message, *arguments):
    status, lines, err = check(capsys, *arguments)
    assert status == 2, lines
    assert lines == []
    assert message in err


# ------------------------------------------------------------------------------
# Closed and open rings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tap", ["ptap", "ntap"])
def test_closed_ring_passes(tmp_path, capsys, tap):
    status, lines, _ = check(capsys, write_cell(tmp_path, "cell_" + tap, [ring(tap=tap)]))
    assert status == 0
    assert lines == ["cell_%s ring (%s)  closed; nothing crosses" % (tap, tap), "all 1 ring of 1 cell closed, nothing crosses"]


def test_one_grid_step_cut_fails(tmp_path, capsys):
    cut = (None, (INNER[2], 3000, INNER[2] + WIDTH, 3005))
    status, lines, _ = check(capsys, write_cell(tmp_path, "cut", cuts=[cut]))
    assert status == 1
    assert lines == ["cut ring (ptap)  open: gap 5 nm on Activ, right side at y = 3.000 um; nothing crosses",
                     "worst: cut ring, gap 5 nm"]


@pytest.mark.parametrize("cut, where", [
    ((INNER[0], BOTTOM, INNER[0] + 5, INNER[1]), "bottom side at x = 1.000 um"),
    ((LEFT, INNER[1], INNER[0], INNER[1] + 5), "left side at y = 2.000 um"),
])
def test_cut_just_past_corner_fails(tmp_path, capsys, cut, where):
    status, lines, _ = check(capsys, write_cell(tmp_path, "corner", cuts=[(None, cut)]))
    assert status == 1
    assert lines[0].endswith("gap 5 nm on Activ, %s; nothing crosses" % where)


def test_gap_in_one_layer_names_it(tmp_path, capsys):
    cut = ("Metal1", (2000, INNER[3], 2010, INNER[3] + WIDTH))
    status, lines, _ = check(capsys, write_cell(tmp_path, "metal", cuts=[cut]))
    assert status == 1
    assert "open: gap 10 nm on Metal1, top side at x = 2.000 um" in lines[0]


def test_notch_that_does_not_cut_across_is_reported(tmp_path, capsys):
    notch = ("pSD", (3000, INNER[1] - 20, 3015, INNER[1]))
    status, lines, _ = check(capsys, write_cell(tmp_path, "notch", cuts=[notch]))
    assert status == 1
    assert "gap 15 nm on pSD, bottom side at x = 3.000 um" in lines[0]


def test_shapes_in_subcells_and_neighbours_count(tmp_path):
    layout = kdb.Layout()
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    draw_ring(layout, top, layers=["Activ", "pSD"])
    draw_ring(layout, child, layers=["Metal1"], cuts=[(None, (2000, BOTTOM, 2100, INNER[1]))])
    top.shapes(layout.layer(*LAYERS["Metal1"])).insert(kdb.Box(1900, BOTTOM - 100, 2200, INNER[1]))
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
    assert [result.gap for result in check_layout(layout, [ring()], "top")] == [0]


# ------------------------------------------------------------------------------
# Worst ring
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_cells_either_order(tmp_path, capsys, order):
    narrow = write_cell(tmp_path, "narrow", cuts=[(None, (3000, BOTTOM, 3005, INNER[1]))])
    wide = write_cell(tmp_path, "wide", cuts=[(None, (3000, BOTTOM, 3050, INNER[1]))])
    records = [narrow, wide]
    status, lines, _ = check(capsys, *(records[index] for index in order))
    assert status == 1
    assert lines[-1] == "worst: wide ring, gap 50 nm"


@pytest.mark.parametrize("names", [("inner", "outer"), ("outer", "inner")])
def test_worst_of_two_rings_in_one_cell(tmp_path, capsys, names):
    rings = {"inner": ring("inner", inner=INNER), "outer": ring("outer", inner=(0, 0, 7000, 6500))}
    cuts = [(None, (3000, BOTTOM, 3005, INNER[1])), (None, (3000, -WIDTH, 3020, 0))]
    path = write_cell(tmp_path, "pair", [rings[name] for name in names], cuts=cuts)
    status, lines, _ = check(capsys, path)
    assert status == 1
    assert lines[-1] == "worst: pair outer, gap 20 nm"


@pytest.mark.parametrize("sides", [("bottom", "top"), ("top", "bottom")])
def test_longest_gap_of_one_ring_is_named_either_side(tmp_path, capsys, sides):
    boxes = {"bottom": lambda width: (3000, BOTTOM, 3000 + width, INNER[1]),
             "top": lambda width: (3000, INNER[3], 3000 + width, INNER[3] + WIDTH)}
    short, long = sides
    cuts = [(None, boxes[short](5)), (None, boxes[long](40))]
    path = write_cell(tmp_path, "two_gaps", cuts=cuts)
    status, lines, _ = check(capsys, path)
    assert status == 1
    assert lines[0].startswith("two_gaps ring (ptap)  open: gap 40 nm on Activ, %s side at x = 3.000 um" % long)
    assert lines[-1] == "worst: two_gaps ring, gap 40 nm"

    cell, (result,) = check_record(path)
    lengths = [gap.length for gap in result.pieces]
    assert lengths == sorted(lengths, reverse=True) and lengths[0] == 40 and lengths[-1] == 5


# ------------------------------------------------------------------------------
# Enclosure: one grid step either side of the inner edge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("box", [
    (INNER[0] + 5, 2500, 2000, 3000),
    (5000, 3000, INNER[2] - 5, 3500),
    (2000, INNER[1] + 5, 3000, 2500),
    (2000, 3500, 3000, INNER[3] - 5),
])
def test_shape_one_grid_step_inside_passes(tmp_path, capsys, box):
    status, lines, _ = check(capsys, write_cell(tmp_path, "inside", extra=[("Metal2", box)]))
    assert status == 0, lines


@pytest.mark.parametrize("box, where, reach", [
    ((INNER[0], 2500, 2000, 3000), "(1.000, 2.500; 2.000, 3.000)", "on the inner edge"),
    ((5000, 3000, INNER[2], 3500), "(5.000, 3.000; 6.000, 3.500)", "on the inner edge"),
    ((2000, INNER[1], 3000, 2500), "(2.000, 2.000; 3.000, 2.500)", "on the inner edge"),
    ((2000, 3500, 3000, INNER[3]), "(2.000, 3.500; 3.000, 4.000)", "on the inner edge"),
    ((INNER[0] - 5, 2500, 2000, 3000), "(0.995, 2.500; 2.000, 3.000)", "0.005 um past the inner edge"),
    ((2000, 3500, 3000, INNER[3] + 5), "(2.000, 3.500; 3.000, 4.005)", "0.005 um past the inner edge"),
])
def test_shape_on_or_past_the_inner_edge_fails(tmp_path, capsys, box, where, reach):
    status, lines, _ = check(capsys, write_cell(tmp_path, "edge", extra=[("Metal2", box)]))
    assert status == 1
    assert lines == ["edge ring (ptap)  closed; crossed: Metal2 (10/0) box %s um, %s" % (where, reach),
                     "worst crossing: edge ring, Metal2 " + reach]


def test_shape_outside_the_ring_fails(tmp_path, capsys):
    status, lines, _ = check(capsys, write_cell(tmp_path, "out", extra=[("Metal4", (7000, 2000, 8000, 2500))]))
    assert status == 1
    assert "crossed: Metal4 (50/0) box (7.000, 2.000; 8.000, 2.500) um, 2.000 um past the inner edge" in lines[0]


def test_pins_and_labels_inside_are_ordinary_shapes(tmp_path, capsys):
    pad = (2000, 2500, 3000, 3000)
    inside = [("Metal1", pad), ("Metal1 pin", pad), ("Metal1 text", "IN", 2500, 2750)]
    status, lines, _ = check(capsys, write_cell(tmp_path, "pins", extra=inside))
    assert status == 0, lines

    edge = [("Metal2", (INNER[0] + 5, 2500, 2000, 3000)), ("Metal2 text", "OUT", INNER[0], 2750)]
    status, lines, _ = check(capsys, write_cell(tmp_path, "label", extra=edge))
    assert status == 1
    assert "crossed: Metal2 text (10/25) text 'OUT' at (1.000, 2.750) um, on the inner edge" in lines[0]


def test_shape_in_a_subcell_names_its_cell(tmp_path):
    layout = kdb.Layout()
    top = layout.create_cell("top")
    child = layout.create_cell("device")
    draw_ring(layout, top)
    child.shapes(layout.layer(*LAYERS["TRANS"])).insert(kdb.Box(0, 0, 500, 400))
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(INNER[0] - 100, 3000)))
    result = check_layout(layout, [ring()], "top")[0]
    assert result.closed and len(result.crossings) == 1
    assert result.worst_crossing.describe() == "layer 26/0 box (0.900, 3.000; 1.400, 3.400) um in device, 0.100 um past the inner edge"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_furthest_shape_is_named_either_order(tmp_path, capsys, order):
    shapes = [("Metal2", (INNER[0] - 5, 2500, 2000, 3000)), ("Metal4", (2000, 2500, INNER[2] + 20, 3000))]
    path = write_cell(tmp_path, "two", extra=[shapes[index] for index in order])
    status, lines, _ = check(capsys, path)
    assert status == 1
    assert lines[0].endswith("crossed: Metal4 (50/0) box (2.000, 2.500; 6.020, 3.000) um, "
                             "0.020 um past the inner edge; 2 shapes in all")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_crossing_of_two_cells_either_order(tmp_path, capsys, order):
    near = write_cell(tmp_path, "near", extra=[("Metal2", (INNER[0] - 5, 2500, 2000, 3000))])
    far = write_cell(tmp_path, "far", extra=[("Metal2", (INNER[0] - 50, 2500, 2000, 3000))])
    records = [near, far]
    status, lines, _ = check(capsys, *(records[index] for index in order))
    assert status == 1
    assert lines[-1] == "worst crossing: far ring, Metal2 0.050 um past the inner edge"


def test_gap_and_crossing_both_reported(tmp_path, capsys):
    cut = (None, (3000, BOTTOM, 3005, INNER[1]))
    path = write_cell(tmp_path, "both", cuts=[cut], extra=[("Metal2", (INNER[0], 2500, 2000, 3000))])
    status, lines, _ = check(capsys, path)
    assert status == 1
    assert lines[-2:] == ["worst: both ring, gap 5 nm", "worst crossing: both ring, Metal2 on the inner edge"]


# ------------------------------------------------------------------------------
# Enclosure: shapes of the ring's own
# ------------------------------------------------------------------------------

VIA_IN_BAND  = ("Via1", (600, 2900, 800, 3100))
TIE          = ("Metal2", (LEFT, 2800, 2000, 3200))


def test_metal_tied_through_a_via_in_the_band_passes(tmp_path, capsys):
    status, lines, _ = check(capsys, write_cell(tmp_path, "tie", extra=[VIA_IN_BAND, TIE]))
    assert status == 0, lines


def test_metal_over_the_ring_without_a_via_fails(tmp_path, capsys):
    status, lines, _ = check(capsys, write_cell(tmp_path, "over", extra=[TIE]))
    assert status == 1
    assert "crossed: Metal2 (10/0) box (0.500, 2.800; 2.000, 3.200) um, 0.500 um past the inner edge" in lines[0]


def test_tie_past_the_outer_edge_fails(tmp_path, capsys):
    long_tie = ("Metal2", (LEFT - 5, 2800, 2000, 3200))
    status, lines, _ = check(capsys, write_cell(tmp_path, "long", extra=[VIA_IN_BAND, long_tie]))
    assert status == 1
    assert "crossed: Metal2 (10/0) box (0.495, 2.800; 2.000, 3.200) um, 0.505 um past the inner edge" in lines[0]


def test_via_across_the_inner_edge_is_no_tie(tmp_path, capsys):
    via = ("Via1", (INNER[0] - 100, 2900, INNER[0] + 100, 3100))
    status, lines, _ = check(capsys, write_cell(tmp_path, "via", extra=[via, TIE]))
    assert status == 1
    assert lines[0].endswith("0.500 um past the inner edge; 2 shapes in all")


def test_metal1_strap_onto_the_ring_passes_and_its_activ_fails(tmp_path, capsys):
    strap = ("Metal1", (INNER[0], 2900, 2000, 3100))
    status, lines, _ = check(capsys, write_cell(tmp_path, "strap", extra=[strap]))
    assert status == 0, lines

    # the strap is taken as the ring's, so a short to it is left to LVS
    activ = ("Activ", (INNER[0], 2900, 2000, 3100))
    status, lines, _ = check(capsys, write_cell(tmp_path, "device", extra=[strap, activ]))
    assert status == 1
    assert "crossed: Activ (1/0) box (1.000, 2.900; 2.000, 3.100) um, on the inner edge" in lines[0]


def test_ntap_well_may_fill_its_ring(tmp_path, capsys):
    well = ("NWell", (LEFT - 240, BOTTOM - 240, INNER[2] + WIDTH + 240, INNER[3] + WIDTH + 240))
    status, lines, _ = check(capsys, write_cell(tmp_path, "filled", [ring(tap="ntap")], extra=[well]))
    assert status == 0, lines


def test_well_inside_a_ptap_ring_must_clear_it(tmp_path, capsys):
    well = ("NWell", (INNER[0], 2500, 2000, 3000))
    status, lines, _ = check(capsys, write_cell(tmp_path, "well", extra=[well]))
    assert status == 1
    assert "crossed: NWell (31/0) box (1.000, 2.500; 2.000, 3.000) um, on the inner edge" in lines[0]


# ------------------------------------------------------------------------------
# Enclosure: a ring inside a ring
# ------------------------------------------------------------------------------

AROUND = (0, 0, 7000, 6500)         # nm, clears INNER's outer edge by 500 nm
DEVICE = ("Metal2", (2000, 2500, 3000, 3000))


def nest(tmp_path, name, extra, order=("inner", "outer")):
    rings = {"inner": ring("inner"), "outer": ring("outer", inner=AROUND)}
    return write_cell(tmp_path, name, [rings[item] for item in order], extra=extra)


@pytest.mark.parametrize("order", [("inner", "outer"), ("outer", "inner")])
def test_nested_rings_pass(tmp_path, capsys, order):
    status, lines, _ = check(capsys, nest(tmp_path, "nest", [DEVICE], order))
    assert status == 0, lines
    assert lines[-1] == "all 2 rings of 1 cell closed, nothing crosses"


def test_shape_between_the_rings_is_left_to_the_outer_ring(tmp_path, capsys):
    between = ("Metal2", (INNER[2] + WIDTH + 5, 2000, AROUND[2] - 5, 4000))
    status, lines, _ = check(capsys, nest(tmp_path, "between", [DEVICE, between]))
    assert status == 0, lines


def test_shape_touching_the_inner_ring_from_outside_fails(tmp_path, capsys):
    touching = ("Metal2", (INNER[2] + WIDTH, 2000, AROUND[2] - 5, 4000))
    status, lines, _ = check(capsys, nest(tmp_path, "touch", [DEVICE, touching]))
    assert status == 1
    assert lines[0] == "touch inner (ptap)  closed; crossed: Metal2 (10/0) box (6.500, 2.000; 6.995, 4.000) um, " \
                       "0.995 um past the inner edge"
    assert lines[1] == "touch outer (ptap)  closed; nothing crosses"


def test_shape_on_the_outer_ring_fails_only_there(tmp_path, capsys):
    touching = ("Metal2", (INNER[2] + WIDTH + 5, 2000, AROUND[2], 4000))
    status, lines, _ = check(capsys, nest(tmp_path, "outer_edge", [DEVICE, touching]))
    assert status == 1
    assert lines[0].endswith("inner (ptap)  closed; nothing crosses")
    assert lines[1].endswith("outer (ptap)  closed; crossed: Metal2 (10/0) box (6.505, 2.000; 7.000, 4.000) um, "
                             "on the inner edge")


def test_side_by_side_rings_fail_each_other(tmp_path, capsys):
    beside = ring("beside", inner=(8000, 2000, 13000, 4000))
    status, lines, _ = check(capsys, write_cell(tmp_path, "pair", [ring("first"), beside]))
    assert status == 1
    assert "crossed: Activ (1/0) box (7.500, 1.500; 13.500, 2.000) um, 7.500 um past the inner edge" in lines[0]
    assert "crossed: Activ (1/0) box (0.500, 1.500; 6.500, 2.000) um, 7.500 um past the inner edge" in lines[1]


# ------------------------------------------------------------------------------
# Passages: a declared wire may cross a ring
# ------------------------------------------------------------------------------

WIRE = (-1000, 2800, 2000, 3200)        # Metal3 across the left side, into the ring


def passage(layer="Metal3", box=WIRE, net="P"):
    return {"net": net, "layer": layer, "box_um": [value / 1000 for value in box]}


def with_passages(*passages):
    return [dict(ring(), passages=list(passages))]


def test_declared_wire_passes(tmp_path, capsys):
    path = write_cell(tmp_path, "through", with_passages(passage()), extra=[("Metal3", WIRE)])
    status, lines, _ = check(capsys, path)
    assert status == 0, lines


@pytest.mark.parametrize("box", [
    (WIRE[0] + 5, WIRE[1], WIRE[2], WIRE[3]),
    (WIRE[0], WIRE[1], WIRE[2] - 5, WIRE[3]),
    (WIRE[0], WIRE[1] + 5, WIRE[2], WIRE[3]),
])
def test_wire_one_grid_step_past_its_passage_fails(tmp_path, capsys, box):
    path = write_cell(tmp_path, "past", with_passages(passage(box=box)), extra=[("Metal3", WIRE)])
    status, lines, _ = check(capsys, path)
    assert status == 1
    assert "crossed: Metal3 (30/0) box (-1.000, 2.800; 2.000, 3.200) um" in lines[0]


def test_passage_wider_than_its_wire_fails(tmp_path, capsys):
    """A passage admits its own wire only, so a box grown round a wire, or
    round a second wire, lets nothing through."""
    wide = (WIRE[0], 2000, WIRE[2], 4000)
    path = write_cell(tmp_path, "wide", with_passages(passage(box=wide)),
                      extra=[("Metal3", WIRE), ("Metal3", (WIRE[0], 3400, WIRE[2], 3600))])
    status, lines, _ = check(capsys, path)
    assert status == 1
    assert "2 shapes in all" in lines[0]


def test_passage_on_another_metal_fails(tmp_path, capsys):
    path = write_cell(tmp_path, "other", with_passages(passage(layer="Metal2")), extra=[("Metal3", WIRE)])
    status, lines, _ = check(capsys, path)
    assert status == 1
    assert "crossed: Metal3" in lines[0]


def test_second_wire_beside_a_passage_fails(tmp_path, capsys):
    beside = (WIRE[0], 3400, WIRE[2], 3600)
    path = write_cell(tmp_path, "beside", with_passages(passage()), extra=[("Metal3", WIRE), ("Metal3", beside)])
    status, lines, _ = check(capsys, path)
    assert status == 1
    assert "crossed: Metal3 (30/0) box (-1.000, 3.400; 2.000, 3.600) um" in lines[0]
    assert "shapes in all" not in lines[0]


@pytest.mark.parametrize("entry, message", [
    (passage(box=(1500, 2800, 2000, 3200)), "does not run across one side of the ring"),
    (passage(box=(-3000, 2800, 500, 3200)), "does not run across one side of the ring"),
    (passage(box=(-3000, 2800, 1000, 3200)), "does not run across one side of the ring"),
    (passage(box=(-1000, 0, 8000, 6000)), "does not run across one side of the ring"),
    (passage(box=(-1000, 1800, 2000, 3200)), "does not run across one side of the ring"),
    (passage(layer="Metal1"), "layer 'Metal1' is not one of Metal2, Metal3, Metal4, Metal5"),
    (passage(box=(2000, 2800, -1000, 3200)), "must have x0 < x1"),
    (passage(box=(-1000, 2800, 2000)), "is not [x0, y0, x1, y1]"),
    (passage(box=(-1000, 2800, 2000, 3202)), "not on the 5 nm grid"),
    (passage(net=""), "net '' is not a name"),
    ({"net": "P", "layer": "Metal3"}, "is not an object of net, layer and box_um"),
    ({"net": "P", "layer": "Metal3", "box_um": [-1, 2.8, 2, 3.2], "why": "x"}, "is not an object of net, layer and box_um"),
])
def test_bad_passage_fails(tmp_path, capsys, entry, message):
    path = write_cell(tmp_path, "bad", with_passages(entry), extra=[("Metal3", WIRE)])
    bad_input(capsys, message, path)


def test_passages_not_a_list_fails(tmp_path, capsys):
    rings = [dict(ring(), passages=passage())]
    bad_input(capsys, "is not a list", write_cell(tmp_path, "bad", rings))


# ------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------

def table_cells():
    with open(os.path.join(ROOT, "layout", "cells.toml"), "rb") as handle:
        return {entry.pop("name"): entry for entry in tomllib.load(handle)["cell"]}


@pytest.mark.parametrize("cell", sorted(table_cells()))
def test_built_cell_rings_closed_and_clear(cell):
    path = os.path.join(BUILD, "json", cell + ".json")
    if not os.path.isfile(path):
        pytest.fail("no %s; run make cells first" % path)
    name, results = check_record(path)
    assert name == cell and results
    assert all(result.passed for result in results), [result.verdict() for result in results]


SHIFT = 3000        # nm, the bottom side moved up


def test_ring_moved_over_the_lowest_track_fails(templates_dir, tmp_path, monkeypatch):
    drawn, recorded = hbt_row.ring_shapes, hbt_row.Ring
    monkeypatch.setattr(hbt_row, "ring_shapes", lambda x0, y0, *rest, **options: drawn(x0, y0 + SHIFT, *rest, **options))
    monkeypatch.setattr(hbt_row, "Ring", lambda name, tap, inner, width:
                        recorded(name, tap, (inner[0], inner[1] + SHIFT, inner[2], inner[3]), width))
    entry = dict(table_cells()["quad_nx2"])
    build_cell("moved", entry.pop("primitive"), entry, templates_dir, str(tmp_path))

    _, [result] = check_record(str(tmp_path / "json" / "moved.json"))
    assert result.closed and not result.clear
    tracks = [item for item in result.crossings if item.layer == "Metal4"]
    lowest = min(tracks, key=lambda item: item.box[1])

    # The lowest track ends RING_CLEAR inside the unmoved inner edge, so the moved edge is SHIFT - RING_CLEAR past it.
    assert lowest.box[1] == result.ring.inner[1] - SHIFT + hbt_row.RING_CLEAR
    assert lowest.depth == SHIFT - hbt_row.RING_CLEAR == 1500


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_gds(tmp_path, capsys):
    path = write_cell(tmp_path, "lost")
    (tmp_path / "gds" / "lost.gds").unlink()
    bad_input(capsys, "no GDS at", path)


def test_missing_record(tmp_path, capsys):
    bad_input(capsys, "no record at", tmp_path / "json" / "absent.json")


def test_no_record_given(capsys):
    bad_input(capsys, "no record given")


def test_garbled_gds(tmp_path, capsys):
    path = write_cell(tmp_path, "text")
    (tmp_path / "gds" / "text.gds").write_text("not a stream\n")
    bad_input(capsys, "is not a GDS file", path)


def test_truncated_gds(tmp_path, capsys):
    path = write_cell(tmp_path, "short")
    gds = tmp_path / "gds" / "short.gds"
    gds.write_bytes(gds.read_bytes()[:40])
    bad_input(capsys, "klayout cannot read", path)


def test_top_cell_differs_from_record(tmp_path, capsys):
    path = write_cell(tmp_path, "drawn", record={"cell": "named", "rings": [ring()]})
    (tmp_path / "gds" / "drawn.gds").rename(tmp_path / "gds" / "named.gds")
    bad_input(capsys, "top cell is drawn, not named", path)


@pytest.mark.parametrize("text, message", [
    ('{"cell": "x", "rings": [', "is not valid JSON"),
    ('{"rings": []}', "has no cell name"),
    ('{"cell": "x"}', "has no rings list"),
    ('{"cell": "x", "rings": [{"name": "ring", "tap": "ptap"}]}', "has no inner_um, width_um"),
])
def test_bad_record(tmp_path, capsys, text, message):
    path = write_cell(tmp_path, "x")
    path.write_text(text)
    bad_input(capsys, message, path)


@pytest.mark.parametrize("change, message", [
    ({"tap": "nwell"}, "tap 'nwell' is neither ptap nor ntap"),
    ({"width_um": 0}, "width_um 0 is not positive"),
    ({"inner_um": [6.0, 2.0, 1.0, 4.0]}, "must have x0 < x1 and y0 < y1"),
    ({"inner_um": [1.0, 2.0, 6.002, 4.0]}, "is not on the 5 nm grid"),
])
def test_bad_ring_entry(tmp_path, capsys, change, message):
    path = write_cell(tmp_path, "x", record={"cell": "x", "rings": [dict(ring(), **change)]})
    bad_input(capsys, message, path)


def test_one_bad_record_among_good_ones(tmp_path, capsys):
    good = write_cell(tmp_path, "good")
    bad_input(capsys, "no record at", good, tmp_path / "json" / "absent.json")


def test_absent_ring_layer_fails(tmp_path, capsys):
    path = write_cell(tmp_path, "no_well", [ring(tap="ntap")], layers=["Activ", "Metal1"])
    bad_input(capsys, "has no shape on NWell (31/0)", path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_empty_ring_list_reports_no_ring(tmp_path, capsys):
    status, lines, _ = check(capsys, write_cell(tmp_path, "bare", [], record={"cell": "bare", "rings": []}))
    assert status == 0
    assert lines == ["bare  no ring, not judged", "no ring in 1 record"]


def test_gds_dir_option_and_module_entry(tmp_path):
    path = write_cell(tmp_path, "moved")
    (tmp_path / "gds").rename(tmp_path / "elsewhere")
    command = [sys.executable, "-m", "flowquad.ring_check", "--gds-dir", str(tmp_path / "elsewhere"), str(path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "moved ring (ptap)  closed; nothing crosses\nall 1 ring of 1 cell closed, nothing crosses\n"
