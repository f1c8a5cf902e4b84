# ==============================================================================
# test_symbols.py  The make check of symbol pins against schematic ports
# ==============================================================================

import os
import shutil
import subprocess

import pytest

from conftest import ROOT


def symbols_check(tmp_path, edit=None):
    shutil.copy(os.path.join(ROOT, "Makefile"), tmp_path)
    shutil.copytree(os.path.join(ROOT, "schematic"), tmp_path / "schematic")
    (tmp_path / "layout").mkdir()
    shutil.copy(os.path.join(ROOT, "layout", "cells.toml"), tmp_path / "layout")
    if edit:
        edit(tmp_path / "schematic")
    return subprocess.run(["make", "-s", "symbols"], cwd=tmp_path, capture_output=True, text=True)


def swap_two_pins(folder):
    path = folder / "mixer_bias.sym"
    text = path.read_text()
    text = text.replace("{name=locm ", "{name=LOCM_SWAP ").replace("{name=rfcm ", "{name=locm ")
    path.write_text(text.replace("{name=LOCM_SWAP ", "{name=rfcm "))


def drop_symbol(folder):
    (folder / "mixer_core.sym").unlink()


def strip_pins(folder):
    path = folder / "mixer_core.sym"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("B 5")))


def test_symbols_match_schematics(tmp_path):
    result = symbols_check(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("edit, message", [
    (swap_two_pins, "schematic/mixer_bias.sym pins (vcc gnd vbn rfcm locm) differ"),
    (drop_symbol,   "mixer_core.sym"),
    (strip_pins,    "schematic/mixer_core.sym pins () differ"),
])
def test_symbols_check_fails(tmp_path, edit, message):
    result = symbols_check(tmp_path, edit)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
