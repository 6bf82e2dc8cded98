"""ngspice runner and result cache."""

import ast
import functools
import hashlib
import inspect
import json
import multiprocessing
import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import kit
from .files import write_atomically

# chgtol is set far below ngspice's 1e-14 C so that the time-step control also follows a node that holds
# a few femtocoulombs, such as a victim of 20 fF with a glitch of tens of millivolts
DEFAULT_OPTIONS = {"reltol": "1e-4", "abstol": "1e-13", "vntol": "1e-7", "chgtol": "1e-18", "method": "trap"}

DECKS = Path(__file__).parent / "decks"

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"

# Lines of an ngspice log that make its results worthless
_FATAL = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"not positive definite|no such command|unable to open|undefined parameter|singular matrix|"
    r"too (few|many) parameters for subcircuit|could not find|unknown subckt|gmin stepping failed|"
    r"source stepping failed",
    re.I | re.M,
)


class SpiceError(Exception):
    pass


@dataclass
class Result:
    """Figures of every point of one deck, or the reason it failed."""

    key: str
    values: dict = field(default_factory=dict)
    failed: str = ""
    cached: bool = False

    def need(self, context=""):
        if self.failed:
            raise SpiceError(f"{context}: {self.failed}" if context else self.failed)
        return self.values


def template(name):
    return Template((DECKS / name).read_text())


def options_line(options=None):
    merged = dict(DEFAULT_OPTIONS) | dict(options or {})
    return ".option " + " ".join(f"{key}={value}" for key, value in merged.items())


def header(corner_name, options=None):
    """Model library, temperature, supply parameter and options of one corner."""
    corner = kit.corner(corner_name)
    return header_for(corner.process, corner.vdd, corner.temp, options)


def header_for(process, vdd, temp, options=None):
    """Model library of one process section, temperature, supply parameter and options."""
    return "\n".join([
        f".lib {kit.model_library()} {kit.process(process)}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        options_line(options),
    ]) + "\n"


