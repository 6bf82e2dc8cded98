"""Receiver input capacitance."""

import math
import time

import numpy
import pytest

from deltanoise import extract, netfile, receivers, spice, thevenin
from deltanoise.receivers import Pin, ReceiverError

INV = "sky130_fd_sc_hd__inv_2"
NAND = "sky130_fd_sc_hd__nand3_2"
TIED = (("B", 1), ("C", 1))
VDD = 1.8
HEADER = ".lib /nokit/models.lib tt\n.temp 25\n.param vdd=1.8\n"
grid = thevenin.grid


# Pins

def test_pin_of_a_net_file_receiver_sorts_its_tie():
    receiver = netfile.Receiver(NAND, "A", {"C": 1, "B": 1})
    assert Pin.of(receiver, 1) == Pin(NAND, "A", TIED, 1)


@pytest.mark.parametrize("tie, level", [((), 2), ((), True), ((), 1.0), ((("C", 1), ("B", 1)), 0), ((("A", 1),), 0),
                                        ((("B", 2),), 0), ({"B": 1}, 0), ((("B", 1), ("B", 1)), 0)])
def test_garbled_pin_fails(tie, level):
    with pytest.raises(ReceiverError):
        Pin(NAND, "A", tie, level)


# Decks

@pytest.fixture
def stand_ins(tmp_path):
    """Netlist paths of stand-in files, which a deck only names."""
    for cell in (INV, NAND):
        (tmp_path / f"{cell}.spice").write_text("* stand-in netlist\n")
    return lambda cell: tmp_path / f"{cell}.spice"


def test_a_deck_for_each_cell_that_other_cells_leave_alone(stand_ins):
    both = receivers.receiver_decks([Pin(NAND, "A", TIED, 1), Pin(INV, "A", (), 0), Pin(NAND, "A", TIED, 0), Pin(INV, "A", (), 0)],
                                    HEADER, stand_ins, VDD)
    alone = receivers.receiver_decks([Pin(INV, "A", (), 0)], HEADER, stand_ins, VDD)
    assert [cell_pins for cell_pins, _ in both] == [[Pin(INV, "A", (), 0)], [Pin(NAND, "A", TIED, 0), Pin(NAND, "A", TIED, 1)]]
    assert both[0][1] == alone[0][1]

    text = both[1][1][0]
    print(text)
    assert HEADER in text and f".include {stand_ins(NAND).resolve()}" in text and INV not in text
    assert "Vr1_a r1_a 0 dc 1.8 ac 1 pwl(0 1.8 1e-11 1.8 1.1e-11 1.79)" in text
    assert "Vr0_a r0_a 0 dc 0 ac 1 pwl(0 0 1e-11 0 1.1e-11 0.01)" in text
    assert "Vr0_b r0_b 0 {vdd}" in text and "Vr1_c r1_c 0 {vdd}" in text
    assert f"Xr1 r1_a r1_b r1_c vgnd vgnd vpwr vpwr r1_y {NAND}" in text
    assert "ac lin 1 1e+08 1e+08" in text and "wrdata step.dat v(r0_a) i(vr0_a) v(r1_a) i(vr1_a)" in text
    assert both[1][1][2]["inputs"] == [("r0_a", 0), ("r1_a", 1)]


@pytest.mark.parametrize("pin", [Pin(NAND, "A", (("B", 1),), 0), Pin(INV, "Y", (), 0), Pin(NAND, "A", (("B", 1), ("Y", 1)), 0),
                                 Pin("sky130_fd_sc_hd__nokit_1", "A", (), 0)])
def test_untied_input_output_pin_or_unknown_cell_fails(stand_ins, pin):
    with pytest.raises(ReceiverError):
        receivers.receiver_decks([pin], HEADER, stand_ins, VDD)


def test_something_else_than_a_pin_fails(stand_ins):
    with pytest.raises(ReceiverError, match="not a receiver pin"):
        receivers.receiver_decks([Pin(INV, "A", (), 0), (INV, "A", (), 1)], HEADER, stand_ins, VDD)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ReceiverError, match="missing"):
        receivers.receiver_decks([Pin(INV, "A", (), 0)], HEADER, lambda cell: tmp_path / f"{cell}.spice", VDD)


# AC figure

def test_ac_capacitance_at_a_hand_computed_point():
    # 1 uA out of the + terminal at 100 MHz is 1e-6 / (2 pi 1e8) F
    assert receivers.ac_capacitance(-1e-6, 1e8) == pytest.approx(1.5915494309e-15, rel=1e-9)


