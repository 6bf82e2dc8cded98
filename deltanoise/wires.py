"""Wire resistance, capacitance and inductance per micron from the kit."""

import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.optimize import brentq

from . import kit, tables

# Magic's names for the kit's routing layers
MAGIC_LAYERS = {"li1": "allli", "met1": "allm1", "met2": "allm2", "met3": "allm3", "met4": "allm4", "met5": "allm5"}

MU0_OVER_2PI = 2e-7


class WireError(Exception):
    pass


def technology_file():
    return kit.pdk_root() / "libs.tech" / "magic" / "sky130A.tech"


@functools.cache
def _heights(text):
    found = {}
    for match in re.finditer(r"^[ \t]*height[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]*$", text, re.M):
        try:
            levels = (float(match[2]), float(match[3]))
        except ValueError as error:
            raise WireError(f"garbled height line {match[0].strip()!r}") from error
        for name in match[1].split(","):
            found[name] = levels
    return found


def thickness_um(layer, text=None):
    """Metal thickness of a kit layer from the height lines of Magic's technology file."""
    if layer not in MAGIC_LAYERS:
        raise WireError(f"unknown layer {layer!r}; known: {', '.join(MAGIC_LAYERS)}")
    if text is None:
        path = technology_file()
        if not path.is_file():
            raise WireError(f"Magic technology file {path} is missing")
        text = path.read_text(errors="replace")
    heights = _heights(text)
    if MAGIC_LAYERS[layer] not in heights:
        raise WireError(f"the technology file gives no height for {MAGIC_LAYERS[layer]}")
    thickness = heights[MAGIC_LAYERS[layer]][1]
    if not (math.isfinite(thickness) and thickness > 0):
        raise WireError(f"{layer} has a thickness of {thickness:g} um")
    return thickness


def self_inductance(length_um, width_um, thickness_um):
    """Partial self inductance in henry of a straight bar of rectangular section."""
    if not all(math.isfinite(size) and size > 0 for size in (length_um, width_um, thickness_um)):
        raise WireError("a bar needs a positive length, width and thickness")
    section = width_um + thickness_um
    return MU0_OVER_2PI * length_um * 1e-6 * (math.log(2 * length_um / section) + 0.5 + 0.2235 * section / length_um)


