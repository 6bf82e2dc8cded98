"""Kit access and the Liberty reader."""

import pytest

from deltanoise import kit

SMALL = """
library (small) {
  /* comment */
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell ("and2") {
    pin ("Y") {
      direction : output;
      function : "(A&B)";
      max_capacitance : 0.25;
      timing () {
        related_pin : "A";
        cell_rise ("t") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", \\
                  "0.3, 0.4");
        }
      }
    }
  }
}
"""


def test_small_library_is_read():
    library = kit.parse_liberty(SMALL)
    cell = library.one("cell", "and2")
    pin = cell.one("pin", "Y")
    assert pin.attributes["function"] == "(A&B)"
    assert float(pin.attributes["max_capacitance"]) == 0.25
    first, second, rows = kit.table(pin.one("timing").one("cell_rise"))
    assert first == [0.01, 0.1] and second == [0.001, 0.01] and rows == [[0.1, 0.2], [0.3, 0.4]]


def test_garbled_library_fails():
    with pytest.raises(kit.KitError):
        kit.parse_liberty(SMALL.replace("}\n}\n", "}\n", 1).rsplit("}", 1)[0])


def test_table_with_wrong_shape_fails():
    library = kit.parse_liberty(SMALL.replace('"0.3, 0.4"', '"0.3"'))
    with pytest.raises(kit.KitError):
        kit.table(library.one("cell", "and2").one("pin", "Y").one("timing").one("cell_rise"))


@pytest.mark.parametrize("expression, values, expected", [
    ("(!A1&!B1) | (!A2&!B1)", {"A1": 1, "A2": 0, "B1": 0}, True),
    ("(!A1&!B1) | (!A2&!B1)", {"A1": 1, "A2": 1, "B1": 0}, False),
    ("(A0&!S) | (A1&S)", {"A0": 0, "A1": 1, "S": 1}, True),
    ("A B'", {"A": 1, "B": 0}, True),
    ("A ^ B", {"A": 1, "B": 1}, False),
])
def test_functions(expression, values, expected):
    assert kit.evaluate(expression, values) is expected


def test_function_with_unknown_pin_fails():
    with pytest.raises(kit.KitError):
        kit.evaluate("A & C", {"A": 1})


def test_unknown_cell_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.check_cell("nokit")


def test_kit_ports_of_the_three_state_buffer():
    assert kit.ports("sky130_fd_sc_hd__ebufn_2") == ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]


def test_shipped_table_of_inv_2():
    pin = kit.liberty_cell("tt", "sky130_fd_sc_hd__inv_2").one("pin", "Y")
    assert pin.attributes["function"] == "(!A)"
    first, second, rows = kit.table(pin.one("timing").one("cell_rise"))
    assert len(rows) == len(first) and all(len(row) == len(second) for row in rows)


# Stored Liberty parses

TWO_CELLS = SMALL.replace('  cell ("and2") {', '  cell ("buf1") {\n    area : 3.75;\n  }\n  cell ("and2") {', 1)


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setenv("DELTANOISE_LIBERTY", str(tmp_path / "store"))
    path = tmp_path / "small.lib"
    path.write_text(TWO_CELLS)
    return path


def test_stored_cells_match_the_parse(store):
    library = kit.parse_liberty(TWO_CELLS)
    stored = kit.StoredLiberty(store)
    assert stored.cell("and2") == library.one("cell", "and2")
    assert stored.cell("buf1") == library.one("cell", "buf1")
    assert stored.library.attributes == library.attributes and stored.library.find("cell") == []


def test_stored_parse_is_read_back_without_parsing(store, monkeypatch):
    kit.StoredLiberty(store)

    def refuse(text):
        raise AssertionError("parsed a second time")

    monkeypatch.setattr(kit, "parse_liberty", refuse)
    assert kit.StoredLiberty(store).cell("buf1").attributes["area"] == "3.75"


def test_changed_liberty_is_stored_apart(store):
    first = kit.StoredLiberty(store)
    store.write_text(TWO_CELLS.replace("3.75", "5.0"))
    second = kit.StoredLiberty(store)
    assert second.path != first.path and first.path.is_file()
    assert second.cell("buf1").attributes["area"] == "5.0"


def test_garbled_store_fails(store):
    stored = kit.StoredLiberty(store)
    stored.path.write_text('{"library": [')
    with pytest.raises(kit.KitError, match="garbled"):
        kit.StoredLiberty(store)


def test_cut_store_fails_at_its_cell(store):
    stored = kit.StoredLiberty(store)
    text = stored.path.read_text()
    stored.path.write_text(text[:len(text) - 20])
    with pytest.raises(kit.KitError, match="garbled"):
        kit.StoredLiberty(store).cell("and2")


@pytest.mark.parametrize("name, found", [("nokit", 0), ("buf1", 2)])
def test_missing_or_repeated_cell_fails(store, name, found):
    store.write_text(TWO_CELLS.replace('  cell ("and2") {', '  cell ("buf1") {\n  }\n  cell ("and2") {', 1))
    with pytest.raises(kit.KitError, match=f"found {found}"):
        kit.StoredLiberty(store).cell(name)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        kit.StoredLiberty(tmp_path / "nokit.lib")


def test_edit_that_keeps_size_and_time_is_parsed_again(store):
    first = kit.StoredLiberty(store)
    status = store.stat()
    store.write_text(TWO_CELLS.replace("3.75", "9.99"))
    kit.os.utime(store, ns=(status.st_atime_ns, status.st_mtime_ns))
    kit._content_hash.cache_clear()
    second = kit.StoredLiberty(store)
    assert second.path != first.path and second.cell("buf1").attributes["area"] == "9.99"


def test_cell_at_another_cell_offset_fails(store):
    stored = kit.StoredLiberty(store)
    head, _, body = stored.path.read_text().partition("\n")
    index = kit.json.loads(head)
    index["cells"]["buf1"], index["cells"]["and2"] = index["cells"]["and2"], index["cells"]["buf1"]
    stored.path.write_text(kit.json.dumps(index) + "\n" + body)
    with pytest.raises(kit.KitError, match="for cell buf1"):
        kit.StoredLiberty(store).cell("buf1")


def test_cell_is_read_after_a_change_of_folder(store, tmp_path, monkeypatch):
    monkeypatch.setenv("DELTANOISE_LIBERTY", "store")
    monkeypatch.chdir(tmp_path)
    stored = kit.StoredLiberty(store)
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    monkeypatch.chdir(elsewhere)
    assert stored.cell("buf1").attributes["area"] == "3.75"


def test_liberty_digest_is_the_file_hash():
    path = kit.liberty_path("tt")
    assert kit.liberty_digest("tt") == kit.hashlib.sha256(path.read_bytes()).hexdigest()
