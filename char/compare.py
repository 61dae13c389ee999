# ----------------------------------------------------------------------------
# compare.py  library figures beside the kit's cells
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from char.characterise import library_name
from char.figures import capacitance, cell_group, fo4
from char.libread import ReadError, bracket, lookup, numbers, read_liberty, scalar, table
from char.spice import SpiceError, corners

GENERATOR = "char.compare"
KIT_LIB   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
KIT_FILES = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
             "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}

# inside the index ranges of both libraries
SLEW_NS = 0.1
LOAD_PF = 0.01

DECIMALS       = {"um2": 2, "ns": 3, "fF": 2, "fJ": 2}
LEAKAGE_DIGITS = 3


@dataclass(frozen=True)
class Arc:
    pairs:  tuple     # (our cell, kit cell)
    pin:    str
    output: str
    kind:   str       # timing_type
    inputs: tuple     # pins of the capacitance rows
    fo4:    bool


ARCS = (Arc((("hv_inv_1", "sg13g2_inv_1"), ("hv_nand2_1", "sg13g2_nand2_1")),
            "A",   "Y", "combinational", ("A",),       True),
        Arc((("hv_inv_4", "sg13g2_inv_4"), ("hv_nor2_1", "sg13g2_nor2_1")),
            "A",   "Y", "combinational", ("A",),       True),
        Arc((("hv_schmitt_inv_1", "sg13g2_inv_1"),),
            "A",   "Y", "combinational", ("A",),       True),
        Arc((("hv_buf_2", "sg13g2_buf_2"),),
            "A",   "X", "combinational", ("A",),       True),
        Arc((("hv_xor2_1", "sg13g2_xor2_1"),),
            "A",   "X", "combinational", ("A",),       False),
        Arc((("hv_dfrbp_1", "sg13g2_dfrbp_1"),),
            "CLK", "Q", "rising_edge",   ("CLK", "D"), False))

# constraints of the flip-flop: tables at a grid point of this library that
# the kit interpolates, pulse widths at the edge of this library's scalars
FLOPS              = (("hv_dfrbp_1", "sg13g2_dfrbp_1"),)
CONSTRAINT_SLEW_NS = 0.5
PULSE_SLEW_NS      = 0.05
CONSTRAINTS = (("setup, D rising",          "D",       "setup_rising",    "rise_constraint"),
               ("setup, D falling",         "D",       "setup_rising",    "fall_constraint"),
               ("hold, D rising",           "D",       "hold_rising",     "rise_constraint"),
               ("hold, D falling",          "D",       "hold_rising",     "fall_constraint"),
               ("recovery, RESET_B",        "RESET_B", "recovery_rising", "rise_constraint"),
               ("removal, RESET_B",         "RESET_B", "removal_rising",  "rise_constraint"),
               ("pulse width, CLK high",    "CLK",     "min_pulse_width", "rise_constraint"),
               ("pulse width, CLK low",     "CLK",     "min_pulse_width", "fall_constraint"),
               ("pulse width, RESET_B low", "RESET_B", "min_pulse_width", "fall_constraint"))

# compared by area and leakage alone
NO_ARC = (("hv_tiehi",  "sg13g2_tiehi"),
          ("hv_tielo",  "sg13g2_tielo"),
          ("hv_fill_1", "sg13g2_fill_1"),
          ("hv_fill_2", "sg13g2_fill_2"),
          ("hv_fill_4", "sg13g2_fill_4"))

# (pairs, arc) of each table, None for the cells without one
TABLES = tuple((arc.pairs, arc) for arc in ARCS) + ((NO_ARC, None),)

EDGES = (("rise", "cell_rise", "rise_transition", "rise_power"),
         ("fall", "cell_fall", "fall_transition", "fall_power"))


class CompareError(Exception):
    pass


# ---------------------------------------------------------------- reading
def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT must name the folder that holds ihp-sg13g2")
    return Path(root) / KIT_LIB


def sources(build):
    """(corner name, our Liberty path, kit Liberty path) of every corner."""
    found = []
    for corner in corners():
        if corner.process not in KIT_FILES:
            raise CompareError(f"corner {corner.name}: no kit Liberty for process {corner.process}")
        ours = Path(build) / "lib" / f"{library_name(corner)}.lib"
        found.append((corner.name, ours, kit_folder() / KIT_FILES[corner.process]))
    return found


def number(group, name, where):
    text = group.attribute(name)
    try:
        value = float(text)
    except ValueError as error:
        raise CompareError(f"{where}: {name} {text!r} is not a number") from error
    if not math.isfinite(value):
        raise CompareError(f"{where}: {name} is {text}")
    return value


