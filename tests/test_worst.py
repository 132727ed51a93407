import math

import pytest

from homeward_rail.worst import worst


def test_lowest_against_a_minimum_in_both_orders():
    values = [(1.171, "slow_cold"), (1.198, "tt")]
    assert worst(values, minimum=1.164) == (1.171, "slow_cold")
    assert worst(list(reversed(values)), minimum=1.164) == (1.171, "slow_cold")


def test_highest_against_a_maximum_in_both_orders():
    values = [(48.0, "tt"), (112.0, "fast_hot")]
    assert worst(values, maximum=150) == (112.0, "fast_hot")
    assert worst(list(reversed(values)), maximum=150) == (112.0, "fast_hot")


def test_two_sided_limit_picks_the_nearer_edge():
    values = [(1.170, "low"), (1.233, "high")]
    assert worst(values, minimum=1.164, maximum=1.236) == (1.233, "high")
    assert worst(list(reversed(values)), minimum=1.164, maximum=1.236) == (1.233, "high")


def test_no_limit_empty_or_nan_fails():
    with pytest.raises(ValueError):
        worst([(1.0, "a")])
    with pytest.raises(ValueError):
        worst([], minimum=0)
    with pytest.raises(ValueError):
        worst([(math.nan, "a"), (1.0, "b")], minimum=0)
