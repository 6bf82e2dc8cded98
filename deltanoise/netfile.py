"""Net files."""

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import yaml

from . import kit, thevenin, wires

ROLES = ("active", "quiet")
PURPOSES = ("ring",)
RESERVED_NAMES = ("victim", "stimulus")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# Corners of the load rule: every kit corner, each at the RC corner that loads the victim most
LOAD_CORNERS = ("tt", "ss", "ff")

# Sections of each wire that a coupled window must hold, so that coupling is not lumped on a few nodes
MIN_WINDOW_SECTIONS = 4

# Pin directions come from one Liberty file, because they are the same at every corner
STRUCTURE_CORNER = "tt"

TOP_KEYS = ("name", "sections", "layer", "width_um", "victim", "aggressors", "stimulus")
VICTIM_KEYS = ("track", "driver", "receiver", "length_um")
AGGRESSOR_KEYS = ("name", "role", "track", "driver", "receiver", "spacing_um", "coupled")
DRIVER_KEYS = ("cell", "output", "input")
RECEIVER_KEYS = ("cell", "input")
BRANCH_KEYS = ("at", "length_um", "receiver")
STIMULUS_KEYS = ("aggressor_slew_ps", "victim_slew_ps", "offset_ps")


class NetFileError(Exception):
    pass


@dataclass(frozen=True)
class Range:
    low: float
    high: float


@dataclass(frozen=True)
class Driver:
    cell: str
    output: str
    input: str
    tie: dict


@dataclass(frozen=True)
class Receiver:
    cell: str
    input: str
    tie: dict


@dataclass(frozen=True)
class Branch:
    at: float
    length_um: float | Range
    receiver: Receiver


@dataclass(frozen=True)
class Wire:
    name: str
    role: str
    track: int
    driver: Driver
    receiver: Receiver
    length_um: float | Range | None
    spacing_um: float | Range | None
    coupled: tuple | None
    branch: Branch | None


@dataclass(frozen=True)
class Net:
    name: str
    path: Path
    sections: int
    layer: str
    width_um: float
    victim: Wire
    aggressors: tuple
    stimulus: dict
    purpose: str | None = None

    def wires(self):
        return [self.victim, *self.aggressors]

    def _slots(self):
        """Every value that a range may take, with its key, in file order."""
        yield "victim.length_um", self.victim.length_um
        for wire in self.aggressors:
            if wire.length_um is not None:
                yield f"{wire.name}.length_um", wire.length_um
            yield f"{wire.name}.spacing_um", wire.spacing_um
            if wire.branch:
                yield f"{wire.name}.branch.length_um", wire.branch.length_um
        yield "stimulus.aggressor_slew_ps", self.stimulus["aggressor_slew_ps"]
        yield "stimulus.victim_slew_ps", self.stimulus["victim_slew_ps"]

    def sampled(self):
        return [(key, value) for key, value in self._slots() if isinstance(value, Range)]

    def resolve(self, values):
        """A copy with every range replaced by its value in values."""
        ranges = dict(self.sampled())
        for key in values:
            if key not in ranges:
                raise NetFileError(f"{self.path}: {key}: not a sampled value of this net")
        for key, span in ranges.items():
            if key not in values:
                raise NetFileError(f"{self.path}: {key}: no value given for this sampled value")
            value = values[key]
            if not _is_number(value) or not math.isfinite(value):
                raise NetFileError(f"{self.path}: {key}: expected a finite number, got {value!r}")
            if not span.low <= value <= span.high:
                raise NetFileError(f"{self.path}: {key}: {value:g} lies outside its range "
                                   f"[{span.low:g}, {span.high:g}]")

        def pick(value, key):
            return float(values[key]) if isinstance(value, Range) else value

        victim = replace(self.victim, length_um=pick(self.victim.length_um, "victim.length_um"))
        aggressors = []
        for wire in self.aggressors:
            branch = wire.branch
            if branch:
                branch = replace(branch, length_um=pick(branch.length_um, f"{wire.name}.branch.length_um"))
            aggressors.append(replace(wire, length_um=pick(wire.length_um, f"{wire.name}.length_um"),
                                      spacing_um=pick(wire.spacing_um, f"{wire.name}.spacing_um"), branch=branch))
        stimulus = {key: pick(value, f"stimulus.{key}") for key, value in self.stimulus.items()}
        return replace(self, victim=victim, aggressors=tuple(aggressors), stimulus=stimulus)


