"""Sampling of coupled nets: measurements, geometry, decks and runs."""

import ast
import csv
import math
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from deltanoise import arguments, extract, netfile, sample, spice, wires
from deltanoise.spice import SpiceError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def standard(**values):
    """victim_2agg resolved at the centre of its ranges, with any value given."""
    net = netfile.load(CASES / "victim_2agg.yaml")
    centre = {key: (span.low + span.high) / 2 for key, span in net.sampled()}
    return net.resolve(centre | values)


# Glitch measurement on waveforms with known answers

def bell(time, peak, centre, spread):
    return peak * numpy.exp(-((time - centre) / spread) ** 2)


def ramp(time, start, length, rising=True):
    share = numpy.clip((time - start) / length, 0, 1)
    return VDD * (share if rising else 1 - share)


TIME = numpy.linspace(0, 3e-9, 30001)


def test_glitch_peak_and_width_by_hand():
    # A bell of 0.3 V at 1 ns with spread 100 ps is half its peak at 1 ns +- 100 ps sqrt(ln 2)
    victim = bell(TIME, 0.3, 1e-9, 100e-12)
    aggressor = ramp(TIME, 0.5e-9, 200e-12)
    node = ramp(TIME, 0.55e-9, 200e-12)
    found = sample.glitch_figures(TIME, victim, aggressor, node, 0, VDD, True)
    width = 2 * 100 * math.sqrt(math.log(2))
    print(f"peak {found['peak_v']:.6f} V, width {found['width_ps']:.3f} ps against {width:.3f} ps by hand")
    assert found["peak_v"] == pytest.approx(0.3, rel=1e-6)
    assert found["width_ps"] == pytest.approx(width, abs=0.05)
    assert found["peak_time_ps"] == pytest.approx(1000 - 600, abs=0.05)
    assert found["aggressor_node_ps"] == pytest.approx(50, abs=0.05)

    # Take the node's 10% to 90% time of 160 ps as an exponential's 2.197 time constants
    assert found["aggressor_tau_ps"] == pytest.approx(160 / math.log(9), abs=0.05)


def test_glitch_on_a_high_rail_counts_inward():
    victim = VDD - bell(TIME, 0.25, 1e-9, 100e-12)
    aggressor = ramp(TIME, 0.5e-9, 200e-12, rising=False)
    found = sample.glitch_figures(TIME, victim, aggressor, aggressor, 1, VDD, False)
    assert found["peak_v"] == pytest.approx(0.25, rel=1e-6)


def test_glitch_away_from_the_supply_is_negative():
    victim = -bell(TIME, 0.1, 1e-9, 100e-12)
    aggressor = ramp(TIME, 0.5e-9, 200e-12)
    found = sample.glitch_figures(TIME, victim, aggressor, aggressor, 0, VDD, True)
    print(f"peak of a glitch below the low rail: {found['peak_v']:.4f} V")
    assert found["peak_v"] == pytest.approx(-0.1, rel=1e-6)


@pytest.mark.parametrize("tail, fails", [(0.11, True), (0.09, False)], ids=["past", "inside"])
def test_glitch_must_return_within_a_tenth_of_its_peak(tail, fails):
    # The bell settles on a step of tail times its peak
    victim = bell(TIME, 0.3, 1e-9, 100e-12) + 0.3 * tail * (TIME > 1.8e-9)
    aggressor = ramp(TIME, 0.5e-9, 200e-12)
    if fails:
        with pytest.raises(SpiceError, match="does not return"):
            sample.glitch_figures(TIME, victim, aggressor, aggressor, 0, VDD, True)
    else:
        found = sample.glitch_figures(TIME, victim, aggressor, aggressor, 0, VDD, True)
        print(f"share of the peak left at the end: {found['end_share']:.6f}")
        assert found["end_share"] == pytest.approx(tail, rel=1e-6)


def test_glitch_without_an_aggressor_edge_fails():
    victim = bell(TIME, 0.3, 1e-9, 100e-12)
    with pytest.raises(SpiceError, match="aggressor input"):
        sample.glitch_figures(TIME, victim, numpy.zeros_like(TIME), numpy.zeros_like(TIME), 0, VDD, True)


# Delay measurement

def test_delay_takes_the_last_of_three_crossings():
    # The receiver input crosses 50% up at 1.0 ns, down at 1.2 ns and up again at 1.5 ns
    points = [(0, 0), (0.9e-9, 0.0), (1.1e-9, 1.8), (1.3e-9, 0.0), (1.7e-9, 1.8), (3e-9, 1.8)]
    victim = numpy.interp(TIME, *zip(*points))
    driver = ramp(TIME, 0.4e-9, 200e-12, rising=False)
    node = ramp(TIME, 0.6e-9, 100e-12)
    found = sample.delay_figures(TIME, driver, node, victim, VDD, True)
    print(f"delay {found['delay_ps']:.3f} ps over {found['crossings']} crossings")
    assert found["crossings"] == 3
    assert found["delay_ps"] == pytest.approx(1500 - 500, abs=0.01)
    assert found["victim_node_ps"] == pytest.approx(650 - 500, abs=0.01)


@pytest.mark.parametrize("end, fails", [(0.89, True), (0.91, False)], ids=["past", "inside"])
def test_delay_must_reach_within_a_tenth_of_its_rail(end, fails):
    victim = numpy.interp(TIME, [0, 1e-9, 2e-9, 3e-9], [0, 0, end * VDD, end * VDD])
    driver = ramp(TIME, 0.4e-9, 200e-12)
    if fails:
        with pytest.raises(SpiceError, match="does not reach"):
            sample.delay_figures(TIME, driver, victim, victim, VDD, True)
    else:
        assert sample.delay_figures(TIME, driver, victim, victim, VDD, True)["crossings"] == 1


def test_falling_delay_that_never_returns_fails():
    victim = numpy.interp(TIME, [0, 1e-9, 3e-9], [VDD, 0.6 * VDD, 0.6 * VDD])
    driver = ramp(TIME, 0.4e-9, 200e-12)
    with pytest.raises(SpiceError, match="does not reach"):
        sample.delay_figures(TIME, driver, victim, victim, VDD, False)


