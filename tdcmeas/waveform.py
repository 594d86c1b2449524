# ----------------------------------------------------------------------------
# waveform.py    edge times and sampled codes from saved waveforms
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


def sample(time, value, at):
    """value at the times given, linearly interpolated; a time outside the run fails."""
    time, at = np.asarray(time), np.asarray(at)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveformError(f"sample time {at.max():.4g} s lies outside the run (0 to {time[-1]:.4g} s)")
    return np.interp(at, time, value)


def codes(time, bits, at, high):
    """4-bit codes read from the encoder's output bits at the given times.

    A bit that lies between 20 % and 80 % of high at a sample time is an
    unknown, which fails."""
    total = np.zeros(len(at), dtype=int)
    for weight, bit in enumerate(bits):
        level = sample(time, bit, at) / high
        if np.any((level > 0.2) & (level < 0.8)):
            raise WaveformError(f"code bit {weight} is undefined at {np.asarray(at)[(level > 0.2) & (level < 0.8)][0]:.4g} s")
        total += (level >= 0.5).astype(int) << weight
    return total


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
