# ----------------------------------------------------------------------------
# test_char_compare.py  kit comparison on small Liberty files
# ----------------------------------------------------------------------------

import pytest

from char.compare import ARCS, KIT_LIB, cell_figures, main
from char.libread import read_liberty

CELLS = ("inv_1", "nand2_1", "buf_2", "xor2_1", "dfrbp_1", "tiehi", "tielo", "fill_1", "fill_2", "fill_4")
OURS  = {library: tuple(f"hv_{cell}" for cell in CELLS)
         for library in ("hv_cells_typ_3p30V_25C", "hv_cells_slow_3p00V_125C")}
KIT   = {library: tuple(f"sg13g2_{cell}" for cell in CELLS)
         for library in ("sg13g2_stdcell_typ_1p20V_25C", "sg13g2_stdcell_slow_1p08V_125C")}

SHAPES = {"inv_1":   ("Y", "A",   ("A",),       "combinational"),
          "nand2_1": ("Y", "A",   ("A", "B"),   "combinational"),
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


def condition(when):
    return f'when : "{when}"; ' if when else ""


def cell_text(name, loads=LOADS, powers=POWER, timings=None, energies=None):
    """A cell of the shape of its name; (when, delay scale, energy) per group."""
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
    pins = " ".join(f"pin ({port}) {{ direction : input; capacitance : 0.002; }}" for port in inputs)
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

    # FO4 rows in the inverter and NAND tables and the buffer tables only
    assert out.count("FO4 delay") == 4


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
