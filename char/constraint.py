# ----------------------------------------------------------------------------
# constraint.py  setup, hold, recovery, removal and pulse width by bisection
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from char.measure import LOADS_PF, MAX_STEP, START, Job, State, nodesets, ramp_s, subckt
from char.spice import header, pwl

# ---------------------------------------------------------------- search
# Slew indices of the 3 x 3 tables, the first, fifth and last of the delay
# tables, and the edge of the scalar pulse widths, stated in
# doc/characterisation.rst.
CONSTRAINT_SLEWS_NS = (0.02, 0.5, 3.0)
PULSE_SLEW_NS       = 0.05

RESOLUTION_NS = 0.02           # the bracket is closed at this width
RANGE_NS      = (-4.0, 6.0)    # offsets of setup, hold, recovery and removal
PULSE_MAX_NS  = 6.0            # widest pulse tried
SEED_HALF_NS  = 0.08           # half bracket around a seed from another corner
MAX_HALVINGS  = 12
MAX_WIDENINGS = 8

# a point counts where CLK-to-Q stays within 5 % or 2 ps of its settled value
PUSH_OUT_SHARE = 0.05
PUSH_OUT_NS    = 0.002
# outputs end within 10 % of their rail, and an output that must stand
# moves by no more than that
RAIL_SHARE     = 0.10

SETTLE = 10e-9                 # after the last edge of a trial


class ConstraintError(Exception):
    pass


@dataclass(frozen=True)
class Kind:
    """One constraint: which pin moves against which edge, and what it must give."""
    name:    str
    pin:     str      # constrained pin: data, clock or clear
    related: str      # pin of the reference edge
    timing:  str      # Liberty timing_type
    table:   str      # rise_constraint or fall_constraint
    stands:  bool     # True where Q must not move (removal)


KINDS = {
    "setup_rise": Kind("setup_rise", "data",  "clock", "setup_rising",    "rise_constraint", False),
    "setup_fall": Kind("setup_fall", "data",  "clock", "setup_rising",    "fall_constraint", False),
    "hold_rise":  Kind("hold_rise",  "data",  "clock", "hold_rising",     "rise_constraint", False),
    "hold_fall":  Kind("hold_fall",  "data",  "clock", "hold_rising",     "fall_constraint", False),
    "recovery":   Kind("recovery",   "clear", "clock", "recovery_rising", "rise_constraint", False),
    "removal":    Kind("removal",    "clear", "clock", "removal_rising",  "rise_constraint", True),
    "clock_high": Kind("clock_high", "clock", "clock", "min_pulse_width", "rise_constraint", False),
    "clock_low":  Kind("clock_low",  "clock", "clock", "min_pulse_width", "fall_constraint", False),
    "reset_low":  Kind("reset_low",  "clear", "clear", "min_pulse_width", "fall_constraint", False),
}

TABLE_KINDS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "removal")
PULSE_KINDS = ("clock_high", "clock_low", "reset_low")


@dataclass(frozen=True)
class Point:
    """One search: a kind at one slew pair, and the levels that a pulse search holds.

    level is the data level of a pulse search, and clock_level the clock
    level under a pulse of the clear pin. load is the index in LOADS_PF of
    the load on each output: a table search holds the first (1 fF), and a
    pulse search is made at each.
    """
    kind:        str
    clock_slew:  float
    data_slew:   float
    level:       int = 1
    clock_level: int = 0
    load:        int = 0

    def label(self):
        if self.kind in PULSE_KINDS:
            return f"{self.kind}_d{self.level}_c{self.clock_level}_l{self.load}"
        i, j = CONSTRAINT_SLEWS_NS.index(self.clock_slew), CONSTRAINT_SLEWS_NS.index(self.data_slew)
        return f"{self.kind}_c{i}_d{j}"


def points():
    """Every search of a flip-flop at one corner."""
    found = [Point(kind, clock, data) for kind in TABLE_KINDS
             for clock in CONSTRAINT_SLEWS_NS for data in CONSTRAINT_SLEWS_NS]
    for load in range(len(LOADS_PF)):
        found += [Point(kind, PULSE_SLEW_NS, PULSE_SLEW_NS, level, 0, load)
                  for kind in PULSE_KINDS[:2] for level in (0, 1)]
        found += [Point("reset_low", PULSE_SLEW_NS, PULSE_SLEW_NS, level, clock, load)
                  for clock in (0, 1) for level in (0, 1)]
    return found


def search_range(point):
    if point.kind in PULSE_KINDS:
        return ramp_s(PULSE_SLEW_NS) * 1e9, PULSE_MAX_NS
    return RANGE_NS


