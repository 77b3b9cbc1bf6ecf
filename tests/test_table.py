"""Tests for the two-axis table lookup."""

from functools import partial
import math

import pytest

from impedance_audit.liberty.read import Table
from impedance_audit.table import lookup, lookup_table

# Compare with no absolute tolerance; pytest.approx allows 1e-12 by default, a whole picosecond
approx = partial(pytest.approx, abs=0)

# Made-up 3 x 3 table from x*y + x**2, unevenly spaced, all corners different
INDEX_1 = (1.0, 2.0, 4.0)
INDEX_2 = (10.0, 20.0, 50.0)


def made_up_value(x: float, y: float) -> float:
    return x * y + x ** 2


VALUES = tuple(tuple(made_up_value(x, y) for y in INDEX_2) for x in INDEX_1)


def line_through(x: float, x_a: float, y_a: float, x_b: float, y_b: float) -> float:
    """Evaluate the straight line through two points."""
    return y_a + (y_b - y_a) * (x - x_a) / (x_b - x_a)


def bilinear_by_hand(x1: float, x2: float, lower_1: int, lower_2: int) -> float:
    """Interpolate along index_2 on two rows, then along index_1 between them."""
    upper_1 = lower_1 + 1
    upper_2 = lower_2 + 1
    on_lower_row = line_through(x2, INDEX_2[lower_2], VALUES[lower_1][lower_2],
                                INDEX_2[upper_2], VALUES[lower_1][upper_2])
    on_upper_row = line_through(x2, INDEX_2[lower_2], VALUES[upper_1][lower_2],
                                INDEX_2[upper_2], VALUES[upper_1][upper_2])
    return line_through(x1, INDEX_1[lower_1], on_lower_row, INDEX_1[upper_1], on_upper_row)


def test_corners_all_differ():
    corners = {VALUES[0][0], VALUES[0][-1], VALUES[-1][0], VALUES[-1][-1]}
    assert len(corners) == 4


def test_exact_at_every_grid_point():
    for row, x1 in enumerate(INDEX_1):
        for column, x2 in enumerate(INDEX_2):
            assert lookup(INDEX_1, INDEX_2, VALUES, x1, x2) == approx(
                VALUES[row][column], rel=1e-12)


def test_inside_first_interval_of_both_axes():
    # Average the four corners 11, 21, 24 and 44 at the centre
    assert lookup(INDEX_1, INDEX_2, VALUES, 1.5, 15.0) == approx(25.0, rel=1e-12)

    # Check an off-centre point against the hand formula
    expected = bilinear_by_hand(1.3, 17.0, 0, 0)
    assert lookup(INDEX_1, INDEX_2, VALUES, 1.3, 17.0) == approx(expected, rel=1e-12)

    # Show the result is bilinear, not the underlying function
    assert lookup(INDEX_1, INDEX_2, VALUES, 1.5, 15.0) != approx(made_up_value(1.5, 15.0))


def test_mixed_intervals():
    expected = bilinear_by_hand(1.25, 40.0, 0, 1)
    assert lookup(INDEX_1, INDEX_2, VALUES, 1.25, 40.0) == approx(expected, rel=1e-12)
    expected = bilinear_by_hand(3.5, 12.0, 1, 0)
    assert lookup(INDEX_1, INDEX_2, VALUES, 3.5, 12.0) == approx(expected, rel=1e-12)


def test_inside_last_interval_of_both_axes():
    # Average the four corners 44, 104, 96 and 216 at the centre
    assert lookup(INDEX_1, INDEX_2, VALUES, 3.0, 35.0) == approx(115.0, rel=1e-12)
    expected = bilinear_by_hand(3.7, 48.0, 1, 1)
    assert lookup(INDEX_1, INDEX_2, VALUES, 3.7, 48.0) == approx(expected, rel=1e-12)


