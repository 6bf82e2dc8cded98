"""Cell extraction and comparison with the kit schematic."""

import argparse
import os
import re
import shutil
import string
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import arguments, kit
from .files import write_atomically

OUT_DIR = "build/extracted"
WORK_DIR = "build/work/extract"
COMPARE_DIR = "build/work/compare"

MAGIC_SECONDS = 300
NETGEN_SECONDS = 300

MARKER = "EXTRACT FINISHED"
TCL_DIR = Path(__file__).with_name("tcl")


class ExtractError(Exception):
    """Extraction could not be done or gave an unusable netlist."""


class CompareError(ExtractError):
    """The comparison found a difference (mismatch) or could not be made. report is netgen's report, if it wrote one."""

    def __init__(self, message, cell, report=None, mismatch=False):
        super().__init__(message)
        self.cell = cell
        self.report = report
        self.mismatch = mismatch

    def __reduce__(self):
        return type(self), (str(self), self.cell, self.report, self.mismatch)


@dataclass
class Result:
    cell: str
    netlist: Path = None
    extract_seconds: float = 0.0
    compare_seconds: float = 0.0
    report: Path = None
    error: str = None


# Running the tools

def tcl_word(text):
    """text as one Tcl word."""
    text = str(text)
    if re.fullmatch(r"[\w./+-]+", text):
        return text
    if re.search(r"[{}\\\n]", text):
        raise ExtractError(f"cannot pass {text!r} to Tcl: it holds a brace, a backslash or a line break")
    return "{" + text + "}"


def magic_log_problem(text, cell, marker, source=""):
    """The first problem of a Magic log: an error line, no end marker, or no line saying that it read cell."""
    lines = [line.strip() for line in text.splitlines()]
    errors = [line for line in lines if line.startswith("Error:")]
    if errors:
        return f"Magic: {errors[0][len('Error:'):].strip()}"
    if marker not in lines:
        return "Magic stopped before the end of its script"
    if not any(re.fullmatch(rf"Cell {re.escape(cell)} read from {source}.*", line) for line in lines):
        return f"Magic did not say that it read {cell}"
    return None


def fill(template_name, **values):
    """A script of deltanoise/tcl filled with values, each already a Tcl word."""
    path = TCL_DIR / template_name
    try:
        text = path.read_text()
    except OSError as problem:
        raise ExtractError(f"cannot read the script template {path}: {problem}") from problem
    try:
        return string.Template(text).substitute(values)
    except (KeyError, ValueError) as problem:
        raise ExtractError(f"the script template {path} does not fit its values: {problem!r}") from problem


def tool(name):
    found = shutil.which(name)
    if not found:
        raise ExtractError(f"{name} is not on PATH")
    return found


def run(command, folder, log, seconds, what):
    """Run command in folder, keeping its stdout and stderr in log. Returns the output."""
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=seconds)
    except subprocess.TimeoutExpired as problem:
        output = problem.output or ""
        log.write_text(output if isinstance(output, str) else output.decode(errors="replace"))
        raise ExtractError(f"{what} took longer than {seconds} s; see {log}") from problem
    except OSError as problem:
        raise ExtractError(f"{what} could not start: {problem}") from problem
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise ExtractError(f"{what} exited with status {done.returncode}; see {log}")
    return done.stdout