def low_end(value):
    return value.low if isinstance(value, Range) else value


def high_end(value):
    return value.high if isinstance(value, Range) else value


# Load rule

def largest_capacitance_pf(attributes, name="pin"):
    """The largest of a Liberty pin's capacitance, rise_capacitance and fall_capacitance."""
    found = [float(attributes[key]) for key in ("capacitance", "rise_capacitance", "fall_capacitance")
             if key in attributes]
    if not found:
        raise kit.KitError(f"{name} has no capacitance in the kit's Liberty")
    return max(found)


def input_capacitance_ff(corner, cell, pin):
    attributes = kit.liberty_cell(corner, cell).one("pin", pin).attributes
    return largest_capacitance_pf(attributes, f"{cell} pin {pin}") * 1e3


def victim_load_ff(net, corner):
    """The victim driver's load at the longest victim length and the least spacings, at the RC corner that
    gives the most. Coupling counts as grounded, and only the tracks beside the victim couple to it."""
    return max(victim_load_at_ff(net, corner, rc) for rc in wires.RC_CORNERS)


def victim_load_at_ff(net, corner, rc):
    """The victim driver's load at one RC corner."""
    table = wires.rule_table(net.layer, rc)
    length = high_end(net.victim.length_um)

    # Find the windows beside the victim
    sides = {}
    for wire in net.aggressors:
        if abs(wire.track) == 1:
            sides[wire.track] = (wire.coupled[0] * length, wire.coupled[1] * length, low_end(wire.spacing_um))

    # Sum the stretches between window ends
    cuts = sorted({0.0, length} | {end for start, stop, _ in sides.values() for end in (start, stop)})
    wire_f = 0.0
    for start, stop in zip(cuts, cuts[1:]):
        middle = (start + stop) / 2
        spacings = tuple(sides[track][2] if track in sides and sides[track][0] <= middle <= sides[track][1]
                         else None for track in (-1, 1))
        per_um = wires.line_rc(table, net.width_um, spacings)
        wire_f += (stop - start) * (per_um.ground_f + sum(per_um.coupling_f))

    receiver = net.victim.receiver
    return wire_f * 1e15 + input_capacitance_ff(corner, receiver.cell, receiver.input)


# Reading

def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _kind(value):
    if value is None:
        return "nothing"
    if isinstance(value, bool):
        return f"the boolean {value}"
    if isinstance(value, dict):
        return "a mapping"
    if isinstance(value, list):
        return f"a list of {len(value)}"
    return f"{value!r} ({type(value).__name__})"


def _join(key, name):
    return f"{key}.{name}" if key else str(name)


