# ==============================================================================
# report.py  Predicted gain, bandwidths and poles of the mixer core
# ==============================================================================

import argparse
import math
import os
import sys
import tempfile
from dataclasses import replace

import numpy as np

from . import closed
from ..sweep import crossing
from .core_point import BENCH, NETLIST, CorePoint, core_point
from .hbt_op import LIMITS, OperatingPointError, emitter_resistance_table, simulate
from .kit import KitError, corner as read_corner, corners as read_corners, rsil_tc_ppm
from .matrix import Amplifier, AnalysisError, Core, Switch, conversion_gain

F_LO        = 2.0e9
F_RF        = 2.4e9
F_IF        = 0.4e9
IF_SWEEP    = np.geomspace(10e6, 40e9, 121)
RF_SWEEP    = np.geomspace(0.45e9, 60e9, 121)
REFERENCE_IF = 10e6     # the IF sweep's flat-band reference


# ------------------------------------------------------------------------------
# Element values from the operating points
# ------------------------------------------------------------------------------

def amplifier(point):
    """A time-invariant device at its bias; C_mu is the intrinsic, extrinsic and
    overlap base-collector capacitance together."""
    return Amplifier(gm=point.gm, cbe=point.cbe + point.cbeo, cbc=point.cbc + point.cbep + point.cbco,
                     rb=point.rb, re=point.re, ccs=point.ccs, rsub=point.rsub, csub=point.csub)


def switch(on, rest):
    """A quad device hard-switched: on, it carries the whole pair current (the
    point `on`); off, its junction holds the zero-bias depletion charge."""
    return Switch(g_on=on.gm, c_on=on.cbe + on.cbeo, c_off=rest.cje0 + rest.cbeo,
                  rb=on.rb, re=on.re, ccs=rest.ccs, rsub=rest.rsub, csub=rest.csub)


def core_values(point, quad_on, r_lo=50.0):
    return Core(transconductor=amplifier(point.transconductor), quad=switch(quad_on, point.quad),
                feedback=amplifier(point.feedback), re=point.re, ce=point.ce, cb=point.cb,
                rl=point.rl, rc=point.rc_load, rf=point.rf, c_if=point.c_if, c_tail=point.c_tail, r_lo=r_lo)


def quad_on_point(point, corner_table, workdir=None):
    """The quad device carrying both devices' current, at its DC VCE."""
    quad = point.quad
    return simulate(quad.nx, 2 * quad.ic, quad.vce, corner_table, workdir=workdir, vsub=quad.vce - quad.vcs)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def db(value):
    return 20 * math.log10(abs(value))


def if_response(core, f_lo=F_LO, sweep=IF_SWEEP):
    return np.array([db(conversion_gain(core, f_lo + f_if, f_if)) for f_if in sweep])


def rf_response(core, f_if=F_IF, sweep=RF_SWEEP):
    return np.array([db(conversion_gain(core, f_rf, f_if)) for f_rf in sweep])


def if_figures(frequencies, gains_db, reference_db):
    """3-dB IF bandwidth and peaking against the flat-band reference."""
    peak = int(np.argmax(gains_db))
    return {"if_bw_hz": crossing(frequencies, gains_db, reference_db - 3),
            "if_peaking_db": max(0.0, float(gains_db[peak]) - reference_db),
            "if_peak_hz": float(frequencies[peak])}


def figures(core):
    """Gain at the design frequencies, the 3-dB bandwidths and the IF peaking.

    The IF bandwidth is taken against the gain at an IF of 10 MHz with the LO at
    2.0 GHz; the RF bandwidth against the gain at 2.4 GHz with the IF at 0.4 GHz.
    """
    gain = db(conversion_gain(core, F_RF, F_IF))
    reference_if = db(conversion_gain(core, F_LO + REFERENCE_IF, REFERENCE_IF))
    rf_gains = rf_response(core)
    upper = RF_SWEEP >= F_RF
    return {
        "gain_db": gain,
        "if_reference_db": reference_if,
        **if_figures(IF_SWEEP, if_response(core), reference_if),
        "rf_bw_hz": crossing(RF_SWEEP[upper], rf_gains[upper], gain - 3),
        "halved_rf_db": db(conversion_gain(replace(core, rf=core.rf / 2), F_RF, F_IF)) - gain,
        "lsb_gain_db": db(conversion_gain(core, F_LO - F_IF, F_IF, excite=-1)),
    }


