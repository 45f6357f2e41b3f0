"""Tests of the range bench measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import range as range_bench
from benches.range import RangeError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import gated_osc_pair as pair_layout  # noqa: E402

VDD = 1.8
MID = VDD / 2


def clock(frequency_hz, stop_s=40e-9, step_s=10e-12, edge_s=50e-12, delay_s=0.13e-9, seed=3):
    """Clock with linear edges, sampled at jittered steps of at most step_s as ngspice would."""
    period = 1.0 / frequency_hz
    corners_t, corners_v = [0.0], [0.0]
    start = delay_s
    while start < stop_s + period:
        corners_t += [start, start + edge_s, start + period / 2, start + period / 2 + edge_s]
        corners_v += [0.0, VDD, VDD, 0.0]
        start += period
    rng = np.random.default_rng(seed)
    time = np.cumsum(step_s * rng.uniform(0.3, 1.0, int(2 * stop_s / step_s)))
    time = time[time < stop_s]
    return time, np.interp(time, corners_t, corners_v)


# clock frequency

def test_frequency_known_answer():
    print("clock of 625 MHz")
    time, wave = clock(625e6)
    found = range_bench.clock_frequency(time, wave, MID, 2, 3)
    assert found == pytest.approx(625e6, rel=2e-5)


def test_frequency_not_doubled_or_halved():
    print("clock of 1250 MHz read against one of 625 MHz")
    fast = range_bench.clock_frequency(*clock(1250e6), MID, 2, 3)
    slow = range_bench.clock_frequency(*clock(625e6), MID, 2, 3)
    assert fast / slow == pytest.approx(2.0, rel=1e-4)


def test_frequency_resolves_five_hundredths_of_a_percent():
    print("two clocks 0.05 % apart, sampled on different time grids")
    low = range_bench.clock_frequency(*clock(625e6, seed=5), MID, 2, 3)
    high = range_bench.clock_frequency(*clock(625e6 * 1.0005, seed=6, delay_s=0.41e-9), MID, 2, 3)
    assert 100 * (high / low - 1) == pytest.approx(0.05, abs=0.005)


def test_frequency_counts_only_after_the_skipped_rises():
    print("clock that changes from 500 to 625 MHz at 10 ns, after six rises")
    time, early = clock(500e6)
    _, late = clock(625e6)
    wave = np.where(time < 10e-9, early, late)
    assert range_bench.clock_frequency(time, wave, MID, 6, 10) == pytest.approx(625e6, rel=1e-4)
    assert range_bench.clock_frequency(time, wave, MID, 0, 4) == pytest.approx(500e6, rel=1e-4)


def test_frequency_needs_enough_periods():
    print("too short a run fails")
    time, wave = clock(625e6, stop_s=5e-9)
    with pytest.raises(RangeError):
        range_bench.clock_frequency(time, wave, MID, 2, 3)


def test_frequency_refuses_garbled_input():
    print("garbled waveforms fail")
    time, wave = clock(625e6)
    with pytest.raises(RangeError):
        range_bench.clock_frequency(time, wave[:-3], MID, 2, 3)
    with pytest.raises(RangeError):
        range_bench.clock_frequency(time, np.zeros_like(wave), MID, 2, 3)
    with pytest.raises(Exception):
        range_bench.clock_frequency(time, np.where(time > 3e-9, np.nan, wave), MID, 2, 3)


# coarse ends

def test_coarse_ends_pick_the_worse_oscillator_in_both_orders():
    print("coarse ends: the highest low end and the lowest high end")
    first = {"rep": 540e6, "a": 560e6, "b": 550e6}
    second = {"rep": 560e6, "a": 540e6, "b": 550e6}
    assert range_bench.coarse_low(first) == range_bench.coarse_low(second) == 560e6
    assert range_bench.coarse_high(first) == range_bench.coarse_high(second) == 540e6


def test_coarse_ends_refuse_missing_values():
    print("missing or zero frequencies fail")
    with pytest.raises(RangeError):
        range_bench.coarse_low({})
    with pytest.raises(RangeError):
        range_bench.coarse_high({"rep": 700e6, "a": 0.0})
    with pytest.raises(RangeError):
        range_bench.coarse_high({"rep": 700e6, "a": float("nan")})


# trim spans

def codes(middle, down, up):
    return {0: middle * (1 - down / 100), 42: middle, 127: middle * (1 + up / 100)}


def test_spans_known_answer_and_sign():
    print("spans of -7 % and +12 % against code 42")
    spans = range_bench.trim_spans({"a": codes(625e6, 7.0, 12.0)})
    assert spans["a"] == pytest.approx((7.0, 12.0))
    print("a trim that falls with the code shows negative spans")
    flipped = range_bench.trim_spans({"a": {0: 660e6, 42: 625e6, 127: 580e6}})
    assert flipped["a"][0] < 0 and flipped["a"][1] < 0


def test_worst_spans_in_both_orders():
    print("the smallest span on each side wins, whichever oscillator holds it")
    first = range_bench.trim_spans({"rep": codes(625e6, 5.2, 13.0), "a": codes(625e6, 6.0, 11.1)})
    second = range_bench.trim_spans({"rep": codes(625e6, 6.0, 11.1), "a": codes(625e6, 5.2, 13.0)})
    assert range_bench.worst_spans(first) == pytest.approx((5.2, 11.1))
    assert range_bench.worst_spans(second) == pytest.approx((5.2, 11.1))


def test_spans_need_all_three_codes():
    print("a missing code fails")
    with pytest.raises(RangeError):
        range_bench.trim_spans({"a": {0: 580e6, 42: 625e6}})
    print("six-bit codes alone are not a span")
    with pytest.raises(RangeError):
        range_bench.trim_spans({"a": {0: 580e6, 21: 625e6, 63: 700e6}})


# trim steps

def linear_trim(middle, step_pct, codes_wanted=(0, 1, 42, 63, 64, 127)):
    return {code: middle * (1 + step_pct / 100) ** (code - 42) for code in codes_wanted}


def test_seven_bit_codes():
    print("the reference code, the step pairs and the trim codes are seven-bit codes")
    assert (range_bench.REPLICA_TRIM, range_bench.TRIM_TOP, range_bench.TRIM_BITS) == (42, 127, 7)
    assert range_bench.STEP_PAIRS == ((0, 1), (63, 64))
    assert range_bench.TRIM_CODES == (0, 1, 63, 64, 127)
    levels = range_bench.code_levels(5, {"rep": 42, "a": 64, "b": 127})
    assert sorted(name for name in levels if name.startswith("trim_a")) == [f"trim_a{bit}" for bit in range(7)]
    for name, code in (("trim_r", 42), ("trim_a", 64), ("trim_b", 127)):
        assert sum(levels[f"{name}{bit}"] << bit for bit in range(7)) == code
    lines = range_bench.chain(5, {"rep": 42, "a": 64, "b": 127}, 1.8)
    replica = next(line.split() for line in lines if line.startswith("xrep "))
    assert replica[2:9] == [f"trim_r{bit}" for bit in range(7)] and replica[9] == "clk_rep"
    pair = next(line.split() for line in lines if line.startswith("xosc "))
    assert pair[9:23] == [f"trim_{side}{bit}" for side in "ab" for bit in range(7)] and pair[23] == "clk_a"


def test_step_known_answer():
    print("steps of 0.3 % everywhere read 0.3 %")
    step, _, _, _ = range_bench.largest_step({"a": linear_trim(625e6, 0.3)})
    assert step == pytest.approx(0.3, rel=1e-9)


def test_step_picks_the_largest_pair_in_both_orders():
    print("a large step at 63 to 64 on one oscillator wins, in either order")
    slipped = linear_trim(625e6, 0.3)
    slipped[64] = slipped[63] * 1.008
    for order in (("rep", "a"), ("a", "rep")):
        values = {order[0]: linear_trim(625e6, 0.3), order[1]: dict(slipped)}
        step, name, low, high = range_bench.largest_step(values)
        assert step == pytest.approx(0.8)
        assert (name, low, high) == (order[1], 63, 64)


def test_falling_step_counts_by_size():
    print("a step that falls by 4 % beats one that rises by 0.4 %")
    values = linear_trim(625e6, 0.4)
    values[64] = values[63] * 0.96
    step, _, low, high = range_bench.largest_step({"a": values})
    assert step == pytest.approx(4.0)
    assert (low, high) == (63, 64)


def test_step_needs_every_pair():
    print("a missing code of a pair fails")
    values = linear_trim(625e6, 0.3)
    del values[64]
    with pytest.raises(RangeError):
        range_bench.largest_step({"a": values})


# coarse code

def test_nearest_code_in_ratio():
    print("the code nearest 625 MHz")
    assert range_bench.nearest_code({30: 620e6, 31: 624e6, 32: 627e6}, 625e6) == 31
    assert range_bench.nearest_code({31: 624e6, 30: 620e6, 32: 625.9e6}, 625e6) == 32


def test_code_estimate_recovers_a_power_law():
    print("a power law in (64 + code) gives back the code")
    law = {code: 1e6 * (64 + code) ** 0.55 for code in (0, 127)}
    target = 1e6 * (64 + 40) ** 0.55
    assert range_bench.code_estimate(law, target, curvature=0) == pytest.approx(40, abs=1e-6)


def test_code_estimate_recovers_a_curved_law():
    print("a law whose slope falls with the code gives back the code, and the straight law misses it")

    def law(code):
        x = math.log(64 + code)
        return math.exp(1.0 + 1.2 * x - 0.08 * x * x)

    ends = {0: law(0), 127: law(127)}
    assert range_bench.code_estimate(ends, law(40), curvature=-0.08) == pytest.approx(40, abs=1e-6)
    assert range_bench.code_estimate(ends, law(40), curvature=0) > 43
    print("the two codes nearest the target are used, whatever else is known")
    known = {0: law(0), 39: law(39), 45: law(45), 127: law(127)}
    assert range_bench.code_estimate(known, law(41)) == pytest.approx(41, abs=1e-6)


def test_code_estimate_refuses_a_falling_curve():
    print("a frequency that falls with the code fails")
    with pytest.raises(RangeError):
        range_bench.code_estimate({0: 700e6, 127: 500e6}, 625e6)


# runs

def test_rotations_meet_every_code_once():
    print("five runs give each oscillator each trim code once, three codes a run")
    codes = (0, 1, 63, 64, 127)
    runs = range_bench.rotations(codes)
    assert len(runs) == len(codes)
    for x in range_bench.OSCILLATORS:
        assert sorted(run[x] for run in runs) == list(codes)
    for run in runs:
        assert len(set(run.values())) == 3


def test_stop_time_holds_the_measured_rises():
    print("a run at the lowest frequency holds rise SKIP + PERIODS with half a period to spare")
    stop = range_bench.stop_time(560e6)
    rises = range_bench.GATE_OPEN_S + (range_bench.SKIP + range_bench.PERIODS) / 560e6
    assert rises + 0.5 / 560e6 <= stop < rises + 0.5 / 560e6 + range_bench.STEP_S
    print("and ends on a whole step")
    assert stop / range_bench.STEP_S == pytest.approx(round(stop / range_bench.STEP_S), abs=1e-6)


def test_rerun_lowest_known_answer():
    print("4 rises of 5 in a run sized for 540 MHz size the rerun for 360 MHz, half as long again")
    lowest = range_bench.rerun_lowest(540e6, 4, 2)
    assert lowest == pytest.approx(360e6)
    first = range_bench.stop_time(540e6) - range_bench.GATE_OPEN_S
    second = range_bench.stop_time(lowest) - range_bench.GATE_OPEN_S
    assert second / first == pytest.approx(1.5, abs=0.01)


def test_rerun_lowest_refuses_no_rises_or_no_retries():
    print("no rise at all, or no retry left, fails")
    with pytest.raises(RangeError):
        range_bench.rerun_lowest(540e6, 0, 2)
    with pytest.raises(RangeError, match="4 rises, need 5"):
        range_bench.rerun_lowest(540e6, 4, 0)


def clock_runs(waves):
    """Stand in for one transient: each run gives the named clocks up to the run's stop time, and is counted."""
    stops = []

    def run(lowest_hz):
        stop = range_bench.stop_time(lowest_hz)
        stops.append(stop)
        time = None
        named = {}
        for name, wave in waves.items():
            time, named[name] = wave(stop)
        return time, named

    return run, stops


