# ==============================================================================
# test_mos_array.py  sg13_hv NMOS array parameters, placement, netlist and GDS
# ==============================================================================

import json
import os
import tomllib

import klayout.db as kdb
import pytest

from flowquad.__main__ import main
from flowquad.params import ParameterError
from flowquad.primitives import build_cell
from flowquad.primitives.mos_array import MOST_FINGERS, MosArray, width_for

from conftest import BUILD, ROOT

CORE = {"branches": [2, 20, 20, 40], "unit_fingers": [2, 2, 2, 2], "width_um": 10.0, "length_um": 2.0, "rows": 4}
TWO_ROWS = {"branches": [2, 20, 20, 20], "unit_fingers": [2, 2, 2, 4], "width_um": 10.0, "length_um": 2.0, "rows": 2}
MNR = {"branches": [10], "unit_fingers": [4], "width_um": 10.0, "length_um": 2.0, "diode": False}
SMALL = {"branches": [2, 4], "unit_fingers": [2, 2], "width_um": 1.0, "length_um": 1.0}
SIZES = [
    TWO_ROWS, MNR, SMALL,
    dict(TWO_ROWS, dummies=2),
    {"branches": [8, 48], "unit_fingers": [8, 2], "width_um": 1.0, "length_um": 10.0, "rows": 8},
    {"branches": [4, 12, 12, 8], "unit_fingers": [2, 4, 4, 6], "width_um": 2.0, "length_um": 1.0, "rows": 4},
    {"branches": [6, 6, 2, 4], "unit_fingers": [2, 2, 4, 8], "width_um": 1.0, "length_um": 1.0, "diode": False},
    {"branches": [16, 16], "unit_fingers": [2, 2], "width_um": 1.0, "length_um": 1.0, "diode": False, "rows": 8},
]
MIDDLE = [
    CORE, dict(CORE, dummies=2),
    {"branches": [4, 16, 16, 16], "unit_fingers": [4, 2, 2, 4], "width_um": 1.0, "length_um": 1.0, "rows": 8},
    {"branches": [6, 48], "unit_fingers": [8, 2], "width_um": 1.0, "length_um": 10.0, "rows": 8},
]
TABLE = os.path.join(ROOT, "layout", "cells.toml")


def table_arrays():
    with open(TABLE, "rb") as handle:
        return [entry["name"] for entry in tomllib.load(handle)["cell"] if entry["primitive"] == "mos_array"]


# ------------------------------------------------------------------------------
# Parameters, each side of the edge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [
    {"width_um": 0.3}, {"width_um": 10.0}, {"length_um": 0.45}, {"length_um": 10.0},
    {"rows": 2}, {"rows": 8, "branches": [8, 16]},
    {"rows": 4, "branches": [2, 8]}, {"rows": 8, "branches": [6, 16]},
    {"dummies": 1}, {"dummies": 2}, {"ring_width_um": 0.3}, {"ring_width_um": 10.0},
    {"branches": [2, 4]}, {"branches": [48, 2]}, {"branches": [2, 4, 4, 4], "unit_fingers": [2, 2, 2, 2]},
    {"unit_fingers": [2, 8]}, {"unit_fingers": [8, 8]},
    {"diode": False, "branches": [2], "unit_fingers": [2]}, {"diode": False, "branches": [2, 2, 2, 4], "unit_fingers": [2, 2, 2, 2]},
])
def test_limits_pass(values):
    array = MosArray(**dict(SMALL, **values))
    for field, value in values.items():
        assert getattr(array, field) == (tuple(value) if isinstance(value, list) else value)