@pytest.mark.parametrize("current, frequency", [(1e-6, 1e8), (0.0, 1e8), (math.nan, 1e8), (-math.inf, 1e8), (-1e-6, 0.0),
                                                (-1e-6, -1e8), (-1e-6, math.nan)])
def test_non_positive_or_non_finite_ac_capacitance_fails(current, frequency):
    with pytest.raises(ReceiverError):
        receivers.ac_capacitance(current, frequency)


def test_printed_current_reads_its_own_line():
    log = "receiver 0\nimag(i(vr0_a)) = -2.7e-06\nreceiver 1\nimag(i(vr1_a)) = -2.3e-06\n"
    assert receivers.printed_current(log, 1, "r1_a") == -2.3e-06


@pytest.mark.parametrize("log", ["", "receiver 0\n", "receiver 0\nimag(i(vr0_a)) = \n", "receiver 0\nimag(i(vr0_a)) = -2.7e-06 A\n",
                                 "receiver 0\nimag(i(vr0_a)) = abc\n", "receiver 0\nimag(i(vr1_a)) = -2.7e-06\n",
                                 "receiver 0\nimag(i(vr0_a)) = -2.7e-06\nreceiver 0\nimag(i(vr0_a)) = -2.7e-06\n"])
def test_missing_or_garbled_printed_current_fails(log):
    with pytest.raises(ReceiverError):
        receivers.printed_current(log, 0, "r0_a")


# Step figure

def step_wave(rail, capacitance=4e-15, swing=grid.STEP_V, late_share=0.0):
    """An ideal capacitor stepped from its rail toward half the supply, with late_share of its charge drawn by a
    leak in the last fifth of the window, which does not move the input."""
    time_s = numpy.linspace(0.0, grid.STEP_WINDOW_S, 20001)
    middle = grid.STEP_START_S + grid.STEP_RAMP_S / 2
    pulse = numpy.exp(-((time_s - middle) / 0.1e-12) ** 2)
    toward = 1.0 if rail == 0 else -1.0
    delivered = pulse * toward * capacitance * swing / numpy.trapezoid(pulse, time_s)
    stepped = rail + numpy.concatenate(([0.0], numpy.cumsum((delivered[1:] + delivered[:-1]) / 2 * numpy.diff(time_s)))) / capacitance
    late = time_s >= grid.STEP_START_S + 0.9 * (grid.STEP_WINDOW_S - grid.STEP_START_S)
    leak = numpy.where(late, toward * late_share * capacitance * swing / numpy.trapezoid(late.astype(float), time_s), 0.0)
    return time_s, stepped, -(delivered + leak)


@pytest.mark.parametrize("rail", [0.0, VDD])
def test_step_reads_an_ideal_capacitor(rail):
    assert receivers.charge_capacitance(*step_wave(rail), rail, VDD) == pytest.approx(4e-15, rel=1e-9)


@pytest.mark.parametrize("rail", [0.0, VDD])
def test_step_that_has_not_settled_fails_just_past_its_limit(rail):
    # A leak of share s in the last fifth leaves 1 / (1 + s) of the charge in the first four fifths
    inside, past = (grid.STEP_SETTLE_SHARE * factor / (1 - grid.STEP_SETTLE_SHARE * factor) for factor in (0.98, 1.02))
    found = receivers.charge_capacitance(*step_wave(rail, late_share=inside), rail, VDD)
    print(f"rail {rail:g} V: {found * 1e15:.5f} fF with a leak of {inside:.5f} of the charge")
    with pytest.raises(ReceiverError, match="not settled"):
        receivers.charge_capacitance(*step_wave(rail, late_share=past), rail, VDD)


@pytest.mark.parametrize("rail", [0.0, VDD])
def test_step_of_the_wrong_size_fails_just_past_its_limit(rail):
    for swing in (0.991 * grid.STEP_V, 1.009 * grid.STEP_V):
        receivers.charge_capacitance(*step_wave(rail, swing=swing), rail, VDD)
    for swing in (0.989 * grid.STEP_V, 1.011 * grid.STEP_V, -grid.STEP_V):
        with pytest.raises(ReceiverError, match="not 10 mV"):
            receivers.charge_capacitance(*step_wave(rail, swing=swing), rail, VDD)


def test_step_from_the_other_rail_fails():
    with pytest.raises(ReceiverError, match="not 10 mV"):
        receivers.charge_capacitance(*step_wave(0.0), VDD, VDD)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short", "late"])
def test_garbled_step_fails(garble):
    time_s, stepped, current = step_wave(0.0)
    if garble == "nan":
        current[500] = math.nan
    elif garble == "backwards":
        time_s[10], time_s[11] = time_s[11], time_s[10]
    elif garble == "short":
        time_s, stepped, current = time_s[:9], stepped[:9], current[:9]
    else:
        time_s = time_s + grid.STEP_START_S
    with pytest.raises(ReceiverError):
        receivers.charge_capacitance(time_s, stepped, current, 0.0, VDD)


