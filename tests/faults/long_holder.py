"""Deliberate test bug: doubles the holding transistor's length in the victim driver.

Sign-off runs this on its own copy of the project as the build of the fault long_holder. It edits the
extracted a21oi_1, the victim driver of the standard net, so that the nfet on B1 that holds Y low has
twice its drawn length.
"""

import re
import sys
from pathlib import Path

NETLIST = Path("build/extracted/sky130_fd_sc_hd__a21oi_1.spice")


def lengthen(text):
    lines = text.split("\n")
    hits = 0
    for index, line in enumerate(lines):
        words = line.split()
        # Find the nfet with its gate on B1 between Y and VGND
        if len(words) > 5 and words[5] == "sky130_fd_pr__nfet_01v8" and words[2] == "B1" and {words[1], words[3]} == {"Y", "VGND"}:
            lines[index] = re.sub(r"\bl=(\S+)", lambda match: f"l={2 * float(match[1]):g}", line)
            hits += 1
    if hits != 1:
        raise SystemExit(f"long_holder: expected one holding nfet on B1, found {hits}")
    return "\n".join(lines)


if __name__ == "__main__":
    NETLIST.write_text(lengthen(NETLIST.read_text()))
    print(f"long_holder: doubled the length of the B1 nfet in {NETLIST}")
    sys.exit(0)
