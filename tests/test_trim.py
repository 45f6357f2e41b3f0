"""Measurements of the trim and drift benches"""

import numpy as np
import pytest

from benches import drift, trim
from model import oscillator
from spice import ngspice

NOMINAL = 625e6


def square(frequency, stop, first_period=None, step=10e-12, vdd=1.8, duty=0.5):
    """A clock with edges of a few tens of ps, its first period stretched to first_period when given."""
    time = np.arange(0.0, stop, step)
    phase = time * frequency
    if first_period is not None:
        # the first cycle lasts first_period, every later one 1/frequency
        phase = np.where(time >= first_period, 1.0 + (time - first_period) * frequency, time / first_period)
    # duty is the share of each cycle spent low
    bias = np.cos(np.pi * (1.0 - duty))
    wave = vdd / 2 * (1 + np.tanh(4.0 * (np.cos(2 * np.pi * phase - np.pi) - bias)))
    return time, wave


# frequency of one clock

def test_frequency_of_a_known_clock():
    print("clock frequency: 625 MHz square wave")
    time, wave = square(NOMINAL, 12e-9)
    assert trim.clock_frequency(time, wave, 0.9) == pytest.approx(NOMINAL, rel=2e-4)


def test_frequency_drops_a_long_restart_period():
    time, wave = square(NOMINAL, 12e-9, first_period=2.4e-9)
    assert trim.clock_frequency(time, wave, 0.9) == pytest.approx(NOMINAL, rel=2e-4)


def test_frequency_does_not_depend_on_duty_cycle():
    time, wave = square(NOMINAL, 12e-9, duty=0.3)
    assert trim.clock_frequency(time, wave, 0.9) == pytest.approx(NOMINAL, rel=2e-4)


def test_frequency_refuses_an_unsettled_clock():
    time = np.arange(0.0, 14e-9, 10e-12)
    rises = np.cumsum([1.0e-9, 1.5e-9, 1.6e-9, 1.7e-9, 1.8e-9, 1.9e-9, 2.0e-9])
    wave = np.zeros_like(time)
    for start in rises:
        wave[(time >= start) & (time < start + 0.5e-9)] = 1.8
    with pytest.raises(trim.TrimError, match="not settled"):
        trim.clock_frequency(time, wave, 0.9)


def test_frequency_takes_a_clock_that_wanders_about_its_mean():
    print("periods of 1.602 and 1.598 ns in turn, 0.25 % apart, read as their mean")
    time = np.arange(0.0, 14e-9, 1e-12)
    rises = np.cumsum([1.0e-9] + [1.602e-9, 1.598e-9] * 4)
    wave = np.zeros_like(time)
    for start in rises:
        wave[(time >= start) & (time < start + 0.8e-9)] = 1.8
    assert trim.clock_frequency(time, wave, 0.9) == pytest.approx(1 / 1.6e-9, rel=2e-4)


def test_held_frequency_over_two_periods():
    print("held oscillator: two periods of a clock 2 % fast read +2 %, after a long restart period")
    time, wave = square(1.02 * NOMINAL, 7e-9, first_period=2.4e-9)
    found = trim.clock_frequency(time, wave, 0.9, trim.HELD_PERIODS)
    assert trim.error_pct(found) == pytest.approx(2.0, abs=0.02)


def test_held_frequency_refuses_a_clock_still_slowing():
    print("held oscillator: periods of 1.60 and 1.61 ns, 0.6 % apart, are refused as unsettled")
    time = np.arange(0.0, 8e-9, 1e-12)
    rises = np.cumsum([0.5e-9, 1.6e-9, 1.6e-9, 1.61e-9])
    wave = np.zeros_like(time)
    for start in rises:
        wave[(time >= start) & (time < start + 0.8e-9)] = 1.8
    with pytest.raises(trim.TrimError, match="not settled"):
        trim.clock_frequency(time, wave, 0.9, trim.HELD_PERIODS)


def test_frequency_refuses_a_short_run():
    time, wave = square(NOMINAL, 6e-9)
    with pytest.raises(trim.TrimError, match="rising edges"):
        trim.clock_frequency(time, wave, 0.9)


