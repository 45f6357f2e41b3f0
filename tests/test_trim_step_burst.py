"""Tests of the trim and coarse step burst measurements"""

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches import trim_step_burst
from benches.trim_step_burst import (BurstError, bias_excursion, coarse_codes, edge_shift, move_back_equivalent,
                                     shift_profile)
from model.measure import MeasureError


# edge shift

def test_edge_shift_known_answer_and_window():
    print("edges moved by 3 ps after 10 ns read 3 ps, and 0 before")
    reference = np.arange(1, 30) * 0.8e-9
    other = reference + np.where(reference > 10e-9, 3e-12, 0.0)
    assert edge_shift(reference, other, 10e-9) == pytest.approx(3e-12)
    assert edge_shift(reference, other, 0.0, 10e-9) == pytest.approx(0.0)


def test_edge_shift_counts_both_signs_in_both_orders():
    print("an early edge counts as a late one, whichever run is the reference")
    reference = np.arange(1, 30) * 0.8e-9
    other = reference.copy()
    other[20] -= 7e-12
    other[25] += 2e-12
    assert edge_shift(reference, other, 10e-9) == pytest.approx(7e-12)
    assert edge_shift(other, reference, 10e-9) == pytest.approx(7e-12)


def test_edge_shift_refuses_lost_edges_and_garbage():
    print("a lost edge, an empty window or a NaN fails")
    reference = np.arange(1, 30) * 0.8e-9
    with pytest.raises(BurstError):
        edge_shift(reference, reference[:-1], 10e-9)
    with pytest.raises(BurstError):
        edge_shift(reference, reference, 50e-9)
    broken = reference.copy()
    broken[3] = np.nan
    with pytest.raises(BurstError):
        edge_shift(reference, broken, 10e-9)


def test_shift_profile_reads_each_window():
    print("a shift that dips to -4 ps and settles at +2 ps reads 4 ps, then 2 ps, window by window")
    reference = np.arange(1, 200) * 1.6e-9
    other = reference + np.where(reference < 100e-9, -4e-12, 2e-12)
    other[reference < 20e-9] = reference[reference < 20e-9]
    profile = shift_profile(reference, other, 20e-9, 50e-9, 5)
    assert profile[0] == pytest.approx(4e-12)
    assert profile[1] == pytest.approx(4e-12)
    assert profile[2:] == pytest.approx([2e-12] * 3)
    assert shift_profile(other, reference, 20e-9, 50e-9, 5) == pytest.approx(profile)


def test_shift_profile_refuses_empty_windows_and_bad_sizes():
    print("a window past the last edge, a zero window or no window fails")
    reference = np.arange(1, 100) * 1.6e-9
    with pytest.raises(BurstError):
        shift_profile(reference, reference, 20e-9, 50e-9, 4)
    for size, count in ((0.0, 2), (math.nan, 2), (50e-9, 0)):
        with pytest.raises(BurstError):
            shift_profile(reference, reference, 20e-9, size, count)


# move-back equivalent

def logic_division(coarse_counts, trim_counts):
    """The calibration logic's repeated subtraction on counts, written out again on integers."""
    remainder, equivalent = 2 * coarse_counts + trim_counts, 0
    while remainder >= 2 * trim_counts and equivalent != trim_step_burst.EQUIVALENT_LIMIT:
        remainder -= 2 * trim_counts
        equivalent += 1
    return max(equivalent, 1)


def test_move_back_equivalent_known_answers():
    print("a coarse step of 1.8 trim steps moves back 2 codes, 1.4 moves 1, 2.5 rounds up to 3")
    assert move_back_equivalent(3.6e6, 2.0e6) == 2
    assert move_back_equivalent(2.8e6, 2.0e6) == 1
    assert move_back_equivalent(5.0e6, 2.0e6) == 3
    assert move_back_equivalent(0.4e6, 2.0e6) == 1
    assert move_back_equivalent(80e6, 2.0e6) == trim_step_burst.EQUIVALENT_LIMIT


def test_move_back_equivalent_takes_coarse_over_trim():
    print("swapping the two steps changes the answer")
    assert move_back_equivalent(6.0e6, 2.0e6) == 3
    assert move_back_equivalent(2.0e6, 6.0e6) == 1


def test_move_back_equivalent_matches_the_logic_division():
    print("the rounding matches the logic's division on counts")
    for coarse in range(1, 80):
        for trim in range(1, 30):
            assert move_back_equivalent(float(coarse), float(trim)) == logic_division(coarse, trim), (coarse, trim)