# ---------------------------------------------------------------- groups of one arc
def arc_groups(cell, arc, kind, where):
    """{when condition or None: group} of the output's groups from the arc's pin."""
    found = {}
    for group in cell.one("pin", arc.output).find(kind):
        if group.attributes.get("related_pin") != arc.pin:
            continue
        when = group.attributes.get("when")
        if when in found:
            condition = f"when {when!r}" if when else "no when condition"
            raise CompareError(f"{where}: two {kind} groups of {arc.output} from {arc.pin} "
                               f"with {condition}")
        found[when] = group
    if not found:
        raise CompareError(f"{where}: no {kind} group of {arc.output} from {arc.pin}")
    return found


def place(where, when):
    return where if when is None else f"{where} when {when}"


def side_states(groups, kind, where):
    """The when conditions to pick from.

    A library that splits an arc by the state of the other inputs writes a
    group for each state and a default without a when condition. The default
    is left out: in sg13g2_xor2_1 its timing repeats one state and its
    internal_power the other.
    """
    conditions = [when for when in groups if when is not None]
    if not conditions:
        return [None]
    if len(conditions) == 1:
        raise CompareError(f"{where}: one {kind} group with a when condition "
                           f"({conditions[0]!r}), one for each side state expected")
    return conditions


# ---------------------------------------------------------------- figures of one cell
def point(library, group, name, where, slew=SLEW_NS, load=LOAD_PF):
    return lookup(table(group.one(name), library), slew, load, f"{where} {name}")


def arc_figures(library, cell, arc, where, slew, load):
    """Delay, slew and energy of the arc, from the slowest side state at the point.

    Each output edge takes the timing group with the longest delay, and the
    slew and internal_power of the same when condition, as char.liberty
    builds the worst-side-state tables.
    """
    timing = arc_groups(cell, arc, "timing", where)
    power = arc_groups(cell, arc, "internal_power", where)
    for when, group in timing.items():
        if group.attribute("timing_type") != arc.kind:
            raise CompareError(f"{place(where, when)}: timing of {arc.output} from {arc.pin} is "
                               f"{group.attribute('timing_type')}, {arc.kind} expected")

    states = side_states(timing, "timing", where)
    power_states = side_states(power, "internal_power", where)
    if set(power_states) != set(states):
        raise CompareError(f"{where}: internal_power when conditions {power_states} differ "
                           f"from the timing ones {states}")

    figures, energies = {}, []
    for edge, delay, transition, energy in EDGES:
        delays = {when: point(library, timing[when], delay, place(where, when), slew, load)
                  for when in states}
        slowest = max(states, key=delays.get)
        spot = place(where, slowest)
        figures[f"{edge}_delay"] = delays[slowest]
        figures[f"{edge}_slew"] = point(library, timing[slowest], transition, spot, slew, load)
        energies.append(point(library, power[slowest], energy, spot, slew, load))
    figures["energy"] = sum(energies) / len(energies) * 1e3
    return figures


def cell_figures(library, name, arc, slew=SLEW_NS, load=LOAD_PF):
    """Every row of the comparison for one cell, in the units of the rows.

    A cell without an arc (arc None) has the area and the leakage alone.
    """
    where = f"{library.args[0]} {name}"
    try:
        cell = cell_group(library, name)
        figures = {"area":    number(cell, "area", where),
                   "leakage": number(cell, "cell_leakage_power", where)}
        if arc is None:
            return figures

        figures.update(arc_figures(library, cell, arc, where, slew, load))
        for pin in arc.inputs:
            figures[f"capacitance {pin}"] = capacitance(cell, pin) * 1e3
        if arc.fo4:
            figures["fo4"] = fo4(library, name, arc.pin, arc.output)["mean"]
        return figures
    except (ReadError, ValueError) as error:
        raise CompareError(f"{where}: {error}") from error


# ---------------------------------------------------------------- constraints
def pulse_width(group, where):
    """A scalar, or a table over the pin's own slew read at PULSE_SLEW_NS."""
    try:
        if group.args and group.args[0] == "scalar":
            return scalar(group, where)
        values = numbers(" ".join(group.complex.get("values", [])), where)
        axis = numbers(" ".join(group.complex.get("index_1", [])), where)
        if not axis or len(axis) != len(values) or "index_2" in group.complex:
            raise CompareError(f"{where}: a pulse width is a scalar or a table over one index")
        k, share = bracket(axis, PULSE_SLEW_NS, f"{where} index_1")
    except ReadError as error:
        raise CompareError(str(error)) from error
    return values[k] + share * (values[k + 1] - values[k])


