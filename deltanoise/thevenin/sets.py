"""Driver sets, their keys and their files."""

import hashlib
import json
import re
import time
from dataclasses import dataclass
from pathlib import Path

from .. import kit, spice
from ..files import write_atomically
from . import edges, grid, holding
from .grid import TheveninError, loads_ff


# Sets of process, supply and temperature

@dataclass(frozen=True)
class DriverSet:
    name: str
    process: str
    vdd: float
    temp: float
    liberty: str | None


def _number_text(value, unit):
    text = f"{abs(value):.2f}".rstrip("0").rstrip(".") if unit == "C" else f"{abs(value):.2f}"
    text = text.replace(".", "v") if unit == "V" else text
    return ("n" if value < 0 else "") + text + ("" if unit == "V" else unit)


def driver_set(corner=None, models=None):
    """The set of a kit corner, or of a process with the supply and temperature of a corner."""
    base = kit.corner(corner or "tt")
    process_name = kit.process(models or base.process)
    found = kit.kit_corner_of(process_name, base.vdd, base.temp)
    if found:
        return DriverSet(found.name, found.process, found.vdd, found.temp, found.name)
    name = f"{process_name}_{_number_text(base.vdd, 'V')}_{_number_text(base.temp, 'C')}"
    return DriverSet(name, process_name, base.vdd, base.temp, None)


def set_header(dset, options=None):
    return spice.header_for(dset.process, dset.vdd, dset.temp, options)


# Keys of the parts

def cell_digest(netlist, cell):
    """Hash of a cell as the netlist gives it: its subcircuit, every subcircuit of the netlist that it calls,
    directly or through another, and the netlist's top-level statements, with included files read in."""
    blocks, top, current = {}, [], None
    for line in holding.netlist_text(netlist).split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            current = words[1]
            blocks[current] = []
        if current is None:
            top.append(" ".join(words))
        else:
            blocks[current].append(" ".join(words))
        if words[0].lower() == ".ends":
            current = None
    if cell not in blocks:
        raise TheveninError(f"{netlist} holds no subcircuit {cell}")
    used, waiting = [], [cell]
    while waiting:
        name = waiting.pop(0)
        if name in used:
            continue
        used.append(name)
        for line in blocks[name]:
            words = [word for word in line.split() if "=" not in word]
            if words[0][:1].lower() == "x" and words[-1] in blocks:
                waiting.append(words[-1])
    text = "\n".join(top + [line for name in used for line in blocks[name]])
    return hashlib.sha256(text.encode()).hexdigest()


def _digest(value):
    return hashlib.sha256(json.dumps(value, sort_keys=True).encode()).hexdigest()


def part_keys(dset, header, netlist_for, cells, holds=None):
    """The header as ngspice resolves it, and the keys of each cell's holding part, with those of its edge
    part where holds gives the holding parts.

    A key holds the resolved header, the supply, the temperature, the ngspice installation, the grid, the
    cell's own subcircuit and the source of the modules and deck templates that fit the part, so that one
    cell's netlist changes only that cell's keys. The holding part also holds the probe load and the kit's
    function of the output, which choose the side states. The edge part holds the side states that it runs
    and the kit Liberty that its table check reads, so that a change to the holding curves alone leaves it.
    """
    models = spice.resolved_header(header)
    base = {"models": models, "vdd": dset.vdd, "temp": dset.temp, "ngspice": spice.installation_digest(), "grid": grid.axes()}
    hold_code = spice.module_digest(holding.__name__)
    if holds is not None:
        edge_code = spice.module_digest(edges.__name__)
        liberty = {"name": dset.liberty, "digest": kit.liberty_digest(dset.liberty) if dset.liberty else None}
    keys = {}
    for cell in cells:
        netlist = cell_digest(netlist_for(cell), cell)
        pin = kit.liberty_cell("tt", cell).one("pin", grid.ARCS[cell][1]).attributes
        chooses = {"loads_ff": loads_ff(cell), "function": pin.get("function"), "three_state": pin.get("three_state")}
        keys[cell] = {"hold": _digest(base | {"part": "hold", "cell": cell, "netlist": netlist, "code": hold_code, "states": chooses})}
        if holds is not None:
            keys[cell]["edges"] = _digest(base | {"part": "edges", "cell": cell, "netlist": netlist, "code": edge_code,
                                                  "states": holds[cell]["states"], "liberty": liberty, "loads_ff": loads_ff(cell)})
    return models, keys


# Part files

def part_path(folder, cell, part, key):
    return Path(folder) / "parts" / cell / f"{part}_{key[:32]}.json"


def write_part(path, key, part):
    record = {"key": key, "part": part}
    record["hash"] = content_hash(record)
    write_atomically(path, json.dumps(record, indent=1))
    return path