def steady(frequency_hz):
    return lambda stop: clock(frequency_hz, stop_s=stop)


@pytest.mark.parametrize("slow_hz, runs", [(560e6, 1), (400e6, 2)])
def test_sized_run_retries_only_for_a_slow_clock(slow_hz, runs):
    print(f"clocks of 625 and {slow_hz / 1e6:.0f} MHz in a run sized for 540 MHz take {runs} run(s)")
    run, stops = clock_runs({"rep": steady(625e6), "a": steady(slow_hz)})
    found = range_bench.sized_run(run, 540e6, MID)
    assert found["rep"] == pytest.approx(625e6, rel=1e-4)
    assert found["a"] == pytest.approx(slow_hz, rel=1e-4)
    assert len(stops) == runs and all(later > 1.4 * earlier for earlier, later in zip(stops, stops[1:]))


def test_sized_run_fails_when_the_retries_run_out():
    print("a clock that stops after 3 rises fails after two longer runs")

    def stopping(stop):
        time, wave = clock(625e6, stop_s=stop)
        return time, np.where(time < 4e-9, wave, 0.0)

    run, stops = clock_runs({"rep": steady(625e6), "a": stopping})
    with pytest.raises(RangeError, match="3 rises, need 5"):
        range_bench.sized_run(run, 540e6, MID)
    assert len(stops) == 1 + range_bench.RETRIES


