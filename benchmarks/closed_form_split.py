"""Split of the closed form's error on sampled points."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from deltanoise import closed_form, netfile, receivers, sample, thevenin
from deltanoise.predict import net_file


def main(argv=None):
    parser = argparse.ArgumentParser(description="Split the closed form's error on a few points of a stored sample into "
                                     "the driver models' part and the reduction's part.")
    parser.add_argument("--net", required=True, help="net file, or the name of one in tests/cases")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--n", type=int, default=120)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--runs", default="all", choices=("all", "glitch"))
    parser.add_argument("--points", default="0,1", help="point indices, comma separated")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)

    # Read the sample and the driver models it was reduced with
    path = net_file(args.net)
    net = netfile.load(path)
    dset = thevenin.driver_set(args.corner)
    folder = sample.run_folder("build/runs", net.name, dset.name, "nom", args.n, args.seed, runs=args.runs)
    data = thevenin.need_set(dset, jobs=args.jobs)
    rows = closed_form.read_points(folder / "points.csv")
    net, points = closed_form.sampled_points(path, rows, dset, sample.driver_figures(data), folder / "points.csv")
    pins = closed_form.receiver_pins(net)
    wanted = sorted({pin for wire_pins in pins.values() for pin in wire_pins})
    measured = receivers.input_capacitances(wanted, thevenin.set_header(dset), lambda cell: ROOT / "build/extracted" / f"{cell}.spice",
                                            dset.vdd, args.jobs)

    # Solve each glitch's whole linear network with the closed form's own driver models
    print(f"{'net':<16} {'point':>5} {'edge':<5} {'figure':<10} {'closed form':>12} {'models':>8} {'reduction':>10}")
    for index in (int(text) for text in args.points.split(",")):
        point, row = points[index], rows[index]
        for edge in closed_form.EDGES:
            model = closed_form.glitch(point, data, measured, pins, edge, dset.vdd)
            inputs = closed_form.glitch_inputs(point, data, measured, pins, edge)
            solved = closed_form.linear_glitch(point, inputs, model["holding_ohm"], model["prediction"].source, dset.vdd)
            for name, unit in closed_form.FIGURES:
                sampled = closed_form.number(row, f"{name}_{edge}_{unit}", folder / "points.csv")
                total = 100 * (model[f"{name}_{unit}"] / sampled - 1)
                models = 100 * (solved[f"{name}_{unit}"] / sampled - 1)
                print(f"{net.name:<16} {index:>5} {edge:<5} {name:<10} {total:>+11.2f}% {models:>+7.2f}% {total - models:>+9.2f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
