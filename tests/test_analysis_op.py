# ==============================================================================
# test_analysis_op.py  npn13G2 and mixer core operating points
# ==============================================================================

import json
import math
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, need_core_netlist, need_ngspice_kit
from flowquad.analysis import hbt_op
from flowquad.analysis.core_point import CorePoint, bench_lines, core_point, read_cell, terminals
from flowquad.analysis.hbt_op import HbtPoint, OperatingPointError, read_run, simulate
from flowquad.analysis.kit import ModelCard, corner, lib_lines

HERE      = os.path.join(CASES, "analysis")
LIMITS    = os.path.join(ROOT, "signoff", "mixer.limits.toml")
NETLIST   = os.path.join(ROOT, "build", "spice", "mixer_core.spice")
OP_BENCH  = os.path.join(ROOT, "benches", "operating_point.sp")
KELVIN    = 273.15
BOLTZMANN = 8.617333e-5         # eV/K
IC        = 1.45e-3             # A, Nx 4 at the transconductor current


@pytest.fixture(scope="module")
def nx4(tt, tmp_path_factory):
    need_ngspice_kit()
    return simulate(4, IC, 1.0, tt, workdir=str(tmp_path_factory.mktemp("nx4")))


@pytest.fixture(scope="module")
def core_tt(tt, tmp_path_factory):
    need_ngspice_kit()
    need_core_netlist()
    return core_point(tt, NETLIST, workdir=str(tmp_path_factory.mktemp("core")))


def hand_gm(point, high_injection):
    """ic / (nf Vt) at the junction, with VBIC's forward knee term when asked."""
    card = ModelCard.for_corner(corner(LIMITS, point.corner))
    junction = point.temp_c + point.temp_rise
    nf = card.parameter("nf", point.nx) * (1 + (junction - card.tnom_c) * card.parameter("tnf", point.nx))
    gm = point.ic / (nf * BOLTZMANN * (junction + KELVIN))
    if not high_injection:
        return gm

    # qb = (1 + sqrt(1 + 4 q2)) / 2 with q2 = If / ikf and If = ic qb, the Early term q1 left at 1
    ikf, qb = card.parameter("ikf", point.nx), 1.0
    for _ in range(40):
        q2 = point.ic * qb / ikf
        qb = (1 + math.sqrt(1 + 4 * q2)) / 2
    return gm * (1 - q2 / (qb * math.sqrt(1 + 4 * q2)))


# ------------------------------------------------------------------------------
# One npn13G2 against hand values
# ------------------------------------------------------------------------------

def test_drive_reaches_current_and_vce(nx4):
    assert nx4.ic == pytest.approx(IC, rel=hbt_op.IC_TOLERANCE)
    assert (nx4.vce, nx4.vcs) == (1.0, 1.0)
    assert 0.80 < nx4.vbe < 0.86


@pytest.mark.xfail(strict=True, reason="high injection: ikf is 9 mA at Nx 4, so qb is 1.16 at 1.45 mA "
                                       "and gm is 11 % below ic/(nf Vt), outside the 3 % allowed")
def test_gm_is_ic_over_nf_vt(nx4):
    assert nx4.gm == pytest.approx(hand_gm(nx4, high_injection=False), rel=0.03)


def test_gm_with_forward_knee(nx4):
    # 3 %: with q1 (ver = 5.3 V) left at 1 the knee term is overstated, so the hand value is about 1 % low
    assert nx4.gm == pytest.approx(hand_gm(nx4, high_injection=True), rel=0.03)


def test_gm_at_low_current(tt, tmp_path):
    need_ngspice_kit()
    point = simulate(4, 0.1e-3, 1.0, tt, workdir=str(tmp_path))
    # 3 %: at 0.1 mA the knee and q1 together take 1.5 %
    assert point.gm == pytest.approx(hand_gm(point, high_injection=False), rel=0.03)


def test_capacitances_by_hand(nx4):
    card = ModelCard("typ")
    vbei = nx4.vbe - (nx4.ic + nx4.ib) * nx4.re - nx4.ib * nx4.rb
    vbc = nx4.vbe - nx4.vce

    # BE depletion beyond fc * pe follows SPICE's straight-line extension
    pe, me, fc = (card.parameter(name, 4) for name in ("pe", "me", "fc"))
    depletion = nx4.cje0 * (1 - fc) ** -me * (1 + me * (vbei - fc * pe) / (pe * (1 - fc)))
    assert vbei > fc * pe
    assert nx4.cbe == pytest.approx(depletion + nx4.tf * nx4.gm, rel=0.02)

    pc, mc = card.parameter("pc", 4), card.parameter("mc", 4)
    assert nx4.cbc == pytest.approx(card.parameter("cjc", 4) * (1 - vbc / pc) ** -mc, rel=0.03)
    assert nx4.cbep == pytest.approx(card.parameter("cjep", 4) * (1 - vbc / pc) ** -mc, rel=0.03)


