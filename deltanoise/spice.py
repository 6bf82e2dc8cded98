"""ngspice runner and result cache."""

import ast
import fcntl
import functools
import hashlib
import inspect
import json
import multiprocessing
import os
import re
import shutil
import signal
import subprocess
import sys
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


# A ; starts a comment anywhere on a line, a $ after a blank
_INLINE_COMMENT = re.compile(r";.*$|\s\$.*$")


def _physical(text):
    """Statements of a SPICE text, each as its physical lines, without comments or blank lines. Comments are
    cut from each physical line before continuation lines are joined, because a joined line would lose the
    parameters that follow a ; comment."""
    statements = []
    for line in text.split("\n"):
        stripped = _INLINE_COMMENT.sub("", line.strip()).strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1].append(stripped)
        else:
            statements.append([stripped])
    return statements


def _joined(text):
    """Statements of a SPICE text, continuation lines joined, without comments or blank lines."""
    return tuple(" ".join([lines[0], *(line[1:].strip() for line in lines[1:])]).strip() for lines in _physical(text))


def _prepared(statements):
    """Each statement's words and its text in lower case with the blanks around each = taken out."""
    return tuple((statement.split(), re.sub(r"\s*=\s*", "=", " ".join(statement.split()).lower())) for statement in statements)


@functools.cache
def _statements(path, stamp):
    return _prepared(_joined(Path(path).read_text(errors="replace"))), _content_digest(path, stamp)


@functools.cache
def _lines(path, stamp):
    """Physical lines of each statement of a file, in the order of _statements."""
    return tuple(tuple(lines) for lines in _physical(Path(path).read_text(errors="replace")))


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


def _section_bounds(statements, name, path):
    """First and last index past the .lib line and before the .endl of one section."""
    for start, (words, _) in enumerate(statements):
        if len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == name.lower():
            for end in range(start + 1, len(statements)):
                if statements[end][0][0].lower() == ".endl":
                    return start + 1, end
            raise SpiceError(f"section {name} of {path} has no .endl")
    raise SpiceError(f"{path} has no section {name}")


def _section(path, name, visited=None):
    """Statements of one .lib section of a library file."""
    statements = _file_statements(path, visited)
    start, end = _section_bounds(statements, name, path)
    return statements[start:end]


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
    source = "".join(inspect.getsource(function) for function in (_physical, _joined, _prepared, _statements, _walk, _section_bounds,
                                                                   _section, _file_statements, _option_value, resolved_header,
                                                                   section_digest))
    source += repr((SEED_OPTIONS, SWITCH.pattern, _INLINE_COMMENT.pattern))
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


def _kept(kind, name, resolve, whole=None):
    """resolve() -> (value, {include as written: [target, content hash]}), kept in this process by the stamps
    of its files and under the cache folder by their targets and content, and run again when one of those
    or the resolver's source changes. Reading the model files of one section takes most of a second, which
    every command would pay again, and hashing them a few hundredths."""
    name = [kind, _resolver_digest(), *name]
    text = json.dumps(name)
    known = _resolutions.get(text)
    if known is not None and _same_stamps(known[1]) and (whole is None or whole(known[0])):
        return known[0]
    path = cache_dir() / "resolved" / f"{kind}-{hashlib.sha256(text.encode()).hexdigest()}.json"
    try:
        data = json.loads(path.read_text())
        if data["name"] == name and _same_files(data["files"]) and (whole is None or whole(data["value"])):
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


# Pruned model libraries

PRUNED_RECORD = re.compile(r"^\* deltanoise models: section (\S+) of (\S+), digest ([0-9a-f]{64})$")
_PRUNER_VERSION = "2"


