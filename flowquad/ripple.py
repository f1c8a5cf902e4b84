# ==============================================================================
# ripple.py  Supply rejection from the ripple bench's runs
# ==============================================================================

import argparse
import math
import os
import sys

import numpy as np

from . import fft

LO_HZ           = 2e9
DIRECT_FROM_HZ  = 10e6      # below this the short form stands in for the ripple window
SETTLE_S        = 10e-9     # direct form, before its one ripple period
STATIC_WINDOW   = (10e-9, 20e-9)
LOW_HZ          = 1.0       # the DC point of the frozen-LO AC runs
LEAST_PHASES    = 32        # frozen LO levels in one period
LEVEL_SLACK     = 1e-6      # volts, of each frozen level against its place on the sine
LO_PEAK_RANGE   = (0.57, 0.63)  # volts, differential at the pins
FREQUENCY_SLACK = 1e-6      # relative
FLAT_SLACK      = 1e-9      # volts, of the supply in a static run

DIRECT_FILE = "ripple.txt"
STATIC_FILE = "ripple_static.txt"
FROZEN_FILE = "ripple_frozen.txt"


class RippleError(Exception):
    """The runs cannot give a trustworthy figure."""


def rejection_db(gain):
    if not gain > 0 or not math.isfinite(gain):
        raise RippleError("the supply-to-IF gain is %r, which has no rejection in dB" % gain)
    return -20 * math.log10(gain)


def columns(path, names, wanted):
    missing = [name for name in wanted if name not in names]
    if missing:
        raise RippleError("%s has no vector %s; it holds %s"
                          % (path, ", ".join(missing), " ".join(names[1:])))
    return [names.index(name) for name in wanted]


# ------------------------------------------------------------------------------
# Direct form: the ripple itself over one of its periods
# ------------------------------------------------------------------------------

def direct(path, ripple_hz, settle=SETTLE_S):
    """Rejection in dB from a run with the ripple and the same run without it;
    the difference of the outputs cancels the drift of the LO's start."""
    blocks = fft.read_blocks(path)
    if len(blocks) != 2:
        raise RippleError("%s holds %d runs; the direct form takes one with the ripple and one "
                          "without" % (path, len(blocks)))

    windows = []
    for run, (names, data, resolution) in enumerate(blocks, start=1):
        output, supply = columns(path, names, ("vif", "vsup"))
        step, slack = fft.uniform_step(path, data[:, 0], resolution)
        first, count, bins = fft.window_bins(data[:, 0], step, slack, settle, settle + 1 / ripple_hz,
                                             [ripple_hz, LO_HZ])
        window = slice(first, first + count)
        windows.append((data[window, 0], data[window, output], data[window, supply], bins[ripple_hz], slack))

    (time, driven, supply, periods, slack), (time_quiet, quiet, supply_quiet, _, _) = windows
    if len(time) != len(time_quiet) or np.max(np.abs(time - time_quiet)) > slack:
        raise RippleError("%s: the two runs are not on one time grid" % path)
    ripple = fft.amplitude(supply, periods)
    if not ripple > FLAT_SLACK:
        raise RippleError("%s run 1: the supply carries no ripple at %.9g Hz" % (path, ripple_hz))
    if np.ptp(supply_quiet) > FLAT_SLACK:
        raise RippleError("%s run 2: the supply moves by %.3g V; the run without the ripple needs it "
                          "held" % (path, np.ptp(supply_quiet)))
    return rejection_db(fft.amplitude(driven - quiet, periods) / ripple)


# ------------------------------------------------------------------------------
# Short form: LO-averaged DC response, and the frozen-LO change up to the ripple
# ------------------------------------------------------------------------------

def static_gain(path, window=STATIC_WINDOW):
    """Signed DC gain from the supply to the LO-averaged IF output, from two runs
    at two supply values."""
    blocks = fft.read_blocks(path)
    if len(blocks) != 2:
        raise RippleError("%s holds %d runs; the short form takes two supply values" % (path, len(blocks)))

    levels = []
    for run, (names, data, resolution) in enumerate(blocks, start=1):
        output, supply = columns(path, names, ("vif", "vsup"))
        step, slack = fft.uniform_step(path, data[:, 0], resolution)
        first, count, bins = fft.window_bins(data[:, 0], step, slack, window[0], window[1], [LO_HZ])
        held = data[first:first + count, supply]
        if np.ptp(held) > FLAT_SLACK:
            raise RippleError("%s run %d: the supply moves by %.3g V in the window; the short form "
                              "needs it held" % (path, run, np.ptp(held)))
        levels.append((float(np.mean(held)), fft.amplitude(data[first:first + count, output], 0)))

    (supply_a, output_a), (supply_b, output_b) = levels
    if abs(supply_a - supply_b) <= FLAT_SLACK:
        raise RippleError("%s: both runs hold the supply at %.6g V" % (path, supply_a))
    return (output_a - output_b) / (supply_a - supply_b)