def test_sized_run_refuses_garbled_clocks():
    print("a clock with no rise fails at once, a clock with NaN fails")

    def flat(stop):
        time, wave = clock(625e6, stop_s=stop)
        return time, np.zeros_like(wave)

    run, stops = clock_runs({"rep": steady(625e6), "a": flat})
    with pytest.raises(RangeError, match="no rise"):
        range_bench.sized_run(run, 540e6, MID)
    assert len(stops) == 1

    def broken(stop):
        time, wave = clock(625e6, stop_s=stop)
        return time, np.where(time > 3e-9, np.nan, wave)

    run, _ = clock_runs({"rep": steady(625e6), "a": broken})
    with pytest.raises(range_bench.measure.MeasureError):
        range_bench.sized_run(run, 540e6, MID)


def session(tmp_path, monkeypatch, body):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* no models\n")
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return range_bench.Session("divider", body, tmp_path / "session")


def test_session_runs_and_alters(tmp_path, monkeypatch):
    print("a divider reads half its source, then a quarter after alter")
    with session(tmp_path, monkeypatch, "v_top top 0 2\nr1 top mid 1k\nr2 mid 0 1k") as run:
        run.command("op")
        assert "v(mid) = 1.000000e+00" in run.command("print v(mid)")
        run.set_codes({"top": 0}, 1.8)
        run.command("op")
        assert "v(mid) = 0.000000e+00" in run.command("print v(mid)")
    assert run.cpu_s > 0