def test_frequency_refuses_a_stopped_clock():
    time = np.arange(0.0, 8e-9, 10e-12)
    with pytest.raises(trim.TrimError):
        trim.clock_frequency(time, np.zeros_like(time), 0.9)


# frequency in a window of a burst

def burst(segments, stop=None, step=5e-12, vdd=1.8):
    """A clock that runs at each (start, end, frequency) and is held low between them."""
    stop = stop or max(end for _, end, _ in segments)
    time = np.arange(0.0, stop, step)
    wave = np.zeros_like(time)
    for start, end, frequency in segments:
        inside = (time >= start) & (time < end)
        phase = (time[inside] - start) * frequency
        wave[inside] = vdd / 2 * (1 + np.tanh(4.0 * np.cos(2 * np.pi * phase - np.pi)))
    return time, wave


def test_window_frequency_of_a_two_percent_offset():
    print("window frequency: a clock 2 % fast reads +2 %, one 2 % slow reads -2 %")
    for offset in (1.02, 0.98):
        time, wave = burst([(3e-9, 23e-9, offset * NOMINAL)])
        found = trim.window_frequency(time, wave, 0.9, 9e-9, 23e-9)
        assert trim.error_pct(found) == pytest.approx(100 * (offset - 1), abs=0.02)


def test_window_frequency_takes_only_the_edges_inside():
    print("window frequency: a slow restart before the window and another clock after it are left out")
    time, wave = burst([(1e-9, 4e-9, 0.5 * NOMINAL), (4e-9, 23e-9, NOMINAL), (23e-9, 43e-9, 1.5 * NOMINAL)])
    assert trim.window_frequency(time, wave, 0.9, 9e-9, 23e-9) == pytest.approx(NOMINAL, rel=2e-4)
    assert trim.window_frequency(time, wave, 0.9, 29e-9, 43e-9) == pytest.approx(1.5 * NOMINAL, rel=2e-4)


def test_window_frequency_refuses_a_stopped_or_short_clock():
    time, wave = burst([(3e-9, 12e-9, NOMINAL)])
    with pytest.raises(trim.TrimError, match="rising edges"):
        trim.window_frequency(time, wave, 0.9, 9e-9, 23e-9)
    with pytest.raises(trim.TrimError, match="rising edges"):
        trim.window_frequency(time, np.zeros_like(time), 0.9, 1e-9, 11e-9)
    with pytest.raises(trim.TrimError, match="empty"):
        trim.window_frequency(time, wave, 0.9, 9e-9, 9e-9)


def test_window_frequency_refuses_a_clock_that_still_slows():
    time = np.arange(0.0, 24e-9, 2e-12)
    rises = 6e-9 + np.cumsum(1.6e-9 * (1 + 0.002 * np.arange(10)))
    wave = np.zeros_like(time)
    for start in rises:
        wave[(time >= start) & (time < start + 0.8e-9)] = 1.8
    with pytest.raises(trim.TrimError, match="not settled"):
        trim.window_frequency(time, wave, 0.9, 6e-9, 24e-9)


def test_use_run_restarts_a_then_b_by_data():
    run = trim.Run("use_trimmed", 40, {"rep": 42, "a": 41, "b": 44}, trim.USE_STOP_S, 1.71, kind="use")
    waves = trim.control_waves(run)
    assert waves["hold_a"] == [(0, 0)] and waves["hold_b"] == [(0, 0)]
    assert waves["freeze"][0] == (0, 1.71) and waves["freeze"][-1][1] == 0
    assert waves["freeze"][-1][0] < trim.FIRST_EDGE_S

    # d rises at the first edge and falls USE_RUN_S later, db the other way
    level = dict(waves["data_p"])
    assert level[0] == 0 and level[trim.FIRST_EDGE_S] == 0
    assert level[trim.FIRST_EDGE_S + trim.USE_RUN_S] == 1.71
    assert [(time, 1.71 - value) for time, value in waves["data_n"]] == waves["data_p"]
    windows = trim.use_windows()
    assert windows["a"][0] == pytest.approx(trim.FIRST_EDGE_S + trim.USE_SETTLE_S)
    assert windows["a"][1] == pytest.approx(windows["b"][0] - trim.USE_SETTLE_S)
    assert windows["b"][1] == pytest.approx(trim.USE_STOP_S)

    lines = trim.run_commands(run)
    assert "alter @v_half[dc] = 1.71" in lines
    assert any(line.startswith("alter @v_freeze[pwl]") for line in lines)
    assert any(line.startswith(f"tran 1e-11 {trim.USE_STOP_S:.4e}") for line in lines)