def mutual_inductance(length_um, distance_um):
    """Partial mutual inductance in henry of two parallel filaments of equal length."""
    if not all(math.isfinite(size) and size > 0 for size in (length_um, distance_um)):
        raise WireError("parallel filaments need a positive length and distance")
    ratio = length_um / distance_um
    return MU0_OVER_2PI * length_um * 1e-6 * (math.asinh(ratio) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def length_for_inductance(henries, width_um, thickness_um):
    """Length in um of a bar whose partial self inductance is henries."""
    low, high = 10 * (width_um + thickness_um), 1e7
    if not self_inductance(low, width_um, thickness_um) < henries < self_inductance(high, width_um, thickness_um):
        raise WireError(f"no bar of this section between {low:g} um and {high:g} um has {henries:g} H")
    return brentq(lambda length: self_inductance(length, width_um, thickness_um) - henries, low, high, xtol=1e-6)


# RC tables of the kit's OpenRCX rule files

RC_CORNERS = ("min", "nom", "max")

# The rule files count their metals from li1, so their "Metal 2" is met1
RULE_METALS = {"li1": 1, "met1": 2, "met2": 3, "met3": 4, "met4": 5, "met5": 6}

# Every wire of a net lies over the substrate, with no metal above or below it
CONTEXT = 0

# The rule files give capacitance in pF/um and resistance in kOhm/um
PF = 1e-12
KOHM = 1e3


@dataclass(frozen=True)
class RuleTable:
    """One layer's rows over the substrate: per side of a wire, the coupling and ground capacitance in F/um
    against the spacing to the neighbour on that side; and the wire's resistance in ohm/um."""

    layer: str
    corner: str
    width_um: float
    spacings_um: tuple
    coupling_f: tuple
    ground_f: tuple
    ohm: float


def rule_file(corner):
    if corner not in RC_CORNERS:
        raise WireError(f"unknown RC corner {corner!r}; known: {', '.join(RC_CORNERS)}")
    return kit.pdk_root() / "libs.tech" / "openlane" / f"rules.openrcx.sky130A.{corner}.calibre"


def _numbers(line, count, name):
    fields = line.split()
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise WireError(f"{name}: garbled row {line.strip()!r}") from error
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise WireError(f"{name}: expected {count} numbers in row {line.strip()!r}")
    return values


def _block(lines, heading, name):
    """Width and rows of the DIST block under one heading line."""
    try:
        start = next(index for index, line in enumerate(lines) if line.split() == heading.split())
    except StopIteration:
        raise WireError(f"{name}: no block {heading!r}") from None
    match = re.fullmatch(r"\s*DIST count (\d+) width (\S+)\s*", lines[start + 1] if start + 1 < len(lines) else "")
    if not match:
        raise WireError(f"{name}: no DIST line under {heading!r}")
    count = int(match[1])
    rows = lines[start + 2:start + 2 + count]
    if len(rows) != count or start + 2 + count >= len(lines) or lines[start + 2 + count].strip() != "END DIST":
        raise WireError(f"{name}: the block {heading!r} does not hold its {count} rows")
    return float(match[2]), rows


def parse_rules(text, layer, corner, name="rule file"):
    """The table of one kit layer from the text of a rule file."""
    if layer not in RULE_METALS:
        raise WireError(f"unknown layer {layer!r}; known: {', '.join(RULE_METALS)}")
    metal = RULE_METALS[layer]
    lines = text.split("\n")
    width, rows = _block(lines, f"Metal {metal} OVER {CONTEXT}", name)
    values = [_numbers(row, 4, name) for row in rows]
    spacings = [row[0] for row in values]
    if len(spacings) < 2 or any(b <= a for a, b in zip(spacings, spacings[1:])) or spacings[0] <= 0:
        raise WireError(f"{name}: the spacings of {layer} do not rise from a positive value")

    # The wire's resistance: one row per pair of neighbours, all equal over the substrate
    res_width, res_rows = _block(lines, f"Metal {metal} RESOVER {CONTEXT}", name)
    resistances = {_numbers(row, 4, name)[3] for row in res_rows}
    if res_width != width or len(resistances) != 1:
        raise WireError(f"{name}: the resistance rows of {layer} are not one value at width {width:g}")
    ohm = resistances.pop() * KOHM
    if not ohm > 0 or any(row[1] < 0 or row[2] <= 0 for row in values):
        raise WireError(f"{name}: {layer} has a resistance or capacitance that is not positive")
    return RuleTable(layer, corner, width, tuple(spacings), tuple(row[1] * PF for row in values),
                     tuple(row[2] * PF for row in values), ohm)


@functools.cache
def _rule_table_at(path, stamp, layer, corner):
    return parse_rules(Path(path).read_text(errors="replace"), layer, corner, Path(path).name)


def rule_table(layer, corner="nom"):
    """The kit's table of one layer at one RC corner, read again when the rule file changes."""
    path = rule_file(corner)
    if not path.is_file():
        raise WireError(f"the kit's rule file {path} is missing")
    status = path.stat()
    return _rule_table_at(str(path), (status.st_mtime_ns, status.st_size), layer, corner)


@dataclass(frozen=True)
class LineRC:
    """Resistance in ohm/um, ground capacitance in F/um, and coupling capacitance in F/um to each side."""

    ohm: float
    ground_f: float
    coupling_f: tuple


def line_rc(table, width_um, spacings_um):
    """Values per micron of a wire of the table's width with a neighbour at each of two spacings; None is a
    side with no neighbour, which takes the table's last row. Linear in spacing, never outside the table."""
    return _line_rc(table, width_um, tuple(spacings_um))


@functools.lru_cache(maxsize=4096)
def _line_rc(table, width_um, spacings_um):
    if not math.isclose(width_um, table.width_um, rel_tol=0, abs_tol=1e-9):
        raise WireError(f"{table.layer} is tabled at width {table.width_um:g} um only, not {width_um:g} um")
    if len(spacings_um) != 2:
        raise WireError("a wire has two sides")
    ground, coupling = 0.0, []
    for spacing in spacings_um:
        if spacing is None:
            spacing = table.spacings_um[-1]
        if not (math.isfinite(spacing) and table.spacings_um[0] <= spacing <= table.spacings_um[-1]):
            raise WireError(f"{table.layer} spacing {spacing:g} um lies outside the table "
                            f"({table.spacings_um[0]:g} um to {table.spacings_um[-1]:g} um)")
        ground += _interpolate(table.spacings_um, table.ground_f, spacing)
        coupling.append(_interpolate(table.spacings_um, table.coupling_f, spacing))
    return LineRC(table.ohm, ground, tuple(coupling))


def _interpolate(index, values, spacing):
    try:
        return tables.multilinear((list(index),), list(values), (spacing,))
    except tables.TableError as error:
        raise WireError(str(error)) from error


# Inductance matrices

def check_positive_definite(matrix, names, title="net"):
    """Refuse an inductance matrix that a Cholesky factorisation cannot take, naming its weakest branch."""
    matrix = numpy.asarray(matrix, float)
    if matrix.shape != (len(names), len(names)) or not numpy.all(numpy.isfinite(matrix)):
        raise WireError(f"{title}: the inductance matrix is not a finite square of its {len(names)} branches")
    if not numpy.allclose(matrix, matrix.T, rtol=1e-12, atol=0):
        raise WireError(f"{title}: the inductance matrix is not symmetric")
    try:
        numpy.linalg.cholesky(matrix)
    except numpy.linalg.LinAlgError:
        scale = numpy.sqrt(numpy.abs(numpy.diag(matrix)))
        values, vectors = numpy.linalg.eigh(matrix / numpy.outer(scale, scale))
        weakest = names[int(numpy.argmax(numpy.abs(vectors[:, 0])))]
        raise WireError(f"{title}: the inductance matrix is not positive definite (least eigenvalue {values[0]:.3g} "
                        f"of its coupling coefficients, mostly in {weakest}); is a mutual inductance left out?") from None
