"""Tests of the trim and coarse step burst measurements"""

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches import trim, trim_step_burst
from benches.trim_step_burst import (BurstError, bias_excursion, coarse_codes, edge_shift, move_back_equivalent,
                                     shift_profile)
from model import oscillator
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]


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
    print("a step up with a 2-code equivalent moves the trim one code down, a step down one code up")
    assert coarse_codes(25, 63, 2, 1) == (26, 62)
    assert coarse_codes(25, 63, 2, -1) == (24, 64)
    assert coarse_codes(25, 63, 2, 0) == (25, 63)
    assert coarse_codes(25, 63, 3, 1) == (26, 61)
    assert coarse_codes(25, 63, 1, -1) == (24, 63)
    assert coarse_codes(54, 32, 3, -1) == (53, 34)
    assert coarse_codes(54, 32, 3, 1) == (55, 30)


def test_coarse_codes_refuse_the_ends():
    print("no step past code 127 or 0, no trim moved out of its bits, and no other direction")
    with pytest.raises(BurstError):
        coarse_codes(127, 63, 2, 1)
    with pytest.raises(BurstError):
        coarse_codes(0, 63, 2, -1)
    with pytest.raises(BurstError):
        coarse_codes(25, 63, 2, 2)
    with pytest.raises(BurstError):
        coarse_codes(25, 126, 4, -1)
    with pytest.raises(BurstError):
        coarse_codes(25, 1, 4, 1)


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


CODES = {"coarse": 25, "trim_r": 42, "trim_a": 47, "trim_b": 38}


@pytest.mark.parametrize("name, code, trim_a, trim_b", [("coarse_held", 25, 47, 38), ("coarse_up", 26, 45, 36),
                                                        ("coarse_down", 24, 49, 40)])
def test_coarse_deck_steps_code_and_both_trims_on_one_edge(name, code, trim_a, trim_b):
    print(f"{name}: code 25 to {code}, trim_a 47 to {trim_a} and trim_b 38 to {trim_b} with a 3-code move-back, "
          "on the step's edge, at full rate, one run")
    lines = trim_step_burst.coarse_deck(CODES, 3, name, 1.8).splitlines()
    step = f"{trim_step_burst.coarse_step_time():.5e}"
    after = f"{float(step) + 50e-12:.5e}"
    for source, before_code, after_code in (("code_src", 25, code), ("trim_src", 47, trim_a), ("trim_b_src", 38, trim_b)):
        assert not any(line.startswith(f"v_{source}7 ") for line in lines)
        for bit in range(7):
            old, new = ("0.0" if (value >> bit) & 1 else "1.8" for value in (before_code, after_code))
            assert f"v_{source}{bit} {source}{bit} 0 pwl(0 {old} {step} {old} {after} {new})" in lines
    assert "v_half half 0 0" in lines
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert not any(line.startswith("alter") for line in lines)
    assert any(line.startswith(f"wrdata {name}.txt ") for line in lines)


def test_coarse_deck_refuses_a_step_past_the_ends():
    print("a step up from code 127, a trim moved past 0, or an unknown case fails")
    with pytest.raises(BurstError):
        trim_step_burst.coarse_deck({**CODES, "coarse": 127}, 3, "coarse_up", 1.8)
    with pytest.raises(BurstError):
        trim_step_burst.coarse_deck({**CODES, "trim_b": 1}, 3, "coarse_up", 1.8)
    with pytest.raises(KeyError):
        trim_step_burst.coarse_deck(CODES, 3, "coarse_sideways", 1.8)


def instances(deck):
    """Subcircuits that a deck instantiates, by name."""
    found = set()
    for line in deck.splitlines():
        words = line.split("$")[0].split()
        if line.startswith("x") and "=" not in words[-1] and not words[-1].startswith("sky130_"):
            found.add(words[-1])
    return found


def bench_decks():
    """The sweep's circuit and every burst deck, by name."""
    decks = {"sweep": trim.circuit(1.8), "trim": trim_step_burst.trim_deck(25, 1.8)}
    for name in trim_step_burst.COARSE_CASES:
        decks[name] = trim_step_burst.coarse_deck(CODES, 3, name, 1.8)
    return decks


