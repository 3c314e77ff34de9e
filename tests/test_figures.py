import math

import pytest

from altank import worst


def test_worst_dict_both_orders():
    figures = {"tt": 3.0, "slow_hot": 1.5, "fast_cold": 2.0}
    backwards = dict(reversed(list(figures.items())))
    for values in (figures, backwards):
        assert worst(values, "min") == ("slow_hot", 1.5)
        assert worst(values, "max") == ("tt", 3.0)


def test_worst_list_both_orders():
    assert worst([3.0, 1.5, 2.0], "min") == (1, 1.5)
    assert worst([3.0, 1.5, 2.0], "max") == (0, 3.0)
    assert worst([2.0, 1.5, 3.0], "min") == (1, 1.5)
    assert worst([2.0, 1.5, 3.0], "max") == (2, 3.0)


def test_worst_negative_values():
    assert worst({"tt": 4.0, "slow_cold": -12.0}, "min") == ("slow_cold", -12.0)
    assert worst({"tt": -110.5, "slow_hot": -108.2}, "max") == ("slow_hot", -108.2)


@pytest.mark.parametrize("values, sense", [
    ({}, "min"),
    ([], "max"),
    ({"tt": 1.0}, "worst"),
    ({"tt": 1.0, "slow_hot": math.nan}, "min"),
])
def test_worst_bad_input(values, sense):
    with pytest.raises(ValueError):
        worst(values, sense)
