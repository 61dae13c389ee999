# ----------------------------------------------------------------------------
# solve.py  CP-SAT settings, lexicographic solving, solver reports
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass, field
from numbers import Integral, Real
from pathlib import Path

from ortools.sat.python import cp_model

SEED          = 1

# The budget of one cell, shared by all its solves. CP-SAT's deterministic
# time bounds the work outside the search (presolve, probing), which the
# conflict count does not see.
CONFLICT_CAP  = 100000
DTIME_CAP     = 27.0

# The stages of a placement after its width only choose among placements of
# that width, and the proof of their optimum can take most of the budget.
# They stop at this limit, so that routing keeps most of the budget.
PLACE_CONFLICTS = 10000
PLACE_DTIME     = 1.0

STATUSES      = ("OPTIMAL", "FEASIBLE", "REFUSED", "INFEASIBLE", "MODEL_INVALID", "UNKNOWN")
REPORT_HEADER = "model,variables,constraints,conflicts,dtime,status,drawn,stages,seconds"
REPORT_TITLE  = "# solver.csv  gathered from build/solver by cellgen/solve.py, run by make views"
MODEL_NAME    = re.compile(r"[A-Za-z0-9_]+( [A-Za-z0-9_]+)*")
COUNT         = re.compile(r"[0-9]+")
DTIME         = re.compile(r"[0-9]+\.[0-9]{3}")
STAGE         = re.compile(r"[a-z0-9_]+=(-?[0-9]+|-)/(-?[0-9]+|-)/([0-9]+\.[0-9]{3}|-)/([0-9]+|-)")
DRAWN         = ("yes", "no")
SECONDS       = re.compile(r"[0-9]+\.[0-9]{2}")


class ReportError(Exception):
    pass


class SolveError(Exception):
    def __init__(self, message, report=None):
        super().__init__(message)
        self.report = report


