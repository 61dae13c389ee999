# ----------------------------------------------------------------------------
# test_determinism.py  a second build matches the make build byte for byte
# ----------------------------------------------------------------------------

from pathlib import Path

from cellgen.build import cpu_count, run_builds
from cellgen.outcome import FOLDER, Outcome, fresh_outcome, read_outcome, write_outcome
from cellgen.solve import Budget
from conftest import ROOT

BUILD   = ROOT / "build"
CASES   = BUILD / "cases"
SOURCES = sorted((ROOT / "cellgen").glob("*.py"))


def netlists():
    """Each netlist with the folder that make builds it into."""
    return ([(path, BUILD) for path in sorted((ROOT / "cells").glob("*.spice"))]
            + [(path, CASES) for path in sorted((ROOT / "tests" / "cases" / "route").glob("*.spice"))])


def built_files(folder, name):
    """The views of a netlist that a build left in folder, outcome first."""
    files = [Path(FOLDER) / f"{name}.txt"]
    for kind, suffix in (("gds", "gds"), ("lef", "lef"), ("solver", "csv")):
        if (Path(folder) / kind / f"{name}.{suffix}").is_file():
            files.append(Path(kind) / f"{name}.{suffix}")
    return files


def without_seconds(text):
    """Solver rows and the spend line without their wall-clock figures, and
    no netlist path, which the two builds give in other forms."""
    lines = []
    for line in text.splitlines():
        if line.startswith("netlist "):
            continue
        if line.startswith("spent "):
            line = line.rsplit(" seconds=", 1)[0]
        elif "," in line:
            line = line.rsplit(",", 1)[0]
        lines.append(line)
    return lines


def built_in_make(tasks, library=BUILD):
    """Every cell and every case that built, from the make build's outcome
    files. A build older than its sources was made by other code, and
    comparing it with a new build would not show whether the generator is
    deterministic. A case that failed drew nothing, so it is not built again."""
    kept = []
    for path, folder in tasks:
        record = fresh_outcome(folder, path, SOURCES)
        if folder == library or record.status == "built":
            kept.append((path, folder))
    return kept


def outcome_file(folder, name, status):
    outcome = (Outcome(name, error="budget spent", causes=("budget spent",)) if status == "failed"
               else Outcome(name, line="built"))
    write_outcome(folder, f"{name}.spice", Budget(1, 1.0), outcome)


def test_failed_case_is_not_built_again(tmp_path):
    # a case that failed is left out, and a library cell that failed stays in
    # for the second build to fail on
    library, route = tmp_path / "build", ROOT / "tests" / "cases" / "route"
    cell, failed, built = ROOT / "cells" / "hv_inv_1.spice", route / "mux2i.spice", route / "nand3.spice"
    outcome_file(library, "hv_inv_1", "failed")
    outcome_file(library / "cases", "mux2i", "failed")
    outcome_file(library / "cases", "nand3", "built")
    tasks = [(cell, library), (failed, library / "cases"), (built, library / "cases")]
    assert built_in_make(tasks, library) == [tasks[0], tasks[2]]


def test_second_build_matches_the_make_build(tmp_path, rules, template):
    tasks = built_in_make(netlists())
    again = [(path, tmp_path / folder.relative_to(BUILD)) for path, folder in tasks]
    outcomes = list(run_builds(again, rules, template, cpu_count()))
    assert all(o.status != "crashed" for o in outcomes), [o.error for o in outcomes]

    for (path, first), (_, second) in zip(tasks, again):
        name = path.stem
        files = built_files(first, name)
        assert files == built_files(second, name), name
        status = read_outcome((first / files[0]).read_text(), name).status
        assert read_outcome((second / files[0]).read_text(), name).status == status, name
        for relative in files:
            a, b = first / relative, second / relative
            if relative.suffix in (".txt", ".csv"):
                assert without_seconds(a.read_text()) == without_seconds(b.read_text()), relative
            else:
                assert a.read_bytes() == b.read_bytes(), relative
