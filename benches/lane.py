"""Transistor lane bench"""

import argparse
import concurrent.futures as futures
import functools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# Put the root first even when PYTHONPATH holds it, because benches/model.py
# would otherwise hide the model package.
sys.path.insert(0, str(ROOT))

from benches import far_end, sampler_setup_hold  # noqa: E402
from model import measure  # noqa: E402
from model.oscillator import COARSE_BITS, REPLICA_TRIM, TRIM_BITS  # noqa: E402
from spice import ngspice  # noqa: E402
from spice.deck import (COUNT_DIVIDER_GATES, SOLVER, bias_load, level_sources,  # noqa: E402
                        reference_sources)

CHANNEL_NETLIST = ROOT / "channel" / "channel_fit.spice"
LANE_NETLIST = ROOT / "lane" / "rx_lane.spice"
LOGIC_LANE_MODEL = ROOT / "tb" / "lane_data_model.sv"

OSC_HZ = 625e6

# burst gap and idle window of the MAC, in bits at the receiver's pins
GAP_BITS = 48
IDLE_RISE_BITS = (28, 34)
IDLE_LEAD_BITS = 4
MIN_PRBS_BITS = 127

# The logic drives freeze from idle through gates alone, about 1 ns later.
# The freeze found on the lane's pin must lie within FREEZE_FOUND_S of that.
FREEZE_DELAY_S = 1e-9
FREEZE_FOUND_S = 0.5e-9
FREEZE_EDGE_S = 100e-12
FREEZE_RESISTANCE = 1e3
FREEZE_WIRE = "60f"

# Static start before idle falls, and run-out after the last bit at the pins.
# The wck fall that takes in the word holding a burst's last bit comes the
# bits left to fill that word times the UI, plus a latency, after the end of
# the bit at the pins. On the 48-bit decks the latency was 6.48 and 6.83 ns
# at half rate (lane bench at tt and slow, runs build/sim/lane_tt and
# build/sim/lane_slow) and 6.85 and 6.66 ns at full rate (lane_full at tt and
# fast, build/sim/lane_full_tt and build/sim/lane_full_fast), and the decks'
# last words came at most 10.02 ns (half rate, 4 bits left) and 8.46 ns
# (full rate, 1 bit left) after their bits. The full-rate deck at slow was
# run on the 32-bit decks only, where its last word came 11.97 ns after the
# bit with 3 bits left. A ck edge more or less in the gap moves the second
# burst's word alignment, so each run-out holds the worst alignment (7 bits
# left at half rate, 3 at full rate) with 1.5 ns to spare. A shorter
# run-out loses the last word, which the comparison counts as errors.
START_S = 1e-9
TAIL_S = {"half": 14e-9, "full": 14e-9}
STEP_S = 10e-12

# The replica oscillator and count_divider carry no part of the clock or data
# path and cost about a fifth of each time point, so they leave the decks. A
# diode stands in for the replica's input on ic_rep, and the count_divider's
# own select gates stay on clk_a and clk_b with the selects that the lane ties
# (sel0 = sel1 = 0). Their energy comes from a run of their own.
LEFT_OUT = ("xrep", "xcount")
DIVIDE = 8

# The replica's power is averaged over whole fdiv periods from the first rising
# edge of fdiv after 2 ns. At tt the first three periods agreed within 0.001 %.
REPLICA_SETTLE_S = 2e-9
REPLICA_PERIODS = 2


@dataclass(frozen=True)
class Mode:
    name: str
    bit_rate: float
    half: int


MODES = {
    "half": Mode("half", 1.25e9, 1),
    "full": Mode("full", 625e6, 0),
}

# Deck plans: idle rise after the first burst (bits), and each burst's
# preamble length, polarity and PRBS7 length. The PRBS7 sequence starts with
# its seed, seven ones, and repeats them from bit 127. Behind a preamble that
# ends in 0 the pattern holds a run of seven ones that ends on an even burst
# bit and one that ends on an odd bit, and behind a preamble that ends in 1
# the inverse does the same for zeros, so a half-rate deck of the pattern
# and its inverse, 135 PRBS7 bits each, samples both runs on both clock
# edges. Full rate samples on one edge, so its second burst only needs the
# inverse's first run of zeros and the bit that ends it. Each deck is named
# by its idle edge, counted in bits from the end of the first burst's last
# bit at the pins, as the MAC's window is.
PLANS = {
    "half": {"idle28": (28, ((16, False, 135), (17, True, 135))),
             "idle34": (34, ((16, False, 135), (17, True, 135)))},
    "full": {"idle34": (34, ((16, False, 127), (17, True, 8))),
             "idle28": (28, ((16, False, 127), (17, True, 8)))},
}

# Idle rises at the early edge of its window in the half-rate deck, which
# leaves the burst's tail the least time to leave the demultiplexers, and at
# the late edge in the full-rate deck, which leaves freeze the least time
# before the next burst. The other deck of each mode is kept for the recorded
# sweep.
SIGNOFF_DECKS = {"half": ("idle28",), "full": ("idle34",)}


@dataclass(frozen=True)
class Burst:
    name: str
    preamble: int
    inverted: bool
    bits: np.ndarray          # preamble then PRBS7, as sent
    first_index: int          # index of the first bit in the deck's line sequence
    bit_times_s: np.ndarray   # nominal start of each bit at the far end

    @property
    def prbs_bits(self):
        return self.bits.size - self.preamble


@dataclass(frozen=True)
class Deck:
    name: str
    mode: str
    bit_rate: float
    gap_bits: int
    idle_rise_bits: int
    idle_lead_bits: int
    bursts: tuple
    line_bits: np.ndarray     # every bit on the line, gaps as logic 0
    channel_delay_s: float
    idle_s: tuple             # (rise, fall) of idle at the pins; the deck starts with idle high
    stop_s: float

    @property
    def ui_s(self):
        return 1.0 / self.bit_rate


