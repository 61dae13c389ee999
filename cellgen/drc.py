# ----------------------------------------------------------------------------
# drc.py  one run of the kit's KLayout DRC deck
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from cellgen.rules import kit_root

KIT      = "ihp-sg13g2"
DECK     = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
KLAYOUT  = "klayout"
FINISHED = re.compile(r"maximum ruleSet completed")

# The switches that the sign-off gives this deck for its drc check.
SWITCHES = {"thr": "1", "threads": "1", "run_mode": "flat", "log": os.devnull,
            "no_recommended": "false"}

# A run that does not declare these rules has not checked what this project
# relies on, whatever it reports.
DECLARED = ("pSD.a", "pSD.b", "pSD.c", "pSD.d1", "NW.e1", "TGO.e")

COORDINATE = re.compile(r"(-?\d+(?:\.\d+)?(?:e[+-]?\d+)?),(-?\d+(?:\.\d+)?(?:e[+-]?\d+)?)")


class DrcError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    text: str
    box:  tuple


# ---------------------------------------------------------------- run
def run_deck(gds, top, folder, deck=None, pdk_root=None, declared=DECLARED):
    """Run the deck once on one top cell and return its violations, boxes in nm.
    Raises DrcError unless the deck ran to its end and left a report on top."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = Path(deck) if deck else kit_root(KIT, pdk_root) / DECK
    if not deck.is_file():
        raise DrcError(f"no DRC deck {deck}")
    if not Path(gds).is_file():
        raise DrcError(f"no layout {gds}")
    klayout = shutil.which(KLAYOUT)
    if klayout is None:
        raise DrcError(f"{KLAYOUT} is not installed")

    report = folder / "drc.lyrdb"
    log    = folder / "drc.log"
    report.unlink(missing_ok=True)
    values = {"input": Path(gds).resolve(), "report": report.resolve(),
              "top_cell": top, "topcell": top} | SWITCHES
    command = [klayout, "-b", "-r", str(deck)]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    with log.open("w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or not FINISHED.search(text):
        raise DrcError(f"{deck.name} stopped early (exit {result.returncode}); see {log}")
    return read_report(report, top, declared)


# ---------------------------------------------------------------- report
def read_report(path, top, declared=DECLARED):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise DrcError(f"cannot read the DRC report {path}: {error}") from error
    if root.findtext("top-cell") != top or root.find("items") is None:
        raise DrcError(f"{path} is no report on {top}")
    rules = {}
    for category in root.iterfind(".//categories/category"):
        name = (category.findtext("name") or "").strip("'\"")
        rules[name] = " ".join((category.findtext("description") or "").split())
    missing = [rule for rule in declared if rule not in rules]
    if missing:
        raise DrcError(f"{path} declares no rule {', '.join(missing)}")

    found = []
    for item in root.iterfind("items/item"):
        rule = (item.findtext("category") or "").strip("'\"")
        shapes = " ".join(value.text or "" for value in item.iterfind("values/value"))
        points = [(float(x), float(y)) for x, y in COORDINATE.findall(shapes)]
        if not rule or not points:
            raise DrcError(f"{path} holds an item that names no rule or place")
        xs = [round(x * 1000) for x, _ in points]
        ys = [round(y * 1000) for _, y in points]
        found.append(Violation(rule, rules.get(rule, rule), (min(xs), min(ys), max(xs), max(ys))))
    return found
