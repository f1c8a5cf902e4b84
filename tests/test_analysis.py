# ==============================================================================
# test_analysis.py  Conversion matrix against the closed forms and ngspice
# ==============================================================================

import json
import math
from dataclasses import replace

import numpy as np
import pytest

from flowquad.analysis import closed, matrix, report, stage_sims
from flowquad.analysis.matrix import LSB, USB, AnalysisError

W = 2 * math.pi

# closed form against the matrix, relative complex error
TOLERANCE = {
    "switching":      1e-3,   # first-order expansion in the mixing frequencies, RF to 30 GHz
    "transconductor": 1e-6,   # same equations, no approximation
    "feedback":       1e-2,   # re folded into gm and C_be, IF to 10 GHz
    "product":        1e-2,   # Gm x switching x Zt against the whole network, IF to 10 GHz
    "limit":          1e-6,   # low-frequency limits
}
FULL_GAIN_DB = 0.5            # product against the whole network with every element, IF to 4 GHz
SECOND_SIM   = 0.10           # matrix against ngspice of one stage


def within(value, reference, tolerance):
    """Relative complex error of value against reference is within tolerance."""
    return abs(value - reference) <= tolerance * abs(reference)


@pytest.fixture(scope="module")
def analysed(analysed_tt):
    return analysed_tt


@pytest.fixture(scope="module")
def core(analysed):
    return analysed[2]


@pytest.fixture(scope="module")
def point(analysed):
    return analysed[0]


def simplified(core):
    """The network with the elements that the closed forms leave out taken away."""
    return replace(core, transconductor=replace(core.transconductor, cbc=0.0, ccs=0.0),
                   quad=replace(core.quad, rsub=0.0, csub=0.0),
                   feedback=replace(core.feedback, rb=0.0, cbc=0.0, rsub=0.0, csub=0.0), r_lo=0.0)


# ------------------------------------------------------------------------------
# The comparison itself
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(TOLERANCE))
def test_just_inside_passes_just_past_fails(name):
    tolerance = TOLERANCE[name]
    reference = 100 * np.exp(0.3j)
    assert within(reference * (1 + 0.99 * tolerance), reference, tolerance)
    assert not within(reference * (1 + 1.01 * tolerance), reference, tolerance)
    assert not within(reference * np.exp(1.01j * tolerance), reference, tolerance * 0.5)


# ------------------------------------------------------------------------------
# Switching pair
# ------------------------------------------------------------------------------

def test_square_wave_coefficients():
    device = matrix.square_wave(2.0, 0.0)
    assert device[0] == pytest.approx(1.0)
    assert device[1] == pytest.approx(2 / math.pi)
    assert device[2] == pytest.approx(0.0, abs=1e-15)
    other = matrix.square_wave(2.0, 0.0, shift=True)
    assert other[1] == pytest.approx(-2 / math.pi)
    assert other[0] == pytest.approx(1.0)


def test_switching_low_frequency_limit(core):
    device = replace(core.quad, csub=0.0)
    numeric = matrix.pair_gain(device, core.rl, W * 1e3, W * 1e4)
    values = closed.switching_values(device, core.rl)
    assert within(numeric, -closed.real(closed.switching_forms()["k0"], values) * core.rl, TOLERANCE["limit"])


def test_switching_ideal_pair_is_two_over_pi():
    """With no emitter resistance the truncated matrix gives the square wave's
    fundamental exactly: v_out = -(2/pi) RL i_s for one pair."""
    device = matrix.Switch(g_on=0.05, c_on=0.0, c_off=0.0, rb=0.0, re=0.0, ccs=0.0, rsub=0.0)
    assert within(matrix.pair_gain(device, 100.0, W * 1e3, W * 1e4), -2 / math.pi * 100.0, 1e-6)


@pytest.mark.parametrize("f_if, f_rf", [(0.4e9, 2.4e9), (4e9, 6e9), (10e9, 12e9), (2e9, 30e9)])
def test_switching_gain_against_matrix(core, f_if, f_rf):
    device = replace(core.quad, csub=0.0)
    numeric = matrix.pair_gain(device, core.rl, W * f_if, W * (f_rf - f_if))
    assert within(closed.switching_gain(device, core.rl, f_if, f_rf), numeric, TOLERANCE["switching"])