def log(text):
    print(text, flush=True)


# deck plans

@functools.cache
def channel_delay():
    """Delay (s) of a pulse through the channel, centre to centre."""
    from channel import rlgc
    return float(rlgc.pulse_delay())


def prbs_bits(count):
    """PRBS7 with seed 0x7F, the seed's seven ones first."""
    if count <= 7:
        raise ValueError(f"a PRBS7 burst needs more than its 7 seed bits, not {count}")
    return measure.prbs7(count, seed_first=True)


def burst_bits(preamble, inverted, count):
    header = np.array([(index + 1) % 2 for index in range(preamble)], dtype=np.int8)
    prbs = prbs_bits(count)
    return np.concatenate([header, 1 - prbs if inverted else prbs])


def make_deck(mode, name, idle_rise_bits, plan):
    ui = 1.0 / mode.bit_rate
    delay = channel_delay()
    low, high = IDLE_RISE_BITS
    if not low <= idle_rise_bits <= high or idle_rise_bits + IDLE_LEAD_BITS >= GAP_BITS:
        raise ValueError(f"idle rising {idle_rise_bits} bits after a burst is outside the MAC's "
                         f"window of {low} to {high} bits in a {GAP_BITS}-bit gap")

    # line bits, gaps as logic 0
    pieces, firsts = [], []
    length = 0
    for index, (preamble, inverted, count) in enumerate(plan):
        if index:
            pieces.append(np.zeros(GAP_BITS, dtype=np.int8))
            length += GAP_BITS
        bits = burst_bits(preamble, inverted, count)
        firsts.append(length)
        pieces.append(bits)
        length += bits.size
    line = np.concatenate(pieces)

    # nominal times at the far end, idle and freeze timing at the pins
    first_pin = START_S + IDLE_LEAD_BITS * ui
    first_far = first_pin - delay
    if first_far <= ui:
        raise ValueError(f"start of {START_S} s leaves no idle ahead of the first bit")
    times = first_far + ui * np.arange(line.size)
    bursts = []
    for index, ((preamble, inverted, count), first) in enumerate(zip(plan, firsts)):
        bits = line[first:first + preamble + count]
        bursts.append(Burst(f"{name}.{index + 1}", preamble, inverted, bits, first,
                            times[first:first + bits.size]))
    idle = []
    fall = bursts[0].bit_times_s[0] + delay - IDLE_LEAD_BITS * ui
    idle.append((0.0, fall))
    for previous, burst in zip(bursts, bursts[1:]):
        rise = previous.bit_times_s[-1] + ui + delay + idle_rise_bits * ui
        fall = burst.bit_times_s[0] + delay - IDLE_LEAD_BITS * ui
        idle.append((rise, fall))
    stop = bursts[-1].bit_times_s[-1] + ui + delay + TAIL_S[mode.name]
    return Deck(name, mode.name, mode.bit_rate, GAP_BITS, idle_rise_bits, IDLE_LEAD_BITS,
                tuple(bursts), line, delay, tuple(idle), stop)


def decks(mode, names=None):
    """Decks of a mode, each with its bursts, gap and idle timing: the signoff decks, or those named."""
    if mode not in MODES:
        raise ValueError(f"mode must be one of {sorted(MODES)}, not {mode!r}")
    names = SIGNOFF_DECKS[mode] if names is None else names
    unknown = [name for name in names if name not in PLANS[mode]]
    if unknown or not names:
        raise ValueError(f"no {mode} deck named {', '.join(unknown) or 'at all'}; "
                         f"there are {', '.join(PLANS[mode])}")
    return [make_deck(MODES[mode], name, *PLANS[mode][name]) for name in names]


# deck text

LANE_PORTS = " ".join(["inp inn iref_amp iref_dac half freeze hold_a hold_b"]
                      + [f"code{bit}" for bit in range(COARSE_BITS)]
                      + [f"trim_{side}{bit}" for side in "rab" for bit in range(TRIM_BITS)]
                      + ["sel0 sel1 q0 q1 q2 q3 q4 q5 q6 q7 wck fdiv vdd vss"])

PROBES = {"q0": "v(q0)", "q1": "v(q1)", "q2": "v(q2)", "q3": "v(q3)", "q4": "v(q4)",
          "q5": "v(q5)", "q6": "v(q6)", "q7": "v(q7)", "wck": "v(wck)",
          "ck": "v(ck)", "ckb": "v(ckb)", "dd": "v(dd)", "d": "v(d)",
          "clk_a": "v(clk_a)", "clk_b": "v(clk_b)", "select": "v(xmux.sa2)",
          "ring_a": "v(xosc.g1_a)", "ring_b": "v(xosc.g1_b)", "freeze": "v(freeze)",
          "supply": "i(v_supply)"}
SAVED = list(PROBES)
REPLICA_PROBES = {"fdiv": "v(fdiv)", "supply": "i(v_replica_supply)"}


class PathError(ValueError):
    pass