def _loaded(path, section=None, visited=None, stack=()):
    """What a file, or one .lib section of it, loads: (kind, name, lines) for each .subckt block, each .model
    card and each other statement ("plain"), in order, with every include read in."""
    path = Path(path)
    statements = _file_statements(path, visited)
    resolved = str(path.resolve())
    if resolved in stack:
        raise SpiceError(f"{resolved} includes itself")
    pairs = list(zip(statements, _lines(resolved, _stamp(resolved))))
    if section is not None:
        start, end = _section_bounds(statements, section, path)
        pairs = pairs[start:end]
    items, block, depth, skipping = [], None, 0, False
    for (words, normal), body in pairs:
        command = words[0].lower()
        if skipping:
            skipping = command != ".endl"
            continue

        # Keep a subcircuit whole, with the model cards inside it
        if block is not None:
            block[2].extend(body)
            if command == ".subckt":
                depth += 1
            elif command == ".ends":
                depth -= 1
                if depth == 0:
                    items.append((block[0], block[1], tuple(block[2])))
                    block = None
            elif command in (".include", ".inc", ".lib"):
                raise SpiceError(f"cannot prune {path}: subcircuit {block[1]} holds {' '.join(words)!r}")
            continue
        if command == ".subckt" and len(words) > 1:
            block, depth = ["block", words[1].lower(), list(body)], 1
        elif command == ".model" and len(words) > 1:
            items.append(("model", words[1].lower(), body))
        elif command in (".include", ".inc") or (command == ".lib" and len(words) == 3):
            if len(words) < 2:
                raise SpiceError(f"cannot read {' '.join(words)!r} in {path}")
            written = Path(words[1].strip("\"'"))
            written = written if written.is_absolute() else Path(resolved).parent / written
            items += _loaded(written, words[2] if command == ".lib" else None, visited, (*stack, resolved))
        elif command == ".lib" and len(words) == 2:
            skipping = True
        elif command in (".lib", ".endl", ".control", ".endc", ".end"):
            raise SpiceError(f"cannot prune {path}: it holds {' '.join(words)!r}")
        else:
            items.append(("plain", normal, body))
    if block is not None:
        raise SpiceError(f"subcircuit {block[1]} of {path} has no .ends")
    return items


def _holds_models(items):
    return any(kind == "model" or (kind == "block" and any(line.lower().startswith(".model") for line in lines))
               for kind, _, lines in items)


def _words(lines):
    """Words of a statement's physical lines, each name=value one word, as ngspice reads area = {x} too."""
    return re.sub(r"\s*=\s*", "=", " ".join(line.lstrip("+") for line in lines)).split()


def _called(lines):
    """Names that an instance statement can call: every bare word after the element's name."""
    words = _words(lines)
    if not words or not words[0][:1].isalpha():
        return set()
    return {word.lower() for word in words[1:] if not any(mark in word for mark in "={}()'\"")}


def _subcircuit_called(lines):
    """The subcircuit that an X statement calls: its last word before the parameters."""
    words = _words(lines)
    bare = [word for word in words[1:] if "=" not in word] if words[0][:1].lower() == "x" else []
    named = []
    for word in bare:
        if any(mark in word for mark in "{}()") or word.endswith(":"):
            break
        named.append(word)
    return named[-1].lower() if named else None


def _block_statements(lines):
    """The statements of a block's lines, continuation lines joined back to their statement."""
    statements = []
    for line in lines:
        if line.startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])
    return statements


def _kept_items(items, called):
    """Indices of the items that a deck needs: every plain statement, and the blocks and model cards that its
    netlists call, with the calls of each kept block followed and binned cards taken by their base name."""
    blocks = {name: index for index, (kind, name, _) in enumerate(items) if kind == "block"}
    cards = {}
    for index, (kind, name, _) in enumerate(items):
        if kind == "model":
            cards.setdefault(re.sub(r"\.\d+$", "", name), []).append(index)
            cards.setdefault(name, []).append(index)
    kept = {index for index, (kind, _, _) in enumerate(items) if kind == "plain"}
    waiting = sorted(called)
    seen = set()
    for _ in range(len(items) + len(called) + 1):
        if not waiting:
            break
        name = waiting.pop()
        if name in seen:
            continue
        seen.add(name)
        kept.update(cards.get(name, ()))
        if name in blocks:
            kept.add(blocks[name])
            for statement in _block_statements(items[blocks[name]][2])[1:]:
                if not statement[0].startswith("."):
                    waiting += sorted(_called(statement) - seen)
    return kept


def _kit_section(items, visited):
    """(section name, first, last) of the kit library section whose items stand in items as one run."""
    library = kit.model_library()
    statements = _file_statements(library, visited)
    names = [words[1] for words, _ in statements if len(words) == 2 and words[0].lower() == ".lib"]
    for name in names:
        wanted = _loaded(library, name, visited)
        for start in range(len(items) - len(wanted) + 1):
            if items[start] == wanted[0] and items[start:start + len(wanted)] == wanted:
                return name, start, start + len(wanted)
    return None


def _library_text(library, section, digest, items, kept):
    lines = [f"* deltanoise models: section {section} of {library}, digest {digest}"]
    for index in sorted(kept):
        lines += items[index][2]
    return "\n".join(lines) + "\n"


