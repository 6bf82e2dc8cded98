"""Sign-off bench: driver models and their fixed checks on coupled victims."""

import os
import sys
import time
from pathlib import Path

from .. import kit, spice, thevenin


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"thevenin bench: {name} is not set; sign-off runs this command")
    return value


def figures(data):
    """Printed figures: the checks that spec rows hold, and the fitted values beside them."""
    lines = {}
    checks = data["checks"]
    averaged, delays = [], []
    for cell, entry in data["cells"].items():
        short = cell.removeprefix(f"{kit.LIBRARY}__")
        slew, load = thevenin.centre_point(cell)
        for edge in ("rise", "fall"):
            model = thevenin.source(data, cell, edge, slew, load, thevenin.TABLE_TAU_PS)
            lines[f"rth_{edge}_{short}"] = model["rth_ohm"]
            lines[f"tr_{edge}_{short}"] = model["tr_ps"]
            lines[f"aggressor_peak_error_pct_{short}_{edge}"] = checks[f"aggressor_{short}_{edge}"]["worst"]["error_pct"]
            lines[f"light_peak_error_pct_{short}_{edge}"] = checks[f"light_{short}_{edge}"]["worst"]["error_pct"]
            alternatives = entry["edges"][edge]["alternatives"]
            lines[f"crossing_target_error_pct_{short}_{edge}"] = thevenin.worst_magnitude([item["crossing_error_pct"] for item in alternatives])
            lines[f"single_source_error_pct_{short}_{edge}"] = thevenin.worst_magnitude([item["single_error_pct"] for item in alternatives])
            slope = checks[f"slope_{short}_{edge}"]
            if slope["status"] != "run":
                raise thevenin.TheveninError(f"the table check of {short} {edge} did not run at a kit corner")
            lines[f"slope_ratio_{short}_{edge}"] = slope["ratio"]
            averaged += [checks[f"averaged_slope_{short}_{edge}"][key] for key in ("least", "greatest")]
            delays.append(checks[f"delay_{short}_{edge}"]["ratio"])
        for rail in ("low", "high"):
            hold = entry["hold"][rail]
            for key in ("rd_ohm", "rd_10_ohm", "rd_20_ohm", "rd_30_ohm"):
                lines[f"{key.removesuffix('_ohm')}_{rail}_{short}"] = hold[key]
            lines[f"output_ff_{rail}_{short}"] = hold["output_ff"]
            lines[f"step_ff_{rail}_{short}"] = hold["step_ff"]
            lines[f"rd_ratio_{short}_{rail}"] = checks[f"rd_{short}_{rail}"]["ratio"]
            worst = checks[f"holding_{short}_{rail}"]["worst"]
            lines[f"holding_peak_error_pct_{short}_{rail}"] = worst["error_pct"]
            for key in ("rd", "chord"):
                lines[f"{key}_peak_error_pct_{short}_{rail}"] = thevenin.worst_magnitude(
                    [point[f"{key}_error_pct"] for point in checks[f"holding_{short}_{rail}"]["points"]])
            lines[f"held_out_peak_error_pct_{short}_{rail}"] = thevenin.worst_magnitude(
                [point["error_pct"] for point in checks[f"holding_{short}_{rail}"]["held_out"]])
    if not lines:
        raise thevenin.TheveninError("no cell was characterised")
    shares = [check["ratio"] for name, check in checks.items() if name.startswith("rd_") and name.count("_") == 3]
    lines["rd_share_ratio_least"] = thevenin.worst_ratio(shares, min)
    lines["rd_share_ratio_greatest"] = thevenin.worst_ratio(shares, max)
    lines["averaged_slope_ratio_least"] = thevenin.worst_ratio(averaged, min)
    lines["averaged_slope_ratio_greatest"] = thevenin.worst_ratio(averaged, max)
    lines["delay_ratio"] = thevenin.worst_ratio(delays, max)
    lines["linear_model_error_ps"] = data["linear_model_error_ps"]
    return lines


def signoff_corner(bench):
    """Sign-off's header, netlist and corner name, with the corner held to the kit corner of that name; the
    header comes back as the text that the bench's decks start with, sign-off's models with the bench's own
    options."""
    header, netlist, corner_name = (environment(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"))
    corner = kit.corner(corner_name)

    # Refuse a sign-off corner that is not the kit corner of the same name
    stated = (environment("SIGNOFF_PROCESS"), float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP")))
    if stated[0] != corner.process or abs(stated[1] - corner.vdd) > 1e-6 or abs(stated[2] - corner.temp) > 1e-6:
        raise SystemExit(f"{bench} bench: corner {corner_name} is {corner.process} {corner.vdd} V {corner.temp} C here "
                         f"and {stated[0]} {stated[1]} V {stated[2]} C in sign-off")
    os.environ["DELTANOISE_WORK"] = str(Path(environment("SIGNOFF_DIR")) / "work")
    return f".include {header}\n{spice.options_line()}", netlist, corner_name


def main():
    # Parts whose header resolves as the bench's own run did are read from build/thevenin, so each set is
    # fitted once
    text, netlist, corner_name = signoff_corner("thevenin")
    start = time.monotonic()
    data = thevenin.need_set(thevenin.driver_set(corner_name), header=text, netlist_for=lambda cell: netlist,
                             jobs=int(os.environ.get("DELTANOISE_JOBS", "0")) or None,
                             progress=lambda line: print(line, file=sys.stderr))
    lines = figures(data) | {"characterise_seconds": time.monotonic() - start, "cores": spice.cores()}
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