def constraint_figures(library, name):
    """{label: ns} of every constraint of the flip-flop at the comparison point."""
    where = f"{library.args[0]} {name}"
    try:
        cell = cell_group(library, name)
        found = {}
        for label, pin, kind, table_name in CONSTRAINTS:
            groups = [group for group in cell.one("pin", pin).find("timing")
                      if group.attributes.get("timing_type") == kind]
            if len(groups) != 1:
                raise CompareError(f"{where}: {len(groups)} {kind} groups of {pin}")
            spot = f"{where} {pin} {kind} {table_name}"
            group = groups[0].one(table_name)
            if kind == "min_pulse_width":
                found[label] = pulse_width(group, spot)
            else:
                found[label] = lookup(table(group, library), CONSTRAINT_SLEW_NS, CONSTRAINT_SLEW_NS, spot)
        return found
    except (ReadError, ValueError) as error:
        raise CompareError(f"{where}: {error}") from error


def constraint_lines(found):
    """One table of the flip-flops, our cell and the kit's at each corner."""
    columns = [(corner, name) for name_pair in FLOPS for corner in found for name in name_pair]
    lines = [f".. constraints at slews of {CONSTRAINT_SLEW_NS:g} ns on both pins, pulse widths "
             f"at an edge of {PULSE_SLEW_NS:g} ns",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 36 " + " ".join(["16"] * len(columns)),
             "",
             "   * - constraint (ns)"] + [f"     - {name}, {corner}" for corner, name in columns]
    for label, *_ in CONSTRAINTS:
        lines.append(f"   * - {label}")
        lines += [f"     - {found[corner][name][label]:.3f}" for corner, name in columns]
    return lines


def corner_figures(ours, kit):
    """{cell: figures} of both cells of every pair, from two Liberty files."""
    libraries = {}
    for side, path in (("ours", ours), ("kit", kit)):
        try:
            libraries[side] = read_liberty(path)
        except ReadError as error:
            raise CompareError(str(error)) from error
    found, constraints = {}, {}
    for pairs, arc in TABLES:
        for hv, kit_cell in pairs:
            found[hv] = cell_figures(libraries["ours"], hv, arc)
            found[kit_cell] = cell_figures(libraries["kit"], kit_cell, arc)
    for hv, kit_cell in FLOPS:
        constraints[hv] = constraint_figures(libraries["ours"], hv)
        constraints[kit_cell] = constraint_figures(libraries["kit"], kit_cell)
    return found, constraints


# ---------------------------------------------------------------- table text
def rows(arc):
    """(label, unit, key) of each row; FO4 only for the arcs that have it.

    Cells without an arc (arc None) have the area and leakage rows alone.
    """
    area    = ("area",                        "um2", "area")
    leakage = ("leakage, cell_leakage_power", "pW",  "leakage")
    if arc is None:
        return [area, leakage]

    found = [area,
             (f"delay, {arc.output} rising",      "ns",  "rise_delay"),
             (f"delay, {arc.output} falling",     "ns",  "fall_delay"),
             (f"slew, {arc.output} rising",       "ns",  "rise_slew"),
             (f"slew, {arc.output} falling",      "ns",  "fall_slew")]
    if arc.fo4:
        found.append(("FO4 delay, mean of rise and fall", "ns", "fo4"))
    found += [(f"input capacitance of {pin}",     "fF",  f"capacitance {pin}") for pin in arc.inputs]
    return found + [("internal energy a transition", "fJ",  "energy"), leakage]


def shown(value, unit):
    """Fixed decimals, or three significant digits for leakage, which spans decades."""
    if unit in DECIMALS:
        return f"{value:.{DECIMALS[unit]}f}"
    if value == 0:
        return "0"
    decimals = max(0, LEAKAGE_DIGITS - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def subject(arc):
    if arc is None:
        return "no timing arc"
    note = f", FO4 by char.figures.fo4 on pin {arc.pin}" if arc.fo4 else ""
    return f"{arc.pin} to {arc.output}, {arc.kind}{note}"


def table_lines(corner, ours, kit, pairs, arc, figures):
    names = [name for pair in pairs for name in pair]
    lines = [f".. {corner}: {Path(ours).stem} beside {Path(kit).stem}, {subject(arc)}",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 36 8 " + " ".join(["14"] * len(names)),
             "",
             "   * - figure",
             "     - unit"] + [f"     - {name}" for name in names]
    for label, unit, key in rows(arc):
        lines += [f"   * - {label}", f"     - {unit}"]
        lines += [f"     - {shown(figures[name][key], unit)}" for name in names]
    return lines


def report(build):
    found = [(corner, ours, kit, *corner_figures(ours, kit)) for corner, ours, kit in sources(build)]
    lines = [f".. written by {GENERATOR} at an input slew of {SLEW_NS:g} ns and a load of "
             f"{LOAD_PF:g} pF, slowest kit group at the point"]
    for pairs, arc in TABLES:
        for corner, ours, kit, figures, _ in found:
            lines += [""] + table_lines(corner, ours, kit, pairs, arc, figures)
    lines += [""] + constraint_lines({corner: constraints for corner, *_, constraints in found})
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the library beside the kit's cells")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        text = report(args.build)
    except (CompareError, SpiceError) as error:
        print(f"comparison failed: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
