# ----------------------------------------------------------------------------
# caught.py  did a planted fault fail its named drc item
# ----------------------------------------------------------------------------
"""Stands in for the faults check where a failing drc item is renamed.

signoff names a clean cell's drc item CELL and a failing one CELL/RULE, so
its faults check never sees CELL go from pass to fail. This script reads the
two report.json files that signoff wrote and asks the same question with
the rename allowed for.
"""

import json
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def load(path):
    try:
        report = json.loads(Path(path).read_text())
        return report["checks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def items(checks, check, path):
    if check not in checks or "items" not in checks[check]:
        raise ReportError(f"{path} has no {check} section")
    return checks[check]["items"]


def caught(run_folder, fault, target):
    check, _, item = target.partition(":")
    if not check or not item:
        raise ReportError(f"target {target!r} is not CHECK:ITEM")
    base_path  = Path(run_folder) / "report.json"
    fault_path = Path(run_folder) / "faults" / fault / "run" / "report.json"
    before = items(load(base_path), check, base_path)
    after  = items(load(fault_path), check, fault_path)
    passed = [i for i in before if i.get("name") == item and i.get("status") == "pass"]
    if not passed:
        raise ReportError(f"{check}:{item} does not pass in {base_path}")
    failed = [i["name"] for i in after
              if (i.get("name") == item or str(i.get("name", "")).startswith(item + "/"))
              and i.get("status") == "fail"]
    return failed


def main(argv):
    if len(argv) != 3:
        print("usage: caught.py RUN_FOLDER FAULT CHECK:ITEM", file=sys.stderr)
        return 2
    try:
        failed = caught(*argv)
    except ReportError as error:
        print(f"caught: {error}", file=sys.stderr)
        return 2
    if not failed:
        print(f"caught: {argv[1]} missed: no item under {argv[2]} failed")
        return 1
    print(f"caught: {argv[1]} failed {', '.join(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
