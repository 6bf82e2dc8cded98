"""Pruned model libraries."""

from pathlib import Path

import pytest

from deltanoise import kit, spice
from deltanoise.spice import SpiceError

FIXTURES = Path(__file__).parent / "fixtures"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

LIBRARY = """* toy library
.lib typical
.param shared=1 ; the parameters after this comment must survive the join
+ tail=2
.include parts.spice
.model loose.0 nmos level=1
.model loose.1 nmos level=1
.model other nmos level=1
.endl typical
.lib slow
.param shared=2 tail=3
.include parts.spice
.endl slow
"""

PARTS = """* toy subcircuits
.subckt outer d g s b
Xinner d g s b inner
.ends outer
.subckt inner d g s b
M1 d g s b inner_model
.model inner_model.0 nmos level=1
.ends inner
.subckt unused d g s b
M1 d g s b other
.ends unused
"""


@pytest.fixture
def place(tmp_path, monkeypatch):
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    (tmp_path / "models.lib").write_text(LIBRARY)
    (tmp_path / "parts.spice").write_text(PARTS)
    return tmp_path


def deck(library, section, body):
    return f"* deck\n.lib {library} {section}\n.temp 25\n.param vdd=1.8\n{spice.options_line()}\n{body}.end\n"


def included(text):
    lines = [line for line in text.split("\n") if line.startswith(".include") and "/models/" in line]
    assert len(lines) == 1, text
    return Path(lines[0].split()[1])


def cell(tmp_path, device, name="cell"):
    path = tmp_path / f"{name}.spice"
    path.write_text(f"* cell\n.subckt {name} A Y VGND VPWR\nX0 Y A VGND VGND {device} w=0.65 l=0.15\n.ends\n")
    return path


def kit_deck(header, netlist):
    return f"* deck\n{header}\n.include {netlist}\nX1 a y 0 vpwr cell\n.end\n"


def signoff_header(tmp_path):
    text = (FIXTURES / "signoff_header_tt.spice").read_text().replace("/opt/pdk/sky130A", str(kit.pdk_root()))
    path = tmp_path / "header.spice"
    path.write_text(text)
    return path


# Toy libraries

def test_called_subcircuits_are_followed_and_others_dropped(place):
    print("pruning a deck that calls outer, which calls inner")
    text = spice.pruned(deck(place / "models.lib", "typical", "X1 a b c d outer\n"))
    library = included(text).read_text()
    assert ".subckt outer" in library and ".subckt inner" in library and ".model inner_model.0" in library
    assert "unused" not in library and "loose" not in library and ".model other" not in library
    assert ".lib " not in text and ".temp 25" in text


def test_binned_cards_are_kept_by_their_base_name(place):
    text = spice.pruned(deck(place / "models.lib", "typical", "M1 a b c d loose\n"))
    library = included(text).read_text()
    assert ".model loose.0" in library and ".model loose.1" in library and ".model other" not in library


def test_parameters_after_a_semicolon_comment_are_kept(place):
    library = included(spice.pruned(deck(place / "models.lib", "typical", "X1 a b c d outer\n"))).read_text()
    assert "+ tail=2" in library and ";" not in library


def test_record_names_the_section_and_its_digest(place):
    text = spice.pruned(deck(place / "models.lib", "slow", "X1 a b c d outer\n"))
    first = included(text).read_text().split("\n")[0]
    match = spice.PRUNED_RECORD.match(first)
    assert match and match[1] == "slow" and match[3] == spice.section_digest(place / "models.lib", "slow")
    assert included(text).name.startswith("slow-")
    assert spice.settings_of(text)["process"] == "slow"


def test_two_sections_give_two_libraries(place):
    typical = included(spice.pruned(deck(place / "models.lib", "typical", "X1 a b c d outer\n")))
    slow = included(spice.pruned(deck(place / "models.lib", "slow", "X1 a b c d outer\n")))
    assert typical != slow and "shared=1" in typical.read_text() and "shared=2" in slow.read_text()


def test_missing_subcircuit_fails_with_its_name(place):
    with pytest.raises(SpiceError, match="nosuch_device"):
        spice.pruned(deck(place / "models.lib", "typical", "X1 a b c d nosuch_device\n"))


@pytest.mark.parametrize("change, message", [
    (("\n.ends inner", ""), "no .ends"),
    (("", ""), "missing"),
], ids=["truncated", "missing-include"])
def test_truncated_library_or_missing_include_fails(place, change, message):
    if message == "missing":
        (place / "parts.spice").unlink()
    else:
        (place / "parts.spice").write_text(PARTS.replace(*change).split(".subckt unused")[0])
    with pytest.raises(SpiceError, match=message):
        spice.pruned(deck(place / "models.lib", "typical", "X1 a b c d outer\n"))


def test_section_without_end_fails(place):
    (place / "models.lib").write_text(LIBRARY.split(".endl typical")[0])
    with pytest.raises(SpiceError, match="no .endl"):
        spice.pruned(deck(place / "models.lib", "typical", "X1 a b c d outer\n"))


