# ----------------------------------------------------------------------------
# solve.py  shared CP-SAT settings and lexicographic solving
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

SEED          = 1
CONFLICT_CAP  = 200000


class SolveError(Exception):
    def __init__(self, message, report=None):
        super().__init__(message)
        self.report = report


@dataclass
class SolveReport:
    name:        str
    variables:   int = 0
    constraints: int = 0
    conflicts:   int = 0
    seconds:     float = 0.0
    status:      str = "UNKNOWN"
    stages:      list = field(default_factory=list)
    times:       list = field(default_factory=list)


def solver(conflicts=CONFLICT_CAP):
    engine = cp_model.CpSolver()
    engine.parameters.random_seed = SEED
    engine.parameters.num_workers = 1
    engine.parameters.max_number_of_conflicts = conflicts
    return engine


def solve_lexicographic(model, objectives, name, conflicts=CONFLICT_CAP):
    """Solve each (label, expression, sense) in turn, holding earlier optima.

    conflicts caps the sum over every stage. A later stage that finds
    nothing within what is left keeps the solution of the stage before.
    """
    report = SolveReport(name=name)
    proto  = model.Proto()
    report.variables   = len(proto.variables)
    report.constraints = len(proto.constraints)
    best = None
    for label, expression, sense in objectives:
        left = conflicts - report.conflicts
        if left <= 0 and best is not None:
            report.stages.append((label, "NOT_RUN", None, None))
            continue
        if sense == "max":
            model.Maximize(expression)
        else:
            model.Minimize(expression)
        engine = solver(max(left, 0))
        status = engine.Solve(model)
        report.conflicts += engine.NumConflicts()
        report.seconds   += engine.WallTime()
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            if best is None:
                report.status = engine.StatusName(status)
                raise SolveError(f"{name}: {label} stage ended {engine.StatusName(status)} "
                                 f"after {report.conflicts} conflicts", report)
            report.stages.append((label, engine.StatusName(status), None, None))
            continue
        value = round(engine.ObjectiveValue())
        bound = round(engine.BestObjectiveBound())
        report.stages.append((label, engine.StatusName(status), value, bound))
        report.times.append(round(engine.WallTime(), 1))
        if sense == "max":
            model.Add(expression >= value)
        else:
            model.Add(expression <= value)
        hint_from(model, engine)
        best = engine
    model.ClearObjective()
    optimal = all(s[1] == "OPTIMAL" for s in report.stages)
    report.status = "OPTIMAL" if optimal else "FEASIBLE"
    return best, report


def hint_from(model, engine):
    model.ClearHints()
    for index in range(len(model.Proto().variables)):
        variable = model.GetIntVarFromProtoIndex(index)
        model.AddHint(variable, engine.Value(variable))
