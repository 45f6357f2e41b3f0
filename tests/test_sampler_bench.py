"""Tests of the sampler setup and hold search"""

import math

import numpy as np
import pytest

from benches import sampler_setup_hold as bench
from benches.sampler_setup_hold import CQ_GROWTH, BracketError, bisect_many, captured_right
from model.measure import MeasureError
from spice import ngspice

VDD = 1.8
PERIOD = bench.PERIOD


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


def test_bisection_runs_tests_one_at_a_time():
    print("bisection state: ends, then middles, kept across a store and load")
    bisection = bench.Bisection([(-100e-12, 300e-12)], 3)
    assert bisection.tests == 5
    assert bisection.next_points() == [-100e-12]
    bisection.record([False])
    assert bisection.next_points() == [300e-12]
    bisection.record([True])
    again = bench.Bisection(**bisection.stored())
    assert again.next_points() == pytest.approx([100e-12])
    again.record([True])
    assert again.next_points() == pytest.approx([0.0], abs=1e-18)
    again.record([False])
    again.record([True])
    assert again.done
    assert again.highs == pytest.approx([50e-12]) and again.lows == pytest.approx([0.0], abs=1e-18)
    with pytest.raises(BracketError):
        again.next_points()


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


# sources

def crossings_of(points, level):
    """Times at which a PWL of corners crosses level, with +1 rising and -1 falling."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def test_setup_slots_move_the_arriving_edge():
    print("sources: setup one, the data rises at each offset ahead of its test edge")
    offsets = [300e-12, -100e-12, 0.0]
    points = bench.data_points("setup_one", offsets, VDD)
    edges = crossings_of(points, VDD / 2)
    assert [sign for _, sign in edges] == [1, -1] * 3
    for index, offset in enumerate(offsets):
        reset, test = bench.slot_edges(index)
        assert test - reset == pytest.approx(PERIOD)
        rise, fall = edges[2 * index][0], edges[2 * index + 1][0]
        assert rise == pytest.approx(test - offset + bench.EDGE / 2)
        assert fall == pytest.approx(test + bench.RETURN + bench.EDGE / 2)
        # settled at the reset value through the reset edge
        assert np.interp(reset, *zip(*points)) == 0.0


def test_hold_zero_slots_leave_the_value_after_the_edge():
    offsets = [250e-12, -50e-12]
    points = bench.data_points("hold_zero", offsets, VDD)
    edges = crossings_of(points, VDD / 2)
    assert [sign for _, sign in edges] == [-1, 1] * 2
    for index, offset in enumerate(offsets):
        _, test = bench.slot_edges(index)
        assert edges[2 * index][0] == pytest.approx(test - bench.HOLD_LEAD + bench.EDGE / 2)
        assert edges[2 * index + 1][0] == pytest.approx(test + offset + bench.EDGE / 2)


@pytest.mark.parametrize("case, offset", [("setup_one", 1.2e-9), ("setup_zero", -1.0e-9),
                                          ("hold_one", -0.78e-9), ("hold_zero", 1.05e-9)])
def test_offset_outside_a_slot_fails(case, offset):
    with pytest.raises(ValueError):
        bench.data_points(case, [offset], VDD)


@pytest.mark.parametrize("brackets", ["BRACKET", "APERTURE_BRACKETS"])
def test_brackets_fit_the_slots(brackets):
    for case, (low, high) in getattr(bench, brackets).items():
        bench.data_points(case, [low, high], VDD)


# measurement on synthetic waveforms

def wave(time, edges, start, edge=60e-12):
    """Trapezoid waveform starting at level start; edges are (time, rising) pairs."""
    level = start
    points_t, points_v = [time[0]], [level]
    for at, rising in edges:
        points_t += [at - edge / 2, at + edge / 2]
        points_v += [level, VDD if rising else 0.0]
        level = VDD if rising else 0.0
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


DELAY = 200e-12


def slot_table(slots, data, outputs, step=2e-12):
    """Clock at the pins DELAY after the source edges; data and q edges given per signal."""
    stop = bench.stop_time(slots)
    time = np.arange(0, stop, step)
    clock = []
    for edge in range(2 * slots + 2):
        rise = bench.FIRST_EDGE + edge * PERIOD + DELAY
        clock += [(rise, True), (rise + PERIOD / 2, False)]
    table = {"time": time, "ck": wave(time, clock, 0.0)}
    for k in range(1, 5):
        start = 0.0 if bench.CAPTURED[bench.CASES[k - 1]] else VDD
        table[f"d{k}"] = wave(time, data[k - 1], start)
        table[f"q{k}"] = wave(time, outputs[k - 1], start)
    return table


def passing_slot_table():
    """Two slots, every case passing: setup edges 150 ps ahead, hold edges 100 ps after."""
    data, outputs = [], []
    for case in bench.CASES:
        value = bench.CAPTURED[case]
        edges, q_edges = [], []
        for index in range(2):
            _, test = bench.slot_edges(index)
            pin = test + DELAY
            if case.startswith("setup"):
                edges += [(pin - 150e-12, bool(value)), (pin + 1e-9, not value)]
            else:
                edges += [(pin - 800e-12, bool(value)), (pin + 100e-12, not value)]
            q_edges += [(pin + 120e-12, bool(value)), (pin + PERIOD + 120e-12, not value)]
        data.append(edges)
        outputs.append(q_edges)
    return slot_table(2, data, outputs), data, outputs


def test_measure_slot_reads_synthetic_edges():
    print("slot measurement: clock, data and q edges of two slots")
    table, _, _ = passing_slot_table()
    for index in range(2):
        _, test = bench.slot_edges(index)
        values = bench.measure_slot(table, VDD, index)
        assert values["t_clock"] == pytest.approx(test + DELAY, abs=1e-13)
        assert values["t_clock"] - values["t_data1"] == pytest.approx(150e-12, abs=1e-13)
        assert values["t_clock"] - values["t_data2"] == pytest.approx(150e-12, abs=1e-13)
        assert values["t_data3"] - values["t_clock"] == pytest.approx(100e-12, abs=1e-13)
        assert values["t_data4"] - values["t_clock"] == pytest.approx(100e-12, abs=1e-13)
        assert values["t_q2"] - values["t_clock"] == pytest.approx(120e-12, abs=1e-13)
        assert values["q_end1"] == pytest.approx(VDD) and values["q_end2"] == pytest.approx(0.0)


def test_measure_slot_reads_a_missed_capture():
    table, data, outputs = passing_slot_table()
    outputs[0] = outputs[0][2:]
    table = slot_table(2, data, outputs)
    values = bench.measure_slot(table, VDD, 0)
    assert values["t_q1"] is None
    assert values["q_end1"] == pytest.approx(0.0)


def test_measure_slot_refuses_a_missed_reset():
    print("slot measurement: q left at the captured value by the reset edge fails")
    table, data, outputs = passing_slot_table()
    outputs[2] = outputs[2][:1]
    table = slot_table(2, data, outputs)
    with pytest.raises(MeasureError):
        bench.measure_slot(table, VDD, 1)


def test_measure_slot_refuses_a_missing_clock_or_data_edge():
    table, data, outputs = passing_slot_table()
    short = {name: values[: len(values) // 3] for name, values in table.items()}
    with pytest.raises(MeasureError):
        bench.measure_slot(short, VDD, 1)
    data[1] = []
    with pytest.raises(MeasureError):
        bench.measure_slot(slot_table(2, data, outputs), VDD, 0)


def test_measure_slot_refuses_a_garbled_waveform():
    table, _, _ = passing_slot_table()
    good = table["q2"].copy()
    table["q2"][100] = np.nan
    with pytest.raises(MeasureError):
        bench.measure_slot(table, VDD, 0)
    table["q2"] = good
    del table["d3"]
    with pytest.raises(KeyError):
        bench.measure_slot(table, VDD, 0)


def test_garbled_waveform_file_raises(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(ck)\n0 0\n1e-12 nan\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(path, ["ck"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(tmp_path / "missing.txt", ["ck"])


# stages inside ngspice

def staged_state(slots=4):
    bisection = bench.Bisection([(-100e-12, 300e-12)] * 4, slots - 3)
    return {"vdd": VDD, "slots": slots, "bisection": bisection.stored(),
            "offsets": [[bench.REFERENCE[case] for case in bench.CASES]], "results": []}


def test_advance_takes_the_reference_then_plans_the_low_ends():
    print("stage: the reference slot sets clock-to-q, then the low ends are planned")
    table, _, _ = passing_slot_table()
    state = bench.advance(staged_state(), table)
    assert state["cq_reference"][0] == pytest.approx(120e-12, abs=1e-13)
    assert state["offsets"][-1] == [-100e-12] * 4
    assert state["results"] == [None]


def test_advance_refuses_a_passing_low_end():
    table, _, _ = passing_slot_table()
    state = bench.advance(staged_state(), table)
    with pytest.raises(BracketError):
        bench.advance(state, table)


def test_next_commands_set_every_source_and_stop_before_the_last_slot():
    state = staged_state()
    state["offsets"].append([-100e-12] * 4)
    lines = bench.next_commands(state)
    assert [line.split()[1] for line in lines[:4]] == [f"@vsrc{k}[pwl]" for k in range(1, 5)]
    assert lines[4:] == ["delete all", f"stop when time > {bench.decide_time(1):.6e}", "resume"]

    # the last slot runs to the end
    state["offsets"] += [[300e-12] * 4, [100e-12] * 4]
    assert bench.next_commands(state)[-2:] == ["delete all", "resume"]


def test_decision_falls_between_the_read_and_the_next_data():
    for index in range(3):
        _, test = bench.slot_edges(index)
        decide = bench.decide_time(index)
        assert test + 0.4e-9 + bench.SETTLE < decide
        assert decide < bench.slot_edges(index + 1)[1] - bench.RETURN


def test_failed_stage_writes_a_script_that_quits(tmp_path, capsys):
    assert bench.stage(tmp_path) == 1
    assert "quit" in (tmp_path / bench.COMMANDS).read_text()
    assert capsys.readouterr().out.startswith("error: sampler stage")


# one search for every lane margin

# passing offsets at the pins, unequal so that a swapped case shows
PASSING = {"setup_one": 31e-12, "setup_zero": 37e-12, "hold_one": 11e-12, "hold_zero": 17e-12}
APERTURE = {"setup": {"one": 31e-12, "zero": 37e-12}, "hold": {"one": 11e-12, "zero": 17e-12}}


class RecordingBench:
    """Sampler bench that records each search and answers PASSING without a simulation."""

    searches = []

    def __init__(self, say=print, name="sampler_setup_hold"):
        self.cpu_s = 0.0

    def run(self, brackets, steps=bench.STEPS):
        RecordingBench.searches.append(({case: tuple(brackets[case]) for case in bench.CASES}, steps))
        self.cpu_s += 42.0
        return dict(PASSING)


@pytest.fixture
def recording(monkeypatch):
    RecordingBench.searches = []
    monkeypatch.setattr(bench, "Bench", RecordingBench)
    return RecordingBench.searches


def test_search_of_the_lane_margins(recording):
    print("sampler search: the lane margins' search runs the aperture brackets and steps once")
    usage = {}
    assert bench.setup_hold(lambda text: None, usage) == APERTURE
    assert recording == [(bench.APERTURE_BRACKETS, bench.APERTURE_STEPS)]
    assert usage == {"cpu_s": 42.0}
    assert bench.APERTURE_STEPS == 7
    assert bench.APERTURE_BRACKETS["setup_one"] == (-325e-12, 175e-12)
    assert bench.APERTURE_BRACKETS["hold_zero"] == (-100e-12, 400e-12)


def test_model_bench_and_lane_entry_run_the_same_search(recording, monkeypatch, tmp_path):
    print("sampler search: the model bench and the lane's own entry point take the same search")
    from benches import lane, model_blocks

    # model bench, with its CPU tally
    before = model_blocks.CPU_S["sampler"]
    assert model_blocks.sampler_aperture(lambda text: None) == APERTURE
    assert model_blocks.CPU_S["sampler"] - before == 42.0

    # lane entry point without decks, returning the aperture it was given
    monkeypatch.setattr(lane, "decks", lambda mode, only=None: [])
    monkeypatch.setattr(lane, "logic_stop_delay", lambda: 0.0)
    monkeypatch.setattr(lane, "simulate_replica", lambda *args: {"power_w": 0.0, "cpu_s": 0.0})
    monkeypatch.setattr(lane, "summarise", lambda mode, results, aperture, replica, stop: aperture)
    monkeypatch.setattr(ngspice, "corner_vdd", lambda: VDD)
    monkeypatch.setattr(ngspice, "corner_files", lambda: (None, None, tmp_path))
    codes = {"coarse": 31, "trim_r": 21, "trim_a": 21, "trim_b": 21}
    assert lane.run("half", codes, log=lambda text: None) == APERTURE

    assert len(recording) == 2
    assert recording[0] == recording[1] == (bench.APERTURE_BRACKETS, bench.APERTURE_STEPS)
