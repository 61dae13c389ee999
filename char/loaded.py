# ----------------------------------------------------------------------------
# loaded.py  the flip-flop with its outputs loaded, against its own Liberty
# ----------------------------------------------------------------------------
# The Liberty of hv_dfrbp_1 is measured with the other output unloaded (the
# CLK tables) or with 1 fF on each output (constraints and pulse widths),
# and it allows up to max_capacitance on either output. This bench runs the
# extracted cell at one corner with those loads and prints three figures:
#
#   clk_delay_error        the worst of CLK-to-Q and CLK-to-Q_N, rising and
#                          falling, at the grid point (CLOCK_SLEW_NS, LOAD_PF)
#                          with the other output at its max_capacitance: the
#                          distance from the table over 5 % or 2 ps of it
#   clk_high_pulse_ratio   the least CLK-high pulse that works with both
#                          outputs at max_capacitance, over the Liberty scalar
#   reset_low_pulse_ratio  the same for the RESET_B-low pulse
#
# A trial passes by the rule of the characterisation (char/constraint.py).
# signoff runs it as the command of the bench dfrbp_loaded, once for each
# corner, and reads the same variables when it is run outside signoff.

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from char.constraint import (CONSTRAINT_SLEWS_NS, MAX_HALVINGS, PUSH_OUT_NS, PUSH_OUT_SHARE,
                             RANGE_NS, RESOLUTION_NS, ConstraintError, Point, close, outcome,
                             passes, points, search_range, trial_job)
from char.libread import ReadError, read_liberty, scalar, table
from char.logic import LogicError, function_of, read_functions
from char.measure import LOADS_PF, state_job, state_result
from char.spice import Corner, SpiceError, run

CELL          = "hv_dfrbp_1"
CLOCK_SLEW_NS = CONSTRAINT_SLEWS_NS[1]     # 0.5 ns, the fifth slew index
DATA_SLEW_NS  = CONSTRAINT_SLEWS_NS[0]     # D moves long before CLK
LOAD_PF       = LOADS_PF[3]                # 0.02 pF on the timed output

FIGURES = ("clk_delay_error", "clk_high_pulse_ratio", "reset_low_pulse_ratio")


class LoadedError(Exception):
    pass


# ---------------------------------------------------------------- Liberty
@dataclass(frozen=True)
class Claims:
    """What the Liberty of one corner says of the flop."""
    max_cap:    dict    # output: pF
    delays:     dict    # (output, rises): ns at (CLOCK_SLEW_NS, LOAD_PF)
    clock_high: float   # ns
    reset_low:  float   # ns


def grid_value(found, slew, load, where):
    """The table value at one grid point; a point off the grid fails."""
    first, second, rows = found
    for axis, value, name in ((first, slew, "index_1"), (second, load, "index_2")):
        if not any(abs(point - value) <= 1e-9 for point in axis):
            raise LoadedError(f"{where}: {value:g} is not a point of {name}")
    i = next(k for k, point in enumerate(first) if abs(point - slew) <= 1e-9)
    j = next(k for k, point in enumerate(second) if abs(point - load) <= 1e-9)
    return rows[i][j]


def timing_of(pin, related, kind, where):
    found = [group for group in pin.find("timing")
             if group.attributes.get("related_pin") == related
             and group.attributes.get("timing_type") == kind]
    if len(found) != 1:
        raise LoadedError(f"{where}: {len(found)} {kind} timing groups from {related}, one expected")
    return found[0]


def claims(path, flop, outputs, cell=CELL):
    """max_capacitance, the CLK tables at the grid point and the two pulse widths."""
    try:
        library = read_liberty(path)
        group = library.one("cell", cell)
        max_cap, delays = {}, {}
        for output in outputs:
            pin = group.one("pin", output)
            where = f"{path}: {cell} pin {output}"
            max_cap[output] = float(pin.attribute("max_capacitance"))
            arc = timing_of(pin, flop.clocked_on, "rising_edge", where)
            for rises, name in ((True, "cell_rise"), (False, "cell_fall")):
                delays[(output, rises)] = grid_value(table(arc.one(name), library), CLOCK_SLEW_NS,
                                                     LOAD_PF, f"{where} {name}")
        clock = timing_of(group.one("pin", flop.clocked_on), flop.clocked_on, "min_pulse_width",
                          f"{path}: {cell} pin {flop.clocked_on}")
        clear = timing_of(group.one("pin", flop.clear_pin), flop.clear_pin, "min_pulse_width",
                          f"{path}: {cell} pin {flop.clear_pin}")
        high = scalar(clock.one("rise_constraint"), f"{path}: {flop.clocked_on} rise_constraint")
        low = scalar(clear.one("fall_constraint"), f"{path}: {flop.clear_pin} fall_constraint")
    except (ReadError, ValueError) as error:
        raise LoadedError(f"{path}: {error}") from error
    for output, value in max_cap.items():
        if value <= 0:
            raise LoadedError(f"{path}: {cell} {output} has max_capacitance {value:g}")
    return Claims(max_cap, delays, high, low)


