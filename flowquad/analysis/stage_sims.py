# ==============================================================================
# stage_sims.py  ngspice runs of the three mixer stages
# ==============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

from .. import fft
from .core_point import BENCH, NETLIST, TOP, bench_lines, instance, read_cell
from .hbt_op import OperatingPointError
from .kit import KitError, lib_lines

LIBRARIES         = ("hbt_typ", "hbt_wcs", "hbt_bcs")
KIT               = "ihp-sg13g2"
BIAS_PASSES       = 4           # collector re-aims in the transconductor bench
VCE_TOLERANCE     = 1e-3        # V
FREQUENCY_MATCH   = 1e-5        # relative, echoed against requested
SAMPLES_PER_CYCLE = 200         # of the faster drive
MAX_GRID_CYCLES   = 64          # of the faster drive in one grid period
WHOLE_HERTZ       = 1e-3        # Hz, allowed distance of a drive from whole hertz
LO_EDGE           = 5e-12       # s, square LO rise and fall
SWEEP_POINTS      = 20          # per decade in the command line sweeps
CORE_COPY         = "mixer_core_sensed.spice"
SENSE_SOURCE      = "Vq1c"
SENSE_NET         = "q1_collector"
SENSE_CURRENT     = "i(v.xdut.%s)" % SENSE_SOURCE.lower()
COUPLING          = 1.0         # F, RF drive and LO grounding capacitors