def fresh(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


# Extraction

def magic_rcfile():
    path = kit.pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise ExtractError(f"the kit's Magic startup file {path} is missing")
    return path


def run_magic(cell, folder):
    """Extract cell in folder. Returns the path of Magic's netlist."""
    magic = tool("magic")
    layout = kit.layout_dir() / f"{cell}.mag"
    if not layout.is_file():
        raise ExtractError(f"{cell}: the kit has no layout {layout}")
    output = f"{cell}.magic.spice"
    script = folder / "extract.tcl"
    script.write_text(fill("extract.tcl", layout_dir=tcl_word(kit.layout_dir()), cell=tcl_word(cell), output=tcl_word(output)))
    log = folder / "magic.log"
    text = run([magic, "-dnull", "-noconsole", "-rcfile", str(magic_rcfile()), script.name], folder, log, MAGIC_SECONDS, f"{cell}: Magic")
    problem = magic_log_problem(text, cell, MARKER, "path ")
    if problem:
        raise ExtractError(f"{cell}: {problem}; see {log}")
    netlist = folder / output
    if not netlist.is_file():
        raise ExtractError(f"{cell}: Magic wrote no netlist; see {log}")
    return netlist


def subckt_lines(lines, cell):
    """The first and one-past-last index of cell's .subckt card, continuation lines included."""
    for first, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            end = first + 1
            while end < len(lines) and lines[end].startswith("+"):
                end += 1
            return first, end
    return None


def subckt_ports(lines, cell):
    found = subckt_lines(lines, cell)
    if found is None:
        return None
    first, end = found
    words = " ".join([lines[first], *(line[1:] for line in lines[first + 1:end])]).split()
    return [word for word in words[2:] if "=" not in word]


# Group the element kinds in writing order
ELEMENT_GROUPS = (("X", "M"), ("C",), ("D",), ("R",))


def element_line(words, continuations, cell, kind):
    """An element's text after its name and its continuation lines, checked for its kind."""
    shown = " ".join(words + [line.strip() for line in continuations])
    if kind == "C":
        every = words + [word for line in continuations for word in line[1:].split()]
        if len(every) != 4:
            raise ExtractError(f"{cell}: cannot read the capacitor line {shown!r}: it needs a name, two nodes and a value")
        return " ".join(sorted(every[1:3]) + every[3:]), []
    if len(words) + sum(len(line[1:].split()) for line in continuations) < 4:
        raise ExtractError(f"{cell}: the element line {shown!r} has too few fields")
    return " ".join(words[1:]), continuations


def canonical(lines, cell):
    """The lines between cell's .subckt card and its .ends with the elements in a fixed order: devices,
    capacitors, diodes, then resistors, each group sorted by its text after the name and numbered from 0.
    Comment and blank lines keep their places."""
    items = []
    for line in lines:
        line = line.rstrip()
        if line.startswith("+"):
            if not items or isinstance(items[-1], str):
                raise ExtractError(f"{cell}: the continuation line {line!r} follows no element line")
            items[-1][1].append(line)
        elif not line or line.startswith("*"):
            items.append(line)
        else:
            items.append((line.split(), []))

    # Refuse what a cell should not hold
    elements = [item for item in items if not isinstance(item, str)]
    known = {kind for group in ELEMENT_GROUPS for kind in group}
    for words, continuations in elements:
        if words[0][0].upper() not in known:
            shown = " ".join(words + [line.strip() for line in continuations])
            raise ExtractError(f"{cell}: Magic's subcircuit holds the line {shown!r}, which an extracted cell should not hold")

    # Sort each group and number it
    ordered = []
    for group in ELEMENT_GROUPS:
        members = []
        for words, continuations in elements:
            kind = words[0][0].upper()
            if kind in group:
                text, rest = element_line(words, continuations, cell, kind)
                members.append((text, rest, words[0][0]))
        members.sort(key=lambda member: (member[0], member[1]))
        ordered += [[f"{letter}{number} {text}", *rest] for number, (text, rest, letter) in enumerate(members)]

    # Put the elements back around the comments
    sequence = iter(ordered)
    result = []
    for item in items:
        result += [item] if isinstance(item, str) else next(sequence)
    return result


def in_kit_order(text, cell):
    """Magic's netlist with cell's .subckt card in the kit subcircuit's port order and its elements in canonical order."""
    lines = text.splitlines()
    found = subckt_lines(lines, cell)
    if found is None:
        raise ExtractError(f"{cell}: Magic's netlist has no .subckt {cell}")
    first, end = found
    if any("=" in word for word in " ".join(lines[first:end]).split()):
        raise ExtractError(f"{cell}: Magic's .subckt card has parameters, which this reader does not expect")
    have = subckt_ports(lines, cell)
    want = kit.ports(cell)
    missing = [port for port in want if port not in have]
    extra = [port for port in have if port not in want]
    if missing or extra or len(have) != len(set(have)):
        parts = []
        if missing:
            parts.append(f"lacks the kit's port(s) {' '.join(missing)}")
        if extra:
            parts.append(f"has port(s) {' '.join(extra)} that the kit's subcircuit lacks")
        if len(have) != len(set(have)):
            parts.append("names a port twice")
        raise ExtractError(f"{cell}: Magic's subcircuit {' and '.join(parts)}")
    body = lines[end:]
    ends = [index for index, line in enumerate(body) if line.split()[:1] and line.split()[0].lower() == ".ends"]
    if not ends:
        raise ExtractError(f"{cell}: Magic's netlist has no .ends after .subckt {cell}")
    devices = [line for line in body[:ends[0]] if line[:1].upper() in ("X", "M")]
    if not devices:
        raise ExtractError(f"{cell}: Magic's netlist holds no transistor")
    note = [f"* Ports in the order of the kit's subcircuit (deltanoise.extract); Magic's order was {' '.join(have)}"]
    card = [f".subckt {cell} {' '.join(want)}"]
    elements = canonical(body[:ends[0]], cell)
    return "\n".join(lines[:first] + note + card + elements + body[ends[0]:]) + "\n"


def extract_cell(cell, out_dir=OUT_DIR, work_dir=WORK_DIR):
    """Extract one cell to OUT/CELL.spice. Returns the netlist's path."""
    kit.check_cell(cell)
    folder = fresh(Path(work_dir) / cell)
    netlist = run_magic(cell, folder.resolve())
    text = in_kit_order(netlist.read_text(), cell)
    target = Path(out_dir) / f"{cell}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    write_atomically(target, text)
    return target


# Comparison

def netgen_setup():
    path = kit.pdk_root() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    if not path.is_file():
        raise ExtractError(f"the kit's netgen setup {path} is missing")
    return path


def compare(cell, netlist_path, work_dir=COMPARE_DIR):
    """Compare an extracted netlist with the kit's schematic of cell. Returns netgen's report on a match
    and raises CompareError on a difference or when the comparison cannot be made."""
    try:
        kit.check_cell(cell)
    except kit.KitError as problem:
        raise CompareError(f"{cell}: {problem}", cell) from problem
    netlist = Path(netlist_path)
    try:
        text = netlist.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise CompareError(f"{cell}: cannot read the netlist {netlist}: {problem}", cell) from problem
    lines = text.splitlines()
    ports = subckt_ports(lines, cell)
    if ports is None:
        raise CompareError(f"{cell}: {netlist} has no .subckt {cell}", cell, mismatch=True)
    if ports != kit.ports(cell):
        raise CompareError(f"{cell}: the ports of {netlist} are {' '.join(ports)}, not the kit's {' '.join(kit.ports(cell))}", cell, mismatch=True)
    try:
        netgen = tool("netgen")
        schematic = kit.schematic_netlist()
        if not schematic.is_file():
            raise ExtractError(f"the kit's schematic netlist {schematic} is missing")
        folder = fresh(Path(work_dir) / cell).resolve()
        setup = folder / "setup.tcl"
        setup.write_text(fill("lvs_setup.tcl", kit_setup=tcl_word(netgen_setup())))
        report = folder / "lvs.report"
        log = folder / "netgen.log"
        output = run([netgen, "-batch", "lvs", f"{tcl_word(netlist.resolve())} {cell}", f"{tcl_word(schematic)} {cell}", setup.name, report.name],
                     folder, log, NETGEN_SECONDS, f"{cell}: netgen")
    except kit.KitError as problem:
        raise CompareError(f"{cell}: {problem}", cell) from problem
    except ExtractError as problem:
        message = str(problem)
        raise CompareError(message if message.startswith(f"{cell}:") else f"{cell}: {message}", cell) from problem
    relative = os.path.relpath(report)
    shown = report if relative.startswith("..") else Path(relative)
    trouble = [line.strip() for line in output.splitlines()
               if re.search(r"\(ignoring\)|errors reading the setup|^Error|Cannot find|Cannot read|does not exist|Both cells", line.strip())]
    if trouble:
        raise CompareError(f"{cell}: netgen: {trouble[0]}; see {log}", cell)
    if "LVS Done." not in [line.strip() for line in output.splitlines()]:
        raise CompareError(f"{cell}: netgen did not finish its comparison; see {log}", cell)
    try:
        report_text = report.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise CompareError(f"{cell}: cannot read netgen's report {shown}: {problem}", cell, shown) from problem
    problems = verdict(report_text, cell)
    if problems:
        raise CompareError(f"{cell} does not match the kit's schematic: {'; '.join(problems)}; see {shown}", cell, shown, mismatch=True)
    return shown


# A class row gives its device count, or the count before and after netgen joined parallel devices.
SUMMARY_ROW = re.compile(r"(?:(?P<kind>\S+) \((?P<count>\d+(?:->\d+)?)\)|(?P<none>\(no matching element\))"
                         r"|Number of (?P<total>devices|nets): (?P<number>\d+))(?P<bad> \*\*Mismatch\*\*)?")


def verdict(text, cell):
    """What netgen's report says is wrong with the top cell; empty for a unique match without property errors.
    Whatever part of the report cannot be read is itself a problem."""
    lines = [line.rstrip() for line in text.splitlines()]
    problems = []

    # The top cell's summary: device classes and counts, then a line on the match.
    header = re.compile(rf"Circuit 1: {re.escape(cell)}\s*\|Circuit 2: {re.escape(cell)}\s*")
    starts = [index for index, line in enumerate(lines[:-1]) if line == "Subcircuit summary:" and header.fullmatch(lines[index + 1])]
    if not starts:
        return [f"the report has no summary for {cell}"]
    index = starts[-1] + 2
    if index >= len(lines) or not re.fullmatch(r"-+\|-+", lines[index]):
        return ["the report's summary has no column rule"]
    index += 1
    totals = {}
    while index < len(lines) and not re.fullmatch(r"-+", lines[index]):
        line = lines[index]
        if "|" not in line:
            return [f"cannot read the summary line {line.strip()!r}"]
        sides = [side.strip() for side in line.split("|", 1)]
        rows = [SUMMARY_ROW.fullmatch(side) for side in sides]
        sides = [side.replace("**Mismatch**", "").strip() for side in sides]
        if not all(rows):
            return [f"cannot read the summary line {line.strip()!r}"]
        if rows[0]["total"] or rows[1]["total"]:
            if rows[0]["total"] != rows[1]["total"]:
                return [f"cannot read the summary line {line.strip()!r}"]
            totals[rows[0]["total"]] = (int(rows[0]["number"]), int(rows[1]["number"]))
            if rows[0]["bad"] or rows[1]["bad"] or rows[0]["number"] != rows[1]["number"]:
                problems.append(f"{rows[0]['total']}: {rows[0]['number']} extracted, {rows[1]['number']} in the schematic")
        elif (rows[0]["none"] or rows[1]["none"] or rows[0]["bad"] or rows[1]["bad"]
              or rows[0]["kind"] != rows[1]["kind"] or rows[0]["count"] != rows[1]["count"]):
            problems.append(f"devices {sides[0]} extracted against {sides[1]} in the schematic")
        index += 1
    if index >= len(lines):
        return ["the report's summary has no end"]
    for total in ("devices", "nets"):
        if total not in totals:
            problems.append(f"the summary gives no number of {total}")
    index += 1
    said = []
    while index < len(lines) and lines[index].strip() and lines[index] != "Subcircuit pins:":
        said.append(lines[index].strip())
        index += 1
    if not said:
        problems.append("the summary is followed by no verdict")
    elif said[0] != "Netlists match uniquely.":
        problems.append(" ".join(said[:4]))

    # The top cell's pins, each matched by name.
    while index < len(lines) and lines[index] != "Subcircuit pins:":
        index += 1
    pins = []
    if index + 2 < len(lines) and header.fullmatch(lines[index + 1]) and re.fullmatch(r"-+\|-+", lines[index + 2]):
        index += 3
        while index < len(lines) and not re.fullmatch(r"-+", lines[index]):
            sides = [side.replace("**Mismatch**", "").strip() for side in lines[index].split("|", 1)]
            if len(sides) != 2 or sides[0] != sides[1] or "**Mismatch**" in lines[index]:
                problems.append(f"pins {sides[0]} and {sides[-1]} do not match")
            else:
                pins.append(sides[0])
            index += 1
        if sorted(pins) != sorted(kit.ports(cell)):
            problems.append(f"netgen matched the pins {' '.join(sorted(pins))}, not the kit's {' '.join(sorted(kit.ports(cell)))}")
    else:
        problems.append(f"the report has no pin list for {cell}")

    # The final result: a unique match and nothing else.
    finals = [index for index, line in enumerate(lines) if line.startswith("Final result:")]
    if not finals:
        problems.append("the report has no final result")
    else:
        rest = [lines[finals[-1]][len("Final result:"):].strip(), *(line.strip() for line in lines[finals[-1] + 1:])]
        rest = [line for line in rest if line and line != "."]
        if rest != ["Circuits match uniquely."]:
            problems.append("final result: " + " ".join(rest[:4]) if rest else "the final result is empty")
    return list(dict.fromkeys(problems))


# Running every cell

def _one(cell, out_dir, work_dir, compare_dir):
    result = Result(cell)
    try:
        start = time.monotonic()
        result.netlist = extract_cell(cell, out_dir, work_dir)
        result.extract_seconds = time.monotonic() - start
        start = time.monotonic()
        try:
            result.report = compare(cell, result.netlist, compare_dir)
        finally:
            result.compare_seconds = time.monotonic() - start
    except CompareError as problem:
        result.report = problem.report
        result.error = str(problem)
    except (ExtractError, kit.KitError) as problem:
        result.error = str(problem)
    return result


def extract(cells, out_dir=OUT_DIR, jobs=None, work_dir=WORK_DIR, compare_dir=COMPARE_DIR, progress=None):
    """Extract cells to OUT/CELL.spice and compare each with the kit's schematic.

    Returns one Result for each cell, in the order given, and raises ExtractError, naming every cell that
    failed, if any failed. progress, if given, is called with each Result as it comes in."""
    cells = list(cells)
    if not cells:
        raise ExtractError("no cell to extract")
    if jobs is not None and jobs < 1:
        raise ExtractError(f"jobs must be at least 1, not {jobs}")
    named, unknown = [], []
    for cell in cells:
        try:
            named.append(arguments.cell_name(cell))
        except kit.KitError as error:
            unknown.append(str(error))
    if unknown:
        raise kit.KitError(f"{'; '.join(unknown)}; nothing was extracted")
    cells = list(dict.fromkeys(named))
    tool("magic")
    tool("netgen")
    magic_rcfile()
    netgen_setup()
    workers = min(len(cells), jobs or len(os.sched_getaffinity(0)))
    results = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_one, cell, str(out_dir), str(work_dir), str(compare_dir)) for cell in cells]
        try:
            for future in as_completed(futures):
                result = future.result()
                results[result.cell] = result
                if progress:
                    progress(result)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    ordered = [results[cell] for cell in cells]
    failed = [result for result in ordered if result.error]
    if failed:
        error = ExtractError("; ".join(result.error for result in failed))
        error.results = ordered
        raise error
    return ordered


