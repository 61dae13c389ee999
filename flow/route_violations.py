# ----------------------------------------------------------------------------
# route_violations.py  did the detailed router end clean
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S+?)\.?\s*$", re.MULTILINE)


class LogError(Exception):
    pass


def final_violations(log):
    """Return the violation count of the last detailed-routing iteration."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise LogError(f"cannot read {log}: {error}") from error

    counts = COUNT.findall(text)
    if not counts:
        raise LogError(f"{log} holds no violation count of the detailed router")
    if not counts[-1].isdigit():
        raise LogError(f"{log}: cannot read the violation count '{counts[-1]}'")
    return int(counts[-1])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: route_violations.py 5_2_route.log", file=sys.stderr)
        return 2

    try:
        count = final_violations(argv[0])
    except LogError as error:
        print(f"route_violations: {error}", file=sys.stderr)
        return 2
    print(f"route_violations: {count} violations after detailed routing")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
