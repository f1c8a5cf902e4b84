# ==============================================================================
# test_sweep.py  Bandwidth, peaking and compression of stepped runs
# ==============================================================================

import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, fails
from flowquad import sweep

STEP   = 2.5e-12
LENGTH = 13e-9
WINDOW = ("3e-9", "13e-9")
F_LO   = 2e9


# ------------------------------------------------------------------------------
# Appended runs as wrdata writes them
# ------------------------------------------------------------------------------

def block(f_lo, tones, lo=None, length=LENGTH, drop=()):
    """One run: tones are (f_rf, rf amplitude, if amplitude); the IF is f_rf - f_lo."""
    time = STEP * np.arange(round(length / STEP) + 1)
    vrf = sum(a_rf * np.sin(2 * np.pi * f_rf * time + 0.3) for f_rf, a_rf, _ in tones)
    vif = sum(a_if * np.sin(2 * np.pi * (f_rf - f_lo) * time - 1.1) for f_rf, _, a_if in tones)
    columns = {"vif": vif, "vrf": vrf}
    if lo is not None:
        columns["vlo"] = lo * np.sin(2 * np.pi * f_lo * time)
    columns["flo"] = 0 * time + f_lo
    for index, (f_rf, _, _) in enumerate(tones, start=1):
        columns["frf%d" % index] = 0 * time + f_rf
    for name in drop:
        del columns[name]
    lines = ["".join("%-18s" % name for name in ["time", *columns])]
    lines += ["".join("% .10e " % value for value in row) for row in np.column_stack([time, *columns.values()])]
    return lines


def write(tmp_path, blocks, name="runs.txt"):
    path = tmp_path / name
    path.write_text("\n".join(line for lines in blocks for line in lines) + "\n")
    return path


def run(bench, path, *options, window=WINDOW):
    command = [sys.executable, "-m", "flowquad.sweep", bench, str(path), "--window", *window, *options]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def if_runs(gains_db, intermediates, per_run=3, amplitude=1e-3):
    """IF points spread over runs, each run's IFs apart modulo the LO."""
    tones = [(F_LO + f_if, amplitude, amplitude * 10 ** (gain / 20)) for f_if, gain in zip(intermediates, gains_db)]
    return [block(F_LO, tones[start:start + per_run]) for start in range(0, len(tones), per_run)]


# Nine IFs, three to a run, no two of a run equal or opposite modulo 2 GHz
IFS = [0.1e9, 0.4e9, 0.7e9, 1.2e9, 2.3e9, 4.6e9, 8.1e9, 12.4e9, 18.7e9]


# ------------------------------------------------------------------------------
# Crossing, peaking and the 1-dB step
# ------------------------------------------------------------------------------

def test_crossing_just_below_and_above_the_level():
    frequencies = [1e9, 2e9, 4e9]
    assert sweep.crossing(frequencies, [0.0, -1.0, -2.99], -3.0) is None
    edge = sweep.crossing(frequencies, [0.0, -1.0, -3.01], -3.0)
    assert 3.9e9 < edge < 4e9
    assert edge == pytest.approx(math.exp(math.log(2e9) + (2 / 2.01) * math.log(2)), rel=1e-12)


def test_crossing_takes_the_first_fall():
    frequencies = [1e9, 2e9, 4e9, 8e9]
    assert sweep.crossing(frequencies, [0.0, -4.0, -1.0, -5.0], -3.0) == pytest.approx(
        math.exp(math.log(1e9) + 0.75 * math.log(2)), rel=1e-12)


def test_peaking_picks_the_larger_maximum_either_order():
    assert sweep.peaking([0.0, 1.2, 0.3, 0.8], 0.0) == (pytest.approx(1.2, abs=0), 1)
    assert sweep.peaking([0.0, 0.8, 0.3, 1.2], 0.0) == (pytest.approx(1.2, abs=0), 3)


