"""Net files."""

from pathlib import Path

import pytest

from deltanoise import kit, netfile
from deltanoise.netfile import NetFileError, Range

CASES = Path(__file__).parent / "cases"

BASE = """\
name: base
sections: 8
layer: met1
width_um: 0.14
victim:
  track: 0
  driver: {cell: sky130_fd_sc_hd__a21oi_1, output: Y, input: B1, tie: {A1: 1, A2: 0}}
  receiver: {cell: sky130_fd_sc_hd__inv_2, input: A}
  length_um: {range: [50, 100]}
aggressors:
  - name: agg
    role: active
    track: 1
    driver: {cell: sky130_fd_sc_hd__buf_8, output: X, input: A}
    receiver: {cell: sky130_fd_sc_hd__nand3_2, input: A, tie: {B: 1, C: 1}}
    spacing_um: {range: [0.14, 0.42]}
    coupled: [0.25, 0.75]
stimulus:
  aggressor_slew_ps: {range: [20, 400]}
  victim_slew_ps: 100
  offset_ps: 0
"""

QUIET = """\
  - name: quiet
    role: quiet
    track: -1
    driver: {cell: sky130_fd_sc_hd__inv_2, output: Y, input: A}
    receiver: {cell: sky130_fd_sc_hd__inv_2, input: A}
    spacing_um: 0.28
    coupled: [0.0, 0.5]
"""

# Rows of met1 over the substrate at RC corner max, in pF/um: spacing, coupling, ground
ROW_014 = (0.14, 9.88048e-05, 1.0111e-05)
ROW_028 = (0.28, 8.8783e-05, 1.27521e-05)
ROW_168 = (1.68, 0.0, 4.89214e-05)

# The same rows at RC corner nom, which loads a victim at 0.14 um most
NOM_ROW_014 = (0.14, 0.000105491, 9.52417e-06)
NOM_ROW_168 = (1.68, 0.0, 4.66363e-05)

# Largest input capacitance of inv_2 pin A, in pF: rise_capacitance at tt and at ss
INV_2_A_TT = 0.004642
INV_2_A_SS = 0.004308

# max_capacitance of a21oi_1 pin Y at ss, in pF
A21OI_1_Y_SS = 0.032969


def edit(text, *changes):
    """The text with each (old, new) change made at its one place."""
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not in the text exactly once"
        text = text.replace(old, new)
    return text


def with_quiet(text=BASE):
    return edit(text, ("stimulus:\n", QUIET + "stimulus:\n"))


