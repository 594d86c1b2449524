# ----------------------------------------------------------------------------
# settle.py    range-step settling from the settle bench
# ----------------------------------------------------------------------------
"""Reads the two range steps that the settle deck writes and prints the
conversions that the full scale of the line takes to settle after each.

Usage: python3 -m tdcmeas.settle RUN_FOLDER"""

import sys
from pathlib import Path

import numpy as np

from . import rawfile, transfer, waveform
from .ramp import log_values

# settled: within half an LSB of the final range, for good
SETTLE_LSB = 0.5
# tap 0 to tap 15
SPAN_LSB = 15


def full_scale(path):
    """Tap 0 to tap 15 delay of each rising START edge in a range-step run."""
    raw = rawfile.vectors(path)
    first = waveform.rising_edges(raw["time"], raw["v(tp0)"] - raw["v(tn0)"], 0.0)
    last = waveform.rising_edges(raw["time"], raw["v(tp15)"] - raw["v(tn15)"], 0.0)
    if first.size < 8 or last.size != first.size or np.any(last < first):
        raise transfer.TransferError(f"{path}: {first.size} tap-0 and {last.size} tap-15 edges do not pair")
    return first, last - first


def settling(start, span, step):
    """Conversions after the range step until the full scale stays within
    SETTLE_LSB of its final value, and the first conversion's error, both in
    LSB of the range stepped into (its final full scale over 15)."""
    start, span = np.asarray(start, dtype=float), np.asarray(span, dtype=float)
    after = start > step
    if np.sum(after) < 6 or np.sum(~after) < 2:
        raise transfer.TransferError(f"the step at {step:.4g} s leaves too few conversions on either side")
    span = span[after]
    final = np.mean(span[-3:])
    lsb = final / SPAN_LSB
    if not lsb > 0:
        raise transfer.TransferError("the final full scale is not positive")
    off = np.nonzero(np.abs(span - final) > SETTLE_LSB * lsb)[0]
    if off.size and off[-1] >= span.size - 3:
        raise transfer.TransferError("the full scale is still moving at the end of the run")
    return (int(off[-1]) + 1 if off.size else 0), abs(span[0] - final) / lsb


def main(folder):
    folder = Path(folder)
    values = log_values((folder / "run.log").read_text(errors="replace"))
    if "step_time" not in values:
        raise transfer.TransferError("run.log has no step_time")
    step = values["step_time"]
    up, up_first = settling(*full_scale(folder / "rngup.raw"), step)
    down, down_first = settling(*full_scale(folder / "rngdown.raw"), step)
    print(f"settle_up_conversions = {up}")
    print(f"settle_down_conversions = {down}")
    print(f"settle_conversions = {max(up, down)}")
    print(f"step_up_first_error_lsb = {up_first:.3f}")
    print(f"step_down_first_error_lsb = {down_first:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "."))