def frozen_change(path, ripple_hz):
    """Mean over the LO period of the size of the frozen-LO supply-to-IF
    response's change from DC to the ripple frequency, and the mean DC response
    (complex)."""
    blocks = fft.read_blocks(path, scale="frequency")
    if len(blocks) < LEAST_PHASES:
        raise RippleError("%s holds %d frozen LO levels, fewer than %d" % (path, len(blocks), LEAST_PHASES))

    levels, low, high = [], [], []
    for run, (names, data, _) in enumerate(blocks, start=1):
        real, imaginary, level = columns(path, names, ("yr", "yi", "lo"))
        frequencies = data[:, 0]
        if abs(frequencies[0] - LOW_HZ) > FREQUENCY_SLACK * LOW_HZ:
            raise RippleError("%s run %d starts at %.9g Hz, not %.9g Hz" % (path, run, frequencies[0], LOW_HZ))
        if abs(frequencies[-1] - ripple_hz) > FREQUENCY_SLACK * ripple_hz:
            raise RippleError("%s run %d ends at %.9g Hz, not at the ripple's %.9g Hz"
                              % (path, run, frequencies[-1], ripple_hz))
        if np.ptp(data[:, level]) > 0:
            raise RippleError("%s run %d: the LO level changes within the run" % (path, run))
        levels.append(data[0, level])
        low.append(complex(data[0, real], data[0, imaginary]))
        high.append(complex(data[-1, real], data[-1, imaginary]))

    # Levels even in time over one LO period, so the plain mean is the time mean
    count = len(levels)
    peak = max(abs(value) for value in levels)
    expected = [peak * math.sin(2 * math.pi * index / count) for index in range(count)]
    for index, (value, wanted) in enumerate(zip(levels, expected)):
        if abs(value - wanted) > LEVEL_SLACK:
            raise RippleError("%s run %d: LO level %.6g V is not %.6g V, its place on a sine of %d "
                              "levels even in time" % (path, index + 1, value, wanted, count))
    if not LO_PEAK_RANGE[0] <= peak <= LO_PEAK_RANGE[1]:
        raise RippleError("%s: the frozen LO levels reach %.6g V, outside the drive's %.6g V to %.6g V"
                          % (path, peak, *LO_PEAK_RANGE))

    # Sizes, not phasors: the two switching states must not cancel
    change = sum(abs(b - a) for a, b in zip(low, high)) / count
    return change, sum(low) / count


def short_form(folder, ripple_hz):
    """Rejection in dB from the sizes of the LO-averaged DC gain, the frozen-LO
    change and the frozen model's own error at DC added together; and the parts."""
    gain = static_gain(os.path.join(folder, STATIC_FILE))
    change, frozen_dc = frozen_change(os.path.join(folder, FROZEN_FILE), ripple_hz)
    model_error = abs(gain - frozen_dc)
    return [("psrr_db", rejection_db(abs(gain) + change + model_error)),
            ("psrr_static_db", rejection_db(abs(gain))),
            ("psrr_change_db", rejection_db(change)),
            ("psrr_frozen_dc_db", rejection_db(abs(frozen_dc)))]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def figures(folder, ripple_hz, direct_from=DIRECT_FROM_HZ):
    if not ripple_hz > 0:
        raise RippleError("ripple frequency %r Hz is not above 0" % ripple_hz)
    other = [STATIC_FILE, FROZEN_FILE] if ripple_hz >= direct_from else [DIRECT_FILE]
    stray = [name for name in other if os.path.exists(os.path.join(folder, name))]
    if stray:
        raise RippleError("%s holds %s, which the form for %.9g Hz does not write; the deck and "
                          "this script disagree on the form" % (folder, ", ".join(stray), ripple_hz))
    if ripple_hz >= direct_from:
        return [("psrr_db", direct(os.path.join(folder, DIRECT_FILE), ripple_hz))]
    return short_form(folder, ripple_hz)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flowquad.ripple",
                                     description="Supply rejection of one ripple bench run")
    parser.add_argument("folder", help="the run's folder")
    parser.add_argument("--ripple-hz", required=True)
    arguments = parser.parse_args(argv)

    try:
        ripple_hz = fft.number(arguments.ripple_hz, "--ripple-hz")
        results = figures(arguments.folder, ripple_hz)
    except (RippleError, fft.WaveformError) as error:
        print("flowquad.ripple: %s" % error, file=sys.stderr)
        return 2
    for name, value in results:
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