def test_move_back_equivalent_refuses_bad_steps():
    print("a zero, negative or missing step fails")
    for coarse, trim in ((0.0, 2e6), (4e6, 0.0), (-4e6, 2e6), (4e6, -2e6), (math.nan, 2e6), (4e6, math.inf)):
        with pytest.raises(BurstError):
            move_back_equivalent(coarse, trim)


def test_coarse_codes_move_the_trim_back():
    print("a step up with a 2-code equivalent leaves trim 62, a step down trim 64")
    assert coarse_codes(25, 2, 1) == (26, 62)
    assert coarse_codes(25, 2, -1) == (24, 64)
    assert coarse_codes(25, 2, 0) == (25, 63)
    assert coarse_codes(25, 3, 1) == (26, 61)
    assert coarse_codes(25, 1, -1) == (24, 63)


def test_coarse_codes_refuse_the_ends():
    print("no step past code 127 or 0, and no other direction")
    with pytest.raises(BurstError):
        coarse_codes(127, 2, 1)
    with pytest.raises(BurstError):
        coarse_codes(0, 2, -1)
    with pytest.raises(BurstError):
        coarse_codes(25, 2, 2)


# bias lines

def test_bias_excursion_of_a_settling_step():
    print("a line that rises 1 mV with 0.2 mV of ripple reads 1 mV settled and 1.2 mV peak to peak")
    time = np.arange(0.0, 400e-9, 10e-12)
    ripple = 0.1e-3 * np.sin(2 * np.pi * 625e6 * time)
    value = 0.8 + ripple + np.where(time > 30e-9, 1e-3 * (1 - np.exp(-(time - 30e-9) / 40e-9)), 0.0)
    after, before, change = bias_excursion(time, value, 30e-9, 20e-9)
    assert change == pytest.approx(1e-3, rel=0.01)
    assert before == pytest.approx(0.2e-3, rel=0.01)
    assert after == pytest.approx(1.2e-3, rel=0.02)
    _, _, down = bias_excursion(time, 1.6 - value, 30e-9, 20e-9)
    assert down == pytest.approx(-change)


def test_bias_excursion_refuses_short_or_broken_records():
    print("a record without time before or after the step, or with a NaN, fails")
    time = np.arange(0.0, 100e-9, 10e-12)
    value = np.full(time.size, 0.8)
    with pytest.raises(BurstError):
        bias_excursion(time, value, 10e-9, 20e-9)
    with pytest.raises(BurstError):
        bias_excursion(time, value, 90e-9, 20e-9)
    broken = value.copy()
    broken[5000] = np.nan
    with pytest.raises(BurstError):
        bias_excursion(time, broken, 30e-9, 20e-9)
    with pytest.raises(BurstError):
        bias_excursion(time, value[:-1], 30e-9, 20e-9)


# timing and decks

def test_coarse_step_lands_at_bit_12_as_a_run_of_seven_ones_starts():
    print("the step lands 25.6 ns after idle fell, at bit 12, where a run of seven ones starts")
    at = trim_step_burst.coarse_step_time()
    assert at - trim_step_burst.IDLE_FALL_S == pytest.approx(25.6e-9)
    assert (at - trim_step_burst.burst_start()) / trim_step_burst.FULL_UI_S == pytest.approx(12.0)
    runs = trim_step_burst.coarse_runs()
    lead = len(trim_step_burst.LEAD_RUNS)
    assert sum(runs[:lead]) == 12 and lead % 2 == 0
    assert runs[lead] == 7
    points, end = trim_step_burst.runs_pwl(runs, 1.8, start_s=trim_step_burst.burst_start(),
                                           ui_s=trim_step_burst.FULL_UI_S)
    rising = [time for (time, level), (_, after) in zip(points[1::2], points[2::2]) if after > level]
    assert min(rising, key=lambda time: abs(time - at)) == pytest.approx(at)
    assert end - at > trim_step_burst.SETTLE_S


def test_freeze_is_released_before_the_first_bit():
    print("freeze's source turns freeze off before the coarse burst's first bit")
    waves = trim_step_burst.coarse_source_waves(1.8)
    release = [time for time, level in waves["freeze_src"] if level > 0.9]
    assert release and max(release) < trim_step_burst.burst_start() - 4e-9


