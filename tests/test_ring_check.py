# ==============================================================================
# test_ring_check.py  Guard ring closure read from GDS and record
# ==============================================================================

import json
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import ROOT
from flowquad.ring_check import main, ring_gaps

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0)}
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


def write_cell(folder, name, rings=(ring(),), record=None, **drawing):
    """json/NAME.json and gds/NAME.gds in folder, one drawn ring per record ring."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for entry in rings:
        inner = [round(value * 1000) for value in entry["inner_um"]]
        draw_ring(layout, top, entry["tap"], inner, round(entry["width_um"] * 1000), **drawing)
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
    assert lines == ["cell_%s ring (%s)  closed" % (tap, tap), "all 1 ring closed"]


def test_one_grid_step_cut_fails(tmp_path, capsys):
    cut = (None, (INNER[2], 3000, INNER[2] + WIDTH, 3005))
    status, lines, _ = check(capsys, write_cell(tmp_path, "cut", cuts=[cut]))
    assert status == 1
    assert lines == ["cut ring (ptap)  open: gap 5 nm on Activ, right side at y = 3.000 um",
                     "worst: cut ring, gap 5 nm"]


@pytest.mark.parametrize("cut, where", [
    ((INNER[0], BOTTOM, INNER[0] + 5, INNER[1]), "bottom side at x = 1.000 um"),
    ((LEFT, INNER[1], INNER[0], INNER[1] + 5), "left side at y = 2.000 um"),
])
def test_cut_just_past_corner_fails(tmp_path, capsys, cut, where):
    status, lines, _ = check(capsys, write_cell(tmp_path, "corner", cuts=[(None, cut)]))
    assert status == 1
    assert lines[0].endswith("gap 5 nm on Activ, " + where)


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
    assert [result.gap for result in ring_gaps(layout, [ring()], "top")] == [0]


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
    assert lines == ["bare  no ring", "no ring in 1 record"]


def test_gds_dir_option_and_module_entry(tmp_path):
    path = write_cell(tmp_path, "moved")
    (tmp_path / "gds").rename(tmp_path / "elsewhere")
    command = [sys.executable, "-m", "flowquad.ring_check", "--gds-dir", str(tmp_path / "elsewhere"), str(path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "moved ring (ptap)  closed\nall 1 ring closed\n"