# ---------------------------------------------------------------- figures
def allowance(table_ns):
    """5 % of the table value or 2 ps, whichever is larger."""
    return max(PUSH_OUT_SHARE * table_ns, PUSH_OUT_NS)


def delay_error(measured_ns, table_ns):
    """Distance of a measured delay from its table value, over its allowance."""
    return abs(measured_ns - table_ns) / allowance(table_ns)


def worst(values):
    """The largest of the figures of one row; none fails."""
    if not values:
        raise LoadedError("no figure to pick from")
    return max(values)


# ---------------------------------------------------------------- trials
@dataclass(frozen=True)
class Setting:
    """One corner, the extracted netlist and where each run goes."""
    corner:   Corner
    netlist:  Path
    out:      Path
    function: object
    voltages: dict


def loads_f(loads_pf):
    return {output: pf * 1e-12 for output, pf in loads_pf.items()}


def trial(setting, point, offset_ns, loads_pf, tag):
    """One trial of the flop with the given loads; its Outcome."""
    job = trial_job(CELL, setting.corner, setting.netlist, setting.function, point, offset_ns,
                    setting.voltages, loads_f(loads_pf))
    job = replace(job, label=f"{tag}_{job.label}")
    values = run(job.deck, setting.out / job.label, job.expected, job.context["optional"])
    return job, outcome(job, values)


def clock_delay(setting, kind, output, claims_found):
    """CLK-to-output delay of one edge with the output at LOAD_PF and the other at max_capacitance.

    The data edge comes at the passing end of the setup range, so that the
    trial is a plain clocked capture.
    """
    others = [name for name in claims_found.max_cap if name != output]
    loads = {output: LOAD_PF, **{name: claims_found.max_cap[name] for name in others}}
    point = Point(kind, CLOCK_SLEW_NS, DATA_SLEW_NS)
    job, found = trial(setting, point, RANGE_NS[1], loads, f"delay_{output.lower()}")
    if not found.right:
        raise LoadedError(f"{kind} with {output} timed: the flop does not take D")
    delay = found.delays.get(output)
    if delay is None:
        raise LoadedError(f"{kind} with {output} timed: {output} never crosses half VDD")
    rises = job.context["high"][output]
    return output, rises, delay


def least_pulse(kind, low, high, claimed, resolution=RESOLUTION_NS, halvings=MAX_HALVINGS):
    """Yield pulse widths in ns and receive an Outcome for each; return the
    least passing width, searched so that it is no wider than claimed where
    claimed passes.

    The widest pulse gives the settled delays. The claimed width is tried
    next: where it passes, the search closes between the narrowest pulse and
    it, and otherwise between it and the widest.
    """
    if not low < claimed < high:
        raise LoadedError(f"{kind}: the Liberty's {claimed:g} ns lies outside {low:g} to {high:g} ns")
    reference = yield high
    if not passes(kind, reference, reference):
        raise LoadedError(f"{kind}: the flop fails with the widest pulse, {high:g} ns")

    def trial(width):
        return passes(kind, (yield width), reference)

    if (yield from trial(claimed)):
        fail, good = low, claimed
        if (yield from trial(low)):
            raise LoadedError(f"{kind}: the flop passes with the narrowest pulse, {low:g} ns")
    else:
        fail, good = claimed, high
    return (yield from close(kind, fail, good, trial, resolution, halvings))


def drive(steps, attempt):
    """Run a search generator, giving it attempt(width) for each width it yields."""
    try:
        width = next(steps)
        while True:
            width = steps.send(attempt(width))
    except StopIteration as done:
        return done.value


