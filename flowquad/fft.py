# ==============================================================================
# fft.py  Tone amplitudes from ngspice wrdata waveforms
# ==============================================================================

import argparse
import decimal
import math
import re
import sys

import numpy as np

NUMBER           = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
FIGURE_NAME      = re.compile(r"[A-Za-z_][\w.]*")
STEP_TOLERANCE   = 1e-3     # of the mean time step
PERIOD_TOLERANCE = 1e-6     # of a period
MIN_SAMPLES      = 32


class WaveformError(Exception):
    """The waveform or the request cannot give a trustworthy figure."""


def number(text, what):
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise WaveformError("%s: %r is not a number" % (what, text))
    return float(text)


# ------------------------------------------------------------------------------
# Requests
# ------------------------------------------------------------------------------

def frequency(text, what):
    value = number(text, what)
    if value < 0:
        raise WaveformError("%s: frequency %s is negative" % (what, text))
    return value


def split_figure(option, text):
    name, equals, body = text.partition("=")
    if not equals or not FIGURE_NAME.fullmatch(name) or not body:
        raise WaveformError("--%s %r must read NAME=..." % (option, text))
    return name, body


def term(option, text):
    vector, at, value = text.rpartition("@")
    if not at or not vector:
        raise WaveformError("--%s: %r must read VECTOR@FREQ" % (option, text))
    return vector, frequency(value, "--%s %s" % (option, text))


