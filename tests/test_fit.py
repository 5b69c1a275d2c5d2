import itertools
import math

import numpy as np
import pytest

from piri import line_error_pct, worst


# line error

def test_straight_line_has_no_error():
    x = np.linspace(0.7, 1.65, 8)
    assert line_error_pct(x, 10e3 + 31.6e3 * (x - 0.7)) == pytest.approx(0.0, abs=1e-9)


def test_line_error_known_answer():
    # the fit is y = 1.1 and the middle point sits 0.2 above it
    assert line_error_pct([-1.0, 0.0, 1.0], [1.0, 1.3, 1.0]) == pytest.approx(0.2 / 1.1 * 100, rel=1e-9)


def test_line_error_does_not_depend_on_point_order():
    x = [0.7, 0.9, 1.1, 1.3, 1.5]
    y = [10.2e3, 17.5e3, 25.9e3, 33.0e3, 40.4e3]
    assert line_error_pct(x[::-1], y[::-1]) == pytest.approx(line_error_pct(x, y), rel=1e-12)


def test_line_error_bad_input_fails():
    with pytest.raises(ValueError):
        line_error_pct([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        line_error_pct([1.0, 1.0, 1.0], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        line_error_pct([-1.0, 0.0, 1.0], [-1.0, 0.0, 1.0])
    with pytest.raises(ValueError):
        line_error_pct([0.0, 1.0, 2.0], [1.0, math.nan, 3.0])


# worst pick

def test_worst_of_a_dict_in_both_orders():
    rows = {"tt": -0.4, "ss_cold": 0.9, "ff_hot": -1.3}
    reversed_rows = dict(reversed(list(rows.items())))

    assert worst(rows) == ("ss_cold", 0.9)
    assert worst(reversed_rows) == ("ss_cold", 0.9)
    assert worst(rows, key=abs) == ("ff_hot", -1.3)
    assert worst(reversed_rows, key=abs) == ("ff_hot", -1.3)


def test_worst_of_a_list_in_every_order():
    values = [1.0, -4.0, 3.0]
    for order in itertools.permutations(values):
        assert worst(list(order)) == 3.0
        assert worst(list(order), key=abs) == -4.0
        assert worst(list(order), key=lambda value: -value) == -4.0


def test_worst_ties_do_not_depend_on_order():
    assert worst({"x": 3.0, "y": -3.0}, key=abs) == ("x", 3.0)
    assert worst({"y": -3.0, "x": 3.0}, key=abs) == ("x", 3.0)
    assert worst([3.0, -3.0], key=abs) == worst([-3.0, 3.0], key=abs)


def test_worst_bad_input_fails():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst({})
    with pytest.raises(ValueError):
        worst([1.0, math.nan, 2.0])
    with pytest.raises(ValueError):
        worst({"tt": math.nan, "ss_cold": 1.0}, key=abs)
