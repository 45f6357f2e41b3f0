"""Measurements of the model's block benches"""

import numpy as np

from model import measure


class BlockMeasureError(ValueError):
    pass


def settled_frequency(time, wave, level, periods=4, tolerance=0.002):
    """Frequency (Hz) over the last periods whole periods, which must agree within tolerance.

    A ring that starts from its operating point takes an unknown time to swing
    fully, so the record's end is used and its periods are checked against
    each other.
    """
    rises = measure.crossings(time, wave, level, "rise", required=periods + 1)[-(periods + 1):]
    lengths = np.diff(rises)
    spread = (lengths.max() - lengths.min()) / lengths.mean()
    if spread > tolerance:
        raise BlockMeasureError(f"the last {periods} periods spread by {100 * spread:.3f} %, "
                                f"more than {100 * tolerance:.3f} %: the oscillator has not settled")
    return periods / (rises[-1] - rises[0])


def matched_delays(source_times, source_signs, pin_times, pin_signs):
    """Median delay (s) from each source crossing to the first later pin crossing of the same sign.

    Returns a dict keyed "one" (rising, the value after the edge) and "zero".
    """
    source_times = np.asarray(source_times, dtype=float)
    pin_times = np.asarray(pin_times, dtype=float)
    source_signs = np.asarray(source_signs)
    pin_signs = np.asarray(pin_signs)
    if source_times.size == 0 or pin_times.size == 0:
        raise BlockMeasureError("no crossings to match")
    if source_times.shape != source_signs.shape or pin_times.shape != pin_signs.shape:
        raise BlockMeasureError("crossing times and signs differ in length")
    delays = {}
    for polarity, sign in (("one", 1), ("zero", -1)):
        found = []
        later_pins = pin_times[pin_signs == sign]
        for start in source_times[source_signs == sign]:
            later = later_pins[later_pins > start]
            if later.size:
                found.append(later[0] - start)
        if not found:
            raise BlockMeasureError(f"no {polarity} crossing reaches the pin")
        delays[polarity] = float(np.median(found))
    return delays


def run_clock(start, count, clocks, ui):
    """Line through the sampling edges of one run whose data edge is at start.

    clocks maps a clock name to its rising edge times: ck alone at full rate,
    ck and ckb at half rate, where the edges alternate between them. Exactly
    count edges must fall within the run. Returns (first edge's clock name,
    intercept, step, extra delay of odd edges), the intercept and step by
    least squares.
    """
    if count < 3:
        raise BlockMeasureError(f"a run of {count} bits is too short to fit its edges")
    times, names = [], []
    for name, edges in clocks.items():
        edges = np.asarray(edges, dtype=float)
        inside = edges[(edges > start + ui / 4) & (edges < start + (count - 0.25) * ui)]
        times += inside.tolist()
        names += [name] * inside.size
    order = np.argsort(times)
    times = np.asarray(times)[order]
    names = [names[index] for index in order]
    if times.size != count:
        raise BlockMeasureError(f"found {times.size} sampling edges in a run of {count} bits "
                                f"from {start:.6g} s")

    # fit a line with an offset on the odd edges
    index = np.arange(count)
    odd = (index % 2 == 1).astype(float)
    columns = [np.ones(count), index.astype(float)]
    if len(clocks) > 1:
        if any(names[k] == names[k + 1] for k in range(count - 1)):
            raise BlockMeasureError(f"sampling edges from {start:.6g} s do not alternate between clocks")
        columns.append(odd)
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), times - start, rcond=None)
    odd_offset = float(solution[2]) if len(clocks) > 1 else 0.0
    return names[0], float(solution[0]), float(solution[1]), odd_offset


def period_sensitivity(period_low, period_high, step):
    """Relative period change per volt between two supplies step apart, positive when it falls as the supply rises."""
    if not period_low > 0 or not period_high > 0 or not step > 0:
        raise BlockMeasureError("periods and supply step must be positive")
    return (period_low - period_high) / ((period_low + period_high) / 2) / step


def band_density(frequency, spectrum, low, high):
    """Mean one-sided power density (per Hz) of an rms spectrum (per root Hz) over a band."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2 or not np.all(np.isfinite(spectrum[inside])):
        raise BlockMeasureError(f"the noise spectrum has no finite points between {low:g} and {high:g} Hz")
    return float(np.trapezoid(spectrum[inside] ** 2, frequency[inside])
                 / (frequency[inside][-1] - frequency[inside][0]))


def printed_value(log, name):
    """The value ngspice printed for name (a line 'name = value')."""
    found = []
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().lower() == name.lower():
            try:
                found.append(float(parts[1].split()[0]))
            except (ValueError, IndexError) as error:
                raise BlockMeasureError(f"unparsed line: {line}") from error
    if len(found) != 1:
        raise BlockMeasureError(f"expected one printed value of {name}, found {len(found)}")
    return found[0]