def test_coarse_code_placed_from_the_calibration_frequency():
    print("A at 681.5 MHz at code 40 places code 25, a slower A a higher code")
    assert trim_step_burst.coarse_of(681.5e6) == 25
    assert trim_step_burst.coarse_of(646.7e6) == 34
    assert trim_step_burst.coarse_of(625e6) == trim_step_burst.CALIBRATION_CODE
    for bad in (0.0, -1e6, float("nan")):
        with pytest.raises(BurstError):
            trim_step_burst.coarse_of(bad)


def test_calibration_frequency_of_a_known_clock():
    print("a 625 MHz clock after a slow first period reads 625 MHz; a short record fails")
    time = np.arange(0.0, trim_step_burst.STEP_STOP_S, 10e-12)
    phase = np.where(time < 2e-9, time / 4e-9, 0.5 + (time - 2e-9) * 625e6)
    wave = 0.9 * (1 + np.tanh(4 * np.sin(2 * np.pi * phase)))
    table = {"time": time, "clk_a": wave}
    assert trim_step_burst.calibration_frequency(table, 1.8) == pytest.approx(625e6, rel=1e-4)
    assert trim_step_burst.calibration_frequency(table, 1.8, trim_step_burst.STEP_PERIODS) == pytest.approx(
        625e6, rel=1e-4)
    short = time < 7e-9
    with pytest.raises(MeasureError):
        trim_step_burst.calibration_frequency({"time": time[short], "clk_a": wave[short]}, 1.8)


def test_step_record_holds_enough_periods_at_590_mhz():
    print("the step runs hold eight whole periods of a clock 5.6 % under 625 MHz")
    time = np.arange(0.0, trim_step_burst.STEP_STOP_S, 10e-12)
    wave = 0.9 * (1 + np.tanh(4 * np.sin(2 * np.pi * 590e6 * time)))
    found = trim_step_burst.calibration_frequency({"time": time, "clk_a": wave}, 1.8, trim_step_burst.STEP_PERIODS)
    assert found == pytest.approx(590e6, rel=1e-4)


def write_calibration(folder, frequency_hz):
    """A calibration table of clk_a running at frequency_hz."""
    time = np.arange(0.0, trim_step_burst.CALIBRATION_STOP_S, 10e-12)
    wave = 0.9 * (1 + np.tanh(4 * np.sin(2 * np.pi * frequency_hz * time)))
    np.savetxt(folder / trim_step_burst.CALIBRATION_TABLE, np.column_stack([time, wave]),
               header="time v(clk_a)", comments="")


def test_place_stage_quits_without_its_table(tmp_path, capsys):
    print("the place stage in an empty folder writes a script that only quits")
    assert trim_step_burst.place(tmp_path, 1.8) == 1
    assert (tmp_path / trim_step_burst.STEP_SCRIPT).read_text().split("\n")[2] == "quit"
    assert "error: trim_step_burst stage place" in capsys.readouterr().out


def test_place_stage_writes_the_step_runs(tmp_path):
    print("A at 681.5 MHz at code 40 places code 25 and writes its three step runs")
    write_calibration(tmp_path, 681.5e6)
    assert trim_step_burst.place(tmp_path, 1.8) == 0
    assert trim_step_burst.ngspice.load_state(tmp_path / trim_step_burst.STATE)["coarse"] == 25
    script = (tmp_path / trim_step_burst.STEP_SCRIPT).read_text()
    assert script.count("\ntran ") == len(trim_step_burst.STEP_CASES)
    assert "wrdata step_trim.txt v(clk_a)" in script


def test_step_equivalent_of_known_steps_and_a_garbled_table(tmp_path):
    print("A 0.5 % up one coarse code and 0.25 % up one trim code moves back 2 codes; a table with text in it fails")
    time = np.arange(0.0, trim_step_burst.STEP_STOP_S, 10e-12)
    for name, frequency in (("step_base", 625e6), ("step_coarse", 628.125e6), ("step_trim", 626.5625e6)):
        wave = 0.9 * (1 + np.tanh(4 * np.sin(2 * np.pi * frequency * time)))
        np.savetxt(tmp_path / f"{name}.txt", np.column_stack([time, wave]), header="time v(clk_a)", comments="")
    found, equivalent = trim_step_burst.step_equivalent(tmp_path, 1.8)
    assert equivalent == 2
    assert found["step_coarse"] - found["step_base"] == pytest.approx(3.125e6, rel=1e-2)
    (tmp_path / "step_trim.txt").write_text("time v(clk_a)\n0 0\n1e-9 nan\n")
    with pytest.raises(trim_step_burst.ngspice.SimulationError):
        trim_step_burst.step_equivalent(tmp_path, 1.8)
    (tmp_path / "step_trim.txt").unlink()
    with pytest.raises(trim_step_burst.ngspice.SimulationError):
        trim_step_burst.step_equivalent(tmp_path, 1.8)


