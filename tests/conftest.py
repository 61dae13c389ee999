# ----------------------------------------------------------------------------
# conftest.py  shared fixtures of the unit tests
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cellgen.rules import load_rules          # noqa: E402
from cellgen.template import make_template    # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def rules():
    return load_rules()


@pytest.fixture(scope="session")
def template(rules):
    return make_template(rules)
