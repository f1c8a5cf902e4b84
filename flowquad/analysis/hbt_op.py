# ==============================================================================
# hbt_op.py  One npn13G2 operating point from ngspice and the card
# ==============================================================================

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import asdict, dataclass, field, fields

from .kit import KitError, ModelCard, corner as read_corner, models_dir

ROOT         = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LIMITS       = os.path.join(ROOT, "signoff", "mixer.limits.toml")
DEVICE       = "q.x1.qnpn13g2"
SHOW_KEYS    = ("ic", "ib", "gm", "cbe", "cbc", "cbep", "cbcp")
PRINT_KEYS   = ("v(b)", "v(x1.t)")
DRIVE_STEPS  = 20
IC_TOLERANCE = 1e-4         # relative
NUMBER       = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

UNITS = {"nx": "", "corner": "", "temp_c": "C", "ic": "A", "vce": "V", "vcs": "V", "vbe": "V", "ib": "A",
         "gm": "S", "cbe": "F", "cbc": "F", "cbep": "F", "ccs": "F", "temp_rise": "K", "tf": "s",
         "cje0": "F", "cbeo": "F", "cbco": "F", "rb": "ohm", "re": "ohm", "rc": "ohm", "rsub": "ohm", "csub": "F"}

# Base current drive, stepped until the collector current is the one asked for.
# The drive is held in an ngspice string variable because every op opens a new
# plot, and a vector made by let in the last plot is not seen from the next.
DECK = """\
npn13G2 operating point at a set collector current
.lib {hbt_lib}
.temp {temp_c!r}
Ib   0  b  {drive!r}
Vce  c  0  {vce!r}
Vsub bn 0  {vsub!r}
X1   c  b  0  bn npn13G2 Nx={nx!r}
.control
set num_threads=1
set drive = {drive!r}
repeat {steps}
  alter ib dc = $drive
  op
  let next = $drive * {ic!r} / (-i(vce))
  set drive = "$&next"
end
show {device}
print {prints}
.endc
.end
"""


class OperatingPointError(Exception):
    """A simulation or a saved operating point cannot give every device value."""


@dataclass
class HbtPoint:
    nx: float
    corner: str
    temp_c: float
    ic: float
    vce: float
    vcs: float
    vbe: float
    ib: float
    gm: float
    cbe: float
    cbc: float
    cbep: float
    ccs: float
    temp_rise: float
    tf: float
    cje0: float
    cbeo: float
    cbco: float
    rb: float
    re: float
    rc: float
    rsub: float
    csub: float
    sources: dict = field(default_factory=dict)

    def write(self, path):
        write_json(self, path)

    @classmethod
    def read(cls, path):
        return cls.from_dict(load_json(path), path)

    @classmethod
    def from_dict(cls, data, where):
        return cls(**checked_fields(cls, data, where, {"corner": str, "sources": dict}))

    def table(self):
        lines = ["%-10s %-12s %-4s %s" % ("quantity", "value", "unit", "source")]
        for name, value in asdict(self).items():
            if name != "sources":
                text = value if isinstance(value, str) else "%.4g" % value
                lines.append("%-10s %-12s %-4s %s" % (name, text, UNITS[name], self.sources.get(name, "")))
        return "\n".join(lines)


# ------------------------------------------------------------------------------
# JSON
# ------------------------------------------------------------------------------

def write_json(point, path):
    with open(path, "w") as handle:
        json.dump(asdict(point), handle, indent=2)
        handle.write("\n")


def load_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except FileNotFoundError:
        raise OperatingPointError("no operating point file at %s" % path) from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise OperatingPointError("cannot read %s: %s" % (path, error)) from None