def _model_statements(text):
    """(line index, kind, target, section) of each .lib and .include line of a deck outside its control block."""
    found, control = [], False
    for index, line in enumerate(text.split("\n")[1:], start=1):
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif not control:
            match = _INCLUDE.fullmatch(line)
            if match:
                found.append((index, match[1].lower(), match[2].strip("\"'"), match[3]))
    return found


def _user_statements(text):
    """Statements of a deck outside its title and control block, each as its physical lines."""
    statements, control = [], False
    for lines in _physical("\n".join(text.split("\n")[1:])):
        word = lines[0].lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif not control:
            statements.append(lines)
    return statements


def _models_of(written, command, section):
    """Library, section, span and names of a model-loading statement, or None for an include that loads no
    models. A file that neither includes another nor holds a model card, such as a cell netlist, is read here
    and kept nowhere."""
    if command != "lib" and not any(words[0].lower() in (".include", ".inc", ".lib", ".model") for words, _ in _file_statements(written)):
        return None

    def resolve():
        visited = {}
        items = _loaded(written, section if command == "lib" else None, visited)
        if command == "lib" and section:
            library, name, first, last = str(Path(written).resolve()), section, 0, len(items)
        elif not _holds_models(items):
            return None, visited
        else:
            found = _kit_section(items, visited)
            if found is None:
                raise SpiceError(f"{written} loads models but holds no section of the kit's library {kit.model_library()}")
            name, first, last = found
            outside = [item for item in items[:first] + items[last:] if item[0] != "plain"]
            if outside:
                raise SpiceError(f"{written} loads {outside[0][0]} {outside[0][1]} outside section {name} of the kit's library")
            library = str(kit.model_library())
        names = sorted({re.sub(r"\.\d+$", "", item_name) if kind == "model" else item_name
                        for kind, item_name, _ in items[first:last] if kind != "plain"})
        return {"library": library, "section": name, "first": first, "last": last, "names": names}, visited

    return _kept("loads", [_PRUNER_VERSION, str(Path(written).resolve()), command, section], resolve)


def _library(written, command, section, called):
    """The lines that stand for one model-loading statement, and the subcircuits that its library keeps."""

    def resolve():
        visited = {}
        models = _models_of(written, command, section)
        library, name, first, last = models["library"], models["section"], models["first"], models["last"]
        _file_statements(library, visited)
        items = _loaded(written, section if command == "lib" else None, visited)
        inner = items[first:last]
        kept = _kept_items(inner, called)
        body = _library_text(library, name, section_digest(library, name), inner, kept)
        path = cache_dir() / "models" / f"{name}-{hashlib.sha256(body.encode()).hexdigest()[:16]}.spice"
        if not path.is_file() or path.read_text() != body:
            write_atomically(path, body)
        lines = [line for _, _, body_lines in items[:first] for line in body_lines]
        lines += [f".include {path.resolve()}"] + [line for _, _, body_lines in items[last:] for line in body_lines]
        defined = sorted(inner[index][1] for index in kept if inner[index][0] == "block")
        return {"lines": lines, "path": str(path.resolve()), "defined": defined,
                "calls": sorted({name for index in kept if inner[index][0] == "block"
                                 for statement in _block_statements(inner[index][2])[1:] if not statement[0].startswith(".")
                                 for name in [_subcircuit_called(statement)] if name})}, visited

    def whole(value):
        path = Path(value["path"])
        return path.is_file() and hashlib.sha256(path.read_bytes()).hexdigest()[:16] == path.stem.rpartition("-")[2]

    return _kept("pruned", [_PRUNER_VERSION, str(cache_dir().resolve()), str(Path(written).resolve()), command, section, sorted(called)],
                 resolve, whole)


