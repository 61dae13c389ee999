# ----------------------------------------------------------------------------
# test_determinism.py  a second build matches the make build byte for byte
# ----------------------------------------------------------------------------

from pathlib import Path

from cellgen.build import main
from conftest import ROOT

BUILD = ROOT / "build"


def cells():
    return sorted((ROOT / "cells").glob("*.spice"))


def expected_files(names):
    files = [Path("lef/hv_site.lef")]
    for name in names:
        files += [Path(f"gds/{name}.gds"), Path(f"lef/{name}.lef"), Path(f"solver/{name}.csv")]
    return files


def without_seconds(text):
    return [line.rsplit(",", 1)[0] for line in text.splitlines()]


def check_make_build(names):
    missing = [str(p) for p in expected_files(names) if not (BUILD / p).is_file()]
    assert not missing, f"run make cells first, {BUILD} lacks {', '.join(missing)}"

    # A build older than its sources was made by other code, and comparing it
    # with a new build would not show whether the generator is deterministic.
    sources = cells() + sorted((ROOT / "cellgen").glob("*.py"))
    newest  = max(sources, key=lambda p: p.stat().st_mtime)
    oldest  = min((BUILD / p for p in expected_files(names)), key=lambda p: p.stat().st_mtime)
    assert oldest.stat().st_mtime >= newest.stat().st_mtime, \
        f"run make cells first, {oldest} is older than {newest}"


def test_second_build_matches_the_make_build(tmp_path):
    names = [c.stem for c in cells()]
    check_make_build(names)
    # the make build runs a pool, so this one runs alone in one process
    assert main([str(c) for c in cells()] + ["--out", str(tmp_path), "-j", "1"]) == 0

    built = sorted(p.relative_to(tmp_path) for p in tmp_path.rglob("*")
                   if p.suffix in (".gds", ".lef") or p.parent.name == "solver")
    assert built == sorted(expected_files(names))
    for path in built:
        first, second = BUILD / path, tmp_path / path
        if path.suffix == ".csv":
            assert without_seconds(first.read_text()) == without_seconds(second.read_text()), path
        else:
            assert first.read_bytes() == second.read_bytes(), path
