# ----------------------------------------------------------------------------
# waveform.py    edge times from saved waveforms
# ----------------------------------------------------------------------------

import numpy as np


class WaveformError(ValueError):
    pass


def rising_edges(time, value, level):
    """Times where value crosses level upwards, linearly interpolated."""
    time, value = np.asarray(time), np.asarray(value)
    below = value < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pair_edges(start, stop, period):
    """For each START edge, dt to the STOP edge within half a period of it (nan where there is none)."""
    start, stop = np.asarray(start), np.asarray(stop)
    dt = np.full(start.size, np.nan)
    for n, edge in enumerate(start):
        near = stop[(stop >= edge - period / 2) & (stop < edge + period / 2)]
        if near.size > 1:
            raise WaveformError(f"two STOP edges near the START edge at {edge:.4g} s")
        if near.size:
            dt[n] = near[0] - edge
    return dt
