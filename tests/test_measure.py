"""Tests of the lane measurements"""

import numpy as np
import pytest

from model.measure import (MeasureError, bits_to_lock, clock_stop, compare_bits, crossings, edge_gaps,
                           energy_per_bit, frequency, frequency_error_pct, half_period_error, lane_bits,
                           path_delay, prbs7, run_margins, sampling_phases, signed_crossings,
                           sample_bits)
from waveforms import toggles

VDD = 1.8
MID = VDD / 2
UI = 800e-12
TARGET = 625e6


def trapezoid_clock(frequency_hz, edge_s, duty, stop_s, step_s, seed=1, delay_s=0.1e-9):
    """Clock with linear edges, sampled at jittered time steps."""
    period = 1.0 / frequency_hz
    corners_t, corners_v = [0.0], [0.0]
    start = delay_s
    while start < stop_s + period:
        high = start + duty * period
        corners_t += [start, start + edge_s, high, high + edge_s]
        corners_v += [0.0, VDD, VDD, 0.0]
        start += period
    rng = np.random.default_rng(seed)
    time = np.cumsum(step_s * rng.uniform(0.5, 1.5, int(stop_s / step_s * 1.2)))
    time = time[time < stop_s]
    return time, np.interp(time, corners_t, corners_v)


def bit_waveform(time, bits, start_s, ui, edge_s):
    """NRZ data with linear edges centred on the bit boundaries."""
    corners_t, corners_v = [], []
    level = bits[0] * VDD
    corners_t.append(start_s - ui)
    corners_v.append(level)
    for index in range(1, len(bits)):
        boundary = start_s + index * ui
        corners_t += [boundary - edge_s / 2, boundary + edge_s / 2]
        corners_v += [level, bits[index] * VDD]
        level = bits[index] * VDD
    return np.interp(time, corners_t, corners_v)


# crossings

def test_crossings_known_times():
    print("crossings: triangle wave, rise, fall and both")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.8, 0.0, 1.8, 0.0])
    assert np.allclose(crossings(time, value, 0.45, "rise"), [0.25, 2.25])
    assert np.allclose(crossings(time, value, 0.45, "fall"), [1.75, 3.75])
    assert np.allclose(crossings(time, value, 0.45, "both"), [0.25, 1.75, 2.25, 3.75])


def test_crossings_sample_on_level():
    print("crossings: a sample exactly at the level gives one crossing")
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, MID, VDD])
    assert np.allclose(crossings(time, value, MID, "both"), [1.0])


def test_crossings_none_found():
    print("crossings: no crossing raises unless required=0")
    time = np.linspace(0, 1, 5)
    value = np.full(5, 0.1)
    with pytest.raises(MeasureError):
        crossings(time, value, MID, "rise")
    assert crossings(time, value, MID, "rise", required=0).size == 0


@pytest.mark.parametrize("time, value, level, edge", [
    (None, [0.0, 1.8], MID, "rise"),
    ([], [], MID, "rise"),
    ([0.0], [0.0], MID, "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.8], MID, "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.8, 0.0], MID, "rise"),
    ([0.0, 1.0, 1.0], [0.0, 1.8, 0.0], MID, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.8], MID, "rise"),
    ([0.0, 1.0], ["a", "b"], MID, "rise"),
    ([[0.0, 1.0]], [[0.0, 1.8]], MID, "rise"),
    ([0.0, 1.0], [0.0, 1.8], float("nan"), "rise"),
    ([0.0, 1.0], [0.0, 1.8], MID, "up"),
])
def test_crossings_garbled(time, value, level, edge):
    print(f"crossings: garbled input raises ({edge}, {level})")
    with pytest.raises(MeasureError):
        crossings(time, value, level, edge)


# frequency

def test_frequency_sine_two_percent_fast():
    print("frequency: sine 2 % fast reads +2.0 %")
    actual = 1.02 * TARGET
    time = np.arange(0, 200e-9, 5e-12)
    value = MID + MID * np.sin(2 * np.pi * actual * time + 0.3)
    assert frequency(time, value, MID) == pytest.approx(actual, rel=1e-6)
    assert frequency_error_pct(time, value, MID, TARGET) == pytest.approx(2.0, abs=0.002)


def test_frequency_square_fast_and_slow():
    print("frequency: square wave with 50 ps edges, 2 % fast and 2 % slow")
    time, value = trapezoid_clock(1.02 * TARGET, 50e-12, 0.47, 200e-9, 5e-12)
    assert frequency_error_pct(time, value, MID, TARGET) == pytest.approx(2.0, abs=0.002)
    time, value = trapezoid_clock(0.98 * TARGET, 50e-12, 0.53, 200e-9, 5e-12, seed=2)
    assert frequency_error_pct(time, value, MID, TARGET) == pytest.approx(-2.0, abs=0.002)