def test_rf_delay_pole(core):
    """At the RF pole, with the other poles far away, the pair gain is 3 dB down.
    The junction charge is made 50 times larger to bring the pole to 7 GHz; the
    closed form is first order, and the second-order terms move the gain at the
    pole by about 5 %, so 8 % is allowed (a pole off by 2 gives 37 % or 26 %)."""
    device = replace(core.quad, ccs=0.0, csub=0.0, c_on=core.quad.c_on * 50, c_off=core.quad.c_off * 50)
    forms = closed.evaluate(replace(core, quad=device), 2.4e9, 0.4e9)
    low = matrix.pair_gain(device, core.rl, W * 1e6, W * 1e7)
    edge = matrix.pair_gain(device, core.rl, W * 1e6, W * (forms["pole_rf_hz"] - 1e6))
    assert abs(edge / low) == pytest.approx(1 / math.sqrt(2), rel=0.08)


def test_factor_two_in_fourier_coefficient_is_caught(core, monkeypatch):
    honest = matrix.square_wave

    def doubled(on, off, shift=False):
        coefficients = honest(on, off, shift)
        return {n: value * (2 if abs(n) == 1 else 1) for n, value in coefficients.items()}

    device = replace(core.quad, csub=0.0)
    monkeypatch.setattr(matrix, "square_wave", doubled)
    numeric = matrix.pair_gain(device, core.rl, W * 0.4e9, W * 2e9)
    assert not within(closed.switching_gain(device, core.rl, 0.4e9, 2.4e9), numeric, TOLERANCE["switching"])


def test_factor_two_in_capacitance_coefficient_is_caught(core, monkeypatch):
    honest = matrix.square_wave
    device = replace(core.quad, csub=0.0, c_on=core.quad.c_on * 50, c_off=core.quad.c_off * 50)

    def doubled(on, off, shift=False):
        coefficients = honest(on, off, shift)
        if on == device.c_on:
            return {n: value * (2 if abs(n) == 1 else 1) for n, value in coefficients.items()}
        return coefficients

    monkeypatch.setattr(matrix, "square_wave", doubled)
    numeric = matrix.pair_gain(device, core.rl, W * 4e9, W * 8e9)
    assert not within(closed.switching_gain(device, core.rl, 4e9, 12e9), numeric, TOLERANCE["switching"])


# ------------------------------------------------------------------------------
# Transconductor
# ------------------------------------------------------------------------------

def test_device_capacitances_take_the_overlap(analysed):
    """C_be of the amplifier and of a conducting switch is the junction's own
    plus the model card's base-emitter overlap; an off switch holds the
    zero-bias depletion plus the same overlap. The capacitances are some
    femtofarads, under approx's default absolute tolerance, so it is set to 0."""
    from flowquad.analysis.kit import ModelCard

    point, on, _ = analysed
    device = point.transconductor
    overlap = ModelCard("typ").parameter("cbeo", device.nx)
    assert overlap > 0.02 * device.cbe
    assert device.cbeo == pytest.approx(overlap, rel=1e-9, abs=0)
    assert report.amplifier(device).cbe == pytest.approx(device.cbe + overlap, rel=1e-9, abs=0)
    assert report.amplifier(device).cbc == pytest.approx(device.cbc + device.cbep + device.cbco, rel=1e-9, abs=0)

    rest = point.quad
    assert report.switch(on, rest).c_on == pytest.approx(on.cbe + on.cbeo, rel=1e-9, abs=0)
    assert report.switch(on, rest).c_off == pytest.approx(rest.cje0 + rest.cbeo, rel=1e-9, abs=0)


@pytest.mark.parametrize("frequency", [1e6, 0.4e9, 2.4e9, 10e9, 30e9])
def test_transconductance_against_matrix(core, frequency):
    assert within(closed.transconductance(core, frequency), matrix.transconductance(core, W * frequency),
                  TOLERANCE["transconductor"])


def test_transconductance_mid_band_limit(core):
    unblocked = replace(core, ce=0.0, cb=1e6)
    gm0 = closed.evaluate(core, 2.4e9, 0.4e9)["gm0"]
    assert within(matrix.transconductance(unblocked, W * 1e3), gm0, TOLERANCE["limit"])
    device = core.transconductor
    assert gm0 == pytest.approx(device.gm / (2 * (1 + device.gm * (device.re + core.re))))


