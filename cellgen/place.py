# ----------------------------------------------------------------------------
# place.py  transistor placement with CP-SAT
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from ortools.sat.python import cp_model

from cellgen.netlist import SUPPLIES
from cellgen.solve import PLACE_LIMIT, PLACE_SETTINGS, Budget, either, solve_lexicographic
from cellgen.template import row_span, snap_up

ROWS = ("n", "p")


@dataclass(frozen=True)
class Slot:
    finger: object
    left:   str
    right:  str


@dataclass(frozen=True)
class Placement:
    name:       str
    width:      int
    columns:    tuple
    assignment: dict
    rows:       dict
    joints:     dict
    internal:   frozenset
    report:     object


def internal_nets(fingers, ports, template):
    """Nets seen by exactly two diffusion ends of one row, of fingers with
    one diffusion span, and nothing else."""
    ends, gates = {}, {f.gate for f in fingers}
    for f in fingers:
        for net in (f.left, f.right):
            ends.setdefault(net, []).append((f.kind, row_span(template, f.kind, f.w)))
    return frozenset(net for net, kinds in ends.items()
                     if len(kinds) == 2 and kinds[0] == kinds[1]
                     and net not in gates and net not in ports)


def least_width(fingers, template):
    """The narrowest cell that place can give the fingers: one column a
    finger of the fuller row, a gate pitch apart, the end columns an end from
    the sides."""
    t = template
    count = max(sum(f.kind == r for f in fingers) for r in ROWS)
    end = t.edge_to_contact + t.contact_to_gate
    return snap_up(2 * end + (count - 1) * t.gate_to_gate, t.site)


