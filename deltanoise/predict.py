"""Closed-form prediction for given 4-pi parameters."""

import argparse
import dataclasses
import sys
from pathlib import Path

import yaml

from . import arguments, kit, netfile, wires
from .fourpi.evaluate import FourPiError
from .fourpi.reduce import EXAMPLE, FourPi, Line, Quiet, Section, closed_form

CASES = Path("tests/cases")
LINE_KEYS = [item.name for item in dataclasses.fields(Line)]

# Share of the peak by which inductance may move the full victim function before the output says so
INDUCTIVE_NOTE = 0.02


class PredictError(Exception):
    pass


def value_of(text, key):
    """A number, or a string with a SPICE scale suffix such as 150f or 100n."""
    if isinstance(text, bool):
        raise PredictError(f"{key}: {text!r} is not a number")
    if isinstance(text, (int, float)):
        return float(text)
    value = arguments.spice_number(text)
    if value is None:
        raise PredictError(f"{key}: {text!r} is not a number")
    return value


def _line(data, key):
    if not isinstance(data, dict):
        raise PredictError(f"{key}: expected a mapping of {', '.join(LINE_KEYS)}")
    unknown = sorted(set(data) - set(LINE_KEYS))
    missing = [name for name in LINE_KEYS if name not in data]
    if unknown or missing:
        raise PredictError(f"{key}: " + "; ".join(
            ([f"unknown {', '.join(unknown)}"] if unknown else []) + ([f"missing {', '.join(missing)}"] if missing else [])))
    return Line(**{name: value_of(data[name], f"{key}.{name}") for name in LINE_KEYS})


def template_of(data):
    """A FourPi from a mapping such as a parameter file holds."""
    if not isinstance(data, dict):
        raise PredictError("the parameters must be a mapping")
    known = {"aggressor", "victim", "cc", "tr", "m1", "m2", "quiet", "branch"}
    unknown = sorted(set(data) - known)
    if unknown:
        raise PredictError(f"unknown parameter {', '.join(unknown)}; known: {', '.join(sorted(known))}")
    for name in ("aggressor", "victim", "cc", "tr"):
        if name not in data:
            raise PredictError(f"parameter {name} is missing")
    quiet = []
    for index, entry in enumerate(data.get("quiet") or []):
        if not isinstance(entry, dict) or set(entry) != {"line", "cc"}:
            raise PredictError(f"quiet[{index}]: expected line and cc")
        quiet.append(Quiet(_line(entry["line"], f"quiet[{index}].line"), value_of(entry["cc"], f"quiet[{index}].cc")))
    branch = []
    for index, entry in enumerate(data.get("branch") or []):
        if not isinstance(entry, dict) or set(entry) != {"r", "l", "c"}:
            raise PredictError(f"branch[{index}]: expected r, l and c")
        branch.append(Section(*(value_of(entry[name], f"branch[{index}].{name}") for name in ("r", "l", "c"))))
    return FourPi(aggressor=_line(data["aggressor"], "aggressor"), victim=_line(data["victim"], "victim"),
                  cc=value_of(data["cc"], "cc"), tr=value_of(data["tr"], "tr"),
                  m1=value_of(data.get("m1", 0), "m1"), m2=value_of(data.get("m2", 0), "m2"),
                  quiet=tuple(quiet), branch=tuple(branch))


def as_mapping(template):
    data = dataclasses.asdict(template)
    data["quiet"] = [dataclasses.asdict(quiet) for quiet in template.quiet]
    data["branch"] = [dataclasses.asdict(section) for section in template.branch]
    return data


def override(data, assignment):
    """Apply NAME=VALUE, with dotted names for the lines (aggressor.r1=150)."""
    if "=" not in assignment:
        raise PredictError(f"{assignment!r} is not NAME=VALUE")
    name, text = assignment.split("=", 1)
    parts = name.strip().split(".")
    target = data
    for part in parts[:-1]:
        if not isinstance(target, dict) or part not in target:
            raise PredictError(f"unknown parameter {name}")
        target = target[part]
    if not isinstance(target, dict) or parts[-1] not in {*target, "m1", "m2"}:
        raise PredictError(f"unknown parameter {name}")
    target[parts[-1]] = text.strip()


def read(path):
    try:
        data = yaml.safe_load(Path(path).read_text())
    except OSError as error:
        raise PredictError(f"{path}: {error.strerror}") from error
    except yaml.YAMLError as error:
        raise PredictError(f"{path}: not valid YAML ({error})") from error
    return data


