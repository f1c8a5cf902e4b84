# ==============================================================================
# test_startup.py  Start-up figures from hand-built waveforms
# ==============================================================================

import os
import re

import numpy as np
import pytest

from conftest import BUILD, ROOT, need_core_netlist, need_ngspice_kit
from flowquad import startup
from flowquad.analysis import kit
from flowquad.analysis.hbt_op import run_ngspice
from flowquad.startup import StartupError

# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------
# Every profile ramps the supply linearly from 0 V to 3.3 V in 1 us, so it
# crosses 2.965 V at 2.965 / 3.3 us. Samples after the ramp sit on a grid
# counted from that crossing, so hand values fall on samples.

FORCED   = 6.79e-3          # A, forced point of the schematic at tt
VDD      = 3.3              # V
RAMP     = 1e-6             # s
CROSSING = RAMP * 2.965 / VDD
STEP     = 0.2e-6           # s
SAMPLES  = 1100             # grid points after the crossing, to 220 us
COLUMNS  = ("time", "v(vcc)", "icore", "vsu", "vn1")
N1       = 0.9              # V, reference node under the sense resistor
PULSE    = 1.5e-6           # A, start-up current at the end of the ramp
TT       = dict(kit.corner(os.path.join(ROOT, "signoff", "mixer.limits.toml"), "tt"))


def grid(step=STEP, count=SAMPLES):
    return np.concatenate([[0.0, RAMP], CROSSING + step * np.arange(1, count + 1)])


def supply(time, corners=((0.0, 0.0), (RAMP, VDD))):
    times, levels = zip(*corners)
    return np.interp(time, times, levels)


def profile(rise=41e-6, level=1.0, startup_a=40e-9, forced=FORCED, pulse=PULSE):
    """Current rising linearly from the crossing to the forced value in rise,
    then held at level times it from 50 us on. The start-up current is pulse
    at the end of the ramp, then grows linearly from the crossing and reaches
    startup_a at the read."""
    time = grid()
    since = np.clip(time - CROSSING, 0.0, None)
    current = forced * np.minimum(1.0, since / rise)
    current[since >= 50e-6] = level * forced
    injected = startup_a * since / startup.READ_DELAY
    injected[1] = pulse
    return time, supply(time), current, injected


def sensed(time, volts, current, isu, table=None):
    """The columns the bench writes: both ends of RSU in place of the current."""
    resistance = startup.sense_resistance(table or TT, (table or TT)["temp"])
    return time, volts, current, N1 + isu * resistance, np.full(len(time), N1)


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join("%-15s" % name for name in names) + "\n")
        for row in rows:
            handle.write(" ".join("% .12e" % value for value in row) + "\n")


def write_run(folder, profiles=None):
    folder.mkdir(exist_ok=True)
    for name in startup.FORCED:
        write_table(folder / (name + ".txt"), ("vcc", "icore"), ([VDD], [FORCED]))
    profiles = profiles or {}
    for name in startup.PROFILES:
        write_table(folder / (name + ".txt"), COLUMNS, sensed(*profiles.get(name, profile())))
    return folder


def run_main(capsys, folder):
    code = startup.main([str(folder), "--corner", "tt"])
    out, err = capsys.readouterr()
    return code, out, err


def printed(out):
    found = dict(re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE))
    return {name: float(value) for name, value in found.items()}


@pytest.fixture(scope="module")
def kit_ready():
    if not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")):
        pytest.fail("PDK_ROOT must hold ihp-sg13g2")


# ------------------------------------------------------------------------------
# Farthest ratio
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, expected", [
    (0.97, 1.02, 0.97),
    (1.02, 0.97, 0.97),
    (0.99, 1.02, 1.02),
    (1.02, 0.99, 1.02),
])
def test_window_ratio_farthest_from_one(first, second, expected):
    time = grid()
    current = np.full(len(time), FORCED)
    since = time - CROSSING
    current[(since >= 110e-6) & (since < 150e-6)] = first * FORCED
    current[(since >= 150e-6) & (since < 190e-6)] = second * FORCED

    result = startup.profile_figures(time, supply(time), current, np.zeros(len(time)), FORCED)
    assert result["ratio"] == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("ratios, expected", [
    ([0.97, 1.02], 0.97),
    ([1.02, 0.97], 0.97),
    ([0.99, 1.02], 1.02),
    ([1.02, 0.99], 1.02),
    ([1.0, 0.98, 1.01], 0.98),
])
def test_farthest(ratios, expected):
    assert startup.farthest(ratios) == expected