def test_delay_without_a_crossing_fails():
    victim = numpy.full_like(TIME, VDD)
    driver = ramp(TIME, 0.4e-9, 200e-12)
    with pytest.raises(SpiceError, match="never crosses"):
        sample.delay_figures(TIME, driver, victim, victim, VDD, True)


def test_figures_take_push_out_per_edge():
    glitch = {"peak_v": 0.2, "peak_time_ps": 100.0, "width_ps": 80.0, "aggressor_node_ps": 30.0, "aggressor_tau_ps": 12.0}
    runs = {"glitch_rise": glitch, "glitch_fall": glitch,
            "quiet_rise": {"delay_ps": 300.0, "crossings": 1, "victim_node_ps": 200.0},
            "quiet_fall": {"delay_ps": 100.0, "crossings": 1, "victim_node_ps": 60.0},
            "switching_rise": {"delay_ps": 420.0, "crossings": 1, "victim_node_ps": 300.0},
            "switching_fall": {"delay_ps": 90.0, "crossings": 3, "victim_node_ps": 50.0}}
    found = sample.figures({"runs": runs})
    assert found["pushout_rise_ps"] == 120.0
    assert found["pushout_fall_ps"] == -10.0
    assert found["crossings_switching_fall"] == 3

    # Take the glitch figures alone from a glitch-only point, and refuse it as a point of all six runs
    glitch_only = {"point": 4, "runs": {run: runs[run] for run in sample.GLITCH_RUNS}}
    found = sample.figures(glitch_only, "glitch")
    print(f"glitch-only figures: {sorted(found)}")
    assert found["peak_fall_v"] == 0.2 and "quiet_delay_rise_ps" not in found and "pushout_fall_ps" not in found
    with pytest.raises(sample.SampleError, match="point 4 lacks the runs quiet_rise, quiet_fall, switching_rise, switching_fall"):
        sample.figures(glitch_only)


# Settings read back from a deck

HEADER = ".lib /nokit/models.lib tt\n.temp 25\n.param vdd=1.8\n.option reltol=1e-4 method=gear\n"


def test_settings_are_read_from_the_deck():
    found = spice.settings_of("* deck\n" + HEADER + "R1 a 0 1k\n.end\n")
    assert found == {"process": "tt", "temp": 25.0, "vdd": 1.8, "options": {"reltol": "1e-4", "method": "gear"}}


@pytest.mark.parametrize("text, message", [
    (HEADER.replace(".option reltol=1e-4 method=gear\n", ""), "options"),
    (HEADER + ".lib /nokit/other.lib ss\n", "library"),
    (HEADER.replace("method=gear", "method"), "option"),
    (HEADER.replace(".temp 25", ".temp warm"), "temperature"),
], ids=["no-options", "two-libraries", "garbled-option", "garbled-temperature"])
def test_garbled_settings_fail(text, message):
    with pytest.raises(SpiceError, match=message):
        spice.settings_of(text)


# Latin hypercube

def test_latin_hypercube_fills_every_stratum_once():
    net = netfile.load(CASES / "victim_2agg.yaml")
    points = sample.latin_hypercube(net, 12, 7)
    for key, span in net.sampled():
        strata = sorted(int((point[key] - span.low) / (span.high - span.low) * 12) for point in points)
        print(f"{key}: strata {strata}")
        assert strata == list(range(12))
    assert sample.latin_hypercube(net, 12, 7) == points
    assert sample.latin_hypercube(net, 12, 8) != points


def test_net_without_an_active_aggressor_is_refused(tmp_path):
    with pytest.raises(sample.SampleError, match="no active aggressor"):
        sample.sample(CASES / "ring_coupled.yaml", sets=tmp_path, out=tmp_path)


def test_unknown_rc_corner_is_refused(tmp_path):
    with pytest.raises(sample.SampleError, match="unknown RC corner"):
        sample.sample(CASES / "victim_2agg.yaml", rc="nokit", sets=tmp_path, out=tmp_path)


def test_empty_sample_fails():
    with pytest.raises(sample.SampleError):
        sample.latin_hypercube(netfile.load(CASES / "victim_2agg.yaml"), 0, 7)


# Geometry of a point

def test_section_values_follow_the_rule_table():
    net = standard(**{"victim.length_um": 100.0, "agg.spacing_um": 0.14})
    found = sample.layout(net)
    table = wires.rule_table("met1", "nom")
    per_um = wires.line_rc(table, 0.14, (0.14, None))
    assert found.elements["Rvictim_0"][2] == pytest.approx(table.ohm * 100 / 8)
    assert found.elements["Lvictim_0"][2] == pytest.approx(wires.self_inductance(100.0, 0.14, wires.thickness_um("met1")) / 8)

    # Couple the victim to the aggressor over 50 um and to the quiet line over 100 um, both at 0.14 um
    to_aggressor = sum(value for (a, b), value in found.coupling.items() if {a.split("_")[0], b.split("_")[0]} == {"victim", "agg"})
    to_quiet = sum(value for (a, b), value in found.coupling.items() if {a.split("_")[0], b.split("_")[0]} == {"victim", "quiet"})
    print(f"victim coupling: {to_aggressor * 1e15:.4f} fF to the aggressor, {to_quiet * 1e15:.4f} fF to the quiet line")
    assert to_aggressor == pytest.approx(50 * per_um.coupling_f[0])
    assert to_quiet == pytest.approx(100 * per_um.coupling_f[0])

    # Sum the victim's ground capacitance: neighbours on both sides inside the window, one outside it
    both = wires.line_rc(table, 0.14, (0.14, 0.14)).ground_f
    ground = sum(value for (node,), value in found.ground.items() if node.startswith("victim_"))
    assert ground == pytest.approx(50 * both + 50 * per_um.ground_f)