@pytest.mark.parametrize("values, message", [
    ({"width_um": 0.295}, "width_um must be from 0.3 um"),
    ({"width_um": 10.005}, "width_um must be from 0.3 um"),
    ({"width_um": 1.002}, "off the 5 nm grid"),
    ({"length_um": 0.445}, "length_um must be from 0.45 um"),
    ({"length_um": 10.005}, "length_um must be from 0.45 um"),
    ({"length_um": "2u"}, "length_um must be a number"),
    ({"rows": 0}, "rows must be from 2 to 8"),
    ({"rows": 10}, "rows must be from 2 to 8"),
    ({"rows": 3}, "rows must be even"),
    ({"rows": 2.0}, "rows must be an integer"),
    ({"dummies": 0}, "dummies must be from 1 to 2"),
    ({"dummies": 3}, "dummies must be from 1 to 2"),
    ({"ring_width_um": 0.295}, "ring_width_um must be from 0.3 um"),
    ({"ring_width_um": 10.005}, "ring_width_um must be from 0.3 um"),
    ({"device": "pmos"}, "device must be one of nmos"),
    ({"device": None}, "device must be one of nmos"),
    ({"diode": "yes"}, "diode must be true or false"),
    ({"diode": 1}, "diode must be true or false"),
    ({"branches": [4]}, "from 2 to 4 branches with the diode, got 1"),
    ({"branches": [2, 2, 2, 2, 2], "unit_fingers": [2] * 5}, "from 2 to 4 branches with the diode, got 5"),
    ({"diode": False, "branches": [], "unit_fingers": []}, "from 1 to 4 branches, got 0"),
    ({"diode": False, "branches": [2] * 5, "unit_fingers": [2] * 5}, "from 1 to 4 branches, got 5"),
    ({"branches": [2, 50]}, r"branches\[1\] must be from 2 to 49"),
    ({"branches": [0, 4]}, r"branches\[0\] must be from 2 to 49"),
    ({"branches": [2, 3]}, r"branches\[1\] = 3 units must be a multiple of rows"),
    ({"rows": 4, "branches": [4, 6]}, r"branches\[1\] = 6 units must be a multiple of rows"),
    ({"rows": 4, "branches": [3, 8]}, r"branches\[0\] = 3 units must be a multiple of rows = 4, or an even number below"),
    ({"rows": 4, "branches": [6, 8]}, r"branches\[0\] = 6 units must be a multiple of rows = 4, or an even number below"),
    ({"rows": 8, "branches": [10, 16]}, r"branches\[0\] = 10 units must be a multiple of rows = 8, or an even number below"),
    ({"rows": 4, "diode": False, "branches": [2, 8]}, r"branches\[0\] = 2 units must be a multiple of rows = 4, so"),
    ({"branches": [2, 4.0]}, r"branches\[1\] must be an integer"),
    ({"branches": [True, 4]}, r"branches\[0\] must be an integer"),
    ({"branches": "2,4"}, "branches must be a list"),
    ({"branches": 4}, "branches must be a list"),
    ({"unit_fingers": [2]}, "unit_fingers must list 2 entries"),
    ({"unit_fingers": 2}, "unit_fingers must be a list"),
    ({"unit_fingers": [0, 2]}, r"unit_fingers\[0\] must be from 2 to 8"),
    ({"unit_fingers": [2, 10]}, r"unit_fingers\[1\] must be from 2 to 8"),
    ({"unit_fingers": [2, 3]}, r"unit_fingers\[1\] must be from 2 to 8|unit_fingers\[1\] must be even"),
    ({"unit_fingers": [4, 6]}, r"unit_fingers\[1\] = 6 is not a multiple of the least, 4"),
    ({"unit_fingers": [2, "2"]}, r"unit_fingers\[1\] must be an integer"),
    ({"branches": [2, 2]}, "REF and OUT1 have an odd number of units a row"),
    ({"diode": False, "branches": [2, 2, 6], "unit_fingers": [2, 4, 2]}, "OUT1 and OUT2 and OUT3 have an odd number of units a row"),
    ({"branches": [2, 20, 20, 22], "unit_fingers": [2, 2, 2, 4]}, "172 gate fingers in all"),
    ({"branches": [48, 48], "unit_fingers": [4, 4]}, "384 gate fingers in all"),
])
def test_bad_value_fails(values, message):
    with pytest.raises(ParameterError, match=message):
        MosArray(**dict(SMALL, **values))


def test_odd_finger_count_is_refused_as_odd():
    with pytest.raises(ParameterError, match=r"unit_fingers\[1\] must be even"):
        MosArray(**dict(SMALL, unit_fingers=[2, 3]))