# ------------------------------------------------------------------------------
# Read time and window
# ------------------------------------------------------------------------------

def test_crossing_of_linear_ramp():
    time = grid()
    assert startup.crossing_time(time, supply(time)) == pytest.approx(2.965 / 3.3 * 1e-6, rel=1e-12)


# A 20 % excursion on one sample 10 ns either side of each window edge. The
# read is 200 us after the crossing and the window the 100 us before it.
@pytest.mark.parametrize("offset, inside", [
    (100e-6 - 10e-9, False),
    (100e-6 + 10e-9, True),
    (200e-6 - 10e-9, True),
    (200e-6 + 10e-9, False),
])
def test_window_edges(offset, inside):
    time = np.sort(np.concatenate([grid(step=1e-6, count=220), [CROSSING + offset]]))
    current = np.full(len(time), FORCED)
    current[np.argmin(np.abs(time - CROSSING - offset))] = 1.2 * FORCED

    result = startup.profile_figures(time, supply(time), current, np.zeros(len(time)), FORCED)
    assert result["ratio"] == pytest.approx(1.2 if inside else 1.0, abs=1e-12)


# Dip after 100 us live, back up from vdip between 121 us and 122 us. The read
# follows the second rise, so an excursion 150 us after it is in the window
# and the current lost in the dip is back 10 us after it.
@pytest.mark.parametrize("vdip", [0.0, 1.5])
def test_last_rise_after_dip(vdip):
    time = np.arange(0, 2251) * STEP
    volts = supply(time, ((0, 0), (1e-6, VDD), (100e-6, VDD), (101e-6, vdip), (121e-6, vdip), (122e-6, VDD)))
    last = 121e-6 + 1e-6 * (2.965 - vdip) / (VDD - vdip)

    current = np.full(len(time), FORCED)
    current[(time >= 100e-6) & (time < last + 10e-6)] = 0.0
    current[np.argmin(np.abs(time - last - 150e-6))] = 1.2 * FORCED

    assert startup.crossing_time(time, volts) == pytest.approx(last, abs=1e-12)
    result = startup.profile_figures(time, volts, current, np.zeros(len(time)), FORCED)
    assert result["ratio"] == pytest.approx(1.2, abs=1e-12)
    assert 10e-6 <= result["t95"] < 10e-6 + STEP


def test_startup_current_read_at_read_time():
    time, volts, current, isu = profile(startup_a=-55e-9)
    result = startup.profile_figures(time, volts, current, isu, FORCED)
    assert result["startup"] == pytest.approx(55e-9, rel=1e-9)


# The bench writes both ends of RSU; 1 mV across it at tt is 1 mV over the
# kit's rppd of 1 um by 20 um, about 190 nA
def test_startup_current_from_sense_resistor(tmp_path, kit_ready):
    resistance = startup.sense_resistance(TT, 27)
    assert 5.0e3 < resistance < 5.5e3
    time, volts, current, _ = profile()
    columns = (time, volts, current, np.full(len(time), N1 + 1e-3), np.full(len(time), N1))
    folder = write_run(tmp_path / "run")
    write_table(folder / "dip_0v.txt", COLUMNS, columns)

    _, results = startup.figures(str(folder), TT, 27)
    assert results["dip_0v"]["startup"] == pytest.approx(1e-3 / resistance, rel=1e-9)
    assert results["ramp_1us"]["startup"] == pytest.approx(40e-9, rel=1e-9)


# A live sense peaks at 0.1 uA or more from su to n1
@pytest.mark.parametrize("peak, trough, live", [
    (0.1e-6 * (1 + 1e-6), 0.0, True),
    (0.1e-6 * (1 - 1e-6), 0.0, False),
    (1.5e-6, -1.4e-6, True),
    (1.4e-6, -1.5e-6, False),
    (0.0, 0.0, False),
])
def test_sense_alive_at_its_bounds(peak, trough, live):
    startup_current = np.array([0.0, trough, peak, 1e-9])
    if live:
        startup.sense_alive(startup_current, "case")
    else:
        with pytest.raises(StartupError, match=r"case: the start-up sense reads .* a live sense peaks at 1e-07 A"):
            startup.sense_alive(startup_current, "case")


