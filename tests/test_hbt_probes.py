# ==============================================================================
# test_hbt_probes.py  HBT list and VCE probes from a netlist
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, fails
from flowquad.hbt_probes import Hbt, find_hbts, parse_netlist

HERE       = os.path.join(CASES, "hbt_probes")
CELL       = os.path.join(HERE, "cell.spice")
TOP        = ["--top", "probe_cell", "--prefix", "xdut"]
BENCH_NETS = "hi,lo,bias"
CELL_HBTS  = [Hbt("xdut.xq1",    "xdut.c1", "xdut.e1"),
              Hbt("xdut.xq3",    "xdut.c3", "0"),
              Hbt("xdut.xl.xq2", "lo",      "xdut.xl.emit")]
KIT        = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice")

BENCH = """\
* hbt probe bench
.lib cornerHBT.lib hbt_typ
.param nx=1
.include cell.spice
Vhi   hi   0 {high}
Vlo   lo   0 {low}
Vbias bias 0 0.8
Xdut hi lo bias probe_cell
.control
set num_threads=1
op
source probes.ngs
print v(hi) v(lo) v(xdut.c1) v(xdut.e1) v(xdut.c3) v(xdut.xl.emit)
echo maximum $vce_max_device $&vce_max_all
tran 0.1n 1n
source probes.ngs
echo maximum $vce_max_device $&vce_max_all
.endc
.end
"""