def read_part(path, key):
    """A stored part, None when there is none, refused when garbled or changed since it was written."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TheveninError(f"driver-model part {path} is not JSON: {error}")
    if not isinstance(record, dict) or record.get("key") != key or "part" not in record or content_hash(record) != record.get("hash"):
        raise TheveninError(f"driver-model part {path} does not match its key or its own hash")
    return record["part"]


def _parts(kind, cells, keys, folder, refit, fit, progress, name):
    """{cell: part} of one kind, read where stored and fitted where not; a fitted part is read back from its file,
    so that it is the same whether it was fitted now or earlier."""
    found = {}
    for cell in cells:
        stored = None if refit else read_part(part_path(folder, cell, kind, keys[cell][kind]), keys[cell][kind])
        if stored is not None:
            found[cell] = stored
    missing = [cell for cell in cells if cell not in found]
    progress(f"thevenin {name}: {kind} parts of {len(found)} cells stored, {len(missing)} to fit")
    if missing:
        start = time.monotonic()
        for cell, part in fit(missing).items():
            path = write_part(part_path(folder, cell, kind, keys[cell][kind]), keys[cell][kind], part)
            found[cell] = read_part(path, keys[cell][kind])
        progress(f"thevenin {name}: {kind} parts of {len(missing)} cells fitted in {time.monotonic() - start:.0f} s")
    return {cell: found[cell] for cell in cells}


# Characterisation

SETS = "build/thevenin"
PARTS = ("hold", "edges")


def characterise(dset, cells=None, header=None, netlist_for=None, jobs=None, progress=print, folder=SETS, parts=PARTS, refit=False,
                 edge_cells=None):
    """Driver models of the cells in one set of process, supply and temperature. Each cell's parts are read
    from their files where their keys match and fitted otherwise; parts=("hold",) stops after the holding part,
    and edge_cells, where given, limits the edge parts to those of the cells that it names."""
    if isinstance(dset, str):
        dset = driver_set(dset)
    cells = list(cells or kit.CELLS)
    header = header or set_header(dset)
    named = netlist_for or (lambda cell: Path("build/extracted") / f"{cell}.spice")

    # Resolve the netlists, because decks run in their own folders
    def netlist_for(cell):
        return str(Path(named(cell)).resolve())

    for cell in cells:
        if not Path(netlist_for(cell)).is_file():
            raise TheveninError(f"extracted netlist {netlist_for(cell)} is missing; run deltanoise extract first")
    models, keys = part_keys(dset, header, netlist_for, cells)

    # Read or fit each part
    holds = _parts("hold", cells, keys, folder, refit,
                   lambda missing: holding.holding_parts(missing, header, netlist_for, dset.vdd, jobs, progress, dset.name),
                   progress, dset.name)
    found = None
    if "edges" in parts:
        edged = [cell for cell in cells if edge_cells is None or cell in edge_cells]
        _, edge_keys = part_keys(dset, header, netlist_for, edged, {cell: holds[cell] for cell in edged})
        keys |= edge_keys
        found = _parts("edges", edged, keys, folder, refit,
                       lambda missing: edges.edge_parts(missing, holds, header, netlist_for, dset.vdd, dset.liberty, jobs, progress, dset.name),
                       progress, dset.name)
    return assemble(dset, models, keys, holds, found)


def assemble(dset, models, keys, holds, found=None):
    """A set from the parts of its cells; without edge parts it holds the holding part only."""
    data = {"set": dset.name, "process": dset.process, "vdd": dset.vdd, "temp": dset.temp, "liberty": dset.liberty,
            "ngspice": spice.version(), "models": models, "grid": grid.axes(), "parts": {}, "cells": {}, "checks": {}}
    for cell, hold in holds.items():
        entry = {"input": hold["input"], "output": hold["output"], "states": hold["states"], "hold": hold["hold"]}
        data["parts"][cell] = {"hold": keys[cell]["hold"]}
        data["checks"] |= hold["checks"]
        if found is not None and cell in found:
            entry |= {"loads_ff": found[cell]["loads_ff"], "edges": found[cell]["edges"]}
            data["parts"][cell]["edges"] = keys[cell]["edges"]
            data["checks"] |= found[cell]["checks"]
        data["cells"][cell] = entry
    if found:
        data["linear_model_error_ps"] = max(part["linear_model_error_ps"] for part in found.values())
        data["linear_limit_ps"] = grid.LINEAR_LIMIT_PS
    return data


def need_set(dset, folder=SETS, **options):
    """A set's driver models with both parts, its file written where it is missing or differs."""
    data = characterise(dset, folder=folder, **options)
    path = set_path(dset.name, folder)
    try:
        stored = read_set(path)
    except TheveninError:
        stored = None
    if stored != data | {"hash": content_hash(data)}:
        write_set(data, folder)
    return read_set(path)


def need_holding(dset, folder=SETS, **options):
    """A set with the holding part only, which sizes the transient windows; no file is written."""
    data = characterise(dset, folder=folder, parts=("hold",), **options)
    return data | {"hash": content_hash(data)}


def need_edges(dset, cells, edge_cells, folder=SETS, **options):
    """A set with the holding parts of cells and the edge parts of edge_cells only, as the closed form of a net
    reads them; no file is written, because a set file holds every cell."""
    data = characterise(dset, cells, folder=folder, edge_cells=edge_cells, **options)
    return data | {"hash": content_hash(data)}


# Set files

def content_hash(data):
    """SHA-256 of a set's content, without its own hash and the keys of its parts, so that a change of code
    that leaves every figure alone leaves the hash alone too."""
    body = {key: value for key, value in data.items() if key not in ("hash", "parts")}
    return hashlib.sha256(json.dumps(body, sort_keys=True, separators=(",", ":")).encode()).hexdigest()


def set_path(name, folder="build/thevenin"):
    return Path(folder) / f"{name}.json"


def write_set(data, folder="build/thevenin"):
    data = dict(data)
    data["hash"] = content_hash(data)
    path = set_path(data["set"], folder)
    write_atomically(path, json.dumps(data, indent=1))
    return path


def read_set(path):
    """A set's driver models, refused when missing, garbled or changed since they were written."""
    path = Path(path)
    if not path.is_file():
        raise TheveninError(f"driver models {path} are missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TheveninError(f"driver models {path} are not JSON: {error}")
    if not isinstance(data, dict) or "hash" not in data or "set" not in data:
        raise TheveninError(f"driver models {path} have no set name or hash")
    if content_hash(data) != data["hash"]:
        raise TheveninError(f"driver models {path} do not match their own hash")
    return data