def test_sense_range_printed(tmp_path, capsys, kit_ready):
    code, out, err = run_main(capsys, write_run(tmp_path / "run"))
    assert code == 0, err
    assert re.search(r"^profile ramp_1us .* sense 0 nA to 1500 nA$", out, re.MULTILINE)


# The sense resistor follows the passive corner and the temperature
def test_sense_resistance_follows_corner(kit_ready):
    table = dict(kit.corner(os.path.join(ROOT, "signoff", "mixer.limits.toml"), "slow_hot"))
    hot = startup.sense_resistance(table, 125)
    assert hot / startup.sense_resistance(TT, 27) > 1.05
    assert startup.sense_resistance(table, -40) < hot


# ------------------------------------------------------------------------------
# Time to 95 %
# ------------------------------------------------------------------------------

def t95(current):
    time = grid()
    return startup.profile_figures(time, supply(time), current, np.zeros(len(time)), FORCED)["t95"]


def test_t95_of_linear_rise():
    # 95 % of a 41 us rise is 38.95 us, and the first sample at or above it is 39.0 us
    time, _, current, _ = profile(rise=41e-6)
    assert t95(current) == pytest.approx(39.0e-6, abs=1e-12)


def test_t95_moves_to_late_excursion():
    since = grid() - CROSSING
    current = np.full(len(since), FORCED)
    current[(since > 150e-6 - STEP / 2) & (since < 160e-6 - STEP / 2)] = 0.9 * FORCED
    assert t95(current) == pytest.approx(160.0e-6, abs=1e-12)


def test_t95_never_reached():
    assert t95(np.full(len(grid()), 0.9 * FORCED)) == startup.READ_DELAY


def test_t95_above_at_crossing():
    assert t95(np.full(len(grid()), FORCED)) == 0.0


# ------------------------------------------------------------------------------
# Limits just past
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("forced", [
    (FORCED, FORCED * 1.00099, FORCED),
    (FORCED * 1.00099, FORCED, FORCED),
    (FORCED, FORCED, FORCED * 0.99901),
])
def test_forced_points_agree(forced):
    assert startup.denominator(forced, FORCED / 1.5) == pytest.approx(sum(forced) / 3, rel=1e-12)


@pytest.mark.parametrize("forced", [
    (FORCED, FORCED * 1.00101, FORCED),
    (FORCED * 1.00101, FORCED, FORCED),
    (FORCED, FORCED, FORCED / 1.00101),
])
def test_forced_points_disagree(forced):
    with pytest.raises(StartupError, match="disagree"):
        startup.denominator(forced, FORCED / 1.5)


@pytest.mark.parametrize("ratio, passes", [
    (1.0 * (1 - 1e-6), False),
    (1.0 * (1 + 1e-6), True),
    (2.2 * (1 - 1e-6), True),
    (2.2 * (1 + 1e-6), False),
])
def test_hand_window_edges(tmp_path, monkeypatch, ratio, passes):
    monkeypatch.setattr(startup, "hand_current", lambda table, temp_c: FORCED / ratio)
    folder = write_run(tmp_path / "run")
    if passes:
        value, _ = startup.figures(str(folder), {"process": "tt"}, 27)
        assert value == pytest.approx(FORCED, rel=1e-12)
    else:
        with pytest.raises(StartupError, match="outside 1.0 to 2.2 times the hand value"):
            startup.figures(str(folder), {"process": "tt"}, 27)


@pytest.mark.parametrize("end, passes", [(-1e-9, False), (1e-9, True)])
def test_run_ends_near_read(end, passes):
    time = np.concatenate([grid(count=999), [CROSSING + startup.READ_DELAY + end]])
    volts, current, isu = supply(time), np.full(len(time), FORCED), np.zeros(len(time))
    if passes:
        assert startup.profile_figures(time, volts, current, isu, FORCED)["ratio"] == 1.0
    else:
        with pytest.raises(StartupError, match="before the read"):
            startup.profile_figures(time, volts, current, isu, FORCED)


