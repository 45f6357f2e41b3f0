"""Waveform measurements for the lane benches"""

from collections import namedtuple
from numbers import Integral

import numpy as np


class MeasureError(ValueError):
    pass


EDGES = ("rise", "fall", "both")
ORDERS = ("even_first", "odd_first", "even_only")
POLARITIES = ("one", "zero")

BitMatch = namedtuple("BitMatch", "errors bits offset which")
RunMargin = namedtuple("RunMargin", "bit polarity window_end clock setup_ui hold_ui edge", defaults=(None,))
RunMargins = namedtuple("RunMargins", "setup_ui hold_ui setup_run hold_run runs")
EdgeGaps = namedtuple("EdgeGaps", "before_s after_s before_event after_event gaps")


def _number(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    if positive and number <= 0:
        raise MeasureError(f"{name} must be positive, got {number!r}")
    return number


def _count(value, name, minimum=1):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise MeasureError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise MeasureError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _array(values, name):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _times(values, name):
    times = _array(values, name)
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return times


def _waveform(time, value, name="value"):
    time = _times(time, "time")
    value = _array(value, name)
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if value.shape != time.shape:
        raise MeasureError(f"{name} has {value.size} points against {time.size} time points")
    return time, value


def _bits(values, name):
    if values is None:
        raise MeasureError(f"{name} is missing")
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty bit sequence, got shape {array.shape}")
    if array.dtype == bool:
        return array.astype(np.int8)
    if not np.issubdtype(array.dtype, np.number) or not np.all(np.isin(array, (0, 1))):
        raise MeasureError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


def crossings(time, value, level, edge, required=1):
    """Times (s) at which value crosses level, linearly interpolated.

    edge is "rise", "fall" or "both". A sample exactly at level counts as
    above it. Fewer than required crossings is an error; pass required=0
    to accept an empty answer.
    """
    time, value = _waveform(time, value)
    level = _number(level, "level")
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {EDGES}, got {edge!r}")
    required = _count(required, "required", minimum=0)

    # find sample pairs that straddle the level
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]

    # interpolate inside each pair
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)

    if times.size < required:
        raise MeasureError(f"found {times.size} {edge} crossings of {level} V, need {required}")
    return times


def frequency(time, value, level, skip=0, min_periods=1):
    """Mean frequency (Hz) over the whole periods between rising crossings.

    skip drops that many rising crossings at the start, as start-up.
    """
    skip = _count(skip, "skip", minimum=0)
    min_periods = _count(min_periods, "min_periods")
    rises = crossings(time, value, level, "rise", required=0)[skip:]
    periods = rises.size - 1
    if periods < min_periods:
        raise MeasureError(f"{max(periods, 0)} whole periods after skipping {skip} edges, "
                           f"need {min_periods}")
    return periods / (rises[-1] - rises[0])


def frequency_error_pct(time, value, level, target_hz, skip=0, min_periods=1):
    """Frequency error (%) against target_hz, positive when fast."""
    target_hz = _number(target_hz, "target_hz", positive=True)
    measured = frequency(time, value, level, skip=skip, min_periods=min_periods)
    return 100.0 * (measured / target_hz - 1.0)


