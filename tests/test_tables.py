"""Table lookup."""

import pytest

from deltanoise import tables

FIRST = [1.0, 2.0, 4.0]
SECOND = [10.0, 20.0, 40.0]
ROWS = [[1.0, 2.0, 5.0], [3.0, 7.0, 11.0], [13.0, 17.0, 29.0]]


def by_hand(x, y, row, column):
    u = (x - FIRST[row]) / (FIRST[row + 1] - FIRST[row])
    v = (y - SECOND[column]) / (SECOND[column + 1] - SECOND[column])
    a, b = ROWS[row][column], ROWS[row][column + 1]
    c, d = ROWS[row + 1][column], ROWS[row + 1][column + 1]
    return a * (1 - u) * (1 - v) + b * (1 - u) * v + c * u * (1 - v) + d * u * v


def test_grid_points_are_exact():
    for row, x in enumerate(FIRST):
        for column, y in enumerate(SECOND):
            assert tables.bilinear(FIRST, SECOND, ROWS, x, y) == ROWS[row][column]


def test_off_grid_in_both_axes():
    assert tables.bilinear(FIRST, SECOND, ROWS, 1.5, 12.5) == pytest.approx(by_hand(1.5, 12.5, 0, 0))


def test_last_interval_in_both_axes():
    assert tables.bilinear(FIRST, SECOND, ROWS, 3.0, 33.0) == pytest.approx(by_hand(3.0, 33.0, 1, 1))
    assert tables.bilinear(FIRST, SECOND, ROWS, 3.0, 33.0) == pytest.approx(17.2)


@pytest.mark.parametrize("x, y", [(0.999, 20.0), (4.001, 20.0), (2.0, 9.99), (2.0, 40.01)])
def test_outside_the_table_fails(x, y):
    with pytest.raises(tables.TableError):
        tables.bilinear(FIRST, SECOND, ROWS, x, y)


def test_falling_index_fails():
    with pytest.raises(tables.TableError):
        tables.bilinear([2.0, 1.0], SECOND[:2], [[1, 2], [3, 4]], 1.5, 15.0)
