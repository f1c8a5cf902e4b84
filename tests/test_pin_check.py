# ==============================================================================
# test_pin_check.py  Port shapes read back from each built GDS
# ==============================================================================
# Needs `make cells` first; a missing build fails rather than skips.

import os
import shutil
import subprocess
import sys
import tomllib

import klayout.db as kdb
import pytest

from conftest import BUILD, ROOT
from flowquad import export
from flowquad.__main__ import read_table
from flowquad.pin_check import PinError, PinMismatch, check_cell, main
from flowquad.primitives import build_cell

CELL    = "quad_nx2"
EP_BOX  = (2025, 500, 4025, 2000)     # nm, Metal4
METAL4  = {"drawing": (50, 0), "pin": (50, 2), "text": (50, 25)}
KINDS   = {"gds": ".gds", "pins": ".pins", "spice": ".spice"}


def table_cells():
    with open(os.path.join(ROOT, "layout", "cells.toml"), "rb") as handle:
        return [entry["name"] for entry in tomllib.load(handle)["cell"]]


def need_build(cell):
    for kind, suffix in KINDS.items():
        path = os.path.join(BUILD, kind, cell + suffix)
        if not os.path.isfile(path):
            pytest.fail("no %s; run make cells first" % path)


@pytest.fixture
def copy(tmp_path):
    need_build(CELL)
    for kind, suffix in KINDS.items():
        (tmp_path / kind).mkdir()
        shutil.copy(os.path.join(BUILD, kind, CELL + suffix), tmp_path / kind)
    return tmp_path


def path_of(folder, kind):
    return folder / kind / (CELL + KINDS[kind])


def edit_gds(folder, change):
    """Read the copy, let change(layout, top) alter it, write it back."""
    path = str(path_of(folder, "gds"))
    layout = kdb.Layout()
    layout.read(path)
    change(layout, layout.top_cell())
    layout.write(path)


def shapes(layout, top, purpose):
    return top.shapes(layout.layer(*METAL4[purpose]))


def find_box(layout, top, purpose, box):
    found = [shape for shape in shapes(layout, top, purpose).each() if shape.is_box() and shape.box == kdb.Box(*box)]
    assert len(found) == 1, found
    return found[0]


def find_label(layout, top, name):
    found = [shape for shape in shapes(layout, top, "text").each() if shape.is_text() and shape.text_string == name]
    assert len(found) == 1, found
    return found[0]


def mismatch(folder):
    with pytest.raises(PinMismatch) as caught:
        check_cell(CELL, str(folder))
    return caught.value.problems


def bad_input(folder, message):
    with pytest.raises(PinError) as caught:
        check_cell(CELL, str(folder))
    assert not isinstance(caught.value, PinMismatch), str(caught.value)
    assert message in str(caught.value)


# ------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", table_cells())
def test_built_cell_matches(cell):
    need_build(cell)
    ports = check_cell(cell, BUILD)
    assert ports and all(port.box[0] < port.box[2] and port.box[1] < port.box[3] for port in ports)


def test_port_figures_by_hand():
    # quad_nx2 .subckt OUTP OUTN LOP LON EP EN VSS, one shape each
    need_build(CELL)
    ports = check_cell(CELL, BUILD)
    assert sorted(port.name for port in ports) == ["EN", "EP", "LON", "LOP", "OUTN", "OUTP", "VSS"]
    assert [(port.layer, port.box) for port in ports if port.name == "EP"] == [("Metal4", EP_BOX)]

    # each differential leg ends in a pin at both ends, so P and N are drawn twice
    need_build("diff_route_m3_l100")
    ports = check_cell("diff_route_m3_l100", BUILD)
    assert sorted(port.name for port in ports) == ["N", "N", "P", "P", "VSS"]


def test_copy_passes(copy):
    assert len(check_cell(CELL, str(copy))) == 7


# ------------------------------------------------------------------------------
# Port shapes
# ------------------------------------------------------------------------------