def test_held_run_holds_a_then_b_with_freeze_high():
    print("held run: A held from HOLD_OPEN_S to stop_s, then after a gap B for as long, never both")
    waves = trim.control_waves(trim.Run("check_trimmed", 40, {"rep": 42, "a": 41, "b": 44}, 8e-9, 1.8))
    gap = trim.HOLD_GAP_S
    for time in (0.1e-9, 4e-9, 8.2e-9 + gap / 2, 9e-9 + gap, 16e-9 + gap):
        levels = [np.interp(time, *zip(*waves[pin])) for pin in ("hold_a", "hold_b")]
        expected = ([0, 0] if time < trim.HOLD_OPEN_S else [1.8, 0] if time < 8e-9
                    else [0, 0] if time < 8e-9 + gap + trim.HOLD_OPEN_S else [0, 1.8])
        assert levels == pytest.approx(expected)
    assert waves["freeze"] == [(0, 1.8)] and waves["data_p"] == [(0, 1.8)] and waves["data_n"] == [(0, 0)]
    windows = trim.held_windows(trim.Run("check_trimmed", 40, {}, 8e-9, 1.8))
    assert windows == {"rep": (0.0, 16e-9 + gap), "a": (0.0, 8e-9), "b": (8e-9 + gap, 16e-9 + gap)}


def test_every_wave_alters_in_place():
    print("waves: every PWL has the same number of points, so alter can replace it")
    for kind in ("held", "use"):
        run = trim.Run("run", 40, {"rep": 42, "a": 41, "b": 44}, 8e-9, 1.8, kind=kind)
        for points in trim.control_waves(run).values():
            numbers = trim.pwl_text(points).split()
            assert len(numbers) == 2 * trim.WAVE_POINTS
            times = [float(value) for value in numbers[::2]]
            assert all(later > earlier for earlier, later in zip(times, times[1:]))
    with pytest.raises(trim.TrimError):
        trim.control_waves(trim.Run("run", 40, {}, 8e-9, 1.8, kind="open"))


def test_read_use_run_takes_a_then_b(tmp_path):
    print("use run: A 1 % fast in the first window, B 2 % slow in the second, never swapped")
    windows = trim.use_windows()
    start = trim.FIRST_EDGE_S
    stop = windows["b"][1]
    time, osc_a = burst([(start, windows["a"][1], 1.01 * NOMINAL)], stop)
    _, osc_b = burst([(windows["a"][1], stop, 0.98 * NOMINAL)], stop)
    write_table(tmp_path / "use_trimmed.txt", np.column_stack([time, np.zeros_like(time), osc_a, osc_b]))
    run = trim.Run("use_trimmed", 40, {"rep": 42, "a": 41, "b": 44}, trim.USE_STOP_S, 1.8, kind="use")
    found = trim.read_run(tmp_path, run)
    assert set(found) == {"a", "b"}
    assert trim.error_pct(found["a"]) == pytest.approx(1.0, abs=0.03)
    assert trim.error_pct(found["b"]) == pytest.approx(-2.0, abs=0.03)


# errors and spans

def test_error_of_a_two_percent_offset():
    print("error: a clock 2 % fast reads +2 %, 2 % slow reads -2 %")
    assert trim.error_pct(NOMINAL * 1.02) == pytest.approx(2.0, abs=1e-9)
    assert trim.error_pct(NOMINAL * 0.98) == pytest.approx(-2.0, abs=1e-9)


def test_span_against_trim_42():
    down, up = trim.span_pct({0: 0.95 * NOMINAL, 42: NOMINAL, 127: 1.11 * NOMINAL})
    assert down == pytest.approx(-5.0, abs=1e-9)
    assert up == pytest.approx(11.0, abs=1e-9)


