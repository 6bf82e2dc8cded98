"""Sign-off bench: driver models."""

import os
import sys
from pathlib import Path

from .. import kit, spice, thevenin


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"thevenin bench: {name} is not set; sign-off runs this command")
    return value


def figures(data):
    """Printed figures: each fitted value and each agreement ratio."""
    lines = {}
    slew = f"{data['table_slew_ps']:g}"
    for cell, entry in data["cells"].items():
        short = cell.removeprefix(f"{kit.LIBRARY}__")
        for edge in ("rise", "fall"):
            model = entry["edges"][edge]["slews"][slew]
            lines[f"rth_{edge}_{short}"] = model["rth_ohm"]
            lines[f"tr_{edge}_{short}"] = model["tr_ps"]
            lines[f"rth_ratio_{short}_{edge}"] = entry["checks"][f"rth_{edge}"]["ratio"]
        for rail in ("low", "high"):
            hold = entry["hold"][rail]
            for key in ("rd_ohm", "rd_10_ohm", "rd_20_ohm", "rd_30_ohm"):
                lines[f"{key.removesuffix('_ohm')}_{rail}_{short}"] = hold[key]
            lines[f"rd_ratio_{short}_{rail}"] = entry["checks"][f"rd_{rail}"]["ratio"]
    if not lines:
        raise thevenin.TheveninError("no cell was characterised")
    return lines


def main():
    header, netlist, corner_name = (environment(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"))
    corner = kit.corner(corner_name)
    stated = float(environment("SIGNOFF_VDD"))
    if abs(stated - corner.vdd) > 1e-6:
        raise SystemExit(f"thevenin bench: corner {corner_name} is {corner.vdd} V here and {stated} V in sign-off")
    os.environ["DELTANOISE_WORK"] = str(Path(environment("SIGNOFF_DIR")) / "work")

    # Use sign-off's models and netlist with the bench's own options
    text = f".include {header}\n{spice.options_line()}"
    data = thevenin.characterise(corner_name, header=text, netlist_for=lambda cell: netlist, jobs=int(os.environ.get("DELTANOISE_JOBS", "0")) or None,
                                 progress=lambda line: print(line, file=sys.stderr))
    for name, value in figures(data).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