def test_port_missing_from_gds(copy):
    def drop(layout, top):
        shapes(layout, top, "pin").erase(find_box(layout, top, "pin", EP_BOX))
        shapes(layout, top, "text").erase(find_label(layout, top, "EP"))
    edit_gds(copy, drop)
    assert mismatch(copy) == [
        "port EP on Metal4 (2.025, 0.500, 4.025, 2.000) is missing from the GDS",
        "netlist port EP has no port shape in the GDS",
    ]


@pytest.mark.parametrize("edge, step, drawn", [
    (2, -5, "2.025, 0.500, 4.020, 2.000"),
    (0, 5, "2.030, 0.500, 4.025, 2.000"),
    (3, -5, "2.025, 0.500, 4.025, 1.995"),
    (1, 5, "2.025, 0.505, 4.025, 2.000"),
])
def test_box_one_grid_step_off(copy, edge, step, drawn):
    def move(layout, top):
        box = list(EP_BOX)
        box[edge] += step
        find_box(layout, top, "pin", EP_BOX).box = kdb.Box(*box)
    edit_gds(copy, move)
    assert mismatch(copy) == [
        "port EP differs: pin list has Metal4 (2.025, 0.500, 4.025, 2.000), GDS has Metal4 (%s)" % drawn,
    ]


def test_every_port_shrunk_to_zero_width(copy):
    def shrink(layout, top):
        for layer in (8, 10, 30, 50):
            for shape in top.shapes(layout.layer(layer, 2)).each():
                box = shape.box
                middle = box.center().x
                shape.box = kdb.Box(middle, box.bottom, middle, box.top)
    edit_gds(copy, shrink)
    problems = mismatch(copy)
    assert len([problem for problem in problems if problem.endswith("has zero width")]) == 7
    assert "pin shape on Metal4 (3.025, 0.500, 3.025, 2.000) has zero width" in problems
    assert "port EP differs: pin list has Metal4 (2.025, 0.500, 4.025, 2.000), " \
           "GDS has Metal4 (3.025, 0.500, 3.025, 2.000)" in problems


def test_exporter_writing_zero_width_ports(tmp_path, templates_dir, monkeypatch):
    # the pin list comes from the design, so only the GDS loses the width
    def zero_width(xy):
        box = kdb.Box(*(int(value) for value in (min(xy[0][0], xy[1][0]), min(xy[0][1], xy[1][1]),
                                                 max(xy[0][0], xy[1][0]), max(xy[0][1], xy[1][1]))))
        return kdb.Box(box.center().x, box.bottom, box.center().x, box.top)
    monkeypatch.setattr(export, "rect_box_plain", zero_width)
    entries = read_table(os.path.join(ROOT, "layout", "cells.toml"))
    table = {name: (primitive, values) for name, primitive, values, _ in entries}
    build_cell(CELL, *table[CELL], templates_dir, str(tmp_path), table)
    with pytest.raises(PinMismatch) as caught:
        check_cell(CELL, str(tmp_path))
    assert len([problem for problem in caught.value.problems if problem.endswith("has zero width")]) == 7


def test_port_shrunk_to_zero_height(copy):
    def flatten(layout, top):
        find_box(layout, top, "pin", EP_BOX).box = kdb.Box(2025, 1250, 4025, 1250)
    edit_gds(copy, flatten)
    assert "pin shape on Metal4 (2.025, 1.250, 4.025, 1.250) has zero height" in mismatch(copy)


def test_polygon_rectangle_counts_as_box(copy):
    def redraw(layout, top):
        shapes(layout, top, "pin").erase(find_box(layout, top, "pin", EP_BOX))
        shapes(layout, top, "pin").insert(kdb.Polygon(kdb.Box(*EP_BOX)))
    edit_gds(copy, redraw)
    assert len(check_cell(CELL, str(copy))) == 7


