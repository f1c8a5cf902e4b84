# ==============================================================================
# test_analysis_stage_sims.py  Stage simulations against hand values
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, need_ngspice_kit
from flowquad.analysis import stage_sims
from flowquad.analysis.stage_sims import (StageSimError, band_edges, check_vce, grid, read_bias,
                                          read_points, shunt_feedback, switching, switching_gain,
                                          transconductor)

HERE     = os.path.join(CASES, "analysis")
RUN_LOG  = os.path.join(HERE, "transconductor_run.txt")
RUN_FREQ = [1e7, 2.4e9]
VT       = 1.380649e-23 * 300.15 / 1.602176634e-19      # 27 C

# Design values of the core
I_TAIL   = 1.45e-3
RE       = 30.1
CE       = 0.49e-12
CB       = 5.0e-12
RE_HBT4  = 7.13                 # npn13G2 model re at Nx = 4, 7.13 * 4 / Nx
RE_HBT2  = 14.26
I_LOAD   = 2.96e-3
RL       = 271.0
RC_LOAD  = 271.0
RF       = 998.0
I_QUAD   = 1.444e-3
LO_PEAK  = 0.30


@pytest.fixture(autouse=True)
def tools():
    need_ngspice_kit()


def half_loop():
    """Series resistance of one side of the transconductor, RE + re + 1/gm."""
    return RE + RE_HBT4 + VT / I_TAIL


def feedback_half(frequency, c_if):
    """ifp per ampere into outp, from nodal analysis of the shunt-feedback half circuit.

    Q7 is an ideal transistor, gm = ic / Vt, behind its own emitter resistance.
    """
    gm = 1 / (VT / (I_LOAD / 2) + RE_HBT2)
    omega = 2 * math.pi * frequency
    nodes = np.array([[1 / RL + 1 / RF, -1 / RF],
                      [gm - 1 / RF, 1 / RC_LOAD + 1 / RF + 1j * omega * c_if]])
    return np.linalg.solve(nodes, [1, 0])[1]


# ------------------------------------------------------------------------------
# Transconductor
# ------------------------------------------------------------------------------

def test_gm_against_hand():
    # 1 GHz is above the model's thermal pole (Rth Cth, about 30 MHz) and far
    # below the device poles, with CB shorted and CE left out. The model's gm
    # is about 15 % below ic / Vt (nf and high injection), so Gm comes out
    # about 5 % under the hand value.
    gm = transconductor([1e9], ce=0.0, cb=math.inf)[0]
    hand = 1 / (2 * half_loop())
    assert gm.real > 0
    assert abs(gm - hand) < 0.10 * hand


def test_gm_cb_at_10_mhz():
    gm = transconductor([1e7], ce=0.0)[0]
    hand = 1 / (2 * half_loop() + 1 / (2j * math.pi * 1e7 * CB))
    assert gm.imag > 0
    assert abs(gm - hand) < 0.03 * abs(hand)


def test_gm_cb_corner():
    freqs = stage_sims.sweep(1e7, 1e10)
    values = transconductor(freqs, ce=0.0)
    gm0 = abs(transconductor([1e9], ce=0.0, cb=math.inf)[0])
    below, above = band_edges(freqs, values, gm0)
    assert above is None
    assert below == pytest.approx(1 / (2 * math.pi * 2 * half_loop() * CB), rel=0.10)


def test_gm_ce_peaking():
    low, high = transconductor([1e9, 1e10], cb=math.inf)
    emitter = RE / (1 + 2j * math.pi * 1e10 * RE * CE)
    hand = half_loop() / abs(emitter + RE_HBT4 + VT / I_TAIL)
    assert abs(high) / abs(low) == pytest.approx(hand, rel=0.05)
    assert np.angle(high) > 0


# ------------------------------------------------------------------------------
# Shunt-feedback load
# ------------------------------------------------------------------------------

