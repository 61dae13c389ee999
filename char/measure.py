# ----------------------------------------------------------------------------
# measure.py  ngspice runs of one cell and the tables they give
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from char.logic import arcs_of, evaluate, parse, states, when
from char.spice import SpiceError, header, pwl

# ---------------------------------------------------------------- grid
# Index ranges for the 3.3 V thick-oxide gates, stated in doc/characterisation.rst.
SLEWS_NS  = (0.02, 0.05, 0.1, 0.2, 0.5, 1.2, 3.0)
LOADS_PF  = (0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2)

# thresholds of the kit's Liberty, in percent of VDD
DELAY_PCT = 50
SLEW_LOW  = 20
SLEW_HIGH = 80

START         = 0.5e-9       # measured edge, after the operating point
PREAMBLE_RAMP = 0.1e-9       # edges that only set a flop's state
STEP          = 5e-9         # between the edges of a preamble
SETTLE        = 25e-9        # after the measured edge, for the slowest load
MAX_STEP      = 1e-9         # the edges themselves are resolved by trtol
CAP_SLEW_NS   = SLEWS_NS[3]  # input edge of the pin capacitance
CAP_LOAD_PF   = LOADS_PF[0]


def ramp_s(slew_ns):
    """Full length of a straight ramp whose 20 % to 80 % time is the slew."""
    return slew_ns * 1e-9 * 100 / (SLEW_HIGH - SLEW_LOW)


@dataclass(frozen=True)
class Job:
    cell:     str
    corner:   object
    kind:     str
    label:    str
    deck:     tuple
    expected: tuple
    context:  dict = field(default_factory=dict, compare=False, hash=False)

    def folder(self, out):
        return Path(out) / "char" / self.corner.name / self.cell / self.label


# ---------------------------------------------------------------- netlist
def subckt(netlist, cell):
    """Ports and inner nets of the cell in its extracted netlist."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SpiceError(f"{netlist}: no .subckt {cell}")
    ports = match.group(1).split()
    body = text[match.end():text.lower().find(".ends", match.end())]
    inner = set()
    for line in body.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx":
            inner.update(words[1:5])
        elif words[0][0] in "CcRr":
            inner.update(words[1:3])
    inner -= set(ports) | {"0"}
    return ports, sorted(inner)


def instance(name, cell, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SpiceError(f"{cell}: no net for the ports {', '.join(missing)}")
    return f"x{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def source(pin, copy, events, vdd):
    return f"v{pin.lower()}_{copy} {pin.lower()}_{copy} 0 " + pwl(events, vdd, PREAMBLE_RAMP)


# ---------------------------------------------------------------- flop states
@dataclass(frozen=True)
class State:
    """Input levels and the stored value of a flop at the operating point."""
    levels: tuple
    stored: int

    def key(self):
        return "_".join(f"{pin}{level}" for pin, level in self.levels) + f"_S{self.stored}"


def preamble(flop, state):
    """Events that store a value, then set the clock, data and clear in turn.

    The clock pulses with the data at the stored value. The clock then moves
    to its level first, so that no later data edge is captured.
    """
    levels = dict(state.levels)
    clock, data, clear = flop.clocked_on, flop.next_state, flop.clear_pin
    events = {clock: [(0.0, 0, None), (1 * STEP, 1, None), (3 * STEP, 0, None)],
              data:  [(0.0, state.stored, None)],
              clear: [(0.0, 1, None)]}
    ready = 4 * STEP
    for pin in (clock, data, clear):
        events[pin].append((ready, levels[pin], None))
        ready += STEP
    return events, ready + STEP


def arc_state(flop, arc, output_rises):
    if arc.kind == "rising_edge":
        new = int(output_rises == arc.positive)
        levels = {flop.clocked_on: 0, flop.next_state: new, flop.clear_pin: 1}
        return State(tuple(sorted(levels.items())), 1 - new)
    levels = dict(arc.side, **{flop.clear_pin: 1})
    return State(tuple(sorted(levels.items())), 1)


def cap_states(function):
    """(pin, state) of every pin capacitance copy; a flop's pin never changes its state."""
    if function.flop is None:
        found = []
        for pin in function.inputs:
            others = [other for other in function.inputs if other != pin]
            for side in states(others):
                found.append((pin, State(tuple(sorted({**side, pin: 0}.items())), 0)))
        return found
    flop, found = function.flop, []
    for stored in (0, 1):
        for pin, levels in ((flop.clocked_on, {flop.next_state: stored}), (flop.next_state, {})):
            full = {flop.clocked_on: 0, flop.next_state: 0, flop.clear_pin: 1, **levels}
            found.append((pin, State(tuple(sorted(full.items())), stored)))
    for data in (0, 1):
        full = {flop.clocked_on: 0, flop.next_state: data, flop.clear_pin: 1}
        found.append((flop.clear_pin, State(tuple(sorted(full.items())), 0)))
    return found


