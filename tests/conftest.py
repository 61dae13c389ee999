# ----------------------------------------------------------------------------
# conftest.py  shared fixtures of the unit tests
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cellgen.outcome import fresh_outcome    # noqa: E402
from cellgen.rules import load_rules          # noqa: E402
from cellgen.template import make_template    # noqa: E402
from char.spice import spiceinit              # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def rules():
    return load_rules()


@pytest.fixture(scope="session")
def template(rules):
    return make_template(rules)


# ---------------------------------------------------------------- make build
def drawn_rows(build, path):
    """The drawn solver rows of a netlist's make build, and the least
    count of its access report."""
    record = fresh_outcome(build, path, sorted((ROOT / "cellgen").glob("*.py")))
    lines = (Path(build) / "access" / f"{Path(path).stem}.csv").read_text().splitlines()[1:]
    return ([row for row in record.rows if row[6] == "yes"],
            min(int(line.split(",")[3]) for line in lines))


# ---------------------------------------------------------------- own benches
def run_bench(corner, netlist, bench, folder):
    """Run one of benches/ with ngspice on a netlist at a corner; give its output.

    The bench's title line is replaced by the corner's models, the netlist
    and the .param vdd line, which its runner puts in front of it.
    """
    root = os.environ["PDK_ROOT"]
    deck = [f"{corner.name} {Path(bench).stem}",
            f".lib {root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_{corner.process}",
            f".include {netlist}",
            f".temp {corner.temp:g}",
            f".param vdd = {corner.vdd:g}"]
    deck += Path(bench).read_text().splitlines()[1:]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text(spiceinit())
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    return done.stdout

