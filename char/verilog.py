# ----------------------------------------------------------------------------
# verilog.py  Verilog models with specify delays from the typical Liberty
# ----------------------------------------------------------------------------

from pathlib import Path

from char.libread import ReadError, lookup, read_liberty, scalar, table
from char.logic import LogicError, parse

# one point of every delay table, stated in doc/characterisation.rst
SPECIFY_SLEW_NS = 0.2
SPECIFY_LOAD_PF = 0.02

CHECKS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")


class VerilogError(Exception):
    pass


def expression(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{expression(tree[1])}"
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({expression(tree[1])} {operator} {expression(tree[2])})"


def function_text(text, where):
    try:
        found = expression(parse(text))
    except LogicError as error:
        raise VerilogError(f"{where}: {error}") from error
    return found[1:-1] if found.startswith("(") and found.endswith(")") else found


def delay(group, library, name, where):
    found = group.find(name)
    if not found:
        return None
    value = lookup(table(found[0], library), SPECIFY_SLEW_NS, SPECIFY_LOAD_PF, f"{where} {name}")
    if value < 0:
        raise VerilogError(f"{where} {name}: negative delay {value:.4g} ns at the specify point")
    return value


def constraint(group, library, name, where):
    """A constraint table at the specify slews of both pins, or a scalar."""
    found = group.find(name)
    if not found:
        return None
    if found[0].args and found[0].args[0] == "scalar":
        try:
            return scalar(found[0], f"{where} {name}")
        except ReadError as error:
            raise VerilogError(str(error)) from error
    return lookup(table(found[0], library), SPECIFY_SLEW_NS, SPECIFY_SLEW_NS, f"{where} {name}")


# ---------------------------------------------------------------- one module
def flop_lines(cell):
    found = cell.find("ff")
    if not found:
        return [], {}
    flop = found[0]
    state, inverse = flop.args
    clock = flop.attribute("clocked_on")
    data = flop.attribute("next_state")
    clear = parse(flop.attribute("clear"))
    if clear[0] == "not" and clear[1][0] == "pin":
        pin, edge, active = clear[1][1], "negedge", f"!{clear[1][1]}"
    elif clear[0] == "pin":
        pin, edge, active = clear[1], "posedge", clear[1]
    else:
        raise VerilogError(f"cell {cell.args[0]}: clear {flop.attribute('clear')!r} is not one pin")
    lines = [f"  reg {state};", "",
             f"  always @(posedge {clock} or {edge} {pin})",
             f"    if ({active})",
             f"      {state} <= 1'b0;",
             "    else",
             f"      {state} <= {data};", ""]
    return lines, {state: state, inverse: f"~{state}", "clear": pin, "edge": edge,
                   "clock": clock, "data": data}


def check_lines(pin, related, groups, library, where):
    """Timing checks of one constrained pin against its related pin."""
    lines = []
    setup, hold = groups.pop("setup_rising", None), groups.pop("hold_rising", None)
    if (setup is None) != (hold is None):
        raise VerilogError(f"{where}: setup_rising and hold_rising come together")
    if setup is not None:
        for edge, table_name in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            before = constraint(setup, library, table_name, f"{where} setup_rising")
            after = constraint(hold, library, table_name, f"{where} hold_rising")
            if before is None or after is None:
                raise VerilogError(f"{where}: setup or hold lacks its {table_name}")
            lines.append(f"    $setuphold(posedge {related}, {edge} {pin}, {before:.3f}, {after:.3f});")
    recovery, removal = groups.pop("recovery_rising", None), groups.pop("removal_rising", None)
    if (recovery is None) != (removal is None):
        raise VerilogError(f"{where}: recovery_rising and removal_rising come together")
    if recovery is not None:
        before = constraint(recovery, library, "rise_constraint", f"{where} recovery_rising")
        after = constraint(removal, library, "rise_constraint", f"{where} removal_rising")
        if before is None or after is None:
            raise VerilogError(f"{where}: recovery or removal lacks its rise_constraint")
        lines.append(f"    $recrem(posedge {pin}, posedge {related}, {before:.3f}, {after:.3f});")
    width = groups.pop("min_pulse_width", None)
    if width is not None:
        for edge, table_name in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            value = constraint(width, library, table_name, f"{where} min_pulse_width")
            if value is not None:
                lines.append(f"    $width({edge} {pin}, {value:.3f});")
    if groups:
        raise VerilogError(f"{where}: timing_type {', '.join(sorted(groups))} is not written")
    return lines


def specify_lines(cell, library, flop):
    lines, checks = [], []
    name = cell.args[0]
    for pin in cell.find("pin"):
        constraints = {}
        for timing in pin.find("timing"):
            related = timing.attribute("related_pin")
            kind = timing.attributes.get("timing_type", "combinational")
            where = f"{name} {pin.args[0]} from {related}"
            if kind in CHECKS:
                if kind in constraints.setdefault(related, {}):
                    raise VerilogError(f"{where}: two {kind} groups")
                constraints[related][kind] = timing
                continue
            rise = delay(timing, library, "cell_rise", where)
            fall = delay(timing, library, "cell_fall", where)
            if kind == "combinational":
                if rise is None or fall is None:
                    raise VerilogError(f"{where}: a combinational arc needs cell_rise and cell_fall")
                lines.append(f"    ({related} => {pin.args[0]}) = ({rise:.3f}, {fall:.3f});")
            elif kind == "rising_edge":
                if rise is None or fall is None:
                    raise VerilogError(f"{where}: a clock arc needs cell_rise and cell_fall")
                lines.append(f"    (posedge {related} => ({pin.args[0]} : {flop['data']})) = "
                             f"({rise:.3f}, {fall:.3f});")
            elif kind in ("clear", "preset"):
                value, level = (fall, "1'b0") if fall is not None else (rise, "1'b1")
                if value is None:
                    raise VerilogError(f"{where}: a {kind} arc has no table")
                lines.append(f"    ({flop['edge']} {related} => ({pin.args[0]} : {level})) = ({value:.3f});")
            else:
                raise VerilogError(f"{where}: timing_type {kind} is not written")
        for related, groups in sorted(constraints.items()):
            checks += check_lines(pin.args[0], related, groups, library,
                                  f"{name} {pin.args[0]} from {related}")
    return lines + checks


def module_text(cell, library, order, source):
    name = cell.args[0]
    pins = {pin.args[0]: pin for pin in cell.find("pin")}
    missing = [pin for pin in order if pin not in pins]
    if missing or set(pins) - set(order):
        raise VerilogError(f"{name}: Liberty pins {sorted(pins)} differ from the ports {order}")
    outputs = [pin for pin in order if pins[pin].attribute("direction") == "output"]
    inputs = [pin for pin in order if pins[pin].attribute("direction") == "input"]
    lines = [f"// {name}.v  written by char.verilog from {source}; edit char/, not this file",
             "// ----------------------------------------------------------------------------",
             "`timescale 1ns/1ps",
             f"module {name} ({', '.join(order)});"]
    if outputs:
        lines.append(f"  output {', '.join(outputs)};")
    if inputs:
        lines.append(f"  input  {', '.join(inputs)};")
    lines.append("")
    body, flop = flop_lines(cell)
    lines += body
    for pin in outputs:
        text = pins[pin].attribute("function")
        value = flop[text] if text in flop else function_text(text, f"{name} {pin}")
        lines.append(f"  assign {pin} = {value};")
    timing = specify_lines(cell, library, flop)
    if timing:
        lines += ["", "  specify"] + timing + ["  endspecify"]
    return "\n".join(lines + ["endmodule"]) + "\n"


def write_models(liberty, cells, folder, ports=None):
    """build/verilog/NAME.v for each cell, in the order of its Liberty pins."""
    try:
        library = read_liberty(liberty)
    except ReadError as error:
        raise VerilogError(str(error)) from error
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        found = library.find("cell", cell)
        if len(found) != 1:
            raise VerilogError(f"{liberty}: {len(found)} cells named {cell}")
        order = ports[cell] if ports else [pin.args[0] for pin in found[0].find("pin")]
        try:
            text = module_text(found[0], library, order, Path(liberty).name)
        except ReadError as error:
            raise VerilogError(str(error)) from error
        path = folder / f"{cell}.v"
        path.write_text(text)
        written.append(path)
    return written
