# ==============================================================================
# test_mixer_bias.py  Bias block layout read back from its GDS
# ==============================================================================
# Needs `make` first; a missing build fails rather than skips.

import collections
import json
import os
import re
import shutil

import klayout.db as kdb
import pytest

from conftest import BUILD, need_core_netlist
from flowquad.params import ParameterError
from flowquad.pin_check import PinError, PinMismatch, check_cell
from flowquad.primitives import make_params, resolve_bias
from flowquad.primitives.hv_mirror import HvMirror
from flowquad.ring_check import check_record
from flowquad.tech import LAYERS

CELL    = "mixer_bias"
PORTS   = {"vcc": "Metal4", "vbn": "Metal4", "locm": "Metal4", "rfcm": "Metal4", "gnd": "Metal1"}
INNER   = {"n1": "Metal3", "p1": "Metal4", "su": "Metal3", "x": "Metal4"}
SENSE   = {"PLUS": "su", "MINUS": "n1"}      # RSU's heads
KINDS   = {"gds": ".gds", "pins": ".pins", "spice": ".spice", "json": ".json"}
GOOD    = {"pmos_mirror": "hv_mirror_pmos_2_2_12_w8", "nmos_mirror": "hv_mirror_nmos_2_8_sout1",
           "replica": "mos_array_mnr", "ring_width_um": 1.0}

# template cell of each finger or unit, by the model and size that LVS merges
TEMPLATE = re.compile(r"^fq_(hv_(?:n|p)mos|rppd)_w(\d+)_l(\d+)(?:_ng(\d+))?$")


def need(path):
    if not os.path.isfile(path):
        pytest.fail("no %s; run make first" % path)
    return path


def top_cell():
    layout = kdb.Layout()
    layout.read(need(os.path.join(BUILD, "gds", CELL + ".gds")))
    return layout, layout.top_cell()


def schematic_devices():
    """{name: (model, nets, w, l)} of the mixer_bias subcircuit."""
    need_core_netlist()
    with open(os.path.join(BUILD, "spice", "mixer_core.spice")) as handle:
        text = handle.read()
    body = re.search(r"^\.subckt mixer_bias .*?^\.ends", text, re.S | re.M).group(0)
    devices = {}
    for line in body.splitlines():
        if not line.startswith("X"):
            continue
        tokens = line.split()
        values = dict(token.split("=") for token in tokens if "=" in token)
        nodes = [token for token in tokens[1:] if "=" not in token]
        devices[tokens[0][1:]] = (nodes[-1], tuple(nodes[:-1]), values.get("w"), values.get("l"))
    return devices


def um(text):
    return float(text.rstrip("u"))


# ------------------------------------------------------------------------------
# Devices drawn
# ------------------------------------------------------------------------------

def drawn_totals():
    """Instances of each template in the flattened block, by model, w and l (um)."""
    layout, top = top_cell()
    counts = collections.Counter()
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        match = TEMPLATE.match(iterator.inst_cell().name)
        if match:
            kind, width, length, fingers = match.groups()
            counts[(kind, int(width) / 1000, int(length) / 1000, int(fingers or 1))] += 1
        iterator.next()
    return counts


def test_every_mos_size_is_drawn():
    """Total W of each model and length in the GDS, dummies aside, equals the schematic's."""
    record = json.load(open(need(os.path.join(BUILD, "json", "mos_array_mnr.json"))))
    drawn = collections.Counter()
    for (kind, width, length, fingers), count in drawn_totals().items():
        if kind != "rppd":
            drawn[(kind, length)] += width * fingers * count

    # dummies: one finger at each end of both mirrors, and the replica's dummy slots
    replica = record["guarantees"]
    replica_dummies = sum(row.split().count("d") for row in replica["rows"]) * replica["slot_fingers"]
    dummies = {("hv_pmos", 4.0): 2 * 8.0, ("hv_nmos", 4.0): 2 * 4.0,
               ("hv_nmos", 2.0): replica_dummies * record["parameters"]["width_um"]}

    wanted = collections.Counter()
    for model, _, width, length in schematic_devices().values():
        if model.startswith("sg13_hv_"):
            wanted[("hv_" + model[-4:], um(length))] += um(width)
    assert set(wanted) == set(drawn)
    for key, total in wanted.items():
        assert drawn[key] - dummies.get(key, 0) == pytest.approx(total), key