def test_zt_against_hand():
    # At 100 MHz, above the thermal pole; the model's lower gm puts Zt about 7 % under the hand value.
    zt = shunt_feedback([1e8], i_quad=I_QUAD)[0]
    hand = feedback_half(1e8, 100e-15)
    assert zt.real < 0
    assert abs(zt - hand) < 0.12 * abs(hand)


def test_zt_sign_without_quad_current():
    assert shunt_feedback([1e8])[0].real < 0


def test_zt_if_pole_against_hand():
    # A 1 pF IF load sets the bandwidth, well above the devices' own capacitances
    freqs = stage_sims.sweep(1e7, 1e11)
    values = shunt_feedback(freqs, c_if=1e-12, i_quad=I_QUAD)
    hand = [feedback_half(frequency, 1e-12) for frequency in freqs]
    _, simulated = band_edges(freqs, values, abs(values[0]))
    _, expected = band_edges(freqs, hand, abs(hand[0]))
    assert simulated == pytest.approx(expected, rel=0.08)


# ------------------------------------------------------------------------------
# Switching quad
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("f_lo, f_rf", [(0.2e9, 0.24e9), (0.24e9, 0.2e9)])
def test_switching_square_against_hand(f_lo, f_rf):
    """Dotted quad with a square LO, s(t) = +-1.

    The quad draws i1 = I + i(t) from c1 and i2 = I - i(t) from c2. With s = +1
    Q3 and Q6 conduct, outp carries i1 and outn carries i2, and with s = -1 Q4
    and Q5 swap them, so the difference drawn from outp and outn is
    2 i(t) s(t). The output is v(outp) - v(outn) = -2 RL i(t) s(t). The square
    wave's fundamental is (4/pi) sin(w_lo t), and i(t) = i_rf sin(w_rf t), so
    the IF term of i(t) s(t) is (2/pi) i_rf cos(w_if t) and
    V_IF = -(4/pi) RL i_rf. The phase reference RF times conjugate LO is i_rf
    for these sine-phased drives, which leaves -(4/pi) RL, either way round of
    f_lo and f_rf. The quad's alpha (beta near 750) is left out.
    """
    gain = switching(f_lo, f_rf, square=True)
    hand = -4 / math.pi * RL
    assert gain.real < 0
    assert abs(gain - hand) < 0.02 * abs(hand)


def test_switching_sine_against_hand():
    # Each pair splits its current by tanh(v_lo / 2 Vt) with v_lo = 2 LO_PEAK sin(w_lo t),
    # whose fundamental b1 replaces 4/pi; V_IF = -RL b1 i_rf.
    angle = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    b1 = 2 * np.mean(np.tanh(LO_PEAK / VT * np.sin(angle)) * np.sin(angle))
    gain = switching(0.2e9, 0.24e9)
    assert abs(gain - (-RL * b1)) < 0.02 * RL * b1


@pytest.mark.parametrize("f_lo, f_rf", [(2.0e9, 2.4e9), (2.4e9, 2.0e9)])
def test_switching_phasors(f_lo, f_rf):
    f_if = abs(f_rf - f_lo)
    time = np.arange(4801) * 10e-9 / 4800
    wave = np.column_stack([time,
                            3e-3 * np.cos(2 * math.pi * f_if * time + 0.4),
                            0.6 * np.sin(2 * math.pi * f_lo * time),
                            2e-5 * np.sin(2 * math.pi * f_rf * time)])
    gain = switching_gain(["time", "vif", "vlo", "vrf"], wave, 1e-20, 5e-9, f_lo, f_rf, f_if)
    assert gain == pytest.approx(3e-3 / 2e-5 * np.exp(0.4j), rel=1e-6)


def test_switching_waveform_without_vector():
    time = np.arange(4801) * 10e-9 / 4800
    wave = np.column_stack([time, time, time])
    with pytest.raises(StageSimError, match="no vector vrf"):
        switching_gain(["time", "vif", "vlo"], wave, 1e-20, 5e-9, 2e9, 2.4e9, 0.4e9)


