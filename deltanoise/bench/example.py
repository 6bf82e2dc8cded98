"""Sign-off bench: the document's example network."""

import os
import sys
from pathlib import Path

from .. import linear, measure, network, spice, wires
from ..fourpi import circuit, reduce

STOP = 20e-9
STEP = 0.25e-12

# On-chip comparison: two minimum-pitch met1 wires of 1 mm
ONCHIP_LAYER = "met1"
ONCHIP_WIDTH_UM = 0.14
ONCHIP_PITCH_UM = 0.28
ONCHIP_LENGTH_UM = 1000.0


def _measure(folder, log, parameters):
    wave = spice.read_wrdata(Path(folder) / "network.dat", ["receiver", "coupling"])
    return _figures(wave["time"], wave["receiver"], wave["coupling"], "ngspice")


def _figures(time, receiver, coupling, source):
    """Glitch at the receiver and area above the coupling node, timed from the aggressor's start."""
    found = measure.glitch(time, receiver, 0.0, name=f"victim receiver in {source}")
    found["peak_time"] -= circuit.DELAY
    found["area"] = measure.settled_area(time, coupling, 1.0, start=circuit.DELAY, name=f"aggressor coupling node in {source}")
    found["least"] = float(receiver.min())
    return found


def simulate(template):
    """Figures of the example from ngspice and from the state-space solve."""
    net = circuit.network(template, "example network of the 4-pi model")
    text = network.deck(net, STOP, STEP, [f"v({circuit.RECEIVER})", f"v({circuit.COUPLING})"])
    from_spice = spice.run(text, _measure).need("example network in ngspice")
    solved = linear.solve(net, STOP, STEP, [circuit.RECEIVER, circuit.COUPLING])
    from_solve = _figures(solved["time"], solved[circuit.RECEIVER], solved[circuit.COUPLING], "the state-space solve")
    return from_spice, from_solve


def onchip():
    """Inductance of on-chip met1 wires beside the example's 100 nH and k = 1."""
    thickness = wires.thickness_um(ONCHIP_LAYER)
    self_inductance = wires.self_inductance(ONCHIP_LENGTH_UM, ONCHIP_WIDTH_UM, thickness)
    mutual = wires.mutual_inductance(ONCHIP_LENGTH_UM, ONCHIP_PITCH_UM)
    length = wires.length_for_inductance(reduce.EXAMPLE.aggressor.l1, ONCHIP_WIDTH_UM, thickness)
    return {"onchip_l_ph_per_um": self_inductance / ONCHIP_LENGTH_UM * 1e12,
            "onchip_k_min_pitch": mutual / self_inductance,
            "example_l_as_met1_mm": length / 1000}


def figures(from_spice, from_solve, closed):
    lines = {}
    for prefix, found in (("ngspice", from_spice), ("linear", from_solve)):
        lines[f"{prefix}_peak_v"] = found["peak"]
        lines[f"{prefix}_peak_time_ps"] = found["peak_time"] * 1e12
        lines[f"{prefix}_width_ps"] = found["width"] * 1e12
        lines[f"{prefix}_area_ps"] = found["area"] * 1e12
    lines["ngspice_least_v"] = from_spice["least"]
    for name in ("peak", "peak_time", "width"):
        lines[f"{name}_error_pct"] = measure.error_pct(from_spice[name], from_solve[name])
    lines["closed_form_tx_ps"] = closed.tx * 1e12
    lines["closed_form_peak_v"] = closed.peak
    lines["closed_form_peak_time_ps"] = closed.peak_time * 1e12
    lines["closed_form_width_ps"] = closed.width * 1e12
    lines["closed_form_inductive_shift_pct"] = 100 * closed.inductive_shift
    lines["closed_form_tx_error_pct"] = measure.error_pct(closed.tx, from_spice["area"])
    for name in ("peak", "peak_time", "width"):
        lines[f"closed_form_{name}_error_pct"] = measure.error_pct(getattr(closed, name), from_spice[name])
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        os.environ["DELTANOISE_WORK"] = str(Path(folder) / "work")
    from_spice, from_solve = simulate(reduce.EXAMPLE)
    closed = reduce.closed_form(reduce.EXAMPLE)
    wire = onchip()
    for name, value in (figures(from_spice, from_solve, closed) | wire).items():
        print(f"{name} = {value:.6g}")

    # State the example's inductances against on-chip ones in the log
    print(f"example: 100 nH with M = L is no on-chip value. A {ONCHIP_WIDTH_UM:g} um by "
          f"{wires.thickness_um(ONCHIP_LAYER):g} um {ONCHIP_LAYER} wire has {wire['onchip_l_ph_per_um']:.2f} pH/um "
          f"of partial self inductance over {ONCHIP_LENGTH_UM:g} um, so 100 nH is {wire['example_l_as_met1_mm']:.0f} mm "
          f"of {ONCHIP_LAYER}, and two such wires at {ONCHIP_PITCH_UM:g} um pitch have k = {wire['onchip_k_min_pitch']:.2f}.",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
