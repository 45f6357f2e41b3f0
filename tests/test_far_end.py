"""Far-end source tests"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import far_end
from model import measure

BUILD = Path(__file__).resolve().parents[1] / "build" / "channel" / "far_end"
RATE = 1.25e9
UI = 1 / RATE
LOAD_SWING = 0.4


def parse(text):
    """Times and levels of a PWL text as written by far_end."""
    body = text.strip()
    assert body.startswith("pwl(") and body.endswith(")")
    tokens = body[4:-1].replace("+", " ").split()
    times = np.array([float(token[:-1]) * 1e-12 for token in tokens[0::2]])
    levels = np.array([float(token) for token in tokens[1::2]])
    assert np.all(np.diff(times) >= 0), "PWL times go backwards"
    return times, levels


def load_voltage(pwl, t):
    """Differential voltage and common mode at a 100 ohm load behind 50 ohm a side."""
    positive = np.interp(t, *parse(pwl.positive))
    negative = np.interp(t, *parse(pwl.negative))
    return (positive - negative) * 100 / (100 + 2 * far_end.SOURCE_RESISTANCE), (positive + negative) / 2


def check_levels(pwl, bits):
    """Every bit centre, the idle before and the end after must sit at its level."""
    centres = np.array([time + UI / 2 for time, _ in bits])
    expected = np.where([bit for _, bit in bits], LOAD_SWING / 2, -LOAD_SWING / 2)
    differential, common = load_voltage(pwl, centres)
    assert np.allclose(differential, expected, atol=1e-6), "bit levels at the load are wrong"
    assert np.allclose(common, 1.3, atol=1e-6), "common mode is not 1.3 V"

    # idle before the burst and after it is logic 0
    idle, _ = load_voltage(pwl, np.array([0.0, bits[0][0] - UI, bits[-1][0] + 3 * UI]))
    assert np.allclose(idle, -LOAD_SWING / 2, atol=1e-6), "idle is not logic 0"


def crossing(t, wave, level, rising):
    above = wave > level if rising else wave < level
    index = int(np.argmax(above))
    return t[index - 1] + (t[index] - t[index - 1]) * (level - wave[index - 1]) / (wave[index] - wave[index - 1])


def test_preamble():
    assert far_end.preamble() == [1, 0] * 8


def test_burst_sequence():
    print("checking the burst layout")
    burst = far_end.burst(RATE, idle=10e-9, start=2e-9)
    bits = [bit for _, bit in burst.bits]
    assert burst.prbs_start == 16
    assert bits[:16] == far_end.preamble()
    assert bits[16:] == measure.prbs7(127 + 8, seed_first=True).tolist()
    times = np.array([time for time, _ in burst.bits])
    assert times[0] == pytest.approx(12e-9)
    assert np.allclose(np.diff(times), UI)


def test_levels_and_polarity():
    print("checking levels at every bit centre")
    burst = far_end.burst(RATE, idle=10e-9, start=2e-9)
    check_levels(burst.pwl, burst.bits)


def test_level_check_catches_faults():
    print("checking that a doubled swing and swapped sides fail")
    burst = far_end.burst(RATE, idle=10e-9, start=2e-9)
    doubled, _ = far_end.pwl(RATE, [bit for _, bit in burst.bits], 10e-9, 2e-9, swing=0.8)
    swapped = far_end.Pwl(burst.pwl.negative, burst.pwl.positive)
    for faulty in (doubled, swapped):
        with pytest.raises(AssertionError):
            check_levels(faulty, burst.bits)


def test_edge_timing():
    print("checking 50 % crossings and 20-80 % edges")
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    pwl, timed = far_end.pwl(RATE, bits, idle=3e-9, start=1e-9)
    t = np.linspace(0, 12e-9, 1200001)
    differential, _ = load_voltage(pwl, t)
    edges = [(time, bit) for (time, bit), previous in zip(timed, [0] + bits) if bit != previous]
    assert len(edges) == 5
    for time, bit in edges:
        window = (t > time - UI / 2) & (t < time + UI / 2)
        tw, wave = t[window], differential[window]
        low, high = -LOAD_SWING / 2, LOAD_SWING / 2
        middle = crossing(tw, wave, 0.0, bool(bit))
        assert middle == pytest.approx(time, abs=0.5e-12)
        first = crossing(tw, wave, low + 0.2 * LOAD_SWING if bit else high - 0.2 * LOAD_SWING, bool(bit))
        last = crossing(tw, wave, low + 0.8 * LOAD_SWING if bit else high - 0.8 * LOAD_SWING, bool(bit))
        assert last - first == pytest.approx(80e-12, abs=0.5e-12)


@pytest.mark.parametrize("rate, bits, idle, start", [
    (-1.25e9, [1, 0], 1e-9, 0.0),
    (0.0, [1, 0], 1e-9, 0.0),
    (float("nan"), [1, 0], 1e-9, 0.0),
    (RATE, [], 1e-9, 0.0),
    (RATE, [1, 2, 0], 1e-9, 0.0),
    (RATE, "1010", 1e-9, 0.0),
    (RATE, None, 1e-9, 0.0),
    (RATE, [1, 0], -1e-9, 0.0),
    (RATE, [1, 0], 0.0, 0.0),
    (100e9, [1, 0], 1e-9, 0.0),
])
def test_garbled_input_raises(rate, bits, idle, start):
    with pytest.raises(ValueError):
        far_end.pwl(rate, bits, idle, start)


def test_ngspice_reads_the_pwl():
    print("running the source into 100 ohm in ngspice")
    burst = far_end.burst(RATE, idle=5e-9, start=1e-9, margin=0)
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / ".spiceinit").write_text("set num_threads=1\n")
    stop = burst.bits[-1][0] + 4 * UI
    deck = f"""* Far-end source into 100 ohm