def test_span_refuses_a_missing_trim():
    with pytest.raises(trim.TrimError, match="missing"):
        trim.span_pct({0: NOMINAL, 127: NOMINAL})
    with pytest.raises(trim.TrimError, match="missing"):
        trim.span_pct({0: 0.95 * NOMINAL, 21: NOMINAL, 63: 1.11 * NOMINAL})


def test_span_trims_are_seven_bit_codes():
    assert trim.SPAN_TRIMS == (0, 42, 127)


# planning

def power(code, exponent=0.7):
    return 500e6 * ((64 + code) / 64) ** exponent


@pytest.mark.parametrize("codes", [(48, 112), (112, 48), (0, 48, 112)])
def test_locate_a_power_law_exactly(codes):
    expected = 64 * (NOMINAL / 500e6) ** (1 / 0.7) - 64
    found = trim.locate_coarse([(code, power(code)) for code in codes])
    assert found == round(expected)


def test_locate_refuses_a_falling_curve():
    with pytest.raises(trim.TrimError, match="does not rise"):
        trim.locate_coarse([(48, 700e6), (112, 600e6)])


def test_locate_refuses_one_code():
    with pytest.raises(trim.TrimError):
        trim.locate_coarse([(48, 700e6), (48, 710e6)])


def test_rotation_gives_every_oscillator_every_trim():
    runs = [trim.latin(trim.SPAN_TRIMS, index) for index in range(len(trim.SPAN_TRIMS))]
    for name in trim.NAMES:
        assert sorted(run[name] for run in runs) == sorted(trim.SPAN_TRIMS)
    for run in runs:
        assert len(set(run.values())) == len(trim.NAMES)


def test_run_length_leaves_the_periods():
    stop = trim.run_length(NOMINAL)
    assert stop == pytest.approx(trim.HOLD_OPEN_S + (trim.HELD_PERIODS + 1.8) / NOMINAL)
    with pytest.raises(trim.TrimError):
        trim.run_length(0.0)


def test_run_length_refuses_a_clock_far_below_the_range():
    print("run length: a fit that predicts 100 MHz must not plan a run of 38 ns")
    assert trim.run_length(300e6) <= trim.MAX_STOP_S
    with pytest.raises(trim.TrimError, match="longer than the limit"):
        trim.run_length(100e6)


def test_run_commands_set_every_pin_and_the_step():
    run = trim.Run("check_trimmed", 5, {"rep": 42, "a": 64, "b": 1}, 7e-9, 1.71, 85.0)
    lines = trim.run_commands(run)
    assert "option temp=85" in lines
    assert "alter @v_vdd[dc] = 1.71" in lines
    assert "alter @v_code0[dc] = 1.71" in lines and "alter @v_code1[dc] = 0" in lines
    assert "alter @v_trim_a6[dc] = 1.71" in lines and "alter @v_trim_a5[dc] = 0" in lines
    assert "alter @v_trim_b0[dc] = 1.71" in lines and "alter @v_trim_b6[dc] = 0" in lines
    assert "alter @v_trim_r1[dc] = 1.71" in lines and "alter @v_trim_r3[dc] = 1.71" in lines
    assert "alter @v_trim_r5[dc] = 1.71" in lines and "alter @v_trim_r0[dc] = 0" in lines
    assert not any("trim_a7" in line for line in lines)
    print("a held run holds A for 7 ns and then, 1 ns later, B for 7 ns")
    assert any(line.startswith("tran 1e-11 1.5000e-08 0 1e-11") for line in lines)


def test_codes_must_fit_their_bits():
    with pytest.raises(trim.TrimError):
        trim.control_levels(128, {"rep": 42, "a": 42, "b": 42})
    with pytest.raises(trim.TrimError):
        trim.control_levels(10, {"rep": 128, "a": 42, "b": 42})
    levels = trim.control_levels(10, {"rep": 127, "a": 64, "b": 42})
    assert all(levels[f"trim_r{bit}"] == 1 for bit in range(7))


def test_circuit_includes_no_cell_file():
    text = trim.circuit(1.8)
    assert ".include" not in text.lower() and "cells/" not in text


# tables and stages