def test_pin_shape_not_a_rectangle(copy):
    def redraw(layout, top):
        corners = [kdb.Point(2025, 500), kdb.Point(4025, 500), kdb.Point(4025, 2000),
                   kdb.Point(3025, 2000), kdb.Point(3025, 1250), kdb.Point(2025, 1250)]
        find_box(layout, top, "pin", EP_BOX).polygon = kdb.Polygon(corners)
    edit_gds(copy, redraw)
    bad_input(copy, "pin shape on Metal4 at (2025,500;4025,2000) is not a rectangle")


def test_pin_without_metal_under_it(copy):
    def strip(layout, top):
        for shape in list(shapes(layout, top, "drawing").each_overlapping(kdb.Box(*EP_BOX))):
            shapes(layout, top, "drawing").erase(shape)
    edit_gds(copy, strip)
    assert "pin shape on Metal4 (2.025, 0.500, 4.025, 2.000) is not covered by Metal4 drawing" in mismatch(copy)


# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

def move_label(x, y):
    def move(layout, top):
        label = find_label(layout, top, "EP")
        label.text = kdb.Text("EP", x, y)
    return move


@pytest.mark.parametrize("x, y", [(EP_BOX[2], 1250), (EP_BOX[0], EP_BOX[1]), (3025, EP_BOX[3])])
def test_label_on_box_edge_passes(copy, x, y):
    edit_gds(copy, move_label(x, y))
    assert len(check_cell(CELL, str(copy))) == 7


@pytest.mark.parametrize("x, y, where", [
    (EP_BOX[2] + 5, 1250, "4.030, 1.250"),
    (3025, EP_BOX[1] - 5, "3.025, 0.495"),
])
def test_label_just_outside_box(copy, x, y, where):
    edit_gds(copy, move_label(x, y))
    problems = mismatch(copy)
    assert "pin shape on Metal4 (2.025, 0.500, 4.025, 2.000) has no label" in problems
    assert "label EP on Metal4 at (%s) lies outside every pin shape" % where in problems


def test_two_labels_in_one_shape(copy):
    edit_gds(copy, lambda layout, top: shapes(layout, top, "text").insert(kdb.Text("EX", 2500, 1000)))
    assert "pin shape on Metal4 (2.025, 0.500, 4.025, 2.000) carries labels EP, EX" in mismatch(copy)


def test_extra_labelled_port(copy):
    def add(layout, top):
        box = kdb.Box(2025, 8000, 4025, 9000)
        shapes(layout, top, "drawing").insert(box)
        shapes(layout, top, "pin").insert(box)
        shapes(layout, top, "text").insert(kdb.Text("EXTRA", 3025, 8500))
    edit_gds(copy, add)
    assert mismatch(copy) == [
        "GDS port EXTRA on Metal4 (2.025, 8.000, 4.025, 9.000) is not in the pin list",
        "GDS port EXTRA is not a port of the .subckt",
    ]


def test_unlabelled_pin_shape(copy):
    def add(layout, top):
        box = kdb.Box(2025, 8000, 4025, 9000)
        shapes(layout, top, "drawing").insert(box)
        shapes(layout, top, "pin").insert(box)
    edit_gds(copy, add)
    assert mismatch(copy) == ["pin shape on Metal4 (2.025, 8.000, 4.025, 9.000) has no label"]


# ------------------------------------------------------------------------------
# Pin list
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line, message", [
    ("EP     Metal4", "expected name layer x0 y0 x1 y1, found 2 fields"),
    ('{"EP": {"layer": "Metal4", "box": [', "expected name layer x0 y0 x1 y1, found 5 fields"),
    ("EP     Metal4  2.025  0.500  4.025  2.0.0", "'2.0.0' is not a number"),
    ("EP     Metal9  2.025  0.500  4.025  2.000", "layer 'Metal9' is not a pin layer"),
    ("EP     Metal4  4.025  0.500  2.025  2.000", "box must have x0 <= x1 and y0 <= y1"),
    ("EP     Metal4  2.025  0.500  4.0251 2.000", "'4.0251' um is not a whole number of nm"),
])
def test_garbled_pin_line(copy, line, message):
    path = path_of(copy, "pins")
    lines = path.read_text().splitlines()
    index = next(number for number, text in enumerate(lines) if text.startswith("EP "))
    lines[index] = line
    path.write_text("\n".join(lines) + "\n")
    bad_input(copy, "line %d: %s" % (index + 1, message))


