# ----------------------------------------------------------------------------
# test_determinism.py  two builds of every cell give the same bytes
# ----------------------------------------------------------------------------

from cellgen.build import main
from conftest import ROOT


def test_two_builds_are_identical(tmp_path):
    cells = sorted(str(p) for p in (ROOT / "cells").glob("*.spice"))
    first, second = tmp_path / "first", tmp_path / "second"
    assert main(cells + ["--out", str(first)]) == 0
    assert main(cells + ["--out", str(second)]) == 0
    built = sorted(p.relative_to(first) for p in first.rglob("*") if p.suffix in (".gds", ".lef"))
    assert len(built) == 2 * len(cells) + 1
    for path in built:
        assert (first / path).read_bytes() == (second / path).read_bytes(), path