def listed_cells(configuration):
    benches = tomllib.loads((ROOT / configuration).read_text())["bench"]
    return set(next(bench["cell"] for bench in benches if bench["name"] == "trim_step_burst"))


def test_decks_simulate_exactly_the_cells_that_the_lane_lists():
    print("the sweep adds replica_osc and count_divider, the bursts bias_dac, gated_osc_pair, clock_mux and the select gates")
    decks = bench_decks()
    assert instances(decks["sweep"]) == {"bias_dac", "replica_osc", "gated_osc_pair", "count_divider"}
    for name in ["trim", *trim_step_burst.COARSE_CASES]:
        assert instances(decks[name]) == {"bias_dac", "gated_osc_pair", "clock_mux"}, name
        assert all(gate in decks[name].splitlines() for gate in trim_step_burst.COUNT_DIVIDER_GATES)
    assert set().union(*(instances(deck) for deck in decks.values())) == listed_cells("signoff/lane.toml")


def test_decks_simulate_exactly_the_cells_that_the_crossed_corners_list():
    print("the crossed corners list the same cells as the lane")
    decks = bench_decks()
    assert set().union(*(instances(deck) for deck in decks.values())) == listed_cells("crossed/crossed.toml")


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




# the logic's codes and move-back

MODELS = {"rep": oscillator.Oscillator(0.61, 0.9291362, 0.78, 210.0),
          "a": oscillator.Oscillator(0.62, 0.9534262, 0.78, 210.0),
          "b": oscillator.Oscillator(0.60, 0.9097797, 0.78, 210.0)}


def test_burst_code_is_the_code_nearest_625_mhz():
    print("A runs nearest 625 MHz at trim 63 at the code that a search over every code finds, lower than at trim 42")
    model = MODELS["a"]
    codes = np.arange(128)
    for trim_code in (trim_step_burst.TRIM_BEFORE, 42):
        errors = np.abs(oscillator.frequency_hz(model, codes, trim_code) / 625e6 - 1)
        assert trim_step_burst.burst_code(model, trim_code) == int(np.argmin(errors))
    high, low = trim_step_burst.burst_code(model, 42), trim_step_burst.burst_code(model)
    assert high - low >= 5
    slower = oscillator.Oscillator(0.65, 0.9534262, 0.78, 210.0)
    assert trim_step_burst.burst_code(slower) > low


def test_burst_code_refuses_a_broken_fit():
    print("a fit that gives no frequency at some code fails")
    with pytest.raises(BurstError):
        trim_step_burst.burst_code(oscillator.Oscillator(-5.0, 0.9, 0.78, 210.0))


STATUS = ["bench case calibrate scenario calibrate",
          "result time_us=873.120 cal_done=1 cal_timeout=0 trim_limit=0 coarse=54 trim_r=42 trim_a=54 trim_b=32 "
          "target_count=4096",
          "status register=0x0001 loop_timeout=0000 sequence_timeout=0 count_timeout=0 equivalent={own} step_coarse=25 "
          "step_trim_r=8 step_trim_a=6 step_trim_b=8",
          "status offsets=0xf60c offset_a=12 offset_b=-10 band={band} band_centre=42",
          "bench end"]


def status_lines(band="0x2a03", own=3):
    return [line.format(band=band, own=own) for line in STATUS]


def test_stored_equivalent_reads_band():
    print("BAND 0x2a03 holds a coarse step of 3 trim codes, 0x0a02 one of 2")
    assert trim_step_burst.stored_equivalent(status_lines()) == 3
    assert trim_step_burst.stored_equivalent(status_lines("0x0a02", 2)) == 2
    assert trim_step_burst.stored_equivalent(status_lines("0x2a0f", 15)) == 15


def test_stored_equivalent_refuses_missing_or_garbled_lines():
    print("BAND against the sequencer, a zero, a garbled or missing BAND line, or a run without its end fails")
    for band, own in (("0x2a02", 3), ("0x2a03", 2), ("0x2a00", 0)):
        with pytest.raises(BurstError):
            trim_step_burst.stored_equivalent(status_lines(band, own))
    with pytest.raises(trim_step_burst.logic.LogicError):
        trim_step_burst.stored_equivalent(status_lines("0x2z03"))
    for dropped in (3, 2):
        lines = status_lines()
        del lines[dropped]
        with pytest.raises(BurstError):
            trim_step_burst.stored_equivalent(lines)
    with pytest.raises(trim_step_burst.logic.LogicError):
        trim_step_burst.stored_equivalent(status_lines()[:-1])
    with pytest.raises(trim_step_burst.logic.LogicError):
        trim_step_burst.stored_equivalent(status_lines() + ["garbage here"])