def leak_states(function):
    found = []
    for levels in states(list(function.inputs)):
        if function.flop is None:
            found.append(State(tuple(sorted(levels.items())), 0))
            continue
        for stored in ((0, 1) if levels[function.flop.clear_pin] else (0,)):
            found.append(State(tuple(sorted(levels.items())), stored))
    return found


def flop_states(function):
    """Every state that a flop's runs start from."""
    wanted = set(leak_states(function)) | {state for _, state in cap_states(function)}
    for arc in arcs_of(function):
        for _, output_rises in edges_of(arc):
            wanted.add(arc_state(function.flop, arc, output_rises))
    return sorted(wanted, key=State.key)


def state_job(cell, corner, netlist, function):
    """One unloaded copy a state, brought there by clock pulses; every net is read."""
    vdd = corner.vdd
    ports, inner = subckt(netlist, cell)
    deck = header(f"{cell} flop states at {corner.name}", corner, [netlist]) + ["vss vss 0 0"]
    expected, wanted, stop = [], flop_states(function), 0.0
    for k, state in enumerate(wanted):
        events, ready = preamble(function.flop, state)
        stop = max(stop, ready + SETTLE)
        nets = {"VSS": "vss", "VDD": "vdd"}
        for pin, pin_events in events.items():
            nets[pin] = f"{pin.lower()}_{k}"
            deck.append(source(pin, k, pin_events, vdd))
        for output in function.outputs:
            nets[output] = f"{output.lower()}_{k}"
        deck.append(instance(k, cell, ports, nets))
    deck.append(f"vdd vdd 0 {vdd}")
    names = []
    for k, state in enumerate(wanted):
        for net in [port for port in ports if port in function.outputs] + inner:
            node = f"{net.lower()}_{k}" if net in function.outputs else f"x{k}.{net.lower()}"
            names.append((state, net, f"n_{k}_{len(names)}"))
            deck.append(f".meas tran {names[-1][2]} find v({node}) at={stop:.6e}")
            expected.append(names[-1][2])
    deck += [f".tran 100p {stop:.6e} 0 {MAX_STEP:g}", ".end"]
    return Job(cell, corner, "state", "states", tuple(deck), tuple(expected), {"names": names})


def state_result(job, values):
    """{state: {net: volts}} of the settled flop."""
    found = {}
    for state, net, name in job.context["names"]:
        found.setdefault(state, {})[net] = values[name]
    return found


def nodesets(copy, function, state, voltages, nets):
    """Nodeset lines that start one copy in its flop state."""
    if function.flop is None:
        return []
    if state not in voltages:
        raise SpiceError(f"no settled voltages for the state {state.key()}")
    settled = voltages[state]
    parts = []
    for net, volts in sorted(settled.items()):
        node = nets[net] if net in nets else f"x{copy}.{net.lower()}"
        parts.append(f"v({node})={volts:.6g}")
    return [".nodeset " + " ".join(parts)]


# ---------------------------------------------------------------- tables
def edges_of(arc):
    """(input rises, output rises) pairs of one arc."""
    if arc.kind == "combinational":
        return [(True, arc.positive), (False, not arc.positive)]
    if arc.kind == "rising_edge":
        return [(True, True), (True, False)]
    return [(False, not arc.positive)]


