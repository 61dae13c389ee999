# ----------------------------------------------------------------------------
# test_char_compare.py  kit comparison on small Liberty files
# ----------------------------------------------------------------------------

import pytest

from char.compare import (ARCS, CONSTRAINTS, KIT_LIB, CompareError, cell_figures, constraint_figures,
                          main, pulse_width)
from char.libread import Group, read_liberty

# the kit has no Schmitt trigger; hv_schmitt_inv_1 is set beside sg13g2_inv_1
CELLS = ("inv_1", "inv_4", "nand2_1", "nor2_1", "buf_2", "xor2_1", "dfrbp_1", "tiehi", "tielo",
         "fill_1", "fill_2", "fill_4")
OURS  = {library: tuple(f"hv_{cell}" for cell in CELLS + ("schmitt_inv_1",))
         for library in ("hv_cells_typ_3p30V_25C", "hv_cells_slow_3p00V_125C")}
KIT   = {library: tuple(f"sg13g2_{cell}" for cell in CELLS)
         for library in ("sg13g2_stdcell_typ_1p20V_25C", "sg13g2_stdcell_slow_1p08V_125C")}

SHAPES = {"inv_1":   ("Y", "A",   ("A",),       "combinational"),
          "inv_4":   ("Y", "A",   ("A",),       "combinational"),
          "nand2_1": ("Y", "A",   ("A", "B"),   "combinational"),
          "nor2_1":  ("Y", "A",   ("A", "B"),   "combinational"),
          "schmitt_inv_1": ("Y", "A", ("A",),   "combinational"),
          "buf_2":   ("X", "A",   ("A",),       "combinational"),
          "xor2_1":  ("X", "A",   ("A", "B"),   "combinational"),
          "dfrbp_1": ("Q", "CLK", ("CLK", "D"), "rising_edge")}

SLEWS  = (0.05, 0.2)
LOADS  = (0.005, 0.02)
SLOPE  = ((1.0, 4.0), (7.0, 10.0))
FLAT   = ((0.1, 0.1), (0.1, 0.1))
TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER  = ("rise_power", "fall_power")

# a group for each state of B and a default that copies one, as in the kit
FAST      = ("!B", 1.0, 0.1)
SLOW      = ("B",  2.0, 0.3)
KIT_XOR   = (FAST, SLOW, (None, 1.0, 0.1))
ONE_STATE = ((None, 1.0, 0.1),)


def arc_of(cell):
    return next(arc for arc in ARCS if cell in dict(arc.pairs))


# ---------------------------------------------------------------- Liberty text
def index(values):
    return '"' + ", ".join(f"{value:g}" for value in values) + '"'


def grid(name, values, loads, scale=1.0):
    rows = ", ".join(index([value * scale for value in row]) for row in values)
    return (f"{name} (grid) {{ index_1 ({index(SLEWS)}); index_2 ({index(loads)}); "
            f"values ({rows}); }}")


# constraint tables over D or RESET_B slew (rows) and CLK slew (columns)
CONSTRAINT_SLEWS = (0.2, 1.0)
CONSTRAINT_GRID  = ((0.1, 0.3), (0.5, 0.9))
PULSE_SLEWS      = (0.0, 0.1)
PULSE_ROW        = (0.2, 0.4)


def constraint_text(kit, skipped=()):
    """The constraint groups of a flip-flop: scalar pulse widths, or the kit's over the slew."""
    tables = {}
    for _, pin, kind, name in CONSTRAINTS:
        if (pin, kind) in skipped:
            continue
        if kind != "min_pulse_width":
            rows = ", ".join(index(row) for row in CONSTRAINT_GRID)
            body = f"index_1 ({index(CONSTRAINT_SLEWS)}); index_2 ({index(CONSTRAINT_SLEWS)}); values ({rows});"
            tables.setdefault((pin, kind), []).append(f"{name} (grid) {{ {body} }}")
        elif kit:
            body = f"index_1 ({index(PULSE_SLEWS)}); values ({index(PULSE_ROW)});"
            tables.setdefault((pin, kind), []).append(f"{name} (mpw) {{ {body} }}")
        else:
            tables.setdefault((pin, kind), []).append(f'{name} (scalar) {{ values ("0.3"); }}')
    groups = {}
    for (pin, kind), texts in tables.items():
        related = pin if kind == "min_pulse_width" else "CLK"
        groups.setdefault(pin, []).append(f'timing () {{ related_pin : "{related}"; timing_type : {kind}; '
                                          + " ".join(texts) + " }")
    return groups


def condition(when):
    return f'when : "{when}"; ' if when else ""


