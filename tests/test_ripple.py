# ==============================================================================
# test_ripple.py  Supply rejection from the ripple bench's runs
# ==============================================================================

import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, fails
from flowquad import ripple

STEP    = 2.5e-12
VDD     = 3.3
F_LO    = 2e9
F_SLOW  = 1e6
F_FAST  = 1e8
SWING   = 10e-3
LO_PEAK = 0.6


# ------------------------------------------------------------------------------
# Runs as the deck writes them
# ------------------------------------------------------------------------------

def time_block(columns, length, step=STEP):
    time = step * np.arange(round(length / step) + 1)
    values = {name: function(time) for name, function in columns.items()}
    lines = ["".join("%-18s" % name for name in ["time", *values])]
    lines += ["".join("% .10e " % value for value in row) for row in np.column_stack([time, *values.values()])]
    return lines


def drift(time):
    """The LO's start, the same in every run."""
    return 2e-3 * np.exp(-time / 40e-9) + 5e-3 * np.sin(2 * np.pi * F_LO * time)


def direct_runs(gain, swing=SWING, quiet_swing=0.0, length=30e-9, f_ripple=F_FAST, step=STEP):
    def run(amplitude):
        return time_block({
            "vif": lambda t: drift(t) + gain * amplitude * np.sin(2 * np.pi * f_ripple * t + 0.4),
            "vsup": lambda t: VDD + amplitude * np.sin(2 * np.pi * f_ripple * t),
        }, length, step)
    return [run(swing), run(quiet_swing)]


def static_runs(gain, steps=(10e-3, -10e-3), moving=0.0):
    return [time_block({
        "vif": lambda t, s=step: drift(t) + gain * s,
        "vsup": lambda t, s=step: VDD + s + moving * np.sin(2 * np.pi * F_LO * t),
    }, 20e-9) for step in steps]


def frozen_runs(changes, dc=2e-4, count=64, peak=LO_PEAK, end=F_SLOW, start=1.0, offsets=None):
    """changes: one complex change from DC to the ripple a level, or a single value for all."""
    if not isinstance(changes, (list, tuple)):
        changes = [changes] * count
    frequencies = start * 10.0 ** np.arange(round(math.log10(end / start)) + 1)
    frequencies[-1] = end
    blocks = []
    for index in range(count):
        level = peak * math.sin(2 * math.pi * index / count) + (offsets or {}).get(index, 0.0)
        response = np.full(len(frequencies), complex(dc), dtype=complex)
        response[-1] = dc + changes[index]
        lines = ["frequency         yr                yi                lo"]
        lines += ["% .10e % .10e % .10e % .10e" % (f, value.real, value.imag, level)
                  for f, value in zip(frequencies, response)]
        blocks.append(lines)
    return blocks


def write(folder, name, blocks):
    path = folder / name
    path.write_text("\n".join(line for lines in blocks for line in lines) + "\n")
    return path