def test_passives_and_hbt_are_drawn_once():
    layout, top = top_cell()
    names = collections.Counter()
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        names[iterator.inst_cell().name] += 1
        iterator.next()
    for name, model, nets, width, length in [(name,) + device for name, device in schematic_devices().items()]:
        if model == "rppd":
            assert names["fq_rppd_w%d_l%d" % (um(width) * 1000, um(length) * 1000)] == 1, name
    assert names["fq_npn13G2_nx4"] == 1


def test_block_netlist_matches_schematic_devices():
    """The block's own netlist merges to the schematic's devices, net for net."""
    with open(need(os.path.join(BUILD, "spice", CELL + ".spice"))) as handle:
        lines = [line.split() for line in handle if line.startswith("X")]
    merged = collections.Counter()
    for tokens in lines:
        values = dict(token.split("=") for token in tokens if "=" in token)
        nodes = [token for token in tokens[1:] if "=" not in token]
        model = nodes[-1]
        if model.startswith("sg13_hv_") and len(set(nodes[:3])) == 1:
            continue
        width = um(values["w"]) if "w" in values else 0
        key = (model, tuple(nodes[:-1]), values.get("l"), None if model.startswith("sg13") else values.get("w"))
        merged[key] += width if model.startswith("sg13") else 1
    wanted = collections.Counter()
    for model, nets, width, length in schematic_devices().values():
        key = (model, nets, length, None if model.startswith("sg13") else width)
        wanted[key] += um(width) if model.startswith("sg13") else 1
    assert set(merged) == set(wanted)
    for key in wanted:
        assert merged[key] == pytest.approx(wanted[key]), key


# ------------------------------------------------------------------------------
# Ports, inner labels and rings
# ------------------------------------------------------------------------------

def test_ports_and_inner_labels():
    layout, top = top_cell()
    texts = {}
    for (layer, purpose), (number, datatype) in LAYERS.items():
        if purpose != "text":
            continue
        for shape in top.shapes(layout.layer(number, datatype)).each():
            if shape.is_text():
                texts.setdefault(shape.text_string, []).append((layer, shape.text_pos))
    assert set(texts) == set(PORTS) | set(INNER)
    for name, layer in PORTS.items():
        assert [item[0] for item in texts[name]] == [layer], name
    for name, layer in INNER.items():
        assert [item[0] for item in texts[name]] == [layer], name
        point = texts[name][0][1]
        metal = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[(layer, "drawing")])))
        assert not (metal & kdb.Region(kdb.Box(point, point).enlarged(1))).is_empty(), name
    ports = check_cell(CELL, BUILD)
    assert sorted(port.name for port in ports) == sorted(PORTS)


def test_sense_labels_sit_on_the_heads_of_rsu(templates_dir):
    """n1 and su are read right over RSU's own heads, not on their wiring."""
    pins = json.load(open(os.path.join(templates_dir, "templates.json")))["cells"]["rppd_w1000_l20000"]["pins"]
    layout, top = top_cell()
    heads = {}
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        if iterator.inst_cell().name == "fq_rppd_w1000_l20000":
            trans = iterator.trans() * iterator.inst_trans()
            for pin, net in SENSE.items():
                (x0, y0), (x1, y1) = pins[pin]["box"]
                heads.setdefault(net, []).append(kdb.Box(x0, y0, x1, y1).transformed(trans))
        iterator.next()
    assert sorted(heads) == ["n1", "su"] and all(len(boxes) == 1 for boxes in heads.values())
    for net, (head,) in heads.items():
        texts = [shape.text_pos for shape in top.shapes(layout.layer(*LAYERS[("Metal3", "text")])).each()
                 if shape.is_text() and shape.text_string == net]
        assert len(texts) == 1 and head.contains(texts[0]), (net, head, texts)


