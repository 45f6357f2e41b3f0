"""Synthetic logic waveforms for the measurement tests"""

import numpy as np

VDD = 1.8


def toggles(time, edges, start_level, edge_s=40e-12):
    """A logic waveform that toggles at each edge time with a linear ramp centred on it."""
    corners_t, corners_v = [time[0]], [start_level * VDD]
    level = start_level
    for edge in edges:
        corners_t += [edge - edge_s / 2, edge + edge_s / 2]
        corners_v += [level * VDD, (1 - level) * VDD]
        level = 1 - level
    corners_t.append(time[-1])
    corners_v.append(level * VDD)
    return np.interp(time, corners_t, corners_v)