def test_step_runs_at_the_logic_codes_and_the_trim_burst_code():
    print("the step runs hold the logic's codes, one coarse code up and every trim one code up; A at 30 and trim 63")
    runs = {run.name: run for run in trim_step_burst.step_runs(CODES, 30, 1.8)}
    assert list(runs) == [*trim_step_burst.STEP_CASES, trim_step_burst.CHECK_RUN]
    assert (runs["step_base"].coarse, runs["step_base"].trims) == (25, {"rep": 42, "a": 47, "b": 38})
    assert (runs["step_coarse"].coarse, runs["step_coarse"].trims) == (26, {"rep": 42, "a": 47, "b": 38})
    assert (runs["step_trim"].coarse, runs["step_trim"].trims) == (25, {"rep": 43, "a": 48, "b": 39})
    check = runs[trim_step_burst.CHECK_RUN]
    assert (check.coarse, check.trims) == (30, {"rep": 42, "a": 63, "b": 63})
    assert all(run.vdd == 1.8 for run in runs.values())
    lines = [line for run in runs.values() for line in trim.run_commands(run)]
    assert sum(line.startswith("tran ") for line in lines) == 4


def test_step_runs_refuse_codes_without_a_step_up():
    print("a coarse code or trim at 127 leaves no step up, and fails")
    for change in ({"coarse": 127}, {"trim_a": 127}, {"trim_r": 127}):
        with pytest.raises(BurstError):
            trim_step_burst.step_runs({**CODES, **change}, 30, 1.8)


def square(frequency, stop, step=10e-12, vdd=1.8):
    time = np.arange(0.0, stop, step)
    return time, vdd / 2 * (1 + np.tanh(4.0 * np.sin(2 * np.pi * frequency * time)))


def write_clocks(path, stop, rep, osc_a, osc_b):
    from tests.test_trim import held_clocks

    rows = held_clocks(trim.Run("clocks", 0, {}, stop, 1.8), rep, osc_a, osc_b)
    np.savetxt(path, rows, header="time v(clk_rep) v(clk_a) v(clk_b)", comments="")


STEP_HZ = {"step_base": (625e6, 624e6, 626e6), "step_coarse": (628.75e6, 627e6, 629.5e6),
           "step_trim": (626.25e6, 625.25e6, 627.25e6)}


def write_steps(folder, check_hz=630e6):
    for name, (rep, osc_a, osc_b) in STEP_HZ.items():
        write_clocks(folder / f"{name}.txt", trim_step_burst.STEP_STOP_S, rep, osc_a, osc_b)
    write_clocks(folder / f"{trim_step_burst.CHECK_RUN}.txt", trim_step_burst.CHECK_STOP_S, 625e6, check_hz, 625e6)


def test_step_frequencies_and_the_transistor_equivalent(tmp_path):
    print("the replica 0.6 % up a coarse code and 0.2 % up a trim code is 3 codes; A 2.4, so 2; B 2.8, so 3")
    write_steps(tmp_path)
    found = trim_step_burst.step_frequencies(tmp_path, 1.8)
    for name, values in STEP_HZ.items():
        assert [found[name][oscillator_name] for oscillator_name in ("rep", "a", "b")] == pytest.approx(values, rel=2e-5)
    assert found[trim_step_burst.CHECK_RUN]["a"] == pytest.approx(630e6, rel=2e-5)
    steps = trim_step_burst.transistor_steps(found)
    assert steps["rep"]["ratio"] == pytest.approx(3.0, rel=0.02) and steps["rep"]["equivalent"] == 3
    assert steps["a"]["ratio"] == pytest.approx(2.4, rel=0.02) and steps["a"]["equivalent"] == 2
    assert steps["b"]["ratio"] == pytest.approx(2.8, rel=0.02) and steps["b"]["equivalent"] == 3
    assert steps["a"]["coarse_hz"] == pytest.approx(3e6, rel=0.01)