def test_rings_closed_and_clear():
    cell, results = check_record(need(os.path.join(BUILD, "json", CELL + ".json")))
    assert cell == CELL
    assert len(results) == 6
    assert all(result.passed for result in results), [result.ring.name for result in results if not result.passed]
    outer = max(results, key=lambda result: result.ring.inner[2] - result.ring.inner[0])
    assert outer.ring.name == "ring" and outer.ring.tap == "ptap"


# ------------------------------------------------------------------------------
# Pin check with declared inner labels
# ------------------------------------------------------------------------------

@pytest.fixture
def copy(tmp_path):
    for kind, suffix in KINDS.items():
        (tmp_path / kind).mkdir()
        shutil.copy(need(os.path.join(BUILD, kind, CELL + suffix)), tmp_path / kind)
    return tmp_path


def edit_record(folder, change):
    path = folder / "json" / (CELL + ".json")
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


def label_of(record, net):
    return next(item for item in record["net_labels"] if item["net"] == net)


def problems(folder):
    with pytest.raises(PinMismatch) as caught:
        check_cell(CELL, str(folder))
    return caught.value.problems


def test_label_moved_from_its_declared_place_fails(copy):
    edit_record(copy, lambda record: label_of(record, "n1").update(xy_um=[label_of(record, "n1")["xy_um"][0] + 0.005,
                                                                          label_of(record, "n1")["xy_um"][1]]))
    found = problems(copy)
    assert any("label n1 on Metal3" in item and "outside every pin shape" in item for item in found)
    assert any("declared label n1" in item and "not in the top cell" in item for item in found)


def test_undeclared_label_fails(copy):
    edit_record(copy, lambda record: record["net_labels"].remove(label_of(record, "su")))
    assert any("label su on Metal3" in item for item in problems(copy))


def test_no_record_allows_no_inner_label(copy):
    os.remove(copy / "json" / (CELL + ".json"))
    assert len([item for item in problems(copy) if "outside every pin shape" in item]) == len(INNER)


def test_label_off_metal_fails(copy):
    path = str(copy / "gds" / (CELL + ".gds"))
    layout = kdb.Layout()
    layout.read(path)
    top = layout.top_cell()
    far = kdb.Point(-100000, -100000)
    top.shapes(layout.layer(*LAYERS[("Metal4", "text")])).insert(kdb.Text("x", kdb.Trans(far)))
    layout.write(path)
    edit_record(copy, lambda record: record["net_labels"].append({"net": "x", "layer": "Metal4", "xy_um": [-100.0, -100.0]}))
    assert any("lies on no Metal4 drawing" in item for item in problems(copy))


def test_declared_label_on_a_port_fails(copy):
    edit_record(copy, lambda record: label_of(record, "x").update(net="vbn"))
    assert any("names a port of the .subckt" in item for item in problems(copy))


@pytest.mark.parametrize("entry, message", [
    ({"net": "x", "layer": "Metal9", "xy_um": [0, 0]}, "is not a metal"),
    ({"net": "", "layer": "Metal4", "xy_um": [0, 0]}, "is not a name"),
    ({"net": "x", "layer": "Metal4", "xy_um": [0]}, "is not [x, y]"),
    ({"net": "x", "layer": "Metal4"}, "is not an object of net, layer and xy_um"),
])
def test_garbled_label_entry_is_refused(copy, entry, message):
    edit_record(copy, lambda record: record["net_labels"].append(entry))
    with pytest.raises(PinError) as caught:
        check_cell(CELL, str(copy))
    assert not isinstance(caught.value, PinMismatch)
    assert message in str(caught.value)


