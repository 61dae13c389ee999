# ----------------------------------------------------------------------------
# logic.py  Liberty boolean functions and the arcs they imply
# ----------------------------------------------------------------------------

import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CELLS = Path(__file__).resolve().parent / "cells.toml"
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^*+()']))")


class LogicError(Exception):
    pass


# ---------------------------------------------------------------- expressions
def tokens(text):
    position, found = 0, []
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read {text[position:]!r} in the function {text!r}")
        found.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
    return found


class Parser:
    """Recursive descent over | (or +), & (or *), ^ and ! in Liberty's order of binding."""

    def __init__(self, text):
        self.text  = text
        self.items = tokens(text)
        self.at    = 0

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else None

    def take(self, expected=None):
        item = self.peek()
        if item is None or (expected and item != expected):
            raise LogicError(f"the function {self.text!r} ends or breaks where {expected or 'a term'} was due")
        self.at += 1
        return item

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            raise LogicError(f"the function {self.text!r} has {self.peek()!r} left over")
        return tree

    def either(self):
        tree = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("and", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.negation()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.negation())
        return tree

    def negation(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.negation())
        item = self.take()
        if item == "(":
            tree = self.either()
            self.take(")")
        elif item in ("0", "1"):
            tree = ("const", int(item))
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", item):
            tree = ("pin", item)
        else:
            raise LogicError(f"the function {self.text!r} has {item!r} where a term was due")
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree


def parse(text):
    return Parser(text).parse()


def pins_of(tree):
    kind = tree[0]
    if kind == "pin":
        return {tree[1]}
    if kind == "const":
        return set()
    return set().union(*(pins_of(part) for part in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise LogicError(f"no level given for {tree[1]}")
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def when(levels):
    """Liberty condition of one state, as !A&B."""
    return "&".join(("" if level else "!") + pin for pin, level in levels.items())


# ---------------------------------------------------------------- cells
@dataclass(frozen=True)
class Flop:
    state:      str
    inverse:    str
    clocked_on: str
    next_state: str
    clear:      str

    @property
    def clear_pin(self):
        tree = parse(self.clear)
        if tree[0] != "not" or tree[1][0] != "pin":
            raise LogicError(f"clear {self.clear!r} is not an active-low pin")
        return tree[1][1]


@dataclass(frozen=True)
class Function:
    name:    str
    outputs: dict = field(default_factory=dict)
    inputs:  tuple = ()
    flop:    Flop = None
    filler:  bool = False

    @property
    def combinational(self):
        return self.flop is None and bool(self.inputs)


@dataclass(frozen=True)
class Arc:
    """One sensitised transition: pin moves, side holds, output follows."""
    output:   str
    pin:      str
    kind:     str
    side:     tuple
    positive: bool


def read_functions(path=CELLS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LogicError(f"{path}: {error}") from error
    functions = {}
    for name, entry in table.items():
        unknown = set(entry) - {"outputs", "ff", "filler"}
        if unknown:
            raise LogicError(f"{name}: unknown keys {sorted(unknown)}")
        flop = None
        if "ff" in entry:
            keys = set(entry["ff"])
            wanted = {"state", "inverse", "clocked_on", "next_state", "clear"}
            if keys != wanted:
                raise LogicError(f"{name}: ff keys {sorted(keys)} differ from {sorted(wanted)}")
            flop = Flop(**entry["ff"])
        outputs = dict(entry.get("outputs", {}))
        inputs = set()
        for text in outputs.values():
            inputs |= pins_of(parse(text))
        if flop:
            inputs -= {flop.state, flop.inverse}
            inputs |= {flop.clocked_on, flop.next_state, flop.clear_pin}
        functions[name] = Function(name, outputs, tuple(sorted(inputs)), flop, entry.get("filler", False))
    return functions


def function_of(name, functions):
    if name not in functions:
        raise LogicError(f"{name}: no function in {CELLS.name}")
    return functions[name]


# ---------------------------------------------------------------- arcs
def states(pins):
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


def combinational_arcs(function):
    """Every (output, pin, side state) where a change of pin changes the output."""
    arcs = []
    for output, text in function.outputs.items():
        tree = parse(text)
        for pin in function.inputs:
            others = [other for other in function.inputs if other != pin]
            for side in states(others):
                low  = evaluate(tree, {**side, pin: 0})
                high = evaluate(tree, {**side, pin: 1})
                if low != high:
                    arcs.append(Arc(output, pin, "combinational", tuple(side.items()), bool(high)))
    return arcs


def flop_arcs(function):
    """Clock-to-output arcs and the clear arcs of each side state of the clear."""
    flop, arcs = function.flop, []
    for output, text in function.outputs.items():
        true_sense = text == flop.state
        if text not in (flop.state, flop.inverse):
            raise LogicError(f"{function.name}: output {output} is neither {flop.state} nor {flop.inverse}")
        arcs.append(Arc(output, flop.clocked_on, "rising_edge", (), true_sense))
        others = [pin for pin in function.inputs if pin != flop.clear_pin]
        for side in states(others):
            arcs.append(Arc(output, flop.clear_pin, "clear" if true_sense else "preset",
                            tuple(side.items()), true_sense))
    return arcs


def arcs_of(function):
    if function.flop:
        return flop_arcs(function)
    if function.combinational:
        return combinational_arcs(function)
    return []