def test_transconductance_poles_and_corner(core):
    """The poles, zero and corner are taken without the tail capacitance."""
    core = replace(core, c_tail=0.0)
    forms = closed.evaluate(core, 2.4e9, 0.4e9)
    plain = replace(core, ce=0.0, cb=1.0)
    edge = matrix.transconductance(plain, W * forms["pole_gm_plain_hz"])
    assert abs(edge) / forms["gm0"] == pytest.approx(1 / math.sqrt(2), rel=1e-6)

    blocked = replace(core, ce=0.0, transconductor=replace(core.transconductor, cbe=0.0))
    corner = matrix.transconductance(blocked, W * forms["corner_block_hz"])
    assert abs(corner) / forms["gm0"] == pytest.approx(1 / math.sqrt(2), rel=1e-6)

    peaked = replace(core, cb=1.0)
    for frequency in (1e9, 10e9, 50e9):
        s = 1j * frequency / forms["zero_gm_peak_hz"]
        poles = [1 + 1j * frequency / pole for pole in forms["poles_gm_peak_hz"]]
        expected = forms["gm0"] * (1 + s) / (poles[0] * poles[1])
        assert within(matrix.transconductance(peaked, W * frequency), expected, TOLERANCE["transconductor"])


def test_simple_formula_is_optimistic(core):
    """The simple form leaves out re, the loading of RF and the finite loop gain."""
    forms = closed.evaluate(core, 2.4e9, 0.4e9)
    assert report.db(forms["simple_gain"]) - report.db(forms["gain"]) > 3


# ------------------------------------------------------------------------------
# Shunt-feedback load
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [1e6, 0.4e9, 4e9, 10e9])
def test_transimpedance_against_matrix(core, frequency):
    reduced = simplified(core)
    assert within(closed.transimpedance(reduced, frequency),
                  matrix.transimpedance(reduced, W * frequency, quad_load=True), TOLERANCE["feedback"])


def test_transimpedance_low_frequency_limit(core):
    reduced = simplified(core)
    zt0 = closed.evaluate(reduced, 2.4e9, 0.4e9)["zt0"]
    assert within(matrix.transimpedance(reduced, W * 1e3, quad_load=True), zt0, 1e-5)
    assert zt0 < 0


def test_natural_frequency_and_damping(core):
    """At w_n a two-pole response is H0 / (2 j zeta)."""
    reduced = simplified(core)
    forms = closed.evaluate(reduced, 2.4e9, 0.4e9)
    at_natural = matrix.transimpedance(reduced, W * forms["natural_hz"], quad_load=True)
    assert within(at_natural, forms["zt0"] / (2j * forms["damping"]), 3 * TOLERANCE["feedback"])


def test_loaded_transimpedance_below_rf(core):
    """RL shunts the input and the loop gain is finite, so |Zt| stays below RF."""
    forms = closed.evaluate(core, 2.4e9, 0.4e9)
    loop = forms["loop_gain"]
    assert 0 < abs(forms["zt0"]) < core.rf * loop / (1 + loop) * 1.01


# ------------------------------------------------------------------------------
# Whole core
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("f_if, f_rf", [(0.01e9, 2.01e9), (0.4e9, 2.4e9), (4e9, 6e9), (2e9, 8e9), (10e9, 12e9)])
def test_product_against_matrix(core, f_if, f_rf):
    reduced = simplified(core)
    assert within(closed.evaluate(reduced, f_rf, f_if)["gain"], matrix.conversion_gain(reduced, f_rf, f_if),
                  TOLERANCE["product"])


@pytest.mark.parametrize("f_if, f_rf", [(0.4e9, 2.4e9), (2e9, 8e9), (4e9, 6e9)])
def test_product_against_full_matrix(core, f_if, f_rf):
    full = report.db(matrix.conversion_gain(core, f_rf, f_if))
    assert report.db(closed.evaluate(core, f_rf, f_if)["gain"]) == pytest.approx(full, abs=FULL_GAIN_DB)


def test_swapped_sideband_is_caught(core):
    """The LO at 6 GHz and the IF at 2 GHz: the wanted RF is 8 GHz (upper),
    the image 4 GHz (lower). Driving the image instead must not pass."""
    reduced = simplified(core)
    expected = closed.evaluate(reduced, 8e9, 2e9)["gain"]
    assert within(matrix.conversion_gain(reduced, 8e9, 2e9, excite=USB), expected, TOLERANCE["product"])
    assert not within(matrix.conversion_gain(reduced, 4e9, 2e9, excite=LSB), expected, TOLERANCE["product"])


