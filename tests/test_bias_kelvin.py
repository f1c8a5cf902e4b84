# ==============================================================================
# test_bias_kelvin.py  Start-up sense read at RSU on the extracted block
# ==============================================================================
# Needs `signoff extract signoff/mixer.toml mixer_bias` first; a missing
# netlist fails rather than skips.

import os
import re

import pytest

from conftest import BUILD, ROOT, need_ngspice_kit
from flowquad.analysis import kit
from flowquad.analysis.hbt_op import run_ngspice

EXTRACTED = os.path.join(BUILD, "extracted", "mixer_bias.spice")
GDS       = os.path.join(BUILD, "gds", "mixer_bias.gds")
LIMITS    = os.path.join(ROOT, "signoff", "mixer.limits.toml")
VCC       = 3.3
LIMIT_V   = 0.5e-6          # 0.1 nA across RSU

# MNB loads vbn as it does in the core's tail array
DECK = """\
mixer_bias extracted, operating point at {vcc} V
{libs}
.include {netlist}
.temp {temp}
Vcc  vcc 0 {vcc}
Xdut vcc 0 vbn locm rfcm mixer_bias
XMNB vbn vbn 0 0 sg13_hv_nmos w=40u l=2u ng=4
.nodeset v(xdut.n1)=0.9 v(xdut.p1)=2.0
.control
set num_threads=1
op
print v(xdut.su) v(xdut.n1) v(xdut.su)-v(xdut.n1) v(vbn)
.endc
.end
"""


def sense_values(log_text):
    """su, n1, their difference and vbn from the printed operating point."""
    found = dict(re.findall(r"^(\S+) = (\S+)\s*$", log_text, re.MULTILINE))
    keys = ["v(xdut.su)", "v(xdut.n1)", "v(xdut.su)-v(xdut.n1)", "v(vbn)"]
    missing = [key for key in keys if key not in found]
    if missing:
        raise AssertionError("no %s in the ngspice output" % ", ".join(missing))
    return [float(found[key]) for key in keys]


def need_fresh_netlist():
    for path in (GDS, EXTRACTED):
        if not os.path.isfile(path):
            pytest.fail("no %s; run make extracted first" % path)
    if os.path.getmtime(EXTRACTED) < os.path.getmtime(GDS):
        pytest.fail("%s is older than the GDS; run make extracted again" % EXTRACTED)


def test_sense_labels_sit_on_rsu(tmp_path):
    need_ngspice_kit()
    need_fresh_netlist()
    corner = kit.corner(LIMITS, "tt")
    deck = DECK.format(vcc=VCC, libs="\n".join(kit.lib_lines(corner)), netlist=EXTRACTED, temp=corner["temp"])
    su, n1, difference, vbn = sense_values(open(run_ngspice(deck, str(tmp_path))).read())

    # the reference must be live, or the reading says nothing
    assert n1 > 0.3 and vbn > 0.3, (n1, vbn)
    assert abs(difference) < LIMIT_V, "v(su) - v(n1) = %.3g uV" % (difference * 1e6)


def test_missing_sense_node_fails():
    with pytest.raises(AssertionError, match="no v\\(xdut.su\\)"):
        sense_values("v(xdut.n1) = 9.0e-01\nv(vbn) = 8.0e-01\n")
