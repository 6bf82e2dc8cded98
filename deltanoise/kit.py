"""Kit paths, corners and the kit's Liberty."""

import functools
import hashlib
import inspect
import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .files import write_atomically

LIBRARY = "sky130_fd_sc_hd"

CELLS = [
    "sky130_fd_sc_hd__inv_2",
    "sky130_fd_sc_hd__nand3_2",
    "sky130_fd_sc_hd__a21oi_1",
    "sky130_fd_sc_hd__mux2_1",
    "sky130_fd_sc_hd__ebufn_2",
    "sky130_fd_sc_hd__buf_8",
]

SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    liberty: str


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25.0, "sky130_fd_sc_hd__tt_025C_1v80.lib"),
    "ss": Corner("ss", "ss", 1.60, -40.0, "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
    "ff": Corner("ff", "ff", 1.95, -40.0, "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
}


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}")
    return CORNERS[name]


PROCESSES = ("tt", "ss", "ff")


def process(name):
    """A process section of the kit's combined models."""
    if name not in PROCESSES:
        raise KitError(f"unknown process {name!r}; known: {', '.join(PROCESSES)}")
    return name


def kit_corner_of(process_name, vdd, temp):
    """The kit corner with this process, supply and temperature, or None."""
    for found in CORNERS.values():
        if found.process == process_name and abs(found.vdd - vdd) < 1e-9 and abs(found.temp - temp) < 1e-9:
            return found
    return None


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


def library_dir():
    return pdk_root() / "libs.ref" / LIBRARY


def model_library():
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def schematic_netlist():
    return library_dir() / "spice" / f"{LIBRARY}.spice"


def layout_dir():
    return library_dir() / "mag"


def liberty_path(corner_name):
    return library_dir() / "lib" / corner(corner_name).liberty


def known_cells():
    """Every cell of the kit's schematic netlist."""
    return set(_subcircuits())


def check_cell(name):
    if name not in known_cells():
        raise KitError(f"unknown cell {name!r}: not in {LIBRARY}")
    return name


def ports(cell):
    """The kit subcircuit's port order."""
    check_cell(cell)
    return _subcircuits()[cell]


@functools.cache
def _subcircuits():
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)", schematic_netlist().read_text(), re.M | re.I):
        found[match[1]] = match[2].split()
    return found


# Liberty reading

