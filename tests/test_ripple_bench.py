# ==============================================================================
# test_ripple_bench.py  Ripple bench on a draw whose operating point fails
# ==============================================================================

import os
import shutil

import pytest

from conftest import ROOT, need_ngspice_kit
from flowquad import fft, ripple
from flowquad.analysis.hbt_op import run_ngspice

DRAW  = os.path.join(ROOT, "tests", "fixtures", "ripple_draw_30026")
BENCH = os.path.join(ROOT, "benches", "ripple.sp")


def draw_header():
    """The fixture's corner, seed and circuit, on this machine's kit."""
    text = open(os.path.join(DRAW, "run.sp")).read()
    cut = ".include cells.spice\n"
    if cut not in text:
        pytest.fail("the fixture's run.sp has no %r line" % cut.strip())
    return text.split(cut)[0].replace("/opt/pdk", os.environ["PDK_ROOT"]) + cut


# signoff voids a run on any ngspice error, so the bench must give every
# frozen level without one
@pytest.mark.xfail(strict=True, reason="the frozen-LO operating point at the hold level 0.4638 V fails on "
                   "this draw from every start tried (design review record, Section 8, item 4)")
def test_bench_runs_clean_on_draw(tmp_path):
    need_ngspice_kit()
    title, body = open(BENCH).read().split("\n", 1)
    shutil.copy(os.path.join(DRAW, "cells.spice"), tmp_path)
    log = open(run_ngspice(title + "\n" + draw_header() + body, str(tmp_path))).read()

    errors = [line for line in log.splitlines() if line.startswith("Error")]
    assert not errors, "\n".join(errors[:4])
    blocks = fft.read_blocks(str(tmp_path / ripple.FROZEN_FILE), scale="frequency")
    assert len(blocks) == 64
    assert dict(ripple.figures(str(tmp_path), 1e6))["psrr_db"] > 40
