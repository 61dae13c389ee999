# ----------------------------------------------------------------------------
# test_tb.py  lock detector bench on the RTL and on planted bugs
# ----------------------------------------------------------------------------

import shutil
import subprocess

from conftest import ROOT

RUN     = ROOT / "tb" / "run.sh"
FAULTS  = ROOT / "tests" / "faults"
LETTERS = "abcdef"


def run(*args):
    return subprocess.run(["bash", str(RUN), *args], capture_output=True, text=True)


def results(done):
    """Give {case letter: pass or FAIL} from the case lines of a bench run."""
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) > 2 and words[0] == "case" and words[1] in LETTERS:
            found[words[1]] = "pass" if " pass " in line else "FAIL"
    return found


def patched_copy(tmp_path, fault):
    for name in ("rtl", "tb", "cells"):
        shutil.copytree(ROOT / name, tmp_path / name)

    done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / fault)],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path


def assert_caught(done, failing):
    # a bench that did not compile or run also exits non-zero, so the
    # result line and the failing cases are checked as well
    lines = done.stdout.splitlines()
    assert done.returncode != 0
    assert any(line.startswith("TB FAIL ") for line in lines), done.stdout + done.stderr
    assert "TB PASS" not in lines
    verdict = results(done)
    assert sorted(verdict) == list(LETTERS), done.stdout
    for case in failing:
        assert verdict[case] == "FAIL", done.stdout


# ---------------------------------------------------------------- bench on the RTL
def test_bench_passes_on_rtl():
    done = run("rtl")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == "TB PASS"
    assert results(done) == {case: "pass" for case in LETTERS}


# ---------------------------------------------------------------- planted bugs
def test_sample_register_is_caught(tmp_path):
    copy = patched_copy(tmp_path, "sample_register.patch")
    assert_caught(run("--root", str(copy), "rtl"), "a")


def test_five_bit_counter_is_caught(tmp_path):
    copy = patched_copy(tmp_path, "count_five_bits.patch")
    assert_caught(run("--root", str(copy), "rtl"), "df")


def test_ol_one_cycle_late_is_caught(tmp_path):
    copy = patched_copy(tmp_path, "ol_one_late.patch")
    assert_caught(run("--root", str(copy), "rtl"), "df")


# ---------------------------------------------------------------- runner
def test_missing_netlist_fails(tmp_path):
    done = run("netlist", str(tmp_path / "missing.v"))
    assert done.returncode != 0
    assert "run.sh: no netlist" in done.stderr
