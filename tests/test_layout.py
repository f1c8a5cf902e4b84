# ==============================================================================
# test_layout.py  Templates, GDS export and the built primitives
# ==============================================================================

import json
import os
import re

import klayout.db as kdb
import numpy as np
import pytest
from laygo2.util.transform import Mt

from flowquad.export import TRANSFORMS, klayout_trans
from flowquad.primitives import build_cell
from flowquad import tech
from flowquad.primitives.hbt_pair import HbtPair
from flowquad.primitives.hbt_row import (
    CROSS_CLEAR,
    TRACK_SPACE,
    TRACK_WIDTH,
    WIRE_SPACE,
    Crossing,
    LayoutError,
    build_rows,
    plan_crossings,
    track_heights,
)
from flowquad.primitives.quad import Quad

from conftest import BUILD, ROOT

PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}


def read_gds(path):
    layout = kdb.Layout()
    layout.read(path)
    return layout


def table_entries():
    import tomllib

    with open(os.path.join(ROOT, "layout", "cells.toml"), "rb") as handle:
        return tomllib.load(handle)["cell"]


def table_cells():
    return [entry["name"] for entry in table_entries()]


def hbt_cells(enclosed=False):
    """Cells of the table drawn as HBT rows, with the rings around them if asked."""
    entries = {entry["name"]: entry for entry in table_entries()}
    cells = [name for name, entry in entries.items() if entry["primitive"] in ("hbt_pair", "quad")]
    if enclosed:
        cells += [name for name, entry in entries.items() if entry.get("encloses") in cells]
    return cells


# ------------------------------------------------------------------------------
# Templates: box and pins read back from the GDS
# ------------------------------------------------------------------------------

def test_template_boxes_match_gds(templates_dir):
    record = json.load(open(os.path.join(templates_dir, "templates.json")))
    layout = read_gds(os.path.join(templates_dir, "templates.gds"))
    assert record["cells"], "template record is empty"
    for name, cell in record["cells"].items():
        gds_cell = layout.cell(cell["gds_cell"])
        assert gds_cell is not None, name
        box = gds_cell.bbox()
        assert [[box.left, box.bottom], [box.right, box.top]] == cell["bbox"], name


def test_template_pins_hold_their_labels(templates_dir):
    """Each recorded pin is a pin shape in the GDS with its own label on it."""
    record = json.load(open(os.path.join(templates_dir, "templates.json")))
    layout = read_gds(os.path.join(templates_dir, "templates.gds"))
    devices = {name: cell for name, cell in record["cells"].items() if cell["pcell"] == "npn13G2"}
    assert devices
    for name, cell in devices.items():
        gds_cell = layout.cell(cell["gds_cell"])
        labels = {}
        iterator = gds_cell.begin_shapes_rec(layout.layer(63, 0))
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                point = iterator.trans() * shape.text.trans.disp.to_p()
                labels[shape.text_string] = point
            iterator.next()
        assert set(cell["pins"]) == {"C", "B", "E"}, name
        for pin, item in cell["pins"].items():
            (x0, y0), (x1, y1) = item["box"]
            box = kdb.Box(x0, y0, x1, y1)
            assert box.contains(labels[pin]), (name, pin)
            shapes = kdb.Region(gds_cell.begin_shapes_rec(layout.layer(*PIN_LAYERS[item["layer"]])))
            assert (kdb.Region(box) - shapes).is_empty(), (name, pin)


def test_template_nx_scales_device_width(templates_dir):
    """npn13G2 fingers sit 1.85 um apart, so Nx 4 is 3.7 um wider than Nx 2."""
    record = json.load(open(os.path.join(templates_dir, "templates.json")))["cells"]
    widths = {name: cell["bbox"][1][0] - cell["bbox"][0][0] for name, cell in record.items()}
    assert widths["npn13G2_nx4"] - widths["npn13G2_nx2"] == 2 * 1850


# ------------------------------------------------------------------------------
# Transforms written to GDS as laygo2 means them
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(TRANSFORMS))
def test_transform_matches_laygo2(name):
    for point in ([3, 7], [-5, 2]):
        expected = Mt(name) @ np.array(point)
        moved = klayout_trans(name, 0, 0) * kdb.Point(*point)
        assert (moved.x, moved.y) == tuple(int(value) for value in expected)


