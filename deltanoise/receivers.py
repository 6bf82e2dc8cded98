"""Receiver input capacitance."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import kit, spice
from .thevenin import grid
from .thevenin.checks import agreement

# Pin directions are the same in every Liberty file of the kit
STRUCTURE_CORNER = "tt"

FREQUENCY_HZ = 1e8

# Ratio of the AC figure to the step figure
AGREEMENT_WINDOW = (0.99, 1.01)

# Largest step of the input step
RECEIVER_STEP_PS = 0.1


class ReceiverError(spice.SpiceError):
    pass


def _is_level(value):
    return isinstance(value, int) and not isinstance(value, bool) and value in (0, 1)


@dataclass(frozen=True, order=True)
class Pin:
    """One input of a receiver cell held at a rail (level 0 or 1), with its side inputs tied as sorted (pin, level) pairs."""

    cell: str
    pin: str
    tie: tuple
    level: int

    def __post_init__(self):
        if not _is_level(self.level):
            raise ReceiverError(f"{self.cell} {self.pin}: a held level is 0 or 1, got {self.level!r}")
        pairs = self.tie if isinstance(self.tie, tuple) else None
        if pairs is None or not all(isinstance(pair, tuple) and len(pair) == 2 and _is_level(pair[1]) for pair in pairs):
            raise ReceiverError(f"{self.cell} {self.pin}: a tie is a tuple of (pin, 0 or 1) pairs, got {self.tie!r}")
        names = [name for name, _ in pairs]
        if names != sorted(set(names)) or self.pin in names:
            raise ReceiverError(f"{self.cell} {self.pin}: the tie {self.tie!r} must name distinct side inputs in sorted order")

    @classmethod
    def of(cls, receiver, level):
        """The pin of a net file's receiver, held at level."""
        return cls(receiver.cell, receiver.input, tuple(sorted(dict(receiver.tie).items())), level)


# Deck

def open_ports(pin):
    """Ports of the pin's cell that the deck leaves open; the pin and its ties must be inputs, and every
    other input must be tied."""
    try:
        ports = kit.ports(pin.cell)
        directions = {group.args[0]: group.attributes.get("direction")
                      for group in kit.liberty_cell(STRUCTURE_CORNER, pin.cell).find("pin")}
    except kit.KitError as error:
        raise ReceiverError(f"{pin.cell}: {error}") from error
    tied = dict(pin.tie)
    for name in (pin.pin, *tied):
        if directions.get(name) != "input":
            raise ReceiverError(f"{pin.cell}: {name} is not an input but {directions.get(name) or 'no pin'}")
    untied = [name for name in ports if directions.get(name) == "input" and name != pin.pin and name not in tied]
    if untied:
        raise ReceiverError(f"{pin.cell} {pin.pin}: the inputs {', '.join(untied)} are not tied and would float")
    return [name for name in ports if name not in kit.SUPPLY_PINS and name != pin.pin and name not in tied]


def _input_node(index, pin):
    return f"r{index}_{pin.pin.lower()}"


def receiver_deck(cell_pins, header, netlist, vdd):
    """Every pin and level of one cell as its own instance, its input held at the rail by a source that
    carries the AC run and the step, its side inputs tied and its outputs left open."""
    instances, prints, waves = [], [], []
    start, end = grid.STEP_START_S, grid.STEP_START_S + grid.STEP_RAMP_S
    for index, pin in enumerate(cell_pins):
        prefix, node = f"r{index}", _input_node(index, pin)
        nodes, sources = grid.side_nodes(pin.cell, dict(pin.tie), prefix)
        nodes |= {pin.pin: node} | {name: f"{prefix}_{name.lower()}" for name in open_ports(pin)}
        rail = pin.level * vdd
        away = rail - grid.STEP_V if pin.level else rail + grid.STEP_V
        instances += sources + [f"V{node} {node} 0 dc {rail:g} ac 1 pwl(0 {rail:g} {start:g} {rail:g} {end:g} {away:.6g})",
                                f"X{prefix} {grid.pins(pin.cell, nodes)} {pin.cell}"]
        prints += [f"echo receiver {index}", f"print imag(i(v{node}))"]
        waves.append(f"v({node}) i(v{node})")
    return spice.template("receiver.sp").substitute(
        header=header, includes=grid.includes([netlist]), instances="\n".join(instances), frequency=f"{FREQUENCY_HZ:g}",
        prints="\n".join(prints), step=f"{RECEIVER_STEP_PS / 10:g}p", stop=f"{grid.STEP_WINDOW_S:g}",
        max_step=f"{RECEIVER_STEP_PS:g}p", waves=" ".join(waves))


# Measurement

