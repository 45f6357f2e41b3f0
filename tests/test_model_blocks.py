"""Measurements of the model's block benches"""

import numpy as np
import pytest

from benches import model, model_blocks
from model import block_measure, measure


def square(frequency, stop, step=10e-12, vdd=1.8, chirp=0.0):
    time = np.arange(0, stop, step)
    phase = frequency * time * (1 + chirp * time / stop)
    return time, np.where((phase % 1) < 0.5, vdd, 0.0)


def test_settled_frequency_reads_625_mhz():
    time, wave = square(625e6, 20e-9, step=1e-12)
    assert block_measure.settled_frequency(time, wave, 0.9) == pytest.approx(625e6, rel=1e-4)


def test_settled_frequency_tells_a_factor_of_two():
    time, wave = square(312.5e6, 30e-9, step=1e-12)
    assert block_measure.settled_frequency(time, wave, 0.9) == pytest.approx(312.5e6, rel=1e-4)


def test_settled_frequency_refuses_a_drifting_clock():
    time, wave = square(625e6, 20e-9, step=1e-12, chirp=0.2)
    with pytest.raises(block_measure.BlockMeasureError):
        block_measure.settled_frequency(time, wave, 0.9)


def test_settled_frequency_refuses_too_few_periods():
    time, wave = square(625e6, 5e-9)
    with pytest.raises(measure.MeasureError):
        block_measure.settled_frequency(time, wave, 0.9)


def test_matched_delays_by_direction():
    source = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    signs = np.array([1, -1, 1, -1])
    pins = source + np.where(signs > 0, 100e-12, 120e-12)
    delays = block_measure.matched_delays(source, signs, pins, signs)
    assert delays["one"] == pytest.approx(100e-12)
    assert delays["zero"] == pytest.approx(120e-12)


def test_matched_delays_with_swapped_directions():
    source = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    signs = np.array([-1, 1, -1, 1])
    pins = source + np.where(signs > 0, 100e-12, 120e-12)
    delays = block_measure.matched_delays(source, signs, pins, signs)
    assert delays["one"] == pytest.approx(100e-12)
    assert delays["zero"] == pytest.approx(120e-12)


def test_matched_delays_refuse_missing_crossings():
    with pytest.raises(block_measure.BlockMeasureError):
        block_measure.matched_delays([], [], [1e-9], [1])
    with pytest.raises(block_measure.BlockMeasureError):
        block_measure.matched_delays([1e-9], [1], [0.5e-9], [1])


def half_rate_edges(start, count, first, step, odd, first_clock="ck"):
    times = start + first + step * np.arange(count) + odd * (np.arange(count) % 2)
    names = [first_clock if k % 2 == 0 else ("ckb" if first_clock == "ck" else "ck") for k in range(count)]
    clocks = {"ck": [], "ckb": []}
    for time, name in zip(times, names):
        clocks[name].append(time)
    # edges of neighbouring runs, which must be left out
    clocks["ck"] += [start - 300e-12, start + count * 800e-12 + 300e-12]
    return {name: np.sort(values) for name, values in clocks.items()}


def test_run_clock_recovers_first_edge_step_and_duty():
    clocks = half_rate_edges(10e-9, 7, 460e-12, 801e-12, 6e-12, "ckb")
    name, first, step, odd = block_measure.run_clock(10e-9, 7, clocks, 800e-12)
    assert name == "ckb"
    assert first == pytest.approx(460e-12, abs=1e-15)
    assert step == pytest.approx(801e-12, abs=1e-15)
    assert odd == pytest.approx(6e-12, abs=1e-15)


def test_run_clock_sign_of_the_duty_offset():
    clocks = half_rate_edges(10e-9, 7, 460e-12, 800e-12, -6e-12)
    assert block_measure.run_clock(10e-9, 7, clocks, 800e-12)[3] == pytest.approx(-6e-12, abs=1e-15)


def test_run_clock_full_rate_uses_one_clock():
    start = 5e-9
    clocks = {"ck": start + 880e-12 + 1.6e-9 * np.arange(7)}
    name, first, step, odd = block_measure.run_clock(start, 7, clocks, 1.6e-9)
    assert (name, odd) == ("ck", 0.0)
    assert first == pytest.approx(880e-12) and step == pytest.approx(1.6e-9)