def test_mirror_axes_are_not_swapped():
    assert (klayout_trans("MY", 0, 0) * kdb.Point(3, 7)) == kdb.Point(-3, 7)
    assert (klayout_trans("MX", 0, 0) * kdb.Point(3, 7)) == kdb.Point(3, -7)


def test_unknown_transform_fails():
    with pytest.raises(RuntimeError, match="no GDS equivalent"):
        klayout_trans("R45", 0, 0)


# ------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", table_cells())
def test_built_cell_has_four_files(cell):
    for folder, suffix in (("gds", ".gds"), ("spice", ".spice"), ("pins", ".pins"), ("json", ".json")):
        assert os.path.exists(os.path.join(BUILD, folder, cell + suffix)), (cell, folder)


@pytest.mark.parametrize("cell", table_cells())
def test_ports_labelled_on_metal_in_top_cell(cell):
    layout = read_gds(os.path.join(BUILD, "gds", cell + ".gds"))
    top = layout.top_cell()
    assert top.name == cell
    listed = []
    for line in open(os.path.join(BUILD, "pins", cell + ".pins")):
        if line.startswith("#"):
            continue
        name, layer, *box = line.split()
        listed.append((name, layer, [round(float(value) * 1000) for value in box]))
    spice = open(os.path.join(BUILD, "spice", cell + ".spice")).read()
    ports = re.search(r"^\.subckt \S+ (.*)$", spice, re.M).group(1).split()
    assert sorted({row[0] for row in listed}) == sorted(ports)

    # a net drawn with several pin shapes has one label in each
    for name, layer, (x0, y0, x1, y1) in listed:
        texts = [shape.text for shape in top.shapes(layout.layer(*TEXT_LAYERS[layer])).each() if shape.text_string == name]
        assert len(texts) == sum(1 for row in listed if row[0] == name and row[1] == layer), name
        inside = [text for text in texts if kdb.Box(x0, y0, x1, y1).contains(text.trans.disp.to_p())]
        assert len(inside) == 1, name
        point = inside[0].trans.disp.to_p()
        metal = kdb.Region(top.begin_shapes_rec(layout.layer(int(PIN_LAYERS[layer][0]), 0)))
        assert metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).count() > 0, name


@pytest.mark.parametrize("cell", table_cells())
def test_one_instance_per_device_and_no_multiplier(cell):
    """Every netlist device is one drawn template instance; an array adds
    its dummies, which the netlist leaves out, and a mirror or a MOS array
    lists its dummies in the netlist."""
    record = json.load(open(os.path.join(BUILD, "json", cell + ".json")))
    spice = open(os.path.join(BUILD, "spice", cell + ".spice")).read()
    devices = [line for line in spice.splitlines() if line.startswith("X")]
    assert all(" m=" not in line.lower() for line in devices)
    layout = read_gds(os.path.join(BUILD, "gds", cell + ".gds"))
    prefixes = ("fq_npn13G2", "fq_rppd", "fq_rsil", "fq_hv_nmos", "fq_hv_pmos")
    drawn = [item for item in layout.top_cell().each_inst() if item.cell.name.startswith(prefixes)]
    inner = record["parameters"].get("encloses")
    if inner:
        record = json.load(open(os.path.join(BUILD, "json", inner + ".json")))
    parts = [record]
    if record["primitive"] == "joined_route":
        parts = [json.load(open(os.path.join(BUILD, "json", record["parameters"][side] + ".json")))
                 for side in ("left", "right")]
    dummies = sum(2 * part["parameters"].get("dummies", 0) for part in parts
                  if part["primitive"] not in ("hv_mirror", "mos_array"))
    if record["primitive"] in ("guard_ring", "diff_route"):
        assert not devices and not drawn
    else:
        assert devices and len(drawn) == len(devices) + dummies


# ------------------------------------------------------------------------------
# HBT rows: placement
# ------------------------------------------------------------------------------

MX = kdb.Trans(kdb.Trans.M0)


def flat_region(cell, layer):
    """Shapes of one layer, flattened; the region keeps no tie to the layout."""
    layout = read_gds(os.path.join(BUILD, "gds", cell + ".gds"))
    region = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer)))
    region.flatten()
    return kdb.Region(list(region.each()))