def prbs7(count, *, seed_first, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits as an int8 array.

    Every bit obeys b[n] = b[n-6] xor b[n-7]. seed (1..127) holds seven bits,
    bit 6 the oldest. With seed_first the sequence starts with those seven
    bits, as the far-end source and the lane's bursts send it, so seed 0x7F
    starts 1111111000000100. Without, it starts with the first bit after
    them, 0000001000001100 for seed 0x7F.
    """
    count = _count(count, "count")
    if isinstance(seed, bool) or not isinstance(seed, Integral) or not 1 <= seed <= 127:
        raise MeasureError(f"seed must be an integer in 1..127, got {seed!r}")
    if not isinstance(seed_first, bool):
        raise MeasureError(f"seed_first must be True or False, got {seed_first!r}")

    # the seed's bits, oldest first, then the register's new bits
    state = int(seed)
    head = [(state >> shift) & 1 for shift in range(6, -1, -1)][:count] if seed_first else []
    bits = np.empty(count, dtype=np.int8)
    bits[:len(head)] = head
    for index in range(len(head), count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def sample_bits(time, clock, data_list, level, edge, band=0.0):
    """Bits of each data waveform at each chosen clock edge, shape (edges, signals).

    Data is linearly interpolated at the clock crossing and compared with
    level. A value within band (V) of level is undecided and an error.
    """
    time, clock = _waveform(time, clock, "clock")
    band = _number(band, "band")
    if band < 0:
        raise MeasureError(f"band must not be negative, got {band}")
    if data_list is None or isinstance(data_list, (str, bytes)):
        raise MeasureError("data_list is missing")
    if isinstance(data_list, np.ndarray) and data_list.ndim == 1:
        raise MeasureError("data_list must be a list of waveforms, not one waveform")
    signals = [_waveform(time, data, f"data_list[{index}]")[1]
               for index, data in enumerate(data_list)]
    if not signals:
        raise MeasureError("data_list is empty")

    edges = crossings(time, clock, level, edge)
    values = np.column_stack([np.interp(edges, time, signal) for signal in signals])

    # refuse undecided samples
    close = np.abs(values - level) <= band
    if np.any(close):
        where = np.argwhere(close)[0]
        raise MeasureError(f"signal {where[1]} is {values[tuple(where)]:.4g} V at the clock edge "
                           f"at {edges[where[0]]:.6g} s, too close to {level} V")
    return (values > level).astype(np.int8)


def lane_bits(words, order=None):
    """Received bit stream from demultiplexer words, rows of q0..q7.

    q0..q3 are the even phase and q4..q7 the odd phase, earliest first.
    "even_first" gives e0 o0 e1 o1 ..., "odd_first" gives o0 e0 o1 e1 ...,
    and "even_only" gives e0..e3 for full-rate mode. With order=None both
    half-rate candidates are returned in a dict keyed by order.
    """
    if words is None:
        raise MeasureError("words is missing")
    array = np.asarray(words)
    if array.ndim != 2 or array.shape[1] != 8 or array.shape[0] == 0:
        raise MeasureError(f"words must be rows of 8 bits, got shape {array.shape}")
    array = _bits(array.ravel(), "words").reshape(-1, 8)

    columns = {
        "even_first": [0, 4, 1, 5, 2, 6, 3, 7],
        "odd_first": [4, 0, 5, 1, 6, 2, 7, 3],
        "even_only": [0, 1, 2, 3],
    }
    if order is None:
        return {name: array[:, columns[name]].ravel() for name in ("even_first", "odd_first")}
    if order not in ORDERS:
        raise MeasureError(f"order must be one of {ORDERS}, got {order!r}")
    return array[:, columns[order]].ravel()


def compare_bits(received, sent, min_bits):
    """Best alignment of received against sent, as BitMatch(errors, bits, offset, which).

    received is one bit stream or a dict of candidate streams (as from
    lane_bits). received[i] is compared with sent[i + offset] over the
    overlap, at every offset whose overlap holds at least min_bits. The
    alignment with the most bits in agreement less bits in error wins, then
    the one with fewer errors. Inversion is not searched, so an inverted
    stream shows about half its bits in error.
    """
    sent = _bits(sent, "sent")
    min_bits = _count(min_bits, "min_bits")
    if isinstance(received, dict):
        if not received:
            raise MeasureError("received holds no streams")
        candidates = {name: _bits(stream, f"received[{name!r}]")
                      for name, stream in received.items()}
    else:
        candidates = {None: _bits(received, "received")}

    best = None
    for which, stream in candidates.items():
        # slide over every offset with a long enough overlap
        for offset in range(min_bits - stream.size, sent.size - min_bits + 1):
            start = max(0, -offset)
            length = min(stream.size - start, sent.size - start - offset)
            if length < min_bits:
                continue
            errors = int(np.count_nonzero(
                stream[start:start + length] != sent[start + offset:start + offset + length]))
            # rank by agreement less errors, so that a periodic pattern is
            # not matched on a shorter overlap that leaves errors out
            key = (2 * errors - length, errors)
            if best is None or key < best[0]:
                best = (key, BitMatch(errors, length, offset, which))

    if best is None:
        sizes = ", ".join(str(stream.size) for stream in candidates.values())
        raise MeasureError(f"no overlap of {min_bits} bits: received {sizes}, sent {sent.size}")
    return best[1]


def _polarity_times(values, name):
    if not isinstance(values, dict):
        raise MeasureError(f"{name} must be a dict keyed by {POLARITIES}")
    if set(values) != set(POLARITIES):
        raise MeasureError(f"{name} must have exactly the keys {POLARITIES}, got {sorted(values)}")
    return {key: _number(values[key], f"{name}[{key!r}]") for key in POLARITIES}


def _named_edges(clock_edges):
    """Sorted edge times and the name of the clock that gave each (None for a plain array)."""
    if not isinstance(clock_edges, dict):
        times = _times(clock_edges, "clock_edges")
        return times, [None] * times.size
    if not clock_edges:
        raise MeasureError("clock_edges holds no clocks")
    times, names = [], []
    for name, edges in clock_edges.items():
        edges = _times(edges, f"clock_edges[{name!r}]")
        times.append(edges)
        names += [name] * edges.size
    times = np.concatenate(times)
    order = np.argsort(times, kind="stable")
    times = times[order]
    if np.any(np.diff(times) <= 0):
        raise MeasureError("two clock edges fall at the same time")
    return times, [names[index] for index in order]


def run_margins(data_crossings, clock_edges, bits, bit_times, ui, setup_s, hold_s, run_length=7):
    """Smallest setup and hold margins (UI) on the last bit of every run of run_length bits.

    data_crossings are the measured transition times (s) at the sampler's D
    pin, clock_edges the sampling edges (s) at its clock pin, bits the sent
    bits and bit_times the nominal start (s) of each bit at the D pin. A run
    counts when it is exactly run_length long with a transition on both
    sides inside bits. Its last bit's window is the UI that ends at the
    measured crossing nearest the nominal end of the run, and it is sampled
    by the clock edge nearest the window centre. setup_s and hold_s (s) are
    keyed "one" and "zero" by the polarity of the captured bit. clock_edges
    may be a dict of edge arrays keyed by clock name, and each run then
    names the clock whose edge sampled it.
    """
    data_crossings = _times(data_crossings, "data_crossings")
    clock_edges, clock_names = _named_edges(clock_edges)
    bits = _bits(bits, "bits")
    bit_times = _times(bit_times, "bit_times")
    if bit_times.size != bits.size:
        raise MeasureError(f"{bit_times.size} bit times for {bits.size} bits")
    ui = _number(ui, "ui", positive=True)
    setup_s = _polarity_times(setup_s, "setup_s")
    hold_s = _polarity_times(hold_s, "hold_s")
    run_length = _count(run_length, "run_length")

    # find runs bounded by transitions on both sides
    changes = np.nonzero(np.diff(bits))[0] + 1
    starts, ends = changes[:-1], changes[1:]
    chosen = ends[(ends - starts) == run_length] - 1
    if chosen.size == 0:
        raise MeasureError(f"no bounded run of {run_length} identical bits in {bits.size} bits")

    runs = []
    for last in chosen:
        nominal_end = bit_times[last + 1]

        # take the measured run-ending transition
        nearest = np.argmin(np.abs(data_crossings - nominal_end))
        window_end = data_crossings[nearest]
        if abs(window_end - nominal_end) >= ui / 2:
            raise MeasureError(f"no data crossing within half a UI of {nominal_end:.6g} s, "
                               f"the end of the run ending at bit {last}")

        # take the clock edge nearest the window centre
        centre = window_end - ui / 2
        nearest_clock = int(np.argmin(np.abs(clock_edges - centre)))
        clock = clock_edges[nearest_clock]
        if abs(clock - centre) >= ui:
            raise MeasureError(f"no clock edge within one UI of {centre:.6g} s, "
                               f"the centre of bit {last}")

        polarity = "one" if bits[last] else "zero"
        setup = (clock - (window_end - ui) - setup_s[polarity]) / ui
        hold = (window_end - clock - hold_s[polarity]) / ui
        runs.append(RunMargin(int(last), polarity, window_end, clock, setup, hold,
                              clock_names[nearest_clock]))

    setup_run = min(runs, key=lambda run: run.setup_ui)
    hold_run = min(runs, key=lambda run: run.hold_ui)
    return RunMargins(setup_run.setup_ui, hold_run.hold_ui, setup_run, hold_run, runs)


def energy_per_bit(time, supply_current, vdd, t_start, t_stop, bits):
    """Energy (J/bit) drawn from vdd between t_start and t_stop (s).

    supply_current (A) is positive when drawn from the supply. ngspice's
    i(vsource) is negative for a source that delivers, so negate it first.
    """
    time, current = _waveform(time, supply_current, "supply_current")
    vdd = _number(vdd, "vdd", positive=True)
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    bits = _count(bits, "bits")
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise MeasureError(f"window {t_start:.6g} to {t_stop:.6g} s is not inside "
                           f"{time[0]:.6g} to {time[-1]:.6g} s")

    # cut the window at its exact ends
    inside = (time > t_start) & (time < t_stop)
    window_time = np.concatenate(([t_start], time[inside], [t_stop]))
    window_current = np.concatenate(([np.interp(t_start, time, current)], current[inside],
                                     [np.interp(t_stop, time, current)]))

    charge = np.trapezoid(window_current, window_time)
    if charge <= 0:
        raise MeasureError(f"net charge {charge:.4g} C is not drawn from the supply; "
                           "check the sign of the current")
    return vdd * charge / bits


def edge_gaps(event_times, *edge_lists):
    """Smallest quiet time (s) before and after events, over the edges of every clock.

    For each event (a clock_mux switch, or a gate opening) before is the time
    since the last edge of any listed clock and after the time to the next
    one. Pass clk_a and clk_b edges for the hand-over window, or the stopped
    oscillator's own edges for its restart window.
    """
    events = _times(event_times, "event_times")
    if not edge_lists:
        raise MeasureError("no edge lists given")
    edges = np.sort(np.concatenate([_times(edge_list, f"edge list {index}")
                                    for index, edge_list in enumerate(edge_lists)]))

    # find the edges on each side of every event
    after_index = np.searchsorted(edges, events, side="left")
    before_index = np.searchsorted(edges, events, side="right") - 1
    lonely = (before_index < 0) | (after_index >= edges.size)
    if np.any(lonely):
        event = events[np.argmax(lonely)]
        raise MeasureError(f"the event at {event:.6g} s has no clock edge on one side")

    before = events - edges[before_index]
    after = edges[after_index] - events
    gaps = np.column_stack([before, after])
    return EdgeGaps(before.min(), after.min(), int(np.argmin(before)), int(np.argmin(after)),
                    gaps)


def path_delay(crossings_s, edge_times_s):
    """Median delay (s) from source edges to their crossings further down the path.

    The path may be longer than one UI, so the first source edge after an idle
    gap, which has no earlier crossing to be confused with, gives the first
    guess, and every edge then takes the crossing nearest that guess.
    """
    found = _times(crossings_s, "crossings_s")
    edges = _times(edge_times_s, "edge_times_s")
    later = found[found > edges[0]]
    if later.size == 0:
        raise MeasureError("no crossing follows the first source edge")
    guess = later[0] - edges[0]
    nearest = found[np.argmin(np.abs(found[None, :] - (edges[:, None] + guess)), axis=1)]
    return float(np.median(nearest - edges))


def bits_to_lock(received, sent, match):
    """Sent bits, counted from the first, before the received stream is right to its end.

    match is the alignment from compare_bits over the whole sent sequence.
    """
    sent = _bits(sent, "sent")
    if isinstance(received, dict):
        if match.which not in received:
            raise MeasureError(f"no received stream named {match.which!r}")
        received = received[match.which]
    stream = _bits(received, "received")
    index = np.arange(stream.size) + match.offset
    inside = (index >= 0) & (index < sent.size)
    if not np.any(inside):
        raise MeasureError("the alignment leaves no overlap")
    wrong = index[inside][stream[inside] != sent[index[inside]]]
    return int(wrong.max() + 1) if wrong.size else int(index[inside].min())


def signed_crossings(time, value, level, required=1):
    """Crossing times (s) in order, with +1 for a rising and -1 for a falling crossing."""
    rises = crossings(time, value, level, "rise", required=0)
    falls = crossings(time, value, level, "fall", required=0)
    times = np.concatenate([rises, falls])
    signs = np.concatenate([np.ones(rises.size, dtype=int), -np.ones(falls.size, dtype=int)])
    order = np.argsort(times, kind="stable")
    if times.size < _count(required, "required", minimum=0):
        raise MeasureError(f"found {times.size} crossings of {level} V, need {required}")
    return times[order], signs[order]


ClockStop = namedtuple("ClockStop", "freeze_s stop_s data_s")


def clock_stop(time, clock, freeze, data, level, after_s):
    """When the clock stops in a burst gap, as ClockStop(freeze_s, stop_s, data_s).

    freeze_s is the first rising crossing of freeze after after_s (the end of
    a burst), data_s the first data crossing after freeze_s (the next burst's
    first edge), and stop_s the last clock crossing, either way, before data_s.
    """
    time, clock = _waveform(time, clock, "clock")
    freeze = _waveform(time, freeze, "freeze")[1]
    data = _waveform(time, data, "data")[1]
    after_s = _number(after_s, "after_s")

    # find freeze rising after the burst, then the next data edge
    rises = crossings(time, freeze, level, "rise", required=0)
    rises = rises[rises > after_s]
    if rises.size == 0:
        raise MeasureError(f"freeze does not rise after {after_s:.6g} s")
    freeze_s = rises[0]
    edges = crossings(time, data, level, "both", required=0)
    edges = edges[edges > freeze_s]
    if edges.size == 0:
        raise MeasureError(f"no data edge after freeze rises at {freeze_s:.6g} s")
    data_s = edges[0]

    # take the last clock edge before that data edge
    ticks = crossings(time, clock, level, "both", required=0)
    ticks = ticks[ticks < data_s]
    if ticks.size == 0:
        raise MeasureError(f"no clock edge before the data edge at {data_s:.6g} s")
    return ClockStop(freeze_s, ticks[-1], data_s)


def sampling_phases(clock_edges, bit_times, ui):
    """Sampling instant of each bit less its start (s), keyed by the clock that samples it.

    Each bit is taken by the edge nearest its centre among clock_edges, a
    dict of edge arrays keyed by clock name. A clock that samples no bit
    gets an empty array.
    """
    if not isinstance(clock_edges, dict):
        raise MeasureError("clock_edges must be a dict keyed by clock name")
    edges, names = _named_edges(clock_edges)
    bit_times = _times(bit_times, "bit_times")
    ui = _number(ui, "ui", positive=True)

    # pick the edge nearest each bit centre
    centres = bit_times + ui / 2
    index = np.searchsorted(edges, centres)
    lower = np.clip(index - 1, 0, edges.size - 1)
    upper = np.clip(index, 0, edges.size - 1)
    nearest = np.where(np.abs(edges[lower] - centres) <= np.abs(edges[upper] - centres), lower, upper)
    distance = np.abs(edges[nearest] - centres)
    if np.any(distance >= ui / 2):
        bit = int(np.argmax(distance >= ui / 2))
        raise MeasureError(f"no clock edge within half a UI of the centre of bit {bit} "
                           f"at {centres[bit]:.6g} s")

    phases = {name: [] for name in clock_edges}
    for bit, index in enumerate(nearest):
        phases[names[index]].append(edges[index] - bit_times[bit])
    return {name: np.array(values) for name, values in phases.items()}


def half_period_error(rises, other_rises):
    """Each other rising edge against the midpoint of the two rises around it (s).

    rises are one clock's rising edges and other_rises its complement's. A
    pair of consecutive rises with other than exactly one other edge between
    them gives no error and is counted. Returns (errors, unpaired).
    """
    rises = _times(rises, "rises")
    others = _times(other_rises, "other_rises")
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising edges give no clock period")

    # match each period of the clock with the other edges inside it
    left = np.searchsorted(others, rises[:-1], side="right")
    right = np.searchsorted(others, rises[1:], side="left")
    single = (right - left) == 1
    if not np.any(single):
        raise MeasureError("no clock period holds exactly one edge of the other clock")
    middle = (rises[:-1] + rises[1:]) / 2
    errors = others[left[single]] - middle[single]
    return errors, int(np.count_nonzero(~single))