def test_mutual_inductance_of_parallel_sections():
    # Each of the four sections in the 40 um window takes a quarter of the window's mutual, and each
    # section an eighth of its 80 um wire's self inductance
    net = standard(**{"victim.length_um": 80.0, "agg.spacing_um": 0.28})
    found = sample.layout(net)
    self_value = wires.self_inductance(80.0, 0.14, wires.thickness_um("met1")) / 8
    mutual = wires.mutual_inductance(40.0, 0.14 + 0.28) / 4
    assert found.elements["Kvictim_3_agg_3"][2] == pytest.approx(mutual / self_value)

    # Couple the two aggressors too, across the victim
    far = wires.mutual_inductance(40.0, 0.14 + 0.28 + 0.14 + 0.14) / 4
    assert found.elements["Kquiet_3_agg_3"][2] == pytest.approx(far / self_value)
    assert "Kvictim_0_agg_0" not in found.elements


@pytest.mark.parametrize("sections", [8, 32])
def test_section_inductances_sum_to_the_whole_wire(sections):
    found = sample.layout(standard(**{"victim.length_um": 130.0}), sections=sections)
    total = sum(found.elements[f"Lvictim_{index}"][2] for index in range(sections))
    mutual = sum(value for (first, second), value in found.mutuals.items() if {first[1:].split("_")[0], second[1:].split("_")[0]} == {"victim", "quiet"})
    print(f"{sections} sections: victim {total * 1e12:.2f} pH, victim to quiet line {mutual * 1e12:.2f} pH")
    assert total == pytest.approx(wires.self_inductance(130.0, 0.14, wires.thickness_um("met1")), rel=1e-12)
    assert mutual == pytest.approx(wires.mutual_inductance(130.0, 0.28), rel=1e-12)


def test_net_with_a_mutual_left_out_is_refused():
    # At minimum pitch on both sides each section's matrix needs its aggressor-to-aggressor mutual
    found = sample.layout(standard(**{"agg.spacing_um": 0.14}))
    print(f"{len(found.mutuals)} mutual inductances in the full net")
    del found.mutuals[("Lquiet_3", "Lagg_3")]
    with pytest.raises(sample.SampleError, match="not positive definite"):
        sample.check_passive(found, "victim_2agg")


def test_coupling_nodes_lie_at_the_window_centre():
    found = sample.layout(standard())
    assert found.coupling_nodes == {"victim": "victim_4", "agg": "agg_4"}


def test_settle_time_of_a_single_section_by_hand():
    # One section of one wire: Rd into C/2 + the driver's output, R into C/2 + the receiver
    net = standard(**{"victim.length_um": 100.0})
    net = replace(net, sections=1, aggressors=())
    found = sample.layout(net)
    rd, resistance = 2000.0, found.elements["Rvictim_0"][2]
    near = found.ground[("victim_0",)] + 3e-15
    far = found.ground[("victim_1",)] + 5e-15
    settle = sample.settle_time(net, found, {net.victim.driver.cell: {"settle_ohm": rd, "output_ff": 3.0}}, {"victim_1": 5.0})
    a = numpy.array([[1 / rd + 1 / resistance, -1 / resistance], [-1 / resistance, 1 / resistance]])
    by_hand = max(numpy.linalg.eigvals(numpy.linalg.solve(a, numpy.diag([near, far]))).real)
    # Check the two-node ladder against its Elmore sum, which bounds the slowest time constant from above
    assert by_hand < rd * (near + far) + resistance * far
    assert settle == pytest.approx(by_hand, rel=1e-9)


def two_wires():
    """victim_2agg in one section a wire, without its quiet line: nodes victim_0, victim_1, agg_0, agg_1 and agg_branch_1."""
    net = standard(**{"victim.length_um": 100.0})
    return replace(net, sections=1, aggressors=tuple(wire for wire in net.aggressors if wire.role == "active"))


def slowest_mode(conductance, capacitance):
    return max(numpy.linalg.eigvals(numpy.linalg.solve(numpy.array(conductance), numpy.diag(capacitance))).real)


@pytest.mark.parametrize("victim_ohm, aggressor_ohm, slower", [(8000.0, 200.0, "victim"), (200.0, 8000.0, "agg")],
                         ids=["victim-slower", "aggressor-slower"])
def test_settle_time_of_two_coupled_wires_by_hand(victim_ohm, aggressor_ohm, slower):
    net = two_wires()
    found = sample.layout(net)
    drivers = {net.victim.driver.cell: {"settle_ohm": victim_ohm, "output_ff": 3.0},
               "sky130_fd_sc_hd__buf_8": {"settle_ohm": aggressor_ohm, "output_ff": 12.0}}
    receivers = {"victim_1": 2.0, "agg_1": 5.0, "agg_branch_1": 4.0}
    settle = sample.settle_time(net, found, drivers, receivers)

    # Put each coupling capacitor to ground at its own wire's end
    ground = {node: value for (node,), value in found.ground.items()}
    near, far = found.coupling[("victim_0", "agg_0")], found.coupling[("victim_1", "agg_1")]
    wire = found.elements["Rvictim_0"][2]
    by_hand = {"victim": slowest_mode([[1 / victim_ohm + 1 / wire, -1 / wire], [-1 / wire, 1 / wire]],
                                      [ground["victim_0"] + near + 3e-15, ground["victim_1"] + far + 2e-15])}

    # Hang the branch off the aggressor's far end
    wire, branch = found.elements["Ragg_0"][2], found.elements["Ragg_branch_0"][2]
    by_hand["agg"] = slowest_mode([[1 / aggressor_ohm + 1 / wire, -1 / wire, 0], [-1 / wire, 1 / wire + 1 / branch, -1 / branch],
                                   [0, -1 / branch, 1 / branch]],
                                  [ground["agg_0"] + near + 12e-15, ground["agg_1"] + far + 5e-15, ground["agg_branch_1"] + 4e-15])
    print(f"victim {by_hand['victim'] * 1e12:.3f} ps, aggressor {by_hand['agg'] * 1e12:.3f} ps, settle time {settle * 1e12:.3f} ps")
    faster = "agg" if slower == "victim" else "victim"
    assert by_hand[faster] < by_hand[slower]
    assert settle == pytest.approx(by_hand[slower], rel=1e-9)