vp src_p 0 {burst.pwl.positive}
vn src_n 0 {burst.pwl.negative}
rsp src_p pad_p 50
rsn src_n pad_n 50
rload pad_p pad_n 100
.control
tran 10p {stop:g} 0 10p
linearize
wrdata load.txt v(pad_p) v(pad_n)
.endc
.end
"""
    (BUILD / "load.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "load.sp"], cwd=BUILD, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(BUILD / "load.txt")
    t, positive, negative = data[:, 0], data[:, 1], data[:, 3]
    centres = np.array([time + UI / 2 for time, _ in burst.bits])
    expected = np.where([bit for _, bit in burst.bits], 0.2, -0.2)
    assert np.allclose(np.interp(centres, t, positive - negative), expected, atol=1e-4)
    assert np.allclose(np.interp(centres, t, (positive + negative) / 2), 1.3, atol=1e-4)


# lane deck plans

from benches import lane  # noqa: E402


def runs_of_seven(bits):
    """(polarity, parity of the last bit) of every bounded run of exactly seven."""
    changes = np.nonzero(np.diff(bits))[0] + 1
    found = set()
    for start, end in zip(changes[:-1], changes[1:]):
        if end - start == 7:
            found.add(("one" if bits[start] else "zero", (end - 1) % 2))
    return found


def all_decks(mode):
    return lane.decks(mode, list(lane.PLANS[mode]))


def test_prbs_starts_with_its_seed():
    print("PRBS7 of the lane: the seed's seven ones, then x^7 + x^6 + 1, period 127")
    bits = lane.prbs_bits(140)
    assert list(bits[:14]) == [1] * 7 + [0] * 6 + [1]
    assert np.array_equal(bits[7:], measure.prbs7(133, seed_first=False))
    assert np.array_equal(bits[127:134], np.ones(7))
    assert np.array_equal(bits, measure.prbs7(140, seed_first=True))


@pytest.mark.parametrize("mode", ["half", "full"])
def test_deck_bursts_and_gaps(mode):
    print(f"checking the {mode}-rate decks: preambles, PRBS7 and the 48-bit gap")
    for deck in all_decks(mode):
        ui = deck.ui_s
        assert len(deck.bursts) == 2
        first, second = deck.bursts
        for burst in deck.bursts:
            assert burst.preamble in (16, 17)
            assert list(burst.bits[:burst.preamble]) == [1 - index % 2 for index in range(burst.preamble)]
            prbs = lane.prbs_bits(burst.prbs_bits)
            assert np.array_equal(burst.bits[burst.preamble:], 1 - prbs if burst.inverted else prbs)
            assert np.allclose(np.diff(burst.bit_times_s), ui)
            assert np.array_equal(deck.line_bits[burst.first_index:burst.first_index + burst.bits.size],
                                  burst.bits)
        assert (first.inverted, second.inverted) == (False, True)

        # half rate: 127 in every burst; full rate: 127 in the first and over the deck
        assert first.prbs_bits >= 127
        if mode == "half":
            assert second.prbs_bits >= 127
        else:
            assert first.prbs_bits + second.prbs_bits >= 127

        # the gap is 48 bits of logic 0 from the end of the last bit
        gap = second.bit_times_s[0] - (first.bit_times_s[-1] + ui)
        assert gap == pytest.approx(48 * ui)
        assert not deck.line_bits[first.first_index + first.bits.size:second.first_index].any()


@pytest.mark.parametrize("mode, names, expected", [
    ("half", None, {28}), ("full", None, {34}), ("half", ["idle28", "idle34"], {28, 34}),
    ("full", ["idle34", "idle28"], {28, 34})])
def test_idle_window(mode, names, expected):
    print(f"checking idle against the {mode}-rate bursts at the pins")
    rises = set()
    for deck in lane.decks(mode, names):
        ui, delay = deck.ui_s, deck.channel_delay_s
        first, second = deck.bursts
        (start, fall), (rise, second_fall) = deck.idle_s
        assert start == 0
        assert first.bit_times_s[0] + delay - fall == pytest.approx(4 * ui)
        assert second.bit_times_s[0] + delay - second_fall == pytest.approx(4 * ui)
        after = (rise - (first.bit_times_s[-1] + ui + delay)) / ui
        assert 28 - 1e-9 <= after <= 34 + 1e-9
        # idle stays high for at least 10 bits of the gap
        assert (second_fall - rise) / ui >= 10 - 1e-9
        rises.add(round(after))
        assert deck.stop_s > second.bit_times_s[-1] + delay + 12e-9
    assert rises == expected


@pytest.mark.parametrize("rise", [14, 27, 35])
def test_idle_outside_the_window_fails(rise):
    plan = lane.PLANS["half"]["idle28"][1]
    with pytest.raises(ValueError, match="window"):
        lane.make_deck(lane.MODES["half"], f"idle{rise}", rise, plan)


def test_signoff_half_rate_deck_covers_both_edges():
    print("checking that the one half-rate deck puts runs of seven ones and zeros on both bit parities")
    (deck,) = lane.decks("half")
    found = set()
    for burst in deck.bursts:
        found |= runs_of_seven(burst.bits)
    assert found == {("one", 0), ("one", 1), ("zero", 0), ("zero", 1)}

    # each burst covers both parities of its own polarity
    pattern, inverse = deck.bursts
    assert runs_of_seven(pattern.bits) == {("one", 0), ("one", 1)}
    assert runs_of_seven(inverse.bits) == {("zero", 0), ("zero", 1)}


def test_full_rate_decks_hold_both_runs():
    for deck in all_decks("full"):
        pattern, inverse = deck.bursts
        assert {polarity for polarity, _ in runs_of_seven(pattern.bits)} == {"one"}
        assert {polarity for polarity, _ in runs_of_seven(inverse.bits)} == {"zero"}


@pytest.mark.parametrize("names", [["idle15"], [], ["idle28", "nope"], ["gap14"]])
def test_unknown_deck_fails(names):
    with pytest.raises(ValueError):
        lane.decks("half", names)


def test_unknown_mode_fails():
    with pytest.raises(ValueError):
        lane.decks("quarter")


def freeze_points(text):
    body = text.split("pwl(")[1].split(")")[0].split()
    return (np.array([float(token[:-1]) * 1e-12 for token in body[0::2]]),
            np.array([float(token) for token in body[1::2]]))


def test_freeze_follows_idle():
    print("checking freeze: 1 ns after idle, real edges, behind a resistance")
    deck = lane.decks("half")[0]
    text = lane.freeze_source(deck, 1.8)
    assert "r_freeze freeze_source freeze 1000" in text
    times, levels = freeze_points(text.splitlines()[0])
    assert np.all(np.diff(times) > 0)
    (_, fall), (rise, second_fall) = deck.idle_s
    for edge, before, after in ((fall, 1.8, 0.0), (rise, 0.0, 1.8), (second_fall, 1.8, 0.0)):
        start = edge + 1e-9
        assert np.interp(start - 1e-12, times, levels) == pytest.approx(before)
        assert np.interp(start + 200e-12, times, levels) == pytest.approx(after)
        # 20 to 80 % in 100 ps
        ramp = [np.interp(start + fraction * 100e-12 / 0.6, times, levels) for fraction in (0.2, 0.8)]
        assert abs(ramp[1] - ramp[0]) == pytest.approx(0.6 * 1.8, rel=1e-3)


def words_from(stream):
    """Demultiplexer words for a half-rate stream, even phase first."""
    stream = list(stream) + [0] * (-len(stream) % 8)
    rows = np.array(stream).reshape(-1, 8)
    words = np.zeros_like(rows)
    words[:, [0, 4, 1, 5, 2, 6, 3, 7]] = rows
    return words


def test_compare_burst_counts_missing_bits():
    print("checking the burst comparison: clean, one flipped bit, a lost tail")
    burst = lane.decks("half")[0].bursts[0]
    mode = lane.MODES["half"]
    stream = [0] * 5 + list(burst.bits) + [0] * 11
    clean = lane.compare_burst(mode, words_from(stream), burst)
    assert (clean["errors"], clean["bits"], clean["prbs_bits"]) == (0, burst.bits.size, burst.prbs_bits)

    flipped = list(stream)
    flipped[5 + 100] ^= 1
    assert lane.compare_burst(mode, words_from(flipped), burst)["errors"] == 1

    # the last two words never leave the demultiplexers, so the burst's tail is lost
    words = words_from(stream)
    missing = 5 + burst.bits.size - 8 * (len(words) - 2)
    assert missing > 0
    lost = lane.compare_burst(mode, words[:-2], burst)
    assert lost["missing"] == missing and lost["errors"] >= missing
    assert lost["prbs_bits"] == burst.prbs_bits - missing


@pytest.mark.parametrize("codes", [
    {"coarse": 128, "trim_r": 21, "trim_a": 21, "trim_b": 21},
    {"coarse": 29, "trim_r": -1, "trim_a": 21, "trim_b": 21},
    {"coarse": 29, "trim_r": 21, "trim_a": 21.0, "trim_b": 21},
    {"coarse": 29, "trim_r": 21, "trim_a": 21},
])
def test_bad_codes_fail(codes):
    with pytest.raises(ValueError):
        lane.code_levels(lane.MODES["half"], codes)


def even_words_from(stream):
    """Demultiplexer words for a full-rate stream, on the even phase alone."""
    stream = list(stream) + [0] * (-len(stream) % 4)
    rows = np.array(stream).reshape(-1, 4)
    return np.concatenate([rows, np.zeros_like(rows)], axis=1)


def test_compare_short_full_rate_burst():
    print("checking the full-rate comparison of a burst shorter than 127 PRBS7 bits")
    burst = lane.decks("full")[0].bursts[1]
    assert burst.prbs_bits < 127
    mode = lane.MODES["full"]
    stream = [0] * 3 + list(burst.bits) + [0] * 9
    clean = lane.compare_burst(mode, even_words_from(stream), burst)
    assert (clean["errors"], clean["bits"], clean["prbs_bits"]) == (0, burst.bits.size, burst.prbs_bits)
    flipped = list(stream)
    flipped[3 + burst.preamble + 2] ^= 1
    assert lane.compare_burst(mode, even_words_from(flipped), burst)["errors"] == 1


@pytest.mark.parametrize("counts", [(135, 136), (136, 135)])
def test_prbs_count_by_mode(counts):
    bursts = [{"prbs_bits": count} for count in counts]
    assert lane.prbs_count("half", bursts) == 135
    assert lane.prbs_count("full", bursts) == 271
