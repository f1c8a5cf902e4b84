# ==============================================================================
# test_metal_space.py  Wide-line metal spacing from the GDS
# ==============================================================================

import json
import os

import klayout.db as kdb
import pytest

from flowquad import metal_space
from flowquad.metal_space import Rule, SpaceError, kit_table, main, rules

LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "Metal1 filler": (8, 22), "Metal3 slit": (30, 24)}
RULES  = {rule.name: rule for rule in rules(*kit_table())}


def draw(layout, cell, shapes):
    """(layer, box in nm) or (layer, polygon points)."""
    for layer, shape in shapes:
        target = cell.shapes(layout.layer(*LAYERS[layer]))
        if len(shape) == 4 and not isinstance(shape[0], tuple):
            target.insert(kdb.Box(*shape))
        else:
            target.insert(kdb.Polygon([kdb.Point(*point) for point in shape]))


def write_cell(folder, name, shapes, extra_top=False, dbu=0.001, layout=None):
    """gds/NAME.gds in folder."""
    if layout is None:
        layout = kdb.Layout()
        layout.dbu = dbu
        draw(layout, layout.create_cell(name), shapes)
    if extra_top:
        layout.create_cell("stray")
    (folder / "gds").mkdir(exist_ok=True)
    layout.write(str(folder / "gds" / (name + ".gds")))


def facing(space, width=700, length=1280, run=None, layer="Metal1", other_width=None):
    """Two lines along x, the second above the first, space apart, overlapping by run."""
    run = length if run is None else run
    other_width = width if other_width is None else other_width
    return [(layer, (0, 0, length, width)),
            (layer, (length - run, width + space, 2 * length - run, width + space + other_width))]


def check(tmp_path, capsys, *cells):
    status = main(["--gds-dir", str(tmp_path / "gds"), *cells])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err


def bad_input(tmp_path, capsys, message, *cells):
    status, lines, err = check(tmp_path, capsys, *cells)
    assert status == 2, lines
    assert lines == []
    assert message in err


# ------------------------------------------------------------------------------
# Rule values from the kit
# ------------------------------------------------------------------------------

def test_kit_values_are_those_of_the_process_rules():
    assert RULES["M1.e"] == Rule("M1.e", "Metal1", 300, 1000, 220)
    assert RULES["M1.f"] == Rule("M1.f", "Metal1", 10000, 10000, 600)
    for number in range(2, 6):
        assert RULES["M%d.e" % number] == Rule("M%d.e" % number, "Metal%d" % number, 390, 1000, 240)
        assert RULES["M%d.f" % number] == Rule("M%d.f" % number, "Metal%d" % number, 10000, 10000, 600)


# ------------------------------------------------------------------------------
# Each limit, just past it and at it
# ------------------------------------------------------------------------------

def test_pads_at_the_space_pass_and_closer_fail(tmp_path, capsys):
    write_cell(tmp_path, "at", facing(220))
    write_cell(tmp_path, "under", facing(215))
    status, lines, _ = check(tmp_path, capsys, "at", "under")
    assert status == 1
    assert lines == ["under  M1.e  1 under 0.22 um, least 0.215 um at (0.64, 0.8075); at (0.64, 0.8075)",
                     "1 of 2 cells break M1.e"]


@pytest.mark.parametrize("width, other, fails", [(300, 300, False), (305, 300, True), (300, 305, True)])
def test_only_a_line_wider_than_the_rule_counts(tmp_path, capsys, width, other, fails):
    write_cell(tmp_path, "lines", facing(200, width=width, length=3000, other_width=other))
    status, lines, _ = check(tmp_path, capsys, "lines")
    assert status == (1 if fails else 0), lines
    assert ("M1.e  1 under 0.22 um, least 0.2 um" in lines[0]) == fails


@pytest.mark.parametrize("width, fails", [(305, False), (310, True)])
def test_odd_rule_width_counts_only_wider_lines(width, fails):
    rule = Rule("odd", "Metal1", 305, 1000, 220)
    lines = kdb.Region([kdb.Box(*box) for _, box in facing(200, width=width, length=3000)])
    assert bool(metal_space.faults_of(lines, rule, "odd")) == fails


@pytest.mark.parametrize("run, fails", [(1000, False), (1005, True)])
def test_only_a_run_longer_than_the_rule_counts(tmp_path, capsys, run, fails):
    write_cell(tmp_path, "run", facing(200, run=run, length=3000))
    status, lines, _ = check(tmp_path, capsys, "run")
    assert status == (1 if fails else 0), lines