# ---------------------------------------------------------------- trial deck
@dataclass(frozen=True)
class Plan:
    """Start state, edges and expected outputs of one trial."""
    state:   State
    events:  dict     # pin: [(time, level, ramp)]
    trigger: tuple    # (pin, rising) of the edge that CLK-to-Q is timed from
    after:   int      # Q at the end
    clock:   float    # time of the 50 % point of the reference edge


def plan(point, offset_ns, flop):
    """Edges of one trial at an offset in ns, each placed by its 50 % point."""
    clock, data, clear = flop.clocked_on, flop.next_state, flop.clear_pin
    low, high = search_range(point)
    if not low <= offset_ns <= high:
        raise ConstraintError(f"{point.label()}: offset {offset_ns:g} ns outside {low:g} to {high:g} ns")
    clock_ramp, data_ramp = ramp_s(point.clock_slew), ramp_s(point.data_slew)
    edge = START + (RANGE_NS[1] + PULSE_MAX_NS) * 1e-9 + clock_ramp + data_ramp
    offset = offset_ns * 1e-9

    def at(time, level, ramp):
        return (time - ramp / 2, level, ramp)

    name = point.kind
    if name.startswith(("setup", "hold")):
        start = 0 if name.endswith("rise") else 1
        after = 1 - start if name.startswith("setup") else start
        time = edge - offset if name.startswith("setup") else edge + offset
        state = {clock: 0, data: start, clear: 1}
        events = {clock: [(0.0, 0, None), at(edge, 1, clock_ramp)],
                  data:  [(0.0, start, None), at(time, 1 - start, data_ramp)],
                  clear: [(0.0, 1, None)]}
        return Plan(State(tuple(sorted(state.items())), 1 - after), events, (clock, True), after, edge)
    if name in ("recovery", "removal"):
        state = {clock: 0, data: 1, clear: 0}
        time = edge - offset if name == "recovery" else edge + offset
        events = {clock: [(0.0, 0, None), at(edge, 1, clock_ramp)],
                  data:  [(0.0, 1, None)],
                  clear: [(0.0, 0, None), at(time, 1, data_ramp)]}
        return Plan(State(tuple(sorted(state.items())), 0), events, (clock, True),
                    0 if name == "removal" else 1, edge)
    level, ramp = point.level, ramp_s(PULSE_SLEW_NS)
    if name == "clock_high":
        state = {clock: 0, data: level, clear: 1}
        events = {clock: [(0.0, 0, None), at(edge, 1, ramp), at(edge + offset, 0, ramp)],
                  data:  [(0.0, level, None)],
                  clear: [(0.0, 1, None)]}
        return Plan(State(tuple(sorted(state.items())), 1 - level), events, (clock, True), level, edge)
    if name == "clock_low":
        state = {clock: 1, data: level, clear: 1}
        events = {clock: [(0.0, 1, None), at(edge - offset, 0, ramp), at(edge, 1, ramp)],
                  data:  [(0.0, level, None)],
                  clear: [(0.0, 1, None)]}
        return Plan(State(tuple(sorted(state.items())), 1 - level), events, (clock, True), level, edge)
    state = {clock: point.clock_level, data: level, clear: 1}
    events = {clock: [(0.0, point.clock_level, None)],
              data:  [(0.0, level, None)],
              clear: [(0.0, 1, None), at(edge, 0, ramp), at(edge + offset, 1, ramp)]}
    return Plan(State(tuple(sorted(state.items())), 1), events, (clear, False), 0, edge)


