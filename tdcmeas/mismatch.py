# ----------------------------------------------------------------------------
# mismatch.py    per-instance mismatch of line, tree and samplers
# ----------------------------------------------------------------------------
"""Reads run.log of one mismatch bench run, which holds the sample's values
and the nominal values of the same circuit, and prints each instance, its
difference from nominal and the sigma of the differences in LSB.

Usage: python3 -m tdcmeas.mismatch line|tree|sampler RUN_FOLDER [LINE_RUN_FOLDER]

The tree's LSB comes from the line run given as LINE_RUN_FOLDER."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TAPS = 16
TAGS = ("mm", "nom")
NUMBER = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$")
# a sampler bracket wider than this leaves its aperture time unresolved
BRACKET_MAX_PS = 0.5


class MismatchError(ValueError):
    pass


@dataclass
class Result:
    name: str
    nominal: np.ndarray
    sample: np.ndarray
    lsb: float
    drawn: bool = True

    @property
    def difference(self):
        return self.sample - self.nominal

    @property
    def sigma(self):
        return float(np.std(self.difference, ddof=1))

    @property
    def shift(self):
        return float(np.mean(self.difference))

    @property
    def worst(self):
        """Index and value of the difference farthest from the common shift."""
        spread = self.difference - self.shift
        index = int(np.argmax(np.abs(spread)))
        return index, float(spread[index])


# ----------------------------------------------------------------------------
# Reading run.log
# ----------------------------------------------------------------------------

def log_values(text):
    """Every "name = number" line, by lower-case name, each name once."""
    values, seen = {}, {}
    for name, word in NUMBER.findall(text):
        name = name.lower()
        seen[name] = seen.get(name, 0) + 1
        try:
            values[name] = float(word)
        except ValueError:
            values[name] = float("nan")
    return values, seen


def pick(values, seen, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MismatchError(f"run.log has no {', '.join(missing[:6])}{' ...' if len(missing) > 6 else ''}")
    repeated = [name for name in names if seen[name] > 1]
    if repeated:
        raise MismatchError(f"run.log holds {', '.join(repeated[:6])} more than once")
    numbers = np.array([values[name] for name in names])
    bad = [name for name, value in zip(names, numbers) if not np.isfinite(value)]
    if bad:
        raise MismatchError(f"run.log gives no number for {', '.join(bad[:6])}")
    return numbers


def lsb(values, seen):
    """Mean nominal tap-to-tap delay, tap 0 to tap 15."""
    first, last = pick(values, seen, ["tap0_nom", f"tap{TAPS - 1}_nom"])
    step = (last - first) / (TAPS - 1)
    if not 5e-12 < step < 200e-12:
        raise MismatchError(f"the nominal LSB reads {step * 1e12:.3f} ps")
    return step


# ----------------------------------------------------------------------------
# The three benches
# ----------------------------------------------------------------------------

def line(values, seen):
    """Tap-to-tap delays of cells D1 to D15."""
    taps = {tag: pick(values, seen, [f"tap{k}_{tag}" for k in range(TAPS)]) for tag in TAGS}
    for tag, times in taps.items():
        if np.any(np.diff(times) <= 0):
            raise MismatchError(f"the {tag} tap times are not in order")
    delay = {tag: np.diff(times) for tag, times in taps.items()}
    drawn = bool(np.any(taps["mm"] != taps["nom"]))
    return Result("cell", delay["nom"], delay["mm"], lsb(values, seen), drawn)


def tree(values, seen, step):
    """Leaf arrivals after the STOP crossing at the pins. The tree bench runs
    with the line idle, so the LSB comes from the line bench of the sample."""
    if not 5e-12 < step < 200e-12:
        raise MismatchError(f"the LSB given for the tree reads {step * 1e12:.3f} ps")
    arrival = {}
    for tag in TAGS:
        stop = pick(values, seen, [f"stop_{tag}"])[0]
        leaves = pick(values, seen, [f"leaf{k}_{tag}" for k in range(TAPS)])
        arrival[tag] = leaves - stop
        if np.any(arrival[tag] <= 0):
            raise MismatchError(f"a {tag} leaf rises before STOP")
    drawn = bool(np.any(arrival["mm"] != arrival["nom"]))
    return Result("leaf", arrival["nom"], arrival["mm"], step, drawn)


def sampler(values, seen):
    """Aperture times, clock pin crossing less tap crossing at the flip."""
    aperture = {}
    for tag in TAGS:
        aperture[tag] = pick(values, seen, [f"aperture{k}_{tag}_ps" for k in range(TAPS)]) * 1e-12
        bracket = pick(values, seen, [f"bracket{k}_{tag}_ps" for k in range(TAPS)])
        wide = [f"{k} ({bracket[k]:.3f} ps)" for k in range(TAPS) if not abs(bracket[k]) <= BRACKET_MAX_PS]
        if wide:
            raise MismatchError(f"{tag} pass: sampler {', '.join(wide)} not resolved")

    # The two passes search along different paths, so their apertures differ
    # slightly even without mismatch. The probe runs are alike in both passes
    # and differ only by the draw.
    probe = {tag: pick(values, seen, [f"tap0_{tag}", f"tap{TAPS - 1}_{tag}"]) for tag in TAGS}
    drawn = bool(np.any(probe["mm"] != probe["nom"]))
    return Result("aperture", aperture["nom"], aperture["mm"], lsb(values, seen), drawn)


KINDS = {"line": (line, "cell"), "tree": (tree, "skew"), "sampler": (sampler, "aperture")}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(result, figure):
    scale = 1e12
    print(f"lsb_ps = {result.lsb * scale:.4f}")
    first = 1 if result.name == "cell" else 0
    for k, (nominal, sample, difference) in enumerate(zip(result.nominal, result.sample, result.difference), first):
        print(f"{result.name}{k}_nom_ps = {nominal * scale:.4f}")
        print(f"{result.name}{k}_mm_ps = {sample * scale:.4f}")
        print(f"{result.name}{k}_diff_ps = {difference * scale:+.4f}")

    # A run that draws no mismatch gives exactly the nominal values, and its
    # small sigma would pass every row.
    if not result.drawn:
        raise MismatchError("every instance equals nominal, so the run drew no mismatch")
    index, spread = result.worst
    print(f"{figure}_shift_ps = {result.shift * scale:+.4f}")
    print(f"{figure}_worst_index = {index + first}")
    print(f"{figure}_worst_lsb = {spread / result.lsb:+.5f}")
    print(f"{figure}_sigma_ps = {result.sigma * scale:.4f}")
    print(f"{figure}_sigma_lsb = {result.sigma / result.lsb:.5f}")


def main(kind, folder, line_folder=None):
    if kind not in KINDS:
        raise MismatchError(f"unknown bench kind '{kind}', expected {', '.join(KINDS)}")
    measure, figure = KINDS[kind]
    values, seen = read(folder)
    if kind == "tree":
        if line_folder is None:
            raise MismatchError("the tree needs the line bench's run folder for its LSB")
        report(measure(values, seen, lsb(*read(line_folder))), figure)
    else:
        report(measure(values, seen), figure)
    return 0


def read(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MismatchError(f"{path}: no such file")
    return log_values(path.read_text(errors="replace"))


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        print("usage: python3 -m tdcmeas.mismatch line|tree|sampler RUN_FOLDER [LINE_RUN_FOLDER]", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