def test_session_fails_on_errors(tmp_path, monkeypatch):
    print("a missing device, an unknown command or a missing vector fails")
    with pytest.raises(range_bench.ngspice.SimulationError):
        with session(tmp_path, monkeypatch, "v_top top 0 2\nr1 top 0 1k") as run:
            run.command("alter v_nothere dc=1")
    print("a deck that does not load fails at once")
    with pytest.raises(range_bench.ngspice.SimulationError):
        session(tmp_path, monkeypatch, "x1 top 0 no_such_cell")
    for command in ("no_such_command", "print v(nothere)"):
        with pytest.raises(range_bench.ngspice.SimulationError):
            with session(tmp_path, monkeypatch, "v_top top 0 2\nr1 top 0 1k") as run:
                run.command("op")
                run.command(command)


def fake_runs(monkeypatch, law):
    """Stand in for the transistor runs with a frequency law of the coarse code, and count them."""
    calls = []

    def frequencies(session, coarse, trims, lowest_hz, vdd):
        calls.append(coarse)
        return {x: law(coarse) for x in range_bench.OSCILLATORS}

    monkeypatch.setattr(range_bench, "frequencies", frequencies)
    return calls


def curved(code):
    x = math.log(64 + code)
    return 1e6 * math.exp(1.0 + 1.5 * x - 0.09 * x * x)


