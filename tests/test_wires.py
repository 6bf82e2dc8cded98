"""Wire inductance and the kit's metal stack."""

import math

import pytest

from deltanoise import wires
from deltanoise.wires import WireError

STACK = """
tech
  format 35
  sky130A
end

extract
 height allli,lifill 0.9361 0.10
 height allm1      1.3761 0.36
height allm2 2.0061 0.42
end
"""


# Read the thickness

def test_thickness_from_a_short_stack():
    assert wires.thickness_um("met1", STACK) == 0.36
    assert wires.thickness_um("met2", STACK) == 0.42
    assert wires.thickness_um("li1", STACK) == 0.10


def test_thickness_from_the_kit():
    print(f"Magic technology file: {wires.technology_file()}")
    assert wires.thickness_um("met1") == 0.36


def test_unknown_layer_fails():
    with pytest.raises(WireError, match="unknown layer"):
        wires.thickness_um("nokit_met9", STACK)


def test_layer_without_a_height_line_fails():
    with pytest.raises(WireError, match="allm3"):
        wires.thickness_um("met3", STACK)
    with pytest.raises(WireError, match="allm1"):
        wires.thickness_um("met1", "")


@pytest.mark.parametrize("thickness", ["0", "-0.36", "nan"])
def test_height_line_without_a_positive_thickness_fails(thickness):
    with pytest.raises(WireError, match="thickness"):
        wires.thickness_um("met1", f"height allm1 1.3761 {thickness}\n")


@pytest.mark.parametrize("text", ["height allm1 1.3761 0.3x6\n", "tech\n height allm1 1.3761\nend\n"],
                         ids=["bad-number", "missing-thickness"])
def test_garbled_height_line_fails(text):
    with pytest.raises(WireError):
        wires.thickness_um("met1", text)


def test_missing_technology_file_fails(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(WireError, match="missing"):
        wires.thickness_um("met1")


# Compute the inductance of a 1 mm met1 wire

def test_self_inductance_of_one_millimetre():
    # Take ln(2 l / (w + t)) = ln 4000 = 8.294050 for l = 1000 um and w + t = 0.5 um
    by_hand = 2e-7 * 1e-3 * (8.294050 + 0.5 + 0.2235 * 0.5 / 1000)
    assert by_hand == pytest.approx(1.758832e-9, rel=1e-6)
    assert wires.self_inductance(1000.0, 0.14, 0.36) == pytest.approx(by_hand, rel=1e-6)


def test_mutual_inductance_at_minimum_pitch():
    # Take asinh(1000 / 0.28) = ln(7142.857) = 8.873868
    by_hand = 2e-7 * 1e-3 * (8.873868 - math.sqrt(1 + (0.28 / 1000) ** 2) + 0.28 / 1000)
    assert by_hand == pytest.approx(1.574830e-9, rel=1e-6)
    assert wires.mutual_inductance(1000.0, 0.28) == pytest.approx(by_hand, rel=1e-6)


@pytest.mark.parametrize("distance", [0.5, 1.0, 10.0])
def test_mutual_below_self_beyond_the_wire_section(distance):
    assert wires.mutual_inductance(1000.0, distance) < wires.self_inductance(1000.0, 0.14, 0.36)


def test_mutual_falls_with_distance():
    near, far = wires.mutual_inductance(1000.0, 0.28), wires.mutual_inductance(1000.0, 2.8)
    assert far < near
    # Check the log law of long filaments, 2e-7 l ln 10 per decade of distance
    assert near - far == pytest.approx(2e-7 * 1e-3 * math.log(10), rel=1e-2)


@pytest.mark.parametrize("henries", [100e-9, 1e-9, 20e-12])
def test_length_for_inductance_inverts_self_inductance(henries):
    length = wires.length_for_inductance(henries, 0.14, 0.36)
    assert wires.self_inductance(length, 0.14, 0.36) == pytest.approx(henries, rel=1e-9)


@pytest.mark.parametrize("henries", [1e-3, 1e-15, math.nan], ids=["too-long", "too-short", "nan"])
def test_length_for_an_inductance_out_of_reach_fails(henries):
    with pytest.raises(WireError):
        wires.length_for_inductance(henries, 0.14, 0.36)


@pytest.mark.parametrize("length, width, thickness", [(0.0, 0.14, 0.36), (1000.0, 0.0, 0.36), (1000.0, 0.14, -0.36)],
                         ids=["no-length", "no-width", "negative-thickness"])
def test_bar_without_positive_size_fails(length, width, thickness):
    with pytest.raises(WireError):
        wires.self_inductance(length, width, thickness)


@pytest.mark.parametrize("length, distance", [(0.0, 0.28), (1000.0, 0.0)], ids=["no-length", "no-distance"])
def test_filaments_without_positive_size_fail(length, distance):
    with pytest.raises(WireError):
        wires.mutual_inductance(length, distance)


@pytest.mark.parametrize("call", [
    lambda: wires.self_inductance(math.nan, 0.14, 0.36),
    lambda: wires.self_inductance(1000.0, math.nan, 0.36),
    lambda: wires.mutual_inductance(math.nan, 0.28),
    lambda: wires.mutual_inductance(1000.0, math.nan),
], ids=["self-nan-length", "self-nan-width", "mutual-nan-length", "mutual-nan-distance"])
def test_garbled_size_fails(call):
    with pytest.raises(WireError):
        call()
