# ----------------------------------------------------------------------------
# dline.py    LSB, range ratio and INL from the dline bench
# ----------------------------------------------------------------------------
"""Reads the tap crossing times that the dline deck prints, and the two range
steps that it writes, and prints its figures.

Usage: python3 -m tdcmeas.dline RUN_FOLDER"""

import sys
from pathlib import Path

import numpy as np

from . import rawfile, transfer, waveform
from .ramp import log_values

TAPS = 16
# settled: within half an LSB of the final range, for good
SETTLE_LSB = 0.5


def taps(values, prefix):
    missing = [f"{prefix}{k}" for k in range(TAPS) if f"{prefix}{k}" not in values]
    if missing:
        raise transfer.TransferError(f"run.log has no {', '.join(missing)}")
    return [values[f"{prefix}{k}"] for k in range(TAPS)]


def full_scale(path):
    """Tap 0 to tap 15 delay of each rising START edge in a range-step run."""
    raw = rawfile.vectors(path)
    first = waveform.rising_edges(raw["time"], raw["v(tp0)"] - raw["v(tn0)"], 0.0)
    last = waveform.rising_edges(raw["time"], raw["v(tp15)"] - raw["v(tn15)"], 0.0)
    if first.size < 8 or last.size != first.size or np.any(last < first):
        raise transfer.TransferError(f"{path}: {first.size} tap-0 and {last.size} tap-15 edges do not pair")
    return first, last - first


def settling(path, period, step, lsb):
    """Conversions after the range step until the full-scale delay stays within
    SETTLE_LSB of its final value, in LSB of the final range."""
    start, span = full_scale(path)
    after = start > step
    if np.sum(after) < 6 or np.sum(~after) < 2:
        raise transfer.TransferError(f"{path}: the step at {step:.4g} s leaves too few conversions on either side")
    span = span[after]
    final = np.mean(span[-3:])
    off = np.nonzero(np.abs(span - final) > SETTLE_LSB * lsb)[0]
    if off.size and off[-1] >= span.size - 3:
        raise transfer.TransferError(f"{path}: still moving at the end of the run")
    return (int(off[-1]) + 1 if off.size else 0), abs(span[0] - final) / lsb


def main(folder):
    folder = Path(folder)
    values = log_values((folder / "run.log").read_text(errors="replace"))
    fine, inl = transfer.tap_linearity(taps(values, "tf"))
    coarse, coarse_inl = transfer.tap_linearity(taps(values, "tc"))
    print(f"lsb_fine_ps = {fine * 1e12:.4f}")
    print(f"lsb_coarse_ps = {coarse * 1e12:.4f}")
    print(f"lsb_ratio = {coarse / fine:.4f}")
    print(f"inl_abs_max = {max(abs(inl)):.4f}")
    print(f"inl_coarse_abs_max = {max(abs(coarse_inl)):.4f}")

    # range steps; the error is counted in LSB of the range stepped into
    try:
        period, step = values["step_period"], values["step_time"]
    except KeyError as error:
        raise transfer.TransferError(f"run.log has no {error.args[0]}") from None
    up, up_first = settling(folder / "rngup.raw", period, step, coarse)
    down, down_first = settling(folder / "rngdown.raw", period, step, fine)
    print(f"settle_up_conversions = {up}")
    print(f"settle_down_conversions = {down}")
    print(f"settle_conversions = {max(up, down)}")
    print(f"step_up_first_error_lsb = {up_first:.3f}")
    print(f"step_down_first_error_lsb = {down_first:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "."))
