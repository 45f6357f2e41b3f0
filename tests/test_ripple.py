"""Tests of the ripple bench measurement"""

import math

import numpy as np
import pytest

from benches import ripple
from model.measure import MeasureError
from spice import ngspice

VDD = 1.8
MID = VDD / 2
UI = ripple.UI
DELAY = 900e-12
LEAD = 70e-12
EDGE = 60e-12
STEP = 5e-12


def ramp_wave(time, moments, levels):
    """Waveform with linear edges of EDGE centred on each moment, levels after each."""
    corners_t, corners_v = [time[0]], [levels[0]]
    for moment, old, new in zip(moments, levels[:-1], levels[1:]):
        corners_t += [moment - EDGE / 2, moment + EDGE / 2]
        corners_v += [old, new]
    corners_t.append(time[-1])
    corners_v.append(levels[-1])
    return np.interp(time, corners_t, corners_v)


def clock_wave(time, rises, duty):
    """Clock with rising edges at rises and a high time of duty x 2 UI."""
    moments, levels = [], [0.0]
    for rise in rises:
        moments += [rise, rise + duty * 2 * UI]
        levels += [VDD, 0.0]
    return ramp_wave(time, moments, levels)


def lane_table(bits, clock_shift=0.0, late_end=None, duty=0.45):
    """Sampler pin waveforms: data DELAY after the far end, a clock edge LEAD after each bit centre.

    late_end = (bit, seconds) delays the transition at the start of that bit.
    """
    bits = np.asarray(bits)
    start = ripple.first_bit_s()
    stop = start + (bits.size + 3) * UI + DELAY
    time = np.arange(0.0, stop, STEP)
    boundaries = start + DELAY + UI * np.arange(bits.size + 1)
    levels = np.concatenate([[0], bits, [0]]) * VDD
    changed = np.nonzero(np.diff(levels))[0]
    moments = boundaries[changed].copy()
    if late_end is not None:
        bit, seconds = late_end
        moments[np.nonzero(changed == bit)[0][0]] += seconds
    data = ramp_wave(time, moments, levels[np.concatenate([[0], changed + 1])])

    # rising ck on even bits, rising ckb on odd bits
    centres = boundaries[:-1] + UI / 2 + LEAD + clock_shift
    return {"time": time, "dd": data,
            "ck": clock_wave(time, centres[0::2], duty),
            "ckb": clock_wave(time, centres[1::2], duty)}


def timings(table, bits):
    return ripple.by_period(ripple.run_timings(table, bits, MID))


# timing read-back

def test_known_timing_read_back():
    print("run timing: clock LEAD after the bit centre reads UI/2 - LEAD on every run")
    bits = ripple.pattern(3)
    runs = timings(lane_table(bits), bits)
    assert len(runs) == 6
    for run in runs.values():
        assert run.timing_s == pytest.approx(UI / 2 - LEAD, abs=1e-12)


def test_clock_shift_reads_back_with_sign():
    print("run timing: a clock 37 ps late shortens every timing by 37 ps, not 74 ps")
    bits = ripple.pattern(3)
    quiet = timings(lane_table(bits), bits)
    late = timings(lane_table(bits, clock_shift=37e-12), bits)
    rows = ripple.ripple_shifts(late, quiet)
    for row in rows:
        assert row["shift_ui"] == pytest.approx(-37e-12 / UI, abs=2e-3)


def test_late_run_end_moves_one_run():
    print("run timing: a run-ending transition 25 ps late moves that run alone")
    bits = ripple.pattern(3)
    ending = ripple.PREAMBLE_BITS + 14 + 7
    quiet = timings(lane_table(bits), bits)
    late = timings(lane_table(bits, late_end=(ending, 25e-12)), bits)
    shifts = {(row["period"], row["polarity"]): row["shift_ui"]
              for row in ripple.ripple_shifts(late, quiet)}
    assert shifts[(1, "one")] == pytest.approx(25e-12 / UI, abs=2e-3)
    for key, value in shifts.items():
        if key != (1, "one"):
            assert abs(value) < 2e-3


