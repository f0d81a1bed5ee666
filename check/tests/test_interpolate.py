# OpenSTA's table lookup on a table whose corners all differ

import pytest

from ugli_check import interpolate
from ugli_check.errors import InputError

# 3 by 3 table; index_1 is the slew, index_2 the load
SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 60.0]
VALUES = [
    [1.0, 2.0, 7.0],
    [3.0, 5.0, 11.0],
    [4.0, 9.0, 19.0],
]


def lookup(x, y):
    return interpolate.bilinear(SLEWS, LOADS, VALUES, x, y)


def test_grid_points_return_the_entry():
    print("every entry, the last row and column included")
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert lookup(slew, load) == pytest.approx(VALUES[i][j], abs=1e-12)


def test_off_grid_in_both_axes():
    # slew 1.5 (dx 0.5), load 12.5 (dy 0.25): 0.5*0.75*1 + 0.5*0.75*3 + 0.5*0.25*2 + 0.5*0.25*5 = 2.375
    assert lookup(1.5, 12.5) == pytest.approx(2.375, abs=1e-12)


def test_last_interval_of_both_axes():
    # slew 3.5 (dx 0.75), load 50 (dy 0.75): 0.0625*5 + 0.1875*9 + 0.1875*11 + 0.5625*19 = 14.75
    assert lookup(3.5, 50.0) == pytest.approx(14.75, abs=1e-12)


def test_last_interval_of_one_axis_at_a_time():
    # slew 3 (dx 0.5) on load 20: (5 + 9) / 2 = 7
    assert lookup(3.0, 20.0) == pytest.approx(7.0, abs=1e-12)
    # load 40 (dy 0.5) on slew 1: (2 + 7) / 2 = 4.5
    assert lookup(1.0, 40.0) == pytest.approx(4.5, abs=1e-12)


def test_swapped_axes_give_another_value():
    # a lookup that read the load as index_1 would be refused or land elsewhere; the table is not symmetric
    assert lookup(2.0, 10.0) == pytest.approx(3.0)
    assert VALUES[0][1] != VALUES[1][0]


@pytest.mark.parametrize("x, y", [(0.999, 20.0), (4.001, 20.0), (2.0, 9.99), (2.0, 60.01), (float("nan"), 20.0)])
def test_a_point_outside_is_refused(x, y):
    with pytest.raises(InputError, match="outside"):
        lookup(x, y)


def test_a_garbled_table_is_refused():
    with pytest.raises(InputError, match="does not match"):
        interpolate.bilinear(SLEWS, LOADS, VALUES[:2], 1.5, 15.0)
    with pytest.raises(InputError, match="ascending"):
        interpolate.bilinear([1.0, 1.0, 4.0], LOADS, VALUES, 1.5, 15.0)
    with pytest.raises(InputError, match="at least two"):
        interpolate.bilinear([1.0], LOADS, [VALUES[0]], 1.0, 15.0)
