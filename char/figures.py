# ----------------------------------------------------------------------------
# figures.py  figures read back from a Liberty file
# ----------------------------------------------------------------------------

from char.libread import ReadError, lookup, table

FO4_FANOUT = 4
FO4_STEPS  = 50


def cell_group(library, name):
    return library.one("cell", name)


def timing_group(cell, output, related):
    pin = cell.one("pin", output)
    found = [timing for timing in pin.find("timing") if timing.attributes.get("related_pin") == related]
    if len(found) != 1:
        raise ReadError(f"{cell.args[0]}: {len(found)} timing groups of {output} from {related}")
    return found[0]


def capacitance(cell, pin):
    return float(cell.one("pin", pin).attribute("capacitance"))


def arc_tables(library, cell, output, related):
    timing = timing_group(cell, output, related)
    return {name: table(timing.one(name), library)
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def fo4(library, name, pin="A", output="Y"):
    """Delay of an inverting stage that drives four copies of its own input.

    In a chain, a rising output follows a falling input whose slew is the
    falling output slew of the stage before, and the other way round, so the
    two slews are iterated to their fixed point first.
    """
    cell = cell_group(library, name)
    load = FO4_FANOUT * capacitance(cell, pin)
    tables = arc_tables(library, cell, output, pin)
    rise_slew = fall_slew = tables["rise_transition"][0][0]
    for _ in range(FO4_STEPS):
        new_rise = lookup(tables["rise_transition"], fall_slew, load, f"{name} rise_transition")
        new_fall = lookup(tables["fall_transition"], rise_slew, load, f"{name} fall_transition")
        settled = abs(new_rise - rise_slew) + abs(new_fall - fall_slew) < 1e-9
        rise_slew, fall_slew = new_rise, new_fall
        if settled:
            break
    else:
        raise ReadError(f"{name}: the FO4 slews did not settle in {FO4_STEPS} steps")
    rise = lookup(tables["cell_rise"], fall_slew, load, f"{name} cell_rise")
    fall = lookup(tables["cell_fall"], rise_slew, load, f"{name} cell_fall")
    return {"load": load, "rise": rise, "fall": fall, "rise_slew": rise_slew,
            "fall_slew": fall_slew, "mean": (rise + fall) / 2}