@functools.cache
def _version_text():
    found = shutil.which("ngspice")
    if not found:
        raise SpiceError("ngspice is not on PATH")
    return Path(found), subprocess.run([found, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL, env=_environment()).stdout


def version():
    text = _version_text()[1]
    match = re.search(r"ngspice-(\S+)", text)
    if not match:
        raise SpiceError(f"cannot read the ngspice version from {text[:80]!r}")
    return match[1]


@functools.cache
def installation_digest():
    """Hash of ngspice's full version text and of the start-up script that it reads from its installation."""
    found, text = _version_text()
    script = found.resolve().parent.parent / "share" / "ngspice" / "scripts" / "spinit"
    if not script.is_file():
        raise SpiceError(f"ngspice's start-up script {script} is missing")
    return hashlib.sha256(text.encode() + script.read_bytes()).hexdigest()


def _environment(folder=None):
    """The environment of an ngspice run, without the variables that would load other start-up files."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("SPICE_", "NGSPICE"))}
    environment |= {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    if folder is not None:
        environment["SPICE_USERINIT_DIR"] = str(Path(folder).resolve())
    return environment


# Content hashing

_INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(?:\s+(\S+))?\s*$", re.I | re.M)


@functools.cache
def _own_digest(path, stamp):
    """SHA-256 of one file's text and the targets that it includes.

    Each include's path is left out of the text, and the tree's digest takes the target's content in its
    place, so that a copy of the project, whose wrappers name the copied netlists, keys its decks as the
    project does.
    """
    path = Path(path)
    text = path.read_text(errors="replace")
    targets = []

    def unnamed(match):
        if match[1].lower() == "lib" and match[3] is None:
            return match[0]
        target = (path.parent / match[2].strip("\"'")).resolve()
        if target != path.resolve():
            targets.append(str(target))
        return f".{match[1].lower()} <>" + (f" {match[3]}" if match[3] else "")

    own = _INCLUDE.sub(unnamed, text)
    return hashlib.sha256(own.encode()).hexdigest(), tuple(targets)


def _stamp(path):
    status = os.stat(path)
    return status.st_mtime_ns, status.st_size


def _digest_of(path, seen, visited):
    """Hash of a file and of every file that it includes, each read anew when its stamp changes; visited
    collects the stamp of every file of the tree."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"included file {path} is missing")
    resolved = str(path.resolve())
    visited[resolved] = _stamp(resolved)
    own, targets = _own_digest(resolved, visited[resolved])
    digest = hashlib.sha256(own.encode())
    for target in targets:
        if target not in seen:
            digest.update(_digest_of(target, (*seen, resolved), visited).encode())
    return digest.hexdigest()


# Digest of each include tree with the stamps of its files
_trees = {}


def file_digest(path):
    """Hash of a file's content and of the files that it includes. A tree is walked again only when a
    file of it changes its stamp, because the kit's model library reaches its 194 files by 2,186 includes."""
    resolved = str(Path(path).resolve())
    known = _trees.get(resolved)
    if known:
        try:
            if all(_stamp(file) == stamp for file, stamp in known[1].items()):
                return known[0]
        except OSError:
            pass
    visited = {}
    digest = _digest_of(path, (), visited)
    _trees[resolved] = (digest, visited)
    return digest


def circuit_digest(text, folder="."):
    """Hash of a deck with each included file replaced by its content's hash, and each library section by
    the hash of its statements as ngspice reads them, so that equal content hits."""

    def replace(match):
        target = Path(match[2].strip("\"'"))
        if not target.is_absolute():
            target = Path(folder) / target
        if match[1].lower() == "lib" and match[3]:
            return f".lib <{section_digest(target, match[3])}>"
        return f".{match[1].lower()} <{file_digest(target)}>"

    lines = [line.rstrip() for line in _INCLUDE.sub(replace, text).split("\n")]
    # Drop comment lines and the title so that renaming a deck does not miss
    body = [line for line in lines[1:] if line.strip() and not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(body).encode()).hexdigest()


PACKAGE = Path(__file__).resolve().parent


def _module_file(name):
    """The source file of a module of this package, or None for any other module."""
    parts = name.split(".")
    if parts[0] != PACKAGE.name:
        return None
    base = PACKAGE.parent.joinpath(*parts)
    if base.with_suffix(".py").is_file():
        return base.with_suffix(".py")
    if (base / "__init__.py").is_file():
        return base / "__init__.py"
    return None


def _module_name(path):
    """The dotted name of a source file of this package, or None for any other file."""
    try:
        parts = list(Path(path).resolve().relative_to(PACKAGE.parent).with_suffix("").parts)
    except ValueError:
        return None
    if parts and parts[-1] == "__init__":
        parts = parts[:-1]
    return ".".join(parts) if parts and parts[0] == PACKAGE.name else None


def _parsed(path, name):
    """A source file's syntax without comments, docstrings or layout, the package modules that it imports
    anywhere in its text, and the deck templates that it fills; parsed again only when its stamp changes."""
    status = path.stat()
    return _parsed_at(str(path), name, (status.st_mtime_ns, status.st_size))


@functools.cache
def _parsed_at(path, name, stamp):
    path = Path(path)
    tree = ast.parse(path.read_bytes(), str(path))
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]

    # Drop docstrings, which no code of the package reads
    for node in ast.walk(tree):
        if (isinstance(node, (ast.Module, ast.ClassDef, ast.FunctionDef, ast.AsyncFunctionDef)) and node.body
                and isinstance(node.body[0], ast.Expr) and isinstance(node.body[0].value, ast.Constant)
                and isinstance(node.body[0].value.value, str)):
            node.body = node.body[1:] or [ast.Pass()]

    imported, templates = set(), set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            imported |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                words = package.split(".")
                words = words[:len(words) - node.level + 1]
                base = ".".join(words + ([node.module] if node.module else []))
            else:
                base = node.module

            # Count the package itself only for a name that is not one of its modules
            for alias in node.names:
                imported.add(f"{base}.{alias.name}" if _module_file(f"{base}.{alias.name}") else base)
        elif (isinstance(node, ast.Call) and node.args and isinstance(node.args[0], ast.Constant)
              and isinstance(node.args[0].value, str)
              and (getattr(node.func, "attr", None) == "template" or getattr(node.func, "id", None) == "template")):
            templates.add(node.args[0].value)
    return ast.dump(tree), {module for module in imported if _module_file(module)}, templates


