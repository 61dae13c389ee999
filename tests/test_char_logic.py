# ----------------------------------------------------------------------------
# test_char_logic.py  Liberty functions, their arcs and cells.toml
# ----------------------------------------------------------------------------

import itertools

import pytest

from char.liberty import sense_of
from char.logic import LogicError, arcs_of, evaluate, parse, read_functions
from conftest import CASES

FOLDER = CASES / "char"


def truth(text, pins):
    tree = parse(text)
    return [evaluate(tree, dict(zip(pins, levels)))
            for levels in itertools.product((0, 1), repeat=len(pins))]


def table_of(rule, pins):
    return [int(bool(rule(*levels))) for levels in itertools.product((0, 1), repeat=len(pins))]


@pytest.fixture(scope="module")
def functions():
    return read_functions()


# ---------------------------------------------------------------- parser
@pytest.mark.parametrize("text, rule", [
    ("!A",       lambda a, b, c: not a),
    ("A'",       lambda a, b, c: not a),
    ("A&B",      lambda a, b, c: a and b),
    ("A*B",      lambda a, b, c: a and b),
    ("A|B",      lambda a, b, c: a or b),
    ("A+B",      lambda a, b, c: a or b),
    ("A^B",      lambda a, b, c: a != b),
    ("!(A&B)",   lambda a, b, c: not (a and b)),
    ("(A+B)'",   lambda a, b, c: not (a or b)),
    ("A|B&C",    lambda a, b, c: a or (b and c)),
    ("!A&B",     lambda a, b, c: (not a) and b),
    ("A&(B|C)",  lambda a, b, c: a and (b or c)),
    ("A&1|0&C",  lambda a, b, c: a),
])
def test_operators(text, rule):
    assert truth(text, "ABC") == table_of(rule, "ABC")


def test_constants():
    assert parse("1") == ("const", 1)
    assert parse("0") == ("const", 0)
    assert truth("!0", "") == [1]


def test_xor_binds_tighter_than_and():
    # A&(B^C) is 0 at A=0 B=0 C=1, where (A&B)^C is 1
    assert truth("A&B^C", "ABC") == table_of(lambda a, b, c: a and (b != c), "ABC")


@pytest.mark.parametrize("text", ["", "A&", "&A", "(A", "A)", "A#B", "!(A&)", "A''(", "2"])
def test_garbled_function(text):
    with pytest.raises(LogicError):
        parse(text)


# ---------------------------------------------------------------- gate arcs
def test_nand2_arcs(functions):
    found = {(arc.output, arc.pin, arc.side, arc.positive) for arc in arcs_of(functions["hv_nand2_1"])}
    assert found == {("Y", "A", (("B", 1),), False), ("Y", "B", (("A", 1),), False)}
    assert sense_of([arc.positive for arc in arcs_of(functions["hv_nand2_1"])]) == "negative_unate"


def test_xor2_arcs(functions):
    arcs = arcs_of(functions["hv_xor2_1"])
    found = {(arc.pin, arc.side, arc.positive) for arc in arcs}
    assert found == {("A", (("B", 0),), True), ("A", (("B", 1),), False),
                     ("B", (("A", 0),), True), ("B", (("A", 1),), False)}
    assert {arc.kind for arc in arcs} == {"combinational"}
    assert sense_of([arc.positive for arc in arcs if arc.pin == "A"]) == "non_unate"


def test_ties_and_fillers_have_no_arcs(functions):
    for name in ("hv_tiehi", "hv_tielo", "hv_tap", "hv_fill_1"):
        assert arcs_of(functions[name]) == []


# ---------------------------------------------------------------- flop arcs
def test_dfrbp_arcs(functions):
    function = functions["hv_dfrbp_1"]
    assert function.inputs == ("CLK", "D", "RESET_B")
    arcs = arcs_of(function)
    sides = {(("CLK", clock), ("D", data)) for clock, data in itertools.product((0, 1), repeat=2)}
    by_kind = {}
    for arc in arcs:
        by_kind.setdefault((arc.output, arc.pin, arc.kind, arc.positive), []).append(arc.side)
    assert set(by_kind) == {("Q", "CLK", "rising_edge", True), ("Q", "RESET_B", "clear", True),
                            ("Q_N", "CLK", "rising_edge", False), ("Q_N", "RESET_B", "preset", False)}
    assert by_kind[("Q", "CLK", "rising_edge", True)] == [()]
    assert by_kind[("Q_N", "CLK", "rising_edge", False)] == [()]
    for key in (("Q", "RESET_B", "clear", True), ("Q_N", "RESET_B", "preset", False)):
        assert len(by_kind[key]) == 4
        assert set(by_kind[key]) == sides


# ---------------------------------------------------------------- cells.toml
def test_missing_cells_file():
    with pytest.raises(LogicError):
        read_functions(FOLDER / "absent.toml")


@pytest.mark.parametrize("name", ["garbled.toml", "unknown_key.toml", "garbled_function.toml"])
def test_bad_cells_file(name):
    with pytest.raises(LogicError):
        read_functions(FOLDER / name)


def test_unknown_ff_key():
    with pytest.raises(LogicError, match="hv_dfrbp_1"):
        read_functions(FOLDER / "unknown_ff_key.toml")