def test_transistor_steps_refuse_a_step_that_slows_the_clock():
    print("a trim step that slows A, or a coarse step of zero, fails")
    found = {name: dict(zip(("rep", "a", "b"), values)) for name, values in STEP_HZ.items()}
    for case, value in (("step_trim", 623e6), ("step_coarse", 624e6)):
        broken = {**found, case: {**found[case], "a": value}}
        with pytest.raises(BurstError):
            trim_step_burst.transistor_steps(broken)


def test_step_frequencies_refuse_missing_or_garbled_tables(tmp_path):
    print("a step table with a column missing, a NaN, or no table at all fails")
    write_steps(tmp_path)
    path = tmp_path / "step_trim.txt"
    data = np.loadtxt(path, skiprows=1)
    np.savetxt(path, data[:, :3], header="time v(clk_rep) v(clk_a)", comments="")
    with pytest.raises(trim_step_burst.ngspice.SimulationError):
        trim_step_burst.step_frequencies(tmp_path, 1.8)
    data[100, 2] = np.nan
    np.savetxt(path, data, header="time v(clk_rep) v(clk_a) v(clk_b)", comments="")
    with pytest.raises(trim_step_burst.ngspice.SimulationError):
        trim_step_burst.step_frequencies(tmp_path, 1.8)
    path.unlink()
    with pytest.raises(trim_step_burst.ngspice.SimulationError):
        trim_step_burst.step_frequencies(tmp_path, 1.8)


def test_step_frequencies_refuse_a_stopped_clock(tmp_path):
    print("A stopped in a step run leaves too few periods and fails")
    write_steps(tmp_path)
    write_clocks(tmp_path / "step_base.txt", 6e-9, 625e6, 624e6, 626e6)
    with pytest.raises(MeasureError):
        trim_step_burst.step_frequencies(tmp_path, 1.8)


def placement(trimmed_hz, placed_hz):
    return {"step_base": {"a": trimmed_hz}, trim_step_burst.CHECK_RUN: {"a": placed_hz}}


def test_placement_errors_known_answers_in_both_signs():
    print("A 0.3 % slow at the logic's codes and 0.8 % fast at the trim burst's code, and the other way round")
    assert trim_step_burst.placement_errors(placement(623.125e6, 630e6)) == pytest.approx((-0.3, 0.8))
    assert trim_step_burst.placement_errors(placement(626.875e6, 620e6)) == pytest.approx((0.3, -0.8))


def test_placement_errors_refuse_a_clock_off_its_limit():
    print("A 0.6 % off at the logic's codes, 1.2 % off at the trim burst's code, or a NaN fails")
    for trimmed, placed in ((628.75e6, 625e6), (621.25e6, 625e6), (625e6, 632.5e6), (625e6, 617.5e6),
                            (math.nan, 625e6), (625e6, math.nan)):
        with pytest.raises(BurstError):
            trim_step_burst.placement_errors(placement(trimmed, placed))


def test_logic_stores_the_equivalent_of_its_case(tmp_path):
    print("the logic on the oscillators of its case calibration_from_reset stores a coarse step of 2 trim codes")
    params = {}
    for name, model in MODELS.items():
        params.update(model.plusargs(name))
    folder = tmp_path / "logic"
    result = trim_step_burst.logic.calibrate(params, folder)
    assert [result[name] for name in ("coarse", "trim_r", "trim_a", "trim_b")] == [54, 42, 54, 32]
    assert trim_step_burst.stored_equivalent((folder / "calibrate.log").read_text().splitlines()) == 2


def write_runs(folder, runs, models=MODELS):
    """Tables of runs with each clock at its model's frequency."""
    for run in runs:
        hz = [float(oscillator.frequency_hz(models[name], run.coarse, run.trims[name])) for name in ("rep", "a", "b")]
        write_clocks(folder / f"{run.name}.txt", run.stop_s, *hz)