def table_job(cell, corner, netlist, function, arc, rising_input, output_rises, slew, voltages):
    """Seven copies of the cell at one input slew, one for each load."""
    vdd = corner.vdd
    ports, _ = subckt(netlist, cell)
    i = SLEWS_NS.index(slew)
    if function.flop:
        state = arc_state(function.flop, arc, output_rises)
        levels = dict(state.levels)
    else:
        state, levels = None, dict(arc.side, **{arc.pin: int(not rising_input)})
    stop = START + ramp_s(slew) + SETTLE
    label = (f"{arc.output}_{arc.pin}_{arc.kind}_{'r' if rising_input else 'f'}"
             f"{'r' if output_rises else 'f'}" + "".join(f"_{p}{v}" for p, v in arc.side) + f"_s{i}")
    deck = header(f"{cell} {label} at {corner.name}", corner, [netlist]) + ["vss vss 0 0"]
    nets = {"VSS": "vss"}
    for pin, level in sorted(levels.items()):
        events = [(0.0, level, None)]
        if pin == arc.pin:
            events.append((START, int(rising_input), ramp_s(slew)))
        deck.append(source(pin, "in", events, vdd))
        nets[pin] = f"{pin.lower()}_in"
    trig_edge = "rise" if rising_input else "fall"
    out_edge = "rise" if output_rises else "fall"
    first, last = (SLEW_LOW, SLEW_HIGH) if output_rises else (SLEW_HIGH, SLEW_LOW)
    expected = []
    for j, load in enumerate(LOADS_PF):
        copy_nets = dict(nets, VDD=f"vdd_{j}")
        for output in function.outputs:
            copy_nets[output] = f"{output.lower()}_{j}"
        out = copy_nets[arc.output]
        deck += [f"vdd_{j} vdd_{j} 0 {vdd}",
                 instance(j, cell, ports, copy_nets),
                 f"c_{j} {out} 0 {load}p",
                 *nodesets(j, function, state, voltages, copy_nets),
                 f".meas tran d_{j} trig v({nets[arc.pin]}) val={vdd * DELAY_PCT / 100:g} "
                 f"td={START:.6e} {trig_edge}=1 targ v({out}) val={vdd * DELAY_PCT / 100:g} "
                 f"td={START:.6e} {out_edge}=1",
                 f".meas tran s_{j} trig v({out}) val={vdd * first / 100:g} td={START:.6e} "
                 f"{out_edge}=1 targ v({out}) val={vdd * last / 100:g} td={START:.6e} {out_edge}=1",
                 f".meas tran q_{j} integ i(vdd_{j}) from={START:.6e} to={stop:.6e}",
                 f".meas tran l_{j} find i(vdd_{j}) at={START:.6e}"]
        expected += [f"{kind}_{j}" for kind in "dsql"]
    deck += [f".tran 100p {stop:.6e} 0 {MAX_STEP:g}", ".end"]
    context = {"arc": arc, "rising_input": rising_input, "output_rises": output_rises,
               "slew": i, "span": stop - START}
    return Job(cell, corner, "table", label, tuple(deck), tuple(expected), context)


def table_result(job, values):
    """One row of delay and slew in ns and internal energy in pJ.

    The energy is what the cell's supply delivers from the edge on, less its
    leakage over that time and, on a rising output, the load's C VDD^2.
    """
    vdd, context = job.corner.vdd, job.context
    row = {"delay": [], "slew": [], "energy": []}
    for j, load in enumerate(LOADS_PF):
        supplied = -vdd * values[f"q_{j}"] + vdd * values[f"l_{j}"] * context["span"]
        if context["output_rises"]:
            supplied -= load * 1e-12 * vdd * vdd
        if values[f"s_{j}"] <= 0:
            raise SpiceError(f"{job.cell} {job.label}: slew not positive at load {load} pF")
        row["delay"].append(values[f"d_{j}"] * 1e9)
        row["slew"].append(values[f"s_{j}"] * 1e9)
        row["energy"].append(supplied * 1e12)
    return row


# ---------------------------------------------------------------- capacitance and passive energy
def passive(function, pin, state):
    """True where a move of the pin leaves every output where it is."""
    if function.flop is not None:
        return True
    levels = dict(state.levels)
    return all(evaluate(parse(text), {**levels, pin: 0}) == evaluate(parse(text), {**levels, pin: 1})
               for text in function.outputs.values())


def cap_job(cell, corner, netlist, function, voltages, slew):
    """Each input moved there and back in each side state, at one input slew.

    The charge through the input source gives the pin capacitance, and the
    supply charge of a copy whose outputs stay put gives the energy that the
    pin alone costs.
    """
    vdd = corner.vdd
    ports, _ = subckt(netlist, cell)
    i = SLEWS_NS.index(slew)
    deck = header(f"{cell} pin capacitance at {corner.name}", corner, [netlist]) + ["vss vss 0 0"]
    back = START + SETTLE
    stop = back + SETTLE
    expected, copies = [], []
    for k, (pin, state) in enumerate(cap_states(function)):
        levels = dict(state.levels)
        nets = {"VSS": "vss", "VDD": f"vdd_{k}"}
        initial = levels[pin]
        for other, level in sorted(levels.items()):
            events = [(0.0, level, None)]
            if other == pin:
                events += [(START, 1 - initial, ramp_s(slew)), (back, initial, ramp_s(slew))]
            deck.append(source(other, k, events, vdd))
            nets[other] = f"{other.lower()}_{k}"
        for output in function.outputs:
            nets[output] = f"{output.lower()}_{k}"
            deck.append(f"c{output.lower()}_{k} {output.lower()}_{k} 0 {CAP_LOAD_PF}p")
        deck += [f"vdd_{k} vdd_{k} 0 {vdd}",
                 instance(k, cell, ports, nets),
                 *nodesets(k, function, state, voltages, nets),
                 f".meas tran a_{k} integ i(v{pin.lower()}_{k}) from={START:.6e} to={back:.6e}",
                 f".meas tran b_{k} integ i(v{pin.lower()}_{k}) from={back:.6e} to={stop:.6e}",
                 f".meas tran e_{k} integ i(vdd_{k}) from={START:.6e} to={back:.6e}",
                 f".meas tran f_{k} integ i(vdd_{k}) from={back:.6e} to={stop:.6e}",
                 f".meas tran l_{k} find i(vdd_{k}) at={START:.6e}"]
        expected += [f"{kind}_{k}" for kind in "abefl"]
        copies.append((pin, state, initial, passive(function, pin, state)))
    deck += [f".tran 100p {stop:.6e} 0 {MAX_STEP:g}", ".end"]
    context = {"copies": copies, "slew": i, "span": SETTLE}
    return Job(cell, corner, "cap", f"capacitance_s{i}", tuple(deck), tuple(expected), context)