def test_run_clock_refuses_a_missing_or_doubled_edge():
    clocks = half_rate_edges(10e-9, 7, 460e-12, 800e-12, 0.0)
    short = {"ck": clocks["ck"][:-2], "ckb": clocks["ckb"]}
    with pytest.raises(block_measure.BlockMeasureError):
        block_measure.run_clock(10e-9, 7, short, 800e-12)
    doubled = {"ck": np.sort(np.concatenate([clocks["ck"], [10e-9 + 1.2e-9]])), "ckb": clocks["ckb"][:-1]}
    with pytest.raises(block_measure.BlockMeasureError):
        block_measure.run_clock(10e-9, 7, doubled, 800e-12)


def test_period_sensitivity_sign_and_scale():
    assert block_measure.period_sensitivity(1.02, 1.0, 0.06) == pytest.approx(0.02 / 1.01 / 0.06)
    assert block_measure.period_sensitivity(1.0, 1.02, 0.06) < 0
    with pytest.raises(block_measure.BlockMeasureError):
        block_measure.period_sensitivity(1.0, 0.0, 0.06)


def test_band_density_of_a_flat_spectrum():
    frequency = np.logspace(7, 11, 200)
    assert block_measure.band_density(frequency, np.full(200, 2e-12), 1e8, 1e10) == pytest.approx(4e-24)
    with pytest.raises(block_measure.BlockMeasureError):
        block_measure.band_density(frequency, np.full(200, np.nan), 1e8, 1e10)


def test_printed_value_reads_one_line():
    log = "Circuit: x\ni(v_meter) = -1.86e-05\nDone\n"
    assert block_measure.printed_value(log, "i(v_meter)") == pytest.approx(-1.86e-5)
    with pytest.raises(block_measure.BlockMeasureError):
        block_measure.printed_value("i(v_meter) = garbage\n", "i(v_meter)")
    with pytest.raises(block_measure.BlockMeasureError):
        block_measure.printed_value("nothing here\n", "i(v_meter)")


STAGE = """.subckt replica_osc ic trim_r0 clk_rep vdd vss
xs1a_r_ps s1a_r_tp vbp_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3
xs1a_r_p s1a_r g1_r s1a_r_tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xs1a_r_n s1a_r g1_r s1a_r_tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xs1a_r_ns s1a_r_tn vbn_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
.ends replica_osc
"""


def test_stage_copy_ties_the_bias_to_the_replica():
    copied = model_blocks.stage_copy(model_blocks.stage_lines(STAGE))
    assert copied[0].split()[:5] == ["x_copy_s1a_r_ps", "stage_tp", "xrep.vbp_r", "vdd", "vdd"]
    assert copied[3].split()[:5] == ["x_copy_s1a_r_ns", "stage_tn", "xrep.vbn_r", "0", "0"]
    assert copied[1].endswith("w=0.84 l=0.15")


def test_stage_lines_refuse_a_changed_replica():
    with pytest.raises(model_blocks.BlockError):
        model_blocks.stage_lines(STAGE.replace("xs1a_r_ns", "xother"))
    with pytest.raises(model_blocks.BlockError):
        model_blocks.stage_copy(model_blocks.stage_lines(STAGE.replace("vbn_r vss vss", "vbias vss vss")))


def test_runs_of_seven_in_the_patterns():
    assert model_blocks.runs_of(model_blocks.pattern_bits("half"), 7) == [(4, 7), (11, 7), (20, 7), (27, 7)]
    assert model_blocks.runs_of(model_blocks.pattern_bits("full"), 7) == [(2, 7), (9, 7)]


def test_side_agreement_known_values():
    assert model.side_agreement_pct(0.40, 0.50) == pytest.approx(20.0)
    assert model.side_agreement_pct(0.60, 0.50) == pytest.approx(20.0)
    assert model.side_agreement_pct(0.25, 0.50) == pytest.approx(50.0)
    with pytest.raises(model.ModelError):
        model.side_agreement_pct(0.3, -0.1)


# clock paths of both modes in one run

CODES = {"coarse": 31, "trim_r": 20, "trim_a": 20, "trim_b": 20}


def test_pwl_points_read_far_end_text():
    print("clock paths: pwl text read back into points")
    text = "pwl(\n+ 0.000p 1.1 1200.000p 1.1\n+ 1283.333p 1.5 )"
    points = model_blocks.pwl_points(text)
    assert [time for time, _ in points] == pytest.approx([0.0, 1.2e-9, 1.283333e-9], abs=1e-18)
    assert [level for _, level in points] == [1.1, 1.1, 1.5]