def test_peaking_of_a_falling_response_is_zero():
    assert sweep.peaking([0.0, -0.5, -2.0], 0.0)[0] == 0.0


def test_compression_point_just_past_and_short_of_one_db():
    powers = [-40.0, -20.0, -19.0]
    assert sweep.compression_point(powers, [10.0, 9.5, 9.01]) is None
    point = sweep.compression_point(powers, [10.0, 9.5, 8.99])
    assert point == pytest.approx(-20.0 + 0.5 / 0.51, rel=1e-12)


def test_compression_point_takes_the_first_fall():
    assert sweep.compression_point([-40.0, -20.0, -19.0, -18.0], [10.0, 8.0, 9.5, 7.0]) == pytest.approx(
        -40.0 + 20.0 * 1.0 / 2.0, rel=1e-12)


def test_compression_steps_must_rise():
    with pytest.raises(sweep.SweepError, match="must rise"):
        sweep.compression_point([-40.0, -20.0, -20.0], [10.0, 9.5, 8.0])
    with pytest.raises(sweep.SweepError, match="at least two"):
        sweep.compression_point([-40.0], [10.0])


def test_input_power_by_hand():
    # 0.1 V RMS differential into 100 ohm is 0.1 mW
    assert sweep.power_dbm(0.1 * math.sqrt(2)) == pytest.approx(-10.0, abs=1e-12)
    assert sweep.power_dbm(2 * 0.1 * math.sqrt(2)) == pytest.approx(-10.0 + 20 * math.log10(2), abs=1e-12)


# ------------------------------------------------------------------------------
# IF sweep
# ------------------------------------------------------------------------------

def test_if_sweep_figures(tmp_path):
    gains = [0.0, 0.1, 0.3, 0.6, 1.0, 1.5, 0.9, -2.0, -4.0]
    values = figures(run("if", write(tmp_path, if_runs(gains, IFS)), "--reference", "1e8"))
    expected = math.exp(math.log(12.4e9) + (1 / 2) * math.log(18.7e9 / 12.4e9))
    assert values["bw_ghz"] == pytest.approx(expected / 1e9, rel=1e-4)
    assert values["peaking_db"] == pytest.approx(1.5, abs=1e-4)
    assert values["peak_ghz"] == pytest.approx(4.6, abs=1e-9)


def test_if_sweep_figures_with_an_offset_gain(tmp_path):
    gains = [15.0 + value for value in (0.0, 0.1, 0.3, 0.6, 1.0, 1.5, 0.9, -2.0, -4.0)]
    values = figures(run("if", write(tmp_path, if_runs(gains, IFS)), "--reference", "1e8"))
    assert values["peaking_db"] == pytest.approx(1.5, abs=1e-4)


def test_if_sweep_without_fall_is_a_lower_bound(tmp_path):
    gains = [0.0, 0.1, 0.3, 0.6, 1.0, 1.5, 0.9, -2.0, -2.99]
    result = run("if", write(tmp_path, if_runs(gains, IFS)), "--reference", "1e8")
    assert figures(result)["bw_ghz"] == pytest.approx(18.7, abs=1e-9)
    assert "a lower bound" in result.stdout


def test_if_sweep_rising_at_its_top_says_so(tmp_path):
    gains = [0.0, 0.1, 0.3, 0.6, 1.0, 1.5, 1.6, 1.7, 1.8]
    result = run("if", write(tmp_path, if_runs(gains, IFS)), "--reference", "1e8")
    assert figures(result)["peaking_db"] == pytest.approx(1.8, abs=1e-4)
    assert "peaking_db is a lower bound" in result.stdout


def test_if_sweep_table(tmp_path):
    gains = [0.0, 0.1, 0.3, 0.6, 1.0, 1.5, 0.9, -2.0, -4.0]
    table = tmp_path / "points.csv"
    figures(run("if", write(tmp_path, if_runs(gains, IFS)), "--reference", "1e8", "--table", str(table)))
    rows = table.read_text().splitlines()
    assert rows[0] == "if_hz,gain_db"
    assert len(rows) == 10
    assert [float(value) for value in rows[5].split(",")] == pytest.approx([2.3e9, 1.0], abs=1e-4)


