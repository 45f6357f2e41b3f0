"""Steps of the statistical eye against known answers"""

import math

import numpy as np
import pytest

from model import clocking, eye, isi, jitter, pulse

UI = 800e-12
DELAY = 1.2e-9


def lossless(f):
    return np.exp(-2j * np.pi * np.asarray(f) * DELAY)


def flat(gain):
    return lambda f: gain * lossless(f)


# pulse response and cursors

def test_lossless_channel_gives_one_cursor():
    print("lossless channel: cursors of a delayed pulse")
    t, wave = pulse.pulse_response(UI, response=lossless)
    _, values = pulse.cursors(t, wave, UI, before=1, after=5)
    assert values[1] == pytest.approx(1.0, abs=2e-3)
    assert np.max(np.abs(np.delete(values, 1))) < 2e-3


def test_flat_loss_scales_the_main_cursor():
    t, wave = pulse.pulse_response(UI, response=flat(0.5))
    _, values = pulse.cursors(t, wave, UI)
    assert values[1] == pytest.approx(0.5, abs=2e-3)


def test_delay_of_a_lossless_channel():
    t, wave = pulse.pulse_response(UI, response=lossless)
    assert pulse.delay(t, wave, UI) == pytest.approx(DELAY, abs=2e-12)


def test_channel_pulse_has_postcursors_below_its_main():
    print("channel: scikit-rf S21 of the description")
    t, wave = pulse.pulse_response(UI)
    _, values = pulse.cursors(t, wave, UI)
    assert 0.8 < values[1] < 1.0
    assert np.all(values[2:] >= 0) and np.all(values[2:] < 0.1 * values[1])


@pytest.mark.parametrize("ui", [0.0, -UI])
def test_pulse_refuses_a_bad_ui(ui):
    with pytest.raises(pulse.PulseError):
        pulse.pulse_response(ui, response=lossless)


def test_cursors_refuse_garbled_input():
    with pytest.raises(pulse.PulseError):
        pulse.cursors([0, 1, 2], [0, 1], UI)
    with pytest.raises(pulse.PulseError):
        pulse.cursors(np.arange(10) * 1e-12, -np.ones(10), UI)


# ISI density

def test_voltage_density_of_two_side_cursors():
    voltages, probabilities = isi.voltage_density([0.1, 1.0, 0.2], 1, resolution=1e-3)
    assert voltages == pytest.approx([0.7, 0.9, 1.1, 1.3])
    assert probabilities == pytest.approx([0.25] * 4)


def test_voltage_density_of_one_cursor_is_a_point():
    voltages, probabilities = isi.voltage_density([0.0, 0.8, 0.0], 1, amplitude=0.2)
    assert voltages == pytest.approx([0.16])
    assert probabilities == pytest.approx([1.0])


def test_voltage_density_refuses_garbled_cursors():
    with pytest.raises(isi.IsiError):
        isi.voltage_density([0.1, float("nan")], 1)
    with pytest.raises(isi.IsiError):
        isi.voltage_density([0.1, 1.0], 5)


def test_lossless_waveform_crosses_on_the_bit_boundaries():
    t, wave = pulse.pulse_response(UI, response=lossless)
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    time, voltage = isi.waveform(t, wave, bits, UI, idle_bits=2)
    times, signs = isi.crossings(time, voltage)
    changes = np.nonzero(np.diff(np.concatenate([[0], bits, [0]])))[0]
    expected = (2 + changes) * UI + pulse.launch_offset() + DELAY
    assert times == pytest.approx(expected, abs=1e-12)
    assert signs.tolist() == [1, -1, 1, -1, 1, -1]


def test_waveform_refuses_a_grid_that_does_not_divide_the_ui():
    t = np.arange(100) * 3e-12
    with pytest.raises(isi.IsiError):
        isi.waveform(t, np.ones(100), [1, 0], 800.5e-12)


def test_waveform_refuses_garbled_bits():
    t, wave = pulse.pulse_response(UI, response=lossless)
    with pytest.raises(isi.IsiError):
        isi.waveform(t, wave, [1, 2, 0], UI)


def test_edge_offsets_have_the_right_sign():
    boundaries = np.array([0.0, 1.0, 2.0])
    assert isi.edge_offsets([1.1, 1.9], boundaries) == pytest.approx([0.1, -0.1])
    assert isi.edge_offsets([1.9, 1.1], boundaries) == pytest.approx([-0.1, 0.1])


def test_crossing_density_counts_each_offset():
    times, probabilities = isi.crossing_density([1e-12, 1e-12, 3e-12, -2e-12])
    assert times == pytest.approx([-2e-12, 1e-12, 3e-12])
    assert probabilities == pytest.approx([0.25, 0.5, 0.25])


# dual-Dirac jitter and Gaussian tails