@pytest.mark.parametrize("text", ["", "pulse(0 1.8 0 1p)", "pwl(0.000p 1.1 1200.000p)", "pwl(0.000 1.1 1.2n 1.5)",
                                  "pwl(0.000p 1.1 1200.000p high)", "pwl(1200.000p 1.1 0.000p 1.5)"])
def test_pwl_points_refuse_garbled_text(text):
    with pytest.raises(model_blocks.BlockError):
        model_blocks.pwl_points(text)


def test_full_rate_alters_give_the_full_rate_sources():
    print("clock paths: the half-rate deck altered to full rate carries the full-rate sources")
    half, _, _ = model_blocks.clock_path_deck("half", CODES, model_blocks.pattern_bits("half"), 1.8)
    full, _, _ = model_blocks.clock_path_deck("full", CODES, model_blocks.pattern_bits("full"), 1.8)

    # the decks differ in the half pin and the far-end sources alone
    def lines(body):
        return body.replace("\n+", " ").splitlines()

    changed = {line.split()[0] for line in set(lines(half)) ^ set(lines(full))}
    assert changed == {"v_half", "v_far_p", "v_far_n"}

    alters = model_blocks.mode_alters("full", model_blocks.pattern_bits("full"), CODES, 1.8)
    assert alters[0] == "alter @v_half[dc] = 0"
    codes = [line for line in alters if line.startswith("alter @v_code") or line.startswith("alter @v_trim")]
    assert len(codes) == 7 + 3 * 7
    pwls = [line for line in alters if "[pwl]" in line]
    for source, line in zip(("v_far_p", "v_far_n"), pwls):
        deck_line = next(line for line in lines(full) if line.startswith(source + " "))
        expected = model_blocks.pwl_points(deck_line.split(" ", 3)[3])
        numbers = [float(word) for word in line.split("= [")[1].rstrip("] ").split()]
        assert line.startswith(f"alter @{source}[pwl] = [")
        assert numbers == pytest.approx([value for point in expected for value in point], rel=1e-6)
    assert "1.8" in model_blocks.mode_alters("half", model_blocks.pattern_bits("half"), CODES, 1.8)[0]


def test_mode_alters_set_the_modes_own_codes():
    print("clock paths: the later mode runs at its own codes, coarse 31 to 40 and trim_a 20 to 64")
    codes = {**CODES, "coarse": 40, "trim_a": 64}
    alters = model_blocks.mode_alters("full", model_blocks.pattern_bits("full"), codes, 1.8)
    for bit in range(7):
        assert f"alter @v_code{bit}[dc] = {1.8 if (40 >> bit) & 1 else 0}" in alters
        assert f"alter @v_trim_a{bit}[dc] = {1.8 if (64 >> bit) & 1 else 0}" in alters
        assert f"alter @v_trim_b{bit}[dc] = {1.8 if (20 >> bit) & 1 else 0}" in alters


@pytest.mark.parametrize("modes", [(), ("half", "half"), ("quarter",)])
def test_clock_paths_refuse_bad_modes(modes):
    with pytest.raises(model_blocks.BlockError):
        model_blocks.clock_paths(modes, {"half": CODES, "full": CODES}, 1.8)


def test_clock_paths_refuse_a_mode_without_codes():
    with pytest.raises(model_blocks.BlockError, match="no codes"):
        model_blocks.clock_paths(("half", "full"), {"half": CODES}, 1.8)


def test_sweep_refuses_an_unknown_mode():
    with pytest.raises(model_blocks.BlockError):
        model_blocks.oscillator_sweep(1.8, "quarter")


def test_clock_path_deck_drives_seven_bit_trims():
    print("clock paths: every trim bus is seven bits wide, each bit at its code's level")
    codes = {"coarse": 31, "trim_r": 84, "trim_a": 64, "trim_b": 42}
    body, _, _ = model_blocks.clock_path_deck("half", codes, model_blocks.pattern_bits("half"), 1.8)
    lines = body.replace("\n+", " ").splitlines()
    pair = next(line.split() for line in lines if line.startswith("xosc "))
    assert pair[9:23] == [f"trim_{side}{bit}" for side in "ab" for bit in range(7)]
    levels = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("v_trim_")}
    assert sorted(levels) == sorted(f"trim_{side}{bit}" for side in "rab" for bit in range(7))
    for side in "rab":
        code = sum(int(levels[f"trim_{side}{bit}"] > 0.9) << bit for bit in range(7))
        assert code == codes[f"trim_{side}"]