def lane_lines(path=LANE_NETLIST):
    """Ports and body lines of the rx_lane subcircuit, continuations joined, comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PathError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    # find the one rx_lane subcircuit
    heads = [index for index, line in enumerate(lines)
             if line.split()[:2] == [".subckt", "rx_lane"]]
    if len(heads) != 1:
        raise PathError(f"{path}: {len(heads)} rx_lane subcircuits, not one")
    head = heads[0]
    ends = [index for index in range(head + 1, len(lines)) if lines[index].split()[0] == ".ends"]
    if not ends:
        raise PathError(f"{path}: rx_lane has no .ends")
    return lines[head].split()[2:], lines[head + 1:ends[0]]


def split_path(ports, body, ties):
    """Lane lines as (tokens, comment), ports tied, split into the measured path and the left-out blocks.

    A wire load whose net no kept instance touches goes with the left-out blocks.
    """
    unknown = sorted(set(ties) - set(ports))
    if unknown:
        raise PathError("no such lane ports: " + ", ".join(unknown))
    names = {line.split()[0] for line in body}
    missing = [name for name in LEFT_OUT if name not in names]
    if missing:
        raise PathError("the lane has no instance " + ", ".join(missing))

    # tie the ports and set the left-out blocks apart
    kept, left = [], []
    for line in body:
        text, mark, comment = line.partition("$")
        tokens = text.split()
        tokens = tokens[:1] + [ties.get(token, token) for token in tokens[1:]]
        (left if tokens[0] in LEFT_OUT else kept).append((tokens, mark + comment))

    # move wire loads on nets that only the left-out blocks use
    used = set()
    for tokens, _ in kept:
        if tokens[0].startswith("x"):
            used.update(tokens[1:-1])
    path = []
    for entry in kept:
        tokens = entry[0]
        if tokens[0].startswith("c") and not {tokens[1], tokens[2]} - {"0"} <= used:
            left.append(entry)
        else:
            path.append(entry)
    return path, left


def joined(entries):
    return [" ".join(tokens) + (" " + comment if comment else "") for tokens, comment in entries]


def measured_path(ports, body, ties):
    """Lane instances and wire loads without the left-out blocks, as top-level lines.

    ties maps a port to the net that it joins in the deck.
    """
    return joined(split_path(ports, body, ties)[0])


def stand_ins():
    """Diode on ic_rep and the count_divider's select gates, in place of the left-out blocks."""
    return (bias_load("ic_rep"), *COUNT_DIVIDER_GATES)


