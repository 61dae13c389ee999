# ----------------------------------------------------------------------------
# solve.py  shared CP-SAT settings and lexicographic solving
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

SEED          = 1
CONFLICT_CAP  = 200000


class SolveError(Exception):
    pass


@dataclass
class SolveReport:
    name:        str
    variables:   int = 0
    constraints: int = 0
    conflicts:   int = 0
    seconds:     float = 0.0
    status:      str = "UNKNOWN"
    stages:      list = field(default_factory=list)


def solver(conflicts=CONFLICT_CAP):
    engine = cp_model.CpSolver()
    engine.parameters.random_seed = SEED
    engine.parameters.num_workers = 1
    engine.parameters.max_number_of_conflicts = conflicts
    return engine


def solve_lexicographic(model, objectives, name, conflicts=CONFLICT_CAP):
    """Solve each (label, expression, sense) in turn, holding earlier optima."""
    report = SolveReport(name=name)
    proto  = model.Proto()
    report.variables   = len(proto.variables)
    report.constraints = len(proto.constraints)
    engine, status = None, None
    statuses = []
    for label, expression, sense in objectives:
        if sense == "max":
            model.Maximize(expression)
        else:
            model.Minimize(expression)
        engine = solver(conflicts)
        status = engine.Solve(model)
        report.conflicts += engine.NumConflicts()
        report.seconds   += engine.WallTime()
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            report.status = engine.StatusName(status)
            raise SolveError(f"{name}: {label} stage ended {engine.StatusName(status)}")
        value = round(engine.ObjectiveValue())
        bound = round(engine.BestObjectiveBound())
        statuses.append(engine.StatusName(status))
        report.stages.append((label, engine.StatusName(status), value, bound))
        if sense == "max":
            model.Add(expression >= value)
        else:
            model.Add(expression <= value)
        hint_from(model, engine)
    model.ClearObjective()
    report.status = "OPTIMAL" if all(s == "OPTIMAL" for s in statuses) else "FEASIBLE"
    return engine, report


def hint_from(model, engine):
    model.ClearHints()
    for index in range(len(model.Proto().variables)):
        variable = model.GetIntVarFromProtoIndex(index)
        model.AddHint(variable, engine.Value(variable))