POINT_LINE = re.compile(r"point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
BIAS_LINE  = re.compile(r"bias\s+(\S+)\s+(\S+)")
LOG_FAULT  = re.compile(r"^\s*(error\b|.*simulation\(s\) aborted|.*timestep too small)", re.IGNORECASE)


class StageSimError(Exception):
    """The bench could not be run or its result could not be read."""


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

def positive(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise StageSimError("%s must be a finite number above 0, not %r" % (name, value))
    return float(value)


def not_negative(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise StageSimError("%s must be a finite number of 0 or more, not %r" % (name, value))
    return float(value)


def device_count(value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise StageSimError("nx must be a whole number of 1 or more, not %r" % (value,))
    return value


def model_lines(hbt_lib, temp_c):
    if hbt_lib not in LIBRARIES:
        raise StageSimError("hbt_lib %r is not one of %s" % (hbt_lib, ", ".join(LIBRARIES)))
    if not isinstance(temp_c, (int, float)) or not math.isfinite(temp_c):
        raise StageSimError("temp_c must be a finite number, not %r" % (temp_c,))
    return [".lib cornerHBT.lib %s" % hbt_lib, ".temp %.6g" % temp_c]


def frequency_list(freqs):
    try:
        values = np.asarray(freqs, dtype=float).ravel()
    except (TypeError, ValueError):
        raise StageSimError("frequencies must be numbers, not %r" % (freqs,)) from None
    if values.size == 0:
        raise StageSimError("the frequency list is empty")
    bad = [value for value in values if not math.isfinite(value) or value <= 0]
    if bad:
        raise StageSimError("every frequency must be above 0 Hz; %g is not" % bad[0])
    return values


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def check_log(log, returncode):
    for number, line in enumerate(log.splitlines(), start=1):
        if LOG_FAULT.match(line):
            raise StageSimError("ngspice log line %d: %s" % (number, line.strip()))
    if returncode != 0:
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise StageSimError("ngspice exited with %d: %s" % (returncode, tail))


def run_ngspice(deck, wave=None, files=None):
    """Log of one batch run in its own folder, and the waveform that it wrote if named.

    files maps a file name to the text written beside the deck before the run.
    """
    program = shutil.which("ngspice")
    if program is None:
        raise StageSimError("ngspice is not on PATH")
    setup = os.path.join(os.environ.get("PDK_ROOT", ""), KIT, "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(setup):
        raise StageSimError("no %s ngspice setup at %s; PDK_ROOT must hold the kit" % (KIT, setup))

    with tempfile.TemporaryDirectory(prefix="stage_sim_") as folder:
        shutil.copy(setup, folder)
        for name, content in dict(files or {}, **{"deck.cir": deck}).items():
            with open(os.path.join(folder, name), "w") as handle:
                handle.write(content)
        result = subprocess.run([program, "-b", "deck.cir"], cwd=folder, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                env=dict(os.environ, PDK=KIT))
        check_log(result.stdout, result.returncode)
        if wave is None:
            return result.stdout, None
        try:
            return result.stdout, fft.read_waveform(os.path.join(folder, wave))
        except fft.WaveformError as error:
            raise StageSimError(str(error)) from None


def log_number(text, what):
    if not fft.NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise StageSimError("%s: %r is not a number" % (what, text))
    return float(text)


def read_bias(log, name):
    values = []
    for number, line in enumerate(log.splitlines(), start=1):
        if not re.match(r"\s*bias\b", line):
            continue
        match = BIAS_LINE.fullmatch(line.strip())
        if not match:
            raise StageSimError("ngspice log line %d: garbled bias line %r" % (number, line.strip()))
        if match.group(1) == name:
            values.append(log_number(match.group(2), "ngspice log line %d" % number))
    if not values:
        raise StageSimError("ngspice log holds no bias line for %s" % name)
    return values[-1]


def read_points(log, freqs):
    """Complex results echoed as 'point INDEX FREQUENCY REAL IMAGINARY', in request order."""
    values = []
    for number, line in enumerate(log.splitlines(), start=1):
        if not re.match(r"\s*point\b", line):
            continue
        where = "ngspice log line %d" % number
        match = POINT_LINE.fullmatch(line.strip())
        if not match:
            raise StageSimError("%s: garbled point line %r" % (where, line.strip()))
        if len(values) == len(freqs):
            raise StageSimError("%s: more points than the %d requested" % (where, len(freqs)))
        index, frequency, real, imaginary = match.groups()
        if index != str(len(values)):
            raise StageSimError("%s: point %s where point %d was due" % (where, index, len(values)))
        frequency = log_number(frequency, where)
        if not math.isclose(frequency, freqs[len(values)], rel_tol=FREQUENCY_MATCH):
            raise StageSimError("%s: point at %g Hz where %g Hz was requested"
                                % (where, frequency, freqs[len(values)]))
        values.append(complex(log_number(real, where), log_number(imaginary, where)))
    if len(values) != len(freqs):
        raise StageSimError("ngspice log holds %d of the %d points requested" % (len(values), len(freqs)))
    return np.array(values)


def ac_points(freqs, expression):
    """One single-point AC run for each frequency, its result echoed on a point line."""
    lines = []
    for index, frequency in enumerate(freqs):
        lines += ["ac lin 1 %.12g %.12g" % (frequency, frequency),
                  "let point_f = real(frequency)",
                  "let point_re = real(%s)" % expression,
                  "let point_im = imag(%s)" % expression,
                  "echo point %d $&point_f $&point_re $&point_im" % index]
    return lines


def deck_text(title, elements, control):
    lines = ["* " + title, *elements, ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Transconductor
# ------------------------------------------------------------------------------

def transconductor(freqs, nx=4, i_tail=1.45e-3, vce=0.81, re=30.1, ce=0.49e-12, cb=5.0e-12,
                   hbt_lib="hbt_typ", temp_c=27.0, v_base=1.764):
    """Gm(f) = i_c1 / (v_rfp - v_rfn) of the degenerated pair Q1, Q2, in siemens.

    i_c1 is the AC current into the collector of Q1, so a positive v_rfp gives a
    positive Gm at low frequency. Each emitter is sunk by an ideal i_tail, RE and
    CE sit between e1 and d1 and between e2 and d2, and CB joins d1 and d2
    (cb=math.inf joins them directly, ce=0 leaves CE out). Both collectors are
    held by one DC source through 0 V ammeters, re-aimed after each operating
    point so that Q1's VCE equals vce.
    """
    freqs = frequency_list(freqs)
    nx = device_count(nx)
    i_tail, vce, re = (positive(name, value) for name, value in
                       (("i_tail", i_tail), ("vce", vce), ("re", re)))
    ce = not_negative("ce", ce)
    cb = cb if cb == math.inf else positive("cb", cb)
    v_base = positive("v_base", v_base)
    d2 = "d1" if math.isinf(cb) else "d2"

    elements = model_lines(hbt_lib, temp_c) + [
        "Vrfp rfp 0 DC %.6g AC 0.5" % v_base,
        "Vrfn rfn 0 DC %.6g AC 0.5 180" % v_base,
        "Vcol col 0 DC %.6g" % (v_base - 0.85 + vce),
        "Vam1 col c1 DC 0",
        "Vam2 col c2 DC 0",
        "XQ1 c1 rfp e1 0 npn13G2 Nx=%d" % nx,
        "XQ2 c2 rfn e2 0 npn13G2 Nx=%d" % nx,
        "It1 e1 0 DC %.6g" % i_tail,
        "It2 e2 0 DC %.6g" % i_tail,
        "RE1 e1 d1 %.6g" % re,
        "RE2 e2 %s %.6g" % (d2, re)]
    if ce > 0:
        elements += ["CE1 e1 d1 %.6g" % ce, "CE2 e2 %s %.6g" % (d2, ce)]
    if d2 == "d2":
        elements += ["CB d1 d2 %.6g" % cb]

    # Q1's emitter moves with its VCE through self-heating, so the collector
    # source is re-aimed a fixed number of times and the result checked.
    control = ["op",
               "repeat %d" % BIAS_PASSES,
               "  let vcol_aim = v(e1) + %.6g" % vce,
               "  alter vcol dc = $&vcol_aim",
               "  op",
               "end",
               "let vce_q1 = v(c1) - v(e1)",
               "echo bias vce_q1 $&vce_q1"]
    control += ac_points(freqs, "i(vam1)")

    log, _ = run_ngspice(deck_text("transconductor Q1 Q2", elements, control))
    check_vce(read_bias(log, "vce_q1"), vce)
    return read_points(log, freqs)


def check_vce(reached, wanted):
    if abs(reached - wanted) > VCE_TOLERANCE:
        raise StageSimError("Q1 VCE settled at %.4f V, not the %.4f V asked for" % (reached, wanted))


# ------------------------------------------------------------------------------
# Transconductor in the whole core
# ------------------------------------------------------------------------------

def sensed_netlist(netlist):
    """Text of the netlist with a 0 V source in series with XQ1's collector."""
    try:
        _, cell = read_cell(netlist)
        item = instance(cell, "Q1", "npn13G2", netlist)
    except OperatingPointError as error:
        raise StageSimError(str(error)) from None
    if len(item.nodes) != 4:
        raise StageSimError("%s:%d: XQ1 has %d nodes, not 4 (c b e bn)" % (netlist, item.line, len(item.nodes)))

    with open(netlist, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    if re.search(r"(?<![\w.])%s(?![\w.])" % SENSE_NET, "\n".join(lines), re.IGNORECASE):
        raise StageSimError("%s already uses the net name %s" % (netlist, SENSE_NET))
    words = lines[item.line - 1].split()
    if len(words) < 2 or words[1].lower() != item.nodes[0]:
        raise StageSimError("%s:%d: XQ1's collector is not on its first line" % (netlist, item.line))

    lines[item.line - 1:item.line] = ["%s %s %s DC 0" % (SENSE_SOURCE, words[1], SENSE_NET),
                                      " ".join([words[0], SENSE_NET] + words[2:])]
    return "\n".join(lines) + "\n"


def core_transconductance(freqs, corner_table, netlist=NETLIST, bench=BENCH):
    """Gm(f) = i_c1 / (v_rfp - v_rfn) of Q1 and Q2 inside the real mixer_core, in siemens.

    A copy of the netlist, with a 0 V source in series with XQ1's collector, is
    run at the corner with the conversion bench's IF loads and .nodeset. The
    core sets the DC level of every pin itself. The RF pins are driven by ideal
    AC sources through 1 F capacitors, and Gm is taken against the pin voltages
    that reach them. The LO pins are held at AC ground through 1 F capacitors,
    so the LO is at rest with both quad devices of each pair half on. The quad's
    emitter node c1 is then not an ideal AC ground, which barely matters
    because Q1's collector is a current-source output. i_c1 is the AC current
    into Q1's collector, as in transconductor().
    """
    freqs = frequency_list(freqs)
    copy = sensed_netlist(netlist)
    vdd = positive("the corner's vdd", corner_table.get("vdd"))
    temp_c = corner_table.get("temp")
    if isinstance(temp_c, bool) or not isinstance(temp_c, (int, float)) or not math.isfinite(temp_c):
        raise StageSimError("the corner's temp must be a finite number, not %r" % (temp_c,))
    try:
        libraries = lib_lines(corner_table)
        c_if, nodeset = bench_lines(bench)
    except (KitError, OperatingPointError) as error:
        raise StageSimError(str(error)) from None
    except KeyError as error:
        raise StageSimError("the corner table has no %s" % error) from None

    elements = libraries + [
        ".include %s" % CORE_COPY,
        ".param vdd=%.6g" % vdd,
        ".temp %.6g" % temp_c,
        "Vcc vcc 0 {vdd}",
        "Xdut vcc 0 rfp rfn lop lon ifp ifn %s" % TOP,
        "Cif1 ifp 0 %.6g" % c_if,
        "Cif2 ifn 0 %.6g" % c_if,
        "Vrfp srfp 0 DC 0 AC 0.5",
        "Vrfn srfn 0 DC 0 AC 0.5 180",
        "Crfp srfp rfp %g" % COUPLING,
        "Crfn srfn rfn %g" % COUPLING,
        "Clop lop 0 %g" % COUPLING,
        "Clon lon 0 %g" % COUPLING,
        nodeset]
    control = ac_points(freqs, "%s / (v(rfp) - v(rfn))" % SENSE_CURRENT)
    log, _ = run_ngspice(deck_text("transconductor in mixer_core", elements, control), files={CORE_COPY: copy})
    return read_points(log, freqs)


# ------------------------------------------------------------------------------
# Shunt-feedback load
# ------------------------------------------------------------------------------

def shunt_feedback(freqs, nx=2, i_tail=2.96e-3, rl=271.0, rc_load=271.0, rf=998.0, c_if=100e-15,
                   vcc=3.3, hbt_lib="hbt_typ", temp_c=27.0, i_quad=0.0):
    """Zt(f) = (v_ifp - v_ifn) / (i_p - i_n) of the pair Q7, Q8 with RL, RC and RF, in ohms.

    i_p = +i is pushed into outp and i_n = -i into outn. Current into outp
    lowers ifp, so Zt is negative at low frequency. The shared emitter is sunk
    by an ideal i_tail (both sides together), and i_quad is the DC current that
    the quad would draw from each of outp and outn (0 leaves it out).
    """
    freqs = frequency_list(freqs)
    nx = device_count(nx)
    i_tail, rl, rc_load, rf, vcc = (positive(name, value) for name, value in
                                    (("i_tail", i_tail), ("rl", rl), ("rc_load", rc_load),
                                     ("rf", rf), ("vcc", vcc)))
    c_if, i_quad = not_negative("c_if", c_if), not_negative("i_quad", i_quad)

    elements = model_lines(hbt_lib, temp_c) + [
        "Vcc vcc 0 DC %.6g" % vcc,
        "RL1 vcc outp %.6g" % rl,
        "RL2 vcc outn %.6g" % rl,
        "RC1 vcc ifp %.6g" % rc_load,
        "RC2 vcc ifn %.6g" % rc_load,
        "RF1 ifp outp %.6g" % rf,
        "RF2 ifn outn %.6g" % rf,
        "XQ7 ifp outp et 0 npn13G2 Nx=%d" % nx,
        "XQ8 ifn outn et 0 npn13G2 Nx=%d" % nx,
        "It et 0 DC %.6g" % i_tail,
        "Iinp 0 outp DC 0 AC 0.5",
        "Iinn 0 outn DC 0 AC 0.5 180"]
    if c_if > 0:
        elements += ["Cif1 ifp 0 %.6g" % c_if, "Cif2 ifn 0 %.6g" % c_if]
    if i_quad > 0:
        elements += ["Iqp outp 0 DC %.6g" % i_quad, "Iqn outn 0 DC %.6g" % i_quad]

    control = ac_points(freqs, "v(ifp) - v(ifn)")
    log, _ = run_ngspice(deck_text("shunt-feedback load Q7 Q8", elements, control))
    return read_points(log, freqs)


# ------------------------------------------------------------------------------
# Switching quad
# ------------------------------------------------------------------------------

def grid(f_lo, f_rf):
    """Grid frequency on which both drives have whole cycles, and the cycles of each."""
    if f_lo == f_rf:
        raise StageSimError("f_lo and f_rf are both %g Hz, so there is no IF" % f_lo)
    whole = [round(value) for value in (f_lo, f_rf)]
    if any(abs(value - rounded) > WHOLE_HERTZ for value, rounded in zip((f_lo, f_rf), whole)):
        raise StageSimError("f_lo %g Hz and f_rf %g Hz must be whole hertz" % (f_lo, f_rf))
    step = math.gcd(*whole)
    cycles = [value // step for value in whole]
    if max(cycles) > MAX_GRID_CYCLES:
        raise StageSimError("f_lo %g Hz and f_rf %g Hz share no grid of %d cycles or fewer"
                            % (f_lo, f_rf, MAX_GRID_CYCLES))
    return float(step), cycles


def switching(f_lo=2e9, f_rf=2.4e9, nx=2, i_tail=1.45e-3, lo_peak=0.30, lo_cm=2.573, rl=271.0,
              vcc=3.3, hbt_lib="hbt_typ", temp_c=27.0, square=False, rf_fraction=0.02, c_load=0.0):
    """Conversion switching gain V_IF / I_RF of the collector-dotted quad Q3 to Q6, in ohms.

    c1 is sunk by i_tail + i_rf sin(w_rf t) and c2 by i_tail - i_rf sin(w_rf t),
    with i_rf = rf_fraction * i_tail. V_IF is the IF phasor of v(outp) - v(outn)
    and the result is V_IF / (I_RF conj(L)) for f_rf above f_lo, where I_RF is
    the RF phasor and L the unit phasor of the LO fundamental (I_RF is
    conjugated instead when f_lo is above f_rf). Current drawn through RL
    lowers the output, so ideal hard switching gives -(4/pi) RL.
    """
    f_lo, f_rf = positive("f_lo", f_lo), positive("f_rf", f_rf)
    nx = device_count(nx)
    i_tail, lo_peak, lo_cm, rl, vcc, rf_fraction = (
        positive(name, value) for name, value in
        (("i_tail", i_tail), ("lo_peak", lo_peak), ("lo_cm", lo_cm), ("rl", rl), ("vcc", vcc),
         ("rf_fraction", rf_fraction)))
    c_load = not_negative("c_load", c_load)
    f_grid, cycles = grid(f_lo, f_rf)
    f_if = abs(f_rf - f_lo)

    # Timing on the grid: one window of settling, then the window itself
    window = 2 / f_grid
    step = 1 / (f_grid * max(cycles) * SAMPLES_PER_CYCLE)
    period = 1 / f_lo
    if square:
        low, high = lo_cm - lo_peak, lo_cm + lo_peak
        width = period / 2 - LO_EDGE
        lo_p = "PULSE(%.6g %.6g 0 %g %g %.12g %.12g)" % (low, high, LO_EDGE, LO_EDGE, width, period)
        lo_n = "PULSE(%.6g %.6g 0 %g %g %.12g %.12g)" % (high, low, LO_EDGE, LO_EDGE, width, period)
    else:
        lo_p = "SIN(%.6g %.6g %.12g)" % (lo_cm, lo_peak, f_lo)
        lo_n = "SIN(%.6g %.6g %.12g)" % (lo_cm, -lo_peak, f_lo)
    i_rf = rf_fraction * i_tail

    elements = model_lines(hbt_lib, temp_c) + [
        "Vcc vcc 0 DC %.6g" % vcc,
        "RL1 vcc outp %.6g" % rl,
        "RL2 vcc outn %.6g" % rl,
        "XQ3 outp lop c1 0 npn13G2 Nx=%d" % nx,
        "XQ4 outn lon c1 0 npn13G2 Nx=%d" % nx,
        "XQ5 outp lon c2 0 npn13G2 Nx=%d" % nx,
        "XQ6 outn lop c2 0 npn13G2 Nx=%d" % nx,
        "Vlop lop 0 " + lo_p,
        "Vlon lon 0 " + lo_n,
        "It1 c1 0 DC %.6g" % i_tail,
        "It2 c2 0 DC %.6g" % i_tail,
        "Vrf rf 0 DC 0 SIN(0 1 %.12g)" % f_rf,
        "Grf1 c1 0 rf 0 %.6g" % i_rf,
        "Grf2 c2 0 rf 0 %.6g" % -i_rf]
    if c_load > 0:
        elements += ["CL1 outp 0 %.6g" % c_load, "CL2 outn 0 %.6g" % c_load]

    control = ["tran %.12g %.12g 0 %.12g" % (step, 2 * window, step),
               "linearize",
               "set wr_singlescale",
               "set wr_vecnames",
               "let vif = v(outp) - v(outn)",
               "let vlo = v(lop) - v(lon)",
               "let vrf = v(rf) * %.6g" % i_rf,
               "wrdata switching.txt vif vlo vrf"]
    _, (names, data, resolution) = run_ngspice(deck_text("switching quad Q3 to Q6", elements, control),
                                               wave="switching.txt")
    return switching_gain(names, data, resolution, window, f_lo, f_rf, f_if)


def switching_gain(names, data, resolution, window, f_lo, f_rf, f_if):
    for name in ("vif", "vlo", "vrf"):
        if name not in names:
            raise StageSimError("the waveform has no vector %s; it holds %s" % (name, " ".join(names[1:])))
    try:
        step, slack = fft.uniform_step("switching.txt", data[:, 0], resolution)
        first, count, bins = fft.window_bins(data[:, 0], step, slack, window, 2 * window, [f_lo, f_rf, f_if])
    except fft.WaveformError as error:
        raise StageSimError(str(error)) from None

    def phasor(name, frequency):
        samples = data[first:first + count, names.index(name)]
        turns = np.exp(-2j * np.pi * bins[frequency] * np.arange(count) / count)
        return 2 / count * np.sum(samples * turns)

    output, rf, lo = phasor("vif", f_if), phasor("vrf", f_rf), phasor("vlo", f_lo)
    if abs(rf) == 0 or abs(lo) == 0:
        raise StageSimError("the RF or LO drive has no fundamental in the window")
    lo = lo / abs(lo)
    reference = rf * np.conj(lo) if f_rf > f_lo else np.conj(rf) * lo
    return complex(output / reference)


# ------------------------------------------------------------------------------
# Sweep figures
# ------------------------------------------------------------------------------

def crossing(freqs, magnitudes, level, indices):
    """First frequency along indices where the magnitude falls to level, on log axes."""
    for before, after in zip(indices, indices[1:]):
        if magnitudes[after] <= level < magnitudes[before]:
            ratio = math.log(level / magnitudes[before]) / math.log(magnitudes[after] / magnitudes[before])
            return float(math.exp(math.log(freqs[before]) + ratio * math.log(freqs[after] / freqs[before])))
    return None


def band_edges(freqs, values, reference):
    """Frequencies below and above the largest magnitude where it is 3 dB under reference.

    None stands for an edge that the sweep does not reach.
    """
    freqs = frequency_list(freqs)
    magnitudes = np.abs(np.asarray(values, dtype=complex))
    if len(magnitudes) != len(freqs) or len(freqs) < 2:
        raise StageSimError("band edges need two or more frequencies, each with one value")
    if np.any(np.diff(freqs) <= 0):
        raise StageSimError("band edges need frequencies in rising order")
    reference = positive("reference", reference)
    level = reference / math.sqrt(2)
    peak = int(np.argmax(magnitudes))
    if magnitudes[peak] <= level:
        raise StageSimError("the largest magnitude %.6g is not above the 3 dB level %.6g"
                            % (magnitudes[peak], level))
    below = crossing(freqs, magnitudes, level, list(range(peak, -1, -1)))
    above = crossing(freqs, magnitudes, level, list(range(peak, len(freqs))))
    return below, above


def sweep(low, high):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(round(decades * SWEEP_POINTS)) + 1)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def edge_text(value, sweep_freqs, side):
    if value is None:
        bound = sweep_freqs[0] if side == "below" else sweep_freqs[-1]
        return "none %s %.3g Hz" % (side, bound)
    return "%.4g Hz" % value


def report_gm(arguments):
    design = dict(nx=arguments.nx, i_tail=arguments.i_tail, vce=arguments.vce, re=arguments.re,
                  hbt_lib=arguments.lib, temp_c=arguments.temp)
    points = [10e6, 2.4e9, 10e9]
    values = transconductor(points, ce=arguments.ce, cb=arguments.cb, **design)
    for frequency, value in zip(points, values):
        print("gm_at_%.4g_hz = %.5g mS at %.4g deg" % (frequency, abs(value) * 1e3, np.angle(value, deg=True)))

    # Gm0 is the low-frequency value with CB shorted and CE open, above the thermal pole
    gm0 = abs(transconductor([1e9], ce=0.0, cb=math.inf, **design)[0])
    print("gm0 = %.5g mS (CB shorted, CE open, 1 GHz)" % (gm0 * 1e3))
    freqs = sweep(1e6, 100e9)
    values = transconductor(freqs, ce=arguments.ce, cb=arguments.cb, **design)
    peak = int(np.argmax(np.abs(values)))
    print("gm_peak = %.5g mS at %.4g Hz" % (abs(values[peak]) * 1e3, freqs[peak]))
    below, above = band_edges(freqs, values, gm0)
    print("gm_3db_low = %s" % edge_text(below, freqs, "below"))
    print("gm_3db_high = %s" % edge_text(above, freqs, "above"))


def report_zt(arguments):
    design = dict(nx=arguments.nx, i_tail=arguments.i_tail, rl=arguments.rl, rc_load=arguments.rc_load,
                  rf=arguments.rf, c_if=arguments.c_if, vcc=arguments.vcc, hbt_lib=arguments.lib,
                  temp_c=arguments.temp, i_quad=arguments.i_quad)
    points = [10e6, 0.4e9, 4e9]
    values = shunt_feedback(points, **design)
    for frequency, value in zip(points, values):
        print("zt_at_%.4g_hz = %.5g ohm at %.4g deg" % (frequency, abs(value), np.angle(value, deg=True)))

    freqs = sweep(10e6, 100e9)
    values = shunt_feedback(freqs, **design)
    peak = int(np.argmax(np.abs(values)))
    print("zt_peak = %.5g ohm at %.4g Hz" % (abs(values[peak]), freqs[peak]))
    below, above = band_edges(freqs, values, abs(values[0]))
    print("zt_3db = %s (against %.5g ohm at %.3g Hz)" % (edge_text(above, freqs, "above"), abs(values[0]), freqs[0]))


def report_switching(arguments):
    value = switching(arguments.f_lo, arguments.f_rf, nx=arguments.nx, i_tail=arguments.i_tail,
                      lo_peak=arguments.lo_peak, lo_cm=arguments.lo_cm, rl=arguments.rl, vcc=arguments.vcc,
                      hbt_lib=arguments.lib, temp_c=arguments.temp, square=arguments.square,
                      rf_fraction=arguments.rf_fraction, c_load=arguments.c_load)
    ideal = 4 / math.pi * arguments.rl
    print("switching_gain = %.5g ohm at %.4g deg (%s LO, %.4g of 4 RL / pi)"
          % (abs(value), np.angle(value, deg=True), "square" if arguments.square else "sine", abs(value) / ideal))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flowquad.analysis.stage_sims",
                                     description="ngspice figures of the mixer stages at the design values")
    stages = parser.add_subparsers(dest="stage", required=True)

    def common(stage):
        stage.add_argument("--lib", default="hbt_typ", choices=LIBRARIES)
        stage.add_argument("--temp", type=float, default=27.0, help="deg C")

    gm = stages.add_parser("transconductor", help="Gm of Q1 and Q2")
    gm.add_argument("--nx", type=int, default=4)
    gm.add_argument("--i-tail", type=float, default=1.45e-3, help="A, each side")
    gm.add_argument("--vce", type=float, default=0.81, help="V, Q1 in the core at tt")
    gm.add_argument("--re", type=float, default=30.1)
    gm.add_argument("--ce", type=float, default=0.49e-12)
    gm.add_argument("--cb", type=float, default=5.0e-12)
    common(gm)

    zt = stages.add_parser("shunt_feedback", help="Zt of Q7 and Q8 with RL, RC and RF")
    zt.add_argument("--nx", type=int, default=2)
    zt.add_argument("--i-tail", type=float, default=2.96e-3, help="A, both sides")
    zt.add_argument("--rl", type=float, default=271.0)
    zt.add_argument("--rc-load", type=float, default=271.0)
    zt.add_argument("--rf", type=float, default=998.0)
    zt.add_argument("--c-if", type=float, default=100e-15)
    zt.add_argument("--vcc", type=float, default=3.3)
    zt.add_argument("--i-quad", type=float, default=1.444e-3, help="A, quad DC at each output in the core at tt")
    common(zt)

    quad = stages.add_parser("switching", help="conversion switching gain of Q3 to Q6")
    quad.add_argument("--f-lo", type=float, default=2e9)
    quad.add_argument("--f-rf", type=float, default=2.4e9)
    quad.add_argument("--nx", type=int, default=2)
    quad.add_argument("--i-tail", type=float, default=1.45e-3, help="A, each side")
    quad.add_argument("--lo-peak", type=float, default=0.30, help="V, each side")
    quad.add_argument("--lo-cm", type=float, default=2.573, help="V, LO common mode in the core at tt")
    quad.add_argument("--rl", type=float, default=271.0)
    quad.add_argument("--vcc", type=float, default=3.3)
    quad.add_argument("--square", action="store_true")
    quad.add_argument("--rf-fraction", type=float, default=0.02)
    quad.add_argument("--c-load", type=float, default=0.0)
    common(quad)

    arguments = parser.parse_args(argv)
    report = {"transconductor": report_gm, "shunt_feedback": report_zt, "switching": report_switching}
    try:
        report[arguments.stage](arguments)
    except StageSimError as error:
        print("flowquad.analysis.stage_sims: %s" % error, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