def test_glitch_window_holds_the_victim_at_rd_and_swings_the_aggressor():
    net = two_wires()
    found = sample.layout(net)
    receivers = {"victim_1": 2.0, "agg_1": 5.0, "agg_branch_1": 4.0}
    drivers = {net.victim.driver.cell: {"rd_ohm": 200.0, "settle_ohm": 8000.0, "output_ff": 3.0},
               "sky130_fd_sc_hd__buf_8": {"rd_ohm": 100.0, "settle_ohm": 400.0, "output_ff": 12.0}}
    glitch = sample.settle_time(net, found, drivers, receivers, switching=("active",))
    chosen = {net.victim.driver.cell: {"settle_ohm": 200.0, "output_ff": 3.0},
              "sky130_fd_sc_hd__buf_8": {"settle_ohm": 400.0, "output_ff": 12.0}}
    delay = sample.settle_time(net, found, drivers, receivers)
    print(f"glitch runs {glitch * 1e12:.3f} ps, delay runs {delay * 1e12:.3f} ps")
    assert glitch == pytest.approx(sample.settle_time(net, found, chosen, receivers), rel=1e-12)
    assert delay > 4 * glitch


def test_quiet_line_leaves_the_settle_time_alone():
    net = standard()
    found = sample.layout(net)
    receivers = sample._receiver_loads(net, found)
    settle = sample.settle_time(net, found, DRIVERS, receivers)

    # Hold the quiet line a thousand times more weakly behind a heavier receiver
    weak = DRIVERS | {"sky130_fd_sc_hd__inv_2": {"settle_ohm": 2.1e6, "output_ff": 340.0}}
    heavy = receivers | {found.ends["quiet"]: 500.0}
    print(f"settle time {settle * 1e12:.3f} ps with the quiet line held or floating")
    assert sample.settle_time(net, found, weak, heavy) == settle


def test_network_without_a_positive_time_constant_is_refused():
    net = replace(standard(**{"victim.length_um": 100.0}), sections=1, aggressors=())
    found = sample.layout(net)
    with pytest.raises(sample.SampleError, match="no positive time constant"):
        sample.settle_time(net, found, {net.victim.driver.cell: {"settle_ohm": 2000.0, "output_ff": -1e6}}, {"victim_1": -1e6})


@pytest.mark.parametrize("victim_ps, aggressor_ps", [(300.0, 100.0), (100.0, 300.0)], ids=["aggressor-later", "aggressor-earlier"])
def test_switching_edge_is_aligned_at_the_coupling_node(victim_ps, aggressor_ps):
    net = standard(**{"stimulus.aggressor_slew_ps": 60.0, "stimulus.victim_slew_ps": 120.0})
    point = sample.Point(0, {}, net, None, 100e-12, 3e-12, {"victim": 120.0, "aggressor": 60.0}, 100e-12)
    starts, ramps, _ = sample.edges_of(point, "switching_rise", {"victim_ps": victim_ps, "aggressor_ps": aggressor_ps})
    victim_at_node = starts["victim"] + ramps["victim"] / 2 + victim_ps * 1e-12
    aggressor_at_node = starts["aggressor"] + ramps["aggressor"] / 2 + aggressor_ps * 1e-12
    print(f"starts {starts['victim'] * 1e12:.1f} ps and {starts['aggressor'] * 1e12:.1f} ps")
    assert aggressor_at_node == pytest.approx(victim_at_node, abs=1e-16)
    assert min(starts.values()) == pytest.approx(sample.EDGE_START_S)


# Decks in ngspice: a linear stand-in for the cells

STAND_IN_HEADER = ".temp 25\n.param vdd=1.8\n" + spice.options_line() + "\n"


def stand_in_point(values):
    """A point whose windows are sized with 2 kOhm on every driver."""
    net = netfile.load(CASES / "victim_2agg.yaml")
    drivers = {wire.driver.cell: {"rd_ohm": 2000.0, "settle_ohm": 2000.0, "output_ff": 0.0} for wire in net.wires()}
    return sample.prepare(net, 0, values, "nom", drivers)


def test_stand_in_peak_against_a_hand_calculation(tmp_path, monkeypatch):
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    monkeypatch.setenv("DELTANOISE_WORK", str(tmp_path / "work"))
    point = stand_in_point({"victim.length_um": 50.0, "agg.spacing_um": 0.14, "stimulus.aggressor_slew_ps": 200.0,
                            "stimulus.victim_slew_ps": 200.0})
    hold, receiver_ff = 2000.0, 2.0
    stand_in = sample.StandIn({"victim": hold, "agg": 10.0, "quiet": 10.0},
                              {"victim": receiver_ff, "agg": receiver_ff, "quiet": receiver_ff, "agg_branch": receiver_ff})
    records, _ = sample.run_points([point], STAND_IN_HEADER, [], VDD, "stand-in", jobs=1, stand_in=stand_in)
    assert "failed" not in records[0], records[0].get("failed")
    runs = records[0]["runs"]

    # Lump the victim: Cc to the aggressor's ideal ramp, everything else to ground, held by 2 kOhm
    table = wires.rule_table("met1", "nom")
    cc = 25 * wires.line_rc(table, 0.14, (0.14, None)).coupling_f[0]
    to_quiet = 50 * wires.line_rc(table, 0.14, (0.14, None)).coupling_f[0]
    ground = 25 * wires.line_rc(table, 0.14, (0.14, 0.14)).ground_f + 25 * wires.line_rc(table, 0.14, (0.14, None)).ground_f
    grounded = to_quiet + ground + receiver_ff * 1e-15
    tau = hold * (cc + grounded)
    length = 200e-12 / 0.6
    by_hand = hold * cc * VDD / length * (1 - math.exp(-length / tau))
    print(f"stand-in peaks: rise {runs['glitch_rise']['peak_v'] * 1e3:.2f} mV, fall {runs['glitch_fall']['peak_v'] * 1e3:.2f} mV, "
          f"by hand {by_hand * 1e3:.2f} mV (tau {tau * 1e12:.1f} ps)")
    for edge in ("rise", "fall"):
        assert runs[f"glitch_{edge}"]["peak_v"] == pytest.approx(by_hand, rel=0.1)