@pytest.mark.parametrize("vsub", [0.0, -1.5])
def test_substrate_capacitance_by_hand(tt, tmp_path, vsub):
    need_ngspice_kit()
    point = simulate(4, IC, 1.0, tt, workdir=str(tmp_path), vsub=vsub)
    card = ModelCard("typ")
    hand = card.cjcp(4) * (1 + point.vcs / card.parameter("ps", 4)) ** -card.parameter("ms", 4)
    assert point.vcs == 1.0 - vsub
    assert point.ccs == pytest.approx(hand, rel=0.03)


def test_self_heating_by_hand(nx4):
    rth = ModelCard("typ").parameter("rth", 4)
    power = nx4.ic * nx4.vce + nx4.ib * nx4.vbe
    assert rth == pytest.approx(3260.0)
    assert nx4.temp_rise == pytest.approx(rth * power, rel=0.01)


def test_emitter_drop_gives_card_re(tmp_path):
    need_ngspice_kit()
    slow = corner(LIMITS, "slow_hot")
    point = simulate(4, IC, 1.0, slow, workdir=str(tmp_path))
    vbei = float(re.search(r"^\s+vbe\s+(\S+)$", open(tmp_path / "run.log").read(), re.MULTILINE).group(1))
    drop = point.vbe - vbei - point.ib * point.rb
    assert drop / (point.ic + point.ib) == pytest.approx(point.re, rel=0.01)
    assert point.re == pytest.approx(7.13 * 1.27 * ((125 + point.temp_rise + KELVIN) / 300.15) ** -0.42)


def test_emitter_resistance_table():
    corners = [corner(LIMITS, name) for name in ("tt", "slow_hot", "fast_cold")]
    table = hbt_op.emitter_resistance_table([2, 4], corners)
    assert table["tt"] == pytest.approx({2: 14.26, 4: 7.13})
    assert table["slow_hot"][4] == pytest.approx(7.13 * 1.27 * (398.15 / 300.15) ** -0.42)
    assert table["fast_cold"][2] == pytest.approx(14.26 * 0.73 * (233.15 / 300.15) ** -0.42)


# ------------------------------------------------------------------------------
# Run output and saved points
# ------------------------------------------------------------------------------

def test_saved_run_reads(tmp_path):
    values = read_run(os.path.join(HERE, "hbt.log"), IC)
    assert values["gm"] == 0.0480863
    assert values["v(x1.t)"] == pytest.approx(4.732393)


def test_garbled_show_fails():
    with pytest.raises(OperatingPointError, match=r"gm of q.x1.qnpn13g2 is '0.0480.863', not a number"):
        read_run(os.path.join(HERE, "hbt_garbled.log"), IC)


@pytest.mark.parametrize("old, new, message", [
    (r"(cbcp\s+)\S+", r"\1nan",  "cbcp of q.x1.qnpn13g2 is 'nan'"),
    (r"\s+cbcp\s+\S+\n", "\n",   "show output of q.x1.qnpn13g2 has no cbcp"),
    (r"device\s+q.x1", "device q.x2", "no show output of q.x1.qnpn13g2"),
    (r"v\(x1.t\) = .*\n", "",    "no printed value of v(x1.t)"),
])
def test_damaged_run_fails(tmp_path, old, new, message):
    log = tmp_path / "run.log"
    text = open(os.path.join(HERE, "hbt.log")).read()
    damaged = re.sub(old, new, text, count=1)
    assert damaged != text
    log.write_text(damaged)
    with pytest.raises(OperatingPointError, match=re.escape(message)):
        read_run(str(log), IC)


@pytest.mark.parametrize("offset, passes", [(0.9e-4, True), (1.1e-4, False), (-1.1e-4, False)])
def test_current_limit(tmp_path, offset, passes):
    log = tmp_path / "run.log"
    text = open(os.path.join(HERE, "hbt.log")).read()
    log.write_text(re.sub(r"(\n\s+ic\s+)\S+", r"\g<1>%.9g" % (IC * (1 + offset)), text, count=1))
    if passes:
        assert read_run(str(log), IC)["ic"] == pytest.approx(IC * (1 + offset))
    else:
        with pytest.raises(OperatingPointError, match="after 20 drive steps, not 0.00145 A"):
            read_run(str(log), IC)


