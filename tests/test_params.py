# ==============================================================================
# test_params.py  Parameter checks of the primitives
# ==============================================================================

import os
import subprocess
import sys

import pytest

from flowquad.params import ParameterError
from flowquad.primitives import build_cell, make_params
from flowquad.primitives.hbt_pair import HbtPair
from flowquad.primitives.quad import Quad

from conftest import CASES, ROOT

GOOD_PAIR = {"nx": 2, "instances_per_side": 2, "emitters": "split", "ring_width_um": 1.0}


# ------------------------------------------------------------------------------
# Limits, each side of the edge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("nx", [2, 10])
def test_nx_at_limits_passes(nx):
    assert HbtPair(nx=nx).nx == nx
    assert Quad(nx=nx).nx == nx


@pytest.mark.parametrize("nx", [0, 1, 11])
def test_nx_out_of_range_fails(nx):
    with pytest.raises(ParameterError, match="nx must be from 2 to 10"):
        HbtPair(nx=nx)
    with pytest.raises(ParameterError, match="nx must be from 2 to 10"):
        Quad(nx=nx)


@pytest.mark.parametrize("length", [0.895, 0.905, 1.0, 2.5])
def test_emitter_length_not_modelled_fails(length):
    with pytest.raises(ParameterError, match="emitter_length_um .* not modelled"):
        HbtPair(nx=2, emitter_length_um=length)


@pytest.mark.parametrize("width", [0.3, 10.0])
def test_ring_width_at_limits_passes(width):
    assert Quad(nx=2, ring_width_um=width).ring_width_um == width


@pytest.mark.parametrize("width", [-1.0, 0.0, 0.295, 10.005])
def test_ring_width_out_of_range_fails(width):
    with pytest.raises(ParameterError, match="ring_width_um must be from"):
        Quad(nx=2, ring_width_um=width)


def test_ring_width_off_grid_fails():
    with pytest.raises(ParameterError, match="off the 5 nm grid"):
        HbtPair(nx=2, ring_width_um=1.002)


@pytest.mark.parametrize("count", [2, 4, 8])
def test_even_instances_pass(count):
    assert len(HbtPair(nx=2, instances_per_side=count).devices()) == 2 * count


def test_odd_instances_fail():
    with pytest.raises(ParameterError, match="must be even"):
        HbtPair(nx=2, instances_per_side=3)


@pytest.mark.parametrize("count", [0, 10])
def test_instances_out_of_range_fail(count):
    with pytest.raises(ParameterError, match="instances_per_side must be from 2 to 8"):
        HbtPair(nx=2, instances_per_side=count)


def test_emitter_mode_unknown_fails():
    with pytest.raises(ParameterError, match="emitters must be one of shared, split"):
        HbtPair(nx=2, emitters="both")


# ------------------------------------------------------------------------------
# Garbled types
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value", ["2", 2.0, True, None])
def test_nx_wrong_type_fails(value):
    with pytest.raises(ParameterError, match="nx must be an integer"):
        HbtPair(nx=value)


@pytest.mark.parametrize("value", ["0.9u", None, float("nan")])
def test_emitter_length_wrong_type_fails(value):
    with pytest.raises(ParameterError, match="emitter_length_um must be a number"):
        Quad(nx=2, emitter_length_um=value)


@pytest.mark.parametrize("value", ["1u", True, float("inf")])
def test_ring_width_wrong_type_fails(value):
    with pytest.raises(ParameterError, match="ring_width_um must be a number"):
        Quad(nx=2, ring_width_um=value)


def test_unknown_parameter_fails():
    with pytest.raises(ParameterError, match="unknown parameter ring for hbt_pair"):
        make_params("pair", "hbt_pair", dict(GOOD_PAIR, ring=1.0))


def test_missing_parameter_fails():
    with pytest.raises(ParameterError, match="missing parameter nx"):
        make_params("pair", "hbt_pair", {"emitters": "split"})


def test_unknown_primitive_fails():
    with pytest.raises(ParameterError, match="unknown primitive 'hbt_trio'"):
        make_params("pair", "hbt_trio", GOOD_PAIR)


@pytest.mark.parametrize("name", ["Pair", "1pair", "pair-1", "", None])
def test_bad_cell_name_fails(name):
    with pytest.raises(ParameterError, match="cell name"):
        make_params(name, "hbt_pair", GOOD_PAIR)


# ------------------------------------------------------------------------------
# A failed build writes nothing and keeps a good build
# ------------------------------------------------------------------------------

def files_under(folder):
    found = {}
    for base, _, names in os.walk(folder):
        for name in names:
            path = os.path.join(base, name)
            with open(path, "rb") as handle:
                found[os.path.relpath(path, folder)] = handle.read()
    return found


def test_bad_parameter_leaves_no_file(tmp_path, templates_dir):
    out = tmp_path / "build"
    with pytest.raises(ParameterError):
        build_cell("pair", "hbt_pair", dict(GOOD_PAIR, nx=11), templates_dir, str(out))
    assert not out.exists()


def test_failed_build_keeps_good_one(tmp_path, templates_dir):
    out = str(tmp_path / "build")
    build_cell("pair", "hbt_pair", GOOD_PAIR, templates_dir, out)
    before = files_under(out)
    assert sorted(before) == ["gds/pair.gds", "json/pair.json", "pins/pair.pins", "spice/pair.spice"]

    with pytest.raises(ParameterError):
        build_cell("pair", "hbt_pair", dict(GOOD_PAIR, ring_width_um=-1.0), templates_dir, out)
    assert files_under(out) == before


def test_failed_drawing_keeps_good_one(tmp_path, templates_dir):
    """Nx 3 passes the checks but has no template; the draw fails late."""
    out = str(tmp_path / "build")
    build_cell("pair", "hbt_pair", GOOD_PAIR, templates_dir, out)
    before = files_under(out)
    with pytest.raises(RuntimeError, match="template npn13G2_nx3 is missing"):
        build_cell("pair", "hbt_pair", dict(GOOD_PAIR, nx=3), templates_dir, out)
    assert files_under(out) == before


def test_missing_templates_fail(tmp_path):
    from flowquad.tech import TemplateError

    with pytest.raises(TemplateError, match="no template record"):
        build_cell("pair", "hbt_pair", GOOD_PAIR, str(tmp_path), str(tmp_path / "build"))


def test_garbled_templates_fail(tmp_path):
    from flowquad.tech import TemplateError

    (tmp_path / "templates.json").write_text('{"units": "nm", "cells": {"npn13G2_nx2": {"bbox": 3}}}')
    with pytest.raises(TemplateError, match="garbled"):
        build_cell("pair", "hbt_pair", GOOD_PAIR, str(tmp_path), str(tmp_path / "build"))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_cli(table, out, templates):
    return subprocess.run(
        [sys.executable, "-m", "flowquad", "build", "--table", table, "--templates", templates, "--out", out],
        cwd=ROOT, capture_output=True, text=True,
    )


@pytest.mark.parametrize(
    "case, message",
    [
        ("bad_nx.toml", "nx must be from 2 to 10, got 11"),
        ("garbled.toml", "is not valid TOML"),
        ("twice.toml", "names a cell twice"),
        ("missing.toml", "no cell table"),
    ],
)
def test_cli_rejects_bad_table(tmp_path, templates_dir, case, message):
    result = run_cli(os.path.join(CASES, case), str(tmp_path / "build"), templates_dir)
    assert result.returncode == 2
    assert message in result.stderr
    assert not (tmp_path / "build").exists()