def test_glitch_only_stand_in_runs_in_one_pass(tmp_path, monkeypatch):
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    monkeypatch.setenv("DELTANOISE_WORK", str(tmp_path / "work"))
    point = stand_in_point({"victim.length_um": 50.0, "agg.spacing_um": 0.14, "stimulus.aggressor_slew_ps": 200.0,
                            "stimulus.victim_slew_ps": 200.0})
    stand_in = sample.StandIn({"victim": 2000.0, "agg": 10.0, "quiet": 10.0},
                              {"victim": 2.0, "agg": 2.0, "quiet": 2.0, "agg_branch": 2.0})
    stages = []
    records, texts = sample.run_points([point], STAND_IN_HEADER, [], VDD, "stand-in", jobs=1, stand_in=stand_in, runs="glitch",
                                       progress=lambda stage, done, total: stages.append(stage))
    assert "failed" not in records[0], records[0].get("failed")
    print(f"passes {stages}, deck title {texts[0].splitlines()[0]!r}")
    assert stages == ["glitch pass"] and len(texts) == 1
    assert set(records[0]["runs"]) == set(sample.GLITCH_RUNS)

    # Read the same glitch figures as the first pass of all six runs
    full, _ = sample.run_points([point], STAND_IN_HEADER, [], VDD, "stand-in", jobs=1, stand_in=stand_in)
    for run in sample.GLITCH_RUNS:
        alone, both = records[0]["runs"][run], full[0]["runs"][run]
        print(f"{run}: {alone['peak_v'] * 1e3:.4f} mV glitch-only, {both['peak_v'] * 1e3:.4f} mV of all runs")
        assert alone == both


# Decks in ngspice with the extracted cells

@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sample")
    names = sorted({cell for cell in ("sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2",
                                      "sky130_fd_sc_hd__nand3_2")})
    print(f"extracting {len(names)} cells into {folder}")
    extract.extract(names, out_dir=folder / "extracted", work_dir=folder / "work", compare_dir=folder / "compare")
    return folder, [str((folder / "extracted" / f"{name}.spice").resolve()) for name in names]


# Rd and swing resistances of the tt driver models, rounded; they only size the windows
DRIVERS = {"sky130_fd_sc_hd__a21oi_1": {"rd_ohm": 8300.0, "settle_ohm": 14400.0, "output_ff": 3.9},
           "sky130_fd_sc_hd__buf_8": {"rd_ohm": 520.0, "settle_ohm": 900.0, "output_ff": 11.7},
           "sky130_fd_sc_hd__inv_2": {"rd_ohm": 2100.0, "settle_ohm": 3620.0, "output_ff": 3.4}}


def victim_point(index, sections):
    net = netfile.load(CASES / "victim_2agg.yaml")
    values = {"victim.length_um": 130.0, "agg.spacing_um": 0.14, "stimulus.aggressor_slew_ps": 20.0, "stimulus.victim_slew_ps": 50.0}
    return sample.prepare(net, index, values, "nom", DRIVERS, sections)


def cell_header():
    return f".lib {sample.kit.model_library()} tt\n.temp 25\n.param vdd=1.8\n{spice.options_line()}\n"


@pytest.fixture(scope="module")
def section_records(cells):
    """One point of victim_2agg at 8 and at 32 sections, a deck each, run side by side on two workers."""
    folder, netlists = cells
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("DELTANOISE_CACHE", str(folder / "cache"))
        patch.setenv("DELTANOISE_WORK", str(folder / "work"))
        points = [victim_point(index, sections) for index, sections in enumerate((8, 32))]
        records, _ = sample.run_points(points, cell_header(), netlists, VDD, "victim_2agg, 8 and 32 sections", jobs=2, per_deck=1)
    return dict(zip((8, 32), records))


