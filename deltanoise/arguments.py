"""Command line checks."""

import argparse
import difflib
import math
import re
from dataclasses import dataclass

from . import kit

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?(ohm|[shfv])?\s*$", re.I)

ZERO_CELSIUS_K = 273.15

# Cells that a refused name could mean, at most
NEAR_NAMES = 8


class OptionError(ValueError):
    pass


def spice_number(text):
    """A number as SPICE writes it, with an optional scale suffix (150f, 100n, 2meg), or None."""
    match = NUMBER.match(str(text))
    if not match:
        return None
    value = float(match[1]) * (SCALES[match[2].lower()] if match[2] else 1.0)
    return value if math.isfinite(value) else None


# ngspice options

@dataclass(frozen=True)
class Option:
    kind: str
    least: float | None = None
    greatest: float | None = None
    above: bool = False
    choices: tuple = ()
    meaning: str = ""


def _positive(meaning):
    return Option("real", 0.0, above=True, meaning=meaning)


def _count(least, meaning):
    return Option("integer", least, meaning=meaning)


def _flag(meaning):
    return Option("flag", meaning=meaning)


# The .options that a deck of the bench may take, with the types and bounds of the ngspice manual's
# chapter on simulator variables, where "x" is a positive number unless the entry allows zero
OPTIONS = {
    "reltol": _positive("relative error tolerance"),
    "abstol": _positive("absolute current tolerance in A"),
    "vntol": _positive("absolute voltage tolerance in V"),
    "chgtol": _positive("charge tolerance in C"),
    "trtol": _positive("truncation error overestimation factor"),
    "pivtol": _positive("least pivot"),
    "pivrel": Option("real", 0.0, 1.0, above=True, meaning="least pivot ratio in its column"),
    "gmin": Option("real", 0.0, meaning="least conductance of a junction in S"),
    "gshunt": Option("real", 0.0, meaning="conductance from every node to ground in S"),
    "xmu": Option("real", 0.0, 0.5, meaning="trapezoidal damping coefficient"),
    "method": Option("choice", choices=("trap", "gear"), meaning="integration method"),
    "maxord": Option("integer", 1, 6, meaning="largest order of the integration method"),
    "itl1": _count(1, "DC iteration limit"),
    "itl2": _count(1, "DC transfer curve iteration limit"),
    "itl3": _count(1, "lower transient iteration limit"),
    "itl4": _count(1, "transient time-point iteration limit"),
    "itl5": _count(0, "transient total iteration limit, 0 for none"),
    "itl6": _count(0, "source steps, 0 to skip source stepping"),
    "srcsteps": _count(0, "source steps, 0 to skip source stepping"),
    "gminsteps": _count(0, "gmin steps, 0 to skip gmin stepping"),
    "temp": Option("real", -ZERO_CELSIUS_K, above=True, meaning="circuit temperature in C"),
    "tnom": Option("real", -ZERO_CELSIUS_K, above=True, meaning="nominal temperature of the models in C"),
    "seed": _count(1, "seed of the random number generator"),
    "noopiter": _flag("go straight to gmin stepping"),
    "keepopinfo": _flag("keep the operating point of each small-signal analysis"),
    "noopac": _flag("no operating point before an AC run of a linear circuit"),
    "klu": _flag("KLU as the linear solver"),
    "sparse": _flag("Sparse 1.3 as the linear solver"),
}

# A flag is written to the deck as NAME=1, which ngspice reads as the bare flag
FLAG_VALUES = ("0", "1")


def option_value(name, value):
    """The value of one ngspice option as the deck writes it, refused with the option named."""
    key = str(name).strip().lower()
    if key not in OPTIONS:
        raise OptionError(f"option {name}: not an ngspice option that the bench takes; known: {', '.join(sorted(OPTIONS))}")
    option = OPTIONS[key]
    text = "1" if value is None else str(value).strip()

    # Check flags and choices as words
    if option.kind == "flag":
        if text not in FLAG_VALUES:
            raise OptionError(f"option {key}={text}: {key} is a flag, given bare or as {key}=1 or {key}=0")
        return key, text
    if option.kind == "choice":
        if text.lower() not in option.choices:
            raise OptionError(f"option {key}={text}: the {option.meaning} is one of {', '.join(option.choices)}")
        return key, text.lower()
    if value is None:
        raise OptionError(f"option {key}: needs a value ({option.meaning})")

    # Check numbers against their type and bounds
    number = spice_number(text)
    if number is None:
        raise OptionError(f"option {key}={text}: the {option.meaning} must be a number (SPICE suffixes allowed)")
    if option.kind == "integer" and number != round(number):
        raise OptionError(f"option {key}={text}: the {option.meaning} must be a whole number")
    low, high = option.least, option.greatest
    if low is not None and (number <= low if option.above else number < low):
        raise OptionError(f"option {key}={text}: the {option.meaning} must be {'above' if option.above else 'at least'} {low:g}")
    if high is not None and number > high:
        raise OptionError(f"option {key}={text}: the {option.meaning} must be at most {high:g}")
    return key, text


def checked_options(options):
    """A mapping of ngspice options with each name and value checked, names in lower case."""
    found = {}
    for name, value in (options or {}).items():
        key, text = option_value(name, value)
        if key in found:
            raise OptionError(f"option {key} is given twice")
        found[key] = text
    return found


def parse_options(texts):
    """NAME=VALUE texts of --option, or a bare NAME for a flag, as a checked mapping."""
    found = {}
    for text in texts:
        name, equals, value = str(text).partition("=")
        if not name.strip() or (equals and not value.strip()):
            raise OptionError(f"option {text!r} is not NAME=VALUE")
        key, value = option_value(name, value if equals else None)
        if key in found:
            raise OptionError(f"option {key} is given twice")
        found[key] = value
    return found


# Counts

def at_least(least):
    """An argparse type: a whole number of at least least."""
    def count(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
        if value < least:
            raise argparse.ArgumentTypeError(f"must be at least {least}, not {value}")
        return value

    count.__name__ = f"count of at least {least}"
    return count


def ngspice_option(text):
    """An argparse type: one --option, checked on its own."""
    try:
        parse_options([text])
    except OptionError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    return text


def add_option_argument(parser):
    parser.add_argument("--option", action="append", default=[], metavar="NAME=VALUE", type=ngspice_option,
                        help="ngspice option (NAME alone sets a flag); one that differs from the default is named in the sample's folder")


# Cell names

def cell_name(name, known=None):
    """The full name of a cell given by its full name or by its name within the library (inv_2), refused
    with the full names that it could mean."""
    if not str(name).strip():
        raise kit.KitError("a cell needs a name")
    cells = kit.known_cells() if known is None else set(known)
    prefix = f"{kit.LIBRARY}__"
    for full in (name, prefix + name):
        if full in cells:
            return full

    # Offer the cells that begin with the name, or else the nearest names
    short = name.removeprefix(prefix)
    near = sorted(cell for cell in cells if cell.startswith(prefix + short))
    if not near:
        shorts = {cell.removeprefix(prefix): cell for cell in cells}
        near = sorted(shorts[found] for found in difflib.get_close_matches(short, list(shorts), n=NEAR_NAMES, cutoff=0.75))
    hint = f"; it could mean {', '.join(near[:NEAR_NAMES])}" + (", ..." if len(near) > NEAR_NAMES else "") if near else ""
    raise kit.KitError(f"unknown cell {name!r}: not in {kit.LIBRARY}{hint}")