def test_largest_proven_array_is_the_core():
    assert sum(count * fingers for count, fingers in zip(CORE["branches"], CORE["unit_fingers"])) == MOST_FINGERS
    MosArray(**CORE)


def test_bad_value_leaves_no_file(templates_dir, tmp_path):
    with pytest.raises(ParameterError):
        build_cell("bad", "mos_array", dict(SMALL, branches=[2, 50]), templates_dir, str(tmp_path))
    assert os.listdir(tmp_path) == []


def test_missing_parameter_fails(templates_dir, tmp_path):
    values = dict(SMALL)
    del values["unit_fingers"]
    with pytest.raises(ParameterError, match="missing parameter unit_fingers"):
        build_cell("bad", "mos_array", values, templates_dir, str(tmp_path))
    assert os.listdir(tmp_path) == []


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", SIZES + MIDDLE)
def test_every_branch_has_its_centroid_at_the_array_centre(values):
    array = MosArray(**values)
    centroids = array.centroids()
    assert list(centroids) == array.nets()
    for net, (x, y) in centroids.items():
        assert x == pytest.approx(0, abs=1e-12), net
        assert y == pytest.approx(0, abs=1e-12), net
    assert array.guarantees()["centroid_slots"] == {net: [0.0, 0.0] for net in array.nets()}


@pytest.mark.parametrize("values", SIZES + MIDDLE)
def test_rows_are_point_images_and_mirror_with_the_pair_exchanged(values):
    array = MosArray(**values)
    rows = array.rows_of_units()
    for number, row in enumerate(rows):
        assert rows[array.rows - 1 - number] == row[::-1]
        assert [array.swap(branch) for branch in row[::-1]] == row
        assert array.slots_per_row == sum(array.slots(branch) for branch in row)


@pytest.mark.parametrize("values", SIZES)
def test_every_row_holds_the_same_share_of_every_branch(values):
    array = MosArray(**values)
    for row in array.rows_of_units():
        for branch, count in enumerate(array.branches, 1):
            assert row.count(branch) == count // array.rows


@pytest.mark.parametrize("values", SIZES)
def test_dummies_at_every_row_end_only(values):
    array = MosArray(**values)
    ends = array.dummies
    for row in array.rows_of_units():
        assert row[:ends] == row[-ends:] == [0] * ends
        assert 0 not in row[ends:-ends]


def test_two_row_pattern_by_hand():
    array = MosArray(**TWO_ROWS)
    rows = array.guarantees()["rows"]
    assert rows[0] == "d " + "1 3 2 " * 5 + "R" + " 1 3 2" * 5 + " d"
    assert rows[1] == rows[0].replace("1", "x").replace("2", "1").replace("x", "2")
    assert len(rows) == 2
    assert array.slots_per_row == 2 + 1 + 10 + 10 + 2 * 10


def test_core_pattern_by_hand():
    array = MosArray(**CORE)
    rows = array.guarantees()["rows"]
    half = "1 3 2 3 1 3 2 3 1 3"
    right = "3 2 3 1 3 2 3 1 3 2"
    assert rows[0] == "d %s d %s d" % (half, right)
    assert rows[1] == "d %s R %s d" % (right[::-1], half[::-1])
    assert rows[2] == rows[1].replace("1", "x").replace("2", "1").replace("x", "2")
    assert rows[3] == rows[0][::-1]
    assert array.guarantees()["reference_rows"] == [1, 2]
    assert array.slots_per_row == 2 + 1 + 10 + 10


def test_pair_members_see_mirrored_neighbours_in_the_two_row_form():
    """Inside a row, every OUT1 unit has OUT2 on one side and OUT3 on the other,
    and so does every OUT2 unit, apart from the row ends and the centre."""
    array = MosArray(**TWO_ROWS)
    for row in array.rows_of_units():
        for place, branch in enumerate(row):
            if branch in (2, 3):
                sides = {row[place - 1], row[place + 1]}
                assert 4 in sides
                assert sides - {4} <= {5 - branch, 0, 1}