def pruned(text, folder="."):
    """A deck with each model-loading statement (a .lib line, or an include that loads a section of the kit's
    library written out) replaced by one include of a library that holds only the section's parameters and
    options and the subcircuits and models that the deck calls. The other statements of an included header
    stay in the deck in their order."""
    statements = _model_statements(text)
    loads, netlist_items = [], []
    for index, command, target, section in statements:
        written = Path(target) if Path(target).is_absolute() else Path(folder) / target
        models = _models_of(written, command, section)
        if models is None:
            netlist_items += _loaded(written)
        else:
            loads.append((index, written, command, section, set(models["names"])))
    if not loads:
        return text

    # Collect what the deck and its netlists call
    calls = _user_statements(text) + [list(lines) for kind, _, lines in netlist_items if kind == "plain"]
    defined = set()
    for kind, name, lines in netlist_items:
        if kind == "block":
            defined.add(name)
            calls += _block_statements(lines)[1:]
    called = set()
    for statement in calls:
        if not statement[0].startswith("."):
            called |= _called(statement)

    # Replace each statement and check that every subcircuit called is defined
    lines = text.split("\n")
    wanted = {_subcircuit_called(statement) for statement in calls} - {None}
    for index, written, command, section, names in sorted(loads, key=lambda load: load[0], reverse=True):
        found = _library(written, command, section, called & names)
        lines[index:index + 1] = found["lines"]
        defined |= set(found["defined"])
        wanted |= set(found["calls"])
    missing = sorted(wanted - defined)
    if missing:
        raise SpiceError(f"the deck calls subcircuit {missing[0]}, which neither its netlists nor its model library define")
    return "\n".join(lines)


# Running

def cache_dir():
    return Path(os.environ.get("DELTANOISE_CACHE", "build/cache"))


def work_dir():
    return Path(os.environ.get("DELTANOISE_WORK", "build/work"))


def _entry(key):
    return cache_dir() / key[:2] / f"{key}.json"


def _load(key):
    """A cached result, or None. An entry that cannot be read is moved aside with a line that says so, and its
    deck runs again."""
    path = _entry(key)
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
        if not isinstance(data, dict) or not isinstance(data["values"], dict) or not isinstance(data["failed"], str):
            raise ValueError("it does not hold figures and a reason")
        return Result(key, data["values"], data["failed"], cached=True)
    except (OSError, ValueError, KeyError, TypeError) as error:
        aside = path.with_name(f"{path.name}.damaged")
        try:
            os.replace(path, aside)
        except FileNotFoundError:
            return None
        print(f"deltanoise: cache entry {path} cannot be read ({error}); moved to {aside.name}, and its deck runs again",
              file=sys.stderr)
        return None


def _store(result):
    path = _entry(result.key)
    write_atomically(path, json.dumps({"values": result.values, "failed": result.failed}))


def fatal_lines(log):
    return [line.strip()[:160] for line in log.split("\n") if _FATAL.search(line)]


def simulate(text, folder):
    """Run one deck in batch mode in its folder; return the log and the exit status."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    global _child
    with subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                          stdin=subprocess.DEVNULL, env=_environment(folder)) as process:
        _child = process
        try:
            out, err = process.communicate()
        except BaseException:
            process.kill()
            raise
        finally:
            _child = None
    log = out + err
    (folder / "ngspice.log").write_text(log)
    return log, process.returncode


def run(text, measure, parameters=None, folder=None):
    """Simulate a deck unless its result is cached, and measure it with measure(folder, log, parameters)."""
    text = pruned(text)
    key = cache_key(text, measure, parameters)
    found = _load(key)
    if found:
        return found
    return _simulated(key, text, measure, parameters, folder)


def _simulated(key, text, measure, parameters=None, folder=None):
    """Simulate and measure one deck under a lock of its key, so that a second command that reaches the same
    deck meanwhile waits for the first one's entry."""
    lock = cache_dir() / "locks" / f"{key}.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            print(f"deltanoise: deck {key[:16]} is running in another command; waiting for its result", file=sys.stderr)
            fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            return _load(key) or _simulated_here(key, text, measure, parameters, folder)
        finally:
            lock.unlink(missing_ok=True)


def _simulated_here(key, text, measure, parameters=None, folder=None):
    if _interrupted:
        raise KeyboardInterrupt
    folder = Path(folder or _worker_folder())
    if folder.exists():
        shutil.rmtree(folder)
    log, status = simulate(text, folder)
    if _interrupted:
        raise KeyboardInterrupt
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


# Decks simulated and stored by this command, for the line that an interrupted command prints
finished = 0


# The ngspice run of this process, and whether a worker has seen Ctrl-C
_child = None
_interrupted = False


def _note_interrupt(number, frame):
    global _interrupted
    _interrupted = True


def _end_worker(number, frame):
    """End a worker at once with its ngspice. An exception would not do, because the pool's worker loop
    catches it, sends it back and goes on with the next deck. The child is killed and reaped by its process
    id, because the handler can run while the worker's own wait holds the Popen's lock."""
    if _child is not None:
        try:
            os.kill(_child.pid, signal.SIGKILL)
            os.waitpid(_child.pid, 0)
        except (ProcessLookupError, ChildProcessError):
            pass
    os._exit(128 + number)


