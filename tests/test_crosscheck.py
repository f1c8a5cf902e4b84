# ==============================================================================
# test_crosscheck.py  Simulated sweeps at tt against the conversion matrix
# ==============================================================================

import math

import pytest

from conftest import CASES
from flowquad import sweep
from flowquad.analysis import crosscheck
from flowquad.analysis.matrix import conversion_gain
from flowquad.analysis.report import F_LO, db

IF_HZ = [0.1e9, 0.4e9, 1.7e9, 4.6e9, 8.1e9, 12.4e9, 18.7e9, 26.3e9]
RF_HZ = [2.4e9, 8.4e9, 16.4e9, 32.4e9]


def sweeps(if_gains, rf_gains):
    return {"if_sweep": (IF_HZ, list(if_gains)), "rf_sweep": (RF_HZ, list(rf_gains))}


FLAT_IF = [15.0, 15.1, 15.3, 15.8, 16.0, 15.5, 13.5, 11.0]
FLAT_RF = [15.0, 15.5, 15.2, 14.8]


def passed(rows):
    return {row[0]: row[4] for row in rows}


def test_equal_sweeps_agree():
    rows = crosscheck.compare(sweeps(FLAT_IF, FLAT_RF), sweeps(FLAT_IF, FLAT_RF))
    assert all(passed(rows).values())
    assert len(rows) == 6


@pytest.mark.parametrize("index", [1, 2, 4])
def test_gain_just_inside_and_past_the_limit(index):
    name = "gain at IF %.1f GHz, dB" % (IF_HZ[index] / 1e9)
    for sign in (1, -1):
        moved = list(FLAT_IF)
        moved[index] += sign * 0.99 * crosscheck.GAIN_DB
        assert passed(crosscheck.compare(sweeps(moved, FLAT_RF), sweeps(FLAT_IF, FLAT_RF)))[name]
        moved[index] = FLAT_IF[index] + sign * 1.01 * crosscheck.GAIN_DB
        assert not passed(crosscheck.compare(sweeps(moved, FLAT_RF), sweeps(FLAT_IF, FLAT_RF)))[name]


def test_gain_off_by_a_factor_of_two_fails():
    doubled = [gain + 20 * math.log10(2) for gain in FLAT_IF]
    rows = passed(crosscheck.compare(sweeps(doubled, FLAT_RF), sweeps(FLAT_IF, FLAT_RF)))
    assert not rows["gain at IF 0.4 GHz, dB"]


def test_peaking_past_the_limit_fails():
    peaked = list(FLAT_IF)
    peaked[4] += 1.01 * crosscheck.PEAKING_DB
    assert not passed(crosscheck.compare(sweeps(peaked, FLAT_RF), sweeps(FLAT_IF, FLAT_RF)))["IF peaking, dB"]


@pytest.mark.parametrize("low, high", [(10e9, 13.9e9), (13.9e9, 10e9)])
def test_bandwidth_ratio_just_inside_either_order(low, high):
    assert crosscheck.bandwidths_agree(low, high, 50e9)


@pytest.mark.parametrize("low, high", [(10e9, 14.1e9), (14.1e9, 10e9), (10e9, 20e9), (20e9, 10e9)])
def test_bandwidth_ratio_past_the_limit_either_order(low, high):
    assert not crosscheck.bandwidths_agree(low, high, 50e9)


def test_bandwidth_against_a_lower_bound():
    assert crosscheck.bandwidths_agree(None, None, 32e9)
    assert crosscheck.bandwidths_agree(24e9, None, 32e9)
    assert crosscheck.bandwidths_agree(None, 24e9, 32e9)
    assert not crosscheck.bandwidths_agree(None, 20e9, 32e9)
    assert not crosscheck.bandwidths_agree(20e9, None, 32e9)


def test_if_bandwidth_halved_fails():
    # the same shape at half the frequency: every crossing halves
    halved = {"if_sweep": ([value / 2 for value in IF_HZ], FLAT_IF), "rf_sweep": (RF_HZ, FLAT_RF)}
    simulated = sweep.edge(halved["if_sweep"][0], FLAT_IF, 0)
    predicted = sweep.edge(IF_HZ, FLAT_IF, 0)
    assert simulated == pytest.approx(predicted / 2, rel=1e-12)
    assert not crosscheck.bandwidths_agree(simulated, predicted, IF_HZ[-1])