def cap_result(job, values):
    """{pin: (rise, fall)} capacitance in pF, the largest over the side states."""
    vdd = job.corner.vdd
    found = {}
    for k, (pin, _, initial, _) in enumerate(job.context["copies"]):
        first, second = abs(values[f"a_{k}"]) / vdd * 1e12, abs(values[f"b_{k}"]) / vdd * 1e12
        rise, fall = (first, second) if initial == 0 else (second, first)
        old = found.get(pin, (0.0, 0.0))
        found[pin] = (max(old[0], rise), max(old[1], fall))
    return found


def passive_result(job, values, function):
    """{(pin, when): (rise, fall)} energy in pJ of the copies whose outputs stay put."""
    vdd, span = job.corner.vdd, job.context["span"]
    found = {}
    for k, (pin, state, initial, quiet) in enumerate(job.context["copies"]):
        if not quiet:
            continue
        leak = vdd * values[f"l_{k}"] * span
        first = (-vdd * values[f"e_{k}"] + leak) * 1e12
        second = (-vdd * values[f"f_{k}"] + leak) * 1e12
        rise, fall = (first, second) if initial == 0 else (second, first)
        levels = {other: level for other, level in state.levels if other != pin}
        found[(pin, state_when(function, State(tuple(sorted(levels.items())), state.stored)))] = (rise, fall)
    return found


# ---------------------------------------------------------------- leakage
def leak_job(cell, corner, netlist, function, voltages):
    """Every state at its operating point, each copy on its own supply."""
    vdd = corner.vdd
    ports, _ = subckt(netlist, cell)
    deck = header(f"{cell} leakage at {corner.name}", corner, [netlist]) + ["vss vss 0 0"]
    copies, reads = leak_states(function), []
    for k, state in enumerate(copies):
        nets = {"VSS": "vss", "VDD": f"vdd_{k}"}
        for pin, level in state.levels:
            nets[pin] = f"{pin.lower()}_{k}"
            deck.append(f"v{pin.lower()}_{k} {pin.lower()}_{k} 0 {level * vdd:g}")
        for output in function.outputs:
            nets[output] = f"{output.lower()}_{k}"
        deck += [f"vdd_{k} vdd_{k} 0 {vdd}",
                 instance(k, cell, ports, nets),
                 *nodesets(k, function, state, voltages, nets)]
        reads += [f"let k_{k} = i(vdd_{k})", f"print k_{k}"]
    deck += [".control", "op", *reads, ".endc", ".end"]
    expected = tuple(f"k_{k}" for k in range(len(copies)))
    return Job(cell, corner, "leak", "leakage", tuple(deck), expected, {"copies": copies})


def leak_result(job, values, function):
    """[(when, leakage in pW)] of every state."""
    vdd = job.corner.vdd
    found = []
    for k, state in enumerate(job.context["copies"]):
        found.append((state_when(function, state), -values[f"k_{k}"] * vdd * 1e12))
    return found


def state_when(function, state):
    """Liberty condition of one state; a flop's outputs are named as pins."""
    levels = dict(state.levels)
    if function.flop is not None:
        for output, text in function.outputs.items():
            levels[output] = state.stored if text == function.flop.state else 1 - state.stored
    return when(levels)


# ---------------------------------------------------------------- all runs of a cell
def first_jobs(cell, corner, netlist, function):
    """Runs that need nothing else: a flop's states, or every run of a gate."""
    if function.flop:
        return [state_job(cell, corner, netlist, function)]
    return later_jobs(cell, corner, netlist, function, {})


def later_jobs(cell, corner, netlist, function, voltages):
    jobs = [leak_job(cell, corner, netlist, function, voltages)]
    if function.inputs:
        jobs += [cap_job(cell, corner, netlist, function, voltages, slew) for slew in SLEWS_NS]
    for arc in arcs_of(function):
        for rising_input, output_rises in edges_of(arc):
            for slew in SLEWS_NS:
                jobs.append(table_job(cell, corner, netlist, function, arc, rising_input,
                                      output_rises, slew, voltages))
    return jobs