def test_frequency_skips_start_up():
    print("frequency: a slow first period is skipped when asked")
    time, value = trapezoid_clock(TARGET, 50e-12, 0.5, 100e-9, 5e-12, delay_s=1e-9)
    start_up = (time > 0.1e-9) & (time < 0.4e-9)
    value = np.where(start_up, VDD, value)
    assert abs(frequency_error_pct(time, value, MID, TARGET)) > 0.1
    assert frequency_error_pct(time, value, MID, TARGET, skip=1) == pytest.approx(0.0, abs=0.002)


def test_frequency_too_few_edges():
    print("frequency: one rising edge, or edges skipped away, raise")
    time = np.linspace(0, 2e-9, 401)
    value = np.where(time > 1e-9, VDD, 0.0)
    with pytest.raises(MeasureError):
        frequency(time, value, MID)
    time, value = trapezoid_clock(TARGET, 50e-12, 0.5, 10e-9, 5e-12)
    with pytest.raises(MeasureError):
        frequency(time, value, MID, skip=6, min_periods=2)
    for target in (0.0, -TARGET, float("nan"), None):
        with pytest.raises(MeasureError):
            frequency_error_pct(time, value, MID, target)


# prbs7

@pytest.mark.parametrize("seed_first", [False, True])
def test_prbs7_period_and_weight(seed_first):
    print(f"prbs7: period 127 with 64 ones, seed first {seed_first}")
    bits = prbs7(3 * 127, seed_first=seed_first)
    assert bits.dtype == np.int8
    assert bits[:127].sum() == 64
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], bits[period:period + 127])


@pytest.mark.parametrize("seed_first", [False, True])
def test_prbs7_recurrence(seed_first):
    print(f"prbs7: every bit is b[n-6] xor b[n-7], seed first {seed_first}")
    bits = prbs7(300, seed_first=seed_first)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_prbs7_first_bits_of_both_conventions():
    print("prbs7: seed 0x7F gives 0000001000001100 after the seed and its seven ones first")
    assert "".join(map(str, prbs7(16, seed_first=False))) == "0000001000001100"
    assert "".join(map(str, prbs7(16, seed_first=True))) == "1111111000000100"
    assert np.array_equal(prbs7(16, seed_first=False, seed=0x7F), prbs7(16, seed_first=False))
    assert "".join(map(str, prbs7(3, seed_first=True))) == "111"


@pytest.mark.parametrize("seed", [0x7F, 0x15, 0x01, 0x40])
def test_prbs7_seed_first_is_the_seed_then_the_sequence_after_it(seed):
    print(f"prbs7: seed {seed:#04x} first, oldest bit first, then the bits after it")
    first = prbs7(140, seed_first=True, seed=seed)
    assert "".join(map(str, first[:7])) == format(seed, "07b")
    assert np.array_equal(first[7:], prbs7(133, seed_first=False, seed=seed))


def test_prbs7_seeds_are_shifts():
    print("prbs7: another seed gives a shift of the same sequence")
    bits = prbs7(300, seed_first=False)
    other = prbs7(127, seed_first=False, seed=0x15)
    assert not np.array_equal(other, bits[:127])
    assert any(np.array_equal(other, bits[shift:shift + 127]) for shift in range(127))


@pytest.mark.parametrize("count, seed", [(0, 1), (-1, 1), (10, 0), (10, 128), (10, 1.5), (2.0, 1), (True, 1),
                                         (10, True)])
@pytest.mark.parametrize("seed_first", [False, True])
def test_prbs7_bad_arguments(count, seed, seed_first):
    print(f"prbs7: bad count {count} or seed {seed} raises")
    with pytest.raises(MeasureError):
        prbs7(count, seed_first=seed_first, seed=seed)


def test_prbs7_seed_convention_must_be_given():
    print("prbs7: a call without seed_first raises")
    with pytest.raises(TypeError):
        prbs7(10)
    with pytest.raises(TypeError):
        prbs7(10, 0x7F)


@pytest.mark.parametrize("seed_first", [None, 1, "yes"])
def test_prbs7_seed_convention_must_be_a_flag(seed_first):
    print(f"prbs7: seed_first {seed_first!r} raises")
    with pytest.raises(MeasureError):
        prbs7(10, seed_first=seed_first)


# sample_bits

def test_sample_bits_rise_and_fall():
    print("sample_bits: two data lines on rising and falling clock edges")
    time = np.arange(0, 20e-9, 2e-12)
    first = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1]
    second = [1 - bit for bit in first]

    # put clock edges at bit centres, rising on even bits
    data = [bit_waveform(time, bits, 1e-9, UI, 60e-12) for bits in (first, second)]
    clock = bit_waveform(time, [0, 1] * 6, 1e-9 + UI / 2, UI, 60e-12)
    rise = sample_bits(time, clock, data, MID, "rise")
    fall = sample_bits(time, clock, data, MID, "fall")
    both = sample_bits(time, clock, data, MID, "both")

    assert rise.shape == (6, 2)
    assert np.array_equal(rise[:, 0], first[1:12:2])
    assert np.array_equal(fall[:, 0], first[2:12:2])
    assert np.array_equal(both[:, 0], first[1:12])
    assert np.array_equal(both[:, 1], second[1:12])


