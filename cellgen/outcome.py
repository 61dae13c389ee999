# ----------------------------------------------------------------------------
# outcome.py  outcome file of every netlist, built or not
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from cellgen.solve import REPORT_HEADER, ReportError, parse_row, report_row

FOLDER   = "outcome"
STATUSES = ("built", "failed", "crashed")
KEYS     = ("status", "netlist", "budget", "spent", "cause")


class OutcomeError(Exception):
    pass


@dataclass(frozen=True)
class Outcome:
    name:   str
    line:   str = None
    error:  str = None
    causes: tuple = ()
    trace:  str = None
    models: tuple = ()

    @property
    def status(self):
        if self.error is None:
            return "built"
        return "crashed" if self.trace else "failed"


@dataclass(frozen=True)
class Record:
    name:      str
    status:    str
    netlist:   str
    conflicts: int
    dtime:     float
    seconds:   float
    causes:    tuple
    rows:      tuple


# ---------------------------------------------------------------- writer
def outcome_text(netlist, budget, outcome):
    reports = [report for _, report in outcome.models]
    lines = [f"# {outcome.name} outcome  written by cellgen/build.py",
             f"status   {outcome.status}",
             f"netlist  {netlist}",
             f"budget   conflicts={budget.conflicts} dtime={budget.dtime:.3f}",
             f"spent    conflicts={sum(r.conflicts for r in reports)} "
             f"dtime={sum(r.dtime for r in reports):.3f} "
             f"seconds={sum(r.seconds for r in reports):.2f}"]
    lines += [f"cause    {' '.join(cause.split())}" for cause in outcome.causes]
    lines += ["solver", REPORT_HEADER]
    lines += [report_row(model, report) for model, report in outcome.models]
    return "\n".join(lines) + "\n"


def write_outcome(out, netlist, budget, outcome):
    folder = Path(out) / FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{outcome.name}.txt").write_text(outcome_text(netlist, budget, outcome))


# ---------------------------------------------------------------- reader
def figures(text, keys, what, where):
    """key=value items of a line, in the given order and no others."""
    items = [item.partition("=") for item in text.split()]
    if [key for key, _, _ in items] != list(keys):
        raise OutcomeError(f"{where}: cannot read the {what} {text!r}")
    try:
        return [int(value) if key == "conflicts" else float(value) for key, _, value in items]
    except ValueError:
        raise OutcomeError(f"{where}: cannot read the {what} {text!r}") from None


def read_outcome(text, name):
    lines = text.splitlines()
    if not lines or lines[0] != f"# {name} outcome  written by cellgen/build.py":
        raise OutcomeError(f"{name}: the outcome file has no title line")
    fields, causes, rows = {}, [], []
    for number, line in enumerate(lines[1:], 2):
        where = f"{name} outcome line {number}"
        if line == "solver":
            if lines[number:number + 1] != [REPORT_HEADER]:
                raise OutcomeError(f"{where}: the solver rows have no header")
            try:
                rows = [tuple(parse_row(row, where)) for row in lines[number + 1:]]
            except ReportError as error:
                raise OutcomeError(str(error)) from None
            break
        key, _, value = line.partition(" ")
        value = value.strip()
        if key not in KEYS or not value:
            raise OutcomeError(f"{where}: cannot read {line!r}")
        if key == "cause":
            causes.append(value)
        elif key in fields:
            raise OutcomeError(f"{where}: {key} is given twice")
        else:
            fields[key] = value
    else:
        raise OutcomeError(f"{name}: the outcome file has no solver rows")

    missing = [k for k in KEYS if k != "cause" and k not in fields]
    if missing:
        raise OutcomeError(f"{name}: the outcome file has no {', '.join(missing)}")
    if fields["status"] not in STATUSES:
        raise OutcomeError(f"{name}: unknown status {fields['status']!r}")
    if (fields["status"] == "built") != (not causes):
        raise OutcomeError(f"{name}: status {fields['status']} with {len(causes)} causes")
    drawn = sum(r[6] == "yes" for r in rows)
    if fields["status"] != "built" and drawn:
        raise OutcomeError(f"{name}: status {fields['status']} with {drawn} solver rows drawn")
    if fields["status"] == "built" and rows and not drawn:
        raise OutcomeError(f"{name}: status built, but no solver row is drawn")
    figures(fields["budget"], ("conflicts", "dtime"), "budget", name)
    conflicts, dtime, seconds = figures(fields["spent"], ("conflicts", "dtime", "seconds"),
                                        "spend", name)
    if conflicts != sum(int(r[3]) for r in rows):
        raise OutcomeError(f"{name}: {conflicts} conflicts spent, but the solver rows add up "
                           f"to {sum(int(r[3]) for r in rows)}")

    # each row is rounded to 0.001 on its own
    rows_dtime = sum(float(r[4]) for r in rows)
    if abs(dtime - rows_dtime) > 0.0005 * (len(rows) + 1):
        raise OutcomeError(f"{name}: {dtime:.3f} of deterministic time spent, but the solver "
                           f"rows add up to {rows_dtime:.3f}")
    return Record(name=name, status=fields["status"], netlist=fields["netlist"],
                  conflicts=conflicts, dtime=dtime, seconds=seconds,
                  causes=tuple(causes), rows=tuple(rows))


def fresh_outcome(build, netlist, sources):
    """The outcome of a netlist in build, which must be newer than the
    netlist and every file of sources."""
    netlist = Path(netlist)
    path = Path(build) / FOLDER / f"{netlist.stem}.txt"
    if not path.is_file():
        raise OutcomeError(f"{netlist.stem}: no outcome file {path}; the build did not run")
    made = path.stat().st_mtime
    for source in [netlist] + sorted(sources):
        if Path(source).stat().st_mtime > made:
            raise OutcomeError(f"{netlist.stem}: the outcome file {path} is older than {source}")
    return read_outcome(path.read_text(), netlist.stem)