def trial_job(cell, corner, netlist, function, point, offset_ns, voltages, loads=None):
    """One copy of the flop at one offset, with the point's load on each output
    or the loads given in F."""
    vdd, flop = corner.vdd, function.flop
    ports, _ = subckt(netlist, cell)
    found = plan(point, offset_ns, flop)
    stop = max(time + (ramp or 0) for events in found.events.values() for time, _, ramp in events) + SETTLE
    deck = header(f"{cell} {point.label()} at {offset_ns:.4f} ns, {corner.name}", corner, [netlist])
    deck += ["vss vss 0 0", f"vdd vdd 0 {vdd}"]
    nets = {"VSS": "vss", "VDD": "vdd"}
    for pin, events in sorted(found.events.items()):
        nets[pin] = pin.lower()
        deck.append(f"v{pin.lower()} {pin.lower()} 0 " + pwl(events, vdd, 0.0))
    outputs = sorted(function.outputs)
    loads = loads or {output: LOADS_PF[point.load] * 1e-12 for output in outputs}
    for output in outputs:
        nets[output] = output.lower()
        deck.append(f"c{output.lower()} {output.lower()} 0 {loads[output]:.6g}")
    deck.append(f"x0 " + " ".join(nets[port] for port in ports) + f" {cell}")
    deck += nodesets(0, function, found.state, voltages, nets)
    pin, rising = found.trigger
    half = vdd / 2
    ends_high = {output: int(function.outputs[output] == flop.state) == found.after for output in outputs}
    expected = []
    for output, high in ends_high.items():
        name = output.lower()
        deck += [f".meas tran d_{name} trig v({pin.lower()}) val={half:g} {'rise' if rising else 'fall'}=1 "
                 f"targ v({name}) val={half:g} {'rise' if high else 'fall'}=last",
                 f".meas tran e_{name} find v({name}) at={stop - SETTLE / 10:.6e}",
                 f".meas tran x_{name} {'max' if not high else 'min'} v({name}) "
                 f"from={found.clock - ramp_s(point.clock_slew):.6e} to={stop - SETTLE / 10:.6e}"]
        expected += [f"d_{name}", f"e_{name}", f"x_{name}"]
    deck += [f".tran 10p {stop:.6e} 0 {MAX_STEP:g}", ".end"]
    context = {"point": point, "offset": offset_ns,
               "optional": tuple(f"d_{output.lower()}" for output in outputs), "high": ends_high}
    return Job(cell, corner, "constraint", f"{point.label()}_{offset_ns:+.4f}", tuple(deck),
               tuple(expected), context)


# ---------------------------------------------------------------- verdict
@dataclass(frozen=True)
class Outcome:
    right:  bool      # every output ends at its rail
    still:  bool      # every output that must stand stays near its rail
    delays: dict      # output: ns, None where it never crossed


def outcome(job, values):
    """What one trial did, from its measures; a missing final level fails."""
    vdd = job.corner.vdd
    right, still, delays = True, True, {}
    for output, high in job.context["high"].items():
        name = output.lower()
        end, extreme = values.get(f"e_{name}"), values.get(f"x_{name}")
        if end is None or extreme is None:
            raise ConstraintError(f"{job.cell} {job.label}: no final level of {output}")
        rail = vdd if high else 0.0
        right &= abs(end - rail) <= RAIL_SHARE * vdd
        still &= abs(extreme - rail) <= RAIL_SHARE * vdd
        delay = values.get(f"d_{name}")
        delays[output] = None if delay is None else delay * 1e9
    return Outcome(right, still, delays)


def passes(kind, found, reference):
    """R12: the value is right, and where Q moves, its delay stays near the settled one."""
    if not found.right:
        return False
    if KINDS[kind].stands:
        return found.still
    for output, settled in reference.delays.items():
        delay = found.delays.get(output)
        if settled is None:
            raise ConstraintError(f"{kind}: the settled trial gives no delay of {output}")
        if delay is None or delay > settled + max(PUSH_OUT_SHARE * settled, PUSH_OUT_NS):
            return False
    return True


# ---------------------------------------------------------------- bisection
def search(kind, low, high, seed=None, resolution=RESOLUTION_NS, halvings=MAX_HALVINGS,
           widenings=MAX_WIDENINGS):
    """Yield offsets in ns and receive an Outcome for each; return the passing end.

    The first trial is the passing end of the range, whose delays are the
    settled ones. Without a seed the failing end of the range is tried next.
    With one, a bracket of SEED_HALF_NS each side of the seed is tried and
    widened by doubling until one end fails and the other passes. A bracket
    that leaves the range, or that is not closed to the resolution within
    the halvings, fails.
    """
    reference = yield high
    if not passes(kind, reference, reference):
        raise ConstraintError(f"{kind}: the cell fails at the end of the range, {high:g} ns")
    known = {high: True}

    def trial(offset):
        if offset not in known:
            known[offset] = passes(kind, (yield offset), reference)
        return known[offset]

    if seed is None:
        fail, good = low, high
    else:
        if not low < seed < high:
            raise ConstraintError(f"{kind}: the seed {seed:g} ns lies outside {low:g} to {high:g} ns")
        half = SEED_HALF_NS
        fail, good = max(low, seed - half), min(high, seed + half)
        for _ in range(widenings):
            if not (yield from trial(good)):
                fail, good, half = good, min(high, good + 2 * half), 2 * half
            elif fail > low and (yield from trial(fail)):
                good, fail, half = fail, max(low, fail - 2 * half), 2 * half
            else:
                break
        else:
            raise ConstraintError(f"{kind}: no bracket around the seed {seed:g} ns "
                                  f"after {widenings} widenings")
    if (yield from trial(fail)):
        raise ConstraintError(f"{kind}: the cell passes at the other end of the range, {low:g} ns")
    return (yield from close(kind, fail, good, trial, resolution, halvings))


