"""Model load times with the full and the pruned library"""

import argparse
import re
import sys
import tempfile
import time
from pathlib import Path

from deltanoise import kit, spice

CELL = "sky130_fd_sc_hd__inv_2"

DECK = """* model load: {cell} at {corner}, 100 ps ramp into 10 fF
{header}
.include {netlist}
Vpwr vpwr 0 {{vdd}}
Vin a 0 pwl(0 0 100p 0 {{100p + 100p/0.6}} {{vdd}})
X1 a 0 0 vpwr vpwr y {cell}
C1 y 0 10f
.control
tran 0.1p 1n 0 0.1p
meas tran delay trig v(a) val={half} rise=1 targ v(y) val={half} fall=1
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice")
    arguments = parser.parse_args()
    netlist = Path(arguments.netlist).resolve()
    if not netlist.is_file():
        sys.exit(f"model_load: {netlist} is missing; run deltanoise extract first")

    # Run each corner with both libraries
    print("corner | library | seconds | delay")
    with tempfile.TemporaryDirectory() as folder:
        for corner in ("tt", "ss", "ff"):
            text = DECK.format(cell=CELL, corner=corner, header=spice.header(corner), netlist=netlist, half=kit.corner(corner).vdd / 2)
            for name, deck in (("full", text), ("pruned", spice.pruned(text))):
                start = time.monotonic()
                log, status = spice.simulate(deck, Path(folder) / f"{corner}_{name}")
                seconds = time.monotonic() - start
                found = re.search(r"^delay\s*=\s*(\S+)", log, re.M)
                if status != 0 or spice.fatal_lines(log) or not found:
                    sys.exit(f"model_load: the {name} deck at {corner} failed: {spice.fatal_lines(log)[:2] or status}")
                print(f"{corner} | {name} | {seconds:.2f} | {found[1]}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