def test_three_wires_at_minimum_pitch_run_and_settle(section_records):
    record = section_records[8]
    assert "failed" not in record, record.get("failed")
    for run, figures in record["runs"].items():
        print(f"{run}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))
    assert set(record["runs"]) == set(sample.RUNS)


def test_eight_sections_against_thirty_two(section_records):
    coarse, fine = (sample.figures(section_records[count]) for count in (8, 32))
    for name in ("peak_rise_v", "peak_fall_v", "quiet_delay_rise_ps", "quiet_delay_fall_ps", "switching_delay_rise_ps",
                 "switching_delay_fall_ps"):
        error = 100 * (coarse[name] / fine[name] - 1)
        print(f"{name}: 8 sections {coarse[name]:.5g}, 32 sections {fine[name]:.5g}, {error:+.3f}%")
        assert abs(error) <= 0.5


# Failed points

def test_point_with_too_short_a_window_fails_with_its_reason(tmp_path, monkeypatch):
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    monkeypatch.setenv("DELTANOISE_WORK", str(tmp_path / "work"))
    monkeypatch.setattr(sample.decks, "SETTLE_COUNT", 0.05)
    point = stand_in_point({"victim.length_um": 50.0, "agg.spacing_um": 0.14, "stimulus.aggressor_slew_ps": 200.0,
                            "stimulus.victim_slew_ps": 200.0})
    stand_in = sample.StandIn({"victim": 2000.0, "agg": 10.0, "quiet": 10.0},
                              {"victim": 2.0, "agg": 2.0, "quiet": 2.0, "agg_branch": 2.0})
    records, _ = sample.run_points([point], STAND_IN_HEADER, [], VDD, "stand-in", jobs=1, stand_in=stand_in)
    print(f"point 0: {records[0].get('failed')}")
    assert records[0]["failed"].startswith("glitch_rise: ") and "runs" not in records[0]


def test_command_names_a_failed_point_and_exits_non_zero(monkeypatch, capsys):
    rows = [{"point": 0, "status": "ok", "reason": ""}, {"point": 1, "status": "failed", "reason": "glitch_rise: victim never returns"}]
    monkeypatch.setattr(sample, "sample", lambda *args, **options: (Path("points.csv"), rows, rows[1:]))
    monkeypatch.setattr(sample, "summary", lambda rows: "")
    with pytest.raises(sample.SampleError, match="1 of 2 points failed, first point 1"):
        sample.main(["--net", "nokit.yaml"])
    assert "point 1 failed: glitch_rise: victim never returns" in capsys.readouterr().err


# Folders of samples, written without a simulation

BARE_HEADER = ".lib /nokit/models.lib tt\n.temp 25\n.param vdd=1.8\n"


@pytest.fixture
def unsimulated(tmp_path, monkeypatch):
    """sample.sample on victim_2agg with stand-in driver models and runs; run.calls counts what was simulated."""
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* stand-in netlist\n")
    holds = {rail: {"rd_ohm": ohm, "output_ff": 3.0, "curve": {"step_v": 1e-3, "current_a": [step * 1e-3 / ohm for step in range(1801)]}}
             for rail, ohm in (("low", 2000.0), ("high", 1800.0))}
    net = netfile.load(CASES / "victim_2agg.yaml")
    data = {"cells": {wire.driver.cell: {"hold": holds} for wire in net.wires()}, "checks": {}}
    calls = []

    def need_holding(*args, **options):
        calls.append("driver models")
        return data

    def run_points(points, header, *args, **options):
        calls.append(f"{len(points)} points")
        return [{"point": point.index, "failed": "not simulated"} for point in points], [header]

    monkeypatch.setattr(sample.thevenin, "need_holding", need_holding)
    monkeypatch.setattr(sample.spice, "version", lambda: "none")
    monkeypatch.setattr(sample, "run_points", run_points)

    def run(seed=7, options=None, net=CASES / "victim_2agg.yaml", runs="all", count=3, jobs=None, netlist_for=lambda cell: netlist):
        header = BARE_HEADER + spice.options_line(options) + "\n"
        return sample.sample(net, count=count, seed=seed, options=options, jobs=jobs, out=tmp_path / "runs",
                             sets=tmp_path / "sets", netlist_for=netlist_for, header=header, runs=runs)

    run.calls = calls
    return run


def test_options_and_seeds_write_four_samples(unsimulated, tmp_path):
    settings = [(seed, options) for seed in (7, 8) for options in (None, {"method": "gear"})]
    set_name = sample.thevenin.driver_set("tt").name
    folders = {sample.run_folder(tmp_path / "runs", "victim_2agg", set_name, "nom", 3, seed, options) for seed, options in settings}
    assert len(folders) == 4

    # Write each sample and find all four on disk
    written = {unsimulated(seed, options)[0] for seed, options in settings}
    for path in sorted(written):
        print(f"wrote {path.relative_to(tmp_path)}")
    assert written == {folder / "points.csv" for folder in folders}
    assert sorted(tmp_path.glob("runs/*/*/*/points.csv")) == sorted(written)


def test_default_option_names_no_folder_of_its_own():
    bare = sample.run_folder("runs", "victim_2agg", "tt", "nom", 120, 7, None)
    assert bare == Path("runs/victim_2agg/tt/rcnom_n120_seed7")
    assert sample.run_folder("runs", "victim_2agg", "tt", "nom", 120, 7, dict(spice.DEFAULT_OPTIONS)) == bare

    # Name the options that differ, sorted, and leave the defaults out
    options = dict(spice.DEFAULT_OPTIONS) | {"reltol": "2e-5", "method": "gear", "maxord": "3"}
    named = sample.run_folder("runs", "victim_2agg", "tt", "max", 120, 7, options)
    print(f"named folder {named}")
    assert named.name == "rcmax_n120_seed7_maxord-3_method-gear_reltol-2e-5"

    # Mark a glitch-only sample ahead of its options
    assert sample.run_folder("runs", "victim_2agg", "tt", "nom", 120, 7, None, "all") == bare
    assert sample.run_folder("runs", "victim_2agg", "tt", "max", 120, 7, options, "glitch").name == \
        "rcmax_n120_seed7_glitch_maxord-3_method-gear_reltol-2e-5"


def test_glitch_only_sample_has_its_own_folder_and_empty_delay_columns(unsimulated, tmp_path, monkeypatch):
    glitch = {"peak_v": 0.2, "peak_time_ps": 100.0, "width_ps": 80.0, "end_share": 0.01, "aggressor_node_ps": 30.0,
              "aggressor_tau_ps": 12.0}
    asked = []

    def run_points(points, header, *args, **options):
        asked.append(options["runs"])
        return [{"point": point.index, "runs": {run: dict(glitch) for run in sample.GLITCH_RUNS}} for point in points], [header]

    monkeypatch.setattr(sample, "run_points", run_points)
    path, rows, failed = unsimulated(runs="glitch")
    print(f"wrote {path.relative_to(tmp_path)}")
    assert asked == ["glitch"] and failed == []
    assert path.parent.name == "rcnom_n3_seed7_glitch"

    # Leave every figure of the delay runs empty and fill the rest
    rows = list(csv.DictReader(path.open()))
    delays = [name for name in sample.FIGURES + sample.COUNTS if name.split("_")[0] in ("quiet", "switching", "pushout", "crossings")]
    assert len(delays) == 10
    for row in rows:
        assert all(row[name] == "" for name in delays)
        assert all(row[name] != "" for name in sample.FIGURES + sample.COUNTS if name not in delays)
        assert row["ceq_over_cc_quiet_rise"] != "" and row["step_ps"] != ""

    # Name the delay figures as not run in the summary
    text = sample.summary(rows)
    print(text)
    assert "quiet_delay_rise_ps" in text and text.count("not run") == 10
    assert any(line.split()[:2] == ["peak_rise_v", "0.2"] for line in text.splitlines())


@pytest.mark.parametrize("empty", [0, 1], ids=["first", "second"])
def test_summary_refuses_a_figure_empty_at_some_points(empty):
    rows = [{"point": index, "status": "ok"} | {name: 1.0 for name in sample.FIGURES + sample.COUNTS} for index in range(2)]
    rows[empty]["pushout_rise_ps"] = ""
    with pytest.raises(sample.SampleError, match=f"pushout_rise_ps is empty at 1 of the 2 points that ran, first point {empty}"):
        sample.summary(rows)


@pytest.mark.parametrize("call", [
    lambda runs: sample.run_folder("runs", "victim_2agg", "tt", "nom", 3, 7, runs=runs),
    lambda runs: sample.run_points([], "", [], VDD, "none", runs=runs),
    lambda runs: sample.figures({"runs": {}}, runs),
], ids=["folder", "run-points", "figures"])
@pytest.mark.parametrize("runs", ["delay", "", ["glitch"]], ids=["other", "empty", "list"])
def test_unknown_runs_are_refused(call, runs):
    with pytest.raises(sample.SampleError, match="unknown runs .*; known: all, glitch"):
        call(runs)


def test_sample_of_unknown_runs_is_refused(unsimulated):
    with pytest.raises(sample.SampleError, match="unknown runs 'delay'"):
        unsimulated(runs="delay")
    assert unsimulated.calls == []
    with pytest.raises(SystemExit):
        sample.main(["--net", "nokit.yaml", "--runs", "delay"])


@pytest.mark.parametrize("options", [{"method": "gear/2"}, {"rel tol": "1e-5"}, {"reltol": ""}, {"temp": "27;"}],
                         ids=["slash", "space", "empty", "semicolon"])
def test_option_of_other_characters_is_refused(unsimulated, options):
    name = next(iter(options))
    with pytest.raises(arguments.OptionError, match=f"option {name}") as caught:
        unsimulated(options=options)
    print(f"refused: {caught.value}")
    assert unsimulated.calls == []


@pytest.mark.parametrize("setting, bad, good", [("count", 0, 1), ("jobs", 0, 1), ("jobs", -1, 1), ("seed", -1, 0)],
                         ids=["count", "jobs", "jobs-negative", "seed"])
def test_sample_setting_just_past_its_limit_is_refused_before_a_fit(unsimulated, setting, bad, good):
    with pytest.raises(sample.SampleError, match=f"at least .*, not {bad}") as caught:
        unsimulated(**{setting: bad})
    print(f"refused: {caught.value}")
    assert unsimulated.calls == []
    unsimulated(**{setting: good})
    assert unsimulated.calls == ["driver models", f"{good if setting == 'count' else 3} points"]


@pytest.mark.parametrize("options, name", [({"bogus": "1"}, "bogus"), ({"reltol": "abc"}, "reltol"), ({"itl4": "0"}, "itl4")],
                         ids=["unknown", "garbled", "zero"])
def test_sample_option_is_refused_before_a_fit(unsimulated, options, name):
    with pytest.raises(arguments.OptionError, match=f"option {name}") as caught:
        unsimulated(options=options)
    print(f"refused: {caught.value}")
    assert unsimulated.calls == []


def test_missing_receiver_netlist_is_refused_before_a_fit(unsimulated, tmp_path):
    with pytest.raises(sample.SampleError, match="run deltanoise extract first"):
        unsimulated(netlist_for=lambda cell: tmp_path / "absent" / f"{cell}.spice")
    assert unsimulated.calls == []


@pytest.mark.parametrize("text, reason", [(None, "cannot read it"), ("name: [victim_2agg\n", "garbled YAML")], ids=["missing", "garbled"])
def test_missing_or_garbled_net_file_is_refused_before_a_fit(unsimulated, tmp_path, text, reason):
    path = tmp_path / "net.yaml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(netfile.NetFileError, match=reason):
        unsimulated(net=path)
    assert unsimulated.calls == []


def test_sample_over_other_settings_is_refused(unsimulated, monkeypatch):
    path, rows, _ = unsimulated()

    # Write over a sample of equal settings
    path.write_text(path.read_text().replace("not simulated", "marked"))
    assert unsimulated()[0] == path and "marked" not in path.read_text()

    # Change a default option, which leaves the folder as it was
    kept = path.read_text()
    monkeypatch.setitem(spice.DEFAULT_OPTIONS, "chgtol", "1e-15")
    with pytest.raises(sample.SampleError, match="options") as caught:
        unsimulated()
    print(caught.value)
    assert rows[0]["options"] in str(caught.value) and spice.options_line()[len(".option "):] in str(caught.value)
    assert path.read_text() == kept


def test_other_net_file_of_the_same_name_is_refused(unsimulated, tmp_path):
    path, _, _ = unsimulated()
    kept = path.read_text()
    changed = tmp_path / "victim_2agg.yaml"
    changed.write_text((CASES / "victim_2agg.yaml").read_text().replace("offset_ps: 0", "offset_ps: 40"))
    assert changed.read_text() != (CASES / "victim_2agg.yaml").read_text()
    with pytest.raises(sample.SampleError, match="net_hash") as caught:
        unsimulated(net=changed)
    print(caught.value)
    assert path.read_text() == kept


def test_measurement_imports_no_other_module_of_the_package():
    # Each deck's cache key covers the package modules that its measuring function's module imports
    found = []
    for node in ast.walk(ast.parse(Path(sample._measure.__code__.co_filename).read_text())):
        if isinstance(node, ast.ImportFrom) and (node.level or node.module.split(".")[0] == "deltanoise"):
            found += [alias.name for alias in node.names]
        elif isinstance(node, ast.Import):
            found += [alias.name for alias in node.names if alias.name.split(".")[0] == "deltanoise"]
    print(f"package imports of the measurement: {sorted(found)}")
    assert sorted(found) == ["measure", "spice"]


def test_failed_point_is_written_with_its_reason():
    net = netfile.load(CASES / "victim_2agg.yaml")
    point = stand_in_point({"victim.length_um": 50.0, "agg.spacing_um": 0.14, "stimulus.aggressor_slew_ps": 200.0,
                            "stimulus.victim_slew_ps": 200.0})
    settings = {"process": "tt", "vdd": 1.8, "temp": 25.0, "options": {"reltol": "1e-4"}}
    rows = sample.table_rows(net, [point], [{"point": 0, "failed": "quiet_rise: no crossing"}], settings,
                             sample.thevenin.driver_set("tt"), "nom", 7, {}, "0123456789abcdef")
    text = sample.csv_text(rows)
    print(text.splitlines()[1][:120])
    assert rows[0]["status"] == "failed" and rows[0]["reason"] == "quiet_rise: no crossing"
    assert rows[0]["peak_rise_v"] == "" and "quiet_rise: no crossing" in text


def test_shielded_net_against_four_times_its_sections(cells, monkeypatch):
    # The glitch runs of quiet_shielded at its longest victim and least spacing, where eight sections read
    # the peak 4% high
    folder, netlists = cells
    monkeypatch.setenv("DELTANOISE_CACHE", str(folder / "cache"))
    monkeypatch.setenv("DELTANOISE_WORK", str(folder / "shielded"))
    net = netfile.load(CASES / "quiet_shielded.yaml")
    values = {"victim.length_um": 1300.0, "agg.spacing_um": 0.28, "stimulus.aggressor_slew_ps": 20.0}
    runs = ("glitch_rise", "glitch_fall")
    counts = (net.sections, 4 * net.sections)

    # Run both section counts side by side
    decks = []
    for count in counts:
        point = sample.prepare(net, 0, values, "nom", DRIVERS, count)
        decks.append((sample.deck([point], runs, cell_header(), netlists, f"quiet_shielded, {count} sections", VDD), sample._measure,
                      {"vdd": VDD, "points": [0], "runs": list(runs)}))
    peaks = {}
    for count, result in zip(counts, spice.run_many(decks, 2)):
        record = result.need(f"quiet_shielded, {count} sections")["points"][0]
        assert "failed" not in record, record.get("failed")
        peaks[count] = {run: record["runs"][run]["peak_v"] for run in runs}
    for run in runs:
        error = 100 * (peaks[net.sections][run] / peaks[4 * net.sections][run] - 1)
        print(f"{run}: {net.sections} sections {peaks[net.sections][run] * 1e3:.3f} mV, "
              f"{4 * net.sections} sections {peaks[4 * net.sections][run] * 1e3:.3f} mV, {error:+.3f}%")
        assert abs(error) <= 0.5


def test_shielded_glitch_returns_within_its_window(cells, monkeypatch):
    # The shortest victim at the slowest aggressor edge and the longest at the fastest, both at the least
    # spacing; the quiet line floats for far longer than either window
    folder, netlists = cells
    monkeypatch.setenv("DELTANOISE_CACHE", str(folder / "cache"))
    monkeypatch.setenv("DELTANOISE_WORK", str(folder / "windows"))
    net = netfile.load(CASES / "quiet_shielded.yaml")
    corners = [{"victim.length_um": 1100.0, "agg.spacing_um": 0.28, "stimulus.aggressor_slew_ps": 40.0},
               {"victim.length_um": 1300.0, "agg.spacing_um": 0.28, "stimulus.aggressor_slew_ps": 20.0}]
    points = [sample.prepare(net, index, values, "nom", DRIVERS) for index, values in enumerate(corners)]
    records, _ = sample.run_points(points, cell_header(), netlists, VDD, "quiet_shielded, glitch runs", jobs=2, per_deck=1,
                                   runs="glitch", progress=lambda stage, done, total: print(f"{stage}: {done}/{total} points"))

    # Read the share of the peak left at the end of each window
    for point, record in zip(points, records):
        assert "failed" not in record, record.get("failed")
        for run in sample.GLITCH_RUNS:
            figures = record["runs"][run]
            stop = sample.edges_of(point, run)[2]
            print(f"{point.values['victim.length_um']:.0f} um, {run}: window {stop * 1e9:.3f} ns ({sample.SETTLE_COUNT} times "
                  f"{point.settle_s * 1e12:.1f} ps past the edge), peak {figures['peak_v'] * 1e3:.2f} mV, "
                  f"{figures['end_share']:.2%} of it left at the end")
            assert figures["end_share"] <= sample.RETURN_SHARE


@pytest.mark.parametrize("settle_ohm, fails", [(722.0, True), (1600.0, False)], ids=["rd", "swing"])
def test_window_of_a_far_coupled_point_at_ss(cells, monkeypatch, settle_ohm, fails):
    # Point 5 of aggressor_receiver_end, seed 2501 of 10, at ss. buf_8 holds high with Rd 722 ohm and a
    # swing resistance of 1601 ohm there, and a window sized from Rd for the switching aggressor ended with
    # 11.8% of the rising peak left.
    folder, netlists = cells
    monkeypatch.setenv("DELTANOISE_CACHE", str(folder / "cache"))
    monkeypatch.setenv("DELTANOISE_WORK", str(folder / f"far-{settle_ohm:.0f}"))
    net = netfile.load(CASES / "aggressor_receiver_end.yaml")
    values = sample.latin_hypercube(net, 10, 2501)[5]
    drivers = {"sky130_fd_sc_hd__buf_8": {"rd_ohm": 722.0, "settle_ohm": settle_ohm, "output_ff": 13.2}}
    point = sample.prepare(net, 5, values, "nom", drivers)
    dset = sample.thevenin.driver_set("ss")
    records, _ = sample.run_points([point], sample.thevenin.set_header(dset), netlists, dset.vdd, "aggressor_receiver_end at ss, point 5",
                                   jobs=1, runs="glitch")
    record = records[0]
    ends = [f"{run} ends at {figures['end_share']:.2%} of its peak" for run, figures in record.get("runs", {}).items()]
    print(f"{values['victim.length_um']:.0f} um at ss, settle time {point.settle_s * 1e12:.1f} ps from {settle_ohm:.0f} ohm: "
          f"{record.get('failed') or ', '.join(ends)}")
    if fails:
        assert "does not return within 10% of its peak" in record.get("failed", "")
    else:
        assert "failed" not in record, record.get("failed")
        assert all(figures["end_share"] <= sample.RETURN_SHARE for figures in record["runs"].values())
