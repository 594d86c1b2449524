# ----------------------------------------------------------------------------
# staircases.py    ramp inputs with known transfer figures
# ----------------------------------------------------------------------------

import numpy as np

STEP = 1e-12


def staircase(widths_lsb, lsb, spare_lsb=3.0, offset=-100e-12):
    """dt ramp in 1 ps steps and the ideal codes of a converter whose codes 1..14
    have the given widths in LSB, with spare_lsb of ramp beyond both outer edges."""
    widths = np.asarray(widths_lsb, dtype=float) * lsb
    edges = offset + np.concatenate([[0.0], np.cumsum(widths)])
    dt = np.arange(edges[0] - spare_lsb * lsb, edges[-1] + spare_lsb * lsb, STEP)
    codes = np.searchsorted(edges, dt, side="right")
    return dt, codes, edges


def uniform(lsb=30e-12):
    return staircase(np.ones(14), lsb)


def doubled(code, lsb=30e-12):
    """Code `code` holds two LSB and its upper neighbour none, so full scale is kept."""
    widths = np.ones(14)
    widths[code - 1], widths[code] = 2.0, 0.0
    return staircase(widths, lsb)


def extremes(high, low, high_first, lsb=30e-12):
    """One code widened by `high` LSB and a later or earlier one narrowed by `low` LSB."""
    widths = np.ones(14)
    first, second = (3, 10) if high_first else (10, 3)
    widths[first - 1] += high
    widths[second - 1] -= low
    return staircase(widths, lsb)