def test_sample_bits_garbled():
    print("sample_bits: undecided, short, missing or single data raise")
    time = np.linspace(0, 4e-9, 2001)
    clock = np.where((time > 1e-9) & (time < 3e-9), VDD, 0.0)
    data = np.where(time > 2e-9, VDD, 0.0)
    with pytest.raises(MeasureError):
        sample_bits(time, clock, [np.full(time.size, MID)], MID, "rise")
    with pytest.raises(MeasureError):
        sample_bits(time, clock, [np.full(time.size, MID + 0.05)], MID, "rise", band=0.1)
    with pytest.raises(MeasureError):
        sample_bits(time, clock, [data[:-1]], MID, "rise")
    with pytest.raises(MeasureError):
        sample_bits(time, clock, [], MID, "rise")
    with pytest.raises(MeasureError):
        sample_bits(time, clock, None, MID, "rise")
    with pytest.raises(MeasureError):
        sample_bits(time, clock, data, MID, "rise")
    with pytest.raises(MeasureError):
        sample_bits(time, np.zeros(time.size), [data], MID, "rise")


# lane_bits

def words_from_stream(stream, odd_first):
    """Demultiplexer words (q0..q7) that carry stream in time order."""
    pairs = np.asarray(stream).reshape(-1, 4, 2)
    even, odd = (pairs[:, :, 1], pairs[:, :, 0]) if odd_first else (pairs[:, :, 0], pairs[:, :, 1])
    return np.hstack([even, odd])


def test_lane_bits_interleave():
    print("lane_bits: even-first and odd-first words give the stream back")
    stream = prbs7(64, seed_first=False)
    even_words = words_from_stream(stream, odd_first=False)
    odd_words = words_from_stream(stream, odd_first=True)

    assert np.array_equal(even_words[0], [stream[0], stream[2], stream[4], stream[6],
                                          stream[1], stream[3], stream[5], stream[7]])
    assert np.array_equal(lane_bits(even_words, "even_first"), stream)
    assert np.array_equal(lane_bits(odd_words, "odd_first"), stream)
    assert not np.array_equal(lane_bits(odd_words, "even_first"), stream)
    both = lane_bits(odd_words)
    assert set(both) == {"even_first", "odd_first"}
    assert np.array_equal(both["odd_first"], stream)


def test_lane_bits_full_rate():
    print("lane_bits: even_only takes q0..q3")
    words = np.zeros((2, 8), dtype=int)
    words[:, :4] = [[1, 0, 0, 1], [0, 1, 1, 1]]
    words[:, 4:] = 1
    assert np.array_equal(lane_bits(words, "even_only"), [1, 0, 0, 1, 0, 1, 1, 1])


@pytest.mark.parametrize("words, order", [
    (None, "even_first"),
    (np.zeros((0, 8)), "even_first"),
    (np.zeros((3, 7)), "even_first"),
    (np.zeros(8), "even_first"),
    (np.full((2, 8), 2), "even_first"),
    (np.full((2, 8), np.nan), "even_first"),
    (np.zeros((2, 8)), "odd"),
])
def test_lane_bits_garbled(words, order):
    print(f"lane_bits: garbled words or order {order} raise")
    with pytest.raises(MeasureError):
        lane_bits(words, order)


# compare_bits

def test_compare_bits_offsets():
    print("compare_bits: positive and negative offsets, errors counted")
    sent = prbs7(400, seed_first=False)
    match = compare_bits(sent[37:237], sent, 127)
    assert match == (0, 200, 37, None)

    # leave junk ahead of a random stream outside the overlap
    random_bits = np.random.default_rng(4).integers(0, 2, 400)
    received = np.concatenate([np.ones(10, dtype=int), random_bits[:150]])
    match = compare_bits(received, random_bits, 127)
    assert (match.errors, match.bits, match.offset) == (0, 150, -10)

    received = sent[5:305].copy()
    received[[20, 100, 250]] ^= 1
    match = compare_bits(received, sent, 127)
    assert (match.errors, match.bits, match.offset) == (3, 300, 5)

    # a later period of the pattern must not hide the errors
    received = sent[5:305].copy()
    received[[20, 130, 140, 150, 250]] ^= 1
    match = compare_bits(received, sent, 127)
    assert (match.errors, match.bits, match.offset) == (5, 300, 5)


def test_compare_bits_picks_interleaving():
    print("compare_bits: the right interleaving wins in both arrangements")
    sent = prbs7(600, seed_first=False)
    for odd_first, expected in ((True, "odd_first"), (False, "even_first")):
        words = words_from_stream(sent[40:40 + 8 * 40], odd_first)
        match = compare_bits(lane_bits(words), sent, 127)
        assert (match.errors, match.bits, match.offset, match.which) == (0, 320, 40, expected)