def pulse(setting, point, claimed, loads_pf):
    """(kind, least width / Liberty width) of one pulse search with the outputs loaded."""
    low, high = search_range(point)

    def attempt(width):
        return trial(setting, point, width, loads_pf, "pulse")[1]

    try:
        width = drive(least_pulse(point.kind, low, high, claimed), attempt)
    except ConstraintError as error:
        raise LoadedError(f"{point.label()}: {error}") from error
    label = f"{point.kind}_d{point.level}_c{point.clock_level}"
    return point.kind, label, width, width / claimed


# ---------------------------------------------------------------- one corner
def pulse_points():
    """The characterisation's CLK-high and RESET_B-low searches at each level,
    at its first load; the bench sets its own loads."""
    return [point for point in points() if point.kind in ("clock_high", "reset_low")
            and point.load == 0]


def settle(corner, netlist, out, function):
    """The Setting of one corner, with the flop states of its state run."""
    out = Path(out)
    state = state_job(CELL, corner, netlist, function)
    voltages = state_result(state, run(state.deck, out / "states", state.expected))
    return Setting(corner, Path(netlist), out, function, voltages)


def measure(corner, netlist, liberty, out, workers=1):
    """{figure: value} of one corner, and the lines that show each measurement."""
    try:
        function = function_of(CELL, read_functions())
    except LogicError as error:
        raise LoadedError(str(error)) from error
    outputs = sorted(function.outputs)
    found = claims(liberty, function.flop, outputs)
    setting = settle(corner, netlist, out, function)
    loaded = {output: found.max_cap[output] for output in outputs}
    claimed = {"clock_high": found.clock_high, "reset_low": found.reset_low}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        delays = [pool.submit(clock_delay, setting, kind, output, found)
                  for kind in ("setup_rise", "setup_fall") for output in outputs]
        pulses = [pool.submit(pulse, setting, point, claimed[point.kind], loaded)
                  for point in pulse_points()]
        delays = [job.result() for job in delays]
        pulses = [job.result() for job in pulses]
    lines, errors, ratios = [], [], {"clock_high": [], "reset_low": []}
    for output, rises, delay in delays:
        expected = found.delays[(output, rises)]
        errors.append(delay_error(delay, expected))
        other = ", ".join(f"{name} {pf:.4f} pF" for name, pf in loaded.items() if name != output)
        lines.append(f"CLK to {output} {'rise' if rises else 'fall'}: {delay:.4f} ns with "
                     f"{output} {LOAD_PF:g} pF and {other}, table {expected:.4f} ns")
    for kind, label, width, ratio in pulses:
        ratios[kind].append(ratio)
        lines.append(f"{label}: least {width:.4f} ns with both outputs at max_capacitance, "
                     f"Liberty {claimed[kind]:.4f} ns")
    figures = {"clk_delay_error": worst(errors),
               "clk_high_pulse_ratio": worst(ratios["clock_high"]),
               "reset_low_pulse_ratio": worst(ratios["reset_low"])}
    return figures, lines


def corner_from(environ):
    """The corner that signoff names in SIGNOFF_CORNER, _PROCESS, _VDD and _TEMP,
    with the models of its SIGNOFF_HEADER."""
    try:
        header = environ["SIGNOFF_HEADER"]
        if not Path(header).is_file():
            raise LoadedError(f"no model header {header}")
        return Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"],
                      float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"]), header)
    except KeyError as error:
        raise LoadedError(f"no {error.args[0]} in the environment") from error
    except ValueError as error:
        raise LoadedError(f"unreadable corner: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description="hv_dfrbp_1 with its outputs loaded, "
                                                 "against its Liberty, at signoff's corner")
    parser.add_argument("--lib", default="build/lib/hv_cells_{corner}.lib",
                        help="Liberty of the corner; {corner} is its name")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of the runs (default: $SIGNOFF_DIR)")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        corner = corner_from(os.environ)
        if not args.netlist or not Path(args.netlist).is_file():
            raise LoadedError(f"no extracted netlist: {args.netlist}")
        if not args.out:
            raise LoadedError("no folder for the runs")
        figures, lines = measure(corner, Path(args.netlist), args.lib.format(corner=corner.name),
                                 args.out, max(1, args.jobs))
    except (LoadedError, ConstraintError, SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"* {line}")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
