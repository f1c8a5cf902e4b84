# ==============================================================================
# test_analysis_core_ac.py  Transconductor Gm in the whole core against the matrix
# ==============================================================================

import math
import os
from dataclasses import replace

import numpy as np
import pytest

from conftest import CASES, need_core_netlist, need_ngspice_kit
from flowquad.analysis import matrix
from flowquad.analysis.core_point import NETLIST
from flowquad.analysis.stage_sims import StageSimError, core_transconductance

HERE = os.path.join(CASES, "analysis")
F_RF = 2.4e9

# The tail drain capacitance raises |Gm| by about 5 % at 2.4 GHz at tt, so
# |Gm| must agree to 2 %. The phase limit catches a reversed collector current.
MAGNITUDE = 0.02        # relative
PHASE     = 5.0         # degrees


def close(value, reference, tolerance=MAGNITUDE):
    return abs(abs(value) - abs(reference)) <= tolerance * abs(reference)


def in_phase(value, reference, degrees=PHASE):
    return abs(np.angle(value / reference, deg=True)) <= degrees


@pytest.fixture(autouse=True)
def tools():
    need_ngspice_kit()
    need_core_netlist()


@pytest.fixture(scope="module")
def core(analysed_tt):
    return analysed_tt[2]


@pytest.fixture(scope="module")
def simulated(tt):
    return core_transconductance([F_RF], tt)[0]


# ------------------------------------------------------------------------------
# Limits of the comparison
# ------------------------------------------------------------------------------

def test_magnitude_limit():
    reference = 9e-3 * np.exp(0.25j)
    assert close(reference * (1 + 0.99 * MAGNITUDE), reference)
    assert close(reference * (1 - 0.99 * MAGNITUDE), reference)
    assert not close(reference * (1 + 1.01 * MAGNITUDE), reference)
    assert not close(reference * (1 - 1.01 * MAGNITUDE), reference)
    assert not close(2 * reference, reference)
    assert not close(reference, 2 * reference)


def test_phase_limit():
    reference = 9e-3 * np.exp(0.25j)
    assert in_phase(reference * np.exp(1j * math.radians(0.99 * PHASE)), reference)
    assert not in_phase(reference * np.exp(1j * math.radians(1.01 * PHASE)), reference)
    assert not in_phase(reference * np.exp(-1j * math.radians(1.01 * PHASE)), reference)
    assert not in_phase(-reference, reference)


# ------------------------------------------------------------------------------
# Core AC run against the matrix
# ------------------------------------------------------------------------------

def test_core_gm_against_matrix(core, simulated):
    predicted = matrix.transconductance(core, 2 * math.pi * F_RF)
    assert simulated.real > 0
    assert close(predicted, simulated)
    assert in_phase(predicted, simulated)


def test_core_gm_resolves_tail_capacitance(core, simulated):
    without = matrix.transconductance(replace(core, c_tail=0.0), 2 * math.pi * F_RF)
    assert not close(without, simulated)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_netlist_without_q1_fails(tt):
    with pytest.raises(StageSimError, match="no instance Q1 in mixer_core"):
        core_transconductance([F_RF], tt, netlist=os.path.join(HERE, "core_no_q1.spice"))


def test_missing_netlist_fails(tt, tmp_path):
    with pytest.raises(StageSimError, match="no netlist at .*none.spice"):
        core_transconductance([F_RF], tt, netlist=str(tmp_path / "none.spice"))


def test_q1_with_three_nodes_fails(tt, tmp_path):
    path = tmp_path / "core.spice"
    with open(NETLIST) as handle:
        path.write_text(handle.read().replace("XQ1 c1 rfp e1 gnd", "XQ1 c1 rfp e1"))
    with pytest.raises(StageSimError, match="XQ1 has 3 nodes, not 4"):
        core_transconductance([F_RF], tt, netlist=str(path))


def test_sense_net_taken_fails(tt, tmp_path):
    path = tmp_path / "core.spice"
    with open(NETLIST) as handle:
        path.write_text(handle.read().replace(" d1 ", " q1_collector "))
    with pytest.raises(StageSimError, match="already uses the net name q1_collector"):
        core_transconductance([F_RF], tt, netlist=str(path))


def test_unknown_process_fails(tt):
    with pytest.raises(StageSimError, match="mos_nokit"):
        core_transconductance([F_RF], dict(tt, process="nokit"))