@pytest.mark.parametrize("run, fails", [(900, False), (1100, True)])
def test_only_the_wide_part_of_a_line_sets_the_run(tmp_path, capsys, run, fails):
    # a 0.2 um line faces a line that is 0.2 um wide but for 0.7 um over its first run
    upper = ((0, 400), (3000, 400), (3000, 600), (run, 600), (run, 1100), (0, 1100))
    write_cell(tmp_path, "part", [("Metal1", (0, 0, 3000, 200)), ("Metal1", upper)])
    status, lines, _ = check(tmp_path, capsys, "part")
    assert status == (1 if fails else 0), lines
    if fails:
        assert lines[0].startswith("part  M1.e  1 under 0.22 um, least 0.2 um")
    else:
        assert lines == ["1 cell: every space meets " + ", ".join(RULES)]


def test_notch_of_one_polygon_fails(tmp_path, capsys):
    fork = ((0, 0), (1800, 0), (1800, 3000), (1100, 3000), (1100, 500), (900, 500), (900, 3000), (0, 3000))
    write_cell(tmp_path, "fork", [("Metal1", fork)])
    status, lines, _ = check(tmp_path, capsys, "fork")
    assert status == 1
    assert lines[0].startswith("fork  M1.e  1 under 0.22 um, least 0.2 um at (1, 1.75)")


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, fails", [(240, False), (235, True)])
def test_upper_metal_space(tmp_path, capsys, layer, space, fails):
    write_cell(tmp_path, "line", facing(space, width=400, length=2000, layer=layer))
    status, lines, _ = check(tmp_path, capsys, "line")
    assert status == (1 if fails else 0), lines
    if fails:
        assert lines[0].startswith("line  M%s.e  1 under 0.24 um, least 0.235 um" % layer[-1])


def test_upper_metal_line_of_metal1_width_is_not_wide(tmp_path, capsys):
    write_cell(tmp_path, "line", facing(220, width=350, length=2000, layer="Metal2"))
    status, lines, _ = check(tmp_path, capsys, "line")
    assert status == 0, lines


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("width, space, fails", [(10000, 595, False), (10005, 600, False), (10005, 595, True)])
def test_ten_micron_lines(tmp_path, capsys, layer, width, space, fails):
    write_cell(tmp_path, "plate", facing(space, width=width, length=12000, layer=layer))
    status, lines, _ = check(tmp_path, capsys, "plate")
    assert status == (1 if fails else 0), lines
    if fails:
        assert lines[0].startswith("plate  M%s.f  1 under 0.6 um, least 0.595 um" % layer[-1])


# ------------------------------------------------------------------------------
# Runs cut by jogs, runs in pieces, and shapes in subcells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step", [5, 10])
def test_jogged_edge_is_one_run(tmp_path, capsys, step):
    # the upper line's lower edge steps up by step every 0.5 um, so no edge of it runs 1 um
    bottom = [(x, 900 + (index % 2) * step) for index, x in enumerate(range(0, 3000, 500))]
    points = [(0, 1600)]
    for x, y in bottom:
        points += [(x, y), (x + 500, y)]
    points.append((3000, 1600))
    write_cell(tmp_path, "stair", [("Metal1", (0, 0, 3000, 700)), ("Metal1", points)])
    status, lines, _ = check(tmp_path, capsys, "stair")
    assert status == 1
    middle = "%g" % ((700 + 900 + step) / 2000)
    assert lines[0] == "stair  M1.e  1 under 0.22 um, least 0.2 um at (1.5, %s); at (1.5, %s)" % (middle, middle)


@pytest.mark.parametrize("stretch, fails", [(900, False), (1100, True)])
def test_two_wide_stretches_of_a_line_are_two_runs(tmp_path, capsys, stretch, fails):
    # a 0.2 um line beside a 0.2 um line that widens to 0.7 um at both ends
    upper = ((0, 400), (4000, 400), (4000, 1100), (4000 - stretch, 1100), (4000 - stretch, 600),
             (stretch, 600), (stretch, 1100), (0, 1100))
    write_cell(tmp_path, "ends", [("Metal1", (0, 0, 4000, 200)), ("Metal1", upper)])
    status, lines, _ = check(tmp_path, capsys, "ends")
    assert status == (1 if fails else 0), lines
    if fails:
        assert lines[0].startswith("ends  M1.e  2 under 0.22 um")


def test_runs_that_meet_at_a_corner_stay_apart(tmp_path, capsys):
    # two notches of 0.9 um, the second up and to the right of the first
    shapes = [("Metal1", box) for box in ((0, 0, 900, 700), (0, 900, 900, 1600),
                                          (900, 200, 1800, 900), (900, 1100, 1800, 1800))]
    write_cell(tmp_path, "corner", shapes)
    status, lines, _ = check(tmp_path, capsys, "corner")
    assert status == 0, lines


