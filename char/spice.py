# ----------------------------------------------------------------------------
# spice.py  ngspice decks, one run a folder, and their measures
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hvcells.limits.toml"
MODELS = "ihp-sg13g2/libs.tech/ngspice"
OSDI   = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Charge tolerance and trtol are tightened so that an edge of 20 ps meets
# its 20 % and 80 % points within a picosecond at a 100 ps print step.
OPTIONS = "method=gear reltol=1e-4 trtol=1 chgtol=1e-16"
MEASURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.I)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    """A corner; models names a header of device models that a deck includes
    in place of the kit's MOS library of the process, as signoff writes one."""
    name:    str
    process: str
    vdd:     float
    temp:    float
    models:  str = None


def corners(path=LIMITS):
    """The corners of the library's locked limits, in their order there."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: {error}") from error
    found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
             for c in table.get("corner", [])]
    if not found:
        raise SpiceError(f"{path}: no [[corner]]")
    return found


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / MODELS).is_dir():
        raise SpiceError("PDK_ROOT must name the folder that holds ihp-sg13g2")
    return Path(root)


def header(title, corner, netlists):
    if corner.models:
        lines = [title, f".include {Path(corner.models).resolve()}"]
    else:
        models = pdk_root() / MODELS / "models" / "cornerMOShv.lib"
        lines = [title, f".lib {models} mos_{corner.process}"]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    lines += [f".temp {corner.temp:g}",
              f".option {OPTIONS}"]
    return lines


def spiceinit():
    osdi = pdk_root() / MODELS / "osdi"
    return "\n".join(["set num_threads=1", "set ng_nomodcheck"] +
                     [f"osdi {osdi / name}" for name in OSDI]) + "\n"


# ---------------------------------------------------------------- runs
def run(deck, folder, expected, optional=()):
    """Run one deck in its folder; give {measure: value} for every expected name.

    A measure named in optional may fail, as one that times an edge that a
    trial never makes, and is then left out of the values.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    (folder / "run.out").write_text(done.stdout + done.stderr)
    return parse(done.stdout + done.stderr, expected, folder, done.returncode, optional)


def parse(text, expected, where="ngspice", returncode=0, optional=()):
    errors = [line for line in text.splitlines()
              if re.search(r"\berror\b|failed|not found|singular|timestep too small|non-increasing",
                           line, re.I) and not failed_measure(line, optional)]
    if returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit {returncode}"
        raise SpiceError(f"{where}: {detail}")
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line.strip())
        if match and match.group(1).lower() in expected:
            values[match.group(1).lower()] = float(match.group(2))
    missing = sorted(set(expected) - set(values) - set(optional))
    if missing:
        raise SpiceError(f"{where}: no value for {', '.join(missing[:5])}"
                         + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return values


def failed_measure(line, optional):
    """True where the line only reports that an optional measure found no value."""
    match = (re.match(r"\s*error: measure\s+(\w+)\s", line, re.I)
             or re.match(r"\s*\.meas\w*\s+tran\s+(\w+)\s.*\bfailed!\s*$", line, re.I))
    return bool(match) and match.group(1).lower() in optional


# ---------------------------------------------------------------- waveforms
def pwl(events, vdd, ramp):
    """A piecewise-linear source from (time, level, ramp or None) events.

    Each event starts a straight ramp at its time, lasting its own ramp or
    the default one. The source starts at the first event's level.
    """
    time, level = 0.0, events[0][1]
    points = [(0.0, level * vdd)]
    for start, target, own in events[1:]:
        if target == level:
            continue
        if start < time:
            raise SpiceError(f"events out of order at {start:g} s")
        span = own if own is not None else ramp
        if start > points[-1][0]:
            points.append((start, level * vdd))
        points.append((start + span, target * vdd))
        time, level = start + span, target
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"
