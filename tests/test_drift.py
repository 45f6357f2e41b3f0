"""Tests of the drift bench's extraction allowance search"""

import math

import pytest

from benches import drift
from benches.drift import DriftError

FF = 1e-15


def ring(node_ff):
    """Slowing (%) of a ring whose nodes carry node_ff each, against a load in F."""
    return lambda load: 100 * load / (node_ff * FF + load)


# slowing of A against B

def test_slowing_of_a_known_ratio():
    print("A 5 % below B reads a slowing of +5 %, A 5 % above reads -5 %")
    assert drift.slowing_pct([{"a": 0.95 * 625e6, "b": 625e6}]) == pytest.approx(5.0, abs=1e-9)
    assert drift.slowing_pct([{"a": 1.05 * 625e6, "b": 625e6}]) == pytest.approx(-5.0, abs=1e-9)


def test_slowing_is_the_mean_over_runs():
    found = [{"a": 0.96e9, "b": 1e9}, {"a": 0.94e9, "b": 1e9}]
    assert drift.slowing_pct(found) == pytest.approx(5.0, abs=1e-9)
    assert drift.slowing_pct(found[::-1]) == pytest.approx(5.0, abs=1e-9)


def test_slowing_refuses_garbled_runs():
    print("no runs, a missing clock or a stopped one fail")
    with pytest.raises(DriftError):
        drift.slowing_pct([])
    with pytest.raises(KeyError):
        drift.slowing_pct([{"a": 1e9}])
    with pytest.raises(DriftError):
        drift.slowing_pct([{"a": 0.0, "b": 1e9}])
    with pytest.raises(DriftError):
        drift.slowing_pct([{"a": math.nan, "b": 1e9}])


# load search

@pytest.mark.parametrize("node_ff", [10.0, 40.0, 160.0])
def test_search_finds_five_percent_on_rings_of_any_size(node_ff):
    print(f"ring with {node_ff:g} fF a node")
    load, tried = drift.size_allowance(ring(node_ff))
    assert ring(node_ff)(load) == pytest.approx(5.0, abs=drift.ALLOWANCE_TOLERANCE_PCT)
    # a load that slows A by 5 % is about node / 19 on this ring
    assert load == pytest.approx(node_ff * FF / 19, rel=0.06)
    assert len(tried) <= drift.ALLOWANCE_ROUNDS


def test_search_grows_the_load_on_a_heavier_ring():
    light, _ = drift.size_allowance(ring(10.0))
    heavy, _ = drift.size_allowance(ring(40.0))
    assert heavy / light == pytest.approx(4.0, rel=0.1)


def test_first_step_is_proportional():
    assert drift.next_load([(1 * FF, 2.5)]) == pytest.approx(2 * FF)


def test_secant_step_lands_on_a_straight_line():
    history = [(1 * FF, 1.0), (2 * FF, 2.0)]
    assert drift.next_load(history) == pytest.approx(5 * FF)


def test_search_fails_when_the_load_speeds_a_up():
    print("a load that makes A faster cannot be sized")
    with pytest.raises(DriftError, match="slows A by"):
        drift.size_allowance(lambda load: -1.0)


def test_search_fails_when_the_load_does_nothing():
    with pytest.raises(DriftError):
        drift.size_allowance(lambda load: 0.0)


def test_search_fails_plainly_after_its_rounds():
    print("a slowing that saturates below 5 % ends the search with the loads tried")
    with pytest.raises(DriftError, match="tried"):
        drift.size_allowance(lambda load: 4.0 * load / (load + 1 * FF))


def test_search_refuses_a_load_out_of_range():
    with pytest.raises(DriftError, match="outside"):
        drift.size_allowance(ring(5000.0))


def test_search_refuses_a_nan_slowing():
    with pytest.raises(DriftError):
        drift.size_allowance(lambda load: math.nan)
