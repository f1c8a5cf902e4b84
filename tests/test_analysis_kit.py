# ==============================================================================
# test_analysis_kit.py  Corners, npn13G2 card and passives from the kit
# ==============================================================================

import math
import os
import re
import shutil

import pytest

from conftest import CASES, ROOT
from flowquad.analysis import kit
from flowquad import startup
from flowquad.analysis.hbt_op import run_ngspice

HERE   = os.path.join(CASES, "analysis")
LIMITS = os.path.join(ROOT, "signoff", "mixer.limits.toml")
KELVIN = 273.15

# schematic values of the mixer core sizing record at tt: (w, l, value)
STATED_RESISTORS = [("rsil", 4e-6, 16e-6, 30.1, 0.05),
                    ("rppd", 6e-6, 6e-6, 271.0, 0.5),
                    ("rppd", 6e-6, 22.8e-6, 998.0, 0.5)]
STATED_CAPACITORS = [(18e-6, 18e-6, 0.49e-12, 0.005e-12),
                     (57.7e-6, 57.7e-6, 5.0e-12, 0.05e-12)]


@pytest.fixture(scope="module")
def table():
    return kit.corners(LIMITS)


def need_ngspice():
    if not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice on PATH and the ihp-sg13g2 kit under PDK_ROOT are needed")


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def test_corners_from_limits(table):
    assert list(table) == ["tt", "slow_hot", "fast_cold"]
    assert (table["slow_hot"]["vdd"], table["slow_hot"]["temp"]) == (2.97, 125)
    assert (table["fast_cold"]["vdd"], table["fast_cold"]["temp"]) == (3.63, -40)


