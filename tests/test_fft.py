# ==============================================================================
# test_fft.py  Tone amplitudes from wrdata waveforms
# ==============================================================================

import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, fails

STEP    = 1e-9
TONE    = 3e6
PERIOD  = 1 / TONE
WINDOW  = (0.5e-6, 1.5e-6)    # 3 periods of TONE, 1000 samples


def wave_lines(columns, count=2001):
    """Text as wrdata writes it after linearize, wr_singlescale and wr_vecnames."""
    time = STEP * np.arange(count)
    values = [time] + [column(time) for column in columns.values()]
    lines = ["".join("%-16s" % name for name in ["time", *columns])]
    lines += ["".join("% .8e " % value for value in row) for row in np.column_stack(values)]
    return lines


def sine_lines():
    return wave_lines({"v(out)": lambda t: 0.12 + 0.37 * np.sin(2 * np.pi * TONE * t + 0.7),
                       "zero": lambda t: 0 * t})


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def run_fft(path, *options, window=WINDOW, tones=(TONE,)):
    command = [sys.executable, "-m", "flowquad.fft", str(path), "--window", *map(repr, window),
               "--tones", ",".join(map(repr, tones)), *options]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# ------------------------------------------------------------------------------
# Known signals
# ------------------------------------------------------------------------------

def test_sine_amplitude_and_mean(tmp_path):
    path = write(tmp_path / "sine.txt", sine_lines())
    values = figures(run_fft(path, "--amp", "a=v(out)@3e6", "--amp", "dc=v(out)@0", "--mean", "m=v(out)"))
    assert values["a"] == pytest.approx(0.37, rel=1e-3)
    assert values["dc"] == pytest.approx(0.12, abs=1e-6)
    assert values["m"] == values["dc"]


@pytest.mark.parametrize("first, second", [(0.5, 0.05), (0.05, 0.5)])
def test_two_tones_either_order(tmp_path, first, second):
    lines = wave_lines({"v(if)": lambda t: first * np.cos(2 * np.pi * 10e6 * t + 0.3)
                                           + second * np.sin(2 * np.pi * 13e6 * t)})
    options = ["--amp", "f1=v(if)@10e6", "--amp", "f2=v(if)@13e6", "--db", "ratio=v(if)@10e6/v(if)@13e6"]
    values = figures(run_fft(write(tmp_path / "two.txt", lines), *options, tones=(10e6, 13e6)))
    assert values["f1"] == pytest.approx(first, rel=1e-3)
    assert values["f2"] == pytest.approx(second, rel=1e-3)
    assert values["ratio"] == pytest.approx(20 * math.log10(first / second), abs=0.01)
    assert math.copysign(1, values["ratio"]) == math.copysign(1, first - second)


# ------------------------------------------------------------------------------
# Windows that fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stop, tones, message", [
    (WINDOW[0] + 3.5 * PERIOD,    (TONE,),        "holds 3.5 periods of 3000000 Hz"),
    (WINDOW[1] + 1e-4 * PERIOD,   (TONE,),        "holds 3.0001 periods of 3000000 Hz"),
    (WINDOW[1],                   (TONE, 4.5e6),  "holds 4.5 periods of 4500000 Hz"),
])
def test_incoherent_window_fails(tmp_path, stop, tones, message):
    path = write(tmp_path / "sine.txt", sine_lines())
    fails(run_fft(path, "--amp", "a=v(out)@3e6", window=(WINDOW[0], stop), tones=tones), message)


@pytest.mark.parametrize("window, tones, option, message", [
    ((1.5e-6, 2.5e-6), (1e6,),  "a=v(out)@1e6",          "outside the waveform"),
    ((0.5e-6, 0.51e-6), (1e8,), "a=v(out)@1e8",          "fewer than 32"),
    (WINDOW, (TONE, 600e6),     "a=v(out)@600e6",        "not below half the sample rate"),
    (WINDOW, (TONE,),           "r=v(out)@3e6/zero@3e6", "is zero"),
    (WINDOW, (TONE,),           "a=v(in)@3e6",           "has no vector v(in)"),
])
def test_bad_request_fails(tmp_path, window, tones, option, message):
    path = write(tmp_path / "sine.txt", sine_lines())
    flag = "--db" if "/" in option else "--amp"
    fails(run_fft(path, flag, option, window=window, tones=tones), message)


# ------------------------------------------------------------------------------
# Waveform files that fail
# ------------------------------------------------------------------------------

def garble(kind):
    lines = sine_lines()
    fields = lines[700].split()
    if kind == "empty":
        return []
    if kind == "no header":
        return lines[1:]
    if kind == "header without time":
        lines[0] = lines[0].replace("time", "t   ")
    if kind == "non-numeric":
        fields[1] = fields[1].replace("e", "x")
    if kind == "not finite":
        fields[1] = "nan"
    if kind == "ragged":
        fields = fields[:-1]
    if kind == "non-uniform step":
        fields[0] = "%.8e" % (float(fields[0]) + 0.3 * STEP)
    lines[700] = "  ".join(fields)
    return lines


@pytest.mark.parametrize("kind, message", [
    ("missing",             "cannot read waveform"),
    ("empty",               "is empty"),
    ("no header",           "must name the vectors"),
    ("header without time", "must name the vectors"),
    ("non-numeric",         "is not a number"),
    ("not finite",          "'nan' is not a number"),
    ("ragged",              "2 fields, the header names 3"),
    ("non-uniform step",    "time step varies"),
])
def test_garbled_waveform_fails(tmp_path, kind, message):
    path = tmp_path / "wave.txt"
    if kind != "missing":
        write(path, garble(kind))
    fails(run_fft(path, "--amp", "a=v(out)@3e6"), message)


# ------------------------------------------------------------------------------
# Against ngspice fourier
# ------------------------------------------------------------------------------

def test_matches_ngspice_fourier(tmp_path):
    # Both take the DFT of the last 1 us period of one run. fourier resamples the
    # simulator's points onto 200 points, the script reads linearize's 1 ns
    # grid, and the two agree to about 1e-6. A 0.1 % band covers that and the
    # six digits fourier prints, and is far inside a factor of 2.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = shutil.copy(CASES + "/fft/poly_harmonics.cir", tmp_path)
    run = subprocess.run(["ngspice", "-b", "-n", deck], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr

    spice = {}
    table = run.stdout.partition("Harmonic Frequency")[2]
    for harmonic, magnitude in re.findall(r"^\s*([123])\s+\S+\s+(\S+)", table, re.MULTILINE):
        spice[int(harmonic)] = float(magnitude)
    assert sorted(spice) == [1, 2, 3], run.stdout

    options = [option for harmonic in (1, 2, 3) for option in ("--amp", "h%d=v(out)@%de6" % (harmonic, harmonic))]
    values = figures(run_fft(tmp_path / "wave.txt", *options, window=(4e-6, 5e-6), tones=(1e6,)))
    exact = {1: 0.8384, 2: 0.064, 3: 0.0128}
    for harmonic in (1, 2, 3):
        assert values["h%d" % harmonic] == pytest.approx(spice[harmonic], rel=1e-3)
        assert values["h%d" % harmonic] == pytest.approx(exact[harmonic], rel=1e-3)
