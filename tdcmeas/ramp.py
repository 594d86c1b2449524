# ----------------------------------------------------------------------------
# ramp.py    figures of the whole-converter ramp bench
# ----------------------------------------------------------------------------
"""Reads ramp.raw and run.log of a ramp run and prints its figures.

Usage: python3 -m tdcmeas.ramp RUN_FOLDER"""

import re
import sys
from pathlib import Path

import numpy as np

from . import rawfile, replay, transfer, waveform

# conversion n, started on CLK rising edge n, is read half a period after edge n + 2
LATENCY = 2
# a jump whose dt lies this close to a ramp edge, or within one ramp step of
# it, may read either neighbour
EDGE_GUARD = 2e-12


class RampError(ValueError):
    pass


def log_values(text):
    values = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text):
        values[name.lower()] = float(number)
    return values


def conversions(raw, period, first, vdd, folder):
    """dt and code of every conversion whose code is inside the run, the
    codes from the encoder RTL replayed on the run's sampler outputs."""
    time = raw["time"]
    start = waveform.rising_edges(time, raw["v(sas)"], vdd / 2)
    stop = waveform.rising_edges(time, raw["v(sos)"], vdd / 2)
    start = start[start >= first - period / 4]
    if start.size == 0 or abs(start[0] - first) > period / 4:
        raise RampError(f"the first START edge is not at {first:.4g} s")
    read = start + (LATENCY + 0.5) * period
    start = start[read <= time[-1]]
    read = read[read <= time[-1]]
    dt = waveform.pair_edges(start, stop, period)
    try:
        changes, codes = replay.run(raw, vdd, folder)
        return dt, replay.codes_at(changes, codes, read)
    except replay.ReplayError as error:
        raise RampError(f"{folder}: {error}") from None


def capture_window(period):
    """dt range in which the latches are settled at capture and untouched by the next STOP."""
    return -period / 2 + 0.3e-9, period / 2 - 0.5e-9


def check_jumps(dt, codes, edges, period, step=0.0):
    """Each jump conversion against the code that the ramp's edges give for its own dt."""
    low, high = capture_window(period)
    guard = max(EDGE_GUARD, step)
    checked, errors, report = 0, 0, []
    for value, code in zip(dt, codes):
        if np.isnan(value) or not low <= value <= high:
            continue
        expected = int(np.sum(edges <= value))
        allowed = {expected}
        near = np.abs(edges - value) < guard
        if np.any(near):
            allowed |= {int(np.sum(edges < value - guard)), int(np.sum(edges <= value + guard))}
        checked += 1
        if code not in allowed:
            errors += 1
            report.append(f"jump at dt = {value * 1e12:.1f} ps read {code}, expected {sorted(allowed)}")
    return checked, errors, report


def report(dt, codes, count, jumps, period):
    """Print the figures of a joined run: the ramp, then the jumps checked
    against the ramp's own edges. Returns the transfer, or None."""
    ramp_codes = codes[:count]
    if jumps and not np.any(codes[count:count + jumps] != 0):
        print("ramp: no figures, no jump gave a nonzero code, so the run shows no conversion at all")
        return None
    print(f"nonzero_codes = {int(np.sum(ramp_codes != 0))}")
    print(f"code_max = {int(np.max(ramp_codes))}")
    try:
        result = transfer.analyse(dt[:count], ramp_codes)
    except transfer.TransferError as error:
        print(f"ramp: no figures, {error}")
        return None
    if jumps:
        step = float(np.median(np.diff(dt[:count])))
        checked, errors, lines = check_jumps(dt[count:count + jumps], codes[count:count + jumps], result.edges, period, step)
        for line in lines:
            print(line)
        print(f"jump_checked = {checked}")
        print(f"jump_errors = {errors}")
        if checked < jumps // 2:
            print(f"ramp: no figures, only {checked} of {jumps} jumps fell in the capture window")
            return None
        if errors:
            print("ramp: no figures, a jump read a code that its dt does not give")
            return None
    print(f"code_errors = {result.code_errors}")
    print(f"missing_codes = {len(result.missing)}")
    print(f"reversals = {result.reversals}")
    print(f"lsb_ps = {result.lsb * 1e12:.4f}")
    print(f"offset_ps = {(result.edges[0] - result.lsb) * 1e12:.4f}")
    print(f"dnl_abs_max = {result.dnl_abs_max:.4f}")
    print(f"inl_abs_max = {result.inl_abs_max:.4f}")
    for k, edge in enumerate(result.edges, start=1):
        print(f"edge{k}_ps = {edge * 1e12:.3f}")
    for k, value in enumerate(result.dnl, start=1):
        print(f"dnl{k} = {value:.4f}")
    return result


def segment(folder, warm=0):
    """dt and codes of one run folder, less its first warm conversions, with
    its ramp length, jump count, period and mean supply current."""
    folder = Path(folder)
    values = log_values((folder / "run.log").read_text(errors="replace"))
    try:
        period, first, count, jumps, vdd, current = (values[name] for name in (
            "ramp_period", "ramp_first", "ramp_conversions", "ramp_jumps", "ramp_vdd", "ivdd"))
    except KeyError as error:
        raise RampError(f"{folder}/run.log has no {error.args[0]}") from None
    count, jumps = int(round(count)), int(round(jumps))
    dt, codes = conversions(rawfile.vectors(folder / "ramp.raw"), period, first, vdd, folder)
    if dt.size < count + 1 + jumps:
        raise RampError(f"{folder}: {dt.size} readable conversions, not {count + 1 + jumps}")
    if np.any(np.isnan(dt[:count])):
        raise RampError(f"{folder}: a ramp conversion has no STOP edge")

    # conversion `count` is the gap between the ramp and the jumps
    if not np.isnan(dt[count]):
        raise RampError(f"{folder}: conversion {count} should have no STOP edge")
    keep = np.r_[warm:count, count + 1:count + 1 + jumps]
    return dt[keep], codes[keep], count - warm, jumps, period, -current * vdd


def main(folder):
    dt, codes, count, jumps, period, power = segment(folder)
    report(dt, codes, count, jumps, period)
    print(f"power_mw = {power * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "."))