def test_search_finds_the_nearest_code_in_few_runs(monkeypatch):
    print("the search brackets 625 MHz with neighbouring codes and keeps the nearer")
    target = range_bench.TARGET_HZ
    for scale in (0.97, 1.0, 1.04):
        law = lambda code, scale=scale: scale * curved(code) * target / curved(40.3)
        calls = fake_runs(monkeypatch, law)
        ends = {code: {x: law(code) for x in range_bench.OSCILLATORS} for code in (0, 127)}
        coarse, runs = range_bench.search(None, ends, 1.8)
        best = min(range(128), key=lambda code: abs(math.log(law(code) / target)))
        assert coarse == best
        assert law(coarse - 1) < target <= law(coarse + 1)
        assert coarse in runs and len(calls) <= 3
        print(f"  scale {scale}: code {coarse} in {len(calls)} runs")


def test_search_refuses_a_range_that_misses_the_target(monkeypatch):
    print("a coarse range wholly above 625 MHz fails")
    fake_runs(monkeypatch, lambda code: 700e6 + code * 1e6)
    ends = {code: {x: 700e6 + code * 1e6 for x in range_bench.OSCILLATORS} for code in (0, 127)}
    with pytest.raises(RangeError):
        range_bench.search(None, ends, 1.8)


# headroom

def test_headroom_known_answer_in_both_orders():
    print("the device with the least vds above vdsat wins")
    rows = {"x1": (0.50, 0.20), "x2": (0.40, 0.25)}
    assert range_bench.headroom(rows) == pytest.approx((0.15, "x2"))
    rows = {"x2": (0.40, 0.25), "x1": (0.50, 0.20)}
    assert range_bench.headroom(rows) == pytest.approx((0.15, "x2"))
    print("pmos magnitudes count as nmos ones")
    assert range_bench.headroom({"p": (-0.30, -0.10)})[0] == pytest.approx(0.20)


def test_headroom_can_be_negative():
    print("a device in triode shows a negative margin")
    assert range_bench.headroom({"x": (0.10, 0.25)})[0] == pytest.approx(-0.15)


def test_headroom_parsing():
    print("headroom lines are read, garbled or missing ones fail")
    log = "noise\nxosc.xpmain_a vds 0.5 vdsat 0.2\nxrep.xpsrc_r vds 0.9 vdsat 0.1\n"
    rows = range_bench.parse_headroom(log, ["xosc.xpmain_a", "xrep.xpsrc_r"])
    assert rows["xosc.xpmain_a"] == (0.5, 0.2)
    with pytest.raises(RangeError):
        range_bench.parse_headroom(log, ["xosc.xpmain_a", "xosc.xpmain_b"])
    with pytest.raises(RangeError):
        range_bench.parse_headroom("xosc.xpmain_a vds 0.5 vdsat nanx\n", ["xosc.xpmain_a"])
    with pytest.raises(RangeError):
        range_bench.headroom({"x": (float("nan"), 0.2)})


