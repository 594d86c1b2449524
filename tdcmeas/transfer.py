# ----------------------------------------------------------------------------
# transfer.py    code edges, LSB, DNL and INL of a ramp
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy import stats

CODES = 16


class TransferError(ValueError):
    pass


@dataclass
class Transfer:
    edges: np.ndarray        # dt where code k first appears, k = 1..15
    lsb: float               # mean code width of codes 1..14
    dnl: np.ndarray          # codes 1..14, in LSB of this run
    inl: np.ndarray          # edges 1..15, endpoint fit, in LSB
    inl_fit: np.ndarray      # edges 1..15, least-squares fit, in LSB
    code_errors: int         # missing codes plus downward steps
    missing: list
    reversals: int

    @property
    def dnl_abs_max(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def inl_abs_max(self):
        return float(np.max(np.abs(self.inl)))


def count_errors(codes):
    """Missing codes and downward steps of a code sequence taken along a rising ramp."""
    codes = np.asarray(codes)
    missing = [k for k in range(CODES) if not np.any(codes == k)]
    reversals = int(np.sum(np.diff(codes) < 0))
    return missing, reversals


def analyse(dt, codes, spare_lsb=2.0):
    """Edges, DNL and INL of a ramp of time differences dt (rising) and output codes.

    A ramp that does not rise, or that does not show code 0 and code 15 with
    spare_lsb of ramp beyond the outer edges, gives no figures."""
    dt, codes = np.asarray(dt, dtype=float), np.asarray(codes)
    if dt.size < 2 or dt.size != codes.size:
        raise TransferError(f"{dt.size} time steps for {codes.size} codes")
    if np.any(np.diff(dt) <= 0):
        raise TransferError("the ramp of dt does not rise")
    if np.any((codes < 0) | (codes >= CODES)) or np.any(codes != np.round(codes)):
        raise TransferError("a code lies outside 0..15")
    missing, reversals = count_errors(codes)

    # edge k: midway between the last code below k and the first at or above it
    edges = np.full(CODES - 1, np.nan)
    for k in range(1, CODES):
        above = np.nonzero(codes >= k)[0]
        if above.size and above[0] > 0:
            edges[k - 1] = 0.5 * (dt[above[0] - 1] + dt[above[0]])
    if np.any(np.isnan(edges)):
        raise TransferError(f"the ramp shows no edge for codes {[int(k) + 1 for k in np.nonzero(np.isnan(edges))[0]]}")
    if np.any(np.diff(edges) < 0):
        raise TransferError("the code edges are reversed")

    lsb = (edges[-1] - edges[0]) / (CODES - 2)
    if lsb <= 0:
        raise TransferError("the code edges do not spread")
    if codes[0] != 0 or edges[0] - dt[0] < spare_lsb * lsb:
        raise TransferError(f"the ramp starts {((edges[0] - dt[0]) / lsb):.2f} LSB below the first edge, not {spare_lsb}")
    if codes[-1] != CODES - 1 or dt[-1] - edges[-1] < spare_lsb * lsb:
        raise TransferError(f"the ramp ends {((dt[-1] - edges[-1]) / lsb):.2f} LSB above the last edge, not {spare_lsb}")

    widths = np.diff(edges)
    dnl = widths / lsb - 1.0
    ideal = edges[0] + lsb * np.arange(CODES - 1)
    inl = (edges - ideal) / lsb
    fit = stats.linregress(np.arange(CODES - 1), edges)
    inl_fit = (edges - (fit.intercept + fit.slope * np.arange(CODES - 1))) / fit.slope
    return Transfer(edges, lsb, dnl, inl, inl_fit, len(missing) + reversals, missing, reversals)


def tap_linearity(times):
    """Mean tap-to-tap delay and endpoint INL in LSB of a list of tap crossing times."""
    times = np.asarray(times, dtype=float)
    if times.size < 3 or np.any(np.isnan(times)):
        raise TransferError("a tap time is missing")
    if np.any(np.diff(times) <= 0):
        raise TransferError("the tap times are reversed")
    lsb = (times[-1] - times[0]) / (times.size - 1)
    inl = (times - times[0] - lsb * np.arange(times.size)) / lsb
    return lsb, inl
