"""Channel pulse response and cursors"""

import numpy as np

from channel import rlgc

EDGE_20_80 = rlgc.EDGE_20_80


class PulseError(ValueError):
    pass


def pulse_response(ui, edge=EDGE_20_80, response=None, description=None, step=10e6, f_max=rlgc.F_MAX):
    """Time grid (s) and received pulse for a unit pulse one UI wide, by FFT of S21.

    response maps frequencies (Hz) to S21; by default it is the scikit-rf S21 of
    the channel description. The sent pulse is a trapezoid whose 50 % points lie
    edge/0.6/2 and that plus one UI after zero.
    """
    if not ui > 0 or not edge > 0:
        raise PulseError(f"UI and edge must be positive, got {ui!r} and {edge!r}")
    t, wave = rlgc.pulse_response(description, ui, edge, 1.0, 0.0, step, f_max, response)
    if not np.all(np.isfinite(wave)):
        raise PulseError("pulse response holds NaN or infinite values")
    return t, wave


def launch_offset(edge=EDGE_20_80):
    """Time from a pulse's start to its first 50 % point, where its bit boundary lies."""
    return edge / 0.6 / 2


def cursors(t, wave, ui, before=1, after=6):
    """Pulse samples a whole number of UIs around its centre, and the centre time.

    The centre lies midway between the pulse's 50 % points, which is steadier
    than the top of a pulse one UI wide. Returns (centre, samples from -before
    to +after UI).
    """
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if t.ndim != 1 or t.shape != wave.shape or t.size < 3:
        raise PulseError("time and pulse must be equal one-dimensional arrays")
    if np.max(wave) <= 0:
        raise PulseError("pulse has no positive peak")
    try:
        centre, _ = rlgc.cursors(t, wave, ui)
    except rlgc.ChannelError as error:
        raise PulseError(str(error)) from error
    times = centre + ui * np.arange(-before, after + 1)
    if times[0] < t[0] or times[-1] > t[-1]:
        raise PulseError("cursor times fall outside the pulse record")
    return float(centre), np.interp(times, t, wave)


def delay(t, wave, ui, edge=EDGE_20_80):
    """Channel delay (s): the received pulse's centre, midway between its 50 % points, less the sent one's."""
    centre, _ = rlgc.cursors(t, wave, ui)
    return centre - (launch_offset(edge) + ui / 2)