def test_pair_members_stand_between_out3_units_in_the_core():
    """Every OUT1 and OUT2 unit of the core has OUT3 on both sides, or a dummy at the row end."""
    array = MosArray(**CORE)
    for row in array.rows_of_units():
        for place, branch in enumerate(row):
            if branch in (2, 3):
                sides = [row[place - 1], row[place + 1]]
                assert set(sides) <= {4, 0} and sides.count(0) <= 1
                assert 0 not in sides or place in (array.dummies, len(row) - 1 - array.dummies)


@pytest.mark.parametrize("values", MIDDLE)
def test_middle_reference_stands_in_the_middle_rows_only(values):
    array = MosArray(**values)
    assert array.middle_reference
    count = array.branches[0]
    middle = list(range((array.rows - count) // 2, (array.rows + count) // 2))
    slots = array.slots(1)
    for number, row in enumerate(array.rows_of_units()):
        centre = len(row) // 2
        if number in middle:
            assert row.count(1) == 1 and row[centre] == 1
        else:
            assert row.count(1) == 0
            assert row[centre - slots // 2:centre + (slots + 1) // 2] == [0] * slots
        for branch, units in enumerate(array.branches[1:], 2):
            assert row.count(branch) == units // array.rows
    assert array.guarantees()["reference_rows"] == middle


def test_middle_reference_is_refused_beside_another_odd_branch():
    with pytest.raises(ParameterError, match="REF and OUT1 have an odd number of units a row"):
        MosArray(**dict(SMALL, rows=4, branches=[2, 4]))
    with pytest.raises(ParameterError, match="REF and OUT3 have an odd number of units a row"):
        MosArray(**dict(CORE, branches=[2, 20, 20, 20]))


def test_pair_needs_equal_units_and_fingers():
    assert MosArray(**CORE).pair() == (1, 2)
    assert MosArray(**dict(TWO_ROWS, branches=[4, 8, 8, 8], unit_fingers=[2, 2, 4, 4])).pair() is None
    assert MosArray(**dict(TWO_ROWS, branches=[2, 20, 16, 20])).pair() is None
    assert MosArray(**dict(TWO_ROWS, diode=False, branches=[20, 20, 2, 20])).pair() == (0, 1)
    assert MosArray(**MNR).pair() is None


def test_pair_tracks_change_places_every_second_row():
    array = MosArray(**CORE)
    assert array.levels(0) == ["OUT1", "OUT2", "REF", "OUT3"]
    assert array.levels(1) == ["OUT2", "OUT1", "REF", "OUT3"]
    assert array.trunks() == (["OUT1", "REF"], ["OUT2", "OUT3"])
    assert MosArray(**MNR).trunks() == (["G"], ["OUT1"])


@pytest.mark.parametrize("values", SIZES + MIDDLE)
def test_every_unit_is_over_two_percent_of_its_branch(values):
    array = MosArray(**values)
    assert array.least_unit_fraction() == 1 / max(array.branches)
    assert array.guarantees()["least_unit_fraction"] > 0.02


def test_track_width_follows_the_row_share():
    assert width_for(1.25) == 800
    assert width_for(2.5) == 1250
    assert width_for(2.51) == 1260
    assert MosArray(**TWO_ROWS).track_width(3) == 1250
    assert [MosArray(**CORE).track_width(index) for index in range(4)] == [1250, 800, 800, 800]
    assert MosArray(**dict(SMALL, branches=[2, 4])).track_width(1) == 1250


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def dummy_count(array):
    """Dummies at the row ends, and in the reference's slots of the rows without it."""
    outer = array.rows - array.branches[0] if array.middle_reference else 0
    return 2 * array.dummies * array.rows + outer * array.slots(1)


@pytest.mark.parametrize("values", [CORE, TWO_ROWS, MNR, SIZES[5], SIZES[6], MIDDLE[2]])
def test_one_netlist_line_per_unit(values):
    array = MosArray(**values)
    lines = array.netlist()
    dummies = dummy_count(array)
    assert len(lines) == sum(array.branches) + dummies
    assert len({line.split()[0] for line in lines}) == len(lines)
    drains = {}
    for line in lines:
        name, drain, gate, source, bulk, model, *size = line.split()
        assert model == "sg13_hv_nmos"
        assert source == bulk == "VSS"
        fingers = int(size[2].split("=")[1])
        assert size == ["w=%gu" % (array.width_um * fingers), "l=%gu" % array.length_um, "ng=%d" % fingers]
        if drain == "VSS":
            assert gate == "VSS" and fingers == array.least
        else:
            assert gate == array.gate
            assert fingers == array.unit_fingers[array.nets().index(drain)]
        drains[drain] = drains.get(drain, 0) + 1
    assert drains.pop("VSS") == dummies
    assert drains == dict(zip(array.nets(), array.branches))
    assert " m=" not in "\n".join(lines)


def test_ports_of_both_modes():
    assert MosArray(**CORE).ports() == ["REF", "OUT1", "OUT2", "OUT3", "VSS"]
    assert MosArray(**MNR).ports() == ["OUT1", "G", "VSS"]
    assert MosArray(**dict(MNR, branches=[2, 2, 2, 4], unit_fingers=[2] * 4)).ports() == [
        "OUT1", "OUT2", "OUT3", "OUT4", "G", "VSS"]


def test_units_are_listed_for_the_templates():
    assert MosArray(**CORE).mos_units() == [("nmos", 10.0, 2.0, 2)]
    assert MosArray(**TWO_ROWS).mos_units() == [("nmos", 10.0, 2.0, 2), ("nmos", 10.0, 2.0, 4)]


# ------------------------------------------------------------------------------
# Templates and built cells
# ------------------------------------------------------------------------------

def test_mos_command_lists_units_with_their_fingers(capsys):
    assert main(["mos", "--table", TABLE]) == 0
    printed = capsys.readouterr().out.strip().split(",")
    assert "nmos:1:10:8" in printed and "nmos:10:2:2" in printed and "nmos:10:2" in printed


def test_unit_templates_step_every_column_and_gate_by_one_pitch(templates_dir):
    record = json.load(open(os.path.join(templates_dir, "templates.json")))
    units = {name: cell for name, cell in record["cells"].items() if "_ng" in name}
    assert units
    for name, cell in units.items():
        fingers = int(cell["params"]["ng"])
        assert name.endswith("_ng%d" % fingers)
        step = cell["pins"]["D"]["box"][0][0] - cell["pins"]["S"]["box"][0][0]
        assert [box[0][0] for box in cell["columns"]] == [cell["pins"]["S"]["box"][0][0] + index * step
                                                          for index in range(fingers + 1)], name
        assert [box[0][0] for box in cell["gates"]] == [cell["pins"]["G"]["box"][0][0] + index * step
                                                        for index in range(fingers)], name
        assert cell["columns"][-1][1][0] + 70 == cell["activ"][1][0], name


def drawn_fingers(path):
    """Gate fingers of the flattened GDS by the net of their drain, traced
    through Cont, Metal1 to Metal3 and the port labels. A finger with both
    ends on one net is counted under that net."""
    layout = kdb.Layout()
    layout.read(path)
    top = layout.top_cell()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*number), name) for name, number in {
        "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
        "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0)}.items()}
    labels = l2n.make_text_layer(layout.layer(30, 25), "labels")
    gate = layers["activ"] & layers["poly"]
    diffusion = layers["activ"] - layers["poly"]
    l2n.register(gate, "gate")
    l2n.register(diffusion, "diffusion")
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("NMOS"), {"SD": diffusion, "G": gate, "P": layers["poly"]})
    stack = [diffusion, layers["cont"], layers["metal1"], layers["via1"], layers["metal2"], layers["via2"], layers["metal3"]]
    for layer in stack + [layers["poly"]]:
        l2n.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers["poly"], layers["cont"])
    l2n.connect(layers["metal3"], labels)
    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(top.name)
    fingers, widths = {}, {}
    for device in circuit.each_device():
        ends = {device.net_for_terminal(terminal).name for terminal in (0, 2)}
        names = sorted(name for name in ends if name)
        net = [name for name in names if name != "VSS"] or names
        key = net[0] if net else None
        fingers[key] = fingers.get(key, 0) + 1
        widths.setdefault(key, set()).add(round(device.parameter("W"), 3))
    return fingers, widths