def test_place_stage_calibrates_on_the_fit_and_writes_the_step_runs(tmp_path):
    print("on tables of the case's oscillators the place stage finds the case's codes, its move-back and A's code at trim 63")
    state = {"runs": trim.locate_runs(1.8), "done": []}
    write_runs(tmp_path, state["runs"])
    trim.save_state(tmp_path, trim.stored(state))
    assert trim.stage("plan", tmp_path) == 0
    write_runs(tmp_path, trim.runs_of(trim.load_state(tmp_path), "span"))
    assert trim.run_stage(trim_step_burst.PLACE_STAGE, tmp_path, trim_step_burst.place_stage) == 0

    saved = trim.load_state(tmp_path)
    assert saved["done"] == trim_step_burst.STAGES
    placed = saved["burst"]
    assert placed["codes"] == {"coarse": 54, "trim_r": 42, "trim_a": 54, "trim_b": 32}
    assert placed["equivalent"] == 2 and placed["flags"]["cal_done"]
    assert placed["trim_code"] == trim_step_burst.burst_code(MODELS["a"])
    steps = trim.runs_of(saved, "step")
    assert [run.name for run in steps] == list(trim_step_burst.STEP_CASES)
    assert steps[0].coarse == 54 and steps[1].coarse == 55 and steps[2].trims == {"rep": 43, "a": 55, "b": 33}
    script = (tmp_path / f"{trim_step_burst.PLACE_STAGE}.cmd").read_text()
    assert script.count("\ntran ") == 4 and f"wrdata {trim_step_burst.CHECK_RUN}.txt" in script


def test_place_stage_quits_without_its_tables(tmp_path, capsys):
    print("the place stage without the span tables writes a script that only quits")
    state = {"runs": trim.locate_runs(1.8), "done": []}
    write_runs(tmp_path, state["runs"])
    trim.save_state(tmp_path, trim.stored(state))
    assert trim.stage("plan", tmp_path) == 0
    assert trim.run_stage(trim_step_burst.PLACE_STAGE, tmp_path, trim_step_burst.place_stage) == 1
    assert (tmp_path / f"{trim_step_burst.PLACE_STAGE}.cmd").read_text().split("\n")[2] == "quit"
    assert "error: trim stage place" in capsys.readouterr().out
    assert trim.load_state(tmp_path)["done"] == ["plan"]


def fake_sweep(tmp_path, monkeypatch, done, lines):
    """The sweep with ngspice replaced by a log of lines and a state whose stages are done."""
    seen = {}

    def fake_run_deck(folder, name, header, netlist, body, commands):
        seen["commands"] = commands
        (folder / f"{name}.log").write_text("\n".join(lines) + "\n")
        state = trim.load_state(folder)
        state["done"] = done
        if done == trim_step_burst.STAGES:
            state["burst"] = {"codes": CODES}
        trim.save_state(folder, trim.stored(state))
        return {"cpu_s": 1.0, "wall_s": 1.0}

    monkeypatch.setattr(trim, "run_deck", fake_run_deck)
    result = trim_step_burst.sweep(1.8, "header", "netlist", tmp_path)
    return result, seen


def test_sweep_runs_both_stages_and_repeats_their_lines(tmp_path, monkeypatch, capsys):
    print("the sweep calls the plan and place stages in one process and repeats what they said")
    lines = ["noise trim stage plan: replica", "  fit a: t0", "xx burst stage place: the logic", "other"]
    (state, usage), seen = fake_sweep(tmp_path, monkeypatch, trim_step_burst.STAGES, lines)
    assert state["burst"]["codes"] == CODES and usage["cpu_s"] == 1.0
    shells = [line for line in seen["commands"] if line.startswith("shell ")]
    assert shells[0].endswith(f"trim.py stage plan {tmp_path}")
    assert shells[1].endswith(f"trim_step_burst.py stage place {tmp_path}")
    assert seen["commands"][-1] == "quit"
    out = capsys.readouterr().out
    assert "trim stage plan: replica\n" in out and "burst stage place: the logic\n" in out and "other" not in out


def test_sweep_fails_when_the_place_stage_did_not_finish(tmp_path, monkeypatch):
    print("a sweep that ended after the plan stage fails")
    with pytest.raises(BurstError, match="stages done"):
        fake_sweep(tmp_path, monkeypatch, ["plan"], [])