def bus(prefix, width, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < (1 << width):
        raise ValueError(f"{prefix} code {value!r} does not fit in {width} bits")
    return {f"{prefix}{bit}": (int(value) >> bit) & 1 for bit in range(width)}


def code_levels(mode, codes):
    missing = {"coarse", "trim_r", "trim_a", "trim_b"} - set(codes)
    if missing:
        raise ValueError("codes missing: " + ", ".join(sorted(missing)))
    return {**bus("code", COARSE_BITS, codes["coarse"]),
            **bus("trim_r", TRIM_BITS, codes["trim_r"]),
            **bus("trim_a", TRIM_BITS, codes["trim_a"]),
            **bus("trim_b", TRIM_BITS, codes["trim_b"]),
            "half": mode.half, "hold_a": 0, "hold_b": 0, "sel0": 0, "sel1": 0}


def freeze_source(deck, vdd):
    """freeze as the logic drives it, FREEZE_DELAY_S after idle, behind a driver's resistance."""
    ramp = FREEZE_EDGE_S / 0.6
    points = [(0.0, vdd)]
    for index, (rise, fall) in enumerate(deck.idle_s):
        if index:
            start = rise + FREEZE_DELAY_S
            points += [(start, 0.0), (start + ramp, vdd)]
        start = fall + FREEZE_DELAY_S
        points += [(start, vdd), (start + ramp, 0.0)]
    text = " ".join(f"{time * 1e12:.1f}p {level:.4g}" for time, level in points)
    return "\n".join([f"v_freeze freeze_source 0 pwl({text})",
                      f"r_freeze freeze_source freeze {FREEZE_RESISTANCE:g}",
                      f"cw_freeze freeze 0 {FREEZE_WIRE} $ 300 um from the logic"])


def line_sources(deck):
    """Far-end sources behind 50 ohm a side."""
    first = deck.bursts[0].bit_times_s[0]
    text, timed = far_end.pwl(deck.bit_rate, [int(bit) for bit in deck.line_bits], first)
    starts = np.array([time for time, _ in timed])
    for burst in deck.bursts:
        sent = starts[burst.first_index:burst.first_index + burst.bits.size]
        if not np.allclose(sent, burst.bit_times_s):
            raise ValueError(f"far-end bit times of {burst.name} disagree with the deck plan")
    return "\n".join([
        f"v_far_p source_p 0 {text.positive}",
        f"v_far_n source_n 0 {text.negative}",
        f"r_far_p source_p far_p {far_end.SOURCE_RESISTANCE:g}",
        f"r_far_n source_n far_n {far_end.SOURCE_RESISTANCE:g}",
    ])


def lane_path(lane=LANE_NETLIST):
    """The lane's lines at top level, ground for vss, split into the measured path and the left-out blocks."""
    ports, body = lane_lines(lane)
    if ports != LANE_PORTS.split():
        raise PathError(f"{lane}: rx_lane ports differ from the lane's interface")
    return split_path(ports, body, {"vss": "0"})


def deck_body(deck, codes, vdd, step_s=STEP_S, channel=CHANNEL_NETLIST, lane=LANE_NETLIST):
    mode = MODES[deck.mode]
    path, _ = lane_path(lane)
    return "\n".join([
        SOLVER,
        f".include {channel}",
        f"v_vdd vdd_source 0 {vdd}",
        "v_supply vdd_source vdd 0",
        reference_sources(("iref_dac", "iref_amp")),
        level_sources(code_levels(mode, codes), vdd),
        freeze_source(deck, vdd),
        line_sources(deck),
        "xchannel far_p far_n inp inn 0 channel",
        *joined(path),
        *stand_ins(),
        f".tran {step_s:.3g} {deck.stop_s:.4e} 0 {step_s:.3g}",
    ])


def replica_stop_s(osc_hz=OSC_HZ):
    return REPLICA_SETTLE_S + (REPLICA_PERIODS + 1.5) * DIVIDE / osc_hz


def replica_body(codes, vdd, step_s=STEP_S, lane=LANE_NETLIST):
    """Bias DAC on the main supply, replica and count_divider on their own, loaded as in the lane.

    The DAC's other outputs get the diodes of the bias stand-in, and clk_a
    and clk_b rest low, as their select gates draw from the main supply in
    the deck.
    """
    path, left = lane_path(lane)
    dac = [entry for entry in path if entry[0][0] == "xdac"]
    if len(dac) != 1:
        raise PathError("the lane has no single bias DAC xdac")
    outputs = dac[0][0][9:13]
    loads = [entry for entry in path
             if entry[0][0].startswith("c") and entry[0][1] in outputs]

    # move the left-out blocks to their own supply, clocks of the pair at rest
    moved = {"vdd": "vdd_replica", "clk_a": "0", "clk_b": "0"}
    blocks = []
    for tokens, comment in left:
        if tokens[0] in LEFT_OUT:
            tokens = tokens[:1] + [moved.get(token, token) for token in tokens[1:]]
        blocks.append((tokens, comment))

    levels = {**bus("code", COARSE_BITS, codes["coarse"]),
              **bus("trim_r", TRIM_BITS, codes["trim_r"]), "sel0": 0, "sel1": 0}
    return "\n".join([
        f"v_vdd vdd 0 {vdd}",
        "v_replica_supply vdd vdd_replica 0",
        reference_sources(("iref_dac",)),
        level_sources(levels, vdd),
        *joined(dac + loads),
        *(bias_load(net) for net in outputs if net != "ic_rep"),
        *joined(blocks),
        f".tran {step_s:.3g} {replica_stop_s():.4e} 0 {step_s:.3g}",
    ])


def replica_power(table, vdd, settle_s=REPLICA_SETTLE_S, periods=REPLICA_PERIODS):
    """Mean power (W) of the replica and count_divider over whole fdiv periods after settle_s."""
    for name in ("time", "fdiv", "supply"):
        if name not in table:
            raise measure.MeasureError(f"replica table has no {name}")
    time = table["time"]
    edges = measure.crossings(time, table["fdiv"], vdd / 2, "rise")
    edges = edges[edges >= settle_s]
    if edges.size < periods + 1:
        raise measure.MeasureError(f"replica run holds {max(edges.size - 1, 0)} whole fdiv periods "
                                   f"after {settle_s:.3g} s, not {periods}")
    start, stop = edges[0], edges[periods]
    energy = measure.energy_per_bit(time, table["supply"], vdd, start, stop, 1)
    return energy / (stop - start), (stop - start) / periods


def read_replica(path, vdd):
    """Power (W) and fdiv period (s) from a replica run's table."""
    return replica_power(ngspice.read_table(path, list(REPLICA_PROBES)), vdd)


def simulate_replica(codes, vdd, root, step_s=STEP_S, say=log):
    """Run the replica and count_divider on their own supply and return their power (W)."""
    folder = root / "replica_count"
    table_path = folder / "replica.txt"
    control = ngspice.control_block(table_path.name, list(REPLICA_PROBES.values()))
    usage = {}
    ngspice.run("lane_replica", replica_body(codes, vdd, step_s) + "\n" + control,
                folder=folder, usage=usage)
    power, period = read_replica(table_path, vdd)
    say(f"replica and count_divider: {power * 1e6:.1f} uW over {REPLICA_PERIODS} fdiv periods "
        f"of {period * 1e9:.3f} ns, ngspice {usage['cpu_s']:.0f} CPU s")
    return {"power_w": power, "fdiv_period_s": period, "cpu_s": usage["cpu_s"],
            "wall_s": usage["wall_s"]}


def burst_energy(deck_j_per_bit, replica_w, duration_s, bits):
    """Energy per bit of the whole lane: the deck's, plus the replica and count_divider over the burst."""
    if not (math.isfinite(replica_w) and replica_w >= 0):
        raise measure.MeasureError(f"replica power {replica_w!r} W is not a power")
    if not duration_s > 0 or bits < 1:
        raise measure.MeasureError(f"burst of {duration_s!r} s and {bits!r} bits")
    extra = replica_w * duration_s / bits
    return deck_j_per_bit + extra, extra


# logic model

def logic_stop_delay(path=None):
    """STOP_DELAY_NS of the logic bench's lane model, in seconds."""
    path = LOGIC_LANE_MODEL if path is None else path
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read the logic's lane model: {error}") from error

    # drop comments so that a commented-out declaration is not read
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found = re.findall(r"\bparameter\s+real\s+STOP_DELAY_NS\s*=\s*([^,;)]*?)\s*[,;)]", text)
    if len(found) != 1:
        raise measure.MeasureError(f"{path}: {len(found)} declarations 'parameter real STOP_DELAY_NS = "
                                   "value', not one")
    try:
        value = float(found[0])
    except ValueError as error:
        raise measure.MeasureError(f"{path}: STOP_DELAY_NS is {found[0]!r}, not a number") from error
    if not (math.isfinite(value) and value >= 0):
        raise measure.MeasureError(f"{path}: STOP_DELAY_NS is {value!r}, not a delay of 0 or more")
    return value / 1e9


# measurement

def received_words(table, vdd):
    """Demultiplexer words at each falling edge of wck, with their times."""
    time = table["time"]
    words = measure.sample_bits(time, table["wck"], [table[f"q{index}"] for index in range(8)],
                                vdd / 2, "fall", band=0.05 * vdd)
    return words, measure.crossings(time, table["wck"], vdd / 2, "fall")


def compare_burst(mode, words, burst):
    """Every sent bit against the received stream; missing bits count as errors."""
    if mode.half:
        received = measure.lane_bits(words)
    else:
        received = {"even_only": measure.lane_bits(words, "even_only")}
    # a burst shorter than 127 PRBS7 bits must overlap by its PRBS7 bits
    match = measure.compare_bits(received, burst.bits, min(MIN_PRBS_BITS, burst.prbs_bits))
    missing = burst.bits.size - match.bits
    stream = received[match.which]
    index = np.arange(stream.size) + match.offset
    inside = (index >= burst.preamble) & (index < burst.bits.size)
    return {
        "errors": match.errors + missing,
        "bits": match.bits,
        "prbs_bits": int(np.count_nonzero(inside)),
        "missing": missing,
        "bits_to_lock": measure.bits_to_lock(received, burst.bits, match),
        "order": match.which,
        "offset": match.offset,
    }


def run_record(run):
    return {"bit": run.bit, "polarity": run.polarity, "edge": run.edge,
            "clock_s": run.clock, "window_end_s": run.window_end,
            "setup_ui": run.setup_ui, "hold_ui": run.hold_ui}


def evaluate_burst(mode, table, words, word_times, burst, window, delay, aperture, vdd):
    ui = 1.0 / mode.bit_rate
    time = table["time"]
    level = vdd / 2
    start, stop = window
    result = {"name": burst.name, "preamble": burst.preamble, "inverted": burst.inverted,
              "sent_bits": burst.bits.tolist(), "bit_times_s": burst.bit_times_s.tolist()}

    # bits, from the words that this burst's window holds
    inside = (word_times > start) & (word_times <= stop)
    if not np.any(inside):
        raise measure.MeasureError(f"{burst.name}: no word between {start:.4g} and {stop:.4g} s")
    result.update(compare_burst(mode, words[inside], burst))
    result["last_word_s"] = last_word_time(mode, word_times, inside, result["offset"], burst)

    # margins on runs of seven at the sampler pins
    data = measure.crossings(time, table["dd"], level, "both")
    clocks = {"ck": measure.crossings(time, table["ck"], level, "rise")}
    if mode.half:
        clocks["ckb"] = measure.crossings(time, table["ckb"], level, "rise")
    bit_times = burst.bit_times_s + delay
    margins = measure.run_margins(data, clocks, burst.bits, bit_times, ui,
                                  aperture["setup"], aperture["hold"])
    result["setup_ui"] = margins.setup_ui
    result["hold_ui"] = margins.hold_ui
    result["setup_run"] = run_record(margins.setup_run)
    result["hold_run"] = run_record(margins.hold_run)
    result["runs"] = [run_record(run) for run in margins.runs]

    # sampling phase of every bit, and ckb against the middle of each ck period
    result.update(clock_phases(time, table, clocks, bit_times, ui, level))

    # clock edges against bits over the burst at the sampler pins
    first, last = bit_times[0], bit_times[-1] + ui
    edges = measure.crossings(time, table["ck"], level, "both" if mode.half else "rise")
    result["extra_edges"] = int(np.count_nonzero((edges > first) & (edges <= last))) - burst.bits.size

    # hand-over and restart windows, skipping the burst's first edges
    skip = first + 3 * ui
    selects = measure.crossings(time, table["select"], level, "both")
    selects = selects[(selects > skip) & (selects < last)]
    handover = measure.edge_gaps(selects, *(measure.crossings(time, table[name], level, "both")
                                            for name in ("clk_a", "clk_b")))
    result["handover_before_s"] = handover.before_s
    result["handover_after_s"] = handover.after_s
    restart = []
    for edge, ring in (("rise", "ring_a"), ("fall", "ring_b")):
        opens = measure.crossings(time, table["d"], level, edge)
        opens = opens[(opens > skip) & (opens < last)]
        restart.append(measure.edge_gaps(opens, measure.crossings(time, table[ring], level, "both")).before_s)
    result["restart_s"] = min(restart)

    # energy over the burst
    result["deck_energy_j_per_bit"] = measure.energy_per_bit(time, table["supply"], vdd, first, last,
                                                             burst.bits.size)
    return result


def last_word_time(mode, word_times, inside, offset, burst):
    """Time of the wck fall that takes in the word holding the burst's last bit.

    inside marks the words of the burst's window, and offset is the
    alignment of their bit stream against the sent bits. The word may lie
    past the window when the burst's tail came out late.
    """
    per_word = 8 if mode.half else 4
    position = burst.bits.size - 1 - offset
    if position < 0:
        raise measure.MeasureError(f"{burst.name}: the alignment puts the last bit before the first word")
    index = int(np.argmax(inside)) + position // per_word
    if index >= word_times.size:
        raise measure.MeasureError(f"{burst.name}: the word holding the last bit never reaches wck")
    return float(word_times[index])


def clock_phases(time, table, clocks, bit_times, ui, level):
    """Sampling phase range on each clock over the burst, and the worst ck to ckb phase error."""
    phases = measure.sampling_phases(clocks, bit_times, ui)
    for name, values in phases.items():
        if values.size == 0:
            raise measure.MeasureError(f"{name} samples no bit of the burst")
    ranges = {name: (float(values.min()), float(values.max())) for name, values in phases.items()}

    # ck periods inside the burst at the sampler pins
    first, last = bit_times[0], bit_times[-1] + ui
    rises = measure.crossings(time, table["ck"], level, "rise")
    rises = rises[(rises > first) & (rises <= last)]
    errors, unpaired = measure.half_period_error(rises, measure.crossings(time, table["ckb"], level, "rise"))
    return {"phase_range_s": ranges, "ckb_phase_error_s": float(errors[np.argmax(np.abs(errors))]),
            "ckb_unpaired": unpaired}


def burst_windows(deck, delay):
    """Word windows: each burst from its first bit at the sampler pins to the next burst's."""
    starts = [burst.bit_times_s[0] + delay for burst in deck.bursts]
    return list(zip(starts, starts[1:] + [np.inf]))


def add_replica_energy(result, replica_w, ui):
    """Whole-lane energy of each burst of an evaluated deck."""
    for burst in result["bursts"]:
        bits = len(burst["sent_bits"])
        total, extra = burst_energy(burst["deck_energy_j_per_bit"], replica_w, bits * ui, bits)
        burst["energy_j_per_bit"] = total
        burst["replica_energy_j_per_bit"] = extra
    return result


def evaluate_deck(deck, table, aperture, vdd):
    mode = MODES[deck.mode]
    time = table["time"]
    data = measure.crossings(time, table["dd"], vdd / 2, "both")
    line = deck.line_bits
    times = deck.bursts[0].bit_times_s[0] + deck.ui_s * np.arange(line.size)
    changes = np.nonzero(np.diff(np.concatenate([[0], line])))[0]
    delay = measure.path_delay(data, times[changes])
    words, word_times = received_words(table, vdd)
    bursts = [evaluate_burst(mode, table, words, word_times, burst, window, delay, aperture, vdd)
              for burst, window in zip(deck.bursts, burst_windows(deck, delay))]
    for sent, burst in zip(deck.bursts, bursts):
        burst["last_word_after_end_s"] = burst["last_word_s"] - burst_end(deck, sent)
    gaps = [gap_clock_stop(deck, table, previous, result, vdd)
            for previous, result in zip(deck.bursts, bursts[:-1])]
    return {"name": deck.name, "delay_s": delay, "idle_s": [list(pair) for pair in deck.idle_s],
            "bursts": bursts, "gaps": gaps}


def burst_end(deck, burst):
    """End of the burst's last bit at the pins."""
    return burst.bit_times_s[-1] + deck.ui_s + deck.channel_delay_s


def gap_clock_stop(deck, table, burst, result, vdd):
    """Clock stop in the gap after a burst, against freeze and the burst's last word."""
    index = deck.bursts.index(burst)
    following = deck.bursts[index + 1]
    stop = measure.clock_stop(table["time"], table["ck"], table["freeze"], table["d"], vdd / 2,
                              burst_end(deck, burst))

    # freeze must be the planned one, and the data edge the next burst's first
    planned = deck.idle_s[index + 1][0] + FREEZE_DELAY_S
    if abs(stop.freeze_s - planned) > FREEZE_FOUND_S:
        raise measure.MeasureError(f"{deck.name}: freeze rises at {stop.freeze_s:.6g} s, "
                                   f"not near {planned:.6g} s")
    pins = following.bit_times_s[0] + deck.channel_delay_s
    if not pins - deck.ui_s / 2 < stop.data_s < pins + deck.ui_s + 2e-9:
        raise measure.MeasureError(f"{deck.name}: the first data edge after freeze is at {stop.data_s:.6g} s, "
                                   f"not at the start of {following.name}")
    return {"after": burst.name, "freeze_s": stop.freeze_s, "stop_s": stop.stop_s, "data_s": stop.data_s,
            "clock_stop_s": stop.stop_s - stop.freeze_s,
            "last_word_margin_s": stop.stop_s - result["last_word_s"]}


def simulate_deck(deck, codes, vdd, root, step_s=STEP_S, channel=CHANNEL_NETLIST, say=log):
    """Run one deck and return its table and the run's usage."""
    folder = root / f"{deck.mode}_{deck.name}"
    label = f"{deck.mode} {deck.name}"
    bits = sum(burst.bits.size for burst in deck.bursts)
    say(f"{label}: {len(deck.bursts)} bursts, {bits} bits, idle rising {deck.idle_rise_bits} bits "
        f"after the first, {deck.stop_s * 1e9:.1f} ns")
    table_path = folder / "lane.txt"
    control = ngspice.control_block(table_path.name, [PROBES[name] for name in SAVED])
    usage = {}
    ngspice.run("lane", deck_body(deck, codes, vdd, step_s, channel) + "\n" + control,
                folder=folder, size_gb=ngspice.LANE_GB, usage=usage)
    say(f"{label}: ngspice {usage['cpu_s']:.0f} CPU s, {usage['wall_s']:.0f} s, {usage['peak_gb']:.2f} GB")
    return ngspice.read_table(table_path, SAVED), usage


def burst_line(burst):
    setup, hold = burst["setup_run"], burst["hold_run"]
    return (f"  {burst['name']}: {burst['errors']} errors in {burst['bits']} bits "
            f"({burst['prbs_bits']} PRBS7), lock after {burst['bits_to_lock']}, "
            f"{burst['extra_edges']:+d} ck edges, "
            f"setup {burst['setup_ui']:.3f} UI (bit {setup['bit']} {setup['polarity']} {setup['edge']}), "
            f"hold {burst['hold_ui']:.3f} UI (bit {hold['bit']} {hold['polarity']} {hold['edge']}), "
            f"hand-over {burst['handover_before_s'] * 1e12:.0f} / {burst['handover_after_s'] * 1e12:.0f} ps, "
            f"restart {burst['restart_s'] * 1e12:.0f} ps, {burst['energy_j_per_bit'] * 1e12:.2f} pJ/bit, "
            + ", ".join(f"{name} samples {low * 1e12:.0f} to {high * 1e12:.0f} ps into the bit"
                        for name, (low, high) in burst["phase_range_s"].items())
            + f", ckb {burst['ckb_phase_error_s'] * 1e12:+.1f} ps off the middle of ck's period, "
            f"last word {burst['last_word_after_end_s'] * 1e9:.2f} ns after the last bit")


def gap_line(deck, gap):
    return (f"  {deck['name']} after {gap['after']}: freeze at {gap['freeze_s'] * 1e9:.3f} ns, "
            f"last ck edge {gap['clock_stop_s'] * 1e9:.3f} ns later and "
            f"{gap['last_word_margin_s'] * 1e9:.3f} ns after the last word's wck fall, "
            f"next data edge at {gap['data_s'] * 1e9:.3f} ns")


# runner

def run(mode, codes, log=log, step_s=STEP_S, channel=CHANNEL_NETLIST, aperture=None, only=None):
    """Run the signoff decks of mode (or those named in only) at the signoff corner and return the lane figures.

    aperture is the sampler's setup and hold, or a function that returns
    them once the decks have run, or None to run the sampler bench here.
    """
    plans = decks(mode, only)
    stop_delay = logic_stop_delay()
    vdd = ngspice.corner_vdd()
    _, _, root = ngspice.corner_files()
    log(f"lane {mode}: codes coarse {codes.get('coarse')}, trim_r {codes.get('trim_r')}, "
        f"trim_a {codes.get('trim_a')}, trim_b {codes.get('trim_b')}")
    code_levels(MODES[mode], codes)

    # run every deck, the replica and the sampler aperture side by side
    with futures.ThreadPoolExecutor(max_workers=len(plans) + 2) as pool:
        deck_jobs = [pool.submit(simulate_deck, deck, codes, vdd, root, step_s, channel, log)
                     for deck in plans]
        replica_job = pool.submit(simulate_replica, codes, vdd, root, step_s, log)
        if aperture is None:
            aperture = pool.submit(sampler_setup_hold.setup_hold, say=log).result
        runs = [job.result() for job in deck_jobs]
        replica = replica_job.result()
    if callable(aperture):
        aperture = aperture()

    # measure each deck
    results = []
    for deck, (table, usage) in zip(plans, runs):
        result = evaluate_deck(deck, table, aperture, vdd)
        add_replica_energy(result, replica["power_w"], deck.ui_s)
        result.update(cpu_s=usage["cpu_s"], wall_s=usage["wall_s"], peak_gb=usage["peak_gb"])
        for burst in result["bursts"]:
            log(burst_line(burst))
        for gap in result["gaps"]:
            log(gap_line(result, gap))
        results.append(result)
    return summarise(mode, results, aperture, replica, stop_delay)


def prbs_count(mode, bursts):
    """PRBS7 bits compared: the smallest count in one burst at half rate, the sum over the bursts at full rate.

    A full-rate deck carries a short second burst for its run of seven
    zeros, so its count is taken over the deck.
    """
    counts = [burst["prbs_bits"] for burst in bursts]
    return sum(counts) if mode == "full" else min(counts)


def phase_spreads(bursts):
    """Largest peak-to-peak sampling phase of each clock over the bursts (s)."""
    spreads = {}
    for burst in bursts:
        for name, (low, high) in burst["phase_range_s"].items():
            spreads[name] = max(spreads.get(name, 0.0), high - low)
    return spreads


def summarise(mode, results, aperture, replica, stop_delay_s):
    bursts = [burst for deck in results for burst in deck["bursts"]]
    setup = min(bursts, key=lambda burst: burst["setup_ui"])
    hold = min(bursts, key=lambda burst: burst["hold_ui"])
    energy = max(bursts, key=lambda burst: burst["energy_j_per_bit"])
    covered = sorted({(run["polarity"], run["edge"]) for burst in bursts for run in burst["runs"]})
    gaps = [gap for deck in results for gap in deck["gaps"]]
    if not gaps:
        raise measure.MeasureError("no deck holds a burst gap, so the clock stop is not measured")
    stop = min(gap["clock_stop_s"] for gap in gaps)
    phase_error = max((burst["ckb_phase_error_s"] for burst in bursts), key=abs)
    return {
        "mode": mode,
        "prbs_errors": sum(burst["errors"] for burst in bursts),
        "prbs_bits": prbs_count(mode, bursts),
        "bits_compared": sum(burst["bits"] for burst in bursts),
        "bits_to_lock": max(burst["bits_to_lock"] for burst in bursts),
        "extra_clock_edges": max(abs(burst["extra_edges"]) for burst in bursts),
        "margin_setup_ui": setup["setup_ui"],
        "margin_hold_ui": hold["hold_ui"],
        "centring_ps": 1e12 * (setup["setup_ui"] - hold["hold_ui"]) / 2 / MODES[mode].bit_rate,
        "margin_setup_run": {"burst": setup["name"], **setup["setup_run"]},
        "margin_hold_run": {"burst": hold["name"], **hold["hold_run"]},
        "runs_covered": covered,
        "handover_before_ps": 1e12 * min(burst["handover_before_s"] for burst in bursts),
        "handover_after_ps": 1e12 * min(burst["handover_after_s"] for burst in bursts),
        "restart_window_ps": 1e12 * min(burst["restart_s"] for burst in bursts),
        "clock_stop_after_freeze_ns": 1e9 * stop,
        "logic_model_clock_stop_ns": 1e9 * stop_delay_s,
        "clock_stop_margin_ns": 1e9 * (stop - stop_delay_s),
        "last_word_margin_ns": 1e9 * min(gap["last_word_margin_s"] for gap in gaps),
        "sampling_phase_spread_ps": {name: 1e12 * value for name, value in phase_spreads(bursts).items()},
        "ck_ckb_phase_error_ps": 1e12 * phase_error,
        "ck_ckb_unpaired_periods": sum(burst["ckb_unpaired"] for burst in bursts),
        "energy_pj_per_bit": 1e12 * energy["energy_j_per_bit"],
        "lane_energy_deck_pj_per_bit": 1e12 * energy["deck_energy_j_per_bit"],
        "replica_count_energy_pj_per_bit": 1e12 * energy["replica_energy_j_per_bit"],
        "replica_count_power_uw": 1e6 * replica["power_w"],
        "replica_cpu_s": replica["cpu_s"],
        "cpu_s": sum(deck["cpu_s"] for deck in results) + replica["cpu_s"],
        "aperture": aperture,
        "decks": results,
    }


def figures(result):
    """Figures of a lane result as (name, value) pairs, in print order."""
    rows = [(name, result[name]) for name in (
        "prbs_errors", "prbs_bits", "bits_compared", "bits_to_lock", "extra_clock_edges",
        "margin_setup_ui", "margin_hold_ui", "centring_ps", "handover_before_ps", "handover_after_ps",
        "restart_window_ps", "clock_stop_after_freeze_ns", "logic_model_clock_stop_ns",
        "clock_stop_margin_ns", "last_word_margin_ns")]
    rows += [(f"sampling_phase_spread_{name}_ps", value)
             for name, value in result["sampling_phase_spread_ps"].items()]
    rows += [(name, result[name]) for name in (
        "ck_ckb_phase_error_ps", "ck_ckb_unpaired_periods", "energy_pj_per_bit",
        "lane_energy_deck_pj_per_bit", "replica_count_energy_pj_per_bit", "replica_count_power_uw",
        "replica_cpu_s")]
    rows.append(("margin_runs_covered", len(result["runs_covered"])))
    for deck in result["decks"]:
        rows.append((f"{deck['name']}_cpu_s", deck["cpu_s"]))
        rows.append((f"{deck['name']}_wall_s", deck["wall_s"]))
        rows.append((f"{deck['name']}_last_word_ns", 1e9 * deck["bursts"][-1]["last_word_after_end_s"]))
        for gap in deck["gaps"]:
            tag = gap["after"].replace(".", "_")
            rows += [(f"{tag}_clock_stop_ns", 1e9 * gap["clock_stop_s"]),
                     (f"{tag}_last_word_margin_ns", 1e9 * gap["last_word_margin_s"])]
        for burst in deck["bursts"]:
            tag = burst["name"].replace(".", "_")
            rows += [(f"{tag}_errors", burst["errors"]), (f"{tag}_bits", burst["bits"]),
                     (f"{tag}_prbs_bits", burst["prbs_bits"]),
                     (f"{tag}_bits_to_lock", burst["bits_to_lock"]),
                     (f"{tag}_extra_clock_edges", burst["extra_edges"]),
                     (f"{tag}_setup_ui", burst["setup_ui"]), (f"{tag}_hold_ui", burst["hold_ui"]),
                     (f"{tag}_handover_ps", 1e12 * min(burst["handover_before_s"], burst["handover_after_s"])),
                     (f"{tag}_restart_ps", 1e12 * burst["restart_s"]),
                     (f"{tag}_energy_pj_per_bit", 1e12 * burst["energy_j_per_bit"]),
                     (f"{tag}_deck_energy_pj_per_bit", 1e12 * burst["deck_energy_j_per_bit"])]
            rows += [(f"{tag}_phase_spread_{name}_ps", 1e12 * (high - low))
                     for name, (low, high) in burst["phase_range_s"].items()]
            rows.append((f"{tag}_ck_ckb_phase_error_ps", 1e12 * burst["ckb_phase_error_s"]))
    return rows


def report(result, say=print):
    for name, value in figures(result):
        say(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for side in ("setup", "hold"):
        run = result[f"margin_{side}_run"]
        say(f"{side} margin set by {run['burst']}, bit {run['bit']}, run of {run['polarity']}s, "
            f"sampled by {run['edge']} at {run['clock_s'] * 1e9:.3f} ns")
    say("runs of seven sampled: " + ", ".join(f"{polarity}s on {edge}"
                                             for polarity, edge in result["runs_covered"]))


# development entry

def parse_codes(text):
    try:
        coarse, trim_r, trim_a, trim_b = (int(part) for part in text.split(","))
    except ValueError as error:
        raise argparse.ArgumentTypeError("codes are COARSE,TRIM_R,TRIM_A,TRIM_B") from error
    return {"coarse": coarse, "trim_r": trim_r, "trim_a": trim_a, "trim_b": trim_b}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--codes", type=parse_codes, help="COARSE,TRIM_R,TRIM_A,TRIM_B")
    parser.add_argument("--deck", action="append", help="run only this deck (repeatable)")
    parser.add_argument("--step-ps", type=float, default=STEP_S * 1e12, help="maximum time step (ps)")
    parser.add_argument("--ladder", action="store_true", help="use the RLGC ladder channel")
    args = parser.parse_args()

    found = None
    codes = args.codes
    if codes is None:
        # transistor search in place of the logic
        from benches import codes as search
        log("oscillator codes by the transistor search")
        found = search.find_codes(OSC_HZ, log)
        codes = {"coarse": found["coarse"], "trim_r": REPLICA_TRIM,
                 "trim_a": found["trim_a"], "trim_b": found["trim_b"]}

    channel = ROOT / "channel" / "channel.spice" if args.ladder else CHANNEL_NETLIST
    result = run(args.mode, codes, step_s=args.step_ps * 1e-12, channel=channel, only=args.deck)
    report(result)
    for name in ("coarse", "trim_r", "trim_a", "trim_b"):
        print(f"{name}_code = {codes[name]}")
    if found:
        for name in ("replica", "osc_a", "osc_b", "osc_a_untrimmed", "osc_b_untrimmed"):
            print(f"{name}_error_pct = {100 * (found[name + '_hz'] / OSC_HZ - 1):.3f}")
        for side in ("a", "b"):
            down, up = found[f"span_{side}_pct"]
            print(f"trim_{side}_span_down_pct = {down:.2f}")
            print(f"trim_{side}_span_up_pct = {up:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