@pytest.mark.parametrize("cell", table_arrays())
def test_drawn_fingers_of_each_branch_read_back_from_the_gds(cell):
    record = json.load(open(os.path.join(BUILD, "json", cell + ".json")))
    array = MosArray(**record["parameters"])
    fingers, widths = drawn_fingers(os.path.join(BUILD, "gds", cell + ".gds"))
    expected = {net: count * unit for net, count, unit in zip(array.nets(), array.branches, array.unit_fingers)}
    expected["VSS"] = dummy_count(array) * array.least
    assert fingers == expected
    assert all(width == {array.width_um} for width in widths.values())


def test_drawn_fingers_miss_a_unit_when_one_is_left_out(tmp_path, templates_dir):
    """The read-back counts what is drawn, not what the record says."""
    with open(TABLE, "rb") as handle:
        entry = next(item for item in tomllib.load(handle)["cell"] if item["name"] == "mos_array_mnr")
    values = {key: value for key, value in entry.items() if key not in ("name", "primitive")}
    build_cell("mos_array_mnr", "mos_array", values, templates_dir, str(tmp_path))
    layout = kdb.Layout()
    path = os.path.join(str(tmp_path), "gds", "mos_array_mnr.gds")
    layout.read(path)
    top = layout.top_cell()
    unit, = values["unit_fingers"]
    dummies = 2 * values["dummies"] * values["rows"]
    units = [item for item in top.each_inst() if "ng%d" % unit in item.cell.name]
    assert len(units) == values["branches"][0] + dummies
    fingers, _ = drawn_fingers(path)
    assert fingers == {"OUT1": values["branches"][0] * unit, "VSS": dummies * unit}
    units[5].delete()
    dropped = os.path.join(str(tmp_path), "dropped.gds")
    layout.write(dropped)
    fingers, _ = drawn_fingers(dropped)
    assert sum(fingers.values()) == (values["branches"][0] + dummies - 1) * unit