def test_compare_bits_inverted_fails():
    print("compare_bits: an inverted stream is a failure, not a match")
    sent = prbs7(400, seed_first=False)
    match = compare_bits(1 - sent[10:300], sent, 127)
    assert match.errors > 0.4 * match.bits


def test_compare_bits_refuses_short_overlap():
    print("compare_bits: overlap shorter than min_bits raises")
    sent = prbs7(200, seed_first=False)
    with pytest.raises(MeasureError):
        compare_bits(sent[:100], sent, 127)
    with pytest.raises(MeasureError):
        compare_bits(sent, sent[:100], 127)
    with pytest.raises(MeasureError):
        compare_bits({}, sent, 127)
    with pytest.raises(MeasureError):
        compare_bits([], sent, 1)
    with pytest.raises(MeasureError):
        compare_bits(sent + 1, sent, 127)
    with pytest.raises(MeasureError):
        compare_bits(sent, sent, 0)


# run_margins

def margin_case(bits, clock_shift=None, edge_shift=None, start=10e-9):
    """Crossings and clock edges for bits, with shifts (s) keyed by bit index."""
    bits = np.asarray(bits)
    bit_times = start + UI * np.arange(bits.size)
    boundaries = np.nonzero(np.diff(bits))[0] + 1
    data = np.array([bit_times[index] + (edge_shift or {}).get(index, 0.0)
                     for index in boundaries])
    clock = np.array([bit_times[index] + UI / 2 + (clock_shift or {}).get(index, 0.0)
                      for index in range(bits.size)])
    return data, clock, bits, bit_times


EQUAL = {"one": 0.0, "zero": 0.0}


def test_run_margins_known_answer():
    print("run_margins: one run of seven ones with a known answer")
    bits = [0, 1, 0] + [1] * 7 + [0, 1]
    data, clock, bits, bit_times = margin_case(bits)
    result = run_margins(data, clock, bits, bit_times, UI, {"one": 100e-12, "zero": 0.0},
                         {"one": -50e-12, "zero": 0.0})
    assert result.setup_ui == pytest.approx(300 / 800)
    assert result.hold_ui == pytest.approx(450 / 800)
    assert result.setup_run.bit == 9 and result.setup_run.polarity == "one"
    assert len(result.runs) == 1

    # move the run-ending edge 40 ps early at the D pin
    data, clock, bits, bit_times = margin_case(bits, edge_shift={10: -40e-12})
    result = run_margins(data, clock, bits, bit_times, UI, {"one": 100e-12, "zero": 0.0},
                         {"one": -50e-12, "zero": 0.0})
    assert result.setup_ui == pytest.approx(340 / 800)
    assert result.hold_ui == pytest.approx(410 / 800)


def test_run_margins_swaps_change_answer():
    print("run_margins: swapping setup and hold, or the clock offset, changes the answer")
    bits = [1, 0] + [1] * 7 + [0] * 7 + [1, 0]
    data, clock, bits, bit_times = margin_case(bits)
    setup = {"one": 150e-12, "zero": 100e-12}
    hold = {"one": 20e-12, "zero": -30e-12}
    result = run_margins(data, clock, bits, bit_times, UI, setup, hold)
    swapped = run_margins(data, clock, bits, bit_times, UI, hold, setup)
    assert result.setup_ui == pytest.approx(250 / 800)
    assert result.hold_ui == pytest.approx(380 / 800)
    assert swapped.setup_ui == pytest.approx(380 / 800)
    assert swapped.hold_ui == pytest.approx(250 / 800)
    assert result.setup_run.polarity == "one" and result.hold_run.polarity == "one"

    # move the clock late, then early, on both runs
    late = run_margins(*margin_case(bits, clock_shift={8: 60e-12, 15: 60e-12}), UI, EQUAL, EQUAL)
    early = run_margins(*margin_case(bits, clock_shift={8: -60e-12, 15: -60e-12}), UI, EQUAL,
                        EQUAL)
    assert (late.setup_ui, late.hold_ui) == pytest.approx((460 / 800, 340 / 800))
    assert (early.setup_ui, early.hold_ui) == pytest.approx((340 / 800, 460 / 800))


def test_run_margins_worst_in_both_orders():
    print("run_margins: the worst run is picked whichever comes first")
    ones_first = [0] + [1] * 7 + [0] * 7 + [1, 0]
    zeros_first = [1 - bit for bit in ones_first]
    for bits in (ones_first, zeros_first):
        ones_last = [index for index in range(1, len(bits) - 1)
                     if bits[index] == 1 and bits[index + 1] == 0 and bits[index - 6] == 1][0]
        zeros_last = [index for index in range(1, len(bits) - 1)
                      if bits[index] == 0 and bits[index + 1] == 1 and bits[index - 6] == 0][0]

        # give the ones run a late clock and the zeros run an early one
        shifts = {ones_last: 70e-12, zeros_last: -30e-12}
        result = run_margins(*margin_case(bits, clock_shift=shifts), UI, EQUAL, EQUAL)
        assert len(result.runs) == 2
        assert result.hold_ui == pytest.approx(330 / 800)
        assert result.hold_run.polarity == "one" and result.hold_run.bit == ones_last
        assert result.setup_ui == pytest.approx(370 / 800)
        assert result.setup_run.polarity == "zero" and result.setup_run.bit == zeros_last