def cell_text(name, loads=LOADS, powers=POWER, timings=None, energies=None, skipped=()):
    """A cell of the shape of its name; (when, delay scale, energy) per group.

    A flip-flop has its constraint groups, less the (pin, timing_type) pairs
    that are skipped.
    """
    output, pin, inputs, kind = SHAPES[name.split("_", 1)[1]]
    default = KIT_XOR if name == "sg13g2_xor2_1" else ONE_STATE
    timings = default if timings is None else timings
    energies = default if energies is None else energies

    timing = " ".join(
        f'timing () {{ related_pin : "{pin}"; timing_type : {kind}; {condition(when)}'
        + " ".join(grid(table, SLOPE if table == "cell_rise" else FLAT, loads, scale)
                   for table in TIMING) + " }"
        for when, scale, _ in timings)
    power = " ".join(
        f'internal_power () {{ related_pin : "{pin}"; {condition(when)}'
        + " ".join(grid(table, FLAT, loads, energy / 0.1) for table in powers) + " }"
        for when, _, energy in energies)
    checks = constraint_text(name.startswith("sg13g2"), skipped) if name.endswith("dfrbp_1") else {}
    ports = inputs + tuple(port for port in checks if port not in inputs)
    pins = " ".join(f"pin ({port}) {{ direction : input; capacitance : 0.002; {' '.join(checks.get(port, []))} }}"
                    for port in ports)
    return (f"cell ({name}) {{ area : 5.4432; cell_leakage_power : 1.5; "
            f"pin ({output}) {{ direction : output; {timing} {power} }} {pins} }}")


def bare_text(name, statement="cell_leakage_power : 0;"):
    """A tie or fill cell, which has no timing arc, with its leakage statement."""
    return f"cell ({name}) {{ area : 1.8144; {statement} }}"


def any_text(name):
    return cell_text(name) if name.split("_", 1)[1] in SHAPES else bare_text(name)