def test_missing_point_fails():
    with pytest.raises(crosscheck.CrossCheckError, match="no point at 8.1 GHz"):
        short = {"if_sweep": (IF_HZ[:4], FLAT_IF[:4]), "rf_sweep": (RF_HZ, FLAT_RF)}
        crosscheck.compare(short, short)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def test_digest_ignores_comments_only(tmp_path):
    first = tmp_path / "a.spice"
    first.write_text("** sch_path: /one/mixer_core.sch\n.subckt x a b\nR1 a b 1k\n.ends\n")
    second = tmp_path / "b.spice"
    second.write_text("** sch_path: /two/mixer_core.sch\n.subckt x a b\nR1 a b 1k\n.ends\n")
    third = tmp_path / "c.spice"
    third.write_text("** sch_path: /one/mixer_core.sch\n.subckt x a b\nR1 a b 2k\n.ends\n")
    assert crosscheck.netlist_digest([first]) == crosscheck.netlist_digest([second])
    assert crosscheck.netlist_digest([first]) != crosscheck.netlist_digest([third])
    with pytest.raises(crosscheck.CrossCheckError, match="cannot read"):
        crosscheck.netlist_digest([tmp_path / "none.spice"])


def record(tmp_path, text):
    path = tmp_path / "record.toml"
    path.write_text(text)
    return path


GOOD = """digest = "abc"
[if_sweep]
if_hz = [1e8, 4e8]
gain_db = [15.0, 15.1]
[rf_sweep]
rf_hz = [2.4e9, 8.4e9]
gain_db = [15.0, 15.5]
"""


def test_record_read(tmp_path):
    sweeps_read = crosscheck.read_record(record(tmp_path, GOOD), "abc")
    assert sweeps_read["if_sweep"] == ([1e8, 4e8], [15.0, 15.1])


@pytest.mark.parametrize("text, message", [
    (GOOD.replace('"abc"', '"abd"'), "record it again"),
    (GOOD.replace("gain_db = [15.0, 15.1]", "gain_db = [15.0]"), "two equal lists"),
    (GOOD.replace("if_hz = [1e8, 4e8]", "if_hz = [4e8, 1e8]"), "must rise"),
    (GOOD.replace("[rf_sweep]", "[rf]"), "[rf_sweep] must hold"),
    (GOOD.replace("gain_db = [15.0, 15.5]", 'gain_db = [15.0, "x"]'), "two equal lists"),
    (GOOD.replace("if_hz = [1e8, 4e8]", "if_hz = [1e8, 4e8"), "record.toml"),
])
def test_bad_record_fails(tmp_path, text, message):
    with pytest.raises(crosscheck.CrossCheckError, match=message.replace("[", r"\[").replace("]", r"\]")):
        crosscheck.read_record(record(tmp_path, text), "abc")


def test_missing_record_fails(tmp_path):
    with pytest.raises(crosscheck.CrossCheckError, match="cannot read"):
        crosscheck.read_record(tmp_path / "none.toml", "abc")


def test_sweep_table_read_and_refused(tmp_path):
    path = tmp_path / "points.csv"
    path.write_text("if_hz,gain_db\n1e8,15.0\n4e8,15.1\n")
    assert crosscheck.read_table(path, "if_hz,gain_db") == [[1e8, 15.0], [4e8, 15.1]]
    with pytest.raises(crosscheck.CrossCheckError, match="must start with"):
        crosscheck.read_table(path, "rf_hz,gain_db")
    path.write_text("if_hz,gain_db\n1e8,15.0\n4e8;15.1\n")
    with pytest.raises(crosscheck.CrossCheckError, match="line 3"):
        crosscheck.read_table(path, "if_hz,gain_db")
    path.write_text("if_hz,gain_db\n1e8,15.0\n")
    with pytest.raises(crosscheck.CrossCheckError, match="fewer than two"):
        crosscheck.read_table(path, "if_hz,gain_db")


# ------------------------------------------------------------------------------
# The recorded tt sweeps against the analysis
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def recorded():
    return crosscheck.read_record(crosscheck.RECORD,
                                  crosscheck.netlist_digest([crosscheck.NETLIST] + crosscheck.BENCHES))


def test_record_is_in_the_cases():
    assert crosscheck.RECORD.startswith(CASES)


def test_tt_sweeps_agree_with_the_analysis(analysed_tt, recorded):
    rows = crosscheck.compare(recorded, crosscheck.predict(analysed_tt[2], recorded))
    assert all(row[4] for row in rows), crosscheck.table(rows)


def test_swapped_sideband_fails(analysed_tt, recorded):
    # the analysis's lower sideband in place of the simulated upper one, below the LO
    core = analysed_tt[2]
    if_hz, gains = recorded["if_sweep"]
    swapped = [db(conversion_gain(core, F_LO - value, value, excite=-1)) if value < F_LO else gain
               for value, gain in zip(if_hz, gains)]
    simulated = {"if_sweep": (if_hz, swapped), "rf_sweep": recorded["rf_sweep"]}
    rows = passed(crosscheck.compare(simulated, crosscheck.predict(core, recorded)))
    assert not rows["gain at IF 1.7 GHz, dB"]
