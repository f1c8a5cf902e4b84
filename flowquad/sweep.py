# ==============================================================================
# sweep.py  Bandwidth, peaking and compression of stepped mixer runs
# ==============================================================================

import argparse
import math
import re
import sys
from typing import NamedTuple

import numpy as np

from . import fft

LEVEL_DB         = 3.0      # bandwidth
COMPRESSION_DB   = 1.0
REFERENCE_BACKOFF_DB = 10.0 # least distance of the reference step below the 1-dB point
LOAD_OHM         = 100.0    # differential, for the input power
TONE_SHARE       = 0.25     # least RF tone amplitude, of the largest of its run
FREQUENCY_SLACK  = 1e-6     # relative, for equal frequencies
RF_COLUMN        = re.compile(r"frf\d+")


class SweepError(Exception):
    """The runs cannot give a trustworthy figure."""


class Point(NamedTuple):
    """One RF tone of a run, its IF and the amplitudes in the window."""
    rf: float
    intermediate: float
    v_rf: float
    v_if: float
    v_lo: float = None


# ------------------------------------------------------------------------------
# Figures of a response
# ------------------------------------------------------------------------------

def crossing(frequencies, gains_db, level_db):
    """First frequency at which the gain falls below the level, interpolated in
    log frequency between the points either side; None if it never does."""
    for index in range(1, len(frequencies)):
        if gains_db[index] < level_db <= gains_db[index - 1]:
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            fraction = (gains_db[index - 1] - level_db) / (gains_db[index - 1] - gains_db[index])
            return math.exp(low + fraction * (high - low))
    return None


def edge(frequencies, gains_db, reference):
    """3-dB crossing above the reference point, or None when the sweep ends first."""
    return crossing(frequencies[reference:], gains_db[reference:], gains_db[reference] - LEVEL_DB)


def peaking(gains_db, reference_db):
    """Rise of the largest gain over the reference, at least 0, and its index."""
    peak = int(np.argmax(gains_db))
    return max(0.0, float(gains_db[peak]) - reference_db), peak


def compression_point(powers_dbm, gains_db, drop_db=COMPRESSION_DB):
    """Input power at which the gain has fallen drop_db below the first
    (smallest) step's, interpolated linearly in dBm; None if it never does."""
    if len(powers_dbm) < 2:
        raise SweepError("the compression needs at least two steps, got %d" % len(powers_dbm))
    if np.any(np.diff(powers_dbm) <= 0):
        raise SweepError("the steps' input powers must rise from run to run: %s dBm"
                         % ", ".join("%.2f" % value for value in powers_dbm))
    level = gains_db[0] - drop_db
    for index in range(1, len(powers_dbm)):
        if gains_db[index] < level:
            fraction = (gains_db[index - 1] - level) / (gains_db[index - 1] - gains_db[index])
            return powers_dbm[index - 1] + fraction * (powers_dbm[index] - powers_dbm[index - 1])
    return None


def power_dbm(peak_volts, load_ohm=LOAD_OHM):
    return 10 * math.log10((peak_volts / math.sqrt(2)) ** 2 / load_ohm / 1e-3)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def constant(path, names, data, name):
    if name not in names:
        raise SweepError("%s: a run has no column %s; it holds %s" % (path, name, " ".join(names[1:])))
    column = data[:, names.index(name)]
    if not np.all(column == column[0]) or not column[0] > 0:
        raise SweepError("%s: column %s must hold one positive frequency" % (path, name))
    return float(column[0])


def apart(a, b, modulus):
    """a and b differ by a whole number of moduli."""
    remainder = math.remainder(a - b, modulus)
    return abs(remainder) > FREQUENCY_SLACK * modulus


def check_tones(path, run, f_lo, intermediates):
    """Tone k reaches the IF output at |IF_k + n f_LO| for every LO harmonic n,
    so no two IFs of a run may be equal or opposite modulo f_LO."""
    for index, value in enumerate(intermediates):
        if not value > 0:
            raise SweepError("%s run %d: RF %.6g GHz is not above the LO at %.6g GHz"
                             % (path, run, (value + f_lo) / 1e9, f_lo / 1e9))
        if not apart(2 * value, 0, f_lo):
            raise SweepError("%s run %d: IF %.6g GHz lies on a multiple of half the LO, where its own "
                             "image lands" % (path, run, value / 1e9))
        for other in intermediates[:index]:
            if not (apart(value, other, f_lo) and apart(value, -other, f_lo)):
                raise SweepError("%s run %d: IF %.6g GHz and %.6g GHz fall on each other's products "
                                 "with the LO" % (path, run, other / 1e9, value / 1e9))