@pytest.mark.parametrize("f_lo, f_rf, message", [
    (64e6, 63e6,   None),
    (65e6, 64e6,   "share no grid of 64 cycles or fewer"),
    (2e9, 2e9,     "there is no IF"),
    (2e9 + 0.0011, 2.4e9, "must be whole hertz"),
    (2e9 + 0.0009, 2.4e9, None),
])
def test_grid(f_lo, f_rf, message):
    if message is None:
        step, cycles = grid(f_lo, f_rf)
        assert step * np.array(cycles) == pytest.approx([round(f_lo), round(f_rf)], abs=0)
    else:
        with pytest.raises(StageSimError, match=message):
            grid(f_lo, f_rf)


# ------------------------------------------------------------------------------
# Band edges
# ------------------------------------------------------------------------------

def test_band_edges_single_pole():
    freqs = stage_sims.sweep(1e6, 1e11)
    low_pass = 1 / (1 + 1j * freqs / 2e9)
    high_pass = 1j * freqs / 3e8 / (1 + 1j * freqs / 3e8)
    assert band_edges(freqs, low_pass, 1.0) == (None, pytest.approx(2e9, rel=0.01))
    assert band_edges(freqs, high_pass, 1.0) == (pytest.approx(3e8, rel=0.01), None)


@pytest.mark.parametrize("first, last", [(2.0, 1.0), (1.0, 2.0)])
def test_band_edges_largest_at_either_end(first, last):
    freqs = [1e6, 1e7, 1e8]
    below, above = band_edges(freqs, [first, 0.5, last], 1.0)
    crossing = 10 ** (6 + math.log(1 / math.sqrt(2) / 2) / math.log(0.5 / 2))
    if first > last:
        assert below is None and above == pytest.approx(crossing)
    else:
        assert above is None and below == pytest.approx(1e14 / crossing)


@pytest.mark.parametrize("freqs, values, reference, message", [
    ([1e6, 1e7], [0.70, 0.60], 1.0,  "is not above the 3 dB level"),
    ([1e6],      [1.0],        1.0,  "two or more frequencies"),
    ([1e6, 1e7], [1.0],        1.0,  "two or more frequencies"),
    ([1e6, 1e7], [1.0, 0.5],   0.0,  "reference must be"),
])
def test_band_edges_fail(freqs, values, reference, message):
    with pytest.raises(StageSimError, match=message):
        band_edges(freqs, values, reference)


def test_band_edges_level_just_past():
    assert band_edges([1e6, 1e7], [1.0, 0.7072], 1.0) == (None, None)
    assert band_edges([1e6, 1e7], [1.0, 0.7071], 1.0)[1] == pytest.approx(1e7, rel=1e-3)


def test_band_edges_need_rising_frequencies():
    with pytest.raises(StageSimError, match="rising order"):
        band_edges([1e7, 1e6], [1.0, 0.5], 1.0)


# ------------------------------------------------------------------------------
# Log reading
# ------------------------------------------------------------------------------

def run_log():
    with open(RUN_LOG) as handle:
        return handle.read()


def test_saved_run_log():
    values = read_points(run_log(), RUN_FREQ)
    assert values == pytest.approx([1.22323e-05 + 0.000314017j, 0.00840453 + 0.00179175j])
    assert read_bias(run_log(), "vce_q1") == 0.809999


def test_saved_garbled_log():
    with open(os.path.join(HERE, "garbled_point.txt")) as handle:
        text = handle.read()
    with pytest.raises(StageSimError, match="line 45: garbled point line 'point 1 2.4E"):
        read_points(text, RUN_FREQ)