# Command line

def describe(result):
    if result.error:
        return f"FAIL {result.error}"
    return (f"match {result.cell}: extracted in {result.extract_seconds:.2f} s, compared in {result.compare_seconds:.2f} s"
            f" -> {result.netlist}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="deltanoise extract", description="Extract the kit's cells with Magic and compare them with the kit's schematic.")
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help=f"cells to extract, by full name or by name within {kit.LIBRARY} (default: the {len(kit.CELLS)} cells of the bench)")
    parser.add_argument("--out", default=OUT_DIR, help=f"folder for CELL.spice (default {OUT_DIR})")
    parser.add_argument("--jobs", type=arguments.at_least(1), help="cells extracted at once (default: one for each processor)")
    parser.add_argument("--compare", metavar="CELL", help="only compare an extracted netlist of CELL with the kit's schematic")
    parser.add_argument("--netlist", metavar="PATH", help="the netlist to compare (default OUT/CELL.spice)")
    args = parser.parse_args(argv)

    if args.compare:
        if args.cells or args.jobs is not None:
            parser.error("--compare takes one cell and neither other cells nor --jobs")
        try:
            cell = arguments.cell_name(args.compare)
        except kit.KitError as problem:
            print(f"cannot compare {args.compare}: {problem}", flush=True)
            return 1
        netlist = args.netlist or str(Path(args.out) / f"{cell}.spice")
        try:
            report = compare(cell, netlist)
        except CompareError as problem:
            print(f"{'mismatch' if problem.mismatch else 'cannot compare'} {cell}: {problem}", flush=True)
            return 1
        print(f"match {cell}", flush=True)
        print(f"report: {report}", flush=True)
        return 0
    if args.netlist:
        parser.error("--netlist goes with --compare")

    cells = args.cells or list(kit.CELLS)
    start = time.monotonic()
    try:
        results = extract(cells, args.out, args.jobs, progress=lambda result: print(describe(result), flush=True))
    except ExtractError as problem:
        print(f"deltanoise extract failed after {time.monotonic() - start:.1f} s: {problem}", file=sys.stderr, flush=True)
        return 1
    except kit.KitError as problem:
        print(f"deltanoise extract: {problem}", file=sys.stderr, flush=True)
        return 1
    print(f"{len(results)} cell(s) extracted and matched in {time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
