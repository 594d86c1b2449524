# ----------------------------------------------------------------------------
# replay.py    encoder RTL driven by a transistor run's outputs
# ----------------------------------------------------------------------------
"""The whole-converter deck saves the sampler outputs, clk and rstn. Their
crossings of half the supply are replayed into the encoder RTL in Icarus,
and the codes are read back as a step function of time. The encoder feeds
nothing back into the analog part, so the replay gives the codes that a
co-simulation would, without the mixed-signal bridges, which took a third
of the transient's time points."""

import subprocess
from pathlib import Path

import numpy as np

SIGNALS = [f"v(t{k})" for k in range(16)] + ["v(clk)", "v(rstn)"]
BENCH = Path("build/rtl/tb_encoder_replay.vvp")
UNKNOWN = -1


class ReplayError(RuntimeError):
    pass


def crossings(time, value, level):
    """Times and new levels (0 or 1) of every crossing of level, linearly
    interpolated, with the level at the first point."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise ReplayError(f"{time.size} time points for {value.size} values")
    high = value >= level
    index = np.nonzero(high[:-1] != high[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return int(high[0]), time[index] + fraction * (time[index + 1] - time[index]), high[index + 1].astype(int)


def events(raw, vdd):
    """(time, bit, level) of every threshold crossing, in time order, after
    the levels of all bits at the run's first point."""
    missing = [name for name in SIGNALS if name not in raw]
    if missing:
        raise ReplayError(f"the run saved no {', '.join(missing[:4])}")
    rows = []
    for bit, name in enumerate(SIGNALS):
        first, times, levels = crossings(raw["time"], raw[name], vdd / 2)
        rows.append((float(raw["time"][0]), -1, bit, first))
        rows += [(float(t), n, bit, int(v)) for n, (t, v) in enumerate(zip(times, levels))]
    rows.sort(key=lambda row: (row[0], row[1], row[2]))
    return [(t, bit, level) for t, _, bit, level in rows]


def run(raw, vdd, folder, bench=BENCH):
    """Replays the run into the encoder; returns the change times (s) and
    codes, UNKNOWN where a bit is not 0 or 1."""
    bench = Path(bench).resolve()
    if not bench.is_file():
        raise ReplayError(f"{bench} is not built (make rtl)")
    folder = Path(folder)
    stimulus, result = folder / "encoder_events.txt", folder / "encoder_codes.txt"
    stimulus.write_text("".join(f"{t * 1e12:.3f} {bit} {level}\n" for t, bit, level in events(raw, vdd)))
    done = subprocess.run(["vvp", "-n", str(bench), f"+events={stimulus}", f"+codes={result}"],
                          capture_output=True, text=True, timeout=600)
    if done.returncode or "replayed" not in done.stdout or not result.is_file():
        raise ReplayError(f"the encoder replay failed: {(done.stdout + done.stderr).strip()[-300:]}")
    times, codes = [], []
    for line in result.read_text().split("\n"):
        if not line.strip():
            continue
        at, code = line.split()
        times.append(float(at) * 1e-12)
        codes.append(int(code) if code.isdigit() else UNKNOWN)
    if not times:
        raise ReplayError("the encoder's code never changed in the replay")
    return np.array(times), np.array(codes)


def codes_at(times, codes, at):
    """Code held at each of the times given; an unknown or a time before the
    first change fails."""
    times, codes, at = np.asarray(times), np.asarray(codes), np.asarray(at)
    index = np.searchsorted(times, at, side="right") - 1
    if np.any(index < 0):
        raise ReplayError(f"no code before {at[index < 0][0]:.4g} s")
    held = codes[index]
    if np.any(held == UNKNOWN):
        raise ReplayError(f"the code is unknown at {at[held == UNKNOWN][0]:.4g} s")
    return held