def test_shapes_of_subcells_count(tmp_path, capsys):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    pad = layout.create_cell("pad")
    draw(layout, pad, [("Metal1", (0, 0, 1280, 700))])
    top.insert(kdb.CellInstArray(pad.cell_index(), kdb.Trans(0, 0)))
    top.insert(kdb.CellInstArray(pad.cell_index(), kdb.Trans(kdb.Trans.M0, 0, 1600)))
    # a column of pads turned by 90 degrees, 0.21 um apart
    top.insert(kdb.CellInstArray(pad.cell_index(), kdb.Trans(kdb.Trans.R90, 5000, 0),
                                 kdb.Vector(910, 0), kdb.Vector(0, 0), 2, 1))
    write_cell(tmp_path, "top", [], layout=layout)
    status, lines, _ = check(tmp_path, capsys, "top")
    assert status == 1
    assert lines[0] == "top  M1.e  2 under 0.22 um, least 0.2 um at (0.64, 0.8); at (5.105, 0.64), (0.64, 0.8)"


# ------------------------------------------------------------------------------
# The least space of several, whichever is drawn first
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_least_space_is_named_in_either_order(tmp_path, capsys, order):
    near = facing(200)
    far = [(layer, (x0 + 5000, y0 + 5000 + (10 if index else 0), x1 + 5000, y1 + 5000 + (10 if index else 0)))
           for index, (layer, (x0, y0, x1, y1)) in enumerate(facing(200))]
    write_cell(tmp_path, "two", (near + far)[::order])
    status, lines, _ = check(tmp_path, capsys, "two")
    assert status == 1
    assert lines[0] == "two  M1.e  2 under 0.22 um, least 0.2 um at (0.64, 0.8); at (0.64, 0.8), (5.64, 5.805)"


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_no_cell_fails(capsys):
    assert main([]) == 2
    assert "no cell given" in capsys.readouterr().err


def test_missing_gds_fails(tmp_path, capsys):
    write_cell(tmp_path, "here", facing(300))
    bad_input(tmp_path, capsys, "no GDS at", "here", "absent")


def test_garbled_gds_fails(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "text.gds").write_text("not a stream\n")
    bad_input(tmp_path, capsys, "is not a GDS file", "text")


def test_two_top_cells_fail(tmp_path, capsys):
    write_cell(tmp_path, "twice", facing(300), extra_top=True)
    bad_input(tmp_path, capsys, "has 2 top cells", "twice")


def test_top_cell_of_another_name_fails(tmp_path, capsys):
    write_cell(tmp_path, "inner", facing(300))
    os.rename(tmp_path / "gds" / "inner.gds", tmp_path / "gds" / "outer.gds")
    bad_input(tmp_path, capsys, "top cell is inner, not outer", "outer")


def test_fine_database_unit_fails(tmp_path, capsys):
    write_cell(tmp_path, "fine", facing(2000, width=7000, length=12800), dbu=0.0001)
    bad_input(tmp_path, capsys, "database unit is 0.0001 um", "fine")


@pytest.mark.parametrize("layer", ["Metal1 filler", "Metal3 slit"])
def test_filler_and_slits_fail(tmp_path, capsys, layer):
    write_cell(tmp_path, "fill", facing(300) + [(layer, (0, 3000, 1000, 4000))])
    bad_input(tmp_path, capsys, "which this check cannot judge", "fill")


def test_slanted_metal_fails(tmp_path, capsys):
    write_cell(tmp_path, "slant", [("Metal1", ((0, 0), (2000, 0), (2500, 700), (0, 700)))])
    bad_input(tmp_path, capsys, "not Manhattan", "slant")


def test_missing_kit_fails(tmp_path, capsys, monkeypatch):
    write_cell(tmp_path, "cell", facing(300))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    bad_input(tmp_path, capsys, "no rule table at", "cell")
    monkeypatch.delenv("PDK_ROOT")
    bad_input(tmp_path, capsys, "PDK_ROOT is not set", "cell")


@pytest.mark.parametrize("table, message", [
    ("{", "is not valid JSON"),
    ("[]", "holds no drc_rules table"),
    (json.dumps({"drc_rules": {"M1_e": 0.22, "M1_e_w": 0.3}}), "no value of 1 nm or more for M1_e_cr"),
    (json.dumps({"drc_rules": {"M1_e": "0.22", "M1_e_w": 0.3, "M1_e_cr": 1.0}}), "for M1_e "),
    ('{"drc_rules": {"M1_e": 0.0004, "M1_e_w": 0.3, "M1_e_cr": 1.0}}', "for M1_e "),
    ('{"drc_rules": {"M1_e": NaN, "M1_e_w": 0.3, "M1_e_cr": 1.0}}', "for M1_e "),
    ('{"drc_rules": {"M1_e": 0.22, "M1_e_w": Infinity, "M1_e_cr": 1.0}}', "for M1_e_w "),
])
def test_garbled_rule_table_fails(tmp_path, table, message):
    path = tmp_path / metal_space.RULE_TABLE
    path.parent.mkdir(parents=True)
    path.write_text(table)
    with pytest.raises(SpaceError, match=message):
        rules(*kit_table(str(tmp_path)))