@pytest.fixture
def build(tmp_path, monkeypatch):
    """Writes the four Liberty files, with a cell's text replaced or left out ("")."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    def write(changed=None):
        changed = changed or {}
        folders = ((tmp_path / "build" / "lib", OURS), (tmp_path / "pdk" / KIT_LIB, KIT))
        for folder, libraries in folders:
            folder.mkdir(parents=True, exist_ok=True)
            for library, cells in libraries.items():
                texts = [changed.get((library, cell), any_text(cell)) for cell in cells]
                (folder / f"{library}.lib").write_text(f"library ({library}) {{\n"
                                                       + "\n".join(texts) + "\n}\n")
        return str(tmp_path / "build")

    return write


# ---------------------------------------------------------------- failures
@pytest.mark.parametrize("library, cell", [("sg13g2_stdcell_slow_1p08V_125C", "sg13g2_nand2_1"),
                                           ("hv_cells_typ_3p30V_25C",         "hv_tielo")])
def test_missing_cell_fails(build, capsys, library, cell):
    folder = build({(library, cell): ""})
    assert main(["--build", folder]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert f"0 cell ({cell}) groups" in err


def test_missing_leakage_fails(build, capsys):
    folder = build({("sg13g2_stdcell_typ_1p20V_25C", "sg13g2_fill_2"):
                    bare_text("sg13g2_fill_2", "")})
    assert main(["--build", folder]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "cell (sg13g2_fill_2) has no cell_leakage_power" in err


def test_missing_table_fails(build, capsys):
    folder = build({("sg13g2_stdcell_typ_1p20V_25C", "sg13g2_inv_1"):
                    cell_text("sg13g2_inv_1", powers=("rise_power",))})
    assert main(["--build", folder]) == 1
    assert "0 fall_power groups" in capsys.readouterr().err


def test_point_past_index_fails(build, capsys):
    folder = build({("hv_cells_typ_3p30V_25C", "hv_nand2_1"):
                    cell_text("hv_nand2_1", loads=(0.005, 0.0099))})
    assert main(["--build", folder]) == 1
    assert "0.01 is outside the index 0.005 to 0.0099" in capsys.readouterr().err


@pytest.mark.parametrize("library, cell, changes, message", [
    ("hv_cells_slow_3p00V_125C", "hv_dfrbp_1", {"timings": ()},
     "no timing group of Q from CLK"),
    ("sg13g2_stdcell_typ_1p20V_25C", "sg13g2_xor2_1", {"energies": (SLOW, (None, 1.0, 0.1))},
     "one internal_power group with a when condition ('B')")])
def test_missing_group_fails(build, capsys, library, cell, changes, message):
    folder = build({(library, cell): cell_text(cell, **changes)})
    assert main(["--build", folder]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert message in err


# ---------------------------------------------------------------- figures
def test_delay_is_hand_lookup(build, capsys):
    folder = build()
    library = read_liberty(f"{folder}/lib/hv_cells_typ_3p30V_25C.lib")

    # a third of the way along both axes: (4 x 1 + 2 x 7 + 2 x 4 + 1 x 10) / 9
    assert cell_figures(library, "hv_inv_1", arc_of("hv_inv_1"))["rise_delay"] == pytest.approx(4.0)

    assert main(["--build", folder]) == 0
    out = capsys.readouterr().out
    assert "   * - delay, Y rising\n     - ns\n     - 4.000\n" in out
    assert "   * - input capacitance of D\n     - fF\n     - 2.00\n" in out

    # FO4 rows in the tables of the inverters, the NAND and NOR gates, the
    # Schmitt trigger and the buffer, at two corners; not the XOR gate's or
    # the flip-flop's
    assert out.count("FO4 delay") == 8


@pytest.mark.parametrize("order", [(FAST, SLOW), (SLOW, FAST)])
def test_slowest_kit_group_is_taken(build, tmp_path, order):
    states = order + ((None, 1.0, 0.1),)
    build({("sg13g2_stdcell_typ_1p20V_25C", "sg13g2_xor2_1"):
           cell_text("sg13g2_xor2_1", timings=states, energies=states)})
    library = read_liberty(tmp_path / "pdk" / KIT_LIB / "sg13g2_stdcell_typ_1p20V_25C.lib")
    figures = cell_figures(library, "sg13g2_xor2_1", arc_of("hv_xor2_1"))

    # B doubles every delay and slew and has three times the energy
    assert figures["rise_delay"] == pytest.approx(8.0)
    assert figures["fall_delay"] == pytest.approx(0.2)
    assert figures["rise_slew"] == pytest.approx(0.2)
    assert figures["energy"] == pytest.approx(300.0)


# ---------------------------------------------------------------- constraints
def test_constraint_is_hand_lookup(build):
    folder = build()
    ours = read_liberty(f"{folder}/lib/hv_cells_typ_3p30V_25C.lib")
    kit = read_liberty(f"{folder}/../pdk/{KIT_LIB}/sg13g2_stdcell_typ_1p20V_25C.lib")

    # 0.5 ns is 0.375 of the way along both axes:
    # 0.390625 x 0.1 + 0.234375 x (0.3 + 0.5) + 0.140625 x 0.9 = 0.353125
    assert constraint_figures(ours, "hv_dfrbp_1")["setup, D rising"] == pytest.approx(0.353125)
    assert constraint_figures(ours, "hv_dfrbp_1")["pulse width, CLK low"] == pytest.approx(0.3)

    # the kit's pulse width half way from 0 to 0.1 ns: 0.2 + 0.5 x 0.2
    assert constraint_figures(kit, "sg13g2_dfrbp_1")["pulse width, CLK high"] == pytest.approx(0.3)


def test_constraint_table_of_the_report(build, capsys):
    assert main(["--build", build()]) == 0
    out = capsys.readouterr().out
    assert ("   * - removal, RESET_B\n     - 0.353\n     - 0.353\n     - 0.353\n     - 0.353\n"
            in out)
    assert "     - sg13g2_dfrbp_1, slow_3p00V_125C\n" in out


@pytest.mark.parametrize("library, cell, pin, kind", [
    ("hv_cells_typ_3p30V_25C",         "hv_dfrbp_1",     "RESET_B", "removal_rising"),
    ("sg13g2_stdcell_slow_1p08V_125C", "sg13g2_dfrbp_1", "CLK",     "min_pulse_width")])
def test_missing_constraint_fails(build, capsys, library, cell, pin, kind):
    folder = build({(library, cell): cell_text(cell, skipped=((pin, kind),))})
    assert main(["--build", folder]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert f"0 {kind} groups of {pin}" in err


@pytest.mark.parametrize("args, complex_", [
    (["scalar"], {"values": ["0.3, 0.4"]}),
    (["mpw"],    {"index_1": ["0, 0.1"], "values": ["0.2"]}),
    (["mpw"],    {"index_1": ["0, 0.1"], "index_2": ["0, 0.1"], "values": ["0.2, 0.4"]})])
def test_garbled_pulse_width_fails(args, complex_):
    group = Group("rise_constraint", args, 1)
    group.complex.update(complex_)
    with pytest.raises(CompareError):
        pulse_width(group, "test")


def test_tie_leakage_is_hand_read(build, capsys):
    folder = build({("hv_cells_slow_3p00V_125C", "hv_tielo"):
                    bare_text("hv_tielo", "cell_leakage_power : -4.09956e-05;")})
    library = read_liberty(f"{folder}/lib/hv_cells_slow_3p00V_125C.lib")
    assert cell_figures(library, "hv_tielo", None) == {"area": 1.8144, "leakage": -4.09956e-05}

    # hv_tiehi and sg13g2_tiehi before it, slow table only
    assert main(["--build", folder]) == 0
    out = capsys.readouterr().out
    assert out.count("   * - leakage, cell_leakage_power\n     - pW\n     - 0\n     - 0\n"
                     "     - -0.0000410\n") == 1
    assert out.count(", no timing arc\n") == 2
