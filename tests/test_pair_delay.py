"""Tests of the pair delay bench"""

import numpy as np
import pytest

from benches import pair, pair_delay
from benches.pair import PairError
from benches.pair_delay import DelayError
from waveforms import VDD, toggles

NS = 1e-9
PS = 1e-12


# crossing delays

def test_first_after_known_answer():
    print("events at 1 and 5 ns, first crossings 0.3 and 0.7 ns later")
    delays = pair_delay.first_after([1 * NS, 5 * NS], [0.5 * NS, 1.3 * NS, 2 * NS, 5.7 * NS])
    assert delays == pytest.approx([0.3 * NS, 0.7 * NS])


def test_first_after_fails_without_a_crossing():
    print("an event after the last crossing and no events at all must fail")
    with pytest.raises(DelayError, match="no crossing after"):
        pair_delay.first_after([1 * NS, 9 * NS], [2 * NS])
    with pytest.raises(DelayError, match="no events"):
        pair_delay.first_after([], [2 * NS])


def test_follow_delay_known_answer_and_swapped_order():
    print("a follower 160 ps behind reads 160 ps; one 160 ps ahead reads the rest of the 800 ps spacing")
    source = np.arange(10) * 800 * PS + NS
    assert pair_delay.follow_delay(source, source + 160 * PS, 700 * PS) == pytest.approx(160 * PS)
    assert pair_delay.follow_delay(source, source - 160 * PS, 700 * PS) == pytest.approx(640 * PS)


def test_follow_delay_fails_when_little_is_followed():
    print("two followed edges out of ten must fail")
    source = np.arange(10) * 800 * PS + NS
    with pytest.raises(DelayError, match="only 2 of 10"):
        pair_delay.follow_delay(source, source[:2] + 100 * PS, 700 * PS)


def test_after_skip_needs_edges():
    print("two edges with two to skip must fail")
    with pytest.raises(DelayError, match="found 2 edges"):
        pair_delay.after_skip([7 * NS, 8 * NS], 5 * NS)
    assert pair_delay.after_skip([1 * NS, 7 * NS, 8 * NS, 9 * NS], 5 * NS) == pytest.approx([9 * NS])


# restart and tracking

def restart_table(clock_a, gate_a, clock_b, gate_b):
    time = np.arange(0.0, 40 * NS, 5 * PS)
    opens = np.arange(6 * NS, 36 * NS, 3.2 * NS)
    table = {"time": time, "xpair.d_in": toggles(time, opens, 0), "xpair.db_in": toggles(time, opens + 1.6 * NS, 0)}
    for side, clock, gate, shift in (("a", clock_a, gate_a, 0.0), ("b", clock_b, gate_b, 1.6 * NS)):
        table[f"clk_{side}"] = toggles(time, opens[::2] + shift + clock, 0)
        table[f"xpair.g1_{side}"] = toggles(time, opens[::2] + shift + gate, 0)
    return table


def test_restart_delays_known_answer_in_both_orders():
    print("A restarts 600 ps after d_in, B 650 ps after db_in, and the other way round")
    table = restart_table(600 * PS, 120 * PS, 650 * PS, 130 * PS)
    result = pair_delay.restart_delays(table, VDD)
    assert result["a"] == pytest.approx(600 * PS, abs=2 * PS)
    assert result["b"] == pytest.approx(650 * PS, abs=2 * PS)
    assert result["gate_a"] == pytest.approx(120 * PS, abs=2 * PS)
    swapped = pair_delay.restart_delays(restart_table(650 * PS, 130 * PS, 600 * PS, 120 * PS), VDD)
    assert swapped["a"] == pytest.approx(650 * PS, abs=2 * PS)
    assert swapped["b"] == pytest.approx(600 * PS, abs=2 * PS)


def track_table(nand, stage):
    time = np.arange(0.0, pair_delay.IDLE_S + 2 * pair_delay.TRACK_S, 5 * PS)
    table = {"time": time}
    runs = np.arange(pair_delay.IDLE_S, time[-1], 800 * PS)
    table["xpair.g1_a"] = toggles(time, runs, 0)
    table["xpair.g1_b"] = toggles(time, runs + 300 * PS, 0)
    table["xpair.r_a"] = toggles(time, runs + 300 * PS + nand["a"], 0)
    table["xpair.r_b"] = toggles(time, runs + nand["b"], 0)
    # each stopped ring's g1 follows the other one within its own span only
    split = pair_delay.IDLE_S + pair_delay.TRACK_S
    table["xpair.g1_a"] = np.where(time > split, toggles(time, runs + 300 * PS + stage["a"], 0), table["xpair.g1_a"])
    table["xpair.g1_b"] = np.where(time < split, toggles(time, runs + stage["b"], 0), table["xpair.g1_b"])
    return table


def test_tracking_delays_known_answer():
    print("A follows B by 50 ps to r_a and 160 ps to g1_a, B follows A by 60 and 170 ps")
    result = pair_delay.tracking_delays(track_table({"a": 50 * PS, "b": 60 * PS}, {"a": 160 * PS, "b": 170 * PS}), VDD)
    assert result["nand_a"] == pytest.approx(50 * PS, abs=2 * PS)
    assert result["a"] == pytest.approx(160 * PS, abs=2 * PS)
    assert result["nand_b"] == pytest.approx(60 * PS, abs=2 * PS)
    assert result["b"] == pytest.approx(170 * PS, abs=2 * PS)


def test_tracking_fails_on_a_short_run():
    print("a run that stops before B's span ends must fail")
    table = track_table({"a": 50 * PS, "b": 60 * PS}, {"a": 160 * PS, "b": 170 * PS})
    keep = table["time"] < pair_delay.IDLE_S + 2 * NS
    with pytest.raises(DelayError, match="ends before"):
        pair_delay.tracking_delays({name: value[keep] for name, value in table.items()}, VDD)


# log reader and differences

def write_log(folder, corner, values):
    path = folder / "spec" / "pair_delay" / corner / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("pair_delay: corner\n" + "".join(f"{name} = {value}\n" for name, value in values.items()))
    return path


def test_differences_sign(tmp_path):
    print("a restart 300 ps later on the extraction adds +300 ps")
    schematic = {name: 100.0 for name in pair_delay.FIGURES}
    extracted = dict(schematic, restart_a_ps=400.0)
    write_log(tmp_path / "ext", "tt", extracted)
    write_log(tmp_path / "sch", "tt", schematic)
    table = pair_delay.differences(tmp_path / "ext", tmp_path / "sch", corners=("tt",))
    assert table["tt"]["restart_a_ps"] == (100.0, 400.0, 300.0)
    assert table["tt"]["track_b_ps"][2] == 0.0


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "missing figures"),
    (lambda lines: lines + [lines[-1]], "repeated"),
    (lambda lines: lines[:-1] + [lines[-1].split("=")[0] + "= fast"], "unparsed"),
])
def test_garbled_log_fails(tmp_path, change, message):
    print(f"a log with a change must fail with {message!r}")
    path = write_log(tmp_path, "tt", {name: 1.0 for name in pair_delay.FIGURES})
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(PairError, match=message):
        pair.read_figures(path, pair_delay.FIGURES)


def test_missing_log_fails(tmp_path):
    with pytest.raises(PairError, match="missing bench log"):
        pair.read_figures(tmp_path / "none.log", pair_delay.FIGURES)