def test_falling_edges_are_not_sampling_edges():
    print("run timing: only rising ck and ckb edges sample, whatever the duty cycle")
    bits = ripple.pattern(2)
    for duty in (0.40, 0.47):
        runs = timings(lane_table(bits, duty=duty), bits)
        for run in runs.values():
            assert run.timing_s == pytest.approx(UI / 2 - LEAD, abs=1e-12)


# worst and phases

@pytest.mark.parametrize("values, expected", [
    ([0.01, -0.03, 0.02], -0.03),
    ([0.02, -0.03, 0.01], -0.03),
    ([-0.01, 0.04, -0.02], 0.04),
    ([-0.02, 0.04, -0.01], 0.04),
])
def test_worst_picks_largest_magnitude_with_sign(values, expected):
    print(f"worst of {values}")
    assert ripple.worst(values) == expected
    assert ripple.worst(reversed(values)) == expected


@pytest.mark.parametrize("values", [[], [0.1, math.nan], [None], ["0.1"]])
def test_worst_refuses_bad_values(values):
    with pytest.raises(ripple.RippleError):
        ripple.worst(values)


def phase_rows(shifts):
    rows = []
    for index, (one, zero) in enumerate(shifts):
        rows.append({"bin": index, "polarity": "one", "shift_ui": one})
        rows.append({"bin": index, "polarity": "zero", "shift_ui": zero})
    return rows


def test_phase_table_worst_in_both_orders():
    print("phase table: worst polarity of each phase, rows in either order")
    shifts = [(0.01 * index, -0.015 * index) for index in range(ripple.PHASES)]
    rows = phase_rows(shifts)
    expected = [-0.015 * index for index in range(ripple.PHASES)]
    assert ripple.phase_table(rows) == pytest.approx(expected)
    assert ripple.phase_table(rows[::-1]) == pytest.approx(expected)


def test_phase_table_needs_both_polarities_in_every_phase():
    rows = phase_rows([(0.01, 0.02)] * ripple.PHASES)
    with pytest.raises(ripple.RippleError):
        ripple.phase_table(rows[:-1])


@pytest.mark.parametrize("phase, expected", [
    (0.0, 0), (22.5, 0), (45.0, 1), (67.5, 1), (315.0, 7), (337.5, 7), (359.99999, 0)])
def test_phase_bin(phase, expected):
    assert ripple.phase_bin(phase) == expected


@pytest.mark.parametrize("phase", [10.0, 33.0, 200.0])
def test_phase_off_grid_fails(phase):
    with pytest.raises(ripple.RippleError):
        ripple.phase_bin(phase)


def test_ripple_phase_of_known_times():
    print("ripple phase: a quarter and three quarters of a 12.8 ns period")
    assert ripple.ripple_phase_deg(3.2e-9) == pytest.approx(90.0)
    assert ripple.ripple_phase_deg(12.8e-9 + 9.6e-9) == pytest.approx(270.0)


def test_sweep_puts_each_polarity_on_eight_phases():
    print("sweep: eight periods put runs of ones and runs of zeros on all eight phases")
    warm = ripple.RIPPLE_WARM_PERIODS
    bits = np.array(ripple.pattern(warm + ripple.RIPPLE_PERIODS))
    for polarity, value in (("one", 1), ("zero", 0)):
        bins = []
        for period in range(warm, warm + ripple.RIPPLE_PERIODS):
            first = ripple.PREAMBLE_BITS + period * 14 + (0 if value else 7)
            assert bits[first] == value
            start = ripple.first_bit_s() + first * UI
            bins.append(ripple.phase_bin(ripple.ripple_phase_deg(start)))
        assert sorted(bins) == list(range(ripple.PHASES)), polarity