def test_step_commands_run_a_at_three_settings():
    print("the step runs hold A at the placed code, one code up and one trim code up")
    settings = trim_step_burst.step_settings(25)
    assert settings == {"step_base": (25, 63), "step_coarse": (26, 63), "step_trim": (25, 64)}
    assert trim_step_burst.step_settings(127)["step_coarse"] == (127, 63)
    lines = trim_step_burst.step_commands(25, 1.8)
    assert sum(line.startswith("tran ") for line in lines) == len(trim_step_burst.STEP_CASES)
    assert "alter @v_code_src1[pwl] = [ 0 1.8 1.00000e-09 1.8 1.05000e-09 1.8 ]" in lines


def test_trim_deck_runs_every_case_at_the_placed_code():
    print("the trim deck runs held, stepped and settled at the placed code and half rate, trim_a stepping at the step")
    lines = trim_step_burst.trim_deck(25, 1.8).splitlines()
    assert "v_code_src0 code_src0 0 pwl(0 0.0 1.00000e-09 0.0 1.05000e-09 0.0)" in lines
    assert "v_code_src1 code_src1 0 pwl(0 1.8 1.00000e-09 1.8 1.05000e-09 1.8)" in lines
    assert "v_half half 0 1.8" in lines
    assert sum(line.startswith("tran ") for line in lines) == len(trim_step_burst.CASES)
    assert sum(line.startswith("alter @v_trim_src") for line in lines) == 7 * len(trim_step_burst.CASES)
    assert not any(line.startswith(("alter @v_code_src", "alter @v_trim_b_src")) for line in lines)
    step = f"{trim_step_burst.step_time():.5e}"
    stepped = lines[lines.index(next(line for line in lines if "wrdata held.txt" in line)):]
    assert f"alter @v_trim_src0[pwl] = [ 0 0.0 {step} 0.0 {float(step) + 50e-12:.5e} 1.8 ]" in stepped
    assert f"alter @v_trim_src6[pwl] = [ 0 1.8 {step} 1.8 {float(step) + 50e-12:.5e} 0.0 ]" in stepped
    written = [line.split()[1] for line in lines if line.startswith("wrdata")]
    assert written == [f"{name}.txt" for name in trim_step_burst.CASES]


@pytest.mark.parametrize("name, code, trim", [("coarse_held", 25, 63), ("coarse_up", 26, 62), ("coarse_down", 24, 64)])
def test_coarse_deck_steps_code_and_both_trims_on_one_edge(name, code, trim):
    print(f"{name}: code 25 to {code} and both trims 63 to {trim} on the step's edge, at full rate, one run")
    lines = trim_step_burst.coarse_deck(25, 2, name, 1.8).splitlines()
    step = f"{trim_step_burst.coarse_step_time():.5e}"
    after = f"{float(step) + 50e-12:.5e}"
    for source, before_code, after_code in (("code_src", 25, code), ("trim_src", 63, trim), ("trim_b_src", 63, trim)):
        assert not any(line.startswith(f"v_{source}7 ") for line in lines)
        for bit in range(7):
            old, new = ("0.0" if (value >> bit) & 1 else "1.8" for value in (before_code, after_code))
            assert f"v_{source}{bit} {source}{bit} 0 pwl(0 {old} {step} {old} {after} {new})" in lines
    assert "v_half half 0 0" in lines
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert not any(line.startswith("alter") for line in lines)
    assert any(line.startswith(f"wrdata {name}.txt ") for line in lines)
    with pytest.raises(BurstError):
        trim_step_burst.coarse_deck(127, 2, "coarse_up", 1.8)
    with pytest.raises(KeyError):
        trim_step_burst.coarse_deck(25, 2, "coarse_sideways", 1.8)


def instances(deck):
    """Subcircuits that a deck instantiates, by name."""
    return {line.split()[-1] for line in deck.splitlines()
            if line.startswith("x") and "=" not in line.split()[-1] and not line.split()[-1].startswith("sky130_")}


