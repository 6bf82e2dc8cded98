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


# Tables over three axes, as the driver models use them

AXES = ([1.0, 2.0, 4.0], [10.0, 20.0, 40.0], [0.0, 1.0, 3.0])


def cube(x, y, z):
    """A function that is linear in each axis on its own but not in their sum, so every corner differs."""
    return 1.0 + 2.0 * x + 0.5 * y + 7.0 * z + 0.3 * x * y - 1.1 * y * z + 0.9 * x * z + 0.05 * x * y * z


VALUES = [[[cube(x, y, z) for z in AXES[2]] for y in AXES[1]] for x in AXES[0]]


def test_three_axis_corners_all_differ():
    corners = [VALUES[i][j][k] for i in (0, -1) for j in (0, -1) for k in (0, -1)]
    assert len(set(corners)) == len(corners)


def test_three_axis_grid_points_are_exact():
    for i, x in enumerate(AXES[0]):
        for j, y in enumerate(AXES[1]):
            for k, z in enumerate(AXES[2]):
                assert tables.multilinear(AXES, VALUES, (x, y, z)) == VALUES[i][j][k]


@pytest.mark.parametrize("point", [(1.5, 10.0, 0.0), (1.0, 15.0, 0.0), (1.0, 10.0, 0.5), (1.5, 15.0, 0.5)],
                         ids=["first-axis", "second-axis", "third-axis", "all-axes"])
def test_three_axis_off_the_grid_in_each_axis(point):
    # The function is trilinear inside each cell of the grid, so interpolation reproduces it exactly
    assert tables.multilinear(AXES, VALUES, point) == pytest.approx(cube(*point))


def test_three_axis_last_interval_in_every_axis():
    point = (3.0, 33.0, 2.2)
    assert tables.multilinear(AXES, VALUES, point) == pytest.approx(cube(*point))


@pytest.mark.parametrize("point", [(0.999, 20.0, 1.0), (4.001, 20.0, 1.0), (2.0, 9.99, 1.0), (2.0, 40.01, 1.0),
                                   (2.0, 20.0, -0.001), (2.0, 20.0, 3.001)])
def test_three_axis_just_outside_each_edge_fails(point):
    with pytest.raises(tables.TableError):
        tables.multilinear(AXES, VALUES, point)


def test_three_axis_table_with_a_short_row_fails():
    values = [[[1.0, 2.0], [3.0, 4.0]], [[5.0, 6.0], [7.0]]]
    with pytest.raises(tables.TableError):
        tables.multilinear(([0.0, 1.0], [0.0, 1.0], [0.0, 1.0]), values, (0.5, 0.5, 0.5))


def test_point_of_the_wrong_size_fails():
    with pytest.raises(tables.TableError):
        tables.multilinear(AXES, VALUES, (1.0, 10.0))
