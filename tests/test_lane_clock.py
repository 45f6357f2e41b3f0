"""Lane clock stop and clock phase tests"""

import numpy as np
import pytest

from benches import lane
from model.measure import MeasureError
from spice import ngspice
from waveforms import toggles

VDD = 1.8
MID = VDD / 2
UI = 800e-12
CODES = {"coarse": 31, "trim_r": 20, "trim_a": 20, "trim_b": 20}

MODEL = """module lane_data_model #(
  parameter int  SLOTS = 16384,
  parameter real SLOT_NS = 0.8,
  parameter real STOP_DELAY_NS = {value},
  parameter real CLOCK_TO_Q_NS = 0.15
) (
  input logic freeze
);
endmodule
"""



# stop delay of the logic's lane model

def write_model(tmp_path, text):
    path = tmp_path / "lane_data_model.sv"
    path.write_text(text)
    return path


def test_stop_delay_of_the_logic_model_is_read():
    print("stop delay: the logic bench's own lane model gives a delay of 0 to 10 ns")
    delay = lane.logic_stop_delay()
    assert 0 <= delay < 10e-9


@pytest.mark.parametrize("value, expected", [("2.25", 2.25e-9), ("1.5", 1.5e-9), ("3", 3e-9), ("0.0", 0.0)])
def test_stop_delay_known_answer(tmp_path, value, expected):
    print(f"stop delay: STOP_DELAY_NS = {value} reads as {expected} s")
    path = write_model(tmp_path, MODEL.format(value=value))
    assert lane.logic_stop_delay(path) == pytest.approx(expected, rel=1e-12)


def test_stop_delay_last_parameter_and_comments(tmp_path):
    print("stop delay: the last parameter before ')' and a commented-out declaration")
    text = ("// parameter real STOP_DELAY_NS = 9.0,\n/* parameter real STOP_DELAY_NS = 8.0, */\n"
            "module m #(parameter real STOP_DELAY_NS = 0.75\n) ();\nendmodule\n")
    assert lane.logic_stop_delay(write_model(tmp_path, text)) == pytest.approx(0.75e-9, rel=1e-12)


@pytest.mark.parametrize("text", [
    MODEL.format(value="abc"),
    MODEL.format(value="1.5ns"),
    MODEL.format(value="1.5 ns"),
    MODEL.format(value=""),
    MODEL.format(value="-1.0"),
    MODEL.format(value="-0.1"),
    MODEL.format(value="nan"),
    MODEL.replace("STOP_DELAY_NS", "STOP_NS"),
    MODEL.format(value="1.5").replace("  parameter real SLOT_NS", "  parameter real STOP_DELAY_NS = 2.0,\n"
                                      "  parameter real SLOT_NS"),
])
def test_stop_delay_garbled_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        lane.logic_stop_delay(write_model(tmp_path, text))


def test_stop_delay_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        lane.logic_stop_delay(tmp_path / "nokit" / "lane_data_model.sv")


def test_bench_fails_on_a_missing_model_before_any_deck(tmp_path, monkeypatch):
    print("stop delay: the lane bench stops before its decks when the logic model cannot be read")
    monkeypatch.setattr(lane, "LOGIC_LANE_MODEL", tmp_path / "lane_data_model.sv")

    def no_run(*args, **kwargs):
        raise AssertionError("a deck ran")

    monkeypatch.setattr(ngspice, "run", no_run)
    with pytest.raises(MeasureError):
        lane.run("half", CODES)


def test_deck_saves_freeze():
    deck, = lane.decks("half")
    assert "freeze" in lane.SAVED and lane.PROBES["freeze"] == "v(freeze)"
    assert "r_freeze freeze_source freeze" in lane.deck_body(deck, CODES, VDD)


# last word of a burst

def half_words(stream):
    stream = list(stream) + [0] * (-len(stream) % 8)
    rows = np.array(stream).reshape(-1, 8)
    words = np.zeros_like(rows)
    words[:, [0, 4, 1, 5, 2, 6, 3, 7]] = rows
    return words


def full_words(stream):
    stream = list(stream) + [0] * (-len(stream) % 4)
    rows = np.array(stream).reshape(-1, 4)
    return np.concatenate([rows, np.zeros_like(rows)], axis=1)


@pytest.mark.parametrize("mode, lead, per_word, builder", [
    ("half", 5, 8, half_words), ("half", 12, 8, half_words), ("full", 3, 4, full_words)])