def limited(value, top):
    return "above %.1f GHz (sweep top, a lower bound)" % (top / 1e9) if value is None else "%.2f GHz" % (value / 1e9)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(point, core, corners_list):
    values = figures(core)
    forms = closed.evaluate(core, F_RF, F_IF)
    lines = ["Hand analysis of mixer_core at %s (%.2f V, %.0f C)" % (point.corner, point.vdd, point.temp_c), ""]

    lines.append("Conversion gain, LO %.1f GHz, RF %.1f GHz, IF %.1f GHz" % (F_LO / 1e9, F_RF / 1e9, F_IF / 1e9))
    lines.append("  conversion matrix            %7.2f dB" % values["gain_db"])
    lines.append("  closed forms (product)       %7.2f dB" % db(forms["gain"]))
    lines.append("  simple (2/pi) RF/(RE + 1/gm) %7.2f dB" % db(forms["simple_gain"]))
    lines.append("  halved RF                    %+7.2f dB" % values["halved_rf_db"])
    lines.append("  lower sideband, RF %.1f GHz  %7.2f dB" % ((F_LO - F_IF) / 1e9, values["lsb_gain_db"]))
    lines.append("")
    lines.append("Bandwidths")
    lines.append("  IF 3 dB, LO %.1f GHz          %s" % (F_LO / 1e9, limited(values["if_bw_hz"], IF_SWEEP[-1])))
    lines.append("  IF peaking                   %7.2f dB at %.2f GHz" % (values["if_peaking_db"],
                                                                         values["if_peak_hz"] / 1e9))
    lines.append("  RF 3 dB, IF %.1f GHz          %s" % (F_IF / 1e9, limited(values["rf_bw_hz"], RF_SWEEP[-1])))
    lines.append("")
    lines.append("Closed forms")
    for name, value, unit in closed.table(forms):
        lines.append("  %-28s %12.4g %s" % (name, value, unit))
    lines.append("")
    lines.append("HBT emitter resistance re (ohm) by Nx, model card at each corner's temperature")
    table = emitter_resistance_table([1, 2, 4, 8, 10], corners_list)
    lines.append("  %-10s" % "corner" + "".join("%9s" % ("Nx %d" % nx) for nx in (1, 2, 4, 8, 10)))
    for name, row in table.items():
        lines.append("  %-10s" % name + "".join("%9.2f" % row[nx] for nx in (1, 2, 4, 8, 10)))
    lines.append("  rsil first-order TC %.0f ppm/K; RE = %.2f ohm at this corner" % (rsil_tc_ppm(), point.re))
    lines.append("")
    lines.append("Loaded transimpedance %.1f ohm against RF = %.1f ohm (RL = %.1f ohm, loop gain %.2f)"
                 % (abs(forms["zt0"]), point.rf, point.rl, forms["loop_gain"]))
    return "\n".join(lines), values, forms


def analyse(corner_name, limits=LIMITS, netlist=NETLIST, bench=BENCH, workdir=None):
    corner_table = read_corner(limits, corner_name)
    with tempfile.TemporaryDirectory(prefix="analysis_") as scratch:
        run = workdir or scratch
        point = core_point(corner_table, netlist, bench, workdir=_folder(run, "core"))
        on = quad_on_point(point, corner_table, workdir=_folder(run, "quad_on"))
    return point, on, core_values(point, on)


def _folder(run, name):
    path = os.path.join(run, name)
    os.makedirs(path, exist_ok=True)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flowquad.analysis.report",
                                     description="Predicted conversion gain, bandwidths, poles and zeros of mixer_core")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--bench", default=BENCH)
    parser.add_argument("--point", help="read the core point from this JSON instead of simulating")
    arguments = parser.parse_args(argv)

    try:
        corner_table = read_corner(arguments.limits, arguments.corner)
        if arguments.point:
            point = CorePoint.read(arguments.point)
            on = quad_on_point(point, corner_table)
            core = core_values(point, on)
        else:
            point, on, core = analyse(arguments.corner, arguments.limits, arguments.netlist, arguments.bench)
        text, _, _ = report(point, core, list(read_corners(arguments.limits).values()))
    except (OperatingPointError, KitError, AnalysisError, OSError) as error:
        print("flowquad.analysis.report: %s" % error, file=sys.stderr)
        return 2
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
