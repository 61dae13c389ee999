# ----------------------------------------------------------------------------
# margin.py  where in its budget each cell's drawing was settled
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from cellgen.solve import PLACE_LIMIT, Budget, ReportError, read_cell_report, stage_work

# The weakest stage of a drawn routing must be settled within this share of
# every limit that could have ended it.
SHARE         = 0.6
MARGIN_TITLE  = "# margin.csv  written by cellgen/margin.py from build/solver, run by make views"
MARGIN_HEADER = "cell,model,kind,dtime,conflicts,dtime_limit,conflict_limit,holds"


@dataclass(frozen=True)
class Figure:
    model:          str
    kind:           str
    dtime:          float
    conflicts:      int
    dtime_limit:    float
    conflict_limit: int

    @property
    def holds(self):
        return round(self.dtime, 3) <= round(self.dtime_limit, 3) and \
            self.conflicts <= self.conflict_limit

    @property
    def share(self):
        return max(self.dtime / self.dtime_limit, self.conflicts / self.conflict_limit)


# ---------------------------------------------------------------- one cell
def placement_figure(model, stages, limit, share):
    """The work of a placement's stages after its width, all of which its
    own limit caps."""
    later = [stage for stage in stages[1:] if stage.dtime is not None]
    return Figure(model, "placement", round(sum(s.dtime for s in later), 3),
                  sum(s.conflicts for s in later), limit.dtime * share,
                  int(limit.conflicts * share))


def cell_figures(rows, budget=Budget(), limit=PLACE_LIMIT, share=SHARE):
    """Figures of one cell's solver rows, in row order. Each drawn routing
    gives the work of the cell's budget at the end of its weakest stage,
    where its value was settled, and each placement that found a placement
    before it the work of its later stages against the placement's own
    limit. A routing of a cell with no signal pin is read at the end of
    its first stage."""
    figures, placements, drawn = [], [], False
    spent_dtime, spent_conflicts = 0.0, 0
    for row in rows:
        model, _, _, conflicts, dtime, _, shown, text, _ = row
        words  = model.split()
        stages = stage_work(text, model)
        if "placement" in words and stages and stages[0].value is not None:
            placements.append(placement_figure(model, stages, limit, share))
        if shown == "yes" and ("routing" in words or "joining" in words):
            # a cell with no signal pin has no weakest stage, and its first
            # stage, the points of no pin, settles the routing
            first = stages[0] if stages else None
            pinless = first is not None and first.label == "points" and first.value == 0
            if first is None or first.value is None or (first.label != "weakest" and not pinless):
                raise ReportError(f"{model}: the drawn routing has no weakest stage")
            figures += placements
            placements = []
            figures.append(Figure(model, "routing", round(spent_dtime + first.dtime, 3),
                                  spent_conflicts + first.conflicts,
                                  budget.dtime * share, int(budget.conflicts * share)))
            drawn = True
        spent_dtime += float(dtime)
        spent_conflicts += int(conflicts)
    if rows and not drawn:
        raise ReportError("no drawn routing among the solver rows")
    return figures


def worst(figures):
    """The figure nearest its limit, the first of equals."""
    if not figures:
        return None
    return max(figures, key=lambda f: (f.share, -figures.index(f)))


def read_cell(folder, cell):
    rows = read_cell_report(folder, cell)
    try:
        return cell_figures(rows)
    except ReportError as error:
        raise ReportError(f"{cell}: {error}") from None


# ---------------------------------------------------------------- report
def margin_csv(cells):
    lines = [MARGIN_TITLE, MARGIN_HEADER]
    for cell, figures in cells:
        for f in figures:
            lines.append(f"{cell},{f.model},{f.kind},{f.dtime:.3f},{f.conflicts},"
                         f"{f.dtime_limit:.3f},{f.conflict_limit},{'yes' if f.holds else 'no'}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the budget margin of every cell's drawing")
    parser.add_argument("cells", nargs="+", help="cells/NAME.spice files or cell names")
    parser.add_argument("--build", default="build", help="folder written by cellgen.build")
    parser.add_argument("--out", default="reports/margin.csv")
    args = parser.parse_args(argv)
    try:
        cells = [(Path(c).stem, read_cell(Path(args.build) / "solver", Path(c).stem))
                 for c in args.cells]
    except ReportError as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(margin_csv(cells))
    for cell, figures in cells:
        found = worst(figures)
        if found is not None:
            print(f"{cell}: {found.model} at {found.dtime:.3f} of {found.dtime_limit:.3f} and "
                  f"{found.conflicts} of {found.conflict_limit} conflicts"
                  + ("" if found.holds else ", past the margin"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