def test_run_margins_counts_only_bounded_runs_of_seven():
    print("run_margins: runs of eight and an unbounded leading run are ignored")
    bits = [1] * 7 + [0] + [1] * 8 + [0] + [1] * 7 + [0, 1]
    result = run_margins(*margin_case(bits, clock_shift={15: -200e-12}), UI, EQUAL, EQUAL)
    assert [run.bit for run in result.runs] == [23]
    assert result.setup_ui == pytest.approx(0.5)


def test_run_margins_names_the_sampling_clock():
    print("run_margins: each run names the clock whose edge sampled it")
    bits = [1, 0] + [1] * 7 + [0] * 7 + [1, 0]
    data, clock, bits, bit_times = margin_case(bits, clock_shift={8: 60e-12, 15: -20e-12})
    even, odd = clock[0::2], clock[1::2]
    result = run_margins(data, {"ck": even, "ckb": odd}, bits, bit_times, UI, EQUAL, EQUAL)
    plain = run_margins(data, clock, bits, bit_times, UI, EQUAL, EQUAL)
    assert [(run.bit, run.polarity, run.edge) for run in result.runs] == [(8, "one", "ck"),
                                                                          (15, "zero", "ckb")]
    assert (result.setup_ui, result.hold_ui) == pytest.approx((plain.setup_ui, plain.hold_ui))
    assert result.hold_run.edge == "ck" and result.setup_run.edge == "ckb"
    assert all(run.edge is None for run in plain.runs)

    # swapping the names swaps the answer, not the margins
    swapped = run_margins(data, {"ck": odd, "ckb": even}, bits, bit_times, UI, EQUAL, EQUAL)
    assert [run.edge for run in swapped.runs] == ["ckb", "ck"]
    assert (swapped.setup_ui, swapped.hold_ui) == pytest.approx((result.setup_ui, result.hold_ui))


def test_run_margins_named_clocks_garbled():
    print("run_margins: empty, garbled or coincident named clocks raise")
    bits = [0] + [1] * 7 + [0, 1]
    data, clock, bits, bit_times = margin_case(bits)
    for clocks in ({}, {"ck": clock, "ckb": []}, {"ck": clock, "ckb": [np.nan]},
                   {"ck": clock, "ckb": clock[:1]}, {"ck": clock[::-1]}):
        with pytest.raises(MeasureError):
            run_margins(data, clocks, bits, bit_times, UI, EQUAL, EQUAL)


def test_run_margins_garbled():
    print("run_margins: missing runs, edges, keys and lengths raise")
    bits = [0] + [1] * 7 + [0, 1]
    data, clock, bits, bit_times = margin_case(bits)
    with pytest.raises(MeasureError):
        run_margins(data, clock, [0, 1] * 5, bit_times, UI, EQUAL, EQUAL)
    with pytest.raises(MeasureError):
        run_margins([], clock, bits, bit_times, UI, EQUAL, EQUAL)
    with pytest.raises(MeasureError):
        run_margins(data[:1], clock, bits, bit_times, UI, EQUAL, EQUAL)
    with pytest.raises(MeasureError):
        run_margins(data, clock[:2], bits, bit_times, UI, EQUAL, EQUAL)
    with pytest.raises(MeasureError):
        run_margins(data, clock, bits, bit_times[:-1], UI, EQUAL, EQUAL)
    with pytest.raises(MeasureError):
        run_margins(data, clock, bits, bit_times, UI, {"one": 0.0}, EQUAL)
    with pytest.raises(MeasureError):
        run_margins(data, clock, bits, bit_times, UI, EQUAL, {"one": 0.0, "zero": np.nan})
    with pytest.raises(MeasureError):
        run_margins(data, clock, bits, bit_times, -UI, EQUAL, EQUAL)
    with pytest.raises(MeasureError):
        run_margins(data[::-1], clock, bits, bit_times, UI, EQUAL, EQUAL)


# energy_per_bit

def test_energy_constant_current():
    print("energy_per_bit: 10 mA at 1.8 V over 100 bits at 1.25 Gb/s is 14.4 pJ/bit")
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(1e-12, 9e-12, 40000))
    current = np.full(time.size, 10e-3)
    bit_time = 1 / 1.25e9
    energy = energy_per_bit(time, current, 1.8, 13.3e-9, 13.3e-9 + 100 * bit_time, 100)
    assert energy == pytest.approx(14.4e-12, rel=1e-9)