def test_if_sweep_tones_on_each_others_products_fail(tmp_path):
    # 0.4 GHz and 1.6 GHz are opposite modulo 2 GHz: 3.6 GHz mixes with 2 f_LO to 0.4 GHz
    tones = [(2.1e9, 1e-3, 1e-3), (2.4e9, 1e-3, 1e-3), (3.6e9, 1e-3, 1e-3)]
    fails(run("if", write(tmp_path, [block(F_LO, tones)]), "--reference", "1e8"), "each other's products")
    tones = [(2.1e9, 1e-3, 1e-3), (2.4e9, 1e-3, 1e-3), (4.4e9, 1e-3, 1e-3)]
    fails(run("if", write(tmp_path, [block(F_LO, tones)]), "--reference", "1e8"), "each other's products")


def test_if_sweep_tone_on_half_the_lo_fails(tmp_path):
    tones = [(2.1e9, 1e-3, 1e-3), (5e9, 1e-3, 1e-3)]
    fails(run("if", write(tmp_path, [block(F_LO, tones)]), "--reference", "1e8"), "half the LO")


def test_if_sweep_tone_not_driven_fails(tmp_path):
    tones = [(2.1e9, 1e-3, 1e-3), (2.4e9, 1e-3, 1e-3), (2.7e9, 1e-5, 1e-5)]
    fails(run("if", write(tmp_path, [block(F_LO, tones)]), "--reference", "1e8"), "is the tone driven")


def test_if_sweep_point_twice_fails(tmp_path):
    first = block(F_LO, [(2.1e9, 1e-3, 1e-3), (2.4e9, 1e-3, 1e-3)])
    second = block(F_LO, [(2.4e9, 1e-3, 1e-3), (2.7e9, 1e-3, 1e-3)])
    fails(run("if", write(tmp_path, [first, second]), "--reference", "1e8"), "0.4 GHz twice")


def test_if_sweep_moving_lo_fails(tmp_path):
    first = block(F_LO, [(2.1e9, 1e-3, 1e-3)])
    second = block(2.4e9, [(2.8e9, 1e-3, 1e-3)])
    fails(run("if", write(tmp_path, [first, second]), "--reference", "1e8"), "LO must stay fixed")


def test_if_sweep_reference_missing_or_not_lowest_fails(tmp_path):
    path = write(tmp_path, if_runs([0.0] * 9, IFS))
    fails(run("if", path, "--reference", "3e8"), "no point at the reference IF of 0.3 GHz")
    fails(run("if", path, "--reference", "4e8"), "must be the lowest point")
    fails(run("if", path), "needs --reference")


def test_if_sweep_rf_below_the_lo_fails(tmp_path):
    tones = [(1.6e9, 1e-3, 1e-3)]
    fails(run("if", write(tmp_path, [block(F_LO, tones)]), "--reference", "4e8"), "is not above the LO")


def test_if_sweep_missing_column_fails(tmp_path):
    tones = [(2.1e9, 1e-3, 1e-3)]
    fails(run("if", write(tmp_path, [block(F_LO, tones, drop=("flo",))]), "--reference", "1e8"), "no column flo")
    fails(run("if", write(tmp_path, [block(F_LO, tones, drop=("frf1",))]), "--reference", "1e8"),
          "no RF tone column")
    fails(run("if", write(tmp_path, [block(F_LO, tones, drop=("vif",))]), "--reference", "1e8"), "no column vif")


