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
from flowquad.primitives.hbt_pair import HbtPair
from flowquad.primitives.hbt_row import BUS_CLEAR, BUS_SPACE, BUS_WIDTH, bus_heights, stack_buses
from flowquad.primitives.quad import Quad

from conftest import BUILD, ROOT

PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}


def read_gds(path):
    layout = kdb.Layout()
    layout.read(path)
    return layout


def table_cells():
    import tomllib

    with open(os.path.join(ROOT, "layout", "cells.toml"), "rb") as handle:
        return [entry["name"] for entry in tomllib.load(handle)["cell"]]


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
    its dummies, which the netlist leaves out, and a mirror lists its
    dummies in the netlist."""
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
    dummies = 2 * record["parameters"].get("dummies", 0)
    if record["primitive"] == "hv_mirror":
        dummies = 0
    if record["primitive"] in ("guard_ring", "diff_route"):
        assert not devices and not drawn
    else:
        assert devices and len(drawn) == len(devices) + dummies


def device_slots(cell):
    """(left edge, mirrored) of each drawn HBT, from the GDS."""
    layout = read_gds(os.path.join(BUILD, "gds", cell + ".gds"))
    slots = []
    for item in layout.top_cell().each_inst():
        if item.cell.name.startswith("fq_npn13G2"):
            slots.append((item.bbox().left, item.trans.is_mirror()))
    return sorted(slots)


def test_quad_row_written_with_mirrors():
    """Q3 Q4 upright and Q6 Q5 mirrored, abutted in one row."""
    slots = device_slots("quad_nx2")
    assert [mirrored for _, mirrored in slots] == [False, False, True, True]
    lefts = [left for left, _ in slots]
    assert len({b - a for a, b in zip(lefts, lefts[1:])}) == 1


@pytest.mark.parametrize("count", [2, 4, 6, 8])
def test_pair_is_common_centroid(count):
    devices = HbtPair(nx=2, instances_per_side=count).devices()
    slots = {1: [], 2: []}
    for slot, device in enumerate(devices):
        slots[int(device.name[1])].append(slot)
    assert np.mean(slots[1]) == np.mean(slots[2])
    assert [device.mirrored for device in devices] == [slot >= count for slot in range(2 * count)]


def test_quad_gradient_offsets_cancel():
    """A linear gradient gives Q3-Q4 and Q6-Q5 the same offset, and the
    output legs share a centroid."""
    order = [device.name for device in Quad(nx=2).devices()]
    where = {name: slot for slot, name in enumerate(order)}
    assert where["Q3"] - where["Q4"] == where["Q6"] - where["Q5"]
    assert where["Q3"] + where["Q5"] == where["Q4"] + where["Q6"]


def test_quad_collectors_dotted_crosswise():
    devices = {device.name: device for device in Quad(nx=2).devices()}
    assert devices["Q3"].collector == devices["Q5"].collector == "OUTP"
    assert devices["Q4"].collector == devices["Q6"].collector == "OUTN"
    assert devices["Q3"].base == devices["Q6"].base
    assert devices["Q3"].emitter == devices["Q4"].emitter != devices["Q5"].emitter


def test_split_mode_brings_out_each_emitter():
    assert "E1" in HbtPair(nx=2, emitters="split").ports() and "E" not in HbtPair(nx=2, emitters="split").ports()
    assert "E" in HbtPair(nx=2, emitters="shared").ports()


# ------------------------------------------------------------------------------
# Bus heights: equal tap length per pair, buses apart
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("heights", [{"C": 4570, "E": 3320, "B": 2190}, {"C": 6000, "E": 1000, "B": 3555}])
def test_pair_taps_equal_and_buses_apart(heights):
    pairs = [("C1", "C2", "C"), ("B1", "B2", "B"), ("E1", "E2", "E")]
    row = 7110
    _, placed, _, _ = bus_heights(pairs, [], heights, row)
    above, below = [], []
    for index, (_, _, pin) in enumerate(pairs):
        up, down = placed[index]
        assert row + up - heights[pin] == heights[pin] + down
        above.append(up)
        below.append(down)
    for side in (above, below):
        side.sort()
        assert side[0] >= BUS_CLEAR + BUS_WIDTH // 2
        assert all(b - a >= BUS_WIDTH + BUS_SPACE for a, b in zip(side, side[1:]))


def test_quad_width_by_hand():
    """Four 8.55 um devices, 1.5 um to the ring, a 1 um ring and 30 nm of pSD
    each side: 34.2 + 3.0 + 2.0 + 0.06 = 39.26 um."""
    record = json.load(open(os.path.join(BUILD, "json", "quad_nx2.json")))
    left, bottom, right, top = record["box_um"]
    assert right - left == pytest.approx(39.26, abs=0.001)
    assert record["area_um2"] == pytest.approx((right - left) * (top - bottom), rel=1e-4)


def test_bus_search_keeps_least_height_in_either_order():
    """The stacking orders differ in height; the search keeps the least
    whichever order the pairs are given in."""
    import itertools

    heights = {"C": 4570, "E": 3320, "B": 2190}
    pairs = [("C1", "C2", "C"), ("B1", "B2", "B"), ("E1", "E2", "E")]
    sizes = [stack_buses(pairs, [], heights, 7110, order)[0] for order in itertools.permutations(range(3))]
    assert len(set(sizes)) > 1
    assert bus_heights(pairs, [], heights, 7110)[0] == min(sizes)
    assert bus_heights(pairs[::-1], [], heights, 7110)[0] == min(sizes)