def place(name, fingers, ports, template, min_sites=1, budget=Budget(), exclude=(),
          limit=PLACE_LIMIT):
    """Columns and flips of every finger; exclude lists assignments, as
    {finger name: column}, that routing has already refused. The stages
    after the width stop at limit."""
    t        = template
    model    = cp_model.CpModel()
    internal = internal_nets(fingers, ports, t)
    by_row   = {r: [f for f in fingers if f.kind == r] for r in ROWS}
    count    = max(len(by_row["n"]), len(by_row["p"]))
    nets     = sorted({n for f in fingers for n in (f.gate, f.left, f.right)})
    span_max = (count + 1) * 2 * (t.contact_to_gate * 2 + t.diffusion_break)

    # ------------------------------------------------------------ assignment
    at, flip = {}, {}
    for f in fingers:
        for c in range(count):
            at[f, c] = model.NewBoolVar(f"at_{f.name}_{c}")
        model.AddExactlyOne(at[f, c] for c in range(count))
        flip[f] = model.NewBoolVar(f"flip_{f.name}")
    for refused in exclude:
        for mirror in (False, True):
            model.AddBoolOr([at[f, count - 1 - refused[f.name] if mirror else refused[f.name]].Not()
                             for f in fingers])
    occupied = {}
    for r in ROWS:
        for c in range(count):
            model.AddAtMostOne(at[f, c] for f in by_row[r])
            occupied[r, c] = sum(at[f, c] for f in by_row[r])

    # split columns cost a second gate contact
    split = [model.NewBoolVar(f"split_{c}") for c in range(count)]
    for fn in by_row["n"]:
        for fp in by_row["p"]:
            if fn.gate != fp.gate:
                for c in range(count):
                    model.AddBoolOr([at[fn, c].Not(), at[fp, c].Not(), split[c]])

    # ------------------------------------------------------------ end nets
    left_net, right_net = {}, {}
    for r in ROWS:
        for c in range(count):
            for net in nets:
                left_net[r, c, net]  = model.NewBoolVar("")
                right_net[r, c, net] = model.NewBoolVar("")
            terms_left  = {net: [] for net in nets}
            terms_right = {net: [] for net in nets}
            for f in by_row[r]:
                plain   = model.NewBoolVar("")
                flipped = model.NewBoolVar("")
                model.AddMultiplicationEquality(plain, [at[f, c], flip[f].Not()])
                model.AddMultiplicationEquality(flipped, [at[f, c], flip[f]])
                terms_left[f.left].append(plain)
                terms_right[f.right].append(plain)
                terms_left[f.right].append(flipped)
                terms_right[f.left].append(flipped)
            for net in nets:
                model.Add(left_net[r, c, net] == sum(terms_left[net]))
                model.Add(right_net[r, c, net] == sum(terms_right[net]))

    # ------------------------------------------------------------ joints and pitch
    x = [model.NewIntVar(0, span_max, f"x_{c}") for c in range(count)]
    sites = model.NewIntVar(min_sites, span_max // t.site + 1, "sites")
    end = t.edge_to_contact + t.contact_to_gate
    model.Add(x[0] >= end)
    model.Add(x[-1] + end <= sites * t.site)
    for c in range(count):
        model.AddModuloEquality(0, x[c], t.grid)

    # Fingers of different diffusion spans never share: a step in the shared
    # Activ would come closer than Act.c to the wider finger's gate. Where a
    # row mixes spans, the joint between two of them is a break even when the
    # facing ends are one net, which then gets a contact on either side.
    step = {}
    for r in ROWS:
        spans = sorted({row_span(t, r, f.w) for f in by_row[r]})
        if len(spans) < 2:
            continue
        for c in range(count - 1):
            here, there = {}, {}
            for s in spans:
                here[s], there[s] = model.NewBoolVar(""), model.NewBoolVar("")
                model.Add(here[s] == sum(at[f, c] for f in by_row[r] if row_span(t, r, f.w) == s))
                model.Add(there[s] == sum(at[f, c + 1] for f in by_row[r]
                                          if row_span(t, r, f.w) == s))
            pairs = []
            for s in spans:
                for other in spans:
                    if s != other:
                        pair = model.NewBoolVar("")
                        model.AddMultiplicationEquality(pair, [here[s], there[other]])
                        pairs.append(pair)
            step[r, c] = either(model, pairs)

    shared_plain, shared_contact, broken, share, stepped = {}, {}, {}, {}, []
    for r in ROWS:
        for c in range(count - 1):
            both = model.NewBoolVar("")
            model.AddMultiplicationEquality(both, [occupied[r, c], occupied[r, c + 1]])
            for net in nets:
                share[r, c, net] = model.NewBoolVar("")
                model.AddMultiplicationEquality(share[r, c, net],
                                                [right_net[r, c, net], left_net[r, c + 1, net]])
            shared_plain[r, c]   = sum(share[r, c, n] for n in nets if n in internal)
            shared_contact[r, c] = sum(share[r, c, n] for n in nets if n not in internal)
            if (r, c) in step:
                facing, contact = shared_contact[r, c], model.NewBoolVar("")
                model.Add(contact <= facing)
                model.Add(contact + step[r, c] <= 1)
                model.Add(contact >= facing - step[r, c])
                shared_contact[r, c] = contact
                same = model.NewBoolVar("")
                model.Add(same <= facing)
                model.Add(same <= step[r, c])
                stepped.append(same)
            broken[r, c] = model.NewBoolVar("")
            model.Add(broken[r, c] == both - shared_plain[r, c] - shared_contact[r, c])
            model.Add(x[c + 1] - x[c] >= t.gate_to_gate
                      + (2 * t.contact_to_gate - t.gate_to_gate) * shared_contact[r, c]
                      + (2 * t.contact_to_gate + t.diffusion_break - t.gate_to_gate) * broken[r, c])

    # an internal net must be shared, since it is drawn without a contact
    for r in ROWS:
        for net in internal:
            if any(f.kind == r and net in (f.left, f.right) for f in fingers):
                model.Add(sum(share[r, c, net] for c in range(count - 1)) == 1)

    # ------------------------------------------------------------ access estimate
    on_track = []
    signals = [p for p in ports if p not in SUPPLIES]
    for c in range(count):
        residue = model.NewIntVar(0, t.m2_pitch - 1, "")
        model.AddModuloEquality(residue, x[c], t.m2_pitch)
        hit = model.NewBoolVar("")
        model.Add(residue == 0).OnlyEnforceIf(hit)
        gate_pin = [at[f, c] for f in fingers if f.gate in signals]
        if gate_pin:
            use = model.NewBoolVar("")
            model.AddMultiplicationEquality(use, [hit, either(model, gate_pin)])
            on_track.append(use)

    # ------------------------------------------------------------ net span
    spans = []
    for net in nets:
        if net in SUPPLIES:
            continue
        low  = model.NewIntVar(0, span_max, "")
        high = model.NewIntVar(0, span_max, "")
        present = []
        for c in range(count):
            seen = [at[f, c] for f in fingers if f.gate == net]
            seen += [left_net[r, c, net] for r in ROWS] + [right_net[r, c, net] for r in ROWS]
            present.append(either(model, seen))
            model.Add(low <= x[c]).OnlyEnforceIf(present[c])
            model.Add(high >= x[c]).OnlyEnforceIf(present[c])
        model.Add(high >= low)
        spans.append(high - low)

        # the two contacts of a split column take both free tracks between
        # the rows, so only its own gate nets may cross it
        if net in internal:
            continue
        for c in range(1, count - 1):
            gate_here = [at[f, c] for f in fingers if f.gate == net]
            model.AddBoolOr([split[c].Not(), either(model, present[:c]).Not(),
                             either(model, present[c + 1:]).Not()] + gate_here)

    # ------------------------------------------------------------ tie-break
    order = sum((index + 1) * (c + 1) * at[f, c]
                for index, f in enumerate(fingers) for c in range(count))
    order += sum((index + 1) * flip[f] for index, f in enumerate(fingers))

    # a net on both sides of a width step keeps its two contacts close, so
    # the placements of a row that mixes spans are ranked by it
    stages = [("width", sites, "min"), ("split", sum(split), "min")]
    if stepped:
        stages.append(("steps", sum(stepped), "max"))
    engine, report = solve_lexicographic(model, stages + [
        ("span", sum(spans), "min"),
        ("access", sum(on_track), "max"),
        ("order", order + sum(x), "min"),
    ], name=f"{name} placement", budget=budget, later=limit, settings=PLACE_SETTINGS)

    # ------------------------------------------------------------ result
    columns = tuple(engine.Value(v) for v in x)
    rows, joints = {}, {}
    for r in ROWS:
        slots = []
        for c in range(count):
            slot = None
            for f in by_row[r]:
                if engine.Value(at[f, c]):
                    flipped = engine.Value(flip[f])
                    slot = Slot(f, f.right if flipped else f.left, f.left if flipped else f.right)
            slots.append(slot)
        rows[r] = tuple(slots)
        for c in range(count - 1):
            if engine.Value(broken[r, c]) or rows[r][c] is None:
                joints[r, c] = "break"
            elif engine.Value(shared_plain[r, c]):
                joints[r, c] = "plain"
            elif engine.Value(shared_contact[r, c]):
                joints[r, c] = "contact"
            else:
                joints[r, c] = "break"
    assignment = {f.name: c for f in fingers for c in range(count) if engine.Value(at[f, c])}
    return Placement(name=name, width=engine.Value(sites) * t.site, columns=columns,
                     assignment=assignment,
                     rows=rows, joints=joints, internal=internal, report=report)