def test_step_that_delivers_negative_charge_fails():
    time_s, stepped, current = step_wave(0.0)
    with pytest.raises(ReceiverError, match="not a positive capacitance"):
        receivers.charge_capacitance(time_s, stepped, -current, 0.0, VDD)


# Measuring function on written files

def write_run(folder, rails, imag_currents):
    columns = []
    for rail in rails:
        time_s, stepped, current = step_wave(rail)
        columns += [time_s, stepped, time_s, current]
    numpy.savetxt(folder / "step.dat", numpy.column_stack(columns))
    return "".join(f"receiver {index}\nimag(i(vr{index}_a)) = {value}\n" for index, value in enumerate(imag_currents))


PARAMETERS = {"vdd": VDD, "frequency": 1e8, "inputs": [("r0_a", 0), ("r1_a", 1)]}


def test_figures_of_written_files(tmp_path):
    log = write_run(tmp_path, (0.0, VDD), (-1e-6, -2e-6))
    found = receivers.receiver_figures(tmp_path, log, PARAMETERS)["receivers"]
    assert [figures["ac_f"] for figures in found] == pytest.approx([1.5915494309e-15, 3.1830988618e-15], rel=1e-9)
    assert [figures["step_f"] for figures in found] == pytest.approx([4e-15, 4e-15], rel=1e-9)


def test_figures_without_a_waveform_file_fail(tmp_path):
    log = write_run(tmp_path, (0.0, VDD), (-1e-6, -2e-6))
    (tmp_path / "step.dat").unlink()
    with pytest.raises(spice.SpiceError, match="missing"):
        receivers.receiver_figures(tmp_path, log, PARAMETERS)


def test_figures_with_a_garbled_line_fail(tmp_path):
    log = write_run(tmp_path, (0.0, VDD), (-1e-6, -2e-6)).replace("-2e-06", "-2e-06,0.0")
    with pytest.raises(ReceiverError, match="cannot read"):
        receivers.receiver_figures(tmp_path, log, PARAMETERS)


def test_figures_with_a_non_positive_capacitance_fail(tmp_path):
    log = write_run(tmp_path, (0.0, VDD), (-1e-6, 2e-6))
    with pytest.raises(ReceiverError, match="not a positive capacitance"):
        receivers.receiver_figures(tmp_path, log, PARAMETERS)


def test_figures_with_a_swapped_step_fail(tmp_path):
    log = write_run(tmp_path, (VDD, 0.0), (-1e-6, -2e-6))
    with pytest.raises(ReceiverError, match="not 10 mV"):
        receivers.receiver_figures(tmp_path, log, PARAMETERS)


# Agreement window

@pytest.mark.parametrize("ratio, passes", [(receivers.AGREEMENT_WINDOW[1] * 0.9999, True), (receivers.AGREEMENT_WINDOW[1] * 1.0001, False),
                                           (receivers.AGREEMENT_WINDOW[0] * 1.0001, True), (receivers.AGREEMENT_WINDOW[0] * 0.9999, False)])
def test_agreement_window_just_inside_and_past_each_end(ratio, passes):
    assert receivers.methods_agree({"ac_ff": 4.0 * ratio, "step_ff": 4.0})["pass"] is passes


@pytest.mark.parametrize("ac, step", [(0.0, 4.0), (4.0, -4.0), (math.nan, 4.0)])
def test_garbled_agreement_fails(ac, step):
    with pytest.raises(thevenin.TheveninError):
        receivers.methods_agree({"ac_ff": ac, "step_ff": step})


@pytest.mark.parametrize("ac_f, step_f, passes", [(4.04e-15, 4.0e-15, True), (4.05e-15, 4.0e-15, False), (4.0e-15, 4.05e-15, False)])
def test_pin_whose_methods_disagree_is_refused(tmp_path, monkeypatch, ac_f, step_f, passes):
    for cell in (INV,):
        (tmp_path / f"{cell}.spice").write_text("* stand-in netlist\n")
    figures = {"receivers": [{"ac_f": ac_f, "step_f": step_f}]}
    monkeypatch.setattr(spice, "run_many", lambda jobs, workers=None: [spice.Result("key", values=figures) for _ in jobs])
    pin = Pin(INV, "A", (), 0)
    if passes:
        assert receivers.input_capacitances([pin], HEADER, lambda cell: tmp_path / f"{cell}.spice", VDD)[pin]["ac_ff"] == pytest.approx(ac_f * 1e15)
    else:
        with pytest.raises(ReceiverError, match="outside"):
            receivers.input_capacitances([pin], HEADER, lambda cell: tmp_path / f"{cell}.spice", VDD)


