# ----------------------------------------------------------------------------
# dline.py    LSB, range ratio and INL from the dline bench
# ----------------------------------------------------------------------------
"""Reads the tap crossing times that the dline deck prints and the tap
waveforms that it writes, and prints its figures.

Usage: python3 -m tdcmeas.dline RUN_FOLDER"""

import sys
from pathlib import Path

import numpy as np

from . import rawfile, transfer, waveform
from .ramp import log_values

TAPS = 16
# reference currents of the fit, with the raw files that the deck writes
CURRENTS = {18e-6: "18", 20e-6: "", 22e-6: "22"}


def taps(values, prefix):
    missing = [f"{prefix}{k}" for k in range(TAPS) if f"{prefix}{k}" not in values]
    if missing:
        raise transfer.TransferError(f"run.log has no {', '.join(missing)}")
    return [values[f"{prefix}{k}"] for k in range(TAPS)]


def crossing(time, positive, negative):
    """Time, common mode and slope d(positive - negative)/dt of the first
    crossing of a differential pair, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    positive, negative = np.asarray(positive, dtype=float), np.asarray(negative, dtype=float)
    if time.size < 2 or positive.size != time.size or negative.size != time.size:
        raise transfer.TransferError(f"{time.size} time points for {positive.size} and {negative.size} values")
    if not (np.all(np.isfinite(positive)) and np.all(np.isfinite(negative))):
        raise transfer.TransferError("a tap voltage is not a number")
    difference = positive - negative
    below = difference < 0
    index = np.nonzero(below[:-1] != below[1:])[0]
    if index.size == 0:
        raise transfer.TransferError("the pair never crosses")
    i = index[0]
    fraction = difference[i] / (difference[i] - difference[i + 1])
    at = time[i] + fraction * (time[i + 1] - time[i])
    common = 0.5 * (positive + negative)
    level = common[i] + fraction * (common[i + 1] - common[i])
    slope = (difference[i + 1] - difference[i]) / (time[i + 1] - time[i])
    return at, level, slope


def tap_crossings(raw):
    """Crossing time, common mode over the supply and slope in mV/ps of every
    tap of one transient."""
    names = ["time", "v(vsrc)"] + [f"v({side}{k})" for k in range(TAPS) for side in ("tp", "tn")]
    missing = [name for name in names if name not in raw]
    if missing:
        raise transfer.TransferError(f"the raw file has no {', '.join(missing)}")
    supply = float(np.mean(raw["v(vsrc)"]))
    if supply <= 0:
        raise transfer.TransferError(f"supply of {supply:.3g} V")
    found = np.array([crossing(raw["time"], raw[f"v(tp{k})"], raw[f"v(tn{k})"]) for k in range(TAPS)])
    return found[:, 0], found[:, 1] / supply, found[:, 2] * 1e-9


def worst_crossings(levels, slopes):
    """Lowest and highest crossing common mode and lowest slope over the taps."""
    levels, slopes = np.asarray(levels, dtype=float), np.asarray(slopes, dtype=float)
    if levels.size != TAPS or slopes.size != TAPS:
        raise transfer.TransferError(f"{levels.size} levels and {slopes.size} slopes for {TAPS} taps")
    return float(levels.min()), float(levels.max()), float(slopes.min())


def fixed_part(currents, delays):
    """Least-squares fit of delay = a + b/current; returns a and b."""
    currents, delays = np.asarray(currents, dtype=float), np.asarray(delays, dtype=float)
    if currents.size < 2 or currents.size != delays.size:
        raise transfer.TransferError(f"{currents.size} currents for {delays.size} delays")
    if np.any(currents <= 0) or np.any(delays <= 0) or np.any(np.isnan(delays)):
        raise transfer.TransferError("a current or a delay is not positive")
    if np.unique(currents).size < 2:
        raise transfer.TransferError("the fit needs two different currents")
    matrix = np.column_stack([np.ones(currents.size), 1.0 / currents])
    (a, b), *_ = np.linalg.lstsq(matrix, delays, rcond=None)
    return float(a), float(b)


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

    # crossing common mode and slope of every tap, both ranges
    for name, label in (("fine", ""), ("coarse", "_coarse")):
        _, level, slope = tap_crossings(rawfile.vectors(folder / f"{name}.raw"))
        for k in range(TAPS):
            print(f"cross_cm_frac{label}_{k} = {level[k]:.4f}")
            print(f"slope{label}_{k}_mv_ps = {slope[k]:.3f}")
        low, high, flattest = worst_crossings(level, slope)
        print(f"cross_cm{label}_min_frac = {low:.4f}")
        print(f"cross_cm{label}_max_frac = {high:.4f}")
        print(f"slope{label}_min_mv_ps = {flattest:.3f}")

    # fixed part of the delay, from the LSB at three reference currents
    lsb = {}
    for name in ("fine", "coarse"):
        for current, suffix in CURRENTS.items():
            times, _, _ = tap_crossings(rawfile.vectors(folder / f"{name}{suffix}.raw"))
            lsb[name, current], _ = transfer.tap_linearity(times)
        fixed, _ = fixed_part(list(CURRENTS), [lsb[name, current] for current in CURRENTS])
        print(f"fixed_{name}_ps = {fixed * 1e12:.3f}")
        print(f"fixed_{name}_frac = {fixed / lsb[name, 20e-6]:.4f}")
    for current in (18e-6, 22e-6):
        microamps = round(current * 1e6)
        print(f"lsb_fine_{microamps}_ps = {lsb['fine', current] * 1e12:.4f}")
        print(f"lsb_coarse_{microamps}_ps = {lsb['coarse', current] * 1e12:.4f}")
        print(f"lsb_ratio_{microamps} = {lsb['coarse', current] / lsb['fine', current]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "."))