def test_lib_lines(table):
    assert kit.lib_lines(table["tt"]) == [".lib cornerHBT.lib hbt_typ", ".lib cornerMOShv.lib mos_tt",
                                          ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ"]
    assert kit.lib_lines(table["slow_hot"]) == [".lib cornerHBT.lib hbt_wcs", ".lib cornerMOShv.lib mos_ss",
                                                ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs"]
    assert kit.lib_lines(table["fast_cold"])[:2] == [".lib cornerHBT.lib hbt_bcs", ".lib cornerMOShv.lib mos_ff"]


@pytest.mark.parametrize("case, message", [
    ("nokit.toml",     "kit is 'nokit', not ihp-sg13g2"),
    ("no_temp.toml",   "corner 1 has no temp"),
    ("text_vdd.toml",  "corner 1 has vdd = '3.3'"),
    ("absent.toml",    "no limits file at"),
])
def test_corner_table_fails(case, message):
    with pytest.raises(kit.KitError, match=re.escape(message)):
        kit.corners(os.path.join(HERE, case))


def test_corner_given_twice_fails(tmp_path):
    limits = tmp_path / "twice.toml"
    row = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n'
    limits.write_text('kit = "ihp-sg13g2"\n' + row + row)
    with pytest.raises(kit.KitError, match="corner tt is given twice"):
        kit.corners(str(limits))


def test_unknown_corner_and_section_fail(table):
    with pytest.raises(kit.KitError, match="no corner nokit"):
        kit.corner(LIMITS, "nokit")
    odd = kit.corner(os.path.join(HERE, "nokit_section.toml"), "odd")
    with pytest.raises(kit.KitError, match="cornerHBT.lib has no section hbt_nokit"):
        kit.lib_lines(odd)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no ihp-sg13g2 ngspice models at"):
        kit.ModelCard()


# ------------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------------

def test_expressions():
    names = {"nx": 2.0, "a0": -1.0}
    assert kit.evaluate("'7.13E+00*(4/Nx)**1'", names, "t") == pytest.approx(14.26)
    assert kit.evaluate("{(a0>0)*a0 + 55m}", names, "t") == pytest.approx(0.055)
    assert kit.evaluate("0.9*1.5E-15", names, "t") == pytest.approx(1.35e-15)
    assert kit.spice_number("57.7u", "t") == pytest.approx(57.7e-6)
    assert kit.spice_number("100fF", "t") == pytest.approx(1e-13)


@pytest.mark.parametrize("text, message", [
    ("'2*(nx'",   "cannot read expression"),
    ("4/ny",      "names unknown parameter ny"),
    ("1/(nx-2)",  "cannot be evaluated"),
    ("__import__('os')", "cannot be evaluated"),
])
def test_bad_expression_fails(text, message):
    with pytest.raises(kit.KitError, match=re.escape(message)):
        kit.evaluate(text, {"nx": 2.0}, "t")


def test_garbled_number_fails():
    with pytest.raises(kit.KitError, match="'4,5u' is not a number"):
        kit.spice_number("4,5u", "XRE1 w")


# ------------------------------------------------------------------------------
# npn13G2 card
# ------------------------------------------------------------------------------

def test_emitter_resistance_nx4():
    typical, slow, fast = kit.ModelCard("typ"), kit.ModelCard("wcs"), kit.ModelCard("bcs")
    assert typical.re(4) == pytest.approx(7.13, rel=1e-9)
    assert slow.re(4) == pytest.approx(7.13 * 1.27, rel=1e-9)
    assert fast.re(4) == pytest.approx(7.13 * 0.73, rel=1e-9)
    assert typical.scaling("re") == "7.13E+00*(4/Nx)**1*vbic_re"


@pytest.mark.parametrize("nx", [1, 2, 8])
def test_emitter_resistance_scales_as_4_over_nx(nx):
    card = kit.ModelCard("typ")
    assert card.re(nx) == pytest.approx(card.re(4) * 4 / nx, rel=1e-9)


def test_card_values_nx4_and_nx2():
    card = kit.ModelCard("typ")
    assert card.rbx(4) + card.rbi(4) == pytest.approx(6.93 + 22.0)
    assert card.rbx(2) == pytest.approx(6.93 * 2 ** 0.95)
    assert card.rcx(4) + card.rci(4) == pytest.approx(13.0 + 12.9)
    assert card.tf(4) == pytest.approx(2.08e-13)
    assert card.cje(2) == pytest.approx(8.418e-15 * 0.5 ** 0.975)
    assert card.cjcp(4) == pytest.approx(4.56e-15)
    assert (card.rsub(4), card.csub(4)) == pytest.approx((700.0, 17e-15))
    assert (card.rsub(2), card.csub(2)) == pytest.approx((500.0, 20e-15))


def test_card_temperature_mapping():
    card, hot = kit.ModelCard("wcs"), 125.0
    ratio = (hot + KELVIN) / (27 + KELVIN)
    assert card.re(4, hot) == pytest.approx(7.13 * 1.27 * ratio ** -0.42)
    assert card.rbi(4, hot) == pytest.approx(22.0 * 1.12 * ratio ** 0.90)
    assert card.rci(4, hot) == pytest.approx(12.9 * ratio ** 0.245)
    assert card.tf(4, hot) == pytest.approx(2.08e-13 * 1.11 * (398 / 300) ** 0.7)
    assert card.temperature_factor("cje", hot) == 1.0


def test_card_unknown_parameter_fails():
    with pytest.raises(kit.KitError, match="npn13G2 card has no parameter xyz"):
        kit.ModelCard("typ").scaling("xyz")


# ------------------------------------------------------------------------------
# Resistors and MIM capacitor
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind, width, length, value, step", STATED_RESISTORS)
def test_stated_resistors_at_tt(table, kind, width, length, value, step):
    assert kit.resistor(kind, width, length, table["tt"]) == pytest.approx(value, abs=step)


@pytest.mark.parametrize("width, length, value, step", STATED_CAPACITORS)
def test_stated_capacitors_at_tt(table, width, length, value, step):
    assert kit.cmim(width, length, table["tt"]) == pytest.approx(value, abs=step)


def test_rsil_hand_value_slow_hot(table):
    delta = 125 - 27
    body = 7.98 * 16 / 4.02
    contacts = 2 * 4.5e-6 / 4e-6
    hand = (body + contacts) * (1 + delta * (3100e-6 + delta * 0.3e-6))
    assert kit.resistor("rsil", 4e-6, 16e-6, table["slow_hot"]) == pytest.approx(hand, rel=1e-9)
    assert kit.rsil_tc_ppm() == pytest.approx(3100.0)


def test_unknown_resistor_kind_fails(table):
    with pytest.raises(kit.KitError, match="'rhigh' is not rsil or rppd"):
        kit.resistor("rhigh", 1e-6, 1e-6, table["tt"])


PASSIVE_DECK = """\
Kit passives alone
.lib {res}
.lib {cap}
.temp {temp!r}
I1 0 r1 1u
I2 0 r2 1u
I3 0 r3 1u
I4 0 r4 1u
XR1 r1 0 0 rsil w=4u l=16u m=1 b=0
XR2 r2 0 0 rppd w=6u l=6.0u m=1 b=0
XR3 r3 0 0 rppd w=6u l=22.8u m=1 b=0
XR4 r4 0 0 rppd w=1u l=20u m=1 b=0
V1 c1 0 dc 0 ac 1
XC1 c1 0 cap_cmim w=18u l=18u m=1
V2 c2 0 dc 0 ac 1
XC2 c2 0 cap_cmim w=57.7u l=57.7u m=1
.control
set num_threads=1
op
print v(r1)/1u v(r2)/1u v(r3)/1u v(r4)/1u
ac lin 1 1e6 1e6
let cap1 = imag(i(v1)) / (-2 * pi * 1e6)
let cap2 = imag(i(v2)) / (-2 * pi * 1e6)
print cap1
print cap2
.endc
.end
"""


@pytest.mark.parametrize("name", ["tt", "slow_hot", "fast_cold"])
def test_passives_match_ngspice(tmp_path, table, name):
    need_ngspice()
    corner = table[name]
    libs = dict(line.split(None, 1)[1].split() for line in kit.lib_lines(corner))
    deck = PASSIVE_DECK.format(res="cornerRES.lib " + libs["cornerRES.lib"],
                               cap="cornerCAP.lib " + libs["cornerCAP.lib"], temp=corner["temp"])
    text = open(run_ngspice(deck, str(tmp_path))).read()
    found = dict(re.findall(r"^(\S+) = (\S+)\s*$", text, re.MULTILINE))

    expected = {"v(r1)/1u": kit.resistor("rsil", 4e-6, 16e-6, corner),
                "v(r2)/1u": kit.resistor("rppd", 6e-6, 6e-6, corner),
                "v(r3)/1u": kit.resistor("rppd", 6e-6, 22.8e-6, corner),
                "v(r4)/1u": startup.sense_resistance(corner, corner["temp"]),
                "cap1":     kit.cmim(18e-6, 18e-6, corner),
                "cap2":     kit.cmim(57.7e-6, 57.7e-6, corner)}
    for vector, value in expected.items():
        assert vector in found, "no %s in the ngspice output" % vector
        assert float(found[vector]) == pytest.approx(value, rel=0.01), vector
