"""Far-end source tests"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import far_end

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


def test_prbs7_period_and_balance():
    print("checking PRBS7 period and weight")
    sequence = far_end.prbs7(3 * 127)
    assert sequence[:127] == sequence[127:254] == sequence[254:]
    assert sum(sequence[:127]) == 64
    for shift in range(1, 127):
        assert sequence[:127] != sequence[shift:shift + 127]
    for index in range(7, len(sequence)):
        assert sequence[index] == sequence[index - 6] ^ sequence[index - 7]
    assert sequence[:7] == list(far_end.PRBS7_SEED)


def test_preamble():
    assert far_end.preamble() == [1, 0] * 8


def test_burst_sequence():
    print("checking the burst layout")
    burst = far_end.burst(RATE, idle=10e-9, start=2e-9)
    bits = [bit for _, bit in burst.bits]
    assert burst.prbs_start == 16
    assert bits[:16] == far_end.preamble()
    assert bits[16:] == far_end.prbs7(127 + 8)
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