@pytest.mark.parametrize("old, new, message", [
    ("point 1 2.4E+09 0.00840453 0.00179175\n", "",                     "holds 1 of the 2 points"),
    ("point 1 2.4E+09", "point 2 2.4E+09",                              "point 2 where point 1 was due"),
    ("point 1 2.4E+09 0.00840453", "point 1 2.4E+09 nan",               "'nan' is not a number"),
    ("point 1 2.4E+09 0.00840453", "point 1 2.4E+09 0.0084x453",        "'0.0084x453' is not a number"),
    ("point 1 2.4E+09", "point 1 2.400025E+09",                         "point at .* Hz where 2.4e\\+09 Hz was requested"),
    ("Note: Simulation", "point 2 2.4E+09 0 0\nNote: Simulation",       "more points than the 2"),
])
def test_log_faults(old, new, message):
    text = run_log()
    assert old in text
    with pytest.raises(StageSimError, match=message):
        read_points(text.replace(old, new), RUN_FREQ)


def test_frequency_just_inside_match():
    text = run_log().replace("point 1 2.4E+09", "point 1 2.400023E+09")
    assert len(read_points(text, RUN_FREQ)) == 2


@pytest.mark.parametrize("old, new, message", [
    ("bias vce_q1 0.809999", "bias vce_q1",           "garbled bias line"),
    ("bias vce_q1 0.809999", "bias vce_q2 0.809999",  "no bias line for vce_q1"),
])
def test_bias_faults(old, new, message):
    with pytest.raises(StageSimError, match=message):
        read_bias(run_log().replace(old, new), "vce_q1")


@pytest.mark.parametrize("reached, passes", [
    (0.81099, True), (0.80901, True), (0.81101, False), (0.80899, False),
])
def test_vce_limit(reached, passes):
    if passes:
        check_vce(reached, 0.81)
    else:
        with pytest.raises(StageSimError, match="Q1 VCE settled at"):
            check_vce(reached, 0.81)


# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("run", [
    lambda: transconductor([1e9]),
    lambda: shunt_feedback([1e9]),
    lambda: switching(),
])
def test_ngspice_missing(monkeypatch, run):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(StageSimError, match="ngspice is not on PATH"):
        run()


def test_kit_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(StageSimError, match="PDK_ROOT must hold the kit"):
        transconductor([1e9])


def test_ngspice_error_is_caught():
    with pytest.raises(StageSimError, match="ngspice log line \\d+: Error"):
        stage_sims.run_ngspice("* broken\nQ1 c b e nomodel\nV1 c 0 1\n.control\nop\n.endc\n.end\n")


@pytest.mark.parametrize("freqs, message", [
    ([],              "the frequency list is empty"),
    ([1e9, -2e9],     "above 0 Hz; -2e\\+09 is not"),
    ([0.0],           "above 0 Hz; 0 is not"),
    ([float("nan")],  "above 0 Hz; nan is not"),
    (["ten"],         "frequencies must be numbers"),
])
@pytest.mark.parametrize("stage", [transconductor, shunt_feedback])
def test_bad_frequencies(stage, freqs, message):
    with pytest.raises(StageSimError, match=message):
        stage(freqs)


@pytest.mark.parametrize("arguments, message", [
    (dict(hbt_lib="hbt_xyz"), "hbt_lib 'hbt_xyz' is not one of"),
    (dict(nx=0),              "nx must be a whole number"),
    (dict(i_tail=-1e-3),      "i_tail must be a finite number above 0"),
])
def test_bad_arguments(arguments, message):
    with pytest.raises(StageSimError, match=message):
        transconductor([1e9], **arguments)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "flowquad.analysis.stage_sims", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_zt():
    result = command("shunt_feedback")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["zt_at_1e+07_hz", "zt_at_4e+08_hz", "zt_at_4e+09_hz", "zt_peak", "zt_3db"]


def test_command_fails_clearly():
    result = command("switching", "--f-lo", "2e9", "--f-rf", "2e9")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "there is no IF" in result.stderr