class _Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, key, reason):
        raise NetFileError(f"{self.path}: {key}: {reason}")

    # Structure

    def mapping(self, value, key, required, optional=()):
        if not isinstance(value, dict):
            self.fail(key or "top level", f"expected a mapping, got {_kind(value)}")
        for name in value:
            if name not in required and name not in optional:
                known = ", ".join((*required, *optional))
                self.fail(_join(key, name), f"unknown key (known: {known})")
        self.fail_missing([_join(key, name) for name in required if name not in value])
        return value

    def fail_missing(self, keys):
        if len(keys) == 1:
            self.fail(keys[0], "missing key")
        if keys:
            self.fail(f"{', '.join(keys[:-1])} and {keys[-1]}", "missing keys")

    def missing_keys(self, data):
        """Every required key that the file lacks, in the order of its layout, so that a cut file is refused
        with all of them at once. A mapping that holds an unknown key is left to the reader, which names the
        unknown key first, because a misspelt key is the likelier fault."""
        found = []

        def need(value, key, required, optional=()):
            if not isinstance(value, dict):
                return {}
            if all(name in required or name in optional for name in value):
                found.extend(_join(key, name) for name in required if name not in value)
            return value

        top = need(data, "", TOP_KEYS, ("purpose",))
        victim = need(top.get("victim"), "victim", VICTIM_KEYS)
        need(victim.get("driver"), "victim.driver", DRIVER_KEYS, ("tie",))
        need(victim.get("receiver"), "victim.receiver", RECEIVER_KEYS, ("tie",))
        aggressors = top.get("aggressors")
        for index, value in enumerate(aggressors if isinstance(aggressors, list) else []):
            key = f"aggressors[{index}]"
            wire = need(value, key, AGGRESSOR_KEYS, ("length_um", "branch"))
            need(wire.get("driver"), f"{key}.driver", DRIVER_KEYS, ("tie",))
            need(wire.get("receiver"), f"{key}.receiver", RECEIVER_KEYS, ("tie",))
            branch = need(wire.get("branch"), f"{key}.branch", BRANCH_KEYS)
            need(branch.get("receiver"), f"{key}.branch.receiver", RECEIVER_KEYS, ("tie",))
        need(top.get("stimulus"), "stimulus", STIMULUS_KEYS)
        return sorted(found, key=lambda key: TOP_KEYS.index(re.split(r"[.\[]", key)[0]))

    def text(self, value, key):
        if not isinstance(value, str) or not value:
            self.fail(key, f"expected a name, got {_kind(value)}")
        return value

    def integer(self, value, key):
        if not isinstance(value, int) or isinstance(value, bool):
            self.fail(key, f"expected an integer, got {_kind(value)}")
        return value

    def number(self, value, key):
        if not _is_number(value):
            self.fail(key, f"expected a number, got {_kind(value)}")
        if not math.isfinite(value):
            self.fail(key, f"{value} is not a finite number")
        return float(value)

    def quantity(self, value, key):
        """A positive number, fixed or as a range."""
        if isinstance(value, dict):
            self.mapping(value, key, ("range",))
            ends = value["range"]
            if not isinstance(ends, list) or len(ends) != 2:
                self.fail(_join(key, "range"), f"a range is a list of two numbers [low, high], got {_kind(ends)}")
            low, high = (self.number(end, f"{key}.range[{index}]") for index, end in enumerate(ends))
            if low > high:
                self.fail(_join(key, "range"), f"low {low:g} is above high {high:g}")
            if low <= 0:
                self.fail(_join(key, "range"), f"must be positive, got a low end of {low:g}")
            return Range(low, high)
        number = self.number(value, key)
        if number <= 0:
            self.fail(key, f"must be positive, got {number:g}")
        return number

    def fixed(self, value, key):
        if isinstance(value, dict):
            self.fail(key, "must be a fixed number, not a range")
        return self.number(value, key)

    def tie(self, value, key):
        if not isinstance(value, dict):
            self.fail(key, f"expected a mapping of pins to 0 or 1, got {_kind(value)}")
        for pin, level in value.items():
            if not isinstance(pin, str):
                self.fail(_join(key, pin), f"expected a pin name, got {_kind(pin)}")
            if not isinstance(level, int) or isinstance(level, bool) or level not in (0, 1):
                self.fail(_join(key, pin), f"a tie is 0 or 1, got {_kind(level)}")
        return {pin: int(level) for pin, level in value.items()}

    def driver(self, value, key):
        self.mapping(value, key, DRIVER_KEYS, ("tie",))
        return Driver(self.text(value["cell"], f"{key}.cell"), self.text(value["output"], f"{key}.output"),
                      self.text(value["input"], f"{key}.input"), self.tie(value.get("tie", {}), f"{key}.tie"))

    def receiver(self, value, key):
        self.mapping(value, key, RECEIVER_KEYS, ("tie",))
        return Receiver(self.text(value["cell"], f"{key}.cell"), self.text(value["input"], f"{key}.input"),
                        self.tie(value.get("tie", {}), f"{key}.tie"))

    def branch(self, value, key):
        self.mapping(value, key, BRANCH_KEYS)
        at = self.fixed(value["at"], f"{key}.at")
        if not 0 <= at <= 1:
            self.fail(f"{key}.at", f"a branch point is a fraction of the aggressor's length in [0, 1], got {at:g}")
        return Branch(at, self.quantity(value["length_um"], f"{key}.length_um"),
                      self.receiver(value["receiver"], f"{key}.receiver"))

    def coupled(self, value, key):
        if not isinstance(value, list) or len(value) != 2:
            self.fail(key, f"a coupled window is a list of two fractions [low, high], got {_kind(value)}")
        low, high = (self.number(end, f"{key}[{index}]") for index, end in enumerate(value))
        if not 0 <= low < high <= 1:
            self.fail(key, f"a coupled window needs 0 <= low < high <= 1, got [{low:g}, {high:g}]")
        return (low, high)

    def victim(self, value):
        if isinstance(value, dict) and "branch" in value:
            self.fail("victim.branch", "a branch is allowed only on an aggressor")
        self.mapping(value, "victim", VICTIM_KEYS)
        return Wire("victim", "victim", self.integer(value["track"], "victim.track"),
                    self.driver(value["driver"], "victim.driver"), self.receiver(value["receiver"], "victim.receiver"),
                    self.quantity(value["length_um"], "victim.length_um"), None, None, None)

    def aggressor(self, value, key):
        self.mapping(value, key, AGGRESSOR_KEYS, ("length_um", "branch"))
        name = self.text(value["name"], f"{key}.name")
        if not NAME.fullmatch(name):
            self.fail(f"{key}.name", f"{name!r} is not a name of letters, digits and underscores")
        if name in RESERVED_NAMES:
            self.fail(f"{key}.name", f"{name!r} is reserved for the net's own keys")
        role = self.text(value["role"], f"{key}.role")
        if role not in ROLES:
            self.fail(f"{key}.role", f"unknown role {role!r} (known: {', '.join(ROLES)})")
        length = self.quantity(value["length_um"], f"{key}.length_um") if "length_um" in value else None
        branch = self.branch(value["branch"], f"{key}.branch") if "branch" in value else None
        return Wire(name, role, self.integer(value["track"], f"{key}.track"), self.driver(value["driver"], f"{key}.driver"),
                    self.receiver(value["receiver"], f"{key}.receiver"), length,
                    self.quantity(value["spacing_um"], f"{key}.spacing_um"),
                    self.coupled(value["coupled"], f"{key}.coupled"), branch)

    def stimulus(self, value):
        self.mapping(value, "stimulus", STIMULUS_KEYS)
        return {"aggressor_slew_ps": self.quantity(value["aggressor_slew_ps"], "stimulus.aggressor_slew_ps"),
                "victim_slew_ps": self.quantity(value["victim_slew_ps"], "stimulus.victim_slew_ps"),
                "offset_ps": self.fixed(value["offset_ps"], "stimulus.offset_ps")}

    def net(self, data):
        self.fail_missing(self.missing_keys(data))
        self.mapping(data, "", TOP_KEYS, ("purpose",))
        name = self.text(data["name"], "name")
        if not NAME.fullmatch(name):
            self.fail("name", f"{name!r} is not a name of letters, digits and underscores")
        purpose = None
        if "purpose" in data:
            purpose = self.text(data["purpose"], "purpose")
            if purpose not in PURPOSES:
                self.fail("purpose", f"unknown purpose {purpose!r} (known: {', '.join(PURPOSES)})")
        sections = self.integer(data["sections"], "sections")
        if sections < 1:
            self.fail("sections", f"a wire needs at least one section, got {sections}")
        layer = self.text(data["layer"], "layer")
        width = self.number(data["width_um"], "width_um")
        if width <= 0:
            self.fail("width_um", f"must be positive, got {width:g}")
        victim = self.victim(data["victim"])
        if not isinstance(data["aggressors"], list):
            self.fail("aggressors", f"expected a list, got {_kind(data['aggressors'])}")
        aggressors = tuple(self.aggressor(value, f"aggressors[{index}]") for index, value in enumerate(data["aggressors"]))
        return Net(name, Path(self.path), sections, layer, width, victim, aggressors,
                   self.stimulus(data["stimulus"]), purpose)

    # Kit rules

    def rule_tables(self, net):
        if net.layer not in wires.RULE_METALS:
            self.fail("layer", f"unknown layer {net.layer!r} (known: {', '.join(wires.RULE_METALS)})")
        tables = []
        for corner in wires.RC_CORNERS:
            try:
                table = wires.rule_table(net.layer, corner)
            except (kit.KitError, wires.WireError) as error:
                self.fail("layer", f"{error} (RC corner {corner})")
            try:
                wires.line_rc(table, net.width_um, (None, None))
            except wires.WireError as error:
                self.fail("width_um", f"{error} (RC corner {corner})")
            tables.append(table)
        return tables

    def spacings(self, net, tables):
        for index, wire in enumerate(net.aggressors):
            for spacing in sorted({low_end(wire.spacing_um), high_end(wire.spacing_um)}):
                for table in tables:
                    try:
                        wires.line_rc(table, net.width_um, (spacing, None))
                    except wires.WireError as error:
                        self.fail(f"aggressors[{index}].spacing_um", f"{error} (RC corner {table.corner})")

    def pins(self, cell, key):
        """Direction of every signal pin of a kit cell."""
        try:
            kit.check_cell(cell)
            ports = kit.ports(cell)
            found = {group.args[0]: group.attributes.get("direction")
                     for group in kit.liberty_cell(STRUCTURE_CORNER, cell).find("pin")}
        except kit.KitError as error:
            self.fail(f"{key}.cell", str(error))
        return {pin: found.get(pin, "supply" if pin in kit.SUPPLY_PINS else None) for pin in ports}

    def pin(self, pins, cell, pin, direction, key):
        if pin not in pins:
            self.fail(key, f"{cell} has no pin {pin} (pins: {', '.join(pins)})")
        if pins[pin] != direction:
            self.fail(key, f"{pin} of {cell} is not an {direction} pin but {pins[pin] or 'undirected'}")

    def ties(self, pins, cell, switching, tie, key):
        for pin in tie:
            if pin not in pins:
                self.fail(f"{key}.tie.{pin}", f"{cell} has no pin {pin}")
            if pins[pin] != "input":
                self.fail(f"{key}.tie.{pin}", f"{pin} of {cell} is not an input but {pins[pin] or 'undirected'}")
            if pin == switching:
                self.fail(f"{key}.tie.{pin}", f"{pin} is the switching input and cannot be tied")
        for pin, direction in pins.items():
            if direction == "input" and pin != switching and pin not in tie:
                self.fail(f"{key}.tie", f"input {pin} of {cell} must be tied to 0 or 1")

    def driver_cell(self, driver, key):
        pins = self.pins(driver.cell, key)
        self.pin(pins, driver.cell, driver.output, "output", f"{key}.output")
        self.pin(pins, driver.cell, driver.input, "input", f"{key}.input")
        arc = thevenin.ARCS.get(driver.cell)
        if arc != (driver.input, driver.output):
            known = f"only {arc[0]} to {arc[1]}" if arc else "none"
            self.fail(key, f"the bench has no driver model of {driver.cell} from {driver.input} to {driver.output} "
                           f"(its arcs: {known})")
        self.ties(pins, driver.cell, driver.input, driver.tie, key)

        # Check that the tie lets the input move the output
        try:
            attributes = kit.liberty_cell(STRUCTURE_CORNER, driver.cell).one("pin", driver.output).attributes
            function = kit.function(STRUCTURE_CORNER, driver.cell, driver.output)
            levels = [kit.evaluate(function, driver.tie | {driver.input: level}) for level in (0, 1)]
            three_state = attributes.get("three_state")
            floating = three_state and any(kit.evaluate(three_state, driver.tie | {driver.input: level})
                                           for level in (0, 1))
        except kit.KitError as error:
            self.fail(f"{key}.tie", str(error))
        if floating:
            self.fail(f"{key}.tie", f"this tie leaves {driver.output} off (three_state {three_state})")
        if levels[0] == levels[1]:
            self.fail(f"{key}.tie", f"with this tie {driver.input} cannot move {driver.output} ({function})")

    def receiver_cell(self, receiver, key):
        pins = self.pins(receiver.cell, key)
        self.pin(pins, receiver.cell, receiver.input, "input", f"{key}.input")
        self.ties(pins, receiver.cell, receiver.input, receiver.tie, key)

    def cells(self, net):
        for wire, key in zip(net.wires(), ["victim", *(f"aggressors[{index}]" for index in range(len(net.aggressors)))]):
            self.driver_cell(wire.driver, f"{key}.driver")
            self.receiver_cell(wire.receiver, f"{key}.receiver")
            if wire.branch:
                self.receiver_cell(wire.branch.receiver, f"{key}.branch.receiver")

    # Bundle rules

    def bundle(self, net):
        if net.victim.track != 0:
            self.fail("victim.track", f"the victim lies on track 0, not {net.victim.track}")
        names, tracks = set(), {0: "victim.track"}
        for index, wire in enumerate(net.aggressors):
            key = f"aggressors[{index}]"
            if wire.name in names:
                self.fail(f"{key}.name", f"a second aggressor named {wire.name!r}")
            names.add(wire.name)
            if wire.track in tracks:
                self.fail(f"{key}.track", f"track {wire.track} is taken by {tracks[wire.track]}")
            tracks[wire.track] = f"{key}.track"
        for index, wire in enumerate(net.aggressors):
            inward = wire.track - 1 if wire.track > 0 else wire.track + 1
            if inward not in tracks:
                self.fail(f"aggressors[{index}].track", f"track {wire.track} has no track {inward} inward of it, "
                                                        "so its spacing has no reference")

        active = [index for index, wire in enumerate(net.aggressors) if wire.role == "active"]
        if len(active) > 1:
            self.fail(f"aggressors[{active[1]}].role", f"{len(active)} aggressors are active, but the bench builds "
                                                       "one switching aggressor only so far")
        if not active and net.purpose != "ring":
            self.fail("aggressors", "no aggressor is active, and only a net with purpose: ring may go without one")

        branches = [index for index, wire in enumerate(net.aggressors) if wire.branch]
        if len(branches) > 1:
            self.fail(f"aggressors[{branches[1]}].branch", "a net holds one branch at most")

        # Keep each window on its own aggressor
        longest = high_end(net.victim.length_um)
        for index, wire in enumerate(net.aggressors):
            if wire.length_um is not None and wire.coupled[1] * longest > low_end(wire.length_um):
                self.fail(f"aggressors[{index}].length_um",
                          f"the coupled window ends at {wire.coupled[1] * longest:g} um at the longest victim length, "
                          f"past the aggressor's shortest length of {low_end(wire.length_um):g} um")

        # Spread each window over enough sections of both wires
        for index, wire in enumerate(net.aggressors):
            share = wire.coupled[1] - wire.coupled[0]
            held = {"victim": share * net.sections}
            if wire.length_um is not None:
                held[wire.name] = share * low_end(net.victim.length_um) * net.sections / high_end(wire.length_um)
            for name, count in held.items():
                if count < MIN_WINDOW_SECTIONS * (1 - 1e-9):
                    self.fail(f"aggressors[{index}].coupled", f"the window holds {count:.3g} sections of {name}, and it "
                                                              f"must hold {MIN_WINDOW_SECTIONS}; raise sections")

    def load(self, net):
        cell, output = net.victim.driver.cell, net.victim.driver.output
        for corner in LOAD_CORNERS:
            try:
                load = victim_load_ff(net, corner)
                limit = kit.max_capacitance_pf(corner, cell, output) * 1e3
            except (kit.KitError, wires.WireError) as error:
                self.fail("victim", str(error))
            if load > limit:
                self.fail("victim.length_um", f"the victim's load of {load:.2f} fF at {corner} exceeds the "
                                              f"max_capacitance of {cell} {output}, {limit:.2f} fF")


