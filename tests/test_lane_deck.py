"""Lane deck text tests"""

import re

import pytest

from benches import lane

VDD = 1.8
CODES = {"coarse": 31, "trim_r": 20, "trim_a": 20, "trim_b": 20}

# Latency from the end of a burst's last bit at the pins to the wck fall that
# carries it, less the bits left to fill the word: the largest of the lane
# runs at tt and slow (half rate) and of the full-rate runs at tt, fast and,
# on the 32-bit decks, slow.
LATENCY_S = {"half": 6.83e-9, "full": 7.17e-9}
WORD_BITS = {"half": 8, "full": 4}


@pytest.mark.parametrize("mode", ["half", "full"])
def test_deck_runs_to_its_stop_at_the_step(mode):
    print(f"checking the {mode}-rate deck's transient line")
    for deck in lane.decks(mode, list(lane.PLANS[mode])):
        body = lane.deck_body(deck, CODES, VDD)
        assert body.count(".tran ") == 1
        assert f".tran 1e-11 {deck.stop_s:.4e} 0 1e-11" in body


@pytest.mark.parametrize("mode", ["half", "full"])
def test_run_out_covers_the_last_word(mode):
    print(f"checking that the {mode}-rate run-out outlasts the last word with time to spare")
    for deck in lane.decks(mode, list(lane.PLANS[mode])):
        end = deck.bursts[-1].bit_times_s[-1] + deck.ui_s + deck.channel_delay_s
        assert deck.stop_s - end == pytest.approx(lane.TAIL_S[mode], abs=1e-15)
        longest = (WORD_BITS[mode] - 1) * deck.ui_s + LATENCY_S[mode]
        assert deck.stop_s - end >= longest + 1.5e-9


def test_freeze_follows_every_idle_edge():
    print("checking freeze against idle in the half-rate deck")
    deck, = lane.decks("half")
    text = lane.freeze_source(deck, VDD)
    times = [float(value) * 1e-12 for value in re.findall(r"([0-9.]+)p", text.splitlines()[0])]
    (_, first_fall), (rise, second_fall) = deck.idle_s
    starts = times[1::2]
    expected = [first_fall, rise, second_fall]
    assert starts == pytest.approx([edge + lane.FREEZE_DELAY_S for edge in expected], abs=0.1e-12)


def test_codes_out_of_range_fail():
    print("checking that a code wider than its bus fails")
    with pytest.raises(ValueError, match="trim_a"):
        lane.code_levels(lane.MODES["half"], {**CODES, "trim_a": 128})
    print("checking that the top trim code sets all seven bits")
    levels = lane.code_levels(lane.MODES["half"], {**CODES, "trim_a": 127})
    assert [levels[f"trim_a{bit}"] for bit in range(7)] == [1] * 7 and "trim_a7" not in levels
    with pytest.raises(ValueError, match="codes missing"):
        lane.code_levels(lane.MODES["half"], {"coarse": 31})