def report(prediction, swing):
    rows = [("tx", f"{prediction.tx * 1e12:.2f} ps"),
            ("peak", f"{prediction.peak * swing:.5g} V"),
            ("peak time", f"{prediction.peak_time * 1e12:.2f} ps"),
            ("width", f"{prediction.width * 1e12:.2f} ps"),
            ("victim load on the aggressor", f"{prediction.c_victim * 1e15:.3f} fF"),
            ("downstream and branch", f"{prediction.c_downstream * 1e15:.3f} fF"),
            ("aggressor coupling node", f"{prediction.c_node * 1e15:.3f} fF")]
    rows += [(f"quiet line {index}", f"{value * 1e15:.3f} fF") for index, value in enumerate(prediction.c_quiet, 1)]
    width = max(len(name) for name, _ in rows)
    lines = [f"{name.ljust(width)}  {value}" for name, value in rows]
    if abs(prediction.inductive_shift) > INDUCTIVE_NOTE:
        lines.append(f"note: the victim's inductance moves the peak of its full function by "
                     f"{100 * prediction.inductive_shift:+.1f}%, which the closed form does not follow")
    return "\n".join(lines)


def net_file(name):
    """A net file by its path, or by its name in tests/cases."""
    for path in (Path(name), CASES / f"{name}.yaml"):
        if path.is_file():
            return path
    raise PredictError(f"no net file {name} (neither a file nor {CASES / f'{name}.yaml'})")


def predict_net(options):
    """The closed form beside every point of a stored sample, written as closed_form.csv beside its points.csv."""
    from . import closed_form, sample, thevenin

    path = net_file(options.net)
    net = netfile.load(path)
    dset = thevenin.driver_set(options.corner, options.models)
    settings = arguments.parse_options(options.option)
    folder = sample.run_folder(options.out, net.name, dset.name, options.rc, options.n, options.seed, settings, options.runs)
    if not (folder / "points.csv").is_file():
        raise PredictError(f"{folder / 'points.csv'} is missing; run deltanoise sample with the same settings first")

    # Fit the edges of the active aggressors' drivers only, because the closed form looks up no other source
    drivers = sorted({wire.driver.cell for wire in net.wires()})
    active = sorted({wire.driver.cell for wire in net.aggressors if wire.role == "active"})
    data = thevenin.need_edges(dset, drivers, active, jobs=options.jobs)
    rows, seconds = closed_form.predictions(path, folder / "points.csv", dset, data, thevenin.set_header(dset, settings),
                                            lambda cell: Path("build/extracted") / f"{cell}.spice", options.jobs)
    closed_form.write(rows, folder / "closed_form.csv")
    print(closed_form.summary(rows))
    print(f"wrote {folder / 'closed_form.csv'}; the closed form took {1e3 * seconds:.0f} ms a point")
    refused = [row for row in rows if row["status"] == "refused"]
    if refused:
        raise PredictError(f"{len(refused)} points refused, first point {refused[0]['point']}: {refused[0]['reason']}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="deltanoise predict", description="4-pi closed form for a 1 V aggressor edge, "
                                     "scaled by --swing, or beside every point of a sampled net with --net")
    parser.add_argument("parameters", nargs="?", help="YAML file of the template's parameters")
    parser.add_argument("assignments", nargs="*", help="NAME=VALUE overrides, such as victim.driver=300 or tr=100p")
    parser.add_argument("--example", action="store_true", help="start from the reference document's example network")
    parser.add_argument("--swing", type=float, default=1.0, help="aggressor swing in volts")
    sampled = parser.add_argument_group("a sampled net")
    sampled.add_argument("--net", help="net file, or the name of one in tests/cases")
    sampled.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    sampled.add_argument("--models", choices=kit.PROCESSES, help="process section only, keeping the supply and temperature of --corner")
    sampled.add_argument("--rc", default="nom", choices=wires.RC_CORNERS)
    sampled.add_argument("--n", type=arguments.at_least(1), default=120, help="points of the sample")
    sampled.add_argument("--seed", type=arguments.at_least(0), default=7)
    sampled.add_argument("--runs", default="all", choices=("all", "glitch"))
    arguments.add_option_argument(sampled)
    sampled.add_argument("--jobs", type=arguments.at_least(1))
    sampled.add_argument("--out", default="build/runs", help="runs folder of the sample")
    options = parser.parse_args(argv)
    if options.net:
        if options.parameters or options.assignments or options.example:
            raise PredictError("--net takes no parameter file, override or --example")
        return predict_net(options)

    # Collect the parameters
    assignments = list(options.assignments)
    if options.parameters and "=" in options.parameters:
        assignments.insert(0, options.parameters)
        options.parameters = None
    if options.example == bool(options.parameters):
        raise PredictError("give either a parameter file or --example")
    data = as_mapping(EXAMPLE) if options.example else read(options.parameters)
    for assignment in assignments:
        override(data, assignment)

    # Evaluate the closed form
    try:
        prediction = closed_form(template_of(data))
    except FourPiError as error:
        raise PredictError(str(error)) from error
    print(report(prediction, options.swing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