def test_pin_listed_twice(copy):
    path = path_of(copy, "pins")
    text = path.read_text()
    path.write_text(text + next(line for line in text.splitlines() if line.startswith("EP ")) + "\n")
    bad_input(copy, "EP on Metal4 (2.025, 0.500, 4.025, 2.000) is listed twice")


def test_empty_pin_list(copy):
    path_of(copy, "pins").write_text("# quad_nx2 ports\n")
    bad_input(copy, "lists no pin")


def test_pin_list_without_a_gds_port(copy):
    path = path_of(copy, "pins")
    path.write_text(path.read_text() + "SPARE  Metal4  2.025  8.000  4.025  9.000\n")
    assert mismatch(copy) == ["port SPARE on Metal4 (2.025, 8.000, 4.025, 9.000) is missing from the GDS"]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def set_subckt(folder, *lines):
    path = path_of(folder, "spice")
    text = path.read_text().splitlines()
    index = next(number for number, line in enumerate(text) if line.startswith(".subckt"))
    path.write_text("\n".join(text[:index] + list(lines) + text[index + 1:]) + "\n")


def test_subckt_port_the_gds_lacks(copy):
    set_subckt(copy, ".subckt quad_nx2 OUTP OUTN LOP LON EP EN VSS SUB")
    assert mismatch(copy) == ["netlist port SUB has no port shape in the GDS"]


def test_gds_port_the_subckt_lacks(copy):
    set_subckt(copy, ".subckt quad_nx2 OUTP OUTN LOP LON EP VSS")
    assert mismatch(copy) == ["GDS port EN is not a port of the .subckt"]


def test_subckt_order_continuation_and_parameters(copy):
    set_subckt(copy, ".SUBCKT quad_nx2 VSS EN EP", "+ LON LOP OUTN OUTP nx=2")
    assert len(check_cell(CELL, str(copy))) == 7


def test_subckt_port_twice(copy):
    set_subckt(copy, ".subckt quad_nx2 OUTP OUTN LOP LON EP EN VSS EP")
    bad_input(copy, ".subckt quad_nx2 lists EP twice")


def test_no_subckt(copy):
    set_subckt(copy, ".subckt other OUTP OUTN LOP LON EP EN VSS")
    bad_input(copy, "holds 0 .subckt quad_nx2 lines, not one")


# ------------------------------------------------------------------------------
# Missing and garbled files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind, message", [
    ("gds", "no GDS at"),
    ("pins", "no pin list at"),
    ("spice", "no netlist at"),
])
def test_missing_file(copy, kind, message):
    path_of(copy, kind).unlink()
    bad_input(copy, message)


def test_garbled_gds(copy):
    path_of(copy, "gds").write_text("not a stream\n")
    bad_input(copy, "is not a GDS file")


def test_top_cell_named_otherwise(copy):
    edit_gds(copy, lambda layout, top: setattr(top, "name", "renamed"))
    bad_input(copy, "top cell is renamed, not quad_nx2")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(*arguments):
    command = [sys.executable, "-m", "flowquad.pin_check", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_command_line_exit_status(copy):
    result = run("--build", copy, CELL)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "quad_nx2  7 port shapes, 7 ports, match\nall 1 cell match, 7 port shapes\n"

    set_subckt(copy, ".subckt quad_nx2 OUTP OUTN LOP LON EP EN VSS SUB")
    result = run("--build", copy, CELL)
    assert result.returncode == 1
    assert result.stdout == "quad_nx2: netlist port SUB has no port shape in the GDS\n"

    result = run("--build", copy, CELL, "absent")
    assert result.returncode == 2
    assert "no pin list at" in result.stderr


def test_command_line_without_cell(capsys):
    assert main([]) == 2
    assert "no cell given" in capsys.readouterr().err