def test_interior_grid_line_from_both_sides():
    just_below = lookup(INDEX_1, INDEX_2, VALUES, 2.0 - 1e-9, 30.0)
    on_line = lookup(INDEX_1, INDEX_2, VALUES, 2.0, 30.0)
    just_above = lookup(INDEX_1, INDEX_2, VALUES, 2.0 + 1e-9, 30.0)
    assert on_line == approx(bilinear_by_hand(2.0, 30.0, 1, 1), rel=1e-12)
    assert just_below == approx(on_line, rel=1e-7)
    assert just_above == approx(on_line, rel=1e-7)


def test_extrapolates_below_first_index_1():
    # Extend the line through (1, 21) and (2, 44)
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.5, 20.0) == approx(9.5, rel=1e-12)
    expected = bilinear_by_hand(0.2, 13.0, 0, 0)
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.2, 13.0) == approx(expected, rel=1e-12)


def test_extrapolates_above_last_index_1():
    # Extend the line through (2, 44) and (4, 96)
    assert lookup(INDEX_1, INDEX_2, VALUES, 5.0, 20.0) == approx(122.0, rel=1e-12)
    expected = bilinear_by_hand(6.0, 33.0, 1, 1)
    assert lookup(INDEX_1, INDEX_2, VALUES, 6.0, 33.0) == approx(expected, rel=1e-12)


def test_extrapolates_below_first_index_2():
    # Extend the line through (10, 24) and (20, 44)
    assert lookup(INDEX_1, INDEX_2, VALUES, 2.0, 5.0) == approx(14.0, rel=1e-12)
    expected = bilinear_by_hand(1.7, 2.0, 0, 0)
    assert lookup(INDEX_1, INDEX_2, VALUES, 1.7, 2.0) == approx(expected, rel=1e-12)


def test_extrapolates_above_last_index_2():
    # Extend the line through (20, 44) and (50, 104)
    assert lookup(INDEX_1, INDEX_2, VALUES, 2.0, 60.0) == approx(124.0, rel=1e-12)
    expected = bilinear_by_hand(3.1, 75.0, 1, 1)
    assert lookup(INDEX_1, INDEX_2, VALUES, 3.1, 75.0) == approx(expected, rel=1e-12)


def test_extrapolates_beyond_both_axes():
    # Extend to 122 and 272 along index_1, then to 322 along index_2
    assert lookup(INDEX_1, INDEX_2, VALUES, 5.0, 60.0) == approx(322.0, rel=1e-12)
    expected = bilinear_by_hand(0.5, 4.0, 0, 0)
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.5, 4.0) == approx(expected, rel=1e-12)


def test_just_past_each_end_continues_the_end_interval():
    for x1, x2, lower_1, lower_2 in ((1.0 - 1e-9, 15.0, 0, 0), (4.0 + 1e-9, 15.0, 1, 0),
                                     (1.5, 10.0 - 1e-9, 0, 0), (1.5, 50.0 + 1e-9, 0, 1)):
        expected = bilinear_by_hand(x1, x2, lower_1, lower_2)
        assert lookup(INDEX_1, INDEX_2, VALUES, x1, x2) == approx(expected, rel=1e-12)


def test_one_point_index_1_is_constant_along_it():
    row = VALUES[1]
    expected = line_through(35.0, 20.0, row[1], 50.0, row[2])
    for x1 in (-100.0, 2.0, 100.0):
        assert lookup((2.0,), INDEX_2, (row,), x1, 35.0) == approx(expected, rel=1e-12)


def test_one_point_index_2_is_constant_along_it():
    column = tuple((row[1],) for row in VALUES)
    expected = line_through(3.0, 2.0, VALUES[1][1], 4.0, VALUES[2][1])
    for x2 in (-100.0, 20.0, 100.0):
        assert lookup(INDEX_1, (20.0,), column, 3.0, x2) == approx(expected, rel=1e-12)


