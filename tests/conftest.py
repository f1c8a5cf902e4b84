# ==============================================================================
# conftest.py  Shared paths for the tests
# ==============================================================================

import os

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