def test_energy_ramp_window_edges():
    print("energy_per_bit: a ramp cut between samples integrates exactly")
    time = np.linspace(0, 200e-9, 1001)
    current = 20e-3 * time / 200e-9
    energy = energy_per_bit(time, current, 1.8, 50.1e-9, 130.1e-9, 100)
    assert energy == pytest.approx(1.8 * 9.01e-3 * 80e-9 / 100, rel=1e-9)


def test_energy_garbled():
    print("energy_per_bit: a source current, a bad window or bit count raise")
    time = np.linspace(0, 100e-9, 101)
    current = np.full(time.size, 10e-3)
    with pytest.raises(MeasureError):
        energy_per_bit(time, -current, 1.8, 10e-9, 90e-9, 100)
    with pytest.raises(MeasureError):
        energy_per_bit(time, current, 1.8, 90e-9, 10e-9, 100)
    with pytest.raises(MeasureError):
        energy_per_bit(time, current, 1.8, 10e-9, 110e-9, 100)
    with pytest.raises(MeasureError):
        energy_per_bit(time, current, 1.8, 10e-9, 90e-9, 0)
    with pytest.raises(MeasureError):
        energy_per_bit(time, current, 1.8, 10e-9, 90e-9, 100.0)
    with pytest.raises(MeasureError):
        energy_per_bit(time, current, -1.8, 10e-9, 90e-9, 100)
    with pytest.raises(MeasureError):
        energy_per_bit(time, current[:-1], 1.8, 10e-9, 90e-9, 100)
    with pytest.raises(MeasureError):
        energy_per_bit(time, np.where(time > 50e-9, np.nan, current), 1.8, 10e-9, 90e-9, 100)


# edge_gaps

def test_edge_gaps_known_answer():
    print("edge_gaps: hand-over windows around two switches")
    clk_a = [1.0e-9, 1.8e-9, 2.6e-9]
    clk_b = [2.8e-9, 3.5e-9, 4.3e-9, 5.1e-9]
    clk_a_after = [5.35e-9, 6.1e-9]
    result = edge_gaps([2.69e-9, 5.25e-9], clk_a + clk_a_after, clk_b)
    assert result.before_s == pytest.approx(0.09e-9)
    assert result.before_event == 0
    assert result.after_s == pytest.approx(0.1e-9)
    assert result.after_event == 1
    assert result.gaps[1] == pytest.approx([0.15e-9, 0.1e-9])

    # count an edge on the event itself as no window at all
    assert edge_gaps([1.8e-9], clk_a).gaps[0] == pytest.approx([0.0, 0.0])


def test_edge_gaps_worst_in_both_orders():
    print("edge_gaps: the smallest gap is picked whichever event comes first")
    edges = [0.0, 1.0, 2.0, 3.0, 4.0]
    early = edge_gaps([0.2, 2.6], edges)
    late = edge_gaps([0.6, 2.2], edges)
    assert (early.before_s, early.before_event) == (pytest.approx(0.2), 0)
    assert (early.after_s, early.after_event) == (pytest.approx(0.4), 1)
    assert (late.before_s, late.before_event) == (pytest.approx(0.2), 1)
    assert (late.after_s, late.after_event) == (pytest.approx(0.4), 0)


def test_edge_gaps_garbled():
    print("edge_gaps: events outside the edges, or missing lists, raise")
    with pytest.raises(MeasureError):
        edge_gaps([0.5], [1.0, 2.0])
    with pytest.raises(MeasureError):
        edge_gaps([2.5], [1.0, 2.0])
    with pytest.raises(MeasureError):
        edge_gaps([1.5])
    with pytest.raises(MeasureError):
        edge_gaps([], [1.0, 2.0])
    with pytest.raises(MeasureError):
        edge_gaps([1.5], [2.0, 1.0])


# path delay and bits to lock

def test_path_delay_longer_than_a_ui():
    print("path delay of 2.3 UI")
    edges = np.array([10e-9, 10.8e-9, 12.4e-9, 13.2e-9, 16.4e-9])
    delay = 2.3 * UI
    found = edges + delay + np.array([1e-12, -1e-12, 2e-12, 0.0, -2e-12])
    assert path_delay(found, edges) == pytest.approx(delay, abs=1.5e-12)


def test_path_delay_ignores_earlier_crossings():
    print("path delay with a crossing before the burst")
    edges = np.array([10e-9, 11.6e-9, 12.4e-9])
    found = np.concatenate([[2e-9], edges + 0.6e-9])
    assert path_delay(found, edges) == pytest.approx(0.6e-9, abs=1e-15)


def test_path_delay_rejects_bad_input():
    print("path delay with nothing after the first edge")
    with pytest.raises(MeasureError):
        path_delay(np.array([1e-9, 2e-9]), np.array([5e-9]))
    with pytest.raises(MeasureError):
        path_delay(np.array([]), np.array([5e-9]))
    with pytest.raises(MeasureError):
        path_delay(np.array([6e-9, np.nan]), np.array([5e-9]))