@pytest.mark.parametrize("count, passes", [(9, False), (10, True)])
def test_samples_in_window(count, passes):
    start = CROSSING + startup.READ_DELAY - startup.WINDOW
    inside = start + 5e-6 + 10e-6 * np.arange(count)
    time = np.concatenate([[0.0, RAMP, CROSSING + 50e-6], inside, [CROSSING + startup.READ_DELAY + 5e-6]])
    volts, current, isu = supply(time), np.full(len(time), FORCED), np.zeros(len(time))
    if passes:
        assert startup.profile_figures(time, volts, current, isu, FORCED)["ratio"] == 1.0
    else:
        with pytest.raises(StartupError, match="fewer than 10 samples"):
            startup.profile_figures(time, volts, current, isu, FORCED)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def rewrite(path, change):
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")


def garble(lines):
    lines[5] = lines[5].replace("e-", "x-", 1)


def shorten(lines):
    lines[7] = lines[7].rsplit(None, 1)[0]


def not_finite(lines):
    fields = lines[9].split()
    fields[2] = "nan"
    lines[9] = " ".join(fields)


def backwards(lines):
    lines[20], lines[21] = lines[21], lines[20]


def drop_sense(folder):
    time, volts, current, source, _ = sensed(*profile())
    write_table(folder / "ramp_1us.txt", COLUMNS[:4], (time, volts, current, source))


def low_supply(folder):
    time, _, current, isu = profile()
    write_table(folder / "dip_1v5.txt", COLUMNS, sensed(time, supply(time, ((0, 0), (RAMP, 2.964))), current, isu))


def dead_point(folder):
    write_table(folder / "forced_2.txt", ("vcc", "icore"), ([VDD], [0.0]))