# supply step

from benches import osc_supply  # noqa: E402
from benches.osc_supply import SupplyError  # noqa: E402


def stepped_rises(before_s=1.6e-9, change=0.0, step_at_s=12e-9, stop_s=60e-9):
    """Rise times of a clock whose period moves by the fraction change at step_at_s."""
    rises, time = [], 0.3e-9
    while time < stop_s:
        rises.append(time)
        time += before_s * (1 + change) if time >= step_at_s else before_s
    return np.array(rises)


def test_mean_period_known_answer():
    print("a 1.6 ns clock reads 1.6 ns in any window")
    rises = stepped_rises()
    assert osc_supply.mean_period(rises, 5e-9, 12e-9) == pytest.approx(1.6e-9)
    assert osc_supply.mean_period(rises, 40e-9, 58e-9) == pytest.approx(1.6e-9)


def test_sensitivity_known_answer_and_sign():
    print("a period 1.7 % shorter after a 1 % step reads -1.7 %/%, a longer one reads plus")
    rises = stepped_rises(change=-0.017)
    before = osc_supply.mean_period(rises, 5e-9, 12e-9)
    after = osc_supply.mean_period(rises, 12.2e-9, 18.2e-9)
    assert osc_supply.sensitivity(before, after, 0.01) == pytest.approx(-1.7, rel=1e-6)
    rises = stepped_rises(change=0.008)
    after = osc_supply.mean_period(rises, 42e-9, 58e-9)
    assert osc_supply.sensitivity(before, after, 0.01) == pytest.approx(0.8, rel=1e-6)


def test_worst_supply_figure_in_both_orders():
    print("the largest magnitude wins, whichever oscillator has it and whatever its sign")
    assert osc_supply.worst({"rep": -1.2, "a": 0.9, "b": -1.5}) == (-1.5, "b")
    assert osc_supply.worst({"b": -1.5, "a": 0.9, "rep": -1.2}) == (-1.5, "b")
    assert osc_supply.worst({"rep": 0.4, "a": -0.3}) == (0.4, "rep")


def test_supply_measures_refuse_garbage():
    print("too few rises, a NaN, a zero period or no figures fail")
    rises = stepped_rises()
    with pytest.raises(SupplyError):
        osc_supply.mean_period(rises, 5e-9, 6e-9)
    broken = rises.copy()
    broken[4] = np.nan
    with pytest.raises(SupplyError):
        osc_supply.mean_period(broken, 5e-9, 12e-9)
    with pytest.raises(SupplyError):
        osc_supply.sensitivity(0.0, 1.6e-9, 0.01)
    with pytest.raises(SupplyError):
        osc_supply.worst({})


def test_supply_deck_steps_only_the_supply():
    print("the deck keeps the range chain and replaces its supply with the step")
    text = osc_supply.deck(32, 1.8)
    supply = [line for line in text.splitlines() if line.startswith("v_vdd ")]
    assert len(supply) == 1 and "pwl(" in supply[0] and "1.818" in supply[0]
    assert "xrep ic_rep" in text and "xosc d db" in text and ".tran 10p" in text


# headroom copies take their sizes from the cells

def write_cells(folder, pair_line):
    (folder / "gated_osc_pair.spice").write_text(
        ".subckt gated_osc_pair ic_a vdd vss\n" + pair_line + "\n.ends\n")
    (folder / "replica_osc.spice").write_text(
        ".subckt replica_osc ic vdd vss\n"
        "xpsrc_r pref_r ic vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=128 mult=128 $ units\n.ends\n")
    (folder / "bias_dac.spice").write_text(
        ".subckt bias_dac vdd vss\n"
        "xbit6_rep top6_rep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5\n+ l=7 m=64 mult=64\n.ends\n")


