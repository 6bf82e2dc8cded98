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