def write(tmp_path, text, name="net.yaml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def read(tmp_path, text):
    return netfile.load(write(tmp_path, text))


def refused(tmp_path, text, key, reason):
    """Load the text and expect the file name, the key and the reason."""
    path = write(tmp_path, text)
    with pytest.raises(NetFileError) as caught:
        netfile.load(path)
    message = str(caught.value)
    print(f"refused: {message}")
    assert message.startswith(f"{path}: {key}: "), message
    assert reason in message[len(f"{path}: {key}: "):], message
    return message


# Accepted files

def test_base_file_loads(tmp_path):
    net = read(tmp_path, BASE)
    assert net.name == "base" and net.sections == 8 and net.layer == "met1" and net.width_um == 0.14
    assert net.victim.name == "victim" and net.victim.role == "victim" and net.victim.track == 0
    assert net.victim.spacing_um is None and net.victim.coupled is None and net.victim.branch is None
    assert net.victim.driver == netfile.Driver("sky130_fd_sc_hd__a21oi_1", "Y", "B1", {"A1": 1, "A2": 0})
    assert net.victim.length_um == Range(50.0, 100.0)
    aggressor = net.aggressors[0]
    assert aggressor.name == "agg" and aggressor.role == "active" and aggressor.length_um is None
    assert aggressor.receiver == netfile.Receiver("sky130_fd_sc_hd__nand3_2", "A", {"B": 1, "C": 1})
    assert aggressor.coupled == (0.25, 0.75)
    assert net.stimulus == {"aggressor_slew_ps": Range(20.0, 400.0), "victim_slew_ps": 100.0, "offset_ps": 0.0}
    assert [wire.name for wire in net.wires()] == ["victim", "agg"]
    print(f"sampled: {net.sampled()}")
    assert net.sampled() == [("victim.length_um", Range(50.0, 100.0)), ("agg.spacing_um", Range(0.14, 0.42)),
                             ("stimulus.aggressor_slew_ps", Range(20.0, 400.0))]


def test_sampled_keys_of_lengths_and_branch(tmp_path):
    text = edit(BASE, ("sections: 8", "sections: 32"), ("    coupled: [0.25, 0.75]\n", "    coupled: [0.25, 0.75]\n    length_um: {range: [80, 120]}\n"
                       "    branch: {at: 0.5, length_um: {range: [10, 300]}, receiver: {cell: sky130_fd_sc_hd__inv_2, input: A}}\n"))
    net = read(tmp_path, text)
    assert [key for key, _ in net.sampled()] == ["victim.length_um", "agg.length_um", "agg.spacing_um",
                                                 "agg.branch.length_um", "stimulus.aggressor_slew_ps"]
    assert net.aggressors[0].branch.at == 0.5


# Resolve sampled values

VALUES = {"victim.length_um": 60.0, "agg.spacing_um": 0.2, "stimulus.aggressor_slew_ps": 20.0}


def test_resolve_replaces_every_range(tmp_path):
    net = read(tmp_path, BASE)
    fixed = net.resolve(VALUES)
    assert fixed.victim.length_um == 60.0 and fixed.aggressors[0].spacing_um == 0.2
    assert fixed.stimulus == {"aggressor_slew_ps": 20.0, "victim_slew_ps": 100.0, "offset_ps": 0.0}
    assert fixed.sampled() == []
    assert net.victim.length_um == Range(50.0, 100.0)


@pytest.mark.parametrize("change, key, reason", [
    ({"victim.length_um": None}, "victim.length_um", "no value given"),
    ({"agg.length_um": 60.0}, "agg.length_um", "not a sampled value"),
    ({"victim.length_um": 100.001}, "victim.length_um", "outside its range"),
    ({"victim.length_um": 49.999}, "victim.length_um", "outside its range"),
    ({"agg.spacing_um": float("nan")}, "agg.spacing_um", "finite"),
], ids=["missing", "extra", "above", "below", "nan"])
def test_resolve_refuses(tmp_path, change, key, reason):
    net = read(tmp_path, BASE)
    values = {name: value for name, value in (VALUES | change).items() if value is not None}
    with pytest.raises(NetFileError, match=f": {key}: .*{reason}"):
        net.resolve(values)


def test_resolve_takes_both_ends(tmp_path):
    net = read(tmp_path, BASE)
    assert net.resolve(VALUES | {"victim.length_um": 100.0}).victim.length_um == 100.0
    assert net.resolve(VALUES | {"victim.length_um": 50.0}).victim.length_um == 50.0


# Reading the file

def test_missing_file_fails(tmp_path):
    with pytest.raises(NetFileError, match="file: cannot read"):
        netfile.load(tmp_path / "absent.yaml")


def test_garbled_yaml_fails(tmp_path):
    refused(tmp_path, edit(BASE, ("sections: 8\n", "sections: [8\n")), "line 3", "garbled YAML")


def test_empty_file_fails(tmp_path):
    refused(tmp_path, "", "file", "empty")


def test_file_that_is_not_a_mapping_fails(tmp_path):
    refused(tmp_path, "- 1\n- 2\n", "top level", "expected a mapping")


def test_key_given_twice_fails(tmp_path):
    refused(tmp_path, edit(BASE, ("    coupled: [0.25, 0.75]\n", "    coupled: [0.25, 0.75]\n    coupled: [0, 1]\n")),
            "aggressors[0].coupled", "given twice")


# Keys

@pytest.mark.parametrize("old, new, key", [
    ("sections: 8\n", "sections: 8\nsegments: 4\n", "segments"),
    ("input: B1,", "inptu: B1,", "victim.driver.inptu"),
    ("    role: active\n", "    role: active\n    shield: true\n", "aggressors[0].shield"),
    ("  offset_ps: 0\n", "  offset_ps: 0\n  jitter_ps: 1\n", "stimulus.jitter_ps"),
    ("{range: [20, 400]}", "{range: [20, 400], step: 10}", "stimulus.aggressor_slew_ps.step"),
], ids=["top", "driver", "aggressor", "stimulus", "range"])
def test_unknown_key_fails(tmp_path, old, new, key):
    refused(tmp_path, edit(BASE, (old, new)), key, "unknown key")


@pytest.mark.parametrize("old, new, key", [
    ("layer: met1\n", "", "layer"),
    ("  receiver: {cell: sky130_fd_sc_hd__inv_2, input: A}\n  length_um", "  length_um", "victim.receiver"),
    (", output: Y,", ",", "victim.driver.output"),
    ("    coupled: [0.25, 0.75]\n", "", "aggressors[0].coupled"),
    ("  offset_ps: 0\n", "", "stimulus.offset_ps"),
], ids=["top", "victim", "driver", "aggressor", "stimulus"])
def test_missing_key_fails(tmp_path, old, new, key):
    refused(tmp_path, edit(BASE, (old, new)), key, "missing key")


def test_every_missing_key_is_named_at_once(tmp_path):
    text = edit(BASE, ("layer: met1\n", ""), (", output: Y,", ","), ("  offset_ps: 0\n", ""))
    message = refused(tmp_path, text, "layer, victim.driver.output and stimulus.offset_ps", "missing keys")
    assert message.endswith(": missing keys")


def test_file_cut_in_half_names_every_missing_key(tmp_path):
    lines = (CASES / "victim_2agg.yaml").read_text().splitlines(keepends=True)
    text = "".join(lines[:len(lines) // 2])
    keys = ["aggressors[0].driver", "aggressors[0].receiver", "aggressors[0].spacing_um", "aggressors[0].coupled", "stimulus"]
    refused(tmp_path, text, f"{', '.join(keys[:-1])} and {keys[-1]}", "missing keys")


# Types

@pytest.mark.parametrize("old, new, key, reason", [
    ("sections: 8", "sections: eight", "sections", "expected an integer"),
    ("sections: 8", "sections: 8.0", "sections", "expected an integer"),
    ("width_um: 0.14", "width_um: '0.14'", "width_um", "expected a number"),
    ("width_um: 0.14", "width_um:", "width_um", "got nothing"),
    ("    track: 1", "    track: 1.5", "aggressors[0].track", "expected an integer"),
    ("name: base", "name: 3", "name", "expected a name"),
    ("  victim_slew_ps: 100", "  victim_slew_ps: true", "stimulus.victim_slew_ps", "expected a number"),
    ("tie: {B: 1, C: 1}", "tie: [B, C]", "aggressors[0].receiver.tie", "expected a mapping"),
    ("tie: {B: 1, C: 1}", "tie: {B: 1, C: 2}", "aggressors[0].receiver.tie.C", "0 or 1"),
    ("tie: {B: 1, C: 1}", "tie: {B: 1, C: high}", "aggressors[0].receiver.tie.C", "0 or 1"),
])
def test_wrong_type_fails(tmp_path, old, new, key, reason):
    refused(tmp_path, edit(BASE, (old, new)), key, reason)


def test_section_of_the_wrong_type_fails(tmp_path):
    head, tail = BASE.split("aggressors:\n")
    refused(tmp_path, head + "aggressors: {agg: 1}\nstimulus:\n" + tail.split("stimulus:\n")[1], "aggressors",
            "expected a list")
    head, tail = BASE.split("victim:\n")
    refused(tmp_path, head + "victim: 0\naggressors:\n" + tail.split("aggressors:\n")[1], "victim",
            "expected a mapping")
    refused(tmp_path, edit(BASE, ("  - name: agg\n", "  - 7\n  - name: agg\n")), "aggressors[0]",
            "expected a mapping")


@pytest.mark.parametrize("value", [".nan", ".inf", "-.inf"])
def test_value_that_is_not_finite_fails(tmp_path, value):
    refused(tmp_path, edit(BASE, ("width_um: 0.14", f"width_um: {value}")), "width_um", "not a finite number")
    refused(tmp_path, edit(BASE, ("[20, 400]", f"[20, {value}]")), "stimulus.aggressor_slew_ps.range[1]",
            "not a finite number")


# Ranges

def test_range_with_low_above_high_fails(tmp_path):
    refused(tmp_path, edit(BASE, ("[50, 100]", "[100, 50]")), "victim.length_um.range", "low 100 is above high 50")


def test_range_of_equal_ends_loads(tmp_path):
    assert read(tmp_path, edit(BASE, ("[50, 100]", "[100, 100]"))).victim.length_um == Range(100.0, 100.0)


@pytest.mark.parametrize("new, key, reason", [
    ("{range: [50]}", "victim.length_um.range", "two numbers"),
    ("{range: [50, 100, 150]}", "victim.length_um.range", "two numbers"),
    ("{range: 50}", "victim.length_um.range", "two numbers"),
    ("{range: [50, long]}", "victim.length_um.range[1]", "expected a number"),
], ids=["one", "three", "scalar", "text"])
def test_range_that_is_not_two_numbers_fails(tmp_path, new, key, reason):
    refused(tmp_path, edit(BASE, ("{range: [50, 100]}", new)), key, reason)


# Positive values

@pytest.mark.parametrize("old, new, key", [
    ("{range: [50, 100]}", "0", "victim.length_um"),
    ("{range: [50, 100]}", "{range: [0, 100]}", "victim.length_um.range"),
    ("{range: [0.14, 0.42]}", "-0.14", "aggressors[0].spacing_um"),
    ("{range: [20, 400]}", "{range: [-20, 400]}", "stimulus.aggressor_slew_ps.range"),
    ("victim_slew_ps: 100", "victim_slew_ps: 0", "stimulus.victim_slew_ps"),
    ("width_um: 0.14", "width_um: -0.14", "width_um"),
])
def test_value_that_is_not_positive_fails(tmp_path, old, new, key):
    refused(tmp_path, edit(BASE, (old, new)), key, "must be positive")


@pytest.mark.parametrize("sections, reason", [("0", "at least one section"), ("-2", "at least one section"),
                                              ("2.5", "expected an integer")])
def test_sections_below_one_or_fractional_fail(tmp_path, sections, reason):
    refused(tmp_path, edit(BASE, ("sections: 8", f"sections: {sections}")), "sections", reason)


def test_one_section_loads_with_a_window_of_the_whole_length(tmp_path):
    # One section holds a whole-length window only if four sections are not required of it
    refused(tmp_path, edit(BASE, ("sections: 8", "sections: 1"), ("[0.25, 0.75]", "[0.0, 1.0]")),
            "aggressors[0].coupled", "must hold 4")


@pytest.mark.parametrize("window, fails", [("[0.25, 0.74]", True), ("[0.25, 0.75]", False)], ids=["short", "at-limit"])
def test_window_must_hold_four_victim_sections(tmp_path, window, fails):
    text = edit(BASE, ("[0.25, 0.75]", window))
    if fails:
        message = refused(tmp_path, text, "aggressors[0].coupled", "must hold 4")
        assert "3.92 sections of victim" in message
    else:
        assert read(tmp_path, text).aggressors[0].coupled == (0.25, 0.75)


def test_window_must_hold_four_sections_of_a_longer_aggressor(tmp_path):
    # At the shortest victim of 50 um a whole-length window is 50 um, which is 4 sections of a 100 um
    # aggressor of 8 sections, and 3.96 of a 101 um one
    text = edit(BASE, ("    coupled: [0.25, 0.75]\n", "    coupled: [0.0, 1.0]\n    length_um: 101\n"))
    message = refused(tmp_path, text, "aggressors[0].coupled", "sections of agg")
    assert "3.96 sections" in message
    text = edit(BASE, ("    coupled: [0.25, 0.75]\n", "    coupled: [0.0, 1.0]\n    length_um: 100\n"))
    assert read(tmp_path, text).aggressors[0].length_um == 100.0


# Layer, width and spacing against the rule tables

def test_unknown_layer_fails(tmp_path):
    refused(tmp_path, edit(BASE, ("layer: met1", "layer: nokit_met9")), "layer", "unknown layer 'nokit_met9'")


def test_width_off_the_table_fails(tmp_path):
    refused(tmp_path, edit(BASE, ("width_um: 0.14", "width_um: 0.15")), "width_um", "tabled at width 0.14 um only")


@pytest.mark.parametrize("new, reason", [("0.139", "spacing 0.139 um lies outside"),
                                         ("{range: [0.14, 1.681]}", "spacing 1.681 um lies outside"),
                                         ("{range: [0.1, 0.42]}", "spacing 0.1 um lies outside")])
def test_spacing_off_the_table_fails(tmp_path, new, reason):
    refused(tmp_path, edit(BASE, ("{range: [0.14, 0.42]}", new)), "aggressors[0].spacing_um", reason)


def test_spacing_at_both_table_ends_loads(tmp_path):
    assert read(tmp_path, edit(BASE, ("{range: [0.14, 0.42]}", "{range: [0.14, 1.68]}"))).aggressors[0].spacing_um \
        == Range(0.14, 1.68)


def test_missing_rule_file_fails(tmp_path, monkeypatch):
    kit_root = tmp_path / "kit"
    (kit_root / "sky130A").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(kit_root))
    refused(tmp_path, BASE, "layer", "is missing")


# Cells and pins

@pytest.mark.parametrize("old, new, key", [
    ("cell: sky130_fd_sc_hd__a21oi_1", "cell: nokit_fd_sc_hd__a21oi_1", "victim.driver.cell"),
    ("cell: sky130_fd_sc_hd__nand3_2", "cell: nokit_fd_sc_hd__nand3_2", "aggressors[0].receiver.cell"),
], ids=["driver", "receiver"])
def test_cell_not_in_the_kit_fails(tmp_path, old, new, key):
    refused(tmp_path, edit(BASE, (old, new)), key, "unknown cell 'nokit_fd_sc_hd__")


@pytest.mark.parametrize("old, new, key", [
    ("output: Y, input: B1", "output: Q, input: B1", "victim.driver.output"),
    ("output: X, input: A}", "output: X, input: D}", "aggressors[0].driver.input"),
    ("sky130_fd_sc_hd__inv_2, input: A}\n  length_um", "sky130_fd_sc_hd__inv_2, input: B}\n  length_um",
     "victim.receiver.input"),
], ids=["driver-output", "driver-input", "receiver"])
def test_pin_not_on_the_cell_fails(tmp_path, old, new, key):
    refused(tmp_path, edit(BASE, (old, new)), key, "has no pin")


@pytest.mark.parametrize("old, new, key, reason", [
    ("output: X, input: A}", "output: A, input: A}", "aggressors[0].driver.output", "not an output pin but input"),
    ("output: X, input: A}", "output: X, input: X}", "aggressors[0].driver.input", "not an input pin but output"),
    ("input: A, tie: {B: 1, C: 1}", "input: Y, tie: {B: 1, C: 1}", "aggressors[0].receiver.input",
     "not an input pin but output"),
    ("output: X, input: A}", "output: VPWR, input: A}", "aggressors[0].driver.output", "not an output pin but supply"),
], ids=["output-is-input", "input-is-output", "receiver-on-output", "supply"])
def test_pin_of_the_wrong_direction_fails(tmp_path, old, new, key, reason):
    refused(tmp_path, edit(BASE, (old, new)), key, reason)


@pytest.mark.parametrize("old, new, reason", [
    ("sky130_fd_sc_hd__buf_8, output: X", "sky130_fd_sc_hd__inv_1, output: Y", "its arcs: none"),
    ("sky130_fd_sc_hd__buf_8, output: X, input: A}",
     "sky130_fd_sc_hd__nand3_2, output: Y, input: B, tie: {A: 1, C: 1}}", "its arcs: only A to Y"),
], ids=["cell", "arc"])
def test_driver_without_a_model_fails(tmp_path, old, new, reason):
    message = refused(tmp_path, edit(BASE, (old, new)), "aggressors[0].driver", "no driver model")
    assert reason in message


# Ties

@pytest.mark.parametrize("old, new, key, reason", [
    (", tie: {A1: 1, A2: 0}}", "}", "victim.driver.tie", "input A1 of sky130_fd_sc_hd__a21oi_1 must be tied"),
    ("tie: {A1: 1, A2: 0}", "tie: {A1: 1}", "victim.driver.tie", "input A2 of sky130_fd_sc_hd__a21oi_1 must be tied"),
    ("tie: {B: 1, C: 1}", "tie: {B: 1}", "aggressors[0].receiver.tie", "input C of sky130_fd_sc_hd__nand3_2"),
], ids=["driver-none", "driver-one", "receiver"])
def test_untied_side_input_fails(tmp_path, old, new, key, reason):
    refused(tmp_path, edit(BASE, (old, new)), key, reason)


@pytest.mark.parametrize("tie, key, reason", [
    ("{A1: 1, A2: 0, D: 1}", "victim.driver.tie.D", "has no pin D"),
    ("{A1: 1, A2: 0, Y: 1}", "victim.driver.tie.Y", "not an input but output"),
    ("{A1: 1, A2: 0, VPWR: 1}", "victim.driver.tie.VPWR", "not an input but supply"),
    ("{A1: 1, A2: 0, B1: 1}", "victim.driver.tie.B1", "switching input"),
], ids=["absent", "output", "supply", "switching"])
def test_tie_on_a_wrong_pin_fails(tmp_path, tie, key, reason):
    refused(tmp_path, edit(BASE, ("{A1: 1, A2: 0}", tie)), key, reason)


@pytest.mark.parametrize("driver, reason", [
    ("{cell: sky130_fd_sc_hd__a21oi_1, output: Y, input: B1, tie: {A1: 1, A2: 1}}", "B1 cannot move Y"),
    ("{cell: sky130_fd_sc_hd__mux2_1, output: X, input: A0, tie: {A1: 0, S: 1}}", "A0 cannot move X"),
    ("{cell: sky130_fd_sc_hd__ebufn_2, output: Z, input: A, tie: {TE_B: 1}}", "leaves Z off"),
], ids=["a21oi", "mux2", "ebufn"])
def test_tie_that_blocks_the_arc_fails(tmp_path, driver, reason):
    text = edit(BASE, ("{cell: sky130_fd_sc_hd__a21oi_1, output: Y, input: B1, tie: {A1: 1, A2: 0}}", driver))
    refused(tmp_path, text, "victim.driver.tie", reason)


@pytest.mark.parametrize("driver", [
    "{cell: sky130_fd_sc_hd__a21oi_1, output: Y, input: B1, tie: {A1: 0, A2: 1}}",
    "{cell: sky130_fd_sc_hd__a21oi_1, output: Y, input: B1, tie: {A1: 0, A2: 0}}",
    "{cell: sky130_fd_sc_hd__mux2_1, output: X, input: A0, tie: {A1: 1, S: 0}}",
    "{cell: sky130_fd_sc_hd__ebufn_2, output: Z, input: A, tie: {TE_B: 0}}",
], ids=["a21oi-01", "a21oi-00", "mux2", "ebufn"])
def test_tie_that_lets_the_arc_switch_loads(tmp_path, driver):
    text = edit(BASE, ("{cell: sky130_fd_sc_hd__a21oi_1, output: Y, input: B1, tie: {A1: 1, A2: 0}}", driver))
    assert read(tmp_path, text).victim.driver.cell in driver


# Tracks and names

def test_victim_off_track_zero_fails(tmp_path):
    refused(tmp_path, edit(BASE, ("  track: 0", "  track: 2")), "victim.track", "track 0")


def test_aggressor_on_the_victim_track_fails(tmp_path):
    refused(tmp_path, edit(BASE, ("    track: 1", "    track: 0")), "aggressors[0].track", "taken by victim.track")


def test_two_aggressors_on_one_track_fail(tmp_path):
    text = edit(with_quiet(), ("    track: -1", "    track: 1"))
    refused(tmp_path, text, "aggressors[1].track", "track 1 is taken by aggressors[0].track")


@pytest.mark.parametrize("track, inward", [(2, 1), (-2, -1)])
def test_gap_in_the_tracks_fails(tmp_path, track, inward):
    refused(tmp_path, edit(BASE, ("    track: 1\n", f"    track: {track}\n")), "aggressors[0].track",
            f"no track {inward} inward")


def test_tracks_on_both_sides_and_outward_load(tmp_path):
    outer = QUIET.replace("name: quiet", "name: outer").replace("track: -1", "track: -2")
    net = read(tmp_path, edit(with_quiet(), ("stimulus:\n", outer + "stimulus:\n")))
    assert [wire.track for wire in net.wires()] == [0, 1, -1, -2]


@pytest.mark.parametrize("name, reason", [("victim", "reserved"), ("stimulus", "reserved"),
                                          ("agg", "second aggressor named 'agg'"), ("'agg.1'", "not a name")])
def test_aggressor_name_fails(tmp_path, name, reason):
    refused(tmp_path, edit(with_quiet(), ("name: quiet", f"name: {name}")), "aggressors[1].name", reason)


# Roles and purpose

def test_unknown_role_fails(tmp_path):
    refused(tmp_path, edit(BASE, ("role: active", "role: victim")), "aggressors[0].role", "unknown role 'victim'")


def test_two_active_aggressors_fail(tmp_path):
    refused(tmp_path, edit(with_quiet(), ("role: quiet", "role: active")), "aggressors[1].role",
            "one switching aggressor only so far")


def test_net_without_an_active_aggressor_fails(tmp_path):
    refused(tmp_path, edit(BASE, ("role: active", "role: quiet")), "aggressors", "only a net with purpose: ring")


def test_ring_without_an_active_aggressor_loads(tmp_path):
    net = read(tmp_path, edit(BASE, ("role: active", "role: quiet"), ("sections: 8\n", "sections: 8\npurpose: ring\n")))
    assert net.purpose == "ring" and net.aggressors[0].role == "quiet"


def test_unknown_purpose_fails(tmp_path):
    refused(tmp_path, edit(BASE, ("sections: 8\n", "sections: 8\npurpose: nokit\n")), "purpose", "unknown purpose")


# Coupled windows

@pytest.mark.parametrize("window", ["[0.75, 0.25]", "[0.5, 0.5]", "[-0.01, 0.5]", "[0.5, 1.01]"])
def test_window_out_of_order_or_bounds_fails(tmp_path, window):
    refused(tmp_path, edit(BASE, ("[0.25, 0.75]", window)), "aggressors[0].coupled", "0 <= low < high <= 1")


@pytest.mark.parametrize("window, key, reason", [("[0.25]", "aggressors[0].coupled", "two fractions"),
                                                 ("0.5", "aggressors[0].coupled", "two fractions"),
                                                 ("[0.25, end]", "aggressors[0].coupled[1]", "expected a number")])
def test_window_that_is_not_two_numbers_fails(tmp_path, window, key, reason):
    refused(tmp_path, edit(BASE, ("[0.25, 0.75]", window)), key, reason)


def test_whole_window_loads(tmp_path):
    assert read(tmp_path, edit(BASE, ("[0.25, 0.75]", "[0, 1]"))).aggressors[0].coupled == (0.0, 1.0)


def test_window_past_the_aggressor_length_fails(tmp_path):
    # The window ends at 0.75 of the longest victim, 75 um
    text = edit(BASE, ("    coupled: [0.25, 0.75]\n", "    coupled: [0.25, 0.75]\n    length_um: {range: [74.9, 300]}\n"))
    refused(tmp_path, text, "aggressors[0].length_um", "ends at 75 um")
    text = edit(BASE, ("sections: 8", "sections: 32"), ("    coupled: [0.25, 0.75]\n", "    coupled: [0.25, 0.75]\n    length_um: 75\n"))
    assert read(tmp_path, text).aggressors[0].length_um == 75.0


# Branches

BRANCH = "    branch: {at: AT, length_um: 300, receiver: {cell: sky130_fd_sc_hd__inv_2, input: A}}\n"


@pytest.mark.parametrize("at", ["-0.01", "1.01"])
def test_branch_point_off_the_wire_fails(tmp_path, at):
    text = edit(BASE, ("    coupled: [0.25, 0.75]\n", "    coupled: [0.25, 0.75]\n" + BRANCH.replace("AT", at)))
    refused(tmp_path, text, "aggressors[0].branch.at", "in [0, 1]")


@pytest.mark.parametrize("at", ["0", "1"])
def test_branch_at_either_end_loads(tmp_path, at):
    text = edit(BASE, ("    coupled: [0.25, 0.75]\n", "    coupled: [0.25, 0.75]\n" + BRANCH.replace("AT", at)))
    assert read(tmp_path, text).aggressors[0].branch.at == float(at)


def test_branch_point_as_a_range_fails(tmp_path):
    text = edit(BASE, ("    coupled: [0.25, 0.75]\n", "    coupled: [0.25, 0.75]\n" +
                       BRANCH.replace("AT", "{range: [0.2, 0.4]}")))
    refused(tmp_path, text, "aggressors[0].branch.at", "fixed number")


def test_second_branch_fails(tmp_path):
    text = with_quiet(edit(BASE, ("    coupled: [0.25, 0.75]\n", "    coupled: [0.25, 0.75]\n" + BRANCH.replace("AT", "0.5"))))
    text = edit(text, ("    coupled: [0.0, 0.5]\n", "    coupled: [0.0, 0.5]\n" + BRANCH.replace("AT", "0.5")))
    refused(tmp_path, text, "aggressors[1].branch", "one branch at most")


def test_branch_on_the_victim_fails(tmp_path):
    text = edit(BASE, ("  length_um: {range: [50, 100]}\n", "  length_um: {range: [50, 100]}\n" +
                       BRANCH.replace("AT", "0.5")[2:]))
    refused(tmp_path, text, "victim.branch", "only on an aggressor")


def test_branch_receiver_is_checked(tmp_path):
    text = edit(BASE, ("    coupled: [0.25, 0.75]\n", "    coupled: [0.25, 0.75]\n" +
                       BRANCH.replace("AT", "0.5").replace("sky130_fd_sc_hd__inv_2", "nokit_fd_sc_hd__inv_2")))
    refused(tmp_path, text, "aggressors[0].branch.receiver.cell", "unknown cell")


# Stimulus

def test_offset_as_a_range_fails(tmp_path):
    refused(tmp_path, edit(BASE, ("offset_ps: 0", "offset_ps: {range: [0, 50]}")), "stimulus.offset_ps",
            "fixed number")


def test_negative_offset_loads(tmp_path):
    assert read(tmp_path, edit(BASE, ("offset_ps: 0", "offset_ps: -25"))).stimulus["offset_ps"] == -25.0


# The victim's load

def per_um_ff(*rows):
    """Capacitance per um in fF of the victim with these rows on its two sides."""
    return sum(coupling + ground for _, coupling, ground in rows) * 1e3


def test_load_against_the_rule_table_rows(tmp_path):
    # The active aggressor on track 1 at 0.14 um covers 25 um to 75 um, the quiet one on track -1 at 0.28 um
    # covers 0 to 50 um, so the four quarters each see a different pair of rows
    net = read(tmp_path, edit(with_quiet(), ("{range: [50, 100]}", "100")))
    by_hand = (25 * per_um_ff(ROW_028, ROW_168) + 25 * per_um_ff(ROW_014, ROW_028)
               + 25 * per_um_ff(ROW_014, ROW_168) + 25 * per_um_ff(ROW_168, ROW_168) + INV_2_A_TT * 1e3)
    load = netfile.victim_load_at_ff(net, "tt", "max")
    print(f"victim load at tt and RC corner max: {load:.4f} fF, by hand {by_hand:.4f} fF")
    assert load == pytest.approx(by_hand, rel=1e-9)
    assert by_hand == pytest.approx(20.056685, abs=1e-6)


def test_load_is_the_same_with_the_sides_swapped(tmp_path):
    text = edit(with_quiet(), ("{range: [50, 100]}", "100"))
    swapped = edit(text, ("    track: 1\n", "    track: 9\n"), ("    track: -1\n", "    track: 1\n"),
                   ("    track: 9\n", "    track: -1\n"))
    loads = [netfile.victim_load_ff(read(tmp_path, version), "tt") for version in (text, swapped)]
    print(f"victim loads with the sides swapped: {loads[0]:.4f} fF, {loads[1]:.4f} fF")
    assert loads[0] == pytest.approx(loads[1], rel=1e-12)


def test_load_takes_the_longest_length_and_least_spacing(tmp_path):
    ranged = read(tmp_path, BASE)
    fixed = read(tmp_path, edit(BASE, ("{range: [50, 100]}", "100"), ("{range: [0.14, 0.42]}", "0.14")))
    other = read(tmp_path, edit(BASE, ("{range: [50, 100]}", "50"), ("{range: [0.14, 0.42]}", "0.42")))
    loads = [netfile.victim_load_ff(net, "ss") for net in (ranged, fixed, other)]
    print(f"victim loads at ss: ranged {loads[0]:.4f} fF, longest and closest {loads[1]:.4f} fF, "
          f"shortest and widest {loads[2]:.4f} fF")
    assert loads[0] == pytest.approx(loads[1], rel=1e-12)
    assert loads[2] < loads[1]


@pytest.mark.parametrize("attributes, expected", [
    ({"capacitance": "0.002", "rise_capacitance": "0.003", "fall_capacitance": "0.001"}, 0.003),
    ({"capacitance": "0.002", "rise_capacitance": "0.001", "fall_capacitance": "0.003"}, 0.003),
    ({"capacitance": "0.004", "rise_capacitance": "0.001", "fall_capacitance": "0.003"}, 0.004),
    ({"capacitance": "0.002"}, 0.002),
], ids=["rise", "fall", "plain", "alone"])
def test_largest_input_capacitance(attributes, expected):
    assert netfile.largest_capacitance_pf(attributes) == expected


def test_pin_without_capacitance_fails():
    with pytest.raises(kit.KitError, match="no capacitance"):
        netfile.largest_capacitance_pf({"direction": "input"}, "nokit pin")


def single_neighbour(length_um):
    """The base net at a fixed length with its aggressor at 0.14 um over the whole length."""
    return edit(BASE, ("{range: [50, 100]}", f"{length_um:.4f}"), ("{range: [0.14, 0.42]}", "0.14"),
                ("[0.25, 0.75]", "[0, 1]"))


def length_for_share(share):
    """The victim length whose load at ss is this share of the max_capacitance of a21oi_1."""
    return (share * A21OI_1_Y_SS - INV_2_A_SS) * 1e3 / per_um_ff(NOM_ROW_014, NOM_ROW_168)


def test_load_takes_the_rc_corner_that_loads_most(tmp_path):
    net = read(tmp_path, single_neighbour(100.0))
    loads = {rc: netfile.victim_load_at_ff(net, "ss", rc) for rc in ("min", "nom", "max")}
    by_hand = 100 * per_um_ff(NOM_ROW_014, NOM_ROW_168) + INV_2_A_SS * 1e3
    print("victim loads at ss: " + ", ".join(f"{rc} {load:.4f} fF" for rc, load in loads.items()))
    assert loads["nom"] == pytest.approx(by_hand, rel=1e-9)
    assert loads["nom"] > loads["max"] > loads["min"]
    assert netfile.victim_load_ff(net, "ss") == loads["nom"]


def test_load_one_percent_over_max_capacitance_fails(tmp_path):
    length = length_for_share(1.01)
    print(f"victim length for 101% of max_capacitance at ss: {length:.4f} um")
    message = refused(tmp_path, single_neighbour(length), "victim.length_um", "at ss exceeds the max_capacitance")
    assert "33.30 fF" in message and "32.97 fF" in message


def test_load_just_under_max_capacitance_loads(tmp_path):
    length = length_for_share(0.999)
    net = read(tmp_path, single_neighbour(length))
    load = netfile.victim_load_ff(net, "ss")
    print(f"victim length {length:.4f} um: load at ss {load:.4f} fF of {A21OI_1_Y_SS * 1e3:.3f} fF")
    assert load == pytest.approx(0.999 * A21OI_1_Y_SS * 1e3, rel=1e-6)


# Files of tests/cases

CASE_FILES = sorted(CASES.glob("*.yaml"))


def test_cases_exist():
    names = [path.name for path in CASE_FILES]
    print(f"cases: {', '.join(names)}")
    assert "victim_2agg.yaml" in names and "ring_coupled.yaml" in names


@pytest.mark.parametrize("path", CASE_FILES, ids=[path.stem for path in CASE_FILES])
def test_case_loads(path):
    net = netfile.load(path)
    cell, output = net.victim.driver.cell, net.victim.driver.output
    for corner in netfile.LOAD_CORNERS:
        load = netfile.victim_load_ff(net, corner)
        limit = kit.max_capacitance_pf(corner, cell, output) * 1e3
        print(f"{path.name}: victim load at {corner} {load:.2f} fF of {limit:.2f} fF")
        assert load <= limit


def test_standard_case_stays_inside_its_limit_at_ss():
    net = netfile.load(CASES / "victim_2agg.yaml")
    load = netfile.victim_load_ff(net, "ss")
    print(f"victim_2agg.yaml: victim load at ss {load:.2f} fF, limit {A21OI_1_Y_SS * 1e3:.2f} fF")
    assert load <= 0.95 * A21OI_1_Y_SS * 1e3
    assert net.aggressors[0].branch.length_um == 300.0


def test_ring_case_has_no_active_aggressor():
    net = netfile.load(CASES / "ring_coupled.yaml")
    assert net.purpose == "ring" and [wire.role for wire in net.aggressors] == ["quiet"]
    assert net.sampled() == [] and net.victim.length_um == 200.0
