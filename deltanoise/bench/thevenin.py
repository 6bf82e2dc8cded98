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
            lines[f"peak_error_pct_{short}_{edge}"] = entry["edges"][edge]["peak_error_pct"]
        for rail in ("low", "high"):
            hold = entry["hold"][rail]
            for key in ("rd_ohm", "rd_10_ohm", "rd_20_ohm", "rd_30_ohm"):
                lines[f"{key.removesuffix('_ohm')}_{rail}_{short}"] = hold[key]
            lines[f"rd_ratio_{short}_{rail}"] = entry["checks"][f"rd_{rail}"]["ratio"]
    if not lines:
        raise thevenin.TheveninError("no cell was characterised")
    shares = [check["ratio"] for entry in data["cells"].values() for key, check in entry["checks"].items()
              if key.startswith("rd_") and key.count("_") == 2]
    lines["rd_share_ratio_least"] = thevenin.worst_ratio(shares, min)
    lines["rd_share_ratio_greatest"] = thevenin.worst_ratio(shares, max)
    lines["linear_model_error_ps"] = data["linear_model_error_ps"]
    lines["driver_peak_error_pct"] = thevenin.worst_magnitude(
        [entry["edges"][edge]["peak_error_pct"] for entry in data["cells"].values() for edge in ("rise", "fall")])
    return lines


def main():
    header, netlist, corner_name = (environment(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"))
    corner = kit.corner(corner_name)

    # Refuse a sign-off corner that is not the kit corner of the same name
    stated = (environment("SIGNOFF_PROCESS"), float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP")))
    if stated[0] != corner.process or abs(stated[1] - corner.vdd) > 1e-6 or abs(stated[2] - corner.temp) > 1e-6:
        raise SystemExit(f"thevenin bench: corner {corner_name} is {corner.process} {corner.vdd} V {corner.temp} C here "
                         f"and {stated[0]} {stated[1]} V {stated[2]} C in sign-off")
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