def _start_worker(slots, owner):
    global _slot
    _slot = f"{owner}-{slots.get()}"

    # Leave Ctrl-C to the starting process, which ends the workers, and store no deck run after it
    signal.signal(signal.SIGINT, _note_interrupt)
    signal.signal(signal.SIGTERM, _end_worker)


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
    jobs = [(pruned(text), measure, parameters) for text, measure, parameters in jobs]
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
    global finished, _slot
    workers = max(1, min(workers or cores(), len(missed)))
    if workers == 1:
        _slot = f"{os.getpid()}-0"
        for index, job in missed:
            results[index] = _run_job(job)
            finished += 1
            if done:
                done(index, results[index])
        return results
    manager = multiprocessing.Manager()
    slots = manager.Queue()
    for index in range(workers):
        slots.put(index)
    pool = ProcessPoolExecutor(workers, initializer=_start_worker, initargs=(slots, os.getpid()))
    try:
        futures = {pool.submit(_run_job, job): index for index, job in missed}
        for future in as_completed(futures):
            index = futures[future]
            results[index] = future.result()
            finished += 1
            if done:
                done(index, results[index])
    except BaseException:
        _stop(pool)
        raise
    else:
        pool.shutdown()
    finally:
        manager.shutdown()
    return results


def _stop(pool):
    """End a pool at once: drop the decks that have not started and end the workers, each of which ends its
    own ngspice. A worker that caught the interrupt itself would otherwise go on with the next deck."""
    processes = list(getattr(pool, "_processes", {}).values())
    pool.shutdown(wait=False, cancel_futures=True)
    for process in processes:
        if process.is_alive():
            process.terminate()
    for process in processes:
        process.join()


# Settings of a written deck

_SETTING_LINES = {
    "library": re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.I | re.M),
    "temp": re.compile(r"^\.temp\s+(\S+)\s*$", re.I | re.M),
    "vdd": re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.I | re.M),
    "options": re.compile(r"^\.options?\s+(.+?)\s*$", re.I | re.M),
}


def _record_of(path):
    """Process section of a pruned library from its first line, or None for any other file; a record that the
    library's content does not bear out fails."""
    path = Path(path)
    with path.open(errors="replace") as stream:
        match = PRUNED_RECORD.match(stream.readline().rstrip("\n"))
    if not match:
        return None
    return _checked_record(str(path.resolve()), _content_digest(str(path.resolve()), _stamp(path)), *match.groups())


@functools.cache
def _checked_record(path, content, section, library, digest):
    if not Path(library).is_file() or section_digest(library, section) != digest:
        raise SpiceError(f"{path} records section {section} of {library} at digest {digest[:16]}, which that section no longer has")
    names = {(kind, name) for kind, name, _ in _loaded(path) if kind != "plain"}
    items = _loaded(library, section)
    kept = {index for index, (kind, name, _) in enumerate(items) if kind == "plain" or (kind, name) in names}
    if _library_text(library, section, digest, items, kept) != Path(path).read_text(errors="replace"):
        raise SpiceError(f"{path} records section {section} of {library}, but its content is not that section's")
    return section


def settings_of(text):
    """Process section, temperature, supply and options as a deck's own text gives them. The process comes
    from a .lib line or from the record of a pruned library that the deck includes."""
    found = {}
    for name in ("temp", "vdd"):
        matches = _SETTING_LINES[name].findall(text)
        if len(matches) != 1:
            raise SpiceError(f"the deck holds {len(matches)} {name} lines, not one")
        found[name] = matches[0]
    processes = [section for _, section in _SETTING_LINES["library"].findall(text)]
    for match in _INCLUDE.finditer(text):
        if match[1].lower() != "lib" and Path(match[2].strip("\"'")).is_file():
            record = _record_of(match[2].strip("\"'"))
            if record:
                processes.append(record)
    if len(processes) != 1:
        raise SpiceError(f"the deck loads {len(processes)} process sections by library line or pruned record, not one")
    try:
        temp, vdd = float(found["temp"]), float(found["vdd"])
    except ValueError as error:
        raise SpiceError(f"cannot read the deck's temperature or supply: {error}") from error
    return {"process": processes[0], "temp": temp, "vdd": vdd, "options": options_of(text)}


def options_of(text):
    """The options of a deck's own .options lines, a later line taking a name over from an earlier one."""
    matches = _SETTING_LINES["options"].findall(text)
    if not matches:
        raise SpiceError("the deck holds no options line")
    options = {}
    for word in " ".join(matches).split():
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