def test_q_factor_at_1e_12():
    assert jitter.q_factor(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert 2 * jitter.q_factor(1e-12) == pytest.approx(14.07, abs=5e-3)


def test_gaussian_tail_matches_the_known_values():
    sigma = 3e-12
    assert jitter.gaussian_tail(sigma, sigma) == pytest.approx(0.158655, rel=1e-5)
    assert jitter.gaussian_tail(jitter.q_factor(1e-12) * sigma, sigma) == pytest.approx(1e-12, rel=1e-6)
    assert jitter.gaussian_tail(2 * sigma, sigma) == pytest.approx(0.0227501, rel=1e-5)


def test_total_jitter_adds_14_07_sigma():
    assert jitter.total_jitter(50e-12, 2e-12, 1e-12) == pytest.approx(50e-12 + 14.069e-12 * 2, rel=1e-4)


@pytest.mark.parametrize("ber", [0.0, 0.5, -1e-12, float("nan")])
def test_q_factor_refuses_a_bad_ratio(ber):
    with pytest.raises(jitter.JitterError):
        jitter.q_factor(ber)


def test_drift_of_a_fast_oscillator_is_early():
    assert jitter.drift(0.005, 5.2e-9) == pytest.approx(-5.2e-9 * 0.005 / 1.005)
    assert jitter.drift(-0.005, 5.2e-9) > 0


def test_accumulated_jitter_grows_as_a_square_root():
    assert jitter.accumulated(2e-12, 4 * 1.6e-9, 1.6e-9) == pytest.approx(4e-12)
    assert jitter.accumulated(2e-12, 1.6e-9, 1.6e-9) == pytest.approx(2e-12)


def test_period_jitter_known_value():
    # 1e-23 A^2/Hz at 20 uA over 1.6 ns: sqrt(1e-23 * 0.8e-9) / 20e-6
    assert jitter.period_jitter(1e-23, 20e-6, 1.6e-9) == pytest.approx(math.sqrt(8e-33) / 20e-6)


def test_supply_shift_short_and_half_ripple():
    frequency = 78.125e6
    assert jitter.supply_shift(0.5, 0.03, frequency, 1e-12) == pytest.approx(0.5 * 0.03 * 1e-12, rel=1e-6)
    half = 0.5 / frequency
    peak = 0.5 * 0.03 * 2 / (2 * math.pi * frequency)
    assert jitter.supply_shift(0.5, 0.03, frequency, half) == pytest.approx(peak)
    assert jitter.supply_shift(-0.5, 0.03, frequency, half) == pytest.approx(peak)


def test_jitter_terms_refuse_garbled_input():
    with pytest.raises(jitter.JitterError):
        jitter.period_jitter(-1e-23, 20e-6, 1.6e-9)
    with pytest.raises(jitter.JitterError):
        jitter.total_jitter(-1e-12, 1e-12, 1e-12)
    with pytest.raises(jitter.JitterError):
        jitter.gaussian_tail(1.0, 0.0)


# clock alignment and margins

def ideal_clock(mode, first=None, odd=0.0, front_end=0.0):
    ui = UI if mode == "half" else 2 * UI
    phases = (0, 1) if mode == "half" else (0,)
    first = ui / 2 if first is None else first
    return clocking.ClockPath(mode, {(p, k): first for p in ("one", "zero") for k in phases},
                              {(p, k): odd for p in ("one", "zero") for k in phases},
                              {"one": front_end, "zero": front_end})


def test_run_edges_follow_the_restart():
    clock = ideal_clock("half", first=450e-12, odd=5e-12)
    edges = clocking.run_edges(1e-9, 4, "one", 0, clock, 1.6e-9)
    assert edges == pytest.approx(1e-9 + 450e-12 + np.array([0, 805e-12, 1600e-12, 2405e-12]))
    full = ideal_clock("full", first=800e-12)
    assert clocking.run_edges(0.0, 3, "zero", 0, full, 1.6e-9) == pytest.approx([0.8e-9, 2.4e-9, 4.0e-9])


def test_clock_path_refuses_missing_keys():
    with pytest.raises(clocking.ClockingError):
        clocking.ClockPath("half", {("one", 0): 0.0}, {("one", 0): 0.0}, {"one": 0.0, "zero": 0.0})
    with pytest.raises(clocking.ClockingError):
        ideal_clock("quarter")


def seven_runs():
    return np.array([1, 0] * 3 + [1] * 7 + [0] * 7 + [1, 0], dtype=int)


def lossless_edges(bits, clock, ui=UI):
    t, wave = pulse.pulse_response(ui, response=lossless)
    return eye.data_edges(t, wave, bits, ui, clock)


def test_centred_clock_leaves_half_a_ui_each_side():
    clock = ideal_clock("half")
    bits = seven_runs()
    edges = lossless_edges(bits, clock)
    zero = {"one": 0.0, "zero": 0.0}
    setup, hold = eye.worst_margins(edges, bits, UI, clock, {"one": 1.6e-9, "zero": 1.6e-9}, zero, zero)
    assert setup == pytest.approx(0.5, abs=0.002)
    assert hold == pytest.approx(0.5, abs=0.002)


def test_late_clock_moves_margin_from_hold_to_setup():
    clock = ideal_clock("half", first=UI / 2 + 80e-12)
    bits = seven_runs()
    edges = lossless_edges(bits, clock)
    zero = {"one": 0.0, "zero": 0.0}
    setup, hold = eye.worst_margins(edges, bits, UI, clock, {"one": 1.6e-9, "zero": 1.6e-9}, zero, zero)
    assert setup == pytest.approx(0.6, abs=0.002)
    assert hold == pytest.approx(0.4, abs=0.002)


def test_setup_and_hold_taken_in_both_orders():
    clock = ideal_clock("half")
    bits = seven_runs()
    edges = lossless_edges(bits, clock)
    periods = {"one": 1.6e-9, "zero": 1.6e-9}
    early = {"one": 80e-12, "zero": 80e-12}
    late = {"one": 40e-12, "zero": 40e-12}
    first = eye.worst_margins(edges, bits, UI, clock, periods, early, late)
    second = eye.worst_margins(edges, bits, UI, clock, periods, late, early)
    assert first == pytest.approx((0.4, 0.45), abs=0.002)
    assert second == pytest.approx((0.45, 0.4), abs=0.002)


def test_fast_oscillator_eats_the_setup_side():
    clock = ideal_clock("half")
    bits = seven_runs()
    edges = lossless_edges(bits, clock)
    zero = {"one": 0.0, "zero": 0.0}
    fast = 1.6e-9 / 1.01
    setup, hold = eye.worst_margins(edges, bits, UI, clock, {"one": fast, "zero": fast}, zero, zero)
    shift = 6 * 0.8e-9 * 0.01 / 1.01 / UI
    assert setup == pytest.approx(0.5 - shift, abs=0.002)
    assert hold == pytest.approx(0.5 + shift, abs=0.002)


def test_estimate_of_a_clean_channel_is_half_a_ui_less_the_tails():
    clock = ideal_clock("full")
    ui = 2 * UI
    bits = seven_runs()
    edges = lossless_edges(bits, clock, ui)
    zero = {"one": 0.0, "zero": 0.0}
    sigma_period = 2e-12
    result = eye.estimate([(edges, bits)], ui, clock, 1.6e-9, zero, zero, sigma_period, 0.0,
                          0.03, 78.125e6, 0.0, 1e-12, eye.isi_jitter(edges))
    sigma = jitter.accumulated(sigma_period, ui / 2 + 6 * 1.6e-9, 1.6e-9)
    assert result.sigma_s == pytest.approx(sigma)
    assert result.margin_ui == pytest.approx(0.5 - 7.034 * sigma / ui, abs=0.002)
    assert result.jitter_ui == pytest.approx(14.069 * sigma / ui, abs=0.002)


def test_estimate_spreads_by_the_trim_limit():
    clock = ideal_clock("full")
    ui = 2 * UI
    bits = seven_runs()
    edges = lossless_edges(bits, clock, ui)
    zero = {"one": 0.0, "zero": 0.0}
    result = eye.estimate([(edges, bits)], ui, clock, 1.6e-9, zero, zero, 1e-15, 0.0,
                          0.03, 78.125e6, 0.005, 1e-12, 0.0)
    elapsed = ui / 2 + 6 * 1.6e-9
    spread = 2 * 6 * 1.6e-9 * 0.005
    assert result.deterministic_s == pytest.approx(spread, rel=0.05)
    assert result.drift_s == pytest.approx(elapsed * 0.005 / 1.005)


def test_bathtub_is_lowest_at_the_centre():
    places = [("one", 400e-12), ("zero", 400e-12)]
    zero = {"one": 0.0, "zero": 0.0}
    offsets = np.array([-300e-12, 0.0, 300e-12])
    ratio = eye.bathtub(places, places, UI, zero, zero, 50e-12, offsets)
    assert ratio[1] < ratio[0] and ratio[1] < ratio[2]
    assert ratio[0] == pytest.approx(ratio[2])


def test_bathtub_meets_the_estimate_at_zero_offset():
    clock = ideal_clock("full")
    ui = 2 * UI
    bits = seven_runs()
    edges = lossless_edges(bits, clock, ui)
    zero = {"one": 0.0, "zero": 0.0}
    result = eye.estimate([(edges, bits)], ui, clock, 1.6e-9, zero, zero, 2e-12, 0.0,
                          0.03, 78.125e6, 0.0, 1e-12, 0.0)
    # move the clock to where the setup side has exactly the estimate's tail left
    offset = -result.setup_ui * ui
    ratio = eye.bathtub(result.early, result.late, ui, zero, zero, result.sigma_s, [offset])
    assert ratio[0] == pytest.approx(1e-12, rel=0.01)


def test_front_end_delays_move_the_pins_not_the_channel_offsets():
    clock = ideal_clock("half")
    skewed = clocking.ClockPath("half", clock.first_s, clock.odd_s, {"one": 130e-12, "zero": 100e-12})
    bits = seven_runs()
    plain = lossless_edges(bits, clock)
    delayed = lossless_edges(bits, skewed)
    shift = delayed.times - plain.times
    assert shift[plain.signs > 0] == pytest.approx(130e-12, abs=1e-15)
    assert shift[plain.signs < 0] == pytest.approx(100e-12, abs=1e-15)
    assert np.max(np.abs(delayed.channel_offsets)) < 1e-12
    assert eye.isi_jitter(delayed) < 1e-12
