# ----------------------------------------------------------------------------
# liberty.py  Liberty writer for the characterised cells
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from char.constraint import CONSTRAINT_SLEWS_NS
from char.measure import DELAY_PCT, LOADS_PF, SLEW_HIGH, SLEW_LOW, SLEWS_NS

DELAY_TEMPLATE      = "delay_7x7"
POWER_TEMPLATE      = "energy_7x7"
PASSIVE_TEMPLATE    = "passive_energy_7"
CONSTRAINT_TEMPLATE = "constraint_3x3"
CONSTRAINT_TABLES   = ("rise_constraint", "fall_constraint")


class LibertyError(Exception):
    pass


@dataclass
class Timing:
    related_pin: str
    kind:        str
    sense:       str
    tables:      dict


@dataclass
class Power:
    related_pin: str
    tables:      dict
    when:        str = None


@dataclass
class Pin:
    name:        str
    direction:   str
    function:    str = None
    capacitance: tuple = None
    clock:       bool = False
    timings:     list = field(default_factory=list)
    powers:      list = field(default_factory=list)


@dataclass
class Cell:
    name:    str
    area:    float
    leakage: list
    pins:    list = field(default_factory=list)
    flop:    object = None
    filler:  bool = False


# ---------------------------------------------------------------- worst side state
def worst(candidates):
    """Pick, at each grid point, the candidate with the longest delay.

    Each candidate is {"delay", "slew", "energy"} of 7 x 7 grids. The slew and
    energy of a point come from the same candidate as its delay, so a table
    states one side state at each point: the slowest.
    """
    if not candidates or not candidates[0]["delay"] or not candidates[0]["delay"][0]:
        raise LibertyError("no side state or an empty grid to pick from")
    shape = (len(candidates[0]["delay"]), len(candidates[0]["delay"][0]))
    for candidate in candidates:
        for name in ("delay", "slew", "energy"):
            grid = candidate[name]
            if len(grid) != shape[0] or any(len(row) != shape[1] for row in grid):
                raise LibertyError(f"{name} grids of unequal shape")
            if any(not math.isfinite(value) for row in grid for value in row):
                raise LibertyError(f"{name} grid holds a value that is not a finite number")
    picked = {name: [[None] * shape[1] for _ in range(shape[0])] for name in ("delay", "slew", "energy")}
    for i in range(shape[0]):
        for j in range(shape[1]):
            best = max(candidates, key=lambda candidate: candidate["delay"][i][j])
            for name in picked:
                picked[name][i][j] = best[name][i][j]
    return picked


def max_capacitance(pin):
    """Largest load at which no output slew of the pin passes the input limit.

    The limit is the last slew index, so a net that an output drives at this
    load is still inside every table of the cells that it feeds. Within a
    row the slew is taken as linear in the load between grid points.
    """
    limit, found = SLEWS_NS[-1], LOADS_PF[-1]
    for timing in pin.timings:
        for name in ("rise_transition", "fall_transition"):
            for row in timing.tables.get(name, []):
                if row[0] > limit:
                    raise LibertyError(f"pin {pin.name}: {name} passes {limit} ns at the least load")
                for j in range(1, len(LOADS_PF)):
                    if row[j] > limit:
                        share = (limit - row[j - 1]) / (row[j] - row[j - 1])
                        found = min(found, LOADS_PF[j - 1] + share * (LOADS_PF[j] - LOADS_PF[j - 1]))
                        break
    return found


def sense_of(positives):
    if all(positives):
        return "positive_unate"
    if not any(positives):
        return "negative_unate"
    return "non_unate"


# ---------------------------------------------------------------- writer
def number(value):
    if isinstance(value, bool) or value != value:
        raise LibertyError(f"not a number: {value!r}")
    return f"{value:.6g}"


def index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def grid_lines(name, template, grid, first, second, pad):
    """A table group over two indices, the rows over the first."""
    if len(grid) != len(first) or any(len(row) != len(second) for row in grid):
        raise LibertyError(f"{name}: the table is not {len(first)} x {len(second)}")
    rows = [f'{pad}    "' + ", ".join(number(value) for value in row) + '"' for row in grid]
    return ([f"{pad}{name} ({template}) {{",
             f"{pad}  index_1 ({index(first)});",
             f"{pad}  index_2 ({index(second)});",
             f"{pad}  values ( \\"]
            + [row + (", \\" if k < len(rows) - 1 else " \\") for k, row in enumerate(rows)]
            + [f"{pad}  );", f"{pad}}}"])


def table_lines(name, template, grid, pad):
    return grid_lines(name, template, grid, SLEWS_NS, LOADS_PF, pad)


def constraint_lines(name, value, pad):
    """A 3 x 3 table over the constrained and related slews, or a scalar."""
    if isinstance(value, (int, float)):
        return [f"{pad}{name} (scalar) {{", f'{pad}  values ("{number(value)}");', f"{pad}}}"]
    return grid_lines(name, CONSTRAINT_TEMPLATE, value, CONSTRAINT_SLEWS_NS, CONSTRAINT_SLEWS_NS, pad)


def row_lines(name, row, pad):
    """A table over the input slew alone, for energy that no output takes part in."""
    if len(row) != len(SLEWS_NS):
        raise LibertyError(f"{name}: the row does not hold {len(SLEWS_NS)} values")
    return [f"{pad}{name} ({PASSIVE_TEMPLATE}) {{",
            f"{pad}  index_1 ({index(SLEWS_NS)});",
            f'{pad}  values ("' + ", ".join(number(value) for value in row) + '");',
            f"{pad}}}"]