def ac_capacitance(current_imag, frequency):
    """Capacitance from the imaginary part of an input source's current at 1 V of AC. ngspice counts the
    current into the source's + terminal, so the current into the gate is its negative."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise ReceiverError(f"the AC run at {frequency!r} Hz has no usable frequency")
    capacitance = -current_imag / (2 * math.pi * frequency)
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise ReceiverError(f"the AC current {current_imag!r} A gives {capacitance!r} F, not a positive capacitance")
    return capacitance


def charge_capacitance(time, stepped, current, rail, vdd):
    """Capacitance from the charge that an input source delivers while it steps the input from its rail
    toward half the supply. Charge over the first four fifths of the window must agree within 0.5%, or the
    step has not settled.

    The conductance fit of the output step is left out because a gate draws no DC current, so that fit
    would only read noise.
    """
    time, stepped, current = (numpy.asarray(values, float) for values in (time, stepped, current))
    usable = time.size >= 10 and time.size == stepped.size == current.size
    if not (usable and numpy.all(numpy.diff(time) > 0) and numpy.all(numpy.isfinite(stepped)) and numpy.all(numpy.isfinite(current))):
        raise ReceiverError("the input step is not a usable waveform")
    before = time < grid.STEP_START_S
    if not before.any():
        raise ReceiverError("the input step has no samples before its start")

    # Check the step's size and direction
    level, drawn = stepped[before].mean(), current[before].mean()
    swing = stepped[-1] - level
    toward = 1.0 if rail < vdd / 2 else -1.0
    if abs(level - rail) > 1e-6 or abs(toward * swing - grid.STEP_V) > 0.01 * grid.STEP_V:
        raise ReceiverError(f"the input moved {swing * 1e3:.4g} mV from {level:.4g} V, not {grid.STEP_V * 1e3:g} mV "
                            f"from {rail:g} V toward half the supply")

    def charge(end):
        inside = time <= end
        return -numpy.trapezoid(current[inside] - drawn, time[inside])

    capacitance = charge(time[-1]) / swing
    shorter = charge(grid.STEP_START_S + 0.8 * (time[-1] - grid.STEP_START_S)) / swing
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise ReceiverError(f"the input step gives {capacitance:.4g} F, not a positive capacitance")
    if abs(shorter / capacitance - 1) > grid.STEP_SETTLE_SHARE:
        raise ReceiverError(f"the input current has not settled: {capacitance:.4g} F over the window, {shorter:.4g} F over four fifths")
    return float(capacitance)


def printed_current(log, index, node):
    """The imaginary part of an input source's AC current, as printed under its instance's echo line."""
    found = re.findall(rf"^receiver {index}[ \t]*\r?\n[ \t]*imag\(i\(v{re.escape(node)}\)\)[ \t]*=[ \t]*(\S+)[ \t]*$", log, re.M)
    if len(found) != 1:
        raise ReceiverError(f"the AC current of receiver instance {index} was printed {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise ReceiverError(f"cannot read the AC current {found[0]!r} of receiver instance {index}") from None


def receiver_figures(folder, log, parameters):
    """AC and step capacitance of every instance of a receiver deck, in farads."""
    inputs, vdd = parameters["inputs"], parameters["vdd"]
    names = [name for index in range(len(inputs)) for name in (f"input{index}", f"current{index}")]
    wave = spice.read_wrdata(Path(folder) / "step.dat", names)
    found = []
    for index, (node, level) in enumerate(inputs):
        ac = ac_capacitance(printed_current(log, index, node), parameters["frequency"])
        step = charge_capacitance(wave["time"], wave[f"input{index}"], wave[f"current{index}"], level * vdd, vdd)
        found.append({"ac_f": ac, "step_f": step})
    return {"receivers": found}


# Capacitance of each receiver pin

def receiver_decks(pins, header, netlist_for, vdd):
    """[(pins of one cell, deck job)], a deck for each cell, so that a cell's figures never depend on which
    other cells were asked for."""
    pins = list(pins)
    for pin in pins:
        if not isinstance(pin, Pin):
            raise ReceiverError(f"{pin!r} is not a receiver pin")
    grouped = {}
    for pin in sorted(set(pins)):
        grouped.setdefault(pin.cell, []).append(pin)
    decks = []
    for cell, cell_pins in grouped.items():
        # Resolve the netlist, because decks run in their own folders
        netlist = Path(netlist_for(cell)).resolve()
        if not netlist.is_file():
            raise ReceiverError(f"extracted netlist {netlist} is missing; run deltanoise extract first")
        parameters = {"vdd": vdd, "frequency": FREQUENCY_HZ,
                      "inputs": [(_input_node(index, pin), pin.level) for index, pin in enumerate(cell_pins)]}
        decks.append((cell_pins, (receiver_deck(cell_pins, header, netlist, vdd), receiver_figures, parameters)))
    return decks


def input_capacitances(pins, header, netlist_for, vdd, jobs=None):
    """{pin: {"ac_ff", "step_ff"}}: each pin's input capacitance at its held rail from the AC run, which is
    the figure used, and from the step, its second calculation."""
    decks = receiver_decks(pins, header, netlist_for, vdd)
    results = spice.run_many([job for _, job in decks], jobs)
    found = {}
    for (cell_pins, _), result in zip(decks, results):
        if result.failed:
            raise ReceiverError(f"receiver deck of {cell_pins[0].cell}: {result.failed}")
        for pin, figures in zip(cell_pins, result.values["receivers"], strict=True):
            found[pin] = {"ac_ff": figures["ac_f"] * 1e15, "step_ff": figures["step_f"] * 1e15}

            # Refuse a pin whose two measurements disagree, at every corner that is asked for
            agreed = methods_agree(found[pin])
            if not agreed["pass"]:
                raise ReceiverError(f"{pin.cell} {pin.pin} at level {pin.level}: the AC run gives {found[pin]['ac_ff']:.4g} fF and the "
                                    f"step {found[pin]['step_ff']:.4g} fF, a ratio of {agreed['ratio']:.4f} outside "
                                    f"{AGREEMENT_WINDOW[0]} to {AGREEMENT_WINDOW[1]}")
    return found


def methods_agree(figures):
    """Ratio of a pin's AC figure to its step figure, and whether it lies in the agreement window."""
    return agreement(figures["ac_ff"], figures["step_ff"], AGREEMENT_WINDOW)