def test_last_word_known_answer(mode, lead, per_word, builder):
    print(f"last word: {mode} rate, the burst {lead} bits into the stream, two words before the window")
    burst = lane.decks(mode)[0].bursts[0]
    stream = [0] * lead + list(burst.bits) + [0] * 9
    words = builder(stream)
    match = lane.compare_burst(lane.MODES[mode], words, burst)
    word_times = 1e-9 * np.arange(words.shape[0] + 2)
    inside = np.concatenate([[False, False], np.ones(words.shape[0], dtype=bool)])
    found = lane.last_word_time(lane.MODES[mode], word_times, inside, match["offset"], burst)
    expected = 2 + (lead + burst.bits.size - 1) // per_word
    assert found == pytest.approx(expected * 1e-9)


def test_last_word_past_the_window_and_never():
    print("last word: a word past the burst's window is found, a word never taken in fails")
    burst = lane.decks("half")[0].bursts[0]
    mode = lane.MODES["half"]
    word_times = 1e-9 * np.arange(40)
    inside = np.zeros(40, dtype=bool)
    inside[3:10] = True
    position = burst.bits.size - 1
    assert lane.last_word_time(mode, word_times, inside, 0, burst) == pytest.approx((3 + position // 8) * 1e-9)
    with pytest.raises(MeasureError, match="never"):
        lane.last_word_time(mode, word_times[:20], inside[:20], 0, burst)
    with pytest.raises(MeasureError):
        lane.last_word_time(mode, word_times, inside, burst.bits.size, burst)


# sampling phase and ck to ckb phase error of a burst

def phase_table(late_bit=6, late_s=30e-12, ckb_lead_s=60e-12):
    """Half-rate clocks over 24 bits: ck 500 ps into even bits, ckb 440 ps into odd bits."""
    starts = 10e-9 + UI * np.arange(24)
    ck = starts[0::2] + 500e-12
    ck[late_bit // 2] += late_s
    ckb = starts[1::2] + 500e-12 - ckb_lead_s
    time = np.arange(5e-9, 35e-9, 2e-12)
    table = {"time": time, "ck": toggles(time, np.sort(np.concatenate([ck, ck + 800e-12])), 0),
             "ckb": toggles(time, np.sort(np.concatenate([ckb - 800e-12, ckb])), 1)}
    return table, starts, ck, ckb


def test_clock_phases_known_answer():
    print("clock phases: ck spread 30 ps from one late edge, ckb 60 ps early, 75 ps beside the late edge")
    table, starts, ck, ckb = phase_table()
    clocks = {"ck": lane.measure.crossings(table["time"], table["ck"], MID, "rise"),
              "ckb": lane.measure.crossings(table["time"], table["ckb"], MID, "rise")}
    result = lane.clock_phases(table["time"], table, clocks, starts, UI, MID)
    low, high = result["phase_range_s"]["ck"]
    assert (low, high) == (pytest.approx(500e-12, abs=0.05e-12), pytest.approx(530e-12, abs=0.05e-12))
    low, high = result["phase_range_s"]["ckb"]
    assert (low, high) == (pytest.approx(440e-12, abs=0.05e-12), pytest.approx(440e-12, abs=0.05e-12))
    assert result["ckb_phase_error_s"] == pytest.approx(-75e-12, abs=0.05e-12)
    assert result["ckb_unpaired"] == 0


def test_clock_phases_late_ckb_is_positive():
    table, starts, _, _ = phase_table(late_s=0.0, ckb_lead_s=-45e-12)
    clocks = {"ck": lane.measure.crossings(table["time"], table["ck"], MID, "rise")}
    result = lane.clock_phases(table["time"], table, clocks, starts[0::2], 2 * UI, MID)
    assert result["ckb_phase_error_s"] == pytest.approx(45e-12, abs=0.05e-12)


def test_clock_phases_refuse_a_clock_that_samples_nothing():
    table, starts, _, _ = phase_table()
    clocks = {"ck": lane.measure.crossings(table["time"], table["ck"], MID, "rise"), "ckb": [1e-9]}
    with pytest.raises(MeasureError, match="ckb samples no bit"):
        lane.clock_phases(table["time"], table, clocks, starts[0::2], 2 * UI, MID)


# clock stop in a deck's gap

def gap_table(deck, freeze_shift_s=0.0, data_shift_s=0.0, stop_after_s=1.9e-9):
    """ck, d and freeze of a deck at their planned times, ck stopping stop_after_s after freeze rises."""
    first, second = deck.bursts
    front = 0.9e-9
    (_, fall), (rise, second_fall) = deck.idle_s
    freeze_rise = rise + lane.FREEZE_DELAY_S + freeze_shift_s
    freeze_edges = [fall + lane.FREEZE_DELAY_S, freeze_rise, second_fall + lane.FREEZE_DELAY_S]
    start = first.bit_times_s[0] + deck.channel_delay_s + front
    end = lane.burst_end(deck, first) + front - deck.ui_s
    restart = second.bit_times_s[0] + deck.channel_delay_s + front + data_shift_s
    stop = freeze_rise + stop_after_s
    ticks = stop - 0.8e-9 * np.arange(int((stop - start) / 0.8e-9))[::-1]
    again = restart + 0.3e-9 + 0.8e-9 * np.arange(5)
    time = np.arange(0.0, restart + 5e-9, 5e-12)
    return {"time": time, "freeze": toggles(time, freeze_edges, 1),
            "d": toggles(time, [start, end, restart], 0),
            "ck": toggles(time, np.concatenate([ticks, again]), 0)}, freeze_rise


def test_gap_clock_stop_known_answer():
    print("gap clock stop: ck stops 1.9 ns after freeze, 4.9 ns after the last word's wck fall")
    deck, = lane.decks("half")
    table, freeze_rise = gap_table(deck)
    gap = lane.gap_clock_stop(deck, table, deck.bursts[0], {"last_word_s": freeze_rise - 3e-9}, VDD)
    assert gap["after"] == deck.bursts[0].name
    assert gap["freeze_s"] == pytest.approx(freeze_rise, abs=0.1e-12)
    assert gap["clock_stop_s"] == pytest.approx(1.9e-9, abs=0.1e-12)
    assert gap["last_word_margin_s"] == pytest.approx(4.9e-9, abs=0.1e-12)

    # a clock that stops before freeze gives a negative time
    early, _ = gap_table(deck, stop_after_s=-0.7e-9)
    gap = lane.gap_clock_stop(deck, early, deck.bursts[0], {"last_word_s": freeze_rise - 3e-9}, VDD)
    assert gap["clock_stop_s"] == pytest.approx(-0.7e-9, abs=0.1e-12)


def test_gap_clock_stop_full_rate():
    deck, = lane.decks("full")
    table, freeze_rise = gap_table(deck, stop_after_s=0.95e-9)
    gap = lane.gap_clock_stop(deck, table, deck.bursts[0], {"last_word_s": freeze_rise + 2e-9}, VDD)
    assert gap["clock_stop_s"] == pytest.approx(0.95e-9, abs=0.1e-12)
    assert gap["last_word_margin_s"] == pytest.approx(-1.05e-9, abs=0.1e-12)


def test_gap_clock_stop_refuses_a_foreign_edge():
    print("gap clock stop: freeze off its plan, or a data edge that is not the next burst's, fails")
    deck, = lane.decks("half")
    table, _ = gap_table(deck, freeze_shift_s=2e-9)
    with pytest.raises(MeasureError, match="freeze rises"):
        lane.gap_clock_stop(deck, table, deck.bursts[0], {"last_word_s": 0.0}, VDD)
    table, _ = gap_table(deck, data_shift_s=-8e-9)
    with pytest.raises(MeasureError, match="first data edge"):
        lane.gap_clock_stop(deck, table, deck.bursts[0], {"last_word_s": 0.0}, VDD)


# summary of the clock figures

def burst(name, ck=(480e-12, 520e-12), ckb=(440e-12, 470e-12), error=-20e-12, setup=0.4, hold=0.4):
    run = {"bit": 10, "polarity": "one", "edge": "ck", "clock_s": 1e-9, "window_end_s": 1e-9,
           "setup_ui": setup, "hold_ui": hold}
    ranges = {"ck": ck} if ckb is None else {"ck": ck, "ckb": ckb}
    return {"name": name, "errors": 0, "bits": 100, "prbs_bits": 90, "bits_to_lock": 0,
            "extra_edges": 0, "setup_ui": setup, "hold_ui": hold, "setup_run": run, "hold_run": run,
            "runs": [run], "handover_before_s": 300e-12, "handover_after_s": 300e-12,
            "restart_s": 2e-9, "energy_j_per_bit": 30e-12, "deck_energy_j_per_bit": 28e-12,
            "replica_energy_j_per_bit": 2e-12, "phase_range_s": ranges, "ckb_phase_error_s": error,
            "ckb_unpaired": 0, "last_word_s": 200e-9, "last_word_after_end_s": 8e-9}


def deck(name, bursts, stops):
    gaps = [{"after": f"{name}.{index + 1}", "freeze_s": 100e-9, "stop_s": 100e-9 + stop,
             "data_s": 130e-9, "clock_stop_s": stop, "last_word_margin_s": margin}
            for index, (stop, margin) in enumerate(stops)]
    return {"name": name, "bursts": bursts, "gaps": gaps, "cpu_s": 800.0, "wall_s": 820.0}


REPLICA = {"power_w": 5e-3, "cpu_s": 40.0}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_earliest_stop_and_the_smallest_last_word_margin(order):
    print("clock stop rows: the earlier stop and the smaller last-word margin, in both orders")
    decks = [deck("idle28", [burst("idle28.1"), burst("idle28.2")], [(1.9e-9, 6.0e-9)]),
             deck("idle34", [burst("idle34.1"), burst("idle34.2")], [(1.2e-9, 7.5e-9)])][::order]
    summary = lane.summarise("half", decks, {}, REPLICA, 1.5e-9)
    assert summary["clock_stop_after_freeze_ns"] == pytest.approx(1.2)
    assert summary["logic_model_clock_stop_ns"] == pytest.approx(1.5)
    assert summary["clock_stop_margin_ns"] == pytest.approx(-0.3)
    assert summary["last_word_margin_ns"] == pytest.approx(6.0)
    printed = dict(lane.figures(summary))
    assert printed["clock_stop_margin_ns"] == pytest.approx(-0.3)
    assert printed["idle34_1_clock_stop_ns"] == pytest.approx(1.2)
    assert printed["idle28_1_last_word_margin_ns"] == pytest.approx(6.0)
    assert printed["idle28_last_word_ns"] == pytest.approx(8.0)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_phase_spread_and_error_are_the_worst_bursts(order):
    print("R34 figures: widest spread on each clock, largest phase error with its sign, in both orders")
    bursts = [burst("idle28.1", ck=(480e-12, 520e-12), ckb=(440e-12, 470e-12), error=-50e-12),
              burst("idle28.2", ck=(500e-12, 520e-12), ckb=(420e-12, 480e-12), error=35e-12)][::order]
    summary = lane.summarise("half", [deck("idle28", bursts, [(1.9e-9, 6e-9)])], {}, REPLICA, 1.5e-9)
    assert summary["sampling_phase_spread_ps"]["ck"] == pytest.approx(40.0)
    assert summary["sampling_phase_spread_ps"]["ckb"] == pytest.approx(60.0)
    assert summary["ck_ckb_phase_error_ps"] == pytest.approx(-50.0)
    printed = dict(lane.figures(summary))
    assert printed["sampling_phase_spread_ck_ps"] == pytest.approx(40.0)
    assert printed["sampling_phase_spread_ckb_ps"] == pytest.approx(60.0)
    assert printed["ck_ckb_phase_error_ps"] == pytest.approx(-50.0)
    assert printed["idle28_2_phase_spread_ckb_ps"] == pytest.approx(60.0)

    positive = [burst("idle28.1", error=-20e-12), burst("idle28.2", error=35e-12)][::order]
    summary = lane.summarise("half", [deck("idle28", positive, [(1.9e-9, 6e-9)])], {}, REPLICA, 1.5e-9)
    assert summary["ck_ckb_phase_error_ps"] == pytest.approx(35.0)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_centring_is_half_the_worst_setup_less_the_worst_hold(order):
    print("centring: worst setup and worst hold from different bursts, in both orders, in ps of the mode's UI")
    bursts = [burst("idle28.1", setup=0.30, hold=0.45), burst("idle28.2", setup=0.50, hold=0.20)][::order]
    summary = lane.summarise("half", [deck("idle28", bursts, [(1.9e-9, 6e-9)])], {}, REPLICA, 1.5e-9)
    assert summary["centring_ps"] == pytest.approx((0.30 - 0.20) / 2 * 800.0)
    late = [burst("idle28.1", setup=0.45, hold=0.15), burst("idle28.2", setup=0.35, hold=0.25)][::order]
    summary = lane.summarise("half", [deck("idle28", late, [(1.9e-9, 6e-9)])], {}, REPLICA, 1.5e-9)
    assert summary["centring_ps"] == pytest.approx(80.0)
    assert dict(lane.figures(summary))["centring_ps"] == pytest.approx(80.0)
    early = [burst("idle34.1", setup=0.10, hold=0.50), burst("idle34.2", setup=0.40, hold=0.40)][::order]
    summary = lane.summarise("full", [deck("idle34", early, [(1.9e-9, 6e-9)])], {}, REPLICA, 1.5e-9)
    assert summary["centring_ps"] == pytest.approx(-0.3 / 2 * 1600.0)


def test_summary_full_rate_has_no_ckb_spread():
    bursts = [burst("idle34.1", ckb=None), burst("idle34.2", ckb=None)]
    printed = dict(lane.figures(lane.summarise("full", [deck("idle34", bursts, [(1.9e-9, 6e-9)])], {},
                                               REPLICA, 1.5e-9)))
    assert "sampling_phase_spread_ck_ps" in printed and "sampling_phase_spread_ckb_ps" not in printed


def test_summary_without_a_gap_fails():
    with pytest.raises(MeasureError, match="gap"):
        lane.summarise("half", [deck("idle28", [burst("idle28.1")], [])], {}, REPLICA, 1.5e-9)
