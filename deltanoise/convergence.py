"""Time-step convergence."""

import contextlib
import math

from . import receivers
from .sample import points
from .thevenin import grid

# A run at a quarter of a deck's step may move no figure by more than this share of its value
LIMIT_SHARE = 0.002
QUARTER = 0.25


def leaves(value, name=""):
    """{dotted name: value} of every number or other leaf of nested dicts and lists."""
    if isinstance(value, dict):
        found = {}
        for key, item in value.items():
            found |= leaves(item, f"{name}.{key}" if name else str(key))
        return found
    if isinstance(value, (list, tuple)):
        found = {}
        for index, item in enumerate(value):
            found |= leaves(item, f"{name}.{index}" if name else str(index))
        return found
    return {name: value}


def move(coarse, fine):
    """Share by which a figure moves from the finer run to the coarser one; a leaf that is not a number, or a
    move away from zero, counts as infinite unless both are equal."""
    numbers = all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (coarse, fine))
    if not numbers or not (math.isfinite(coarse) and math.isfinite(fine)):
        return 0.0 if coarse == fine else math.inf
    if coarse == fine:
        return 0.0
    return math.inf if fine == 0 else abs(coarse - fine) / abs(fine)


def largest_move(coarse, fine):
    """(share, name) of the figure of nested results that moves most between two runs; a figure that one run
    lacks moves infinitely."""
    coarse, fine = leaves(coarse), leaves(fine)
    worst = (0.0, "")
    for name in sorted(set(coarse) | set(fine)):
        share = move(coarse[name], fine[name]) if name in coarse and name in fine else math.inf
        if share > worst[0] or not worst[1]:
            worst = (share, name)
    if not worst[1]:
        raise ValueError("the runs hold no figures to compare")
    return worst


def converged(coarse, fine, limit=LIMIT_SHARE):
    return largest_move(coarse, fine)[0] <= limit


# The constants of each deck kind's step, each with the power of the step that it is proportional to
STEPS = {
    "probe": [(grid, "PROBE_STEP_PS", 1)],
    "aggressor": [(grid, "AGGRESSOR_STEP_PS", 1)],
    "light aggressor": [(grid, "AGGRESSOR_STEP_PS", 1)],
    "rail": [(grid, "RAIL_STEP_PS", 1)],
    "held": [(grid, "HOLD_STEP_PS", 1)],
    "linear": [(grid, "LINEAR_STEP_PS", 1), (grid, "LINEAR_STEP_DIVISOR", -1)],
    "sample": [(points, "STEP_SHARE", -1)],
    "receiver": [(receivers, "RECEIVER_STEP_PS", 1)],
}


@contextlib.contextmanager
def scaled(kind, factor):
    """Decks of one kind built inside take factor times their present step."""
    saved = [(owner, name, getattr(owner, name)) for owner, name, _ in STEPS[kind]]
    for owner, name, power in STEPS[kind]:
        setattr(owner, name, getattr(owner, name) * factor ** power)
    try:
        yield
    finally:
        for owner, name, value in saved:
            setattr(owner, name, value)