def test_if_sweep_missing_garbled_or_short_file_fails(tmp_path):
    fails(run("if", tmp_path / "none.txt", "--reference", "1e8"), "cannot read waveform")
    lines = block(F_LO, [(2.1e9, 1e-3, 1e-3)])
    lines[40] = lines[40].replace("e", "x", 1)
    fails(run("if", write(tmp_path, [lines]), "--reference", "1e8"), "is not a number")
    lines = block(F_LO, [(2.1e9, 1e-3, 1e-3)])
    fails(run("if", write(tmp_path, [lines[:-1000]]), "--reference", "1e8"), "outside the waveform")
    lines = block(F_LO, [(2.1e9, 1e-3, 1e-3)])
    fails(run("if", write(tmp_path, [lines[1:]]), "--reference", "1e8"), "must name the vectors")
    fails(run("if", write(tmp_path, [[]], name="empty.txt"), "--reference", "1e8"), "is empty")


def test_if_sweep_window_not_coherent_fails(tmp_path):
    path = write(tmp_path, if_runs([0.0] * 9, IFS))
    fails(run("if", path, "--reference", "1e8", window=("3e-9", "12.5e-9")), "not a whole number")


# ------------------------------------------------------------------------------
# RF sweep
# ------------------------------------------------------------------------------

def rf_runs(gains_db, los, lo=0.6, length=5e-9):
    return [block(f_lo, [(f_lo + 0.4e9, 7e-3, 7e-3 * 10 ** (gain / 20))], lo=lo, length=length)
            for f_lo, gain in zip(los, gains_db)]


LOS = [2e9, 4e9, 8e9, 16e9]


def test_rf_sweep_figures(tmp_path):
    result = run("rf", write(tmp_path, rf_runs([0.0, 0.5, -1.0, -3.01], LOS)), "--reference", "2.4e9",
                 window=("2.5e-9", "5e-9"))
    values = figures(result)
    expected = math.exp(math.log(8.4e9) + (2 / 2.01) * math.log(16.4e9 / 8.4e9))
    assert values["bw_ghz"] == pytest.approx(expected / 1e9, rel=1e-4)
    assert values["lo_pin_min_v"] == pytest.approx(0.6, rel=1e-6)


def test_rf_sweep_without_fall_is_a_lower_bound(tmp_path):
    result = run("rf", write(tmp_path, rf_runs([0.0, 0.5, -1.0, -2.99], LOS)), "--reference", "2.4e9",
                 window=("2.5e-9", "5e-9"))
    assert figures(result)["bw_ghz"] == pytest.approx(16.4, abs=1e-9)
    assert "a lower bound" in result.stdout


def test_rf_sweep_least_lo_either_order(tmp_path):
    blocks = rf_runs([0.0, 0.0], [2e9, 4e9], lo=0.6)[:1] + rf_runs([0.0], [4e9], lo=0.55)
    values = figures(run("rf", write(tmp_path, blocks), "--reference", "2.4e9", window=("2.5e-9", "5e-9")))
    assert values["lo_pin_min_v"] == pytest.approx(0.55, rel=1e-6)
    blocks = rf_runs([0.0], [2e9], lo=0.55) + rf_runs([0.0], [4e9], lo=0.6)
    values = figures(run("rf", write(tmp_path, blocks), "--reference", "2.4e9", window=("2.5e-9", "5e-9")))
    assert values["lo_pin_min_v"] == pytest.approx(0.55, rel=1e-6)


def test_rf_sweep_moving_if_fails(tmp_path):
    blocks = rf_runs([0.0], [2e9]) + [block(4e9, [(4.8e9, 7e-3, 7e-3)], lo=0.6, length=5e-9)]
    fails(run("rf", write(tmp_path, blocks), "--reference", "2.4e9", window=("2.5e-9", "5e-9")),
          "IF must stay fixed")