def test_bits_to_lock_counts_from_the_first_sent_bit():
    print("bits to lock after two wrong bits and a late start")
    sent = prbs7(160, seed_first=False)
    received = sent[3:].copy()
    received[4] ^= 1
    received[6] ^= 1
    match = compare_bits(received, sent, 127)
    assert match.offset == 3
    assert bits_to_lock(received, sent, match) == 10


def test_bits_to_lock_clean_stream():
    print("bits to lock with leading idle bits and no error")
    sent = prbs7(160, seed_first=False)
    received = np.concatenate([[0, 0, 0], sent])
    match = compare_bits(received, sent, 127)
    assert bits_to_lock(received, sent, match) == 0
    late = sent[5:]
    assert bits_to_lock(late, sent, compare_bits(late, sent, 127)) == 5


def test_bits_to_lock_rejects_bad_input():
    print("bits to lock with a missing stream")
    sent = prbs7(160, seed_first=False)
    match = compare_bits({"even_first": sent}, sent, 127)
    with pytest.raises(MeasureError):
        bits_to_lock({"odd_first": sent}, sent, match)
    with pytest.raises(MeasureError):
        bits_to_lock(np.array([0, 2, 1]), sent, match)


def test_signed_crossings_order_and_sign():
    print("signed crossings of a rise, a fall and a rise")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-10
    value = np.array([0.0, 1.8, 1.8, 0.0, 0.0, 1.8])
    times, signs = signed_crossings(time, value, MID)
    assert times == pytest.approx([0.5e-10, 2.5e-10, 4.5e-10])
    assert list(signs) == [1, -1, 1]
    inverted_times, inverted_signs = signed_crossings(time, VDD - value, MID)
    assert list(inverted_signs) == [-1, 1, -1]
    with pytest.raises(MeasureError):
        signed_crossings(time, np.zeros(6), MID)
    with pytest.raises(MeasureError):
        signed_crossings(time[::-1], value, MID)


# clock stop in a burst gap

GAP_TIME = np.arange(0.0, 60e-9, 5e-12)


def gap_waveforms(freeze_rise=30e-9, last_tick=31.9e-9, data_edge=50e-9):
    """Clock running from 2 ns to last_tick and again after data_edge, freeze falling at 1 ns and rising
    at freeze_rise, data ending its burst with a fall at 10 ns and starting the next at data_edge."""
    ticks = np.arange(2e-9, last_tick + 1e-15, 0.8e-9)
    restart = np.arange(data_edge + 0.4e-9, 58e-9, 0.8e-9)
    clock = toggles(GAP_TIME, np.concatenate([ticks, restart]), 0)
    freeze = toggles(GAP_TIME, [1e-9, freeze_rise], 1)
    data = toggles(GAP_TIME, [1.5e-9, 10e-9, data_edge, data_edge + 0.8e-9], 0)
    return clock, freeze, data, ticks


def test_clock_stop_known_answer():
    print("clock stop: freeze rises at 30 ns, the last tick before the next burst is at 31.9 ns")
    clock, freeze, data, ticks = gap_waveforms()
    stop = clock_stop(GAP_TIME, clock, freeze, data, MID, 12e-9)
    assert stop.freeze_s == pytest.approx(30e-9, abs=0.1e-12)
    assert stop.stop_s == pytest.approx(31.6e-9, abs=0.1e-12) and stop.stop_s == pytest.approx(ticks[-1])
    assert stop.data_s == pytest.approx(50e-9, abs=0.1e-12)
    assert stop.stop_s - stop.freeze_s == pytest.approx(1.6e-9, abs=0.1e-12)

    # a clock that runs twice as long after freeze gives twice the time
    longer = gap_waveforms(last_tick=33.3e-9)
    assert (clock_stop(GAP_TIME, longer[0], longer[1], longer[2], MID, 12e-9).stop_s - 30e-9
            == pytest.approx(3.2e-9, abs=0.1e-12))


def test_clock_stop_takes_freeze_rising_not_falling():
    print("clock stop: freeze's fall before the burst and the burst's own data edges do not count")
    clock, freeze, data, _ = gap_waveforms()
    with pytest.raises(MeasureError, match="freeze does not rise"):
        clock_stop(GAP_TIME, clock, VDD - freeze, data, MID, 12e-9)
    early = clock_stop(GAP_TIME, clock, freeze, data, MID, 5e-9)
    assert early.freeze_s == pytest.approx(30e-9, abs=0.1e-12)
    assert early.data_s == pytest.approx(50e-9, abs=0.1e-12)