@dataclass(frozen=True)
class Budget:
    conflicts: int   = CONFLICT_CAP
    dtime:     float = DTIME_CAP

    def less(self, reports):
        """What is left after the solves of reports."""
        return Budget(self.conflicts - sum(r.conflicts for r in reports),
                      self.dtime - sum(r.dtime for r in reports))

    def half(self):
        return Budget(self.conflicts // 2, self.dtime / 2)

    @property
    def spent(self):
        return self.conflicts <= 0 or self.dtime <= 0

    def __str__(self):
        return f"{self.conflicts} conflicts and {self.dtime:.1f} of deterministic time"


PLACE_LIMIT = Budget(PLACE_CONFLICTS, PLACE_DTIME)

# Probing in presolve took most of the work of a routing model and fixed
# little there, so routing runs without it. A placement's later stages prove
# their net span with the fullest LP relaxation in a tenth of the conflicts
# that the default search needs; its Chvatal-Gomory cuts cost more time than
# they save there. Placements keep probing, because with the fullest LP and
# no probing one placement of oai22 ended two ways in eight runs.
ROUTE_SETTINGS = {"cp_model_probing_level": 0}
PLACE_SETTINGS = {"linearization_level": 2, "add_cg_cuts": False}


@dataclass(frozen=True)
class Stage:
    label:     str
    value:     int
    bound:     int
    dtime:     float
    conflicts: int


@dataclass
class SolveReport:
    name:        str
    variables:   int = 0
    constraints: int = 0
    conflicts:   int = 0
    dtime:       float = 0.0
    seconds:     float = 0.0
    status:      str = "UNKNOWN"
    drawn:       bool = False
    stages:      list = field(default_factory=list)

    def value(self, label):
        """The value of a stage that found a solution, else None."""
        for stage in self.stages:
            if stage[0] == label:
                return stage[2]
        return None


def solver(budget=Budget(), settings=None):
    engine = cp_model.CpSolver()
    engine.parameters.random_seed = SEED
    engine.parameters.num_workers = 1
    engine.parameters.max_number_of_conflicts = max(budget.conflicts, 0)
    engine.parameters.max_deterministic_time  = max(budget.dtime, 0.0)
    for name, value in (settings or {}).items():
        setattr(engine.parameters, name, value)
    return engine


def solve_lexicographic(model, objectives, name, budget=Budget(), least=None, later=None,
                        settings=None):
    """Solve each (label, expression, sense) in turn, holding earlier optima.

    An objective may carry a fourth item, a list of expressions whose least
    value in the solution is the stage's value, where the expression is only
    held below them. budget caps the sum over every stage, and later, where
    given, caps the stages after the first. A later stage that finds nothing
    within what is left keeps the solution of the stage before. Where the
    first stage's value ends below least, the later stages are not run and
    the model is REFUSED. settings, where given, are CP-SAT parameters.
    Each stage is (label, status, value, bound, dtime, conflicts).
    """
    report = SolveReport(name=name)
    proto  = model.Proto()
    report.variables   = len(proto.variables)
    report.constraints = len(proto.constraints)
    best, stop, first = None, False, None
    for label, expression, sense, *least_of in objectives:
        left = budget.less([report])
        if later is not None and first is not None:
            rest = Budget(later.conflicts - (report.conflicts - first.conflicts),
                          later.dtime - (report.dtime - first.dtime))
            left = Budget(min(left.conflicts, rest.conflicts), min(left.dtime, rest.dtime))
        if (left.spent or stop) and best is not None:
            report.stages.append((label, "NOT_RUN", None, None, None, None))
            continue
        if sense == "max":
            model.Maximize(expression)
        else:
            model.Minimize(expression)
        engine = solver(left, settings)
        status = engine.Solve(model)
        report.conflicts += engine.NumConflicts()
        report.dtime     += engine.deterministic_time
        report.seconds   += engine.WallTime()
        if first is None:
            first = Budget(report.conflicts, report.dtime)
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            report.stages.append((label, engine.StatusName(status), None, None,
                                  engine.deterministic_time, engine.NumConflicts()))
            if best is None:
                report.status = engine.StatusName(status)
                report.stages += [(other[0], "NOT_RUN", None, None, None, None)
                                  for other in objectives[1:]]
                raise SolveError(f"{name}: {label} stage ended {engine.StatusName(status)} "
                                 f"after {report.conflicts} conflicts and "
                                 f"{report.dtime:.1f} of deterministic time", report)
            continue
        reached = round(engine.ObjectiveValue())
        value   = min(engine.Value(term) for term in least_of[0]) if least_of else reached
        bound   = round(engine.BestObjectiveBound())
        report.stages.append((label, engine.StatusName(status), value, bound,
                              engine.deterministic_time, engine.NumConflicts()))
        if sense == "max":
            model.Add(expression >= reached)
        else:
            model.Add(expression <= reached)
        hint_from(model, engine)
        best = engine
        stop = least is not None and len(report.stages) == 1 and value < least
    model.ClearObjective()
    if stop:
        report.status = "REFUSED"
    elif all(s[1] == "OPTIMAL" for s in report.stages):
        report.status = "OPTIMAL"
    else:
        report.status = "FEASIBLE"
    return best, report


def hint_from(model, engine):
    model.ClearHints()
    for index in range(len(model.Proto().variables)):
        variable = model.GetIntVarFromProtoIndex(index)
        model.AddHint(variable, engine.Value(variable))


# ---------------------------------------------------------------- literals
def either(model, literals):
    """A literal that is true when any of the literals is."""
    flag = model.NewBoolVar("")
    if literals:
        model.AddMaxEquality(flag, literals)
    else:
        model.Add(flag == 0)
    return flag


def both(model, literals):
    """A literal that is true when all of the literals are."""
    flag = model.NewBoolVar("")
    model.AddMinEquality(flag, literals)
    return flag


# ---------------------------------------------------------------- report files
def figure(number, places=0):
    if number is None:
        return "-"
    return f"{number:.{places}f}" if places else str(number)


def stage_text(stages):
    """Each stage as label=value/bound/dtime/conflicts, with - where a stage
    has none."""
    if not stages:
        return "-"
    return " ".join(f"{label}={figure(value)}/{figure(bound)}/{figure(dtime, 3)}/"
                    f"{figure(conflicts)}"
                    for label, _, value, bound, dtime, conflicts in stages)


def report_row(model, report):
    """One row of a solver report. The row is read back before it is
    returned, so the writer never writes what the gatherer would refuse."""
    fields  = ("variables", "constraints", "conflicts", "dtime", "status", "drawn", "seconds",
               "stages")
    missing = [f for f in fields if getattr(report, f, None) is None]
    if missing:
        raise ReportError(f"{model}: the solver report has no {', '.join(missing)}")
    if report.status not in STATUSES:
        raise ReportError(f"{model}: unknown solver status {report.status!r}")
    counts = (report.variables, report.constraints, report.conflicts)
    if not all(isinstance(n, Integral) and not isinstance(n, bool) and n >= 0 for n in counts):
        raise ReportError(f"{model}: counts {counts} are not whole numbers")
    if not isinstance(report.dtime, Real) or report.dtime < 0:
        raise ReportError(f"{model}: {report.dtime!r} is not a deterministic time")
    if not isinstance(report.seconds, Real) or report.seconds < 0:
        raise ReportError(f"{model}: {report.seconds!r} is not a time in seconds")
    if not all(len(stage) == 6 for stage in report.stages):
        raise ReportError(f"{model}: a stage is not (label, status, value, bound, dtime, "
                          f"conflicts)")
    if report.drawn and report.status not in ("OPTIMAL", "FEASIBLE"):
        raise ReportError(f"{model}: a model that ended {report.status} cannot be drawn")

    line = (f"{model},{report.variables},{report.constraints},{report.conflicts},"
            f"{report.dtime:.3f},{report.status},{'yes' if report.drawn else 'no'},"
            f"{stage_text(report.stages)},{report.seconds:.2f}")
    parse_row(line, model)
    return line


def report_csv(models):
    """The solver report of one cell from its (model, report) pairs."""
    return "\n".join([REPORT_HEADER] + [report_row(m, r) for m, r in models]) + "\n"


def parse_row(line, where):
    fields = line.split(",")
    if len(fields) != 9:
        raise ReportError(f"{where}: {len(fields)} fields, not 9: {line!r}")
    model, variables, constraints, conflicts, dtime, status, drawn, stages, seconds = fields
    if not MODEL_NAME.fullmatch(model):
        raise ReportError(f"{where}: model name {model!r} is not words and digits")
    if not all(COUNT.fullmatch(n) for n in (variables, constraints, conflicts)):
        raise ReportError(f"{where}: counts are not whole numbers: {line!r}")
    if not DTIME.fullmatch(dtime):
        raise ReportError(f"{where}: unparsed deterministic time {dtime!r}")
    if status not in STATUSES:
        raise ReportError(f"{where}: unknown solver status {status!r}")
    if drawn not in DRAWN:
        raise ReportError(f"{where}: drawn is {drawn!r}, not yes or no")
    if drawn == "yes" and status not in ("OPTIMAL", "FEASIBLE"):
        raise ReportError(f"{where}: a model that ended {status} cannot be drawn")
    parsed = stage_work(stages, where)

    # each stage is rounded to 0.001 on its own
    times = [stage.dtime for stage in parsed if stage.dtime is not None]
    if abs(sum(times) - float(dtime)) > 0.0005 * (len(times) + 1):
        raise ReportError(f"{where}: the stages spent {sum(times):.3f} of deterministic time, "
                          f"not {dtime}")
    counts = [stage.conflicts for stage in parsed if stage.conflicts is not None]
    if sum(counts) != int(conflicts):
        raise ReportError(f"{where}: the stages spent {sum(counts)} conflicts, not {conflicts}")
    for stage in parsed:
        if (stage.dtime is None) != (stage.conflicts is None):
            raise ReportError(f"{where}: stage {stage.label} gives one of its time and its "
                              f"conflicts")
        if stage.value is not None and stage.dtime is None:
            raise ReportError(f"{where}: stage {stage.label} holds a value but spent nothing")
    if not SECONDS.fullmatch(seconds):
        raise ReportError(f"{where}: unparsed seconds {seconds!r}")
    return fields


def stage_work(text, where):
    """The stages of a report row as Stage, with None for each -."""
    if text == "-":
        return []
    stages = []
    for item in text.split(" "):
        match = STAGE.fullmatch(item)
        if not match:
            raise ReportError(f"{where}: unparsed stage {item!r}")
        value, bound, dtime, conflicts = (None if m == "-" else m for m in match.groups())
        stages.append(Stage(
            label=item.split("=")[0],
            value=None if value is None else int(value),
            bound=None if bound is None else int(bound),
            dtime=None if dtime is None else float(dtime),
            conflicts=None if conflicts is None else int(conflicts)))
    return stages


def read_report(text, cell):
    lines = text.splitlines()
    if not lines or lines[0] != REPORT_HEADER:
        raise ReportError(f"{cell}: the solver report has no header {REPORT_HEADER}")
    rows, models = [], set()
    for number, line in enumerate(lines[1:], 2):
        fields = parse_row(line, f"{cell} line {number}")
        if fields[0] in models:
            raise ReportError(f"{cell} line {number}: model {fields[0]} is listed twice")
        models.add(fields[0])
        rows.append(fields)
    return rows


# ---------------------------------------------------------------- gathering
def read_cell_report(folder, cell):
    """The rows of build/solver/NAME.csv, read back."""
    path = Path(folder) / f"{cell}.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"{cell}: cannot read {path}: {error.strerror}") from None
    return read_report(text, cell)


def gather(folder, cells):
    """One table of the solver reports of every cell, in cell order."""
    lines = [REPORT_TITLE, "cell," + REPORT_HEADER]
    for cell in cells:
        lines += [",".join([cell] + row) for row in read_cell_report(folder, cell)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="gather the solver reports of every cell")
    parser.add_argument("cells", nargs="+", help="cells/NAME.spice files or cell names")
    parser.add_argument("--build", default="build", help="folder written by cellgen.build")
    parser.add_argument("--out", default="reports/solver.csv")
    args = parser.parse_args(argv)
    try:
        text = gather(Path(args.build) / "solver", [Path(c).stem for c in args.cells])
    except ReportError as error:
        print(f"solve: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