def test_decks_simulate_exactly_the_cells_that_the_benches_list():
    print("every deck instantiates bias_dac, gated_osc_pair and clock_mux, and the select gates in place of count_divider")
    root = Path(__file__).resolve().parents[1]
    decks = [trim_step_burst.stage_deck(1.8, "/tmp"), trim_step_burst.trim_deck(25, 1.8),
             trim_step_burst.coarse_deck(25, 2, "coarse_up", 1.8)]
    for configuration in ("signoff/lane.toml", "crossed/crossed.toml"):
        benches = tomllib.loads((root / configuration).read_text())["bench"]
        listed = next(bench["cell"] for bench in benches if bench["name"] == "trim_step_burst")
        for deck in decks:
            assert instances(deck) == set(listed), configuration
    for deck in decks:
        lines = deck.splitlines()
        assert all(gate in lines for gate in trim_step_burst.COUNT_DIVIDER_GATES)


def test_side_by_side_runs_every_deck_and_fails_on_any(tmp_path, monkeypatch):
    print("every run goes to its end, and one failed run fails the bench with its name")
    ran = []

    def fake_run(name, body, folder=None, size_gb=None, usage=None):
        ran.append(name)
        usage.update(cpu_s=1.0, wall_s=1.0, peak_gb=0.1)
        if name == "coarse_down":
            raise trim_step_burst.ngspice.SimulationError("timestep too small")
        return ""

    monkeypatch.setattr(trim_step_burst.ngspice, "run", fake_run)
    runs = {name: ("", tmp_path / name, []) for name in ("coarse_up", "coarse_down", "trim")}
    with pytest.raises(BurstError, match="coarse_down"):
        trim_step_burst.side_by_side(runs)
    assert sorted(ran) == sorted(runs)
    del runs["coarse_down"]
    assert set(trim_step_burst.side_by_side(runs)) == set(runs)


def test_edges_before_drop_the_run_on_after_the_data():
    print("an edge that a faster clock fits in after the data is dropped, a lost one inside still fails")
    reference = np.arange(1, 40) * 0.8e-9
    faster = reference * 0.99
    faster = np.append(faster, faster[-1] + 0.79e-9)
    cut_reference, cut_faster = trim_step_burst.edges_before(reference, faster, 20.1e-9)
    assert cut_reference.size == cut_faster.size == 25
    assert edge_shift(cut_reference, cut_faster, 0.0) == pytest.approx(0.01 * 20e-9)
    swapped_faster, swapped_reference = trim_step_burst.edges_before(faster, reference, 20.1e-9)
    assert swapped_faster.size == swapped_reference.size == 25
    lost = np.delete(faster, 10)
    with pytest.raises(BurstError):
        edge_shift(*trim_step_burst.edges_before(reference, lost, 20.1e-9), 0.0)
    with pytest.raises(BurstError):
        trim_step_burst.edges_before(reference, faster, 0.5e-9)


def test_place_stage_takes_a_forced_code(tmp_path):
    print("a code handed to the place stage is the one it places")
    write_calibration(tmp_path, 531.7e6)
    assert trim_step_burst.place(tmp_path, 1.8, 71) == 0
    assert trim_step_burst.ngspice.load_state(tmp_path / trim_step_burst.STATE)["coarse"] == 71
    assert trim_step_burst.place_command(tmp_path, 1.8, 71).endswith(" place " + f"{tmp_path} 1.8 71")
    assert trim_step_burst.place_command(tmp_path, 1.8).endswith(f" place {tmp_path} 1.8")


def test_codes_off_625_mhz_known_answers_and_signs():
    print("codes to 625 MHz from A at the placed code and one code up")
    fast = {"step_base": 638.71e6, "step_coarse": 638.71e6 * 1.00423}
    assert trim_step_burst.codes_off(fast) == pytest.approx(-5.14, abs=0.02)
    slow = {"step_base": 612.5e6, "step_coarse": 612.5e6 * 1.005}
    assert trim_step_burst.codes_off(slow) == pytest.approx(4.06, abs=0.02)
    locked = {"step_base": 628.13e6, "step_coarse": 628.13e6 * 1.00503}
    assert abs(trim_step_burst.codes_off(locked)) < trim_step_burst.REPLACE_CODES


def test_codes_off_refuses_a_step_that_does_not_speed_a_up():
    print("a coarse step that slows A, a zero or a missing frequency fails")
    for step_hz in ({"step_base": 625e6, "step_coarse": 620e6}, {"step_base": 0.0, "step_coarse": 1e6},
                    {"step_base": float("nan"), "step_coarse": 625e6}):
        with pytest.raises(trim_step_burst.BurstError):
            trim_step_burst.codes_off(step_hz)
    with pytest.raises(KeyError):
        trim_step_burst.codes_off({"step_base": 625e6})