def test_clock_stop_refuses_missing_edges():
    print("clock stop: no freeze rise, no data edge after it, no clock edge, garbled input")
    clock, freeze, data, _ = gap_waveforms()
    with pytest.raises(MeasureError, match="freeze"):
        clock_stop(GAP_TIME, clock, freeze, data, MID, 40e-9)
    with pytest.raises(MeasureError, match="data edge"):
        clock_stop(GAP_TIME, clock, freeze, np.where(GAP_TIME > 20e-9, 0.0, data), MID, 12e-9)
    with pytest.raises(MeasureError, match="clock edge"):
        clock_stop(GAP_TIME, np.zeros_like(GAP_TIME), freeze, data, MID, 12e-9)
    with pytest.raises(MeasureError):
        clock_stop(GAP_TIME, clock, freeze[:-1], data, MID, 12e-9)
    with pytest.raises(MeasureError):
        clock_stop(GAP_TIME, clock, freeze, np.where(GAP_TIME > 45e-9, np.nan, data), MID, 12e-9)
    with pytest.raises(MeasureError):
        clock_stop(GAP_TIME, clock, freeze, data, MID, None)


# sampling phase and ck to ckb phase error

def test_sampling_phases_known_answer():
    print("sampling phases: ck 500 ps into even bits, ckb 440 ps into odd bits, one bit 30 ps late")
    starts = 10e-9 + UI * np.arange(12)
    ck = starts[0::2] + 500e-12
    ckb = starts[1::2] + 440e-12
    ck[3] += 30e-12
    phases = sampling_phases({"ck": ck, "ckb": ckb}, starts, UI)
    assert phases["ck"] == pytest.approx([500e-12] * 3 + [530e-12] + [500e-12] * 2, abs=1e-16)
    assert phases["ckb"] == pytest.approx([440e-12] * 6, abs=1e-16)

    # names follow the edges, so swapped clocks swap the answers
    swapped = sampling_phases({"ck": ckb, "ckb": ck}, starts, UI)
    assert swapped["ck"] == pytest.approx(phases["ckb"]) and swapped["ckb"] == pytest.approx(phases["ck"])


def test_sampling_phases_early_and_late_edges():
    print("sampling phases: an edge 300 ps before the centre and one 300 ps after it")
    starts = 5e-9 + UI * np.arange(4)
    edges = starts + UI / 2 + np.array([-300e-12, 300e-12, 0.0, 0.0])
    phases = sampling_phases({"ck": edges}, starts, UI)
    assert phases["ck"] == pytest.approx([100e-12, 700e-12, 400e-12, 400e-12], abs=1e-16)


def test_sampling_phases_one_clock_samples_nothing():
    starts = 5e-9 + UI * np.arange(4)
    phases = sampling_phases({"ck": starts + 400e-12, "ckb": [1e-9, 2e-9]}, starts, UI)
    assert phases["ckb"].size == 0 and phases["ck"].size == 4


def test_sampling_phases_refuse_a_missing_edge():
    print("sampling phases: a bit without an edge within half a UI, and garbled input")
    starts = 5e-9 + UI * np.arange(6)
    edges = np.delete(starts + 400e-12, 3)
    with pytest.raises(MeasureError, match="bit 3"):
        sampling_phases({"ck": edges}, starts, UI)
    with pytest.raises(MeasureError):
        sampling_phases(starts + 400e-12, starts, UI)
    with pytest.raises(MeasureError):
        sampling_phases({}, starts, UI)
    with pytest.raises(MeasureError):
        sampling_phases({"ck": starts + 400e-12}, starts[::-1], UI)
    with pytest.raises(MeasureError):
        sampling_phases({"ck": starts + 400e-12}, starts, 0.0)


def test_half_period_error_known_answer_and_sign():
    print("ck to ckb: ckb 40 ps early, then 25 ps late, against the middle of each ck period")
    period = 1.6e-9
    rises = 3e-9 + period * np.arange(6)
    early = rises[:-1] + period / 2 - 40e-12
    errors, unpaired = half_period_error(rises, early)
    assert errors == pytest.approx([-40e-12] * 5, abs=1e-16) and unpaired == 0
    late = rises[:-1] + period / 2 + 25e-12
    assert half_period_error(rises, late)[0] == pytest.approx([25e-12] * 5, abs=1e-16)

    # an uneven period moves the middle
    stretched = rises.copy()
    stretched[3:] += 100e-12
    errors, _ = half_period_error(stretched, rises[:-1] + period / 2)
    assert errors == pytest.approx([0.0, 0.0, -50e-12, -100e-12, -100e-12], abs=1e-16)


def test_half_period_error_counts_unpaired_periods():
    print("ck to ckb: a period without a ckb edge and one with two are counted, not measured")
    period = 1.6e-9
    rises = 3e-9 + period * np.arange(6)
    others = list(rises[:-1] + period / 2)
    del others[1]
    others.append(rises[3] + period / 4)
    errors, unpaired = half_period_error(rises, sorted(others))
    assert unpaired == 2 and errors.size == 3
    with pytest.raises(MeasureError, match="exactly one"):
        half_period_error(rises, [rises[0] - 1e-9])
    with pytest.raises(MeasureError):
        half_period_error(rises[:1], others)
    with pytest.raises(MeasureError):
        half_period_error(rises, [])
    with pytest.raises(MeasureError):
        half_period_error(rises[::-1], others)