def test_deck_without_models_is_left_alone(place):
    text = "* linear\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    assert spice.pruned(text) == text


def test_changed_library_writes_a_new_file(place):
    first = included(spice.pruned(deck(place / "models.lib", "typical", "X1 a b c d outer\n")))
    (place / "parts.spice").write_text(PARTS.replace("level=1", "level=3"))
    second = included(spice.pruned(deck(place / "models.lib", "typical", "X1 a b c d outer\n")))
    assert first != second and "level=3" in second.read_text()


def test_deleted_library_is_written_again(place):
    text = deck(place / "models.lib", "typical", "X1 a b c d outer\n")
    path = included(spice.pruned(text))
    path.unlink()
    assert included(spice.pruned(text)) == path and path.is_file()


# The kit's library

def test_bench_and_signoff_headers_give_one_pruned_library(tmp_path, monkeypatch):
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    netlist = cell(tmp_path, NFET)
    ours = spice.pruned(kit_deck(spice.header("tt"), netlist))
    theirs = spice.pruned(kit_deck(f".include {signoff_header(tmp_path)}\n{spice.options_line()}", netlist))
    print(f"both tt headers include {included(ours).name}")
    assert included(ours) == included(theirs)
    assert spice.header_key(spice.header("tt")) == spice.header_key(f".include {signoff_header(tmp_path)}\n{spice.options_line()}")

    # The rest of sign-off's header stays in the deck in its order
    kept = [line for line in theirs.split("\n") if line.startswith((".temp", ".param", ".option"))]
    assert kept[:3] == [".option seed=1", ".temp 25", ".param vdd=1.8"]
    assert spice.settings_of(theirs)["process"] == spice.settings_of(ours)["process"] == "tt"


def test_kit_library_keeps_the_called_devices_and_every_parameter(tmp_path, monkeypatch):
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    path = included(spice.pruned(kit_deck(spice.header("ss"), cell(tmp_path, NFET))))
    library = path.read_text()
    assert f".subckt  {NFET} " in library and f".subckt  {PFET} " not in library
    plain = [lines for kind, _, lines in spice._loaded(kit.model_library(), "ss") if kind == "plain"]
    assert [lines for kind, _, lines in spice._loaded(path) if kind == "plain"] == plain
    print(f"ss keeps {len(plain)} parameter and option statements in {len(library) // 1024} kB")


def test_netlist_calling_a_device_the_kit_lacks_fails_with_its_name(tmp_path, monkeypatch):
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    with pytest.raises(SpiceError, match="sky130_fd_pr__nokit_device"):
        spice.pruned(kit_deck(spice.header("tt"), cell(tmp_path, "sky130_fd_pr__nokit_device")))


def test_header_loading_no_kit_section_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    header = tmp_path / "nokit.spice"
    header.write_text(".param corner_factor=1\n.model nokit_model nmos level=1\n")
    with pytest.raises(SpiceError, match="no section of the kit"):
        spice.pruned(kit_deck(f".include {header}\n{spice.options_line()}", cell(tmp_path, NFET)))


# Records

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_pruned_deck_names_its_process(tmp_path, monkeypatch, corner):
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    found = spice.settings_of(spice.pruned(kit_deck(spice.header(corner), cell(tmp_path, NFET))))
    assert found["process"] == kit.corner(corner).process and found["vdd"] == kit.corner(corner).vdd


@pytest.mark.parametrize("edit", ["record", "content"])
def test_record_that_disagrees_with_the_content_fails(tmp_path, monkeypatch, edit):
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    text = spice.pruned(kit_deck(spice.header("tt"), cell(tmp_path, NFET)))
    library = included(text).read_text()
    if edit == "record":
        digest = spice.section_digest(kit.model_library(), "ss")
        changed = spice.PRUNED_RECORD.sub(f"* deltanoise models: section ss of {kit.model_library()}, digest {digest}",
                                          library.split("\n")[0]) + "\n" + library.split("\n", 1)[1]
    else:
        changed = library.replace(".param corner_factor=1\n", ".param corner_factor=2\n")
    assert changed != library
    copy = tmp_path / "copy.spice"
    copy.write_text(changed)
    with pytest.raises(SpiceError, match="content is not that section"):
        spice.settings_of(text.replace(str(included(text)), str(copy)))


def test_record_with_a_stale_digest_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("DELTANOISE_CACHE", str(tmp_path / "cache"))
    text = spice.pruned(kit_deck(spice.header("tt"), cell(tmp_path, NFET)))
    first, rest = included(text).read_text().split("\n", 1)
    copy = tmp_path / "copy.spice"
    copy.write_text(first[:-64] + "0" * 64 + "\n" + rest)
    with pytest.raises(SpiceError, match="no longer has"):
        spice.settings_of(text.replace(str(included(text)), str(copy)))
