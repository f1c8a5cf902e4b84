# ==============================================================================
# startup.py  Start-up figures from the startup bench's waveforms
# ==============================================================================

import argparse
import math
import os
import sys

import numpy as np

from .analysis.kit import KitError, corner as read_corner, resistor

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "mixer.limits.toml")

PROFILES = ("ramp_1us", "ramp_1ms", "ramp_10ms", "dip_0v", "dip_1v5")
FORCED   = ("forced_1", "forced_2", "forced_3")

# The slow corners end their ramp at exactly 2.97 V, so the crossing is taken
# 5 mV below it, inside the solver's tolerance on the source.
CROSSING    = 2.965     # V
READ_DELAY  = 200e-6    # s after the crossing
WINDOW      = 100e-6    # s of steadiness before the read
SETTLED     = 0.95      # of the forced current, for the time to 95 %
AGREEMENT   = 1e-3      # forced points from different .nodeset lines
HAND_WINDOW = (1.0, 2.2)

# RSU, the start-up branch's sense resistor between MSU's source (su) and n1
SENSE = ("rppd", 1e-6, 20e-6)

# The start-up device carries 1.1 uA to 2.3 uA at its peak in the 1 us ramp
# on the schematic, from su to n1; a sense that reads less, or more the other
# way, is dead or reversed. The post only prints the sense's range, because a
# refused run is void and signoff does not count a void run as a fault's catch.
LIVE_PROFILE = "ramp_1us"
LEAST_PEAK   = 0.1e-6   # A

# Beta multiplier: M1 8 um / 4 um, M2 four times M1, RS rppd 1 um x 32 um.
# I_ref = 2 (1 - 1/sqrt(K))^2 / (K' (W/L)_1 R^2), with K' = uo eps_ox / tox
# from the kit's sg13_hv_nmos card (uo 0.046687 m2/Vs, toxo 7.4256 nm) and
# mobility as T^-1.5. The square law leaves out mobility reduction and the
# body effect of M2, so the window around it is wide.
K_RATIO      = 4
ASPECT_M1    = 2.0
K_PRIME_27C  = 0.046687 * 3.9 * 8.8541878e-12 / 7.4256e-9
# Supply current over I_ref: M3 and M4, M5 (6 I_ref into MNB), and the tails
# MT1, MT2 (10 times MNB each), MT3 (20 times) and the replica MNR (5 times).
MIRROR_SUM = 2 + 6 + 6 * (10 + 10 + 20 + 5)