@pytest.mark.parametrize("cell", table_arrays())
def test_built_array_records_its_placement_and_ring(cell):
    record = json.load(open(os.path.join(BUILD, "json", cell + ".json")))
    guarantees = record["guarantees"]
    assert set(map(tuple, guarantees["centroid_slots"].values())) == {(0.0, 0.0)}
    assert guarantees["least_unit_fraction"] > 0.02
    assert [ring["tap"] for ring in record["rings"]] == ["ptap"]
    with open(os.path.join(BUILD, "pins", cell + ".pins")) as handle:
        ports = {line.split()[0] for line in handle if not line.startswith("#")}
    assert ports == set(MosArray(**record["parameters"]).ports())


def test_every_range_end_is_a_listed_cell():
    with open(TABLE, "rb") as handle:
        cells = [entry for entry in tomllib.load(handle)["cell"] if entry["primitive"] == "mos_array"]
    units = {count for entry in cells for count in entry["branches"]}
    fingers = {count for entry in cells for count in entry["unit_fingers"]}
    assert {2, 48} <= units
    assert {1, 4} <= {len(entry["branches"]) for entry in cells}
    assert {2, 8} <= fingers
    for field, ends in (("width_um", {0.3, 10.0}), ("length_um", {0.45, 10.0}), ("rows", {2, 8}),
                        ("dummies", {1, 2}), ("ring_width_um", {0.3, 10.0}), ("diode", {True, False})):
        assert ends <= {entry[field] for entry in cells}, field
    assert MOST_FINGERS in {sum(count * unit for count, unit in zip(entry["branches"], entry["unit_fingers"]))
                            for entry in cells}


def test_middle_reference_ends_are_listed_cells():
    """The least middle reference (2 units) and the largest (2 fewer than rows)."""
    with open(TABLE, "rb") as handle:
        cells = [entry for entry in tomllib.load(handle)["cell"] if entry["primitive"] == "mos_array"]
    middle = {(entry["branches"][0], entry["rows"]) for entry in cells
              if entry["diode"] and entry["branches"][0] % entry["rows"]}
    assert (2, 4) in middle or (2, 8) in middle
    assert (6, 8) in middle
