# ==============================================================================
# conftest.py  Shared paths for the tests
# ==============================================================================

import os
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATES = os.path.join(ROOT, "build", "templates")
BUILD = os.path.join(ROOT, "build")
CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture(scope="session")
def templates_dir():
    if not os.path.exists(os.path.join(TEMPLATES, "templates.json")):
        pytest.fail("no templates in build/templates; run make first")
    return TEMPLATES


def fails(result, message):
    """A command-line tool refused its input: exit 2, nothing on stdout."""
    assert result.returncode == 2, result.stdout
    assert result.stdout == ""
    assert message in result.stderr


def need_ngspice_kit():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    if not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")):
        pytest.fail("PDK_ROOT must hold ihp-sg13g2")


def need_core_netlist():
    netlist = os.path.join(BUILD, "spice", "mixer_core.spice")
    if not os.path.isfile(netlist):
        pytest.fail("no %s; run make schematic first" % netlist)


@pytest.fixture(scope="module")
def tt():
    from flowquad.analysis.kit import corner
    return corner(os.path.join(ROOT, "signoff", "mixer.limits.toml"), "tt")


@pytest.fixture(scope="session")
def analysed_tt():
    """Operating points and small-signal values of the core at tt, shared by
    the analysis tests because each analysis runs ngspice."""
    need_ngspice_kit()
    need_core_netlist()
    from flowquad.analysis import report
    return report.analyse("tt")