def run(folder, ripple_hz):
    command = [sys.executable, "-m", "flowquad.ripple", str(folder), "--ripple-hz", str(ripple_hz)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def judged(result, good, message):
    """A run just inside a bound gives figures, one just outside is refused."""
    if good:
        figures(result)
    else:
        fails(result, message)


def short_folder(tmp_path, gain=1e-3, change=1e-3j, **frozen):
    write(tmp_path, ripple.STATIC_FILE, static_runs(gain))
    write(tmp_path, ripple.FROZEN_FILE, frozen_runs(change, **frozen))
    return tmp_path


# ------------------------------------------------------------------------------
# Direct form
# ------------------------------------------------------------------------------

def test_direct_form_gives_the_hand_value_through_the_drift(tmp_path):
    # 10 mV on the supply, 100 uV at the output: 40 dB
    write(tmp_path, ripple.DIRECT_FILE, direct_runs(1e-2))
    assert figures(run(tmp_path, F_FAST))["psrr_db"] == pytest.approx(40.0, abs=1e-3)


def test_without_the_quiet_run_the_drift_would_spoil_the_figure(tmp_path):
    path = write(tmp_path, ripple.DIRECT_FILE, direct_runs(1e-2))
    runs = ripple.fft.read_blocks(str(path))
    names, data, _ = runs[0]
    first = round(ripple.SETTLE_S / STEP)
    count = round(1 / F_FAST / STEP)
    raw = ripple.fft.amplitude(data[first:first + count, 1], 1) / SWING
    assert abs(ripple.rejection_db(raw) - 40.0) > 1.0


@pytest.mark.parametrize("gain, side", [(1.001e-2, "below"), (0.999e-2, "above")])
def test_direct_form_resolves_either_side_of_40_db(tmp_path, gain, side):
    write(tmp_path, ripple.DIRECT_FILE, direct_runs(gain))
    value = figures(run(tmp_path, F_FAST))["psrr_db"]
    assert (value < 40.0) == (side == "below")
    assert value == pytest.approx(-20 * math.log10(gain), abs=1e-4)


def test_direct_form_refuses_a_quiet_run_with_ripple(tmp_path):
    write(tmp_path, ripple.DIRECT_FILE, direct_runs(1e-2, quiet_swing=1e-3))
    fails(run(tmp_path, F_FAST), "run without the ripple needs it held")


def test_direct_form_refuses_a_first_run_without_ripple(tmp_path):
    write(tmp_path, ripple.DIRECT_FILE, direct_runs(1e-2, swing=0.0))
    fails(run(tmp_path, F_FAST), "carries no ripple")


def test_direct_form_refuses_one_run(tmp_path):
    write(tmp_path, ripple.DIRECT_FILE, direct_runs(1e-2)[:1])
    fails(run(tmp_path, F_FAST), "holds 1 runs")


def test_direct_form_refuses_runs_on_two_time_grids(tmp_path):
    runs = direct_runs(1e-2)
    runs[1] = direct_runs(1e-2, step=2 * STEP)[1]
    write(tmp_path, ripple.DIRECT_FILE, runs)
    fails(run(tmp_path, F_FAST), "not on one time grid")


def test_direct_form_refuses_a_window_of_part_lo_periods(tmp_path):
    # One period of 150 MHz holds 13.3 LO periods
    write(tmp_path, ripple.DIRECT_FILE, direct_runs(1e-2, f_ripple=1.5e8))
    fails(run(tmp_path, 1.5e8), "not a whole number")


def test_direct_form_refuses_a_run_too_short_to_settle(tmp_path):
    write(tmp_path, ripple.DIRECT_FILE, direct_runs(1e-2, length=15e-9))
    fails(run(tmp_path, F_FAST), "outside the waveform")


# ------------------------------------------------------------------------------
# Short form
# ------------------------------------------------------------------------------

def test_short_form_gives_the_hand_value(tmp_path):
    # 1e-3 static and 1e-3 of change in quadrature, taken in phase: 2e-3, 53.98 dB
    values = figures(run(short_folder(tmp_path, dc=1e-3), F_SLOW))
    assert values["psrr_db"] == pytest.approx(-20 * math.log10(2e-3), abs=1e-3)
    assert values["psrr_static_db"] == pytest.approx(60.0, abs=1e-3)
    assert values["psrr_change_db"] == pytest.approx(60.0, abs=1e-3)
    assert values["psrr_frozen_dc_db"] == pytest.approx(60.0, abs=1e-3)


@pytest.mark.parametrize("dc, total", [(0.5e-3, 2.5e-3), (-1e-3, 4e-3), (1.5e-3, 2.5e-3)])
def test_the_frozen_model_error_at_dc_adds(tmp_path, dc, total):
    values = figures(run(short_folder(tmp_path, dc=dc), F_SLOW))
    assert values["psrr_db"] == pytest.approx(-20 * math.log10(total), abs=1e-3)


def test_a_change_against_the_static_gain_still_adds(tmp_path):
    # The change is never allowed to cancel the static gain
    values = figures(run(short_folder(tmp_path, gain=1e-3, change=-1e-3, dc=1e-3), F_SLOW))
    assert values["psrr_db"] == pytest.approx(-20 * math.log10(2e-3), abs=1e-3)


@pytest.mark.parametrize("steps", [(10e-3, -10e-3), (-10e-3, 10e-3)])
def test_static_runs_in_either_order(tmp_path, steps):
    path = write(tmp_path, ripple.STATIC_FILE, static_runs(-3e-3, steps=steps))
    assert ripple.static_gain(str(path)) == pytest.approx(-3e-3, rel=1e-6)


def test_unequal_changes_are_averaged_over_the_period(tmp_path):
    # Half the levels change by 4e-3, half by 0: the mean is 2e-3
    changes = [4e-3 if index % 2 else 0.0 for index in range(64)]
    path = write(tmp_path, ripple.FROZEN_FILE, frozen_runs(changes))
    change, _ = ripple.frozen_change(str(path), F_SLOW)
    assert change == pytest.approx(2e-3, rel=1e-6)
    reverse = write(tmp_path, "reverse.txt", frozen_runs(changes[::-1]))
    assert ripple.frozen_change(str(reverse), F_SLOW)[0] == pytest.approx(change, rel=1e-6)


def test_changes_of_opposite_sign_do_not_cancel(tmp_path):
    changes = [1e-3 if index < 32 else -1e-3 for index in range(64)]
    path = write(tmp_path, ripple.FROZEN_FILE, frozen_runs(changes))
    assert ripple.frozen_change(str(path), F_SLOW)[0] == pytest.approx(1e-3, rel=1e-6)


@pytest.mark.parametrize("count, good", [(31, False), (32, True)])
def test_least_frozen_levels(tmp_path, count, good):
    judged(run(short_folder(tmp_path, count=count), F_SLOW), good, "31 frozen LO levels, fewer than 32")


@pytest.mark.parametrize("offset, good", [(2e-6, False), (0.5e-6, True)])
def test_frozen_levels_even_in_time(tmp_path, offset, good):
    judged(run(short_folder(tmp_path, offsets={5: offset}), F_SLOW), good, "its place on a sine of 64 levels")


@pytest.mark.parametrize("peak, good", [(0.565, False), (0.575, True), (0.625, True), (0.635, False), (0.0, False)])
def test_frozen_levels_span_the_lo_drive(tmp_path, peak, good):
    judged(run(short_folder(tmp_path, peak=peak), F_SLOW), good, "outside the drive's 0.57 V to 0.63 V")


def test_frozen_levels_out_of_order_fail(tmp_path):
    write(tmp_path, ripple.STATIC_FILE, static_runs(1e-3))
    blocks = frozen_runs(1e-3)
    blocks[3], blocks[4] = blocks[4], blocks[3]
    write(tmp_path, ripple.FROZEN_FILE, blocks)
    fails(run(tmp_path, F_SLOW), "its place on a sine")


def test_frozen_runs_that_end_off_the_ripple_fail(tmp_path):
    fails(run(short_folder(tmp_path, end=1e7), F_SLOW), "not at the ripple's")


def test_frozen_runs_that_start_above_dc_fail(tmp_path):
    fails(run(short_folder(tmp_path, start=10.0), F_SLOW), "starts at 10 Hz")


def test_a_static_run_with_a_moving_supply_fails(tmp_path):
    write(tmp_path, ripple.STATIC_FILE, static_runs(1e-3, moving=1e-3))
    write(tmp_path, ripple.FROZEN_FILE, frozen_runs(1e-3))
    fails(run(tmp_path, F_SLOW), "needs it held")


def test_static_runs_at_one_supply_fail(tmp_path):
    write(tmp_path, ripple.STATIC_FILE, static_runs(1e-3, steps=(10e-3, 10e-3)))
    write(tmp_path, ripple.FROZEN_FILE, frozen_runs(1e-3))
    fails(run(tmp_path, F_SLOW), "both runs hold the supply")


def test_no_response_at_all_fails(tmp_path):
    fails(run(short_folder(tmp_path, gain=0.0, change=0.0, dc=0.0), F_SLOW), "has no rejection in dB")


# ------------------------------------------------------------------------------
# Missing, garbled and mixed runs
# ------------------------------------------------------------------------------

def test_missing_static_file_fails(tmp_path):
    write(tmp_path, ripple.FROZEN_FILE, frozen_runs(1e-3))
    fails(run(tmp_path, F_SLOW), "cannot read waveform")


def test_missing_frozen_file_fails(tmp_path):
    write(tmp_path, ripple.STATIC_FILE, static_runs(1e-3))
    fails(run(tmp_path, F_SLOW), "cannot read waveform")


def test_missing_direct_file_fails(tmp_path):
    fails(run(tmp_path, F_FAST), "cannot read waveform")


def test_garbled_number_fails(tmp_path):
    folder = short_folder(tmp_path)
    path = folder / ripple.FROZEN_FILE
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e+02", "e+0x", 1)
    path.write_text("\n".join(lines) + "\n")
    fails(run(folder, F_SLOW), "is not a number")


def test_missing_vector_fails(tmp_path):
    folder = short_folder(tmp_path)
    path = folder / ripple.STATIC_FILE
    path.write_text(path.read_text().replace("vsup", "vcc"))
    fails(run(folder, F_SLOW), "has no vector vsup")


def test_empty_file_fails(tmp_path):
    (tmp_path / ripple.DIRECT_FILE).write_text("")
    fails(run(tmp_path, F_FAST), "is empty")


def test_files_of_the_other_form_fail(tmp_path):
    folder = short_folder(tmp_path)
    write(folder, ripple.DIRECT_FILE, direct_runs(1e-2))
    fails(run(folder, F_SLOW), "disagree on the form")
    fails(run(folder, F_FAST), "disagree on the form")


@pytest.mark.parametrize("text", ["1e6x", "", "-1e6", "nan"])
def test_garbled_ripple_frequency_fails(tmp_path, text):
    result = run(short_folder(tmp_path), text)
    assert result.returncode == 2
    assert result.stdout == ""