def checked_fields(cls, data, where, kinds):
    """Every field of cls from data, numbers finite and the rest of the kind given."""
    if not isinstance(data, dict):
        raise OperatingPointError("%s: not a JSON object" % where)
    values = {}
    for item in fields(cls):
        if item.name not in data:
            raise OperatingPointError("%s: field %s is missing" % (where, item.name))
        value = data[item.name]
        kind = kinds.get(item.name)
        if kind is None:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise OperatingPointError("%s: field %s is %r, not a number" % (where, item.name, value))
            value = float(value)
        elif not isinstance(value, kind):
            raise OperatingPointError("%s: field %s is %r, not a %s" % (where, item.name, value, kind.__name__))
        values[item.name] = value
    return values


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run_ngspice(deck, workdir):
    """Run a deck in batch mode in workdir, logging to workdir/run.log."""
    program = shutil.which("ngspice")
    if program is None:
        raise OperatingPointError("ngspice is not on PATH")
    try:
        spiceinit = os.path.join(os.path.dirname(models_dir()), ".spiceinit")
        shutil.copy(spiceinit, workdir)
    except (KitError, OSError) as error:
        raise OperatingPointError("cannot set up ngspice in %s: %s" % (workdir, error)) from None

    with open(os.path.join(workdir, "deck.cir"), "w") as handle:
        handle.write(deck)
    result = subprocess.run([program, "-b", "deck.cir"], cwd=workdir, text=True, errors="replace",
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    log = os.path.join(workdir, "run.log")
    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        complaints = [line.strip() for line in result.stdout.splitlines() if re.search(r"error|fail", line, re.I)]
        raise OperatingPointError("ngspice exited with %d (%s), see %s"
                                  % (result.returncode, complaints[0] if complaints else "no message", log))
    return log


def read_log(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except FileNotFoundError:
        raise OperatingPointError("no ngspice output at %s" % path) from None


def number(text, what, where):
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise OperatingPointError("%s: %s is %r, not a number" % (where, what, text))
    return float(text)


def show_values(text, device, keys, where):
    """Values that ngspice's show prints for one device."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.fullmatch(r"\s*device\s+%s\s*" % re.escape(device), line)), None)
    if start is None:
        raise OperatingPointError("%s: no show output of %s" % (where, device))
    found = {}
    for line in lines[start + 1:]:
        match = re.fullmatch(r"\s+(\w+)\s+(\S+)\s*", line)
        if not match:
            break
        found[match.group(1)] = match.group(2)
    values = {}
    for key in keys:
        if key not in found:
            raise OperatingPointError("%s: show output of %s has no %s" % (where, device, key))
        values[key] = number(found[key], "%s of %s" % (key, device), where)
    return values


def printed_values(text, keys, where):
    """Values of print lines such as 'v(b) = 8.31e-01'."""
    found = dict(re.findall(r"^(\S+) = (\S+)\s*$", text, re.MULTILINE))
    values = {}
    for key in keys:
        if key not in found:
            raise OperatingPointError("%s: no printed value of %s" % (where, key))
        values[key] = number(found[key], key, where)
    return values


# ------------------------------------------------------------------------------
# One device
# ------------------------------------------------------------------------------

def read_run(log, ic):
    """Simulator values of a drive run, held to the collector current asked for."""
    text = read_log(log)
    values = show_values(text, DEVICE, SHOW_KEYS, log)
    values.update(printed_values(text, PRINT_KEYS, log))
    if abs(values["ic"] / ic - 1) > IC_TOLERANCE:
        raise OperatingPointError("%s: collector current %.6g A after %d drive steps, not %.6g A"
                                  % (log, values["ic"], DRIVE_STEPS, ic))
    return values


def simulate(nx, ic, vce, corner, temp_c=None, workdir=None, vsub=0.0):
    """npn13G2 at collector current ic and VCE, emitter at 0 and substrate at vsub.

    Self-heating stays on (selft=1, the kit default). The card's resistances are
    taken at the junction temperature that ngspice reports, because VBIC maps
    them there, while tf follows the kit's temper expression at ambient."""
    temp_c = corner["temp"] if temp_c is None else temp_c
    if ic <= 0 or nx <= 0:
        raise OperatingPointError("collector current and Nx must be positive, got %g A and %g" % (ic, nx))
    card = ModelCard.for_corner(corner)

    deck = DECK.format(hbt_lib="cornerHBT.lib " + card.section, temp_c=temp_c, drive=ic / 500, vce=vce,
                       vsub=vsub, nx=nx, steps=DRIVE_STEPS, ic=ic, device=DEVICE, prints=" ".join(PRINT_KEYS))
    if workdir is None:
        with tempfile.TemporaryDirectory(prefix="hbt_op_") as scratch:
            values = read_run(run_ngspice(deck, scratch), ic)
    else:
        values = read_run(run_ngspice(deck, workdir), ic)

    rise = values["v(x1.t)"]
    junction = temp_c + rise
    factor = "%s factor" % card.section
    mapped = "model card, %s, VBIC (T/Tnom)^%%s at the junction %.1f C" % (factor, junction)
    simulator = "simulator at the junction %.1f C" % junction
    sources = {"nx": "input", "corner": "input", "temp_c": "input", "vce": "input", "vcs": "input",
               "ic": "simulator", "vbe": "simulator, terminal V(b) - V(e)", "ib": "simulator",
               "gm": simulator + ", intrinsic", "cbe": simulator + ", intrinsic",
               "cbc": simulator + ", intrinsic", "cbep": simulator + ", extrinsic B-C (parasitic BE)",
               "ccs": simulator + ", cbcp (parasitic BC)", "temp_rise": "simulator, thermal node (selft=1)",
               "tf": "model card, %s, temper %.1f C" % (factor, temp_c),
               "cje0": "model card, %s, zero bias at tnom" % factor,
               "cbeo": "model card, overlap", "cbco": "model card, overlap",
               "rb": mapped % "xrb" + ", rbi at zero bias",
               "re": mapped % "xre", "rc": mapped % "xrc" + ", rci ohmic",
               "rsub": "model card, subcircuit Rsub", "csub": "model card, subcircuit Csub"}

    return HbtPoint(nx=float(nx), corner=corner["name"], temp_c=float(temp_c), ic=values["ic"], vce=float(vce),
                    vcs=float(vce - vsub), vbe=values["v(b)"], ib=values["ib"], gm=values["gm"],
                    cbe=values["cbe"], cbc=values["cbc"], cbep=values["cbep"], ccs=values["cbcp"],
                    temp_rise=rise, tf=card.tf(nx, temp_c), cje0=card.cje(nx),
                    cbeo=card.parameter("cbeo", nx), cbco=card.parameter("cbco", nx),
                    rb=card.rbx(nx, junction) + card.rbi(nx, junction), re=card.re(nx, junction),
                    rc=card.rcx(nx, junction) + card.rci(nx, junction), rsub=card.rsub(nx), csub=card.csub(nx),
                    sources=sources)


def emitter_resistance_table(nx_values, corners):
    """re in ohms by corner name and Nx at each corner's temperature, no self-heating."""
    table = {}
    for corner_table in corners:
        card = ModelCard.for_corner(corner_table)
        table[corner_table["name"]] = {nx: card.re(nx, corner_table["temp"]) for nx in nx_values}
    return table


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flowquad.analysis.hbt_op",
                                     description="Operating point of one npn13G2")
    parser.add_argument("--nx", type=float, required=True)
    parser.add_argument("--ic", type=float, required=True, help="collector current in A")
    parser.add_argument("--vce", type=float, required=True, help="VCE in V")
    parser.add_argument("--vsub", type=float, default=0.0, help="substrate voltage from the emitter in V")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", type=float, help="temperature in C, the corner's by default")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--json", help="write the point to this file")
    arguments = parser.parse_args(argv)

    try:
        corner_table = read_corner(arguments.limits, arguments.corner)
        point = simulate(arguments.nx, arguments.ic, arguments.vce, corner_table, arguments.temp,
                         vsub=arguments.vsub)
        if arguments.json:
            point.write(arguments.json)
    except (OperatingPointError, KitError, OSError) as error:
        print("flowquad.analysis.hbt_op: %s" % error, file=sys.stderr)
        return 2
    print(point.table())
    return 0


if __name__ == "__main__":
    sys.exit(main())