def test_unreadable_record_is_refused(copy):
    (copy / "json" / (CELL + ".json")).write_text("{")
    with pytest.raises(PinError) as caught:
        check_cell(CELL, str(copy))
    assert "cannot read the record" in str(caught.value)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

TABLE = {
    "hv_mirror_pmos_2_2_12_w8": ("hv_mirror", {"device": "pmos", "branches": [2, 2, 12], "width_um": 8.0,
                                               "length_um": 4.0}),
    "hv_mirror_nmos_2_8_sout1": ("hv_mirror", {"device": "nmos", "branches": [2, 8], "width_um": 4.0,
                                               "length_um": 4.0, "own_sources": ["OUT1"]}),
    "hv_mirror_nmos_2_4": ("hv_mirror", {"device": "nmos", "branches": [2, 4], "width_um": 10.0, "length_um": 2.0}),
}


@pytest.mark.parametrize("values, message", [
    ({"ring_width_um": 0.295}, "ring_width_um must be from 0.3 um to 10 um"),
    ({"ring_width_um": 10.005}, "ring_width_um must be from 0.3 um to 10 um"),
    ({"pmos_mirror": "Bad"}, "pmos_mirror must be a cell name"),
    ({"replica": 3}, "replica must be a cell name"),
])
def test_block_parameters_refused(values, message):
    with pytest.raises(ParameterError) as caught:
        make_params("bias", "mixer_bias", dict(GOOD, **values))
    assert message in str(caught.value)


@pytest.mark.parametrize("values, message", [
    ({"pmos_mirror": "hv_mirror_nmos_2_4"}, "must be a pmos hv_mirror of three branches"),
    ({"nmos_mirror": "hv_mirror_nmos_2_4"}, "own_sources"),
    ({"nmos_mirror": "nokit_cell"}, "is not a cell of the table"),
])
def test_block_parts_refused(values, message):
    item = make_params("bias", "mixer_bias", dict(GOOD, replica="", **values))
    with pytest.raises(ParameterError) as caught:
        resolve_bias("bias", item, TABLE)
    assert message in str(caught.value)


def test_replica_with_a_diode_is_refused():
    table = dict(TABLE, replica_diode=("mos_array", {"branches": [2, 4], "unit_fingers": [2, 2], "width_um": 1.0,
                                                     "length_um": 2.0, "rows": 2, "diode": True}))
    item = make_params("bias", "mixer_bias", dict(GOOD, replica="replica_diode"))
    with pytest.raises(ParameterError) as caught:
        resolve_bias("bias", item, table)
    assert "must have the ports G, OUT1, VSS" in str(caught.value)


# ------------------------------------------------------------------------------
# hv_mirror's own sources
# ------------------------------------------------------------------------------

MIRROR = {"device": "nmos", "branches": [2, 8], "width_um": 4.0, "length_um": 4.0}


@pytest.mark.parametrize("sources, message", [
    (["OUT2"], "own_sources names OUT2, which is not a branch"),
    (["OUT1", "OUT1"], "own_sources names a branch twice"),
    ("OUT1", "own_sources must be a list of branch names"),
    ([1], "own_sources must be a list of branch names"),
])
def test_own_sources_refused(sources, message):
    with pytest.raises(ParameterError) as caught:
        HvMirror(**dict(MIRROR, own_sources=sources))
    assert message in str(caught.value)


def test_own_source_netlist():
    mirror = HvMirror(**dict(MIRROR, own_sources=["OUT1"]))
    assert mirror.ports() == ["REF", "OUT1", "SOUT1", "VSS"]
    lines = [line.split() for line in mirror.netlist()]
    outputs = [tokens for tokens in lines if tokens[1] == "OUT1"]
    assert len(outputs) == 8 and all(tokens[3] == "SOUT1" for tokens in outputs)
    assert all(tokens[3] == "VSS" for tokens in lines if tokens[1] != "OUT1")
