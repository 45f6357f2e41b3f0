"""Far-end burst source"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# Put the root first even when PYTHONPATH holds it, because benches/model.py
# would otherwise hide the model package.
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

# Levels are open-circuit values behind 50 ohm a side, so a 100 ohm
# differential load sees half the open-circuit swing.
SWING_PPD = 0.4
COMMON_MODE = 1.3
EDGE_20_80 = 80e-12
SOURCE_RESISTANCE = 50.0

PRBS7_PERIOD = 127
PREAMBLE_LENGTH = 16

# points a continuation line
POINTS_PER_LINE = 8


@dataclass(frozen=True)
class Pwl:
    """PWL values for the positive and negative source."""
    positive: str
    negative: str


@dataclass(frozen=True)
class Burst:
    pwl: Pwl
    bits: list          # (nominal start time, bit)
    prbs_start: int     # index of the first PRBS7 bit in bits


def preamble(length=PREAMBLE_LENGTH):
    """Alternating 1010 preamble, starting with 1."""
    return [1 - index % 2 for index in range(length)]


def _check_bits(bits):
    if isinstance(bits, (str, bytes)) or not hasattr(bits, "__iter__"):
        raise ValueError(f"bits must be a list of 0 and 1, not {bits!r}")
    bits = list(bits)
    if not bits:
        raise ValueError("bit list is empty")
    for bit in bits:
        if bit not in (0, 1) or isinstance(bit, float):
            raise ValueError(f"bits must be 0 or 1, not {bit!r}")
    return [int(bit) for bit in bits]


def _check_time(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    if value < 0 or (positive and value == 0):
        raise ValueError(f"{name} must be {'> 0' if positive else '>= 0'}, not {value}")
    return float(value)


def _text(points):
    lines = []
    for index in range(0, len(points), POINTS_PER_LINE):
        chunk = points[index:index + POINTS_PER_LINE]
        lines.append(" ".join(f"{time * 1e12:.3f}p {level:.6g}" for time, level in chunk))
    return "pwl(\n+ " + "\n+ ".join(lines) + " )"


def pwl(bit_rate, bits, idle, start=0.0, swing=SWING_PPD, common_mode=COMMON_MODE,
        edge=EDGE_20_80):
    """PWL text for the two sources and the nominal start time of each bit.

    The line holds logic 0 until start + idle, where the first bit begins, and
    goes back to logic 0 after the last bit. Every 50 % crossing lies on its
    nominal bit boundary. swing is the differential peak-to-peak voltage into
    a 100 ohm load.
    """
    bit_rate = _check_time("bit rate", bit_rate, positive=True)
    bits = _check_bits(bits)
    idle = _check_time("idle time", idle)
    start = _check_time("start time", start)
    swing = _check_time("swing", swing, positive=True)
    edge = _check_time("edge time", edge, positive=True)
    ui = 1 / bit_rate
    ramp = edge / 0.6
    first = start + idle
    if ramp > ui:
        raise ValueError(f"edge of {edge * 1e12:.0f} ps does not fit in a {ui * 1e12:.0f} ps bit")
    if first <= ramp / 2:
        raise ValueError("start plus idle time must leave room for half an edge")

    # place bit boundaries, idle 0 before and after
    half = swing / 2
    times = [first + index * ui for index in range(len(bits))]
    levels = [0] + bits + [0]
    boundaries = times + [first + len(bits) * ui]

    # write two points an edge, levels held in between
    sign = [(0.0, -1.0)]
    for index, boundary in enumerate(boundaries):
        old, new = levels[index], levels[index + 1]
        if old != new:
            sign.append((boundary - ramp / 2, 2 * old - 1.0))
            sign.append((boundary + ramp / 2, 2 * new - 1.0))
    positive = [(time, common_mode + half * value) for time, value in sign]
    negative = [(time, common_mode - half * value) for time, value in sign]
    return Pwl(_text(positive), _text(negative)), list(zip(times, bits))


def burst(bit_rate, idle, start=0.0, periods=1, margin=8, **options):
    """Idle, 16-bit preamble and PRBS7 (whole periods plus margin bits) as one burst."""
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise ValueError(f"PRBS7 periods must be a whole number >= 1, not {periods!r}")
    if isinstance(margin, bool) or not isinstance(margin, int) or margin < 0:
        raise ValueError(f"margin must be a whole number >= 0, not {margin!r}")
    header = preamble()
    sequence = header + measure.prbs7(periods * PRBS7_PERIOD + margin, seed_first=True).tolist()
    text, bits = pwl(bit_rate, sequence, idle, start, **options)
    return Burst(text, bits, len(header))