def placed_hbts(cell):
    """(box, transform) of each drawn HBT, from the GDS."""
    layout = read_gds(os.path.join(BUILD, "gds", cell + ".gds"))
    return [(item.bbox(), str(item.trans).split()[0]) for item in layout.top_cell().each_inst()
            if item.cell.name.startswith("fq_npn13G2")]


def test_quad_placed_two_by_two_with_mirrors():
    """Q3 Q4 above Q6 Q5: the upper row is flipped top to bottom and the
    right column left to right, and the boxes abut in each row."""
    placed = sorted(placed_hbts("quad_nx2"), key=lambda item: (-item[0].bottom, item[0].left))
    codes = [code for _, code in placed]
    assert codes == ["m0", "r180", "r0", "m90"]
    (upper_left, _), (upper_right, _), (lower_left, _), (lower_right, _) = placed
    assert upper_left.left == lower_left.left and upper_right.left == lower_right.left
    assert upper_left.bottom == -lower_left.top


@pytest.mark.parametrize("count", [2, 4, 6, 8])
def test_pair_is_common_centroid(count):
    """Each side has half its devices in each row and one device in every
    column, so both sides share the centroid in x and in y."""
    devices = HbtPair(nx=2, instances_per_side=count).devices()
    where = {1: [], 2: []}
    for device in devices:
        where[int(device.name[1])].append((device.column, 1 if device.upper else -1))
    assert len(where[1]) == len(where[2]) == count
    assert np.allclose(np.mean(where[1], axis=0), np.mean(where[2], axis=0))
    for side in where.values():
        assert sorted(column for column, _ in side) == list(range(count))
    assert all(device.mirrored == (device.column >= count // 2) for device in devices)


def test_quad_gradient_offsets_cancel():
    """A linear gradient in x or y gives Q3-Q4 and Q6-Q5 the same offset,
    and the output legs share a centroid."""
    where = {device.name: np.array([device.column, 1 if device.upper else -1]) for device in Quad(nx=2).devices()}
    assert np.array_equal(where["Q3"] - where["Q4"], where["Q6"] - where["Q5"])
    assert np.array_equal(where["Q3"] + where["Q5"], where["Q4"] + where["Q6"])


def test_quad_collectors_dotted_crosswise():
    devices = {device.name: device for device in Quad(nx=2).devices()}
    assert devices["Q3"].collector == devices["Q5"].collector == "OUTP"
    assert devices["Q4"].collector == devices["Q6"].collector == "OUTN"
    assert devices["Q3"].base == devices["Q6"].base
    assert devices["Q3"].emitter == devices["Q4"].emitter != devices["Q5"].emitter


def test_split_mode_brings_out_each_emitter():
    assert "E1" in HbtPair(nx=2, emitters="split").ports() and "E" not in HbtPair(nx=2, emitters="split").ports()
    assert "E" in HbtPair(nx=2, emitters="shared").ports()


def test_quad_width_by_hand():
    """Two 8.55 um devices and a 1.05 um gap, so the 4.8 um crossover keeps
    2 um from the emitter taps; each side adds a 1.4 um strap offset, a 2 um
    port stub with its 0.75 um end, 1.5 um to the ring, a 1 um ring and
    30 nm of pSD: 18.15 + 2 x 6.68 = 31.51 um."""
    record = json.load(open(os.path.join(BUILD, "json", "quad_nx2.json")))
    left, bottom, right, top = record["box_um"]
    assert right - left == pytest.approx(31.51, abs=0.001)
    assert record["area_um2"] == pytest.approx((right - left) * (top - bottom), rel=1e-4)


# ------------------------------------------------------------------------------
# HBT rows: each pair of nets drawn as mirror images
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", hbt_cells())
def test_devices_and_metal4_mirror_about_channel_centre(cell):
    for layer in ((50, 0), (33, 0), (1, 0), (8, 0), (10, 0)):
        shapes = flat_region(cell, layer)
        assert not shapes.is_empty(), (cell, layer)
        assert (shapes ^ shapes.transformed(MX)).is_empty(), (cell, layer)


@pytest.mark.parametrize("cell", hbt_cells())
def test_metal3_mirrors_but_for_crossovers(cell):
    """Metal3 differs from its mirror image only in the crossovers, which
    lie in the channel and keep CROSS_CLEAR from every tap."""
    metal3 = flat_region(cell, (30, 0))
    differs = metal3 ^ metal3.transformed(MX)
    assert not differs.is_empty()
    devices = kdb.Region([box for box, _ in placed_hbts(cell)])
    assert (differs & devices).is_empty()
    crossovers = metal3.interacting(differs)
    taps = metal3.not_interacting(differs)
    assert not taps.is_empty()
    assert (crossovers.sized(CROSS_CLEAR - 5) & taps).is_empty()


def test_quad_metal4_mirrors_about_centre_column():
    record = json.load(open(os.path.join(BUILD, "json", "quad_nx2.json")))
    left, _, right, _ = (round(value * 1000) for value in record["rings"][0]["inner_um"])
    metal4 = flat_region("quad_nx2", (50, 0))
    assert (metal4 ^ metal4.transformed(kdb.Trans(kdb.Trans.M90, left + right, 0))).is_empty()


# ------------------------------------------------------------------------------
# HBT rows: tracks and crossovers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("count, axis", [(1, False), (3, False), (2, True)])
def test_tracks_apart_and_clear_of_the_centre_track(count, axis):
    heights = track_heights(count, axis)
    pitch = TRACK_WIDTH + TRACK_SPACE
    assert all(b - a == pitch for a, b in zip(heights, heights[1:]))
    assert heights[0] == (pitch if axis else pitch // 2)


def crossings():
    pad = {"C": (350, 305), "E": (350, 305), "B": (145, 100)}
    width = {"C": 800, "E": 800, "B": 300}
    pins = [("B1", "B2", "B"), ("E1", "E2", "E"), ("C1", "C2", "C")]
    return [Crossing(upper, lower, pin, height, width[pin], pad[pin])
            for (upper, lower, pin), height in zip(pins, track_heights(3, False))]


def test_crossover_halves_are_one_shape():
    """The lower net's half is the upper net's mirrored about the centre
    line and moved right by one step."""
    items = crossings()
    plan_crossings(items, TRACK_WIDTH + WIRE_SPACE)
    for item in items:
        boxes = item.boxes()
        first, second = boxes[: len(boxes) // 2], boxes[len(boxes) // 2:]
        mirrored = [(box.x0 + item.step, -box.y1, box.x1 + item.step, -box.y0) for box in first]
        assert sorted(mirrored) == sorted((box.x0, box.y0, box.x1, box.y1) for box in second)
        assert {box.net for box in first} == {item.upper} and {box.net for box in second} == {item.lower}


def test_crossovers_keep_track_ends_and_each_other_apart():
    items = crossings()
    plan_crossings(items, TRACK_WIDTH + WIRE_SPACE)
    for item in items:
        assert item.last - item.first - item.step >= TRACK_WIDTH + WIRE_SPACE
    for index, item in enumerate(items):
        for other in items[index + 1:]:
            assert all(box.clear_of(far, CROSS_CLEAR) for box in item.boxes() for far in other.boxes())


def test_device_on_another_sides_track_fails(templates_dir):
    """A side-1 device moved into the row of side 2 lands on side 2's track."""
    devices = HbtPair(nx=2, emitters="split").devices()
    devices[0].upper = not devices[0].upper
    pair = HbtPair(nx=2, emitters="split")
    with pytest.raises(LayoutError, match="lands on no track of its own"):
        build_rows("bad", tech.load_templates(templates_dir), pair.template, devices, pair.channel(), None, [], 1000)


def test_net_without_track_fails(templates_dir):
    devices = Quad(nx=2).devices()
    devices[1].emitter = "EX"
    quad = Quad(nx=2)
    with pytest.raises(LayoutError, match="net EX of Q4 has no track"):
        build_rows("bad", tech.load_templates(templates_dir), quad.template, devices, quad.channel(), None, quad.outer(), 1000)


def test_missing_template_fails(templates_dir):
    pair = HbtPair(nx=2)
    with pytest.raises(LayoutError, match="template npn13G2_nx9 is missing"):
        build_rows("bad", tech.load_templates(templates_dir), "npn13G2_nx9", pair.devices(), pair.channel(), pair.axis(), [], 1000)