def close(kind, fail, good, trial, resolution=RESOLUTION_NS, halvings=MAX_HALVINGS):
    """Halve a bracket from a failing to a passing offset; return the passing end.

    trial(offset) is a generator that yields the offset and gives whether
    it passed. A bracket not closed to the resolution within the halvings
    fails.
    """
    for _ in range(halvings):
        if good - fail <= resolution + 1e-12:
            return good
        middle = (fail + good) / 2
        if (yield from trial(middle)):
            good = middle
        else:
            fail = middle
    if good - fail <= resolution + 1e-12:
        return good
    raise ConstraintError(f"{kind}: the bracket {fail:g} to {good:g} ns is still wider than "
                          f"{resolution:g} ns after {halvings} halvings")


# ---------------------------------------------------------------- searches of one flop
class Searches:
    """Every search of one flop at every corner, advanced as its trials come back.

    The corner of process tt searches from its range. Every other corner
    starts each point from the tt result of the same point, once that is
    known and the corner's own flop states are settled.
    """

    def __init__(self, cell, netlist, function, corners):
        self.cell, self.netlist, self.function = cell, netlist, function
        self.seeding = next((corner for corner in corners if corner.process == "tt"), None)
        self.voltages, self.running, self.found, self.waiting = {}, {}, {}, []

    def start(self, corner, voltages):
        """Trials that can start once the corner's flop states are known."""
        self.voltages[corner.name] = voltages
        jobs = []
        for point in points():
            if self.seeding is None or corner.name == self.seeding.name:
                jobs.append(self.begin(corner, point, None))
            else:
                self.waiting.append((corner, point))
        return jobs + self.ready()

    def ready(self):
        jobs, still = [], []
        for corner, point in self.waiting:
            seed = self.found.get((self.seeding.name, point))
            if seed is not None and corner.name in self.voltages:
                jobs.append(self.begin(corner, point, seed))
            else:
                still.append((corner, point))
        self.waiting = still
        return jobs

    def begin(self, corner, point, seed):
        low, high = search_range(point)
        steps = search(point.kind, low, high, seed=seed)
        self.running[(corner.name, point)] = steps
        return self.trial(corner, point, next(steps))

    def trial(self, corner, point, offset):
        return trial_job(self.cell, corner, self.netlist, self.function, point, offset,
                         self.voltages[corner.name])

    def take(self, job, values):
        """The next trial of the job's search, and any search that its result seeds."""
        point = job.context["point"]
        steps = self.running[(job.corner.name, point)]
        try:
            offset = steps.send(outcome(job, values))
        except StopIteration as done:
            del self.running[(job.corner.name, point)]
            self.found[(job.corner.name, point)] = done.value
            return self.ready()
        except ConstraintError as error:
            raise ConstraintError(f"{point.label()} at {job.corner.name}: {error}") from error
        return [self.trial(job.corner, point, offset)]

    def values(self, corner):
        """{point: ns} of one corner, once every search has ended."""
        if self.running or self.waiting:
            raise ConstraintError(f"{self.cell}: {len(self.running) + len(self.waiting)} searches "
                                  f"have not ended")
        return {point: value for (name, point), value in self.found.items() if name == corner.name}


# ---------------------------------------------------------------- Liberty groups
def pin_of(flop, role):
    return {"data": flop.next_state, "clock": flop.clocked_on, "clear": flop.clear_pin}[role]


def largest(values):
    """The pulse width that serves every level held: the largest found."""
    if not values:
        raise ConstraintError("no pulse width to pick from")
    return max(values)


def grid(found, kind):
    """3 x 3 table of one kind, rows over the constrained slew, columns over the related one."""
    rows = []
    for data in CONSTRAINT_SLEWS_NS:
        row = []
        for clock in CONSTRAINT_SLEWS_NS:
            value = found.get(Point(kind, clock, data))
            if value is None:
                raise ConstraintError(f"{kind}: no value at clock slew {clock:g} ns and "
                                      f"data slew {data:g} ns")
            row.append(value)
        rows.append(row)
    return rows


def constraint_groups(found, flop):
    """[(pin, related pin, timing_type, {table: grid or scalar})] in Liberty order."""
    groups = {}
    for name in TABLE_KINDS:
        kind = KINDS[name]
        key = (pin_of(flop, kind.pin), pin_of(flop, kind.related), kind.timing)
        groups.setdefault(key, {})[kind.table] = grid(found, name)
    for name in PULSE_KINDS:
        kind = KINDS[name]
        key = (pin_of(flop, kind.pin), pin_of(flop, kind.related), kind.timing)
        widths = [value for point, value in found.items() if point.kind == name]
        groups.setdefault(key, {})[kind.table] = largest(widths)
    return [(pin, related, timing, tables) for (pin, related, timing), tables in groups.items()]