def _duplicates(node, key, reader, seen_nodes):
    """Refuse a key given twice in one mapping, which PyYAML would read as its last value."""
    if id(node) in seen_nodes:
        return
    seen_nodes.add(id(node))
    if isinstance(node, yaml.MappingNode):
        lines = {}
        for name_node, value_node in node.value:
            child = key
            if isinstance(name_node, yaml.ScalarNode):
                child = _join(key, name_node.value)
                line = name_node.start_mark.line + 1
                if name_node.value in lines:
                    reader.fail(child, f"given twice (lines {lines[name_node.value]} and {line})")
                lines[name_node.value] = line
            _duplicates(value_node, child, reader, seen_nodes)
    elif isinstance(node, yaml.SequenceNode):
        for index, item in enumerate(node.value):
            _duplicates(item, f"{key}[{index}]", reader, seen_nodes)


def load(path):
    """A net file, read and checked against the kit."""
    reader = _Reader(path)
    try:
        text = Path(path).read_text()
    except OSError as error:
        reader.fail("file", f"cannot read it ({error.strerror or error})")

    # Parse the YAML
    try:
        _duplicates(yaml.compose(text, Loader=yaml.SafeLoader), "", reader, set())
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f"line {mark.line + 1}" if mark else "file"
        reader.fail(where, f"garbled YAML ({getattr(error, 'problem', None) or error})")
    if data is None:
        reader.fail("file", "the file is empty")

    net = reader.net(data)
    tables = reader.rule_tables(net)
    reader.spacings(net, tables)
    reader.cells(net)
    reader.bundle(net)
    reader.load(net)
    return net