def test_missing_run_output_fails(tmp_path):
    with pytest.raises(OperatingPointError, match="no ngspice output at"):
        read_run(str(tmp_path / "run.log"), IC)


def test_missing_ngspice_fails(tt, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OperatingPointError, match="ngspice is not on PATH"):
        simulate(4, IC, 1.0, tt, workdir=str(tmp_path))


def test_failed_ngspice_run_fails(tt, tmp_path):
    need_ngspice_kit()
    with pytest.raises(OperatingPointError, match="ngspice exited with 1"):
        simulate(4, 10.0, 1.0, tt, workdir=str(tmp_path))


def test_point_json_round_trip(nx4, tmp_path):
    path = tmp_path / "point.json"
    nx4.write(path)
    assert HbtPoint.read(path) == nx4


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("cbe"),             "field cbe is missing"),
    (lambda data: data.update(gm="0.048"),     "field gm is '0.048', not a number"),
    (lambda data: data.update(re=None),        "field re is None, not a number"),
    (lambda data: data.update(sources=[]),     "field sources is [], not a dict"),
])
def test_point_json_damaged_fails(nx4, tmp_path, change, message):
    path = tmp_path / "point.json"
    nx4.write(path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(OperatingPointError, match=re.escape("%s: %s" % (path, message))):
        HbtPoint.read(path)


def test_point_json_not_json_fails(tmp_path):
    path = tmp_path / "point.json"
    path.write_text("{nx: 4")
    with pytest.raises(OperatingPointError, match="cannot read .*point.json"):
        HbtPoint.read(path)


def test_command_line(tmp_path):
    need_ngspice_kit()
    out = tmp_path / "q1.json"
    command = [sys.executable, "-m", "flowquad.analysis.hbt_op", "--nx", "4", "--ic", "1.45e-3",
               "--vce", "1.0", "--corner", "tt", "--json", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^re\s+7.0\d+\s+ohm\s+model card", result.stdout, re.MULTILINE)
    assert HbtPoint.read(out).gm == pytest.approx(0.0481, rel=0.01)

    result = subprocess.run(command[:-4] + ["--corner", "nokit"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no corner nokit" in result.stderr


# ------------------------------------------------------------------------------
# Mixer core
# ------------------------------------------------------------------------------

def test_core_passives(core_tt):
    assert core_tt.re == pytest.approx(30.1, abs=0.05)
    assert (core_tt.rl, core_tt.rc_load) == pytest.approx((271.1, 271.1), abs=0.1)
    assert core_tt.rf == pytest.approx(998.0, abs=0.5)
    assert (core_tt.ce, core_tt.cb) == pytest.approx((0.489e-12, 5.00e-12), rel=0.002)
    assert core_tt.c_if == pytest.approx(100e-15)
    assert (core_tt.vdd, core_tt.temp_c) == (3.3, 27.0)
    assert (core_tt.transconductor.nx, core_tt.quad.nx, core_tt.feedback.nx) == (4, 2, 2)


def test_core_levels_match_operating_point_bench(core_tt, tt, tmp_path):
    need_ngspice_kit()
    lines = open(OP_BENCH).read().splitlines()
    deck = [lines[0], *lib_lines(tt), ".include %s" % NETLIST, ".param vdd=3.3", ".temp 27", *lines[1:]]
    log = hbt_op.run_ngspice("\n".join(deck) + "\n", str(tmp_path))
    names = ["rl_drop_v", "rc_drop_v", "rf_drop_v", "tail_drain_v", "quad_emitter_v", "quad_output_v",
             "if_output_v", "load_tail_v"]
    bench = hbt_op.printed_values(open(log).read(), names, log)

    # currents from the drops over RL, RC and RF: the quad outputs take the
    # RL and RF currents, and Q7's collector the RC current less the RF current
    q1, q3, q7 = core_tt.transconductor, core_tt.quad, core_tt.feedback
    into_output = bench["rl_drop_v"] / core_tt.rl + bench["rf_drop_v"] / core_tt.rf
    assert 2 * q3.ic + q7.ib == pytest.approx(into_output, rel=1e-3)
    assert q7.ic == pytest.approx(bench["rc_drop_v"] / core_tt.rc_load - bench["rf_drop_v"] / core_tt.rf, rel=1e-3)
    assert q3.ic * 2 == pytest.approx(q1.ic, rel=0.01)
    assert q1.vce == pytest.approx(bench["quad_emitter_v"] - bench["tail_drain_v"], abs=1e-4)
    assert q3.vce == pytest.approx(bench["quad_output_v"] - bench["quad_emitter_v"], abs=1e-4)
    assert q7.vce == pytest.approx(bench["if_output_v"] - bench["load_tail_v"], abs=1e-4)
    assert q1.vcs == pytest.approx(bench["quad_emitter_v"], abs=1e-4)


def test_core_json_round_trip(core_tt, tmp_path):
    path = tmp_path / "core.json"
    core_tt.write(path)
    assert CorePoint.read(path) == core_tt

    data = json.loads(path.read_text())
    del data["quad"]["gm"]
    path.write_text(json.dumps(data))
    with pytest.raises(OperatingPointError, match=re.escape("%s: quad: field gm is missing" % path)):
        CorePoint.read(path)


def test_missing_instance_fails(tt):
    with pytest.raises(OperatingPointError, match="no instance Q7 in mixer_core"):
        core_point(tt, os.path.join(HERE, "core_no_q7.spice"))


def test_garbled_instance_parameter_fails(tt, tmp_path):
    netlist = tmp_path / "core.spice"
    text = open(os.path.join(HERE, "core_no_q7.spice")).read()
    netlist.write_text(text.replace("XRE1 e1 d1 gnd rsil w=4u", "XRE1 e1 d1 gnd rsil w=4,0u"))
    with pytest.raises(OperatingPointError, match=r"xre1 w: '4,0u' is not a number"):
        core_point(tt, str(netlist))


def test_wrong_device_kind_fails(tt, tmp_path):
    netlist = tmp_path / "core.spice"
    text = open(os.path.join(HERE, "core_no_q7.spice")).read()
    netlist.write_text(text.replace("XRL1 vcc outp gnd rppd", "XRL1 vcc outp gnd rsil"))
    with pytest.raises(OperatingPointError, match="RL1 is rsil, not rppd"):
        core_point(tt, str(netlist))


def test_terminals_of_quad_device():
    netlist, cell = read_cell(os.path.join(HERE, "core_no_q7.spice"))
    _, nodes = terminals(netlist, cell, "Q3", "case")
    assert nodes == ["xdut.outp", "xdut.c1", "0"]


@pytest.mark.parametrize("first, second", [("100f", "120f"), ("120f", "100f")])
def test_unequal_if_loads_fail(tmp_path, first, second):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\nCif1 ifp 0 %s\nCif2 ifn 0 %s\n.nodeset v(x)=1\n.end\n" % (first, second))
    with pytest.raises(OperatingPointError, match="Cif1 is .* but Cif2"):
        bench_lines(str(bench))


@pytest.mark.parametrize("text, message", [
    ("title\nCif1 ifp 0 100f\n.nodeset v(x)=1\n",             "no Cif2 line"),
    ("title\nCif1 ifp 0 100f\nCif2 ifn 0 100f\n",              "0 .nodeset lines, not one"),
    ("title\nCif1 ifp 0 100f\nCif2 ifn 0 100f\n.nodeset v(x)=1\n.nodeset v(y)=1\n", "2 .nodeset lines, not one"),
    ("title\nCif1 ifp 0 100f\nCif2 ifn 0 1o0f\n.nodeset v(x)=1\n", "'1o0f' is not a number"),
])
def test_bench_lines_fail(tmp_path, text, message):
    bench = tmp_path / "bench.sp"
    bench.write_text(text)
    with pytest.raises(OperatingPointError, match=re.escape(message)):
        bench_lines(str(bench))


def test_bench_lines_of_conversion():
    c_if, nodeset = bench_lines(os.path.join(ROOT, "benches", "conversion.sp"))
    assert c_if == pytest.approx(100e-15)
    assert nodeset.startswith(".nodeset v(xdut.e1)=0.8")


def test_missing_tail_fails(tt, tmp_path):
    netlist = tmp_path / "core.spice"
    text = open(os.path.join(ROOT, "build", "spice", "mixer_core.spice")).read()
    netlist.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XMT1 ")) + "\n")
    with pytest.raises(OperatingPointError, match="no instance MT1 in mixer_core"):
        core_point(tt, str(netlist))


def test_tail_capacitance_is_drain_junction_and_overlap(tt):
    """MT1 is 800 um wide: its drain junction and gate-drain overlap come to a
    few tenths of a pF, far above the HBT capacitances on the same node."""
    point = core_point(tt)
    assert 0.1e-12 < point.c_tail < 1e-12