def run(*arguments):
    command = [sys.executable, "-m", "flowquad.hbt_probes", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def write(netlist, out, nets=BENCH_NETS):
    return run("write", netlist, *TOP, "--nets", nets, "--out", out)


def check(netlist, log):
    return run("check", netlist, log, *TOP)


# ------------------------------------------------------------------------------
# Netlist to HBT list
# ------------------------------------------------------------------------------

def test_two_levels_and_port_mapping():
    hbts = find_hbts(parse_netlist(CELL), "probe_cell", "xdut", BENCH_NETS.split(","))
    assert hbts == CELL_HBTS


def test_script_has_one_probe_per_hbt(tmp_path):
    out = tmp_path / "probes.ngs"
    result = write(CELL, out)
    assert result.returncode == 0, result.stderr

    lines = out.read_text().splitlines()
    assert lines[0] == "*ng_script"
    echoes = [line for line in lines if line.startswith("echo ")]
    assert echoes == ["echo probe %s vce_max = $&vce_probe" % hbt.device for hbt in CELL_HBTS]
    assert 'let vce_probe = vecmax(v("lo") - v("xdut.xl.emit"))' in lines
    assert 'let vce_probe = vecmax(v("xdut.c3") - 0)' in lines


def test_write_rejects_wrong_net_count(tmp_path):
    fails(write(CELL, tmp_path / "probes.ngs", nets="hi,lo"), "probe_cell has 3 ports")


def test_expressions_and_case(tmp_path):
    path = tmp_path / "spaced.spice"
    path.write_text(".SUBCKT Top A B params: w={ 2 * n }\nXQ a B Emit 0 NPN13G2 Nx = { n * 2 } m='w'\n.ENDS\n")
    assert find_hbts(parse_netlist(str(path)), "top", "X1", ["p", "gnd"]) == [Hbt("x1.xq", "p", "x1.emit")]


# ------------------------------------------------------------------------------
# Log check
# ------------------------------------------------------------------------------

def test_check_passes():
    result = check(CELL, os.path.join(HERE, "cell.log"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "hbt_count = 3\n"


@pytest.mark.parametrize("netlist, log, message", [
    ("cell.spice",    "dropped.log", "no probe of 1 npn13G2: xdut.xl.xq2"),
    ("cell.spice",    "extra.log",   "not in the netlist: xdut.xq9"),
    ("cell.spice",    "garbled.log", "probe of xdut.xq3 has no number"),
    ("cell.spice",    "absent.log",  "no log at"),
    ("absent.spice",  "cell.log",    "no netlist at"),
    ("garbled.spice", "cell.log",    ".subckt probe_cell has no .ends"),
    ("no_hbt.spice",  "cell.log",    "no npn13G2 below probe_cell"),
])
def test_check_fails(netlist, log, message):
    fails(check(os.path.join(HERE, netlist), os.path.join(HERE, log)), message)


def test_check_fails_on_uneven_passes(tmp_path):
    lines = open(os.path.join(HERE, "cell.log")).read().splitlines()
    last = max(index for index, line in enumerate(lines) if line.startswith("probe xdut.xq3 "))
    log = tmp_path / "uneven.log"
    log.write_text("\n".join(lines[:last] + lines[last + 1:]) + "\n")
    fails(check(CELL, log), "xdut.xq1 probed 2 times but xdut.xq3 1 times")


def test_check_fails_on_binary_log(tmp_path):
    log = tmp_path / "binary.log"
    log.write_bytes(open(os.path.join(HERE, "cell.log"), "rb").read()[:200] + b"\0\x8f\xff")
    fails(check(CELL, log), "is not text")


# ------------------------------------------------------------------------------
# ngspice with the kit
# ------------------------------------------------------------------------------

def simulate(directory, netlist_text, high, low):
    if not shutil.which("ngspice") or not os.path.isdir(KIT):
        pytest.fail("ngspice on PATH and the ihp-sg13g2 kit under PDK_ROOT are needed")
    shutil.copy(os.path.join(KIT, ".spiceinit"), directory)
    (directory / "cell.spice").write_text(netlist_text)
    (directory / "bench.cir").write_text(BENCH.format(high=high, low=low))

    result = write(CELL, directory / "probes.ngs")
    assert result.returncode == 0, result.stderr
    run_log = subprocess.run(["ngspice", "-b", "bench.cir"], cwd=directory, text=True,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             env=dict(os.environ, PDK="ihp-sg13g2"))
    (directory / "bench.log").write_text(run_log.stdout)
    return run_log.stdout


def printed(log, pattern):
    return [match.groups() for match in re.finditer(pattern, log, re.MULTILINE)]


@pytest.mark.parametrize("high, low, winner", [(3.0, 2.0, "xdut.xq1"), (2.0, 3.0, "xdut.xl.xq2")])
def test_ngspice_reports_vce_and_maximum(tmp_path, high, low, winner):
    log = simulate(tmp_path, open(CELL).read(), high, low)

    nodes = {name: float(value) for name, value in printed(log, r"^v\((\S+)\) = (\S+)$")}
    nodes["0"] = 0.0
    expected = {hbt.device: nodes[hbt.collector] - nodes[hbt.emitter] for hbt in CELL_HBTS}
    probes = printed(log, r"^probe (\S+) vce_max = (\S+)$")
    assert [device for device, _ in probes] == list(expected) * 2
    for device, value in probes:
        assert float(value) == pytest.approx(expected[device], abs=1e-3)

    assert max(expected, key=expected.get) == winner
    for device, value in printed(log, r"^maximum (\S+) (\S+)$"):
        assert device == winner
        assert float(value) == pytest.approx(expected[winner], abs=1e-3)
    assert len(printed(log, r"^maximum ")) == 2

    result = check(CELL, tmp_path / "bench.log")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "hbt_count = 3\n"


def test_ngspice_missing_net_leaves_no_maximum(tmp_path):
    renamed = re.sub(r"\be1\b", "e9", open(CELL).read())
    log = simulate(tmp_path, renamed, 3.0, 2.0)

    assert re.search(r"^probe xdut.xq1 vce_max =\s*$", log, re.MULTILINE)
    assert re.search(r"^maximum none\s*$", log, re.MULTILINE)
    fails(check(CELL, tmp_path / "bench.log"), "probe of xdut.xq1 has no number")


# ------------------------------------------------------------------------------
# The mixer netlist that make writes
# ------------------------------------------------------------------------------

MIXER       = os.path.join(ROOT, "build", "spice", "mixer_core.spice")
MIXER_ARGS  = ["--top", "mixer_core", "--prefix", "xdut"]
MIXER_NETS  = "vcc,0,rfp,rfn,lop,lon,ifp,ifn"
MIXER_HBTS  = ["xdut.xb.xqd"] + ["xdut.xq%d" % number for number in range(1, 9)]

MIXER_BENCH = """\
* mixer probe bench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include {netlist}
Vcc vcc 0 3.3
Xdut vcc 0 rfp rfn lop lon ifp ifn mixer_core
.control
set num_threads=1
op
source probes.ngs
.endc
.end
"""


def mixer_run(directory, script):
    if not os.path.exists(MIXER):
        pytest.fail("no %s; run make first" % MIXER)
    if not shutil.which("ngspice") or not os.path.isdir(KIT):
        pytest.fail("ngspice on PATH and the ihp-sg13g2 kit under PDK_ROOT are needed")
    shutil.copy(os.path.join(KIT, ".spiceinit"), directory)
    (directory / "probes.ngs").write_text(script)
    (directory / "bench.cir").write_text(MIXER_BENCH.format(netlist=MIXER))
    result = subprocess.run(["ngspice", "-b", "bench.cir"], cwd=directory, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    (directory / "bench.log").write_text(result.stdout)
    return run("check", MIXER, directory / "bench.log", *MIXER_ARGS)


def mixer_script(tmp_path):
    result = run("write", MIXER, *MIXER_ARGS, "--nets", MIXER_NETS, "--out", tmp_path / "full.ngs")
    assert result.returncode == 0, result.stderr
    return (tmp_path / "full.ngs").read_text()


def test_mixer_list_holds_every_hbt(tmp_path):
    devices = re.findall(r"^echo probe (\S+) ", mixer_script(tmp_path), re.MULTILINE)
    assert sorted(devices) == sorted(MIXER_HBTS)

    result = mixer_run(tmp_path, mixer_script(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "hbt_count = 9\n"


@pytest.mark.parametrize("dropped", ["xdut.xq5", "xdut.xb.xqd"])
def test_mixer_list_with_a_device_dropped_fails(tmp_path, dropped):
    blocks = mixer_script(tmp_path).split("\n\n")
    kept = [block for block in blocks if "echo probe %s " % dropped not in block]
    assert len(kept) == len(blocks) - 1

    fails(mixer_run(tmp_path, "\n\n".join(kept)), "no probe of 1 npn13G2: %s" % dropped)