def read_runs(path, window):
    """Each run as (f_lo, [Point]), amplitudes from the coherent window; v_lo is
    None where the run wrote no vlo."""
    runs = []
    for run, (names, data, resolution) in enumerate(fft.read_blocks(path), start=1):
        for name in ("vif", "vrf"):
            if name not in names:
                raise SweepError("%s run %d: no column %s" % (path, run, name))
        f_lo = constant(path, names, data, "flo")
        rf_columns = [name for name in names if RF_COLUMN.fullmatch(name)]
        if not rf_columns:
            raise SweepError("%s run %d: no RF tone column frf1, frf2, ..." % (path, run))
        radio = [constant(path, names, data, name) for name in rf_columns]
        intermediates = [value - f_lo for value in radio]
        check_tones(path, run, f_lo, intermediates)

        step, slack = fft.uniform_step(path, data[:, 0], resolution)
        first, count, bins = fft.window_bins(data[:, 0], step, slack, window[0], window[1],
                                             [f_lo] + radio + intermediates)
        samples = data[first:first + count]

        def tone(name, value):
            return fft.amplitude(samples[:, names.index(name)], bins[value])

        v_lo = tone("vlo", f_lo) if "vlo" in names else None
        points = [Point(f_rf, f_if, tone("vrf", f_rf), tone("vif", f_if), v_lo)
                  for f_rf, f_if in zip(radio, intermediates)]
        largest = max(point.v_rf for point in points)
        for point in points:
            if not point.v_rf >= TONE_SHARE * largest or not point.v_rf > 0:
                raise SweepError("%s run %d: the RF at %.6g GHz is %.3g V at the pins, against %.3g V for "
                                 "the run's largest tone; is the tone driven?"
                                 % (path, run, point.rf / 1e9, point.v_rf, largest))
        runs.append((f_lo, points))
    return runs


def gain_db(point):
    if not point.v_if > 0:
        raise SweepError("no IF output at %.6g GHz" % (point.intermediate / 1e9))
    return 20 * math.log10(point.v_if / point.v_rf)


def find(frequencies, value, what):
    for index, frequency in enumerate(frequencies):
        if abs(frequency - value) <= FREQUENCY_SLACK * value:
            return index
    raise SweepError("no point at the %s of %.6g GHz; the points are %s GHz"
                     % (what, value / 1e9, ", ".join("%.6g" % (f / 1e9) for f in frequencies)))


def response(points, key):
    """Points sorted by the swept frequency, none twice."""
    points = sorted(points, key=key)
    swept = [key(point) for point in points]
    for low, high in zip(swept, swept[1:]):
        if high - low <= FREQUENCY_SLACK * high:
            raise SweepError("the sweep holds %.6g GHz twice" % (high / 1e9))
    return points, swept


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def bandwidth(swept, gains, reference, what):
    """The 3-dB figure, and a lower bound at the top point when the gain never
    falls that far."""
    figure = edge(swept, gains, reference)
    lines = []
    if figure is None:
        figure = swept[-1]
        lines.append("the %s gain stays within %.0f dB up to the sweep's top; bw_ghz is its top, "
                     "a lower bound" % (what, LEVEL_DB))
    return figure, lines


def if_sweep(path, window, reference_hz):
    runs = read_runs(path, window)
    f_lo = {run[0] for run in runs}
    if len(f_lo) != 1:
        raise SweepError("%s: the LO must stay fixed, the runs hold %s GHz"
                         % (path, ", ".join("%.6g" % (value / 1e9) for value in sorted(f_lo))))
    points, swept = response([point for _, run in runs for point in run], key=lambda point: point.intermediate)
    gains = [gain_db(point) for point in points]
    reference = find(swept, reference_hz, "reference IF")
    if reference != 0:
        raise SweepError("the reference IF %.6g GHz must be the lowest point" % (reference_hz / 1e9))

    width, notes = bandwidth(swept, gains, reference, "IF")
    rise, peak = peaking(gains, gains[reference])
    if peak == len(swept) - 1 and rise > 0:
        notes.append("the gain is largest at the sweep's top, so peaking_db is a lower bound")
    lines = ["IF %8.3f GHz  RF %8.3f GHz  gain %8.3f dB" % (point.intermediate / 1e9, point.rf / 1e9, gain)
             for point, gain in zip(points, gains)]
    lines += notes
    figures = [("bw_ghz", width / 1e9), ("peaking_db", rise), ("peak_ghz", swept[peak] / 1e9)]
    return lines, figures, list(zip(swept, gains))


