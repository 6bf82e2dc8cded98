"""Wire inductance from the kit's metal stack."""

import functools
import math
import re

from scipy.optimize import brentq

from . import kit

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