def _source_digest(starts):
    """Hash of the source files {module name: path}, of every module of this package that they import,
    directly or through each other, and of the deck templates that those fill."""
    files, waiting = {}, sorted(starts.items())
    while waiting:
        name, path = waiting.pop()
        if name in files:
            continue
        if path is None or not path.is_file():
            raise SpiceError(f"cannot find the source of module {name}")
        files[name] = _parsed(path, name)
        waiting += [(module, _module_file(module)) for module in sorted(files[name][1] - set(files))]
    digest = hashlib.sha256()
    for name in sorted(files):
        syntax, _, templates = files[name]
        digest.update(name.encode())
        digest.update(syntax.encode())
        for template_name in sorted(templates):
            path = DECKS / template_name
            if not path.is_file():
                raise SpiceError(f"module {name} fills the deck template {template_name}, which is missing")
            digest.update(template_name.encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


def module_digest(*names):
    """Hash of the named modules of this package and of the package modules that they import."""
    return _source_digest({name: _module_file(name) for name in names})


def code_digest(*functions):
    """Hash of the measuring functions, their modules and the package modules that those import.

    A measuring function calls helpers in other modules, so a changed helper must miss the cache as surely
    as a changed function, while a module that it never imports (the 4-pi reduction, say) leaves it alone.
    Comments, docstrings and layout are left out, so rewording them misses nothing.
    """
    # Name a module by its file, because a bench run as python3 -m is __main__ to itself
    starts = {}
    for function in functions:
        found = inspect.getsourcefile(function)
        path = Path(found).resolve() if found else None
        starts[(_module_name(path) if path else None) or function.__module__] = path
    digest = hashlib.sha256(_source_digest(starts).encode())
    for function in functions:
        digest.update(function.__qualname__.encode())
    return digest.hexdigest()


def cache_key(text, measure, parameters=None, folder="."):
    parts = {
        "circuit": circuit_digest(text, folder),
        "ngspice": installation_digest(),
        "measure": code_digest(measure),
        "parameters": parameters or {},
    }
    return hashlib.sha256(json.dumps(parts, sort_keys=True, default=str).encode()).hexdigest()


# Headers as ngspice resolves them

# The random seed is left out of a header's key while every mismatch switch of the models is off, because
# the decks hold no random source
SEED_OPTIONS = ("seed",)
SWITCH = re.compile(r"^mc_\w*switch$")


def _joined(text):
    """Statements of a SPICE text, continuation lines joined, without comments or blank lines."""
    statements = []
    for line in text.split("\n"):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.sub(r"\s\$.*$", "", stripped)
        if stripped.startswith("+") and statements:
            statements[-1] += " " + stripped[1:].strip()
        else:
            statements.append(stripped)
    return tuple(statements)


def _prepared(statements):
    """Each statement's words and its text in lower case with the blanks around each = taken out."""
    return tuple((statement.split(), re.sub(r"\s*=\s*", "=", " ".join(statement.split()).lower())) for statement in statements)


@functools.cache
def _statements(path, stamp):
    return _prepared(_joined(Path(path).read_text(errors="replace"))), _content_digest(path, stamp)


@functools.cache
def _content_digest(path, stamp):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _file_statements(path, visited=None):
    """A file's statements; visited maps the path as the include wrote it to its target and content hash."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"included file {path} is missing")
    resolved = str(path.resolve())
    statements, digest = _statements(resolved, _stamp(resolved))
    if visited is not None:
        visited[str(path)] = [resolved, digest]
    return statements


def _section(path, name, visited=None):
    """Statements of one .lib section of a library file."""
    statements = _file_statements(path, visited)
    for start, (words, _) in enumerate(statements):
        if len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == name.lower():
            for end in range(start + 1, len(statements)):
                if statements[end][0][0].lower() == ".endl":
                    return statements[start + 1:end]
            raise SpiceError(f"section {name} of {path} has no .endl")
    raise SpiceError(f"{path} has no section {name}")


def _option_value(text):
    try:
        return repr(float(text))
    except ValueError:
        return text.lower()


def _walk(statements, folder, found, stack):
    skipping = False
    for words, normal in statements:
        statement = " ".join(words)
        command = words[0].lower()
        if skipping:
            skipping = command != ".endl"
            continue
        if command in (".include", ".inc") or (command == ".lib" and len(words) == 3):
            if len(words) < 2:
                raise SpiceError(f"cannot read {statement!r}")
            written = Path(words[1].strip("\"'"))
            written = written if written.is_absolute() else Path(folder) / written
            target = written.resolve()
            if str(target) in stack:
                raise SpiceError(f"{target} includes itself")
            visited = found.get("visited")
            inner = _section(written, words[2], visited) if command == ".lib" else _file_statements(written, visited)
            _walk(inner, target.parent, found, (*stack, str(target)))
        elif command == ".lib" and len(words) == 2:
            skipping = True
        elif command == ".temp" and len(words) == 2:
            found["temp"] = float(words[1])
        elif command in (".option", ".options"):
            for word in re.sub(r"\s*=\s*", "=", " ".join(words[1:])).split():
                name, equals, value = word.partition("=")
                found["options"][name.lower()] = _option_value(value) if equals else "set"
        elif command in (".lib", ".endl", ".temp", ".control", ".endc", ".end"):
            raise SpiceError(f"a header cannot hold {statement!r}")
        else:
            found["statements"].update(normal.encode() + b"\n")
            if command == ".param":
                found["switches"] |= {name: value for name, value in re.findall(r"(\w+)=(\S+)", normal) if SWITCH.match(name)}


def resolved_header(text, folder="."):
    """What ngspice makes of a header: a hash of its statements in order, with each included file and
    selected library section read in, and its temperature and options.

    File names, comments and layout drop out, so two headers that load the same models in the same order
    at the same supply, temperature and options resolve alike, and two process sections do not.
    """

    def walk():
        visited = {}
        found = {"statements": hashlib.sha256(), "temp": None, "options": {}, "switches": {}, "visited": visited}
        _walk(_prepared(_joined(text)), folder, found, ())
        options = found["options"]
        if all(_option_value(value) == "0.0" for value in found["switches"].values()):
            options = {name: value for name, value in options.items() if name not in SEED_OPTIONS}
        return {"statements": found["statements"].hexdigest(), "temp": found["temp"], "options": dict(sorted(options.items()))}, visited

    return _kept("header", [text, str(Path(folder).resolve())], walk)


def section_digest(path, name):
    """Hash of one .lib section of a library file, with the files that it includes read in."""
    resolved = str(Path(path).resolve())

    def walk():
        visited = {}
        found = {"statements": hashlib.sha256(), "temp": None, "options": {}, "switches": {}, "visited": visited}
        _walk(_section(path, name, visited), Path(resolved).parent, found, (resolved,))
        digest = hashlib.sha256(json.dumps({"statements": found["statements"].hexdigest(), "temp": found["temp"],
                                            "options": found["options"]}, sort_keys=True).encode()).hexdigest()
        return digest, visited

    return _kept("section", [resolved, name.lower()], walk)


# Resolutions kept with the files that they read

_resolutions = {}


@functools.cache
def _resolver_digest():
    source = "".join(inspect.getsource(function) for function in (_joined, _prepared, _statements, _walk, _section, _file_statements,
                                                                   _option_value, resolved_header, section_digest))
    source += repr((SEED_OPTIONS, SWITCH.pattern))
    return hashlib.sha256(source.encode()).hexdigest()


def _same_stamps(stamps):
    try:
        return all(_stamp(file) == stamp for file, stamp in stamps.items())
    except OSError:
        return False


def _same_files(files):
    """Whether every include still reaches the same target with the same content. A stamp is not enough
    across processes, because the kit's files all carry one modification time."""
    try:
        for written, (resolved, digest) in files.items():
            if str(Path(written).resolve()) != resolved or _content_digest(resolved, _stamp(resolved)) != digest:
                return False
    except (OSError, TypeError, ValueError):
        return False
    return True


def _kept(kind, name, resolve):
    """resolve() -> (value, {include as written: [target, content hash]}), kept in this process by the stamps
    of its files and under the cache folder by their targets and content, and run again when one of those
    or the resolver's source changes. Reading the model files of one section takes most of a second, which
    every command would pay again, and hashing them a few hundredths."""
    name = [kind, _resolver_digest(), *name]
    text = json.dumps(name)
    known = _resolutions.get(text)
    if known is not None and _same_stamps(known[1]):
        return known[0]
    path = cache_dir() / "resolved" / f"{kind}-{hashlib.sha256(text.encode()).hexdigest()}.json"
    try:
        data = json.loads(path.read_text())
        if data["name"] == name and _same_files(data["files"]):
            _resolutions[text] = (data["value"], {resolved: _stamp(resolved) for resolved, _ in data["files"].values()})
            return data["value"]
    except (OSError, ValueError, KeyError, TypeError, AttributeError):
        pass
    value, files = resolve()
    _resolutions[text] = (value, {resolved: _stamp(resolved) for resolved, _ in files.values()})
    write_atomically(path, json.dumps({"name": name, "value": value, "files": files}))
    return value


def header_key(text, folder="."):
    return hashlib.sha256(json.dumps(resolved_header(text, folder), sort_keys=True).encode()).hexdigest()


# Running

def cache_dir():
    return Path(os.environ.get("DELTANOISE_CACHE", "build/cache"))


def work_dir():
    return Path(os.environ.get("DELTANOISE_WORK", "build/work"))


def _load(key):
    path = cache_dir() / key[:2] / f"{key}.json"
    if not path.is_file():
        return None
    data = json.loads(path.read_text())
    return Result(key, data["values"], data["failed"], cached=True)


def _store(result):
    path = cache_dir() / result.key[:2] / f"{result.key}.json"
    write_atomically(path, json.dumps({"values": result.values, "failed": result.failed}))


def fatal_lines(log):
    return [line.strip()[:160] for line in log.split("\n") if _FATAL.search(line)]


def simulate(text, folder):
    """Run one deck in batch mode in its folder; return the log and the exit status."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=_environment(folder))
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    return log, done.returncode


def run(text, measure, parameters=None, folder=None):
    """Simulate a deck unless its result is cached, and measure it with measure(folder, log, parameters)."""
    key = cache_key(text, measure, parameters)
    found = _load(key)
    if found:
        return found
    return _simulated(key, text, measure, parameters, folder)


def _simulated(key, text, measure, parameters=None, folder=None):
    folder = Path(folder or _worker_folder())
    if folder.exists():
        shutil.rmtree(folder)
    log, status = simulate(text, folder)
    fatal = fatal_lines(log)
    result = Result(key)

    # Keep a run that ngspice did not finish out of the cache, because it says nothing about the deck
    if status != 0 and not fatal:
        result.failed = f"ngspice ended with status {status} and no error line"
        return result
    if fatal:
        result.failed = f"ngspice (status {status}): " + "; ".join(fatal[:3])
    else:
        try:
            result.values = measure(folder, log, parameters or {})
        except SpiceError as error:
            result.failed = str(error)
    _store(result)
    shutil.rmtree(folder, ignore_errors=True)
    return result


# Pool

# A worker's run folder is named by the process that started the pool and the worker's slot, so that two
# commands run at once in one project never share a folder
_slot = None


def _start_worker(slots, owner):
    global _slot
    _slot = f"{owner}-{slots.get()}"


def _worker_folder():
    return work_dir() / (_slot if _slot is not None else str(os.getpid()))


def _run_job(job):
    return _simulated(*job)


def cores():
    """Cores this process may run on, which a CI runner can set below the machine's count."""
    return len(os.sched_getaffinity(0))


def run_many(jobs, workers=None, done=None):
    """Run (deck text, measure, parameters) jobs on a pool with one run folder a worker; done(index, result)
    is called as each job ends, and the results come back in the order of the jobs."""
    jobs = list(jobs)
    results = [None] * len(jobs)

    # Refuse a relative include, which ngspice would look for in the worker's folder while the key reads
    # it from here, so that its failure would be kept under the key of the file's content
    for text, _, _ in jobs:
        for match in _INCLUDE.finditer(text):
            if not Path(match[2].strip("\"'")).is_absolute():
                raise SpiceError(f"the deck includes {match[2]} by a relative path; give the absolute path")

    # Read the cached results here and send only the others to the pool
    missed = []
    for index, (text, measure, parameters) in enumerate(jobs):
        key = cache_key(text, measure, parameters)
        results[index] = _load(key)
        if results[index] is None:
            missed.append((index, (key, text, measure, parameters)))
        elif done:
            done(index, results[index])
    if not missed:
        return results
    workers = max(1, min(workers or cores(), len(missed)))
    if workers == 1:
        global _slot
        _slot = f"{os.getpid()}-0"
        for index, job in missed:
            results[index] = _run_job(job)
            if done:
                done(index, results[index])
        return results
    manager = multiprocessing.Manager()
    slots = manager.Queue()
    for index in range(workers):
        slots.put(index)
    with ProcessPoolExecutor(workers, initializer=_start_worker, initargs=(slots, os.getpid())) as pool:
        futures = {pool.submit(_run_job, job): index for index, job in missed}
        for future in as_completed(futures):
            index = futures[future]
            results[index] = future.result()
            if done:
                done(index, results[index])
    return results


# Settings of a written deck

_SETTING_LINES = {
    "library": re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.I | re.M),
    "temp": re.compile(r"^\.temp\s+(\S+)\s*$", re.I | re.M),
    "vdd": re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.I | re.M),
    "options": re.compile(r"^\.options?\s+(.+?)\s*$", re.I | re.M),
}


def settings_of(text):
    """Process section, temperature, supply and options as a deck's own text gives them."""
    found = {}
    for name, pattern in _SETTING_LINES.items():
        matches = pattern.findall(text)
        if len(matches) != 1:
            raise SpiceError(f"the deck holds {len(matches)} {name} lines, not one")
        found[name] = matches[0]
    try:
        temp, vdd = float(found["temp"]), float(found["vdd"])
    except ValueError as error:
        raise SpiceError(f"cannot read the deck's temperature or supply: {error}") from error
    return {"process": found["library"][1], "temp": temp, "vdd": vdd, "options": options_of(text)}


def options_of(text):
    """The options of the one .options line of a deck's own text."""
    matches = _SETTING_LINES["options"].findall(text)
    if len(matches) != 1:
        raise SpiceError(f"the deck holds {len(matches)} options lines, not one")
    options = {}
    for word in matches[0].split():
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise SpiceError(f"cannot read the option {word!r} of the deck")
        options[key.lower()] = value
    return options


# Waveform files

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, which repeats the scale before every vector."""
    import numpy

    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"waveform file {path.name} is missing")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SpiceError(f"waveform file {path.name} has {data.shape[1]} columns, expected {2 * len(names)}")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns
