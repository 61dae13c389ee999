# ----------------------------------------------------------------------------
# libread.py  Liberty reader and table look-up
# ----------------------------------------------------------------------------

import re
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

SPACE = re.compile(r"\s*")
TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


class ReadError(Exception):
    pass


@dataclass
class Group:
    kind:       str
    args:       list
    line:       int
    attributes: dict = field(default_factory=dict)
    complex:    dict = field(default_factory=dict)
    groups:     list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or (group.args and group.args[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise ReadError(f"line {self.line}: {self.kind} ({', '.join(self.args)}) has "
                            f"{len(found)} {label} groups, one expected")
        return found[0]

    def attribute(self, name):
        if name not in self.attributes:
            raise ReadError(f"line {self.line}: {self.kind} ({', '.join(self.args)}) has no {name}")
        return self.attributes[name]


# ---------------------------------------------------------------- tokens
def tokens(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = text.replace("\\\n", " \n")
    found, position, number = [], 0, 1
    while True:
        space = SPACE.match(text, position)
        number += space.group(0).count("\n")
        position = space.end()
        if position >= len(text):
            return found
        match = TOKEN.match(text, position)
        if not match:
            raise ReadError(f"line {number}: cannot read {text[position:].splitlines()[0]!r}")
        found.append((match.group(0), number))
        number += match.group(0).count("\n")
        position = match.end()


def unquote(word):
    return word[1:-1] if word.startswith('"') else word


class Reader:
    def __init__(self, text):
        self.items = tokens(text)
        self.at = 0

    def peek(self, ahead=0):
        spot = self.at + ahead
        return self.items[spot] if spot < len(self.items) else (None, self.items[-1][1] if self.items else 0)

    def take(self, expected=None):
        word, line = self.peek()
        if word is None:
            raise ReadError(f"line {line}: the file ends inside a group")
        if expected is not None and word != expected:
            raise ReadError(f"line {line}: {expected!r} expected, found {word!r}")
        self.at += 1
        return word, line

    def arguments(self):
        self.take("(")
        args = []
        while self.peek()[0] != ")":
            word, line = self.take()
            if word in "{};:":
                raise ReadError(f"line {line}: {word!r} inside an argument list")
            if word != ",":
                args.append(unquote(word))
        self.take(")")
        return args

    def group_body(self, group):
        self.take("{")
        while self.peek()[0] != "}":
            name, line = self.take()
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.]*", name):
                raise ReadError(f"line {line}: {name!r} where a name was due")
            follow = self.peek()[0]
            if follow == ":":
                self.take(":")
                value, _ = self.take()
                if value in "{}();:,":
                    raise ReadError(f"line {line}: {name} has no value")
                self.take(";")
                group.attributes[name] = unquote(value)
            elif follow == "(":
                args = self.arguments()
                if self.peek()[0] == "{":
                    child = Group(name, args, line)
                    self.group_body(child)
                    group.groups.append(child)
                else:
                    self.take(";")
                    group.complex[name] = args
            else:
                raise ReadError(f"line {line}: {name} is followed by {follow!r}")
        self.take("}")

    def library(self):
        name, line = self.take()
        if name != "library":
            raise ReadError(f"line {line}: the file does not start with a library group")
        top = Group("library", self.arguments(), line)
        self.group_body(top)
        if self.peek()[0] is not None:
            raise ReadError(f"line {self.peek()[1]}: text after the library group")
        return top


def read_liberty(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReadError(f"{path}: {error}") from error
    try:
        return Reader(text).library()
    except ReadError as error:
        raise ReadError(f"{path}: {error}") from error


# ---------------------------------------------------------------- tables
def numbers(text, where):
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError as error:
        raise ReadError(f"{where}: {error}") from error


def table(group, library=None):
    """(index_1, index_2, rows) of a 7 x 7 table group, indices from its template if absent."""
    where = f"line {group.line}: {group.kind}"
    template = None
    if library is not None and group.args and group.args[0] != "scalar":
        found = library.find("lu_table_template", group.args[0]) or \
            library.find("power_lut_template", group.args[0])
        template = found[0] if found else None
    axes = []
    for name in ("index_1", "index_2"):
        source = group.complex.get(name) or (template.complex.get(name) if template else None)
        if source is None:
            raise ReadError(f"{where} has no {name}")
        axes.append(numbers(" ".join(source), where))
    if "values" not in group.complex:
        raise ReadError(f"{where} has no values")
    rows = [numbers(row, where) for row in group.complex["values"]]
    if len(rows) != len(axes[0]) or any(len(row) != len(axes[1]) for row in rows):
        raise ReadError(f"{where}: values are not {len(axes[0])} x {len(axes[1])}")
    return axes[0], axes[1], rows


def scalar(group, where):
    """The one value of a scalar table group."""
    found = numbers(" ".join(group.complex.get("values", [])), where)
    if len(found) != 1:
        raise ReadError(f"{where}: a scalar holds {len(found)} values")
    return found[0]


def bracket(axis, value, where):
    if not axis[0] <= value <= axis[-1]:
        raise ReadError(f"{where}: {value:g} is outside the index {axis[0]:g} to {axis[-1]:g}")
    k = min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return k, (value - axis[k]) / (axis[k + 1] - axis[k])


def lookup(found, slew, load, where="table"):
    """Bilinear interpolation inside the table; a point outside it fails."""
    first, second, rows = found
    i, u = bracket(first, slew, f"{where} index_1")
    j, v = bracket(second, load, f"{where} index_2")
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])