def rf_sweep(path, window, reference_hz, lo_min=None):
    runs = read_runs(path, window)
    points = []
    for f_lo, run in runs:
        if len(run) != 1:
            raise SweepError("%s: an RF sweep run holds one RF tone, the run at LO %.6g GHz holds %d"
                             % (path, f_lo / 1e9, len(run)))
        if run[0].v_lo is None:
            raise SweepError("%s: the run at LO %.6g GHz wrote no vlo" % (path, f_lo / 1e9))
        points.append(run[0])
    intermediates = {point.intermediate for point in points}
    if max(intermediates) - min(intermediates) > FREQUENCY_SLACK * max(intermediates):
        raise SweepError("%s: the IF must stay fixed, the runs hold %s GHz"
                         % (path, ", ".join("%.6g" % (value / 1e9) for value in sorted(intermediates))))
    points, swept = response(points, key=lambda point: point.rf)
    if lo_min is not None:
        for point in points:
            if point.v_lo < lo_min:
                raise SweepError("the LO at the pins is %.4f V at an LO of %.6g GHz, below %.4g V, so the "
                                 "sweep is not under its drive condition"
                                 % (point.v_lo, (point.rf - point.intermediate) / 1e9, lo_min))
    gains = [gain_db(point) for point in points]
    reference = find(swept, reference_hz, "reference RF")

    width, notes = bandwidth(swept, gains, reference, "RF")
    lines = ["RF %8.3f GHz  LO %8.3f GHz  LO at the pins %.4f V  gain %8.3f dB"
             % (point.rf / 1e9, (point.rf - point.intermediate) / 1e9, point.v_lo, gain)
             for point, gain in zip(points, gains)]
    lines += notes
    figures = [("bw_ghz", width / 1e9), ("lo_pin_min_v", min(point.v_lo for point in points))]
    return lines, figures, list(zip(swept, gains))


def compression(path, window):
    runs = read_runs(path, window)
    tones = {(point.rf, point.intermediate) for _, run in runs for point in run}
    if len(tones) != 1 or any(len(run) != 1 for _, run in runs):
        raise SweepError("%s: every compression run holds the same single RF tone" % path)
    points = [run[0] for _, run in runs]
    powers = [power_dbm(point.v_rf) for point in points]
    gains = [gain_db(point) for point in points]
    ip1db = compression_point(powers, gains)

    lines = ["input %8.2f dBm  gain %8.3f dB" % pair for pair in zip(powers, gains)]
    if ip1db is None:
        ip1db = powers[-1]
        lines.append("the gain has not fallen %.0f dB at the last step; ip1db_dbm is its input power, "
                     "a lower bound" % COMPRESSION_DB)
    elif ip1db - powers[0] < REFERENCE_BACKOFF_DB:
        raise SweepError("the first step, %.2f dBm, is less than %.0f dB below the 1-dB point at %.2f dBm, "
                         "so it is no small-signal reference" % (powers[0], REFERENCE_BACKOFF_DB, ip1db))
    return lines, [("ip1db_dbm", ip1db)], list(zip(powers, gains))


def write_table(path, header, rows):
    try:
        with open(path, "w", encoding="ascii") as handle:
            handle.write(header + "\n")
            for row in rows:
                handle.write(",".join("%.9g" % value for value in row) + "\n")
    except OSError as error:
        raise SweepError("cannot write %s: %s" % (path, error.strerror)) from None


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flowquad.sweep",
                                     description="IF and RF bandwidth, IF peaking and input compression "
                                                 "from runs that wrdata appended to one file")
    parser.add_argument("bench", choices=("if", "rf", "compression"))
    parser.add_argument("file")
    parser.add_argument("--window", nargs=2, required=True, metavar=("START", "STOP"))
    parser.add_argument("--reference", metavar="HZ", help="the flat-band point: the IF of the IF sweep, "
                                                          "the RF of the RF sweep")
    parser.add_argument("--lo-min", metavar="V", help="RF sweep: the least differential LO peak at the pins")
    parser.add_argument("--table", metavar="CSV", help="write each point's frequency or power and gain")
    arguments = parser.parse_args(argv)

    try:
        window = [fft.number(text, "--window") for text in arguments.window]
        if arguments.bench == "compression":
            if arguments.reference is not None:
                raise SweepError("the compression's reference is its first step; give no --reference")
            if arguments.lo_min is not None:
                raise SweepError("--lo-min is for the RF sweep")
            lines, figures, rows = compression(arguments.file, window)
            header = "input_dbm,gain_db"
        else:
            if arguments.reference is None:
                raise SweepError("the %s sweep needs --reference" % arguments.bench.upper())
            reference = fft.frequency(arguments.reference, "--reference")
            if arguments.bench == "if":
                if arguments.lo_min is not None:
                    raise SweepError("--lo-min is for the RF sweep")
                lines, figures, rows = if_sweep(arguments.file, window, reference)
            else:
                lo_min = None if arguments.lo_min is None else fft.number(arguments.lo_min, "--lo-min")
                lines, figures, rows = rf_sweep(arguments.file, window, reference, lo_min)
            header = "%s_hz,gain_db" % arguments.bench
        if arguments.table:
            write_table(arguments.table, header, rows)
    except (SweepError, fft.WaveformError) as error:
        print("flowquad.sweep: %s" % error, file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    for name, value in figures:
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