# Both methods on a known capacitor in ngspice

@pytest.mark.parametrize("level", [0, 1])
def test_known_capacitor_in_ngspice(tmp_path, monkeypatch, level):
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    monkeypatch.setenv("DELTANOISE_WORK", str(tmp_path / "run"))
    rail = level * VDD
    away = rail - grid.STEP_V if level else rail + grid.STEP_V
    start, end = grid.STEP_START_S, grid.STEP_START_S + grid.STEP_RAMP_S
    deck = (f"* known input\nVr0_a r0_a 0 dc {rail:g} ac 1 pwl(0 {rail:g} {start:g} {rail:g} {end:g} {away:g})\nRseries r0_a inner 2k\n"
            f"Cinput inner 0 5f\n.control\nac lin 1 1e8 1e8\necho receiver 0\nprint imag(i(vr0_a))\n"
            f"tran {receivers.RECEIVER_STEP_PS / 10:g}p {grid.STEP_WINDOW_S:g} 0 {receivers.RECEIVER_STEP_PS:g}p\nwrdata step.dat v(r0_a) i(vr0_a)\n.endc\n.end\n")
    found = spice.run(deck, receivers.receiver_figures, {"vdd": VDD, "frequency": 1e8, "inputs": [("r0_a", level)]}).need("known input")
    figures = found["receivers"][0]
    print(f"level {level}: {figures['ac_f'] * 1e15:.5f} fF by AC and {figures['step_f'] * 1e15:.5f} fF by the step against 5 fF")
    assert figures["ac_f"] == pytest.approx(5e-15, rel=1e-3) and figures["step_f"] == pytest.approx(5e-15, rel=1e-3)


# Extracted cells at tt

PINS = [Pin(INV, "A", (), 0), Pin(INV, "A", (), 1), Pin(NAND, "A", TIED, 0), Pin(NAND, "A", TIED, 1)]


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("receivers")
    dset = thevenin.driver_set("tt")

    # Extract the two cells here, because the cell tests run before make test extracts
    print(f"extracting {INV} and {NAND} into {folder}")
    extract.extract([INV, NAND], out_dir=folder / "extracted", work_dir=folder / "work", compare_dir=folder / "compare")

    def extracted(cell):
        return str(folder / "extracted" / f"{cell}.spice")

    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("DELTANOISE_CACHE", str(folder / "cache"))
        patch.setenv("DELTANOISE_WORK", str(folder / "run"))
        print(f"measuring {len(PINS)} receiver pins of inv_2 and nand3_2 at tt, a deck per cell on 2 workers")
        started = time.perf_counter()
        found = receivers.input_capacitances(PINS, thevenin.set_header(dset), extracted, dset.vdd, jobs=2)
        print(f"2 decks in {time.perf_counter() - started:.1f} s")
    for pin, figures in found.items():
        print(f"{pin.cell.removeprefix('sky130_fd_sc_hd__')} {pin.pin} {dict(pin.tie)} level {pin.level}: AC {figures['ac_ff']:.4f} fF, "
              f"step {figures['step_ff']:.4f} fF, ratio {receivers.methods_agree(figures)['ratio']:.5f}")
    return found


@pytest.mark.parametrize("pin", PINS, ids=lambda pin: f"{pin.cell.removeprefix('sky130_fd_sc_hd__')}-{pin.level}")
def test_methods_agree_and_reject_twice_and_half(cells, pin):
    figures = cells[pin]
    assert receivers.methods_agree(figures)["pass"]
    for factor in (2.0, 0.5):
        assert not receivers.methods_agree({"ac_ff": figures["ac_ff"] * factor, "step_ff": figures["step_ff"]})["pass"]


@pytest.mark.parametrize("cell, tie", [(INV, ()), (NAND, TIED)], ids=["inv_2", "nand3_2"])
def test_methods_reject_the_swapped_rail(cells, cell, tie):
    low, high = (cells[Pin(cell, "A", tie, level)] for level in (0, 1))
    print(f"{cell.removeprefix('sky130_fd_sc_hd__')}: held high over held low {high['ac_ff'] / low['ac_ff']:.4f} by AC")
    assert not receivers.methods_agree({"ac_ff": low["ac_ff"], "step_ff": high["step_ff"]})["pass"]
    assert not receivers.methods_agree({"ac_ff": high["ac_ff"], "step_ff": low["step_ff"]})["pass"]