def parse_requests(arguments):
    """Each figure is (name, [(vector, frequency)]), two terms for a dB ratio."""
    figures = []
    for text in arguments.amp:
        name, body = split_figure("amp", text)
        figures.append((name, [term("amp", body)]))
    for text in arguments.db:
        name, body = split_figure("db", text)
        match = re.fullmatch(r"(.+@[^@/]+)/(.+@[^@/]+)", body)
        if not match:
            raise WaveformError("--db %r must read NAME=VECTOR@FREQ/VECTOR@FREQ" % text)
        figures.append((name, [term("db", match.group(1)), term("db", match.group(2))]))
    for text in arguments.mean:
        name, body = split_figure("mean", text)
        figures.append((name, [(body, 0.0)]))

    if not figures:
        raise WaveformError("nothing to measure; give --amp, --db or --mean")
    names = [name for name, _ in figures]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise WaveformError("figure %s is named more than once" % ", ".join(twice))
    return figures


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def read_lines(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError("cannot read waveform %s: %s" % (path, error.strerror)) from None
    except UnicodeDecodeError:
        raise WaveformError("%s is not a text waveform" % path) from None
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise WaveformError("%s is empty" % path)
    return lines


def parse_block(path, lines, first_line=1, scale="time"):
    """Vector names, a samples-by-vectors array and the resolution of the scale
    column; lines[0] is the header, line first_line of the file."""
    names = lines[0].split()
    if not names or names[0] != scale:
        raise WaveformError("%s line %d: the header must name the vectors, starting with %s "
                            "(set wr_vecnames before wrdata)" % (path, first_line, scale))
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise WaveformError("%s: vector %s appears more than once (set wr_singlescale before wrdata)"
                            % (path, ", ".join(twice)))

    rows = []
    resolution = 0.0
    for line_number, line in enumerate(lines[1:], start=first_line + 1):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError("%s line %d: %d fields, the header names %d"
                                % (path, line_number, len(fields), len(names)))
        rows.append([number(field, "%s line %d" % (path, line_number)) for field in fields])
        # An exact zero says nothing of the printed precision.
        if rows[-1][0] != 0:
            resolution = max(resolution, 10.0 ** decimal.Decimal(fields[0]).as_tuple().exponent)
    if len(rows) < 2:
        raise WaveformError("%s line %d: the block holds fewer than two samples" % (path, first_line))
    return names, np.array(rows), resolution


def read_waveform(path):
    """The one block of a wrdata file."""
    lines = read_lines(path)
    return parse_block(path, lines)


def read_blocks(path, scale="time"):
    """Every block of a file that wrdata appended to (set appendwrite), one a
    run; each starts with its own header line."""
    lines = read_lines(path)
    starts = [index for index, line in enumerate(lines) if line.split()[:1] == [scale]]
    if not starts or starts[0] != 0:
        raise WaveformError("%s: the first line must name the vectors, starting with %s "
                            "(set wr_vecnames before wrdata)" % (path, scale))
    ends = starts[1:] + [len(lines)]
    return [parse_block(path, lines[start:end], start + 1, scale) for start, end in zip(starts, ends)]


def uniform_step(path, time, resolution):
    """Mean step, and the slack on any time, which allows for the printed rounding."""
    step = (time[-1] - time[0]) / (len(time) - 1)
    slack = STEP_TOLERANCE * step + resolution
    if not step > 0:
        raise WaveformError("%s: time does not increase" % path)
    worst = np.max(np.abs(np.diff(time) - step))
    if worst > slack:
        raise WaveformError("%s: time step varies by up to %.3g s about its mean of %.6g s "
                            "(run linearize before wrdata)" % (path, worst, step))
    return step, slack


# ------------------------------------------------------------------------------
# Window and coherence
# ------------------------------------------------------------------------------

def whole_periods(frequency, duration, what):
    periods = frequency * duration
    if round(periods) < 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE:
        raise WaveformError("%s holds %.9g periods of %.9g Hz, not a whole number" % (what, periods, frequency))
    return round(periods)


def window_bins(time, step, slack, start, stop, frequencies):
    """First sample, sample count and the DFT bin of every frequency."""
    if not start < stop:
        raise WaveformError("window start %.9g s is not before its stop %.9g s" % (start, stop))
    if start < time[0] - slack or stop > time[-1] + slack:
        raise WaveformError("window [%.9g s, %.9g s) is outside the waveform's %.9g s to %.9g s"
                            % (start, stop, time[0], time[-1]))
    for value in frequencies:
        if value > 0:
            whole_periods(value, stop - start, "window [%.9g s, %.9g s)" % (start, stop))

    first = round((start - time[0]) / step)
    last = round((stop - time[0]) / step)
    for edge, index in ((start, first), (stop, last)):
        if abs(time[index] - edge) > slack:
            raise WaveformError("window edge %.9g s is not on a sample; the nearest is at %.9g s"
                                % (edge, time[index]))
    count = last - first
    if count < MIN_SAMPLES:
        raise WaveformError("window holds %d samples, fewer than %d" % (count, MIN_SAMPLES))

    # The step read from the file, not the requested window, sets the bins.
    bins = {}
    for value in frequencies:
        bins[value] = 0
        if value > 0:
            bins[value] = whole_periods(value, count * step, "%d samples of %.9g s" % (count, step))
            if 2 * bins[value] >= count:
                raise WaveformError("%.9g Hz is not below half the sample rate of %.9g Hz"
                                    % (value, 1 / step))
    return first, count, bins


def amplitude(samples, periods):
    if periods == 0:
        return float(np.mean(samples))
    phase = np.exp(-2j * np.pi * periods * np.arange(len(samples)) / len(samples))
    return float(2 / len(samples) * abs(np.sum(samples * phase)))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def measure(arguments):
    start = number(arguments.window[0], "--window start")
    stop = number(arguments.window[1], "--window stop")
    tones = []
    for text in arguments.tones.split(","):
        tones.append(frequency(text, "--tones"))
        if tones[-1] == 0:
            raise WaveformError("--tones: a tone must be above 0 Hz")
    figures = parse_requests(arguments)

    names, data, resolution = read_waveform(arguments.file)
    for _, terms in figures:
        for vector, _ in terms:
            if vector not in names:
                raise WaveformError("%s has no vector %s; it holds %s"
                                    % (arguments.file, vector, " ".join(names[1:])))
    step, slack = uniform_step(arguments.file, data[:, 0], resolution)
    wanted = tones + [value for _, terms in figures for _, value in terms]
    first, count, bins = window_bins(data[:, 0], step, slack, start, stop, wanted)

    results = []
    for name, terms in figures:
        values = [amplitude(data[first:first + count, names.index(vector)], bins[value])
                  for vector, value in terms]
        if len(values) == 2:
            if values[1] == 0:
                raise WaveformError("%s: the denominator %s@%.9g is zero" % (name, *terms[1]))
            if not values[0] / values[1] > 0:
                raise WaveformError("%s: the ratio %.6g / %.6g has no dB value" % (name, *values))
            values = [20 * math.log10(values[0] / values[1])]
        results.append((name, values[0]))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flowquad.fft",
                                     description="Tone amplitudes and ratios of an ngspice wrdata waveform")
    parser.add_argument("file")
    parser.add_argument("--window", nargs=2, required=True, metavar=("START", "STOP"))
    parser.add_argument("--tones", required=True, metavar="F1,F2,...")
    parser.add_argument("--amp", action="append", default=[], metavar="NAME=VECTOR@FREQ")
    parser.add_argument("--db", action="append", default=[], metavar="NAME=VECTOR@FREQ/VECTOR@FREQ")
    parser.add_argument("--mean", action="append", default=[], metavar="NAME=VECTOR")
    arguments = parser.parse_args(argv)

    try:
        results = measure(arguments)
    except WaveformError as error:
        print("flowquad.fft: %s" % error, file=sys.stderr)
        return 2
    for name, value in results:
        print("%s = %.9g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