def pin_lines(pin):
    pad = "      "
    lines = [f"    pin ({pin.name}) {{", f'{pad}direction : "{pin.direction}";']
    if pin.clock:
        lines.append(f"{pad}clock : true;")
    if pin.function is not None:
        lines.append(f'{pad}function : "{pin.function}";')
    if pin.capacitance is not None:
        rise, fall = pin.capacitance
        lines += [f"{pad}capacitance : {number((rise + fall) / 2)};",
                  f"{pad}rise_capacitance : {number(rise)};",
                  f"{pad}fall_capacitance : {number(fall)};",
                  f"{pad}max_transition : {number(SLEWS_NS[-1])};"]
    if pin.timings and pin.direction == "output":
        lines.append(f"{pad}max_capacitance : {number(max_capacitance(pin))};")
    for timing in pin.timings:
        lines += [f"{pad}timing () {{",
                  f'{pad}  related_pin : "{timing.related_pin}";']
        if timing.sense is not None:
            lines.append(f"{pad}  timing_sense : {timing.sense};")
        lines.append(f"{pad}  timing_type : {timing.kind};")
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if name in timing.tables:
                lines += table_lines(name, DELAY_TEMPLATE, timing.tables[name], pad + "  ")
        for name in CONSTRAINT_TABLES:
            if name in timing.tables:
                lines += constraint_lines(name, timing.tables[name], pad + "  ")
        lines.append(f"{pad}}}")
    for power in pin.powers:
        lines.append(f"{pad}internal_power () {{")
        if power.related_pin is not None:
            lines.append(f'{pad}  related_pin : "{power.related_pin}";')
        if power.when:
            lines.append(f'{pad}  when : "{power.when}";')
        for name in ("rise_power", "fall_power"):
            if name not in power.tables:
                continue
            if power.related_pin is None:
                lines += row_lines(name, power.tables[name], pad + "  ")
            else:
                lines += table_lines(name, POWER_TEMPLATE, power.tables[name], pad + "  ")
        lines.append(f"{pad}}}")
    return lines + ["    }"]


def cell_lines(cell):
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};"]
    if not cell.pins:
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    if cell.filler:
        lines.append("    is_filler_cell : true;")
    states = [(condition, value) for condition, value in cell.leakage if condition]
    if cell.leakage:
        average = sum(value for _, value in cell.leakage) / len(cell.leakage)
        lines.append(f"    cell_leakage_power : {number(average)};")
    for condition, value in states:
        lines += ["    leakage_power () {", f"      value : {number(value)};",
                  f'      when : "{condition}";', "    }"]
    if cell.flop is not None:
        flop = cell.flop
        lines += [f"    ff ({flop.state}, {flop.inverse}) {{",
                  f'      clocked_on : "{flop.clocked_on}";',
                  f'      next_state : "{flop.next_state}";',
                  f'      clear : "{flop.clear}";',
                  "    }"]
    for pin in cell.pins:
        lines += pin_lines(pin)
    return lines + ["  }"]


def library_text(name, corner, cells, generator):
    lines = [f"/* {name}.lib  written by {generator} from ngspice runs on the extracted cells */",
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1, pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             f"  input_threshold_pct_rise : {DELAY_PCT};",
             f"  input_threshold_pct_fall : {DELAY_PCT};",
             f"  output_threshold_pct_rise : {DELAY_PCT};",
             f"  output_threshold_pct_fall : {DELAY_PCT};",
             f"  slew_lower_threshold_pct_rise : {SLEW_LOW};",
             f"  slew_lower_threshold_pct_fall : {SLEW_LOW};",
             f"  slew_upper_threshold_pct_rise : {SLEW_HIGH};",
             f"  slew_upper_threshold_pct_fall : {SLEW_HIGH};",
             "  slew_derate_from_library : 1;",
             "  nom_process : 1;",
             f"  nom_temperature : {number(corner.temp)};",
             f"  nom_voltage : {number(corner.vdd)};",
             f"  operating_conditions ({name}) {{",
             "    process : 1;",
             f"    temperature : {number(corner.temp)};",
             f"    voltage : {number(corner.vdd)};",
             "  }",
             f"  default_operating_conditions : {name};",
             f"  lu_table_template ({DELAY_TEMPLATE}) {{",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f"    index_1 ({index(SLEWS_NS)});",
             f"    index_2 ({index(LOADS_PF)});",
             "  }",
             f"  power_lut_template ({POWER_TEMPLATE}) {{",
             "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f"    index_1 ({index(SLEWS_NS)});",
             f"    index_2 ({index(LOADS_PF)});",
             "  }",
             f"  power_lut_template ({PASSIVE_TEMPLATE}) {{",
             "    variable_1 : input_transition_time;",
             f"    index_1 ({index(SLEWS_NS)});",
             "  }",
             f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
             "    variable_1 : constrained_pin_transition;",
             "    variable_2 : related_pin_transition;",
             f"    index_1 ({index(CONSTRAINT_SLEWS_NS)});",
             f"    index_2 ({index(CONSTRAINT_SLEWS_NS)});",
             "  }"]
    for cell in sorted(cells, key=lambda cell: cell.name):
        lines += cell_lines(cell)
    return "\n".join(lines + ["}"]) + "\n"
