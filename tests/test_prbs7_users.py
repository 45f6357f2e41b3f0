"""PRBS7 sequences of every bench that sends one"""

import hashlib

import numpy as np
import pytest

from benches import demux_capture, far_end, lane
from benches import model as model_bench

# First bits of each sequence as the benches send them, and a digest of the
# whole sequence, so that a change of seed, seed position, length or
# polarity anywhere in it shows.
SEED_AFTER = "000000100000110000101000111100100010110011101010"
SEED_FIRST = "111111100000010000011000010100011110010001011001"
PREAMBLE = "1010101010101010"


def text(bits, count=48):
    return "".join(str(int(bit)) for bit in list(bits)[:count])


def digest(bits):
    return hashlib.sha256(np.asarray(bits, dtype=np.int8).tobytes()).hexdigest()[:16]


def test_demux_capture_pattern():
    print("PRBS7 users: demux capture sends 96 bits after seed 0x7F")
    sent = demux_capture.pattern()
    assert demux_capture.BITS == 96
    assert text(sent) == SEED_AFTER
    assert digest(sent) == "932e57cbe623690d"


def test_far_end_burst():
    print("PRBS7 users: far-end burst is the preamble, then the seed's ones and the sequence")
    burst = far_end.burst(1.25e9, idle=10e-9)
    bits = [bit for _, bit in burst.bits]
    assert all(type(bit) is int for bit in bits)
    assert len(bits) == 151
    assert text(bits, 64) == PREAMBLE + SEED_FIRST
    assert digest(bits) == "b7e2eb1700d12547"
    longer = [bit for _, bit in far_end.burst(1.25e9, idle=10e-9, periods=2, margin=0).bits]
    assert len(longer) == 16 + 254
    assert digest(longer) == "75b137cb03c86b8b"


def test_lane_prbs_bits():
    print("PRBS7 users: lane bursts start with the seed's seven ones")
    bits = lane.prbs_bits(48)
    assert bits.dtype == np.int8
    assert text(bits) == SEED_FIRST
    with pytest.raises(ValueError):
        lane.prbs_bits(7)


@pytest.mark.parametrize("mode, line, first, second", [
    ("half", "f4a9fdff37af7314", "b7e2eb1700d12547", "aadd98bf9b62fd5b"),
    ("full", "48faa09c15a8f1c0", "0f9fa671a50c381a", "ae17ba1040ce0fa8"),
])
def test_lane_decks(mode, line, first, second):
    print(f"PRBS7 users: {mode}-rate lane decks, line and both bursts")
    for deck in lane.decks(mode, list(lane.PLANS[mode])):
        assert deck.line_bits.size == {"half": 351, "full": 216}[mode]
        assert digest(deck.line_bits) == line
        assert [digest(burst.bits) for burst in deck.bursts] == [first, second]
        assert text(deck.bursts[0].bits, 64) == PREAMBLE + SEED_FIRST
        inverse = "".join("1" if bit == "0" else "0" for bit in SEED_FIRST)
        second_bits = text(deck.bursts[1].bits, 65)
        assert second_bits == (PREAMBLE + "1" + inverse)[:len(second_bits)]
        assert len(second_bits) == {"half": 65, "full": 25}[mode]


def test_model_patterns():
    print("PRBS7 users: the model bench's pattern and its inverse, after seed 0x7F")
    bits, inverse = model_bench.prbs_patterns()
    assert bits.size == inverse.size == 254
    assert text(bits) == SEED_AFTER
    assert np.array_equal(inverse, 1 - bits)
    assert (digest(bits), digest(inverse)) == ("ae351b9eeb6aa37e", "6712e8d35afa66ef")