def test_one_point_on_both_axes():
    assert lookup((1.0,), (2.0,), ((7.5,),), -3.0, 9.0) == 7.5


def make_table(slew_first: bool) -> Table:
    """Build the made-up table with slews in ps and loads in fF, in either axis order."""
    slews = tuple(value * 1e-12 for value in INDEX_1)
    loads = tuple(value * 1e-15 for value in INDEX_2)
    if slew_first:
        return Table("made_up", ("input_net_transition", "total_output_net_capacitance"),
                     slews, loads, VALUES)
    transposed = tuple(tuple(row[column] for row in VALUES) for column in range(len(INDEX_2)))
    return Table("made_up", ("total_output_net_capacitance", "input_net_transition"),
                 loads, slews, transposed)


@pytest.mark.parametrize("slew, load", [(1.5e-12, 15e-15), (3.7e-12, 48e-15),
                                        (0.5e-12, 60e-15), (5e-12, 4e-15)])
def test_lookup_table_in_both_variable_orders(slew, load):
    expected = lookup(INDEX_1, INDEX_2, VALUES, slew * 1e12, load * 1e15)
    assert lookup_table(make_table(True), slew, load) == approx(expected, rel=1e-9)
    assert lookup_table(make_table(False), slew, load) == approx(expected, rel=1e-9)


def test_lookup_table_unknown_variable():
    table = make_table(True)
    table = Table(table.template, ("input_net_transition", "output_net_length"),
                  table.index_1, table.index_2, table.values)
    with pytest.raises(ValueError, match="output_net_length"):
        lookup_table(table, 1e-12, 1e-14)


def test_lookup_table_two_slew_axes():
    table = make_table(True)
    table = Table(table.template, ("input_net_transition", "input_net_transition"),
                  table.index_1, table.index_2, table.values)
    with pytest.raises(ValueError, match="two slew axes"):
        lookup_table(table, 1e-12, 1e-14)


@pytest.mark.parametrize("index_1, message", [
    ((1.0, 1.0, 4.0), "index_1 is not strictly increasing"),
    ((1.0, 2.0, 1.5), "index_1 is not strictly increasing"),
    ((4.0, 2.0, 1.0), "index_1 is not strictly increasing"),
    ((1.0, math.nan, 4.0), "index_1 holds a value that is not finite"),
    ((), "index_1 is empty"),
])
def test_bad_index_1(index_1, message):
    with pytest.raises(ValueError, match=message):
        lookup(index_1, INDEX_2, VALUES, 1.5, 15.0)


def test_bad_index_2():
    with pytest.raises(ValueError, match="index_2 is not strictly increasing"):
        lookup(INDEX_1, (10.0, 50.0, 20.0), VALUES, 1.5, 15.0)


def test_values_shape_mismatch():
    with pytest.raises(ValueError, match="rows"):
        lookup(INDEX_1, INDEX_2, VALUES[:2], 1.5, 15.0)
    with pytest.raises(ValueError, match="row 1 has 2 entries"):
        lookup(INDEX_1, INDEX_2, (VALUES[0], VALUES[1][:2], VALUES[2]), 1.5, 15.0)


def test_value_not_finite():
    garbled = (VALUES[0], (24.0, math.nan, 104.0), VALUES[2])
    with pytest.raises(ValueError, match="not finite"):
        lookup(INDEX_1, INDEX_2, garbled, 1.5, 15.0)


@pytest.mark.parametrize("x1, x2, name", [(math.nan, 15.0, "x1"), (1.5, math.nan, "x2"),
                                          (math.inf, 15.0, "x1"), (1.5, -math.inf, "x2")])
def test_input_not_finite(x1, x2, name):
    with pytest.raises(ValueError, match=f"lookup point {name}"):
        lookup(INDEX_1, INDEX_2, VALUES, x1, x2)
    with pytest.raises(ValueError, match="lookup point"):
        lookup_table(make_table(True), x1 * 1e-12, x2 * 1e-15)