def test_switching_sign_and_factor(core):
    """Per ampere of RF current in each pair the dotted quad gives (4/pi) K0 Zt
    at the IF outputs, delayed by the RF switching pole."""
    reduced = simplified(core)
    forms = closed.evaluate(reduced, 2.01e9, 0.01e9)
    numeric = matrix.conversion_gain(reduced, 2.01e9, 0.01e9, ideal_transconductor=True)
    delay = 1 + 1j * 2.01e9 / forms["pole_rf_hz"]
    assert within(numeric, -2 * forms["k0"] * forms["zt0"] / delay, 1e-3)


def test_halved_feedback_resistor_lowers_gain(core):
    values = report.figures(core)
    assert -7 < values["halved_rf_db"] < -3


# ------------------------------------------------------------------------------
# Second simulation of each stage with the kit's npn13G2
# ------------------------------------------------------------------------------

def test_transconductance_against_ngspice(core, point):
    simulated = stage_sims.transconductor([2.4e9], nx=int(point.transconductor.nx), i_tail=point.transconductor.ic
                                          + point.transconductor.ib, vce=point.transconductor.vce, re=core.re,
                                          ce=core.ce, cb=core.cb)[0]
    assert within(matrix.transconductance(core, W * 2.4e9), simulated, SECOND_SIM)


def test_transimpedance_against_ngspice(core, point):
    simulated = stage_sims.shunt_feedback([0.4e9], nx=int(point.feedback.nx), i_tail=2 * (point.feedback.ic
                                          + point.feedback.ib), rl=core.rl, rc_load=core.rc, rf=core.rf,
                                          c_if=core.c_if, i_quad=point.quad.ic * 2)[0]
    assert within(matrix.transimpedance(core, W * 0.4e9, quad_load=True), simulated, SECOND_SIM)


def test_switching_against_ngspice(core, point):
    """Square LO at 2.0 GHz, RF 2.4 GHz, RL load only: the dotted quad gives
    twice one pair's gain."""
    simulated = stage_sims.switching(f_lo=2e9, f_rf=2.4e9, nx=int(point.quad.nx), i_tail=2 * point.quad.ic,
                                     rl=core.rl, square=True)
    numeric = 2 * matrix.pair_gain(core.quad, core.rl, W * 0.4e9, W * 2e9)
    assert abs(numeric) == pytest.approx(abs(simulated), rel=SECOND_SIM)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_point_fails(tmp_path, capsys):
    assert report.main(["--point", str(tmp_path / "none.json")]) == 2
    assert "none.json" in capsys.readouterr().err


def test_garbled_point_fails(tmp_path, capsys):
    path = tmp_path / "point.json"
    path.write_text("{\"corner\": \"tt\", \"re\": \"thirty\"}")
    assert report.main(["--point", str(path)]) == 2
    assert "point.json" in capsys.readouterr().err


def test_point_missing_a_field_fails(tmp_path, capsys, point):
    path = tmp_path / "point.json"
    point.write(str(path))
    data = json.loads(path.read_text())
    del data["quad"]
    path.write_text(json.dumps(data))
    assert report.main(["--point", str(path)]) == 2
    assert "quad" in capsys.readouterr().err


def test_negative_element_fails(core):
    with pytest.raises(AnalysisError, match="rl"):
        matrix.conversion_gain(replace(core, rl=-1.0), 2.4e9, 0.4e9)


@pytest.mark.parametrize("f_rf, f_if", [(2.4e9, 0.0), (-1.0, 0.4e9), (0.3e9, 0.4e9)])
def test_bad_frequencies_fail(core, f_rf, f_if):
    with pytest.raises(AnalysisError):
        matrix.conversion_gain(core, f_rf, f_if)


def test_closed_form_without_a_value_fails():
    with pytest.raises(AnalysisError, match="g_m"):
        closed.number(closed.transconductor_forms()["gm0"], {})


# ------------------------------------------------------------------------------
# Figures of the report
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gains", [[15.0, 16.5, 14.5, 10.0], [15.0, 14.5, 16.5, 10.0]])
def test_peaking_is_the_greatest_rise(gains):
    frequencies = np.array([1e7, 1e8, 1e9, 1e10])
    values = report.if_figures(frequencies, np.array(gains), 15.0)
    assert values["if_peaking_db"] == pytest.approx(1.5)
    assert values["if_peak_hz"] == frequencies[gains.index(16.5)]
    assert values["if_bw_hz"] is not None


def test_no_peaking_is_zero():
    values = report.if_figures(np.array([1e7, 1e8]), np.array([15.0, 11.0]), 15.0)
    assert values["if_peaking_db"] == 0.0
