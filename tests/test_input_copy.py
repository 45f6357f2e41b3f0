"""Input inverter copies against the pair's"""

import numpy as np
import pytest

from benches import input_copy
from model import measure

VDD = 1.8
EDGE = 40e-12
STEP = 1e-12
D_EDGES = [1.0e-9, 2.6e-9, 3.4e-9, 5.0e-9, 5.8e-9, 7.4e-9]


def wave(time, edges, delays, polarity=1):
    """d's pattern, starting low, each edge delayed by delays[rising of d], inverted for polarity -1."""
    points = [(0.0, 0.0)]
    level = 0.0
    for index, start in enumerate(edges):
        rising = index % 2 == 0
        start += delays[rising]
        points += [(start, level), (start + EDGE, VDD - level)]
        level = VDD - level
    times, levels = zip(*points)
    value = np.interp(time, times, levels)
    return value if polarity > 0 else VDD - value


def table(offsets=None):
    """Pair delays of 20/30 ps on d_in, 25/22 ps on db_in and more on the selects (rise/fall of d),
    copies moved by offsets."""
    offsets = offsets or {}
    time = np.arange(0, 9e-9, STEP)
    base = {"d_in": {True: 20e-12, False: 30e-12}, "db_in": {True: 25e-12, False: 22e-12},
            "stop_a": {True: 60e-12, False: 75e-12}, "run_a": {True: 70e-12, False: 55e-12},
            "stop_b": {True: 80e-12, False: 58e-12}}
    result = {"time": time, "d": wave(time, D_EDGES, {True: 0.0, False: 0.0})}
    for block, nodes in input_copy.NODES.items():
        for node, (original, polarity) in nodes.items():
            shift = offsets.get((block, node), (0.0, 0.0))
            delays = {True: base[original][True] + shift[0], False: base[original][False] + shift[1]}
            result[f"{input_copy.BLOCKS[block]}.{node}"] = wave(time, D_EDGES, delays, polarity)
    return result


def test_pair_delays_by_edge():
    data = table()
    delays = input_copy.input_delays(data["time"], data, VDD / 2)
    assert delays[("pair", "d_in", "rise")] == pytest.approx(20e-12, abs=0.05e-12)
    assert delays[("pair", "d_in", "fall")] == pytest.approx(30e-12, abs=0.05e-12)
    assert delays[("pair", "db_in", "rise")] == pytest.approx(25e-12, abs=0.05e-12)
    assert delays[("pair", "db_in", "fall")] == pytest.approx(22e-12, abs=0.05e-12)


# offsets of two copies (rise, fall of d), and a copy of each kind that keeps the pair's delay
SHIFTED = {
    "inverters": ({("data_delay", "d_in"): (4e-12, -3e-12), ("clock_mux", "db_in"): (-6e-12, 8e-12)},
                  [("data_delay", "db_in", "rise"), ("clock_mux", "d_in", "fall")]),
    "selects": ({("data_delay", "stop_c"): (5e-12, -2e-12), ("clock_mux", "sb0"): (-7e-12, 3e-12)},
                [("clock_mux", "sa0", "rise"), ("data_delay", "run_c", "fall")]),
}


@pytest.mark.parametrize("case", SHIFTED)
def test_copy_errors_carry_their_sign_and_edge(case):
    offsets, unshifted = SHIFTED[case]
    data = table(offsets)
    delays = input_copy.input_delays(data["time"], data, VDD / 2)
    assert delays[("pair", "stop_a", "rise")] == pytest.approx(60e-12, abs=0.05e-12)
    assert delays[("pair", "stop_b", "fall")] == pytest.approx(58e-12, abs=0.05e-12)
    errors = input_copy.copy_errors(delays)
    for (block, node), (rise, fall) in offsets.items():
        assert errors[(block, node, "rise")] == pytest.approx(rise, abs=0.05e-12)
        assert errors[(block, node, "fall")] == pytest.approx(fall, abs=0.05e-12)
    for key in unshifted:
        assert errors[key] == pytest.approx(0.0, abs=0.05e-12)


def test_copy_twice_as_slow_reads_as_late():
    data = table({("clock_mux", "d_in"): (20e-12, 30e-12)})
    errors = input_copy.copy_errors(input_copy.input_delays(data["time"], data, VDD / 2))
    assert errors[("clock_mux", "d_in", "rise")] == pytest.approx(20e-12, abs=0.05e-12)
    assert errors[("clock_mux", "d_in", "fall")] == pytest.approx(30e-12, abs=0.05e-12)


def test_inverted_polarity_is_not_matched_as_a_delay():
    # a copy of d_in wired to the wrong polarity meets d's edge one bit later
    data = table()
    data["xdelay.d_in"] = VDD - data["xdelay.d_in"]
    delays = input_copy.input_delays(data["time"], data, VDD / 2)
    assert delays[("data_delay", "d_in", "rise")] > 500e-12


def test_missing_probe_fails():
    data = table()
    del data["xmux.db_in"]
    with pytest.raises(input_copy.InputCopyError, match="xmux.db_in"):
        input_copy.input_delays(data["time"], data, VDD / 2)


def test_flat_output_fails():
    data = table()
    data["xosc.d_in"] = np.full_like(data["time"], VDD)
    with pytest.raises(measure.MeasureError):
        input_copy.input_delays(data["time"], data, VDD / 2)