def test_unit_sizes_read_from_the_cells(tmp_path):
    print("unit sizes come from the cells, a scaled variant scales the copy")
    write_cells(tmp_path, "xpsrc_a pref_a ic_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=64 mult=64")
    sizes = range_bench.unit_sizes(tmp_path, {"xosc": {"xpsrc_a"}, "xrep": {"xpsrc_r"}, "xdac": {"xbit6_rep"}})
    assert sizes == {"xosc.xpsrc_a": ("n", 2.0, 2.0), "xrep.xpsrc_r": ("n", 1.0, 2.0),
                     "xdac.xbit6_rep": ("p", 1.5, 7.0)}


def test_unit_sizes_fail_on_a_missing_or_garbled_device(tmp_path):
    print("a missing device, a missing width or another model fails")
    write_cells(tmp_path, "xpsrc_a pref_a ic_a vss vss sky130_fd_pr__nfet_01v8 l=2 m=64")
    with pytest.raises(range_bench.RangeError, match="w and l"):
        range_bench.unit_sizes(tmp_path, {"xosc": {"xpsrc_a"}})
    with pytest.raises(range_bench.RangeError, match="no device xpmain_a"):
        range_bench.unit_sizes(tmp_path, {"xrep": {"xpsrc_r"}, "xosc": {"xpmain_a"}})
    write_cells(tmp_path, "xpsrc_a pref_a ic_a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2")
    with pytest.raises(range_bench.RangeError, match="plain kit mos"):
        range_bench.unit_sizes(tmp_path, {"xosc": {"xpsrc_a"}})


def test_bias_devices_of_the_present_cells():
    print("every headroom copy has its cell's unit size and kind")
    rows = range_bench.bias_devices()
    sizes = {name: (kind, width, length) for name, _, _, _, kind, width, length in rows}
    assert len(rows) == 63
    assert sizes["xosc.xpmain_a"] == ("n", 1.0, 2.0)
    for bit in range(7):
        assert sizes[f"xosc.xtp{bit}_b"] == ("n", 1.0, 2.0) and sizes[f"xosc.xtn{bit}_a"] == ("p", 1.0, 2.0)
    assert not any(".xtp7_" in name or ".xtn7_" in name for name in sizes)

    # check that the replica's copies take A's drawn fingers, as the replica does
    _, drawn = pair_layout.folded(pair_layout.SCHEMATIC)
    kind, width, length = sizes["xrep.xnmain_r"]
    assert (kind, length) == ("p", 2.0) and width == pytest.approx(drawn["xnmain_a"].finger_width, abs=1e-3)
    print("the 5-unit branch is one finger of 5 um, in the pair and in the replica")
    assert (drawn["xtn0_a"].fingers, drawn["xtn0_a"].finger_width) == (1, 5.0)
    assert sizes["xrep.xtn0_r"] == ("p", 5.0, 2.0) and sizes["xrep.xtp0_r"] == ("n", 5.0, 2.0)
    assert sizes["xdac.xbit6_cascode_b"] == ("p", 0.84, 0.5) and sizes["xdac.xoffset_rep"] == ("p", 1.5, 7.0)


def test_bias_devices_fail_when_a_cell_swaps_the_kind(monkeypatch):
    print("a cell whose device is of the other kind fails")
    real = range_bench.unit_sizes

    def swapped(cells, wanted):
        sizes = real(cells, wanted)
        sizes["xosc.xnmain_b"] = ("n", 1.0, 2.0)
        return sizes

    monkeypatch.setattr(range_bench, "unit_sizes", swapped)
    with pytest.raises(range_bench.RangeError, match="xnmain_b"):
        range_bench.bias_devices()