def test_warm_periods_are_not_measured():
    print("ripple shifts: the warm period of the rippled run gives no row")
    bits = ripple.pattern(3)
    quiet = timings(lane_table(bits), bits)
    late = timings(lane_table(bits, clock_shift=20e-12), bits)
    periods = {row["period"] for row in ripple.ripple_shifts(late, quiet, warm=1)}
    assert periods == {1, 2}
    periods = {row["period"] for row in ripple.ripple_shifts(late, quiet, warm=0)}
    assert periods == {0, 1, 2}


def test_reference_pairs_first_period_with_first():
    reference = {(0, "one"): "first", (1, "one"): "steady", (0, "zero"): "zeros"}
    assert ripple.reference_for(0, "one", reference) == "first"
    assert ripple.reference_for(5, "one", reference) == "steady"
    assert ripple.reference_for(5, "zero", reference) == "zeros"
    with pytest.raises(ripple.RippleError):
        ripple.reference_for(3, "zero", {(0, "one"): "first"})
    with pytest.raises(ripple.RippleError):
        ripple.reference_for(3, "half", reference)


# droops

def test_droop_shape():
    print("droop: 90 mV down after the fall time, back to vdd at the end")
    points = ripple.droop_points(10e-9, VDD)
    times = [time for time, _ in points]
    levels = [level for _, level in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert min(levels) == pytest.approx(VDD - 0.09)
    assert times[levels.index(min(levels))] == pytest.approx(10e-9 + ripple.STEP_FALL_S)
    assert levels[0] == VDD and levels[-1] == VDD
    assert all(later >= earlier for earlier, later in zip(levels[1:], levels[2:]))


def test_overlapping_droops_fail():
    with pytest.raises(ripple.RippleError):
        ripple.step_supply(VDD, [10e-9, 12e-9])


def test_step_plan_places_and_clean_reference():
    print("step plan: each polarity sees a droop 0.5 UI into a run, references stay clean")
    starts = ripple.droop_starts()
    seen = {"one": set(), "zero": set()}
    for period in range(len(ripple.STEP_PLAN)):
        for polarity, offset in (("one", 0), ("zero", 7)):
            start = ripple.period_start_s(period) + offset * UI
            places = [(droop - start) / UI for droop in starts]
            near = [place for place in places if -5 <= place <= 8]
            assert len(near) <= 1, (period, polarity, near)
            if period <= ripple.REFERENCE_PERIODS[polarity]:
                assert all(place > 9 or place < -20 for place in places), (period, polarity)
            seen[polarity].update(round(place, 1) for place in near)
    for polarity in seen:
        assert 0.5 in seen[polarity], polarity


def test_droops_are_far_apart():
    starts = sorted(ripple.droop_starts())
    assert all(later - earlier >= 28 * UI for earlier, later in zip(starts, starts[1:]))


# missing or garbled waveforms

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ripple.read_waves(tmp_path / "waves.txt")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(xlane.dd) v(xlane.ck) v(xlane.ckb)\n0 0.1 0.2\n1e-9 0.1 0.2\n")
    with pytest.raises((ngspice.SimulationError, ValueError)):
        ripple.read_waves(path)


def test_nan_in_waveform_fails():
    bits = ripple.pattern(2)
    table = lane_table(bits)
    table["ck"][len(table["ck"]) // 2] = math.nan
    with pytest.raises(MeasureError):
        ripple.run_timings(table, bits, MID)


def test_flat_data_fails():
    bits = ripple.pattern(2)
    table = lane_table(bits)
    table["dd"] = np.zeros_like(table["dd"])
    with pytest.raises(MeasureError):
        ripple.run_timings(table, bits, MID)


def test_missing_run_in_reference_fails():
    bits = ripple.pattern(2)
    runs = timings(lane_table(bits), bits)
    del runs[(0, "zero")]
    rippled = timings(lane_table(bits, clock_shift=10e-12), bits)
    with pytest.raises(ripple.RippleError):
        ripple.ripple_shifts(rippled, runs)


def test_step_plan_builds():
    print("step plan: the droops of the plan fit one after another")
    text = ripple.step_supply(VDD, ripple.droop_starts())
    assert text.startswith("pwl(") and text.count("p ") > 20


def quiet_runs(timings_ps):
    """Runs keyed as by_period, with far-end starts from the pattern."""
    runs = {}
    for (period, polarity), timing in timings_ps.items():
        first = ripple.PREAMBLE_BITS + 14 * period + (0 if polarity == "one" else 7)
        runs[(period, polarity)] = ripple.Run(first, polarity, ripple.first_bit_s() + first * UI,
                                              timing * 1e-12)
    return runs


def test_step_shifts_against_reference_with_places():
    print("step shifts: each run against its reference, with the droop's place")
    runs = quiet_runs({(0, "one"): 330.0, (0, "zero"): 340.0, (1, "one"): 320.0,
                       (1, "zero"): 332.0, (2, "one"): 240.0, (2, "zero"): 350.0})
    start = ripple.period_start_s(2) + 0.5 * UI
    rows = {(row["period"], row["polarity"]): row for row in ripple.step_shifts(runs, [start])}
    assert set(rows) == {(1, "zero"), (2, "one"), (2, "zero")}
    assert rows[(2, "one")]["shift_ui"] == pytest.approx(-80e-12 / UI)
    assert rows[(2, "one")]["place_ui"] == pytest.approx(0.5)
    assert rows[(1, "zero")]["shift_ui"] == pytest.approx(-8e-12 / UI)
    assert rows[(1, "zero")]["place_ui"] == pytest.approx(7.5)
    assert rows[(2, "zero")]["place_ui"] == pytest.approx(-6.5)


def test_largest_step_in_both_orders():
    rows = [{"shift_ui": 0.02, "place_ui": -6.5}, {"shift_ui": -0.09, "place_ui": 0.5},
            {"shift_ui": 0.05, "place_ui": 7.5}]
    assert ripple.largest_step(rows)["place_ui"] == 0.5
    assert ripple.largest_step(rows[::-1])["place_ui"] == 0.5


def test_largest_step_on_a_clean_run_fails():
    rows = [{"shift_ui": 0.02, "place_ui": 0.5}, {"shift_ui": 0.09, "place_ui": None}]
    with pytest.raises(ripple.RippleError):
        ripple.largest_step(rows)
    with pytest.raises(ripple.RippleError):
        ripple.largest_step([])


# deck

def test_deck_ties_codes_bit_by_bit():
    print("deck: coarse 31 ties code0 to code4 high and code5, code6 low, with no tie sources")
    found = {"coarse": 31, "trim_r": 20, "trim_a": 1, "trim_b": 64}
    deck = ripple.lane_deck(found, VDD, ripple.ripple_supply(VDD), ripple.pattern(1))
    lines = deck.splitlines()
    dac = next(line.split() for line in lines if line.startswith("xdac "))
    assert dac[2:9] == ["vdd"] * 5 + ["0"] * 2
    osc = next(line.split() for line in lines if line.startswith("xosc "))
    assert osc[3] == "vdd" and osc[5:7] == ["0", "0"]
    assert osc[9:16] == ["vdd"] + ["0"] * 6
    assert osc[16:23] == ["0"] * 6 + ["vdd"]
    assert osc[23:25] == ["clk_a", "clk_b"]
    assert not any(line.startswith(("v_code", "v_trim", "v_half", "xlane", "xrep", "xcount"))
                   for line in lines)
    for stand_in in ripple.STAND_INS:
        assert stand_in in lines


def test_deck_runs_past_the_last_run_end():
    print("deck: the run lasts 1.5 ns past the start of the closing bit at the far end")
    bits = ripple.pattern(2)
    deck = ripple.lane_deck({"coarse": 31, "trim_r": 20, "trim_a": 20, "trim_b": 20}, VDD,
                            ripple.ripple_supply(VDD), bits)
    stop = float(deck.splitlines()[-1].split()[2])
    assert stop >= ripple.first_bit_s() + (len(bits) - 1) * UI + 1.5e-9
