"""Tests of the sampler setup and hold search"""

import math

import numpy as np
import pytest

from benches import ngspice
from benches.sampler_setup_hold import (CQ_GROWTH, BracketError, bisect_many, captured_right,
                                        measure_run)
from model.measure import MeasureError

VDD = 1.8


def threshold_probe(thresholds, calls):
    def probe(points):
        calls.append(list(points))
        return [point >= threshold for point, threshold in zip(points, thresholds)]
    return probe


def test_bisection_finds_known_thresholds_within_one_step():
    thresholds = [123.4e-12, -47.9e-12, 0.0, 611.0e-12]
    brackets = [(-700e-12, 700e-12)] * 4
    steps = 11
    calls = []
    found = bisect_many(threshold_probe(thresholds, calls), brackets, steps)
    step = 1400e-12 / 2 ** steps
    for value, threshold in zip(found, thresholds):
        assert threshold <= value <= threshold + step

    # bounded: both ends, then one call a step
    assert len(calls) == steps + 2


def test_swapped_sign_fails():
    def swapped(points):
        return [point < 100e-12 for point in points]
    with pytest.raises(BracketError):
        bisect_many(swapped, [(-700e-12, 700e-12)], 8)


def test_threshold_outside_bracket_fails():
    with pytest.raises(BracketError):
        bisect_many(threshold_probe([900e-12], []), [(-700e-12, 700e-12)], 8)


@pytest.mark.parametrize("brackets", [[], [(1e-12, -1e-12)], [(math.nan, 1e-12)], [(0.0, 0.0)]])
def test_bad_bracket_raises(brackets):
    with pytest.raises(BracketError):
        bisect_many(threshold_probe([0.0], []), brackets, 8)


@pytest.mark.parametrize("steps", [0, 41, 2.5, True])
def test_bad_step_count_raises(steps):
    with pytest.raises(ValueError):
        bisect_many(threshold_probe([0.0], []), [(-1e-12, 1e-12)], steps)


def test_short_probe_answer_raises():
    with pytest.raises(BracketError):
        bisect_many(lambda points: [True], [(-1e-12, 1e-12), (-1e-12, 1e-12)], 4)


def test_capture_criterion():
    reference = 100e-12
    clock = 4e-9
    assert captured_right(1, 1.79, clock, clock + reference, reference, VDD)
    assert captured_right(0, 0.01, clock, clock + (1 + CQ_GROWTH) * reference * 0.999,
                          reference, VDD)

    # clock to q grown past the limit
    assert not captured_right(1, 1.79, clock, clock + 1.11 * reference, reference, VDD)

    # wrong value, or no output edge after the clock
    assert not captured_right(1, 0.05, clock, clock + reference, reference, VDD)
    assert not captured_right(0, 1.75, clock, clock + reference, reference, VDD)
    assert not captured_right(1, 1.79, clock, None, reference, VDD)
    assert not captured_right(1, 1.79, clock, clock - 1e-12, reference, VDD)


@pytest.mark.parametrize("arguments", [
    (1, None, 4e-9, 4.1e-9, 100e-12, VDD),
    (1, math.nan, 4e-9, 4.1e-9, 100e-12, VDD),
    (1, 1.79, "4n", 4.1e-9, 100e-12, VDD),
    (2, 1.79, 4e-9, 4.1e-9, 100e-12, VDD),
])
def test_garbled_measurement_raises(arguments):
    with pytest.raises(ValueError):
        captured_right(*arguments)


def ramp_table(ck_edges, data_edges, q_edges, stop=6e-9, step=2e-12, edge=60e-12):
    """Table of trapezoid waveforms; each edge list is (time, rising) pairs."""
    time = np.arange(0, stop, step)

    def wave(edges):
        level = 0.0 if not edges or edges[0][1] else VDD
        points_t, points_v = [0.0], [level]
        for at, rising in edges:
            points_t += [at - edge / 2, at + edge / 2]
            points_v += [level, VDD if rising else 0.0]
            level = VDD if rising else 0.0
        points_t.append(stop)
        points_v.append(level)
        return np.interp(time, points_t, points_v)

    table = {"time": time, "ck": wave(ck_edges)}
    for k in range(1, 5):
        table[f"d{k}"] = wave(data_edges[k - 1])
        table[f"q{k}"] = wave(q_edges[k - 1])
    return table


def test_measure_run_reads_synthetic_edges():
    clock = [(0.5e-9, True), (1.3e-9, False), (2.1e-9, True), (2.9e-9, False), (3.7e-9, True)]
    data = [[(3.6e-9, True)], [(3.6e-9, False)], [(3.0e-9, True), (3.8e-9, False)],
            [(3.0e-9, False), (3.8e-9, True)]]
    outputs = [[(3.8e-9, True)], [(3.82e-9, False)], [(3.8e-9, True)], []]
    values = measure_run(ramp_table(clock, data, outputs), VDD)
    assert values["t_clock"] == pytest.approx(3.7e-9, abs=1e-13)
    assert values["t_data1"] == pytest.approx(3.6e-9, abs=1e-13)
    assert values["t_data3"] == pytest.approx(3.8e-9, abs=1e-13)
    assert values["t_q2"] == pytest.approx(3.82e-9, abs=1e-13)
    assert values["t_q4"] is None
    assert values["data_rise"] == pytest.approx(0.8 * 60e-12, rel=1e-3)


def test_measure_run_rejects_missing_clock():
    table = ramp_table([(0.5e-9, True)], [[(1e-9, True)]] * 4, [[(1.1e-9, True)]] * 4)
    with pytest.raises(MeasureError):
        measure_run(table, VDD)


def test_measure_run_rejects_garbled_waveform():
    clock = [(0.5e-9, True), (1.3e-9, False), (2.1e-9, True), (2.9e-9, False), (3.7e-9, True)]
    table = ramp_table(clock, [[(3.6e-9, True)]] * 4, [[(3.8e-9, True)]] * 4)
    good = table["q2"].copy()
    table["q2"][100] = np.nan
    with pytest.raises(MeasureError):
        measure_run(table, VDD)
    table["q2"] = good
    del table["d3"]
    with pytest.raises(KeyError):
        measure_run(table, VDD)


def test_garbled_waveform_file_raises(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(ck)\n0 0\n1e-12 nan\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(path, ["ck"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(tmp_path / "missing.txt", ["ck"])