BAD = {
    "missing":     (lambda folder: (folder / "ramp_1ms.txt").unlink(),
                    r"cannot read .*ramp_1ms\.txt: No such file or directory"),
    "garbled":     (lambda folder: rewrite(folder / "dip_0v.txt", garble),
                    r"dip_0v\.txt:6: a field is not a number"),
    "no column":   (drop_sense,
                    r"ramp_1us\.txt: no column vn1 \(has time v\(vcc\) icore vsu\)"),
    "short row":   (lambda folder: rewrite(folder / "ramp_10ms.txt", shorten),
                    r"ramp_10ms\.txt:8: 4 fields under a header of 5"),
    "not finite":  (lambda folder: rewrite(folder / "ramp_1us.txt", not_finite),
                    r"ramp_1us\.txt:10: a field is not finite"),
    "header only": (lambda folder: rewrite(folder / "forced_3.txt", lambda lines: lines.pop()),
                    r"forced_3\.txt: no data under the header"),
    "no crossing": (low_supply,
                    r"the supply never rises through 2\.965 V"),
    "dead point":  (dead_point,
                    r"a forced operating point is dead \(0 A\)"),
    "backwards":   (lambda folder: rewrite(folder / "dip_0v.txt", backwards),
                    r"dip_0v\.txt:22: time does not increase"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_input(tmp_path, capsys, kit_ready, tt, case):
    spoil, message = BAD[case]
    folder = write_run(tmp_path / "run")
    spoil(folder)

    with pytest.raises(StartupError, match=message):
        startup.figures(str(folder), tt, tt["temp"])
    code, out, err = run_main(capsys, folder)
    assert code == 2
    assert out == ""
    assert re.fullmatch(r"flowquad\.startup: (.*/)?" + message + "\n", err)


# ------------------------------------------------------------------------------
# Hand value of the beta multiplier
# ------------------------------------------------------------------------------

def test_hand_constants_from_kit_card(kit_ready):
    kind, card = kit.model("sg13g2_moshv_parm.lib", "sg13g2_hv_nmos_psp")
    corner = kit.section_params(kit.CORNER_LIBS["mos"], "mos_tt")
    toxo = kit.evaluate(card["toxo"], corner, "sg13g2_hv_nmos_psp toxo")
    k_prime = float(card["uo"]) * float(card["epsroxo"]) * 8.8541878e-12 / toxo
    assert kind == "psp103va"
    assert k_prime == pytest.approx(startup.K_PRIME_27C, rel=1e-9)


def test_hand_current_at_tt(kit_ready, tt):
    # I_ref = 2 (1 - 1/sqrt(4))^2 / (K' 2 R^2) = 1 / (4 K' R^2) at 27 C
    r_s = kit.resistor("rppd", 1e-6, 32e-6, tt, 27)
    k_prime = 0.046687 * 3.9 * 8.8541878e-12 / 7.4256e-9
    i_ref = 1 / (4 * k_prime * r_s ** 2)
    expected = (2 + 6 + 6 * 45) * i_ref

    assert startup.hand_current(tt, 27) == pytest.approx(expected, rel=1e-6)


def run_bench_until(folder, cut):
    """The startup bench at tt on the schematic, its control block cut at a line."""
    need_ngspice_kit()
    need_core_netlist()
    title, body = open(os.path.join(ROOT, "benches", "startup.sp")).read().split("\n", 1)
    if cut not in body:
        pytest.fail("benches/startup.sp has no %r line to cut at" % cut)

    header = "\n".join([".lib cornerMOShv.lib mos_tt",
                        ".lib cornerRES.lib res_typ",
                        ".lib cornerCAP.lib cap_typ",
                        ".lib cornerHBT.lib hbt_typ",
                        ".temp 27",
                        ".param vdd=3.3",
                        ".include %s" % os.path.join(BUILD, "spice", "mixer_core.spice")])
    run_ngspice(title + "\n" + header + "\n" + body.split(cut)[0] + ".endc\n.end\n", str(folder))


# The forced part of the startup bench, cut before the supply profiles
def test_forced_point_of_bench_in_hand_window(tmp_path, kit_ready, tt):
    run_bench_until(tmp_path, "* supply profiles")
    forced = [startup.read_table(str(tmp_path / (name + ".txt")), ["icore"])[0][0] for name in startup.FORCED]
    hand = startup.hand_current(tt, 27)
    value = startup.denominator(forced, hand)
    assert 1.0 < value / hand < 2.2
    # the bench's 4.7 Mohm hold-down on n1 takes 0.2 uA from the reference,
    # which lowers the forced point by 1.4 % against the operating-point bench
    assert value == pytest.approx(FORCED * (1 - 0.014), rel=2e-3)


# The bench cut after its 1 us ramp
def test_sense_of_bench_alive_on_schematic(tmp_path, kit_ready, tt):
    run_bench_until(tmp_path, "alterparam tramp = 1m")
    path = str(tmp_path / "ramp_1us.txt")
    source, n1 = startup.read_table(path, ["vsu", "vn1"])
    current = (source - n1) / startup.sense_resistance(tt, 27)
    startup.sense_alive(current, path)
    assert 1.0e-6 < current.max() < 2.5e-6


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

# The 41 us rise is the slowest (t95 39.0 us), -55 nA the largest start-up
# current and 0.97 the ratio farthest from 1
FIGURES = [dict(rise=41e-6, level=1.02, startup_a=12e-9),
           dict(rise=11e-6, level=0.99, startup_a=-55e-9),
           dict(rise=21e-6, level=1.0,  startup_a=40e-9),
           dict(rise=31e-6, level=1.01, startup_a=0.0),
           dict(rise=1e-6,  level=0.97, startup_a=30e-9)]


@pytest.mark.parametrize("order", [1, -1])
def test_printed_figures(tmp_path, capsys, kit_ready, order):
    profiles = {name: profile(**figures) for name, figures in zip(startup.PROFILES, FIGURES[::order])}
    code, out, err = run_main(capsys, write_run(tmp_path / "run", profiles))
    assert code == 0, err

    figures = printed(out)
    assert figures["icore_ratio"] == pytest.approx(0.97, abs=1e-5)
    assert figures["t95_us"] == pytest.approx(39.0, abs=0.005)
    assert figures["startup_na"] == pytest.approx(55.0, abs=1e-4)
    assert re.search(r"^forced 0\.00679 A$", out, re.MULTILINE)