@dataclass
class Group:
    kind: str
    args: list
    attributes: dict
    groups: list

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or (group.args and group.args[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise KitError(f"{self.kind} {self.args}: expected one {kind} {name or ''}, found {len(found)}")
        return found[0]


_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def parse_liberty(text):
    """A Liberty file as nested groups. Complex attributes keep every argument."""
    tokens = []
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise KitError(f"Liberty: cannot read near {text[position:position + 40]!r}")
            break
        position = match.end()
        if match[1] or match[4]:
            continue
        tokens.append(match[2][1:-1] if match[2] else match[3] or match[5])
    root = Group("", [], {}, [])
    stack = [root]
    index = 0
    while index < len(tokens):
        word = tokens[index]
        if word == "}":
            stack.pop()
            if not stack:
                raise KitError("Liberty: unbalanced braces")
            index += 1
            continue
        following = tokens[index + 1] if index + 1 < len(tokens) else None
        if following == ":":
            value = tokens[index + 2]
            stack[-1].attributes[word] = value
            index += 3
            if index < len(tokens) and tokens[index] == ";":
                index += 1
            continue
        if following == "(":
            end = tokens.index(")", index)
            args = [token for token in tokens[index + 2:end] if token != ","]
            after = tokens[end + 1] if end + 1 < len(tokens) else None
            if after == "{":
                group = Group(word, args, {}, [])
                stack[-1].groups.append(group)
                stack.append(group)
                index = end + 2
            else:
                stack[-1].attributes.setdefault(word, args)
                index = end + 1 + (after == ";")
            continue
        raise KitError(f"Liberty: unexpected {word!r}")
    if len(stack) != 1:
        raise KitError("Liberty: unbalanced braces")
    if len(root.groups) != 1:
        raise KitError("Liberty: expected one library group")
    return root.groups[0]


# Liberty parses kept by the file's hash

def liberty_store():
    return Path(os.environ.get("DELTANOISE_LIBERTY", "build/liberty"))


def _as_list(group):
    return [group.kind, group.args, group.attributes, [_as_list(child) for child in group.groups]]


def _as_group(item):
    kind, args, attributes, groups = item
    return Group(kind, args, attributes, [_as_group(child) for child in groups])


@functools.cache
def _parser_digest():
    source = "".join(inspect.getsource(code) for code in (Group, parse_liberty, _as_list, _as_group)) + _TOKEN.pattern
    return hashlib.sha256(source.encode()).hexdigest()[:12]


@functools.cache
def _content_hash(path, stamp):
    """SHA-256 of a file, taken once a process; a stamp alone is not trusted, because the kit's files all
    carry one modification time."""
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


class StoredLiberty:
    """A Liberty file's parse as kept under the store: its library attributes and an index of its cells,
    each of which is read back on demand."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise KitError(f"the Liberty file {path} is missing")
        self.source = path
        status = path.stat()
        self.digest = _content_hash(str(path.resolve()), (status.st_mtime_ns, status.st_size))

        # Resolve the store now, because a command may change its working folder before it reads a cell
        self.path = liberty_store().resolve() / f"{self.digest}-{_parser_digest()}.json"
        if not self.path.is_file():
            self._store(path.read_bytes())
        try:
            with self.path.open("rb") as stream:
                head = json.loads(stream.readline())
                self.body = stream.tell()
            self.library = _as_group(head["library"])
            self.cells = {name: [tuple(span) for span in spans] for name, spans in head["cells"].items()}
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise KitError(f"the stored parse {self.path} of {path} is garbled ({error}); remove it to parse again")

    def _store(self, data):
        """Parse the file once, and write its library group without cells on the first line and each cell
        after it, as JSON."""
        library = parse_liberty(data.decode("latin-1"))
        spans, chunks, offset = {}, [], 0
        for group in library.groups:
            if group.kind == "cell" and group.args:
                chunk = json.dumps(_as_list(group), separators=(",", ":")) + "\n"
                spans.setdefault(group.args[0], []).append([offset, len(chunk)])
                chunks.append(chunk)
                offset += len(chunk)
        head = _as_list(Group(library.kind, library.args, library.attributes,
                              [group for group in library.groups if group.kind != "cell"]))
        write_atomically(self.path, json.dumps({"library": head, "cells": spans}, separators=(",", ":")) + "\n" + "".join(chunks))

    def cell(self, name):
        spans = self.cells.get(name, [])
        if len(spans) != 1:
            raise KitError(f"{self.source}: expected one cell {name}, found {len(spans)}")
        start, length = spans[0]
        try:
            with self.path.open("rb") as stream:
                stream.seek(self.body + start)
                group = _as_group(json.loads(stream.read(length)))
        except (OSError, ValueError, TypeError) as error:
            raise KitError(f"the stored parse {self.path} of {self.source} is garbled ({error}); remove it to parse again")
        if group.kind != "cell" or group.args[:1] != [name]:
            raise KitError(f"the stored parse {self.path} of {self.source} gives {group.kind} {group.args} for cell {name}; "
                           f"remove it to parse again")
        return group


@functools.cache
def _stored(corner_name):
    return StoredLiberty(liberty_path(corner_name))


def liberty_digest(corner_name):
    """SHA-256 of a kit corner's Liberty file."""
    return _stored(corner_name).digest


@functools.cache
def liberty_cell(corner_name, cell):
    return _stored(corner_name).cell(check_cell(cell))


def numbers(text):
    return [float(value) for value in str(text).replace("\\", " ").replace(",", " ").split()]


def table(group):
    """index_1, index_2 and values of a two-dimensional Liberty table, in the file's units."""
    first = numbers(group.attributes["index_1"][0])
    second = numbers(group.attributes["index_2"][0])
    rows = [numbers(row) for row in group.attributes["values"]]
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise KitError(f"table {group.kind}: its values do not match its indices")
    return first, second, rows


def function(corner_name, cell, pin):
    group = liberty_cell(corner_name, cell).one("pin", pin)
    if "function" not in group.attributes:
        raise KitError(f"{cell} pin {pin} has no function")
    return group.attributes["function"]


def max_capacitance_pf(corner_name, cell, pin):
    group = liberty_cell(corner_name, cell).one("pin", pin)
    if "max_capacitance" not in group.attributes:
        raise KitError(f"{cell} pin {pin} has no max_capacitance")
    return float(group.attributes["max_capacitance"])


def evaluate(expression, values):
    """A Liberty function for one input vector: ! and ' invert, & * and space are and, | + are or, ^ is xor."""
    text = expression.replace("'", " '")
    tokens = re.findall(r"[A-Za-z_]\w*|[!&|^*+()']|[01]", text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        word = take()
        if word == "!":
            return not primary()
        if word == "(":
            value = disjunction()
            if take() != ")":
                raise KitError(f"function {expression!r}: unbalanced parenthesis")
        elif word in ("0", "1"):
            value = word == "1"
        elif word and re.match(r"[A-Za-z_]", word):
            if word not in values:
                raise KitError(f"function {expression!r}: no value for {word}")
            value = bool(values[word])
        else:
            raise KitError(f"function {expression!r}: unexpected {word!r}")
        while peek() == "'":
            take()
            value = not value
        return value

    def xor():
        value = primary()
        while peek() == "^":
            take()
            value = value != primary()
        return value

    def conjunction():
        value = xor()
        while peek() in ("&", "*", "!", "(") or (peek() and re.match(r"[A-Za-z_01]", peek())):
            if peek() in ("&", "*"):
                take()
            value = xor() and value
        return value

    def disjunction():
        value = conjunction()
        while peek() in ("|", "+"):
            take()
            value = conjunction() or value
        return value

    result = disjunction()
    if position != len(tokens):
        raise KitError(f"function {expression!r}: cannot read past {peek()!r}")
    return result