def held_clocks(run, rep_hz, a_hz, b_hz, step=10e-12, vdd=1.8):
    """Time and clocks of a held run: B tracks A while A is held, then A tracks B while B is held."""
    time = np.arange(0.0, trim.run_stop(run), step)
    first = time < run.stop_s + trim.HOLD_GAP_S / 2

    def clock(frequency):
        phase = np.cumsum(frequency) * step
        return vdd / 2 * (1 + np.tanh(4.0 * np.cos(2 * np.pi * phase - np.pi)))

    rep = clock(np.full(time.size, rep_hz))
    osc = clock(np.where(first, a_hz, b_hz))
    return np.column_stack([time, rep, osc, osc])


def write_table(path, rows, names=("v(clk_rep)", "v(clk_a)", "v(clk_b)")):
    path.write_text(" ".join(["time"] + list(names)) + "\n"
                    + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_read_run_measures_each_clock(tmp_path):
    print("held run: A 1 % fast while held, B 2 % slow while held, each tracking the other outside its window")
    run = trim.Run("check", 10, {"rep": 21, "a": 21, "b": 21}, 12e-9, 1.8)
    write_table(tmp_path / "check.txt", held_clocks(run, NOMINAL, 1.01 * NOMINAL, 0.98 * NOMINAL))
    found = trim.read_run(tmp_path, run)
    assert trim.error_pct(found["rep"]) == pytest.approx(0.0, abs=0.03)
    assert trim.error_pct(found["a"]) == pytest.approx(1.0, abs=0.03)
    assert trim.error_pct(found["b"]) == pytest.approx(-2.0, abs=0.03)


def test_read_run_refuses_a_garbled_table(tmp_path):
    print("tables: a missing column, a bad number and a missing file must fail")
    run = trim.Run("check", 10, {"rep": 21, "a": 21, "b": 21}, 8e-9, 1.8)
    time, wave = square(NOMINAL, 8e-9)
    write_table(tmp_path / "check.txt", np.column_stack([time, wave, wave]), names=("v(clk_rep)", "v(clk_a)"))
    with pytest.raises(ngspice.SimulationError):
        trim.read_run(tmp_path, run)
    rows = np.column_stack([time, wave, wave, wave])
    rows[5, 2] = np.nan
    write_table(tmp_path / "check.txt", rows)
    with pytest.raises(ngspice.SimulationError):
        trim.read_run(tmp_path, run)
    (tmp_path / "check.txt").unlink()
    with pytest.raises(ngspice.SimulationError):
        trim.read_run(tmp_path, run)


def test_failed_stage_writes_a_script_that_quits(tmp_path, capsys):
    assert trim.stage("plan", tmp_path) == 1
    assert "quit" in (tmp_path / "plan.cmd").read_text()
    assert capsys.readouterr().out.startswith("error: trim stage plan")


def test_plan_stage_places_the_rotation(tmp_path):
    # locate runs whose replica follows the power law, A 3 % slow and B 2 % fast
    state = {"runs": trim.locate_runs(1.8), "done": []}
    for run in state["runs"]:
        rows = held_clocks(run, power(run.coarse), 0.97 * power(run.coarse), 1.02 * power(run.coarse))
        write_table(tmp_path / f"{run.name}.txt", rows)
    trim.save_state(tmp_path, trim.stored(state))
    assert trim.stage("plan", tmp_path) == 0
    saved = trim.load_state(tmp_path)
    assert saved["done"] == ["plan"]
    assert saved["center"] == trim.locate_coarse([(48, power(48)), (112, power(112))])
    spans = trim.runs_of(saved, "span")
    assert len(spans) == len(trim.SPAN_TRIMS) and all(run.coarse == saved["center"] for run in spans)
    script = (tmp_path / "plan.cmd").read_text()
    assert script.startswith("*ng_script") and script.count("tran ") == len(spans)


# drift

@pytest.mark.parametrize("direction", ["down", "up"])
def test_legs_stop_at_fitted_conditions(direction):
    first, middle, last = drift.DIRECTIONS[direction]
    (end_one, ramp_one, times_one), (end_two, ramp_two, times_two) = drift.legs(direction)
    assert (end_one, end_two) == (middle, last)
    assert times_one[0] < drift.DRIFT_START_US < ramp_one
    assert times_one[1:] == [ramp_one, ramp_one + drift.SETTLE_US]
    assert times_two == [ramp_two, ramp_two + drift.SETTLE_US]
    # the middle is reached at the same pace as the far end
    assert ramp_two - drift.DRIFT_START_US == pytest.approx(2 * (ramp_one - drift.DRIFT_START_US))


def test_middle_condition_lies_halfway():
    assert drift.CONDITIONS["middle"] == pytest.approx(
        drift.conditions(drift.CONDITIONS["cold"], drift.CONDITIONS["hot"], 0.5))


def test_conditions_between_the_extremes():
    vdd, temp = drift.conditions((1.89, -40.0), (1.71, 85.0), 0.5)
    assert vdd == pytest.approx(1.80)
    assert temp == pytest.approx(22.5)


@pytest.mark.parametrize("values", [[0.3, -0.45, 0.1], [0.1, -0.45, 0.3], [-0.45, 0.3, 0.1]])
def test_worst_over_stops_in_any_order(values):
    print("worst: the value of largest magnitude keeps its sign")
    assert drift.worst(values) == -0.45


def test_worst_refuses_no_values():
    with pytest.raises(drift.DriftError):
        drift.worst([])
    with pytest.raises(drift.DriftError):
        drift.worst([0.1, float("nan")])


def test_coarse_steps_count_every_move():
    stops = [{"coarse": code} for code in (40, 42, 45, 44, 44)]
    assert drift.coarse_steps(stops) == 6


def test_track_parameters_hold_both_sets():
    start = {name: oscillator.Oscillator(0.6, 0.9, 0.8, 144.0) for name in oscillator.OSCILLATORS}
    end = {name: oscillator.Oscillator(0.65, 1.0, 0.8, 150.0) for name in oscillator.OSCILLATORS}
    params = drift.track_parameters(start, end, 11000.0)
    assert params["a_t0_ns"] == 0.6 and params["a_t0_end_ns"] == 0.65
    assert params["rep_m_end"] == 150.0
    assert params["drift_start_us"] == drift.DRIFT_START_US and params["drift_stop_us"] == 11000.0


def test_stop_runs_take_the_condition_and_codes_of_each_stop():
    stops = [{"time_us": 900.0, "condition": "cold", "coarse": 44, "trim_r": 21, "trim_a": 39, "trim_b": 22},
             {"time_us": 11000.0, "condition": "middle", "coarse": 35, "trim_r": 18, "trim_a": 36, "trim_b": 19}]
    runs = drift.stop_runs("down", stops)
    assert (runs[0].vdd, runs[0].temp) == drift.CONDITIONS["cold"]
    assert (runs[1].vdd, runs[1].temp) == drift.CONDITIONS["middle"]
    assert runs[1].coarse == 35 and runs[1].trims == {"rep": 18, "a": 36, "b": 19}
    assert runs[0].name != runs[1].name


def test_equal_stops_share_a_setting():
    one = trim.Run("stop_down_1", 35, {"rep": 18, "a": 36, "b": 19}, 7e-9, 1.8, 22.5)
    two = trim.Run("stop_down_2", 35, {"b": 19, "a": 36, "rep": 18}, 7e-9, 1.8, 22.5)
    other = trim.Run("stop_down_3", 35, {"rep": 18, "a": 37, "b": 19}, 7e-9, 1.8, 22.5)
    assert drift.setting(one) == drift.setting(two)
    assert drift.setting(one) != drift.setting(other)


def test_fit_range_passes_a_usual_fit_and_refuses_a_runaway_one():
    print("fit range: a fit whose period reaches zero at the top codes is refused")
    usual = oscillator.Oscillator(0.43, 0.93, 0.79, 144.0)
    trim.check_fit_range({"rep": usual, "a": usual, "b": usual})
    runaway = oscillator.Oscillator(-0.9, 1.0, 0.8, 144.0)
    with pytest.raises(trim.TrimError, match="fit of b"):
        trim.check_fit_range({"rep": usual, "a": usual, "b": runaway})
    slow = oscillator.Oscillator(9.0, 1.0, 0.8, 144.0)
    with pytest.raises(trim.TrimError, match="fit of a"):
        trim.check_fit_range({"rep": usual, "a": slow})