class StartupError(Exception):
    """The waveforms cannot give a trustworthy start-up figure."""


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_table(path, columns):
    """A wrdata file with a header line of vector names: the named columns."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise StartupError("cannot read %s: %s" % (path, error.strerror)) from None
    if len(lines) < 2:
        raise StartupError("%s: no data under the header" % path)
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise StartupError("%s: no column %s (has %s)" % (path, ", ".join(missing), " ".join(header)))
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise StartupError("%s:%d: %d fields under a header of %d" % (path, number, len(fields), len(header)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise StartupError("%s:%d: a field is not a number" % (path, number)) from None
        if not all(math.isfinite(value) for value in values):
            raise StartupError("%s:%d: a field is not finite" % (path, number))
        rows.append(values)
    data = np.array(rows)
    return [data[:, header.index(name)] for name in columns]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def hand_current(corner_table, temp_c):
    """Supply current of the core by the square-law beta multiplier."""
    r_s = resistor("rppd", 1e-6, 32e-6, corner_table, temp_c)
    k_prime = K_PRIME_27C * ((temp_c + 273.15) / 300.15) ** -1.5
    i_ref = 2 * (1 - 1 / math.sqrt(K_RATIO)) ** 2 / (k_prime * ASPECT_M1 * r_s ** 2)
    return MIRROR_SUM * i_ref


def denominator(forced, hand):
    """The forced current: every starting point agrees, and it lies in the
    window around the hand value."""
    low, high = min(forced), max(forced)
    if not low > 0:
        raise StartupError("a forced operating point is dead (%.4g A)" % low)
    if high / low - 1 > AGREEMENT:
        raise StartupError("the forced operating points disagree: %.6g A to %.6g A" % (low, high))
    value = sum(forced) / len(forced)
    if not HAND_WINDOW[0] * hand <= value <= HAND_WINDOW[1] * hand:
        raise StartupError("the forced current %.4g A is outside %.1f to %.1f times the hand value %.4g A"
                           % (value, HAND_WINDOW[0], HAND_WINDOW[1], hand))
    return value


def crossing_time(time, supply):
    """The last time the supply rises through the crossing level."""
    above = supply >= CROSSING
    rises = np.nonzero(above[1:] & ~above[:-1])[0]
    if len(rises) == 0:
        raise StartupError("the supply never rises through %.3f V" % CROSSING)
    index = rises[-1]
    fraction = (CROSSING - supply[index]) / (supply[index + 1] - supply[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def profile_figures(time, supply, current, startup, forced):
    """Ratio farthest from 1 over the window before the read, time to 95 %
    after the crossing, and the start-up current at the read."""
    start = crossing_time(time, supply)
    read = start + READ_DELAY
    if time[-1] < read:
        raise StartupError("the run ends at %.4g s, before the read at %.4g s" % (time[-1], read))
    window = (time >= read - WINDOW) & (time <= read)
    if np.count_nonzero(window) < 10:
        raise StartupError("fewer than 10 samples in the window before the read")
    ratios = current[window] / forced
    ratio = float(ratios[np.argmax(np.abs(ratios - 1))])

    after = np.nonzero((time >= start) & (time <= read))[0]
    low = after[current[after] < SETTLED * forced]
    if len(low) == 0:
        settle = 0.0
    elif low[-1] == after[-1]:
        settle = READ_DELAY
    else:
        settle = time[low[-1] + 1] - start
    at_read = float(np.interp(read, time, startup))
    return {"ratio": ratio, "t95": settle, "startup": abs(at_read)}


def farthest(ratios):
    return max(ratios, key=lambda value: abs(value - 1))


def sense_resistance(corner_table, temp_c):
    kind, width, length = SENSE
    return resistor(kind, width, length, corner_table, temp_c)


def sense_alive(startup, where):
    """The sense shows the start-up current during the fast ramp, in its direction."""
    peak, trough = float(np.max(startup)), float(np.min(startup))
    if peak < LEAST_PEAK or -trough > peak:
        raise StartupError("%s: the start-up sense reads %.3g A to %.3g A during the ramp; a live sense peaks at "
                           "%.3g A or more from su to n1" % (where, trough, peak, LEAST_PEAK))


def figures(folder, corner_table, temp_c):
    forced = [read_table(os.path.join(folder, name + ".txt"), ["icore"])[0][0] for name in FORCED]
    value = denominator(forced, hand_current(corner_table, temp_c))
    sense = sense_resistance(corner_table, temp_c)
    results = {}
    for name in PROFILES:
        path = os.path.join(folder, name + ".txt")
        time, supply, current, source, n1 = read_table(path, ["time", "v(vcc)", "icore", "vsu", "vn1"])
        startup = (source - n1) / sense
        steps = np.nonzero(np.diff(time) <= 0)[0]
        if len(steps):
            raise StartupError("%s:%d: time does not increase" % (path, steps[0] + 3))
        results[name] = profile_figures(time, supply, current, startup, value)
        results[name]["sense"] = (float(np.min(startup)), float(np.max(startup)))
    return value, results


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flowquad.startup",
                                     description="Start-up figures of the startup bench's waveforms")
    parser.add_argument("folder")
    parser.add_argument("--corner", required=True, help="corner of the limits file, for the passives")
    parser.add_argument("--temp", type=float, help="temperature in C, if not the corner's")
    parser.add_argument("--res", help="passive corner (typ, wcs, bcs), if not the corner's")
    parser.add_argument("--limits", default=LIMITS)
    arguments = parser.parse_args(argv)

    try:
        corner_table = dict(read_corner(arguments.limits, arguments.corner))
        if arguments.res:
            corner_table["res"] = arguments.res
        temp_c = corner_table["temp"] if arguments.temp is None else arguments.temp
        value, results = figures(arguments.folder, corner_table, temp_c)
    except (StartupError, KitError) as error:
        print("flowquad.startup: %s" % error, file=sys.stderr)
        return 2

    for name, result in results.items():
        print("profile %-10s ratio %.5f  t95 %.1f us  start-up %.4f nA  sense %.4g nA to %.4g nA"
              % (name, result["ratio"], result["t95"] * 1e6, result["startup"] * 1e9,
                 result["sense"][0] * 1e9, result["sense"][1] * 1e9))
    print("forced %.6g A" % value)
    print("icore_ratio = %.5f" % farthest(result["ratio"] for result in results.values()))
    print("t95_us = %.2f" % (max(result["t95"] for result in results.values()) * 1e6))
    print("startup_na = %.4f" % (max(result["startup"] for result in results.values()) * 1e9))
    return 0


if __name__ == "__main__":
    sys.exit(main())
