# ----------------------------------------------------------------------------
# block_timing.py  worst setup and hold slack of each clock, from OpenSTA
# ----------------------------------------------------------------------------

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

SCRIPT  = Path(__file__).resolve().parent / "timing.tcl"
CORNERS = ("typ", "slow")
CHECKS  = {"max": "setup", "min": "hold"}
LINE    = re.compile(r"^slack (\S+) (\S+) (\S+) (\S+) (\S+)$")


class TimingError(Exception):
    pass


def clocks_of(sdc):
    """Clock names that the SDC creates."""
    try:
        text = Path(sdc).read_text()
    except OSError as error:
        raise TimingError(f"cannot read {sdc}: {error}") from error
    found = re.findall(r"create_clock\b.*?-name\s+(\S+)", text)
    if not found:
        raise TimingError(f"{sdc} creates no clock")
    return sorted(found)


def worst(text, clocks):
    """{(clock, corner, check): (slack ns, endpoint)}, the least slack of each.

    Every line of OpenSTA that starts with 'slack' must read as one path end,
    and every clock, corner and check must have one.
    """
    found = {}
    for line in text.splitlines():
        if not line.startswith("slack"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise TimingError(f"cannot read {line.strip()!r}")
        clock, corner, delay, slack, end = match.groups()
        if clock not in clocks or corner not in CORNERS or delay not in CHECKS:
            raise TimingError(f"unexpected path end {line.strip()!r}")
        try:
            value = float(slack)
        except ValueError as error:
            raise TimingError(f"slack {slack!r} is not a number") from error
        key = (clock, corner, CHECKS[delay])
        if key not in found or value < found[key][0]:
            found[key] = (value, end)
    missing = [" ".join(key) for key in ((clock, corner, check) for clock in clocks
                                          for corner in CORNERS for check in CHECKS.values())
               if key not in found]
    if missing:
        raise TimingError(f"no path end for {', '.join(missing)}")
    return found


def run(odb, sdc, spef, typical, slow, log):
    env = dict(os.environ, ODB=str(odb), SDC=str(sdc), SPEF=str(spef),
               TYP_LIB=str(typical), SLOW_LIB=str(slow))
    done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(SCRIPT)],
                          capture_output=True, text=True, env=env)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TimingError(f"openroad ended with {done.returncode}, see {log}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="worst setup and hold slack of each clock")
    parser.add_argument("--results", required=True, help="folder of 6_final.odb, .sdc and .spef")
    parser.add_argument("--lib", required=True, help="folder of the library's Liberty files")
    parser.add_argument("--out", required=True, help="CSV of the worst slacks")
    args = parser.parse_args(argv)
    results, lib, out = Path(args.results), Path(args.lib), Path(args.out)
    try:
        clocks = clocks_of(results / "6_final.sdc")
        text = run(results / "6_final.odb", results / "6_final.sdc", results / "6_final.spef",
                   lib / "hv_cells_typ_3p30V_25C.lib", lib / "hv_cells_slow_3p00V_125C.lib",
                   out.with_suffix(".log"))
        found = worst(text, clocks)
    except TimingError as error:
        print(f"block_timing: {error}", file=sys.stderr)
        return 1
    with open(out, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["clock", "corner", "check", "slack_ns", "endpoint"])
        for (clock, corner, check), (slack, end) in sorted(found.items()):
            writer.writerow([clock, corner, check, f"{slack:.3f}", end])
    for (clock, corner, check), (slack, end) in sorted(found.items()):
        print(f"block_timing: {clock:8s} {corner:5s} {check:6s} {slack:8.3f} ns at {end}")
    negative = [key for key, (slack, _) in found.items() if slack < 0]
    return 1 if negative else 0


if __name__ == "__main__":
    sys.exit(main())
