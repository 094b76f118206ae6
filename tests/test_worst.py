"""meas.worst: the worst corner of unequal values, whatever order they come in."""

import itertools
import math

import numpy as np
import pytest

from conftest import figures_of, run_cli
from meas.worst import worst

VALUES = {"typ": 12.4, "slow_hot": 10.1, "slow_cold": 11.2, "fast_cold": 13.7}


@pytest.mark.parametrize("order", [list(VALUES), list(VALUES)[::-1]])
def test_both_orders_both_directions(order):
    d = {c: VALUES[c] for c in order}
    assert worst(d, "min") == ("slow_hot", 10.1)
    assert worst(d, "max") == ("fast_cold", 13.7)


def test_every_order():
    for perm in itertools.permutations(VALUES):
        d = {c: VALUES[c] for c in perm}
        assert worst(d, "min") == ("slow_hot", 10.1)
        assert worst(d, "max") == ("fast_cold", 13.7)


def test_negative_values_and_max_row():
    d = {"typ": -12.0, "slow_hot": -9.5, "fast_cold": -14.0}          # S11, a max row
    assert worst(d, "max") == ("slow_hot", -9.5)
    assert worst(dict(reversed(list(d.items()))), "max") == ("slow_hot", -9.5)


def test_tie_does_not_depend_on_order():
    a = {"typ": 1.0, "fast_cold": 1.0, "slow_hot": 2.0}
    b = dict(reversed(list(a.items())))
    assert worst(a, "min") == worst(b, "min") == ("fast_cold", 1.0)


def test_numpy_values():
    assert worst({"a": np.float64(3.0), "b": np.float64(2.0)}, "min") == ("b", 2.0)


@pytest.mark.parametrize("bad", [{}, {"typ": math.nan}, {"typ": 1.0, "slow_hot": float("nan")},
                                 {"typ": math.inf}, {"typ": None}, {"typ": "1.0"}])
def test_refused(bad):
    with pytest.raises(ValueError):
        worst(bad, "min")


def test_bad_direction():
    with pytest.raises(ValueError):
        worst(VALUES, "lowest")


def test_cli():
    p = run_cli("meas.worst", "min", "typ=12.4", "slow_hot=10.1")
    assert p.returncode == 0 and figures_of(p.stdout) == {"worst": 10.1} and "slow_hot" in p.stderr
    p = run_cli("meas.worst", "max", "typ=nan", "slow_hot=10.1")
    assert p.returncode != 0 and p.stdout == ""
