# ==============================================================================
# test_headroom_bench.py  Worst-case picks of the headroom deck
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

DECK = os.path.join(ROOT, "benches", "headroom.sp")
KIT  = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice")

# A stand-in for mixer_core whose inner nets are held by sources, so every
# figure of the deck is known in advance. The LO pins sit at lo_cm and carry
# the bench's LO on top; one npn13G2 gives the probe script a device.
STAND_IN = """\
* headroom stand-in
.subckt mixer_core vcc gnd rfp rfn lop lon ifp ifn
Voutp outp gnd {outp}
Voutn outn gnd {outn}
Vc1   c1   gnd {c1}
Vc2   c2   gnd {c2}
Ve1   e1   gnd {e1}
Ve2   e2   gnd {e2}
Vet   et   gnd 2.0
Vcm   cm   gnd {lo_cm}
Rlop  lop  cm  2k
Rlon  lon  cm  2k
Rrfp  rfp  gnd 2k
Rrfn  rfn  gnd 2k
Rifp  ifp  gnd 1k
Rifn  ifn  gnd 1k
Vb1   b1   gnd 0.8
XQ1   c1 b1 e1 gnd npn13G2 Nx=2
.ends
"""

HEADER = """\
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27
.param vdd=3.3
.include stand_in.spice
"""


def run_deck(directory, **levels):
    if not shutil.which("ngspice") or not os.path.isdir(KIT):
        pytest.fail("ngspice on PATH and the ihp-sg13g2 kit under PDK_ROOT are needed")
    shutil.copy(os.path.join(KIT, ".spiceinit"), directory)
    netlist = directory / "stand_in.spice"
    netlist.write_text(STAND_IN.format(**levels))

    probes = directory / "build" / "benches" / "headroom_probes.inc"
    probes.parent.mkdir(parents=True)
    write = subprocess.run([sys.executable, "-m", "flowquad.hbt_probes", "write", str(netlist),
                            "--top", "mixer_core", "--prefix", "xdut",
                            "--nets", "vcc,0,rfp,rfn,lop,lon,ifp,ifn", "--out", str(probes)],
                           cwd=ROOT, capture_output=True, text=True)
    assert write.returncode == 0, write.stderr

    title, body = open(DECK).read().split("\n", 1)
    deck = title + "\n" + HEADER + body.replace("$ROOT", str(directory))
    (directory / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=directory, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)}
    return figures, result.stdout


LEVELS = dict(outp=2.9, outn=2.8, c1=1.7, c2=1.5, e1=0.5, e2=0.6, lo_cm=2.4)


@pytest.mark.parametrize("swap", [False, True])
def test_quad_and_tail_picks_in_both_orders(tmp_path, swap):
    levels = dict(LEVELS)
    if swap:
        levels.update(outp=LEVELS["outn"], outn=LEVELS["outp"], c1=LEVELS["c2"], c2=LEVELS["c1"],
                      e1=LEVELS["e2"], e2=LEVELS["e1"])
    figures, log = run_deck(tmp_path, **levels)

    quad_vce = min(levels[out] - levels[emitter] for out in ("outp", "outn") for emitter in ("c1", "c2"))
    assert figures["quad_vce_min_v"] == pytest.approx(quad_vce, abs=1e-4), log
    assert figures["tail_vd_min_v"] == pytest.approx(min(levels["e1"], levels["e2"]), abs=1e-4), log
    assert figures["vce_max_v"] == pytest.approx(levels["c1"] - levels["e1"], abs=1e-4), log

    # The LO peak reaches about 0.30 V above lo_cm on either pin, so the worst
    # forward bias is taken against the lower quad output.
    forward = figures["quad_vbc_max_v"] - (levels["lo_cm"] - min(levels["outp"], levels["outn"]))
    assert 0.28 < forward < 0.32, log


def test_missing_probe_script_fails_the_run(tmp_path):
    figures, log = run_deck(tmp_path, **LEVELS)
    assert "vce_max_v" in figures

    (tmp_path / "build" / "benches" / "headroom_probes.inc").unlink()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert not re.search(r"^vce_max_v = [-+0-9.eE]+\s*$", result.stdout, re.MULTILINE), result.stdout
