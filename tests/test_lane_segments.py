"""Lane deck segment tests"""

import numpy as np
import pytest

from benches import lane, ngspice

VDD = 1.8
CODES = {"coarse": 32, "trim_r": 21, "trim_a": 20, "trim_b": 20}


def signoff_deck(mode):
    return lane.decks(mode)[0]


# plan

@pytest.mark.parametrize("mode", ["half", "full"])
def test_segments_cover_the_deck_and_start_in_phase(mode):
    deck = signoff_deck(mode)
    segments = lane.plan_segments(deck, 2)
    assert segments[0].first_bit == 0 and segments[0].start_s == 0.0
    assert segments[-1].stop_s == deck.stop_s
    for earlier, later in zip(segments, segments[1:]):
        # a later segment warms up on a one, whole words from the deck's first bit, inside the first burst
        assert later.first_bit % lane.WORD_BITS == 0
        assert deck.line_bits[later.first_bit] == 1
        assert later.first_bit < deck.bursts[0].bits.size
        assert earlier.stop_s > later.start_s > later.check_s > later.shift_s
    # the split shortens the longest run
    assert max(segment.length_s for segment in segments) < 0.85 * deck.stop_s


def test_one_segment_is_the_whole_deck():
    deck = signoff_deck("full")
    segment, = lane.plan_segments(deck, 1)
    assert segment.length_s == deck.stop_s
    text = lane.deck_body(deck, CODES, VDD, segment=segment)
    assert text == lane.deck_body(deck, CODES, VDD)


def test_segment_sources_shift_by_whole_bits():
    deck = signoff_deck("half")
    later = lane.plan_segments(deck, 2)[1]
    assert later.shift_s == pytest.approx(later.first_bit * deck.ui_s, abs=1e-15)

    # the segment starts as the deck does, and the second burst's idle window moves with it
    idle = lane.segment_idle(deck, later)
    assert idle[0] == deck.idle_s[0]
    assert idle[1][0] == pytest.approx(deck.idle_s[1][0] - later.shift_s, abs=1e-15)
    body = lane.deck_body(deck, CODES, VDD, segment=later)
    assert f".tran 1e-11 {later.length_s:.4e}" in body


def test_segment_count_from_the_environment(monkeypatch):
    monkeypatch.delenv("LANE_SEGMENTS", raising=False)
    assert lane.segment_count("full") == lane.SEGMENTS["full"]
    monkeypatch.setenv("LANE_SEGMENTS", "2")
    assert lane.segment_count("half") == 2
    for text in ("0", "two", ""):
        monkeypatch.setenv("LANE_SEGMENTS", text)
        with pytest.raises(ValueError, match="LANE_SEGMENTS"):
            lane.segment_count("half")


def test_too_few_joins_fail():
    deck = signoff_deck("full")
    with pytest.raises(ValueError, match="join points"):
        lane.plan_segments(deck, 40)


# join

def square_table(shift_ps=0.0, start=0.0, stop=40e-9, flip_word=False):
    """Clock, data and word waves with smooth edges, a word clock every 6.4 ns."""
    time = np.arange(start, stop, 10e-12)
    delay = shift_ps * 1e-12

    def wave(period, offset=0.0):
        return VDD / 2 * (1 + np.tanh(4 * np.sin(2 * np.pi * (time - delay - offset) / period)))

    ck = wave(1.6e-9)
    ckb = VDD - ck
    data = wave(3.2e-9, 0.4e-9)
    wck = wave(6.4e-9)
    table = {"time": time, "ck": ck, "ckb": ckb, "dd": data, "d": data, "wck": wck}
    for index in range(8):
        table[f"q{index}"] = np.full(time.size, VDD if index % 2 else 0.0)
    if flip_word:
        table["q0"] = np.where(time > 25e-9, VDD, 0.0)
    for name in lane.SAVED:
        table.setdefault(name, np.zeros(time.size))
    return table


def test_join_error_known_answer():
    segment = lane.Segment(1, 8, 0.0, 30.3e-9, 40e-9, 20.3e-9)
    assert lane.join_error(square_table(), square_table(0.3), segment, VDD) == pytest.approx(0.3e-12, abs=0.02e-12)
    assert lane.join_error(square_table(0.3), square_table(), segment, VDD) == pytest.approx(0.3e-12, abs=0.02e-12)


def test_join_mismatch_fails():
    segment = lane.Segment(1, 8, 0.0, 30.3e-9, 40e-9, 20.3e-9)
    with pytest.raises(ngspice.SimulationError, match="edges differ"):
        lane.join_error(square_table(), square_table(2.0), segment, VDD)
    with pytest.raises(ngspice.SimulationError, match="words differ"):
        lane.join_error(square_table(), square_table(flip_word=True), segment, VDD)
    with pytest.raises(ngspice.SimulationError, match="edges (before its join|differ)"):
        lane.join_error(square_table(), square_table(800.0), segment, VDD)


def test_join_tables_takes_each_segment_from_its_start():
    segments = [lane.Segment(0, 0, 0.0, 0.0, 32e-9, 0.0), lane.Segment(1, 8, 6.4e-9, 30e-9, 60e-9, 20e-9)]
    earlier = square_table(stop=32e-9)
    later = square_table(start=6.4e-9, stop=60e-9)
    later["q3"] = later["q3"] + 0.5
    joined = lane.join_tables(segments, [earlier, later])
    assert np.all(np.diff(joined["time"]) > 0)
    assert joined["time"][0] == 0.0 and joined["time"][-1] > 59.9e-9
    assert np.all(joined["q3"][joined["time"] < 30e-9] == earlier["q3"][earlier["time"] < 30e-9])
    assert np.all(joined["q3"][joined["time"] >= 30e-9] == VDD + 0.5)


def test_joined_table_reads_back(tmp_path):
    table = square_table(stop=5e-9)
    lane.write_table(tmp_path / "lane.txt", table)
    back = ngspice.read_table(tmp_path / "lane.txt", lane.SAVED)
    assert np.allclose(back["ck"], table["ck"]) and np.allclose(back["time"], table["time"], rtol=1e-8)