def test_rf_sweep_two_tones_or_no_lo_fails(tmp_path):
    blocks = [block(2e9, [(2.4e9, 7e-3, 7e-3), (2.8e9, 7e-3, 7e-3)], lo=0.6, length=5e-9)]
    fails(run("rf", write(tmp_path, blocks), "--reference", "2.4e9", window=("2.5e-9", "5e-9")),
          "one RF tone")
    blocks = [block(2e9, [(2.4e9, 7e-3, 7e-3)], length=5e-9)]
    fails(run("rf", write(tmp_path, blocks), "--reference", "2.4e9", window=("2.5e-9", "5e-9")), "wrote no vlo")


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def compression_runs(steps):
    """steps: (input power in dBm, gain in dB) of each run."""
    blocks = []
    for power, gain in steps:
        amplitude = math.sqrt(2 * 100 * 1e-3 * 10 ** (power / 10))
        blocks.append(block(F_LO, [(2.4e9, amplitude, amplitude * 10 ** (gain / 20))], length=5e-9))
    return blocks


def test_compression_figure(tmp_path):
    steps = [(-40.0, 15.0), (-20.0, 14.6), (-18.0, 14.2), (-17.0, 13.8), (-16.0, 13.0)]
    result = run("compression", write(tmp_path, compression_runs(steps)), window=("2.5e-9", "5e-9"))
    assert figures(result)["ip1db_dbm"] == pytest.approx(-18.0 + 0.2 / 0.4, abs=1e-4)


def test_compression_without_fall_is_a_lower_bound(tmp_path):
    steps = [(-40.0, 15.0), (-20.0, 14.6), (-16.0, 14.01)]
    result = run("compression", write(tmp_path, compression_runs(steps)), window=("2.5e-9", "5e-9"))
    assert figures(result)["ip1db_dbm"] == pytest.approx(-16.0, abs=1e-4)
    assert "a lower bound" in result.stdout


def test_compression_reference_too_close_fails(tmp_path):
    steps = [(-25.0, 15.0), (-20.0, 14.6), (-16.0, 13.0)]
    fails(run("compression", write(tmp_path, compression_runs(steps)), window=("2.5e-9", "5e-9")),
          "no small-signal reference")


def test_compression_steps_out_of_order_fail(tmp_path):
    steps = [(-40.0, 15.0), (-16.0, 13.0), (-20.0, 14.6)]
    fails(run("compression", write(tmp_path, compression_runs(steps)), window=("2.5e-9", "5e-9")), "must rise")


def test_compression_tone_moving_fails(tmp_path):
    blocks = compression_runs([(-40.0, 15.0)]) + [block(F_LO, [(2.8e9, 0.1, 0.5)], length=5e-9)]
    fails(run("compression", write(tmp_path, blocks), window=("2.5e-9", "5e-9")), "same single RF tone")


def test_compression_takes_no_reference(tmp_path):
    steps = [(-40.0, 15.0), (-16.0, 13.0)]
    fails(run("compression", write(tmp_path, compression_runs(steps)), "--reference", "2.4e9",
              window=("2.5e-9", "5e-9")), "give no --reference")


def test_rf_sweep_lo_just_above_and_below_its_least(tmp_path):
    blocks = rf_runs([0.0], [2e9], lo=0.6) + rf_runs([0.5], [4e9], lo=0.571)
    path = write(tmp_path, blocks)
    figures(run("rf", path, "--reference", "2.4e9", "--lo-min", "0.57", window=("2.5e-9", "5e-9")))
    blocks = rf_runs([0.0], [2e9], lo=0.6) + rf_runs([0.5], [4e9], lo=0.569)
    fails(run("rf", write(tmp_path, blocks), "--reference", "2.4e9", "--lo-min", "0.57", window=("2.5e-9", "5e-9")),
          "not under its drive condition")


def test_lo_least_is_for_the_rf_sweep_only(tmp_path):
    path = write(tmp_path, if_runs([0.0] * 9, IFS))
    fails(run("if", path, "--reference", "1e8", "--lo-min", "0.57"), "--lo-min is for the RF sweep")
    steps = [(-40.0, 15.0), (-16.0, 13.0)]
    fails(run("compression", write(tmp_path, compression_runs(steps)), "--lo-min", "0.57",
              window=("2.5e-9", "5e-9")), "--lo-min is for the RF sweep")
