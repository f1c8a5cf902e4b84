# ==============================================================================
# test_range_ends.py  Every accepted range end is a listed cell
# ==============================================================================

import os
import tomllib

import pytest

from conftest import ROOT
from flowquad.params import ParameterError
from flowquad.primitives import make_params

ARRAY = {"resistors": (2, 4), "segments": (2, 8), "width_um": (0.5, 10.0), "length_um": (0.5, 50.0),
         "dummies": (1, 2), "ring_width_um": (0.3, 10.0)}

# numeric ranges (least, largest) and choices, as the primitives accept them
RANGES = {
    "hbt_pair":   {"nx": (2, 10), "instances_per_side": (2, 8), "ring_width_um": (0.3, 10.0),
                   "emitters": {"shared", "split"}},
    "quad":       {"nx": (2, 10), "ring_width_um": (0.3, 10.0)},
    "rppd_array": ARRAY,
    "rsil_array": ARRAY,
    "guard_ring": {"ring_width_um": (0.3, 10.0), "inner_width_um": (2.0, 400.0), "inner_height_um": (2.0, 400.0),
                   "tap": {"ptap", "ntap"}},
    "diff_route": {"length_um": (2.0, 1000.0), "width_um": (0.2, 10.0), "spacing_um": (0.21, 3.0),
                   "ring_width_um": (0.3, 10.0), "layer": {"Metal2", "Metal3", "Metal4"}},
    "hv_mirror":  {"width_um": (0.3, 10.0), "dummies": (1, 2), "ring_width_um": (0.3, 10.0),
                   "device": {"nmos", "pmos"}},
    "joined_route": {"ring_width_um": (0.3, 10.0)},
}
MIRROR_LENGTH = {"nmos": (0.45, 10.0), "pmos": (0.40, 10.0)}
MIRROR_FINGERS = (2, 16)
MIRROR_BRANCHES = (2, 4)


def table():
    with open(os.path.join(ROOT, "layout", "cells.toml"), "rb") as handle:
        return tomllib.load(handle)["cell"]


def listed(primitive):
    # a ring drawn around another cell keeps the inner cell's size, so only bare rings count
    return [entry for entry in table() if entry["primitive"] == primitive and not entry.get("encloses")]


def base(primitive):
    entry = dict(listed(primitive)[0])
    for key in ("name", "primitive"):
        entry.pop(key)
    return entry


def step(value):
    return 1 if isinstance(value, int) else 0.01


# ------------------------------------------------------------------------------
# Listed
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("primitive, field", [(primitive, field) for primitive, fields in RANGES.items()
                                              for field in fields])
def test_each_end_is_listed(primitive, field):
    values = {entry[field] for entry in listed(primitive) if field in entry}
    wanted = RANGES[primitive][field]
    ends = wanted if isinstance(wanted, set) else set(wanted)
    assert ends <= values, "%s %s: %s not listed" % (primitive, field, sorted(ends - values))


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_mirror_ends_are_listed_for_each_device(device):
    cells = [entry for entry in listed("hv_mirror") if entry["device"] == device]
    assert set(MIRROR_LENGTH[device]) <= {entry["length_um"] for entry in cells}
    assert {1, 2} <= {entry["dummies"] for entry in cells}
    fingers = {count for entry in cells for count in entry["branches"]}
    assert set(MIRROR_FINGERS) <= fingers
    assert set(MIRROR_BRANCHES) <= {len(entry["branches"]) for entry in cells}


def test_route_shield_ends_are_listed():
    shields = [len(entry.get("shield_layers", [])) for entry in listed("diff_route")]
    assert 0 in shields and 4 in shields


# ------------------------------------------------------------------------------
# The ranges above are the primitives' own: each end passes, one step past fails
# ------------------------------------------------------------------------------

NUMERIC = [(primitive, field, low, high) for primitive, fields in RANGES.items() if primitive != "joined_route"
           for field, bounds in fields.items() if isinstance(bounds, tuple) for low, high in [bounds]]


@pytest.mark.parametrize("primitive, field, low, high", NUMERIC)
def test_ends_pass_and_one_step_past_fails(primitive, field, low, high):
    values = base(primitive)
    if primitive == "guard_ring":
        values = {"inner_width_um": 20.0, "inner_height_um": 10.0, "ring_width_um": 1.0, "tap": "ptap"}
    if primitive == "rppd_array" or primitive == "rsil_array":
        values["segments"] = 2
    if primitive == "diff_route":
        # Mn.e asks 0.24 um of spacing beside a wire over 0.39 um wide
        values.update(width_um=0.2, spacing_um=0.3)
        if field == "width_um":
            values["spacing_um"] = 1.0
    for end in (low, high):
        make_params("probe", primitive, dict(values, **{field: end}))
    for past in (low - step(low), high + step(high)):
        with pytest.raises(ParameterError, match=field):
            make_params("probe", primitive, dict(values, **{field: past}))


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_mirror_length_and_fingers_are_the_primitive_own(device):
    values = {"device": device, "branches": [2, 4], "width_um": 1.0, "length_um": 1.0}
    low, high = MIRROR_LENGTH[device]
    for end in (low, high):
        make_params("probe", "hv_mirror", dict(values, length_um=end))
    for past in (round(low - 0.01, 2), high + 0.01):
        with pytest.raises(ParameterError, match="length_um"):
            make_params("probe", "hv_mirror", dict(values, length_um=past))
    for branches in ([MIRROR_FINGERS[0]] * 2, [MIRROR_FINGERS[1]] * 4):
        make_params("probe", "hv_mirror", dict(values, branches=branches))
    for branches in ([MIRROR_FINGERS[1] + 2, 2], [2] * (MIRROR_BRANCHES[1] + 1), [2]):
        with pytest.raises(ParameterError, match="branches"):
            make_params("probe", "hv_mirror", dict(values, branches=branches))


@pytest.mark.parametrize("end, passes", [(0.3, True), (10.0, True), (0.29, False), (10.01, False)])
def test_joined_ring_width_ends(end, passes):
    values = {"route": "r", "left": "a", "left_ports": ["B1", "B2"], "right": "b", "right_ports": ["C1", "C2"],
              "ring_width_um": end}
    if passes:
        make_params("probe", "joined_route", values)
    else:
        with pytest.raises(ParameterError, match="ring_width_um"):
            make_params("probe", "joined_route", values)
