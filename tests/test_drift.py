"""Tests of the drift bench's offsets against the replica"""

import math

import pytest

from benches import drift
from benches.drift import DriftError


def test_offsets_of_known_ratios():
    print("A 5 % below the replica and B 2 % above read -5 % and +2 %")
    offsets = drift.against_replica_pct([{"rep": 625e6, "a": 0.95 * 625e6, "b": 1.02 * 625e6}])
    assert offsets["a"] == pytest.approx(-5.0, abs=1e-9)
    assert offsets["b"] == pytest.approx(2.0, abs=1e-9)


def test_offsets_keep_a_and_b_apart():
    print("swapping A and B swaps their offsets")
    offsets = drift.against_replica_pct([{"rep": 1e9, "a": 1.02e9, "b": 0.95e9}])
    assert offsets["a"] == pytest.approx(2.0, abs=1e-9)
    assert offsets["b"] == pytest.approx(-5.0, abs=1e-9)


def test_offsets_are_against_the_replica_not_its_inverse():
    print("a replica 4 % above A reads A at 1 / 1.04 - 1, not -4 %")
    offsets = drift.against_replica_pct([{"rep": 1.04e9, "a": 1e9, "b": 1.04e9}])
    assert offsets["a"] == pytest.approx(100 * (1 / 1.04 - 1), abs=1e-9)
    assert offsets["b"] == pytest.approx(0.0, abs=1e-9)


def test_offsets_are_the_mean_over_runs_in_any_order():
    found = [{"rep": 1e9, "a": 0.96e9, "b": 1.01e9}, {"rep": 0.5e9, "a": 0.47e9, "b": 0.515e9}]
    for runs in (found, found[::-1]):
        offsets = drift.against_replica_pct(runs)
        assert offsets["a"] == pytest.approx(-5.0, abs=1e-9)
        assert offsets["b"] == pytest.approx(2.0, abs=1e-9)


def test_offsets_refuse_garbled_runs():
    print("no runs, a missing clock or a stopped one fail")
    with pytest.raises(DriftError):
        drift.against_replica_pct([])
    with pytest.raises(KeyError):
        drift.against_replica_pct([{"rep": 1e9, "a": 1e9}])
    with pytest.raises(KeyError):
        drift.against_replica_pct([{"a": 1e9, "b": 1e9}])
    with pytest.raises(DriftError):
        drift.against_replica_pct([{"rep": 0.0, "a": 1e9, "b": 1e9}])
    with pytest.raises(DriftError):
        drift.against_replica_pct([{"rep": 1e9, "a": 1e9, "b": math.nan}])
    with pytest.raises(DriftError):
        drift.against_replica_pct([{"rep": 1e9, "a": -1e9, "b": 1e9}])
